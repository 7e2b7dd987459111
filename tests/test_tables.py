# Device tables
import math
import shutil

import numpy as np
import pytest

from beisize import kit, tables
from benchrun import ROOT

BUILD = ROOT / "build" / "tests" / "tables"
CASES = ROOT / "tests" / "cases"

# small grid around the check point, so the module builds in a second
SMALL = {
    "vgs": [0.35, 0.45, 0.55, 0.65, 0.75],
    "vds": [0.3, 0.6, 0.9],
    "vsb": [0.0, 0.2],
    "l": [0.13, 0.25],
    "temp": [27.0, 85.0],
}
# tables_small.out is what ngspice printed for render_deck("sg13_lv_nmos", "tt", CASE_GRID) while
# the swept device was 10 um wide, and tables_garbled.out is the same file with two fields of
# line 48 run together. Only their form matters here.
CASE_GRID = {"vgs": [0.5, 0.6], "vds": [0.3, 0.6], "vsb": [0, 0.2], "l": [0.13, 0.25], "temp": [27, 85]}
POINT = {"vgs": 0.55, "vds": 0.6, "vsb": 0.0, "l": 0.13, "temp": 27.0}


@pytest.fixture(scope="module")
def built():
    folder = BUILD / "small"
    if folder.exists():
        shutil.rmtree(folder)
    for device in tables.DEVICES:
        print(f"tables: building {device} tt on the small grid")
        tables.build(device, "tt", folder, SMALL)
    return folder


