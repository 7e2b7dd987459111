# Passives bench post script
from pathlib import Path

import klayout.db as db
import pytest

from beisize import passives
from beisize.layout import layers
from beisize.sp import BenchDataError

GOOD_LOG = """Circuit: primitive capacitors
rb2_ohm = 248.2
rref_ohm = 3309.7
c1_ff = 398.69
cbs_ff = 30565
pad_ff = 21.0
"""


@pytest.fixture
def run_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def write_pad(path, metal1_boxes, side=60.0):
    """A pad cell: one TopMetal2 square and Metal1 boxes, all in um."""
    layout = db.Layout()
    layout.dbu = layers.DBU
    cell = layout.create_cell("pad")
    cell.shapes(layout.layer(*layers.LAYERS["TopMetal2.drawing"])).insert(
        db.DBox(0, 0, side, side).to_itype(layout.dbu))
    for box in metal1_boxes:
        cell.shapes(layout.layer(*layers.LAYERS["Metal1.drawing"])).insert(db.DBox(*box).to_itype(layout.dbu))
    layout.write(str(path))
    return path


# kit formulas against hand numbers

def test_mim_formula_hand():
    print("C1 16.25 um square: 1.5 fF/um2 * 264.06 um2 + 0.04 fF/um * 65 um")
    assert passives.mim_capacitance(16.25, 16.25, "typ", 27) * 1e15 == pytest.approx(396.094 + 2.6, rel=1e-6)


def test_mim_formula_corner_and_temperature():
    typical = passives.mim_capacitance(53.9, 53.9, "typ", 27)
    low = passives.mim_capacitance(53.9, 53.9, "bcs", 27)
    high = passives.mim_capacitance(53.9, 53.9, "wcs", 27)
    print(f"Cbs plate: bcs {low * 1e15:.1f}, typ {typical * 1e15:.1f}, wcs {high * 1e15:.1f} fF")
    assert low < typical < high
    assert low * 1e15 == pytest.approx(0.9 * 1.5 * 53.9 ** 2 + 0.04 * 4 * 53.9, rel=1e-6)

    # TC1 3.6e-6 and TC2 2e-9 from 27 C
    hot = passives.mim_capacitance(53.9, 53.9, "typ", 85)
    assert hot / typical == pytest.approx(1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2, rel=1e-9)


def test_rppd_formula_hand():
    print("Rb2 2 x 1.65 um: 260 ohm * 1.65 / 2.006 + 2 * 35 ohm um / 2 um")
    assert passives.rppd_resistance(2.0, 1.65, "typ", 27) == pytest.approx(213.858 + 35.0, rel=1e-5)


def test_rppd_formula_corner_and_temperature():
    low = passives.rppd_resistance(1.0, 12.61, "bcs", 27)
    typical = passives.rppd_resistance(1.0, 12.61, "typ", 27)
    high = passives.rppd_resistance(1.0, 12.61, "wcs", 27)
    assert low < typical < high

    # body and heads move with their own temperature coefficients
    hot = passives.rppd_resistance(1.0, 12.61, "typ", 85)
    body = 260.0 * 12.61 / 1.006 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2)
    heads = 70.0 * (1 - 950e-6 * 58)
    print(f"Rref at 85 C: {hot:.2f} ohm, hand {body + heads:.2f} ohm")
    assert hot == pytest.approx(body + heads, rel=1e-6)


def test_unknown_corner_fails():
    with pytest.raises(BenchDataError, match="cap corner"):
        passives.mim_capacitance(10, 10, "nokit", 27)
    with pytest.raises(BenchDataError, match="res corner"):
        passives.rppd_resistance(1, 10, "nokit", 27)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(BenchDataError, match="not found"):
        passives.mim_model("typ", tmp_path)
    with pytest.raises(BenchDataError, match="not found"):
        passives.rppd_model("typ", tmp_path)


# pad plate formula

def test_pad_over_wider_shield(tmp_path):
    gds = write_pad(tmp_path / "pad.gds", [(-5, -5, 65, 65)])
    geometry = passives.pad_geometry(gds)
    assert geometry == pytest.approx({"area_um2": 3600.0, "top_edge_um": 240.0, "bottom_edge_um": 0.0})
    coefficients = passives.magic_coefficients()
    print(f"TopMetal2 to Metal1: {coefficients}")
    assert coefficients == {"overlap": 3.716, "top_edge": 32.318, "bottom_edge": 4.344}
    assert passives.pad_capacitance(geometry, coefficients) * 1e15 == pytest.approx(
        (3.716 * 3600 + 32.318 * 240) / 1000, rel=1e-9)