def plain_deck(device, control):
    """One device at the check point, with its own sources and no sense sources."""
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"plain {device}"] + kit.corner_lines(mos="tt") + [
        f"vg g 0 dc {sign * POINT['vgs']:g} ac 1",
        f"vd d 0 dc {sign * POINT['vds']:g}",
        f"xm d g 0 0 {device} w={tables.WIDTH:g}u l={POINT['l']:g}u ng={tables.FINGERS}",
        ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gm_and_cgg_match_an_ac_run(built, device):
    print(f"tables: {device} gm and cgg against a plain .ac run at 50 MHz")
    figures = kit.run_ngspice(plain_deck(device, [
        "ac lin 1 50e6 50e6",
        f"let gm = -real(i(vd)) / {tables.WIDTH:g}",
        f"let cgg = -imag(i(vg)) / (2 * pi * 50e6) / {tables.WIDTH:g}",
        "print gm cgg"]), BUILD / f"ac_{device}")
    table = tables.load(device, "tt", built)
    print(f"tables: plain gm {figures['gm']:.4g} S/um, cgg {figures['cgg']:.4g} F/um")
    assert table.lookup("gm", **POINT) == pytest.approx(figures["gm"], rel=0.05, abs=0)
    assert table.lookup("cgg", **POINT) == pytest.approx(figures["cgg"], rel=0.05, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_id_matches_an_op_run(built, device):
    print(f"tables: {device} id against a plain .op run")
    figures = kit.run_ngspice(plain_deck(device, ["op", f"let drain = i(vd) / {tables.WIDTH:g}", "print drain"]),
                              BUILD / f"op_{device}")

    # i(vd) is negative for the nmos, whose drain current comes out of vd, and positive for the pmos
    current = figures["drain"] if device.endswith("pmos") else -figures["drain"]
    print(f"tables: plain id {current:.4g} A/um")
    assert tables.load(device, "tt", built).lookup("id", **POINT) == pytest.approx(current, rel=0.05, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_ft_matches_unity_current_gain(built, device):
    print(f"tables: {device} ft against the unity |h21| of a plain .ac sweep")
    figures = kit.run_ngspice(plain_deck(device, [
        "ac dec 50 1e8 1e12",
        "let h21 = abs(i(vd) / i(vg))",
        "meas ac unity when h21=1",
        "print unity"]), BUILD / f"h21_{device}")
    table = tables.load(device, "tt", built)
    ft = table.lookup("ft", **POINT)
    print(f"tables: table ft {ft / 1e9:.2f} GHz, unity h21 at {figures['unity'] / 1e9:.2f} GHz")

    # The drain also carries j w cdg, which lifts the unity crossing above gm / (2 pi cgg) by
    # 1 / sqrt(1 - (cdg / cgg)^2), some 10 to 13 % at this point, hence 15 % for ft itself.
    assert ft == pytest.approx(figures["unity"], rel=0.15, abs=0)
    cgg, cdg = table.lookup("cgg", **POINT), table.lookup("cdg", **POINT)
    assert ft / math.sqrt(1 - (cdg / cgg) ** 2) == pytest.approx(figures["unity"], rel=0.03, abs=0)


def test_operating_point_capacitance_leaves_out_the_overlaps(built):
    print("tables: the model's operating-point cgg reads low against the table")
    figures = kit.run_ngspice(plain_deck("sg13_lv_nmos", [
        "op",
        f"let intrinsic = @n.xm.nsg13_lv_nmos[cgg] / {tables.WIDTH:g}",
        f"let overlaps = (@n.xm.nsg13_lv_nmos[cgsol] + @n.xm.nsg13_lv_nmos[cgdol]) / {tables.WIDTH:g}",
        "print intrinsic overlaps"]), BUILD / "op_caps")
    cgg = tables.load("sg13_lv_nmos", "tt", built).lookup("cgg", **POINT)
    print(f"tables: cgg {cgg:.4g} F/um, op cgg {figures['intrinsic']:.4g} F/um, "
          f"overlaps {figures['overlaps']:.4g} F/um")
    assert cgg > 2.5 * figures["intrinsic"]
    assert cgg == pytest.approx(figures["intrinsic"] + figures["overlaps"], rel=0.05, abs=0)


@pytest.mark.parametrize("axis", tables.AXES)
@pytest.mark.parametrize("side", ["low", "high"])
def test_lookup_outside_an_axis_fails(built, axis, side):
    table = tables.load("sg13_lv_nmos", "tt", built)
    edge = SMALL[axis][0] if side == "low" else SMALL[axis][-1]
    step = -1e-3 if side == "low" else 1e-3
    print(f"tables: {axis} just past its {side} edge {edge:g}")
    inside = dict(POINT, **{axis: edge - step})
    assert np.isfinite(table.lookup("gm", **inside))
    outside = dict(POINT, **{axis: edge + step})
    with pytest.raises(tables.TableRangeError, match=rf"^{axis} = .* outside .* {edge:g} "):
        table.lookup("gm", **outside)


def test_vgs_for_inverts_lookup(built):
    print("tables: vgs_for against lookup, off the grid")
    table = tables.load("sg13_lv_nmos", "tt", built)
    vgs = np.array([0.4, 0.52, 0.61, 0.74])
    vds = np.array([0.45, 0.6, 0.8, 0.33])
    temp = np.array([27.0, 50.0, 85.0, 30.0])
    current = table.lookup("id", vgs, vds, 0.1, 0.2, temp)
    assert table.vgs_for(current, vds, 0.1, 0.2, temp) == pytest.approx(vgs, abs=1e-9)
    with pytest.raises(tables.TableRangeError, match="A/um"):
        table.vgs_for(current[-1] * 100, 0.6, 0.1, 0.2, 27)


def test_pmos_table_is_positive(built):
    print("tables: sg13_lv_pmos holds magnitudes")
    table = tables.load("sg13_lv_pmos", "tt", built)
    for name in ("id", "gm", "gds", "cgg", "cgd"):
        assert np.all(table.arrays[name] > 0), name


def test_missing_table_names_the_command():
    print("tables: a missing table file must fail")
    with pytest.raises(FileNotFoundError, match="beisize tables"):
        tables.load("sg13_lv_nmos", "tt", BUILD / "empty")


def test_unknown_kit_fails():
    print("tables: kit nokit must fail")
    with pytest.raises(kit.KitError):
        tables.build("sg13_lv_nmos", "tt", BUILD / "nokit", SMALL, kit_name="nokit")


def fake_kit(missing):
    """A copy of the kit's ngspice folder without one model library."""
    root = BUILD / f"kit_without_{missing}"
    if root.exists():
        shutil.rmtree(root)
    source = kit.kit_root() / "libs.tech" / "ngspice"
    target = root / kit.KIT / "libs.tech" / "ngspice"
    shutil.copytree(source, target, symlinks=True, ignore=shutil.ignore_patterns(missing))
    return root


@pytest.mark.parametrize("missing, error", [
    ("cornerMOSlv.lib", kit.KitError),
    ("sg13g2_moslv_mod.lib", kit.SimulationError),
])
def test_missing_model_library_fails(monkeypatch, missing, error):
    print(f"tables: a kit without {missing} must fail")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(missing)))
    with pytest.raises(error):
        tables.build("sg13_lv_nmos", "tt", BUILD / "missing", SMALL)
    assert not (BUILD / "missing" / "sg13_lv_nmos_tt.npz").exists()


def test_case_output_parses():
    print("tables: the committed small output parses")
    arrays = tables.parse_output((CASES / "tables_small.out").read_text(), CASE_GRID)
    assert arrays["cgg"].shape == (2, 2, 2, 2, 2)
    assert np.all(arrays["cgg"] > 0)


def test_garbled_output_fails():
    print("tables: a garbled row must fail, naming its line")
    path = CASES / "tables_garbled.out"
    with pytest.raises(tables.TableError, match=r"tables_garbled.out, line 48"):
        tables.parse_output(path.read_text(), CASE_GRID, path)


def drop_closing(text):
    return text[:text.index("done")]


def cut_last_row(text):
    start = text.rindex("row ")
    return text[:start + 40] + "\n" + text[text.index("done"):]


def make_nan(text):
    return text.replace("6.0266E-05", "nan", 1)


def recount(text):
    return text.replace("done 16", "done 15")


def drop_row(text):
    start = text.index("row ")
    return text[:start] + text[text.index("\n", start) + 1:].replace("done 16", "done 15")


@pytest.mark.parametrize("damage, message", [
    (drop_closing, "no closing line"),
    (cut_last_row, "fields"),
    (make_nan, "not finite"),
    (recount, "counts 15"),
    (drop_row, "bias"),
])
def test_damaged_output_fails(damage, message):
    print(f"tables: output with {damage.__name__.replace('_', ' ')} must fail")
    text = damage((CASES / "tables_small.out").read_text())
    with pytest.raises(tables.TableError, match=message):
        tables.parse_output(text, CASE_GRID, "damaged")