def test_pad_over_narrower_shield(tmp_path):
    gds = write_pad(tmp_path / "pad.gds", [(5, 5, 55, 55)])
    geometry = passives.pad_geometry(gds)
    assert geometry == pytest.approx({"area_um2": 2500.0, "top_edge_um": 0.0, "bottom_edge_um": 200.0})
    assert passives.pad_capacitance(geometry, passives.magic_coefficients()) * 1e15 == pytest.approx(
        (3.716 * 2500 + 4.344 * 200) / 1000, rel=1e-9)


def test_pad_slots_close_into_a_plate(tmp_path):
    comb = [(-5 + 6.4 * index, 0, -5 + 6.4 * index + 5.8, 65) for index in range(11)] + [(-5, -5, 65.6, 0)]
    slotted = passives.pad_geometry(write_pad(tmp_path / "slotted.gds", comb))
    print(f"comb with 0.6 um slots: {slotted}")
    assert slotted == pytest.approx({"area_um2": 3600.0, "top_edge_um": 240.0, "bottom_edge_um": 0.0})

    # a 3 um gap is no slot, so its edges count under the pad
    split = passives.pad_geometry(write_pad(tmp_path / "split.gds", [(-5, -5, 28.5, 65), (31.5, -5, 65, 65)]))
    assert split["area_um2"] == pytest.approx(3420.0)
    assert split["bottom_edge_um"] == pytest.approx(120.0)


def test_pad_layout_missing_or_garbled(tmp_path):
    with pytest.raises(BenchDataError, match="not found"):
        passives.pad_geometry(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(BenchDataError):
        passives.pad_geometry(garbled)
    with pytest.raises(BenchDataError, match="no cell"):
        passives.pad_geometry(write_pad(tmp_path / "pad.gds", [(0, 0, 60, 60)]), cell="other")


# run folder

def test_good_run(tmp_path, run_corner):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    gds = write_pad(tmp_path / "pad.gds", [(-5, -5, 65, 65)])
    # The log's C1 is the schematic search's, 16.25 um square.
    stage2 = Path(__file__).resolve().parents[1] / "design" / "search" / "stage2.toml"
    results, failures = passives.bench_figures(tmp_path, sizes_path=stage2, pad_gds=gds)
    print(results)
    assert failures == {}
    assert results["c1_c_pct"] == pytest.approx(100 * (398.69 / 398.69375 - 1), abs=1e-6)
    assert results["rb2_r_pct"] < 0
    assert results["pad_c_pct"] == pytest.approx(100 * (21.0 / 21.1338 - 1), abs=0.01)


def test_deviation_sense():
    assert passives.deviation_pct(102.0, 100.0) == pytest.approx(2.0)
    assert passives.deviation_pct(100.0, 102.0) == pytest.approx(-1.96078, rel=1e-5)


def test_pad_layout_missing_leaves_its_figure_out(tmp_path, run_corner):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    results, failures = passives.bench_figures(tmp_path, pad_gds=tmp_path / "none.gds")
    assert "pad_c_pct" not in results and "pad_c_pct" in failures
    assert "c1_c_pct" in results


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("cbs_ff = 30565\n", ""), "no line for cbs_ff"),
    (GOOD_LOG.replace("c1_ff = 398.69", "c1_ff = nan"), "c1_ff is nan"),
    (GOOD_LOG.replace("c1_ff = 398.69", "c1_ff = 3x"), "not a number"),
    (GOOD_LOG + "c1_ff = 400\n", "printed twice"),
])
def test_garbled_run_fails(tmp_path, run_corner, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(BenchDataError, match=message):
        passives.bench_figures(tmp_path, pad_gds=tmp_path / "none.gds")


def test_missing_log_or_corner_fails(tmp_path, monkeypatch, run_corner):
    with pytest.raises(BenchDataError, match="not found"):
        passives.read_run(tmp_path)
    (tmp_path / "run.log").write_text(GOOD_LOG)
    monkeypatch.delenv("SIGNOFF_CAP")
    with pytest.raises(BenchDataError, match="SIGNOFF_CAP"):
        passives.bench_figures(tmp_path, pad_gds=tmp_path / "none.gds")


def test_post_script_exit(tmp_path, run_corner, capsys):
    (tmp_path / "run.log").write_text(GOOD_LOG.replace("pad_ff = 21.0\n", ""))
    assert passives.main([str(tmp_path)]) == 1
    assert "no line for pad_ff" in capsys.readouterr().err
