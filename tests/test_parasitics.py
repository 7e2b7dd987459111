# Layout parasitics carried into a trial
import re
from pathlib import Path

import pytest

from beisize import parasitics
from beisize import spiral as model
from beisize.extract import feeds
from beisize.extract.errors import ExtractError
from beisize.geometry import Spiral

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "parasitics_extracted.spice"
SCHEMATIC = CASES / "parasitics_schematic.spice"


def lines_of(path):
    return [line for line in Path(path).read_text().splitlines() if line and not line.startswith("*")]


def test_same_sizes_give_the_extraction_back(tmp_path):
    out = parasitics.overlay(EXTRACTED, SCHEMATIC, tmp_path / "trial.spice")
    print(out.read_text())
    original = lines_of(EXTRACTED)
    trial = lines_of(out)
    assert len(trial) == len(original)
    assert sorted(line for line in trial if not line.startswith(("X", "Cp"))) == \
        sorted(line for line in original if not line.startswith(("X", "Cp")))


def test_trial_sizes_replace_the_drawn_ones(tmp_path):
    text = SCHEMATIC.read_text().replace("ng=4", "ng=8").replace("w=20e-6 l=0.13e-6", "w=40e-6 l=0.13e-6")
    text = text.replace("d=100e-6 nr_r=2", "d=120e-6 nr_r=2")
    schematic = tmp_path / "wider.spice"
    schematic.write_text(text)
    out = parasitics.overlay(EXTRACTED, schematic, tmp_path / "trial.spice").read_text()
    print(out)

    # the transistor keeps its extracted nodes, takes the new width and scales its junctions
    line = next(line for line in out.splitlines() if line.startswith("XM1 "))
    assert line.startswith("XM1 d M1_gate s_M1_s vss sg13_lv_nmos")
    assert "w=40e-6" in line and "ng=8" in line
    assert re.search(r"\bas=2e-11\b", line), line

    # the spiral's plates follow its new diameter
    plate = next(line for line in out.splitlines() if line.startswith("CpL1a "))
    expected = model.network(Spiral(2, 10.0, 3.0, 120.0), drawable=False).end_capacitance
    assert float(plate.split()[3]) == pytest.approx(expected, rel=1e-5)

    # wiring and feeds stay as extracted
    assert "Cw1 d vss 1.500000e-14" in out
    assert "Lf1 d_f1 d_L1_la 5.000000e-11" in out


def test_cbs_plates_follow_the_trial_count(tmp_path):
    text = SCHEMATIC.read_text().replace("XCbs2 s vss cap_cmim w=50e-6 l=50e-6 m=1\n",
                                         "XCbs2 s vss cap_cmim w=50e-6 l=50e-6 m=1\n"
                                         "XCbs3 s vss cap_cmim w=50e-6 l=50e-6 m=1\n")
    schematic = tmp_path / "three.spice"
    schematic.write_text(text)
    out = parasitics.overlay(EXTRACTED, schematic, tmp_path / "trial.spice").read_text()
    plates = [line for line in out.splitlines() if line.startswith("XCbs")]
    print("\n".join(plates))
    assert len(plates) == 3
    assert all(line.split()[1:3] == ["s_Cbs_top", "vss"] for line in plates)


def test_device_missing_from_the_extraction_fails(tmp_path):
    schematic = tmp_path / "extra.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".ends", "XC9 d s cap_cmim w=10e-6 l=10e-6 m=1\n.ends"))
    with pytest.raises(parasitics.ParasiticsError, match="XC9"):
        parasitics.overlay(EXTRACTED, schematic, tmp_path / "trial.spice")


def test_missing_and_garbled_extractions_fail(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="not found"):
        parasitics.overlay(tmp_path / "none.spice", SCHEMATIC, tmp_path / "trial.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace(".ends", ""))
    with pytest.raises(parasitics.ParasiticsError, match="no complete"):
        parasitics.overlay(garbled, SCHEMATIC, tmp_path / "trial.spice")


def test_feed_inductors_come_out_of_the_judged_netlist():
    lines = ["Rf1 a a_f1 0.5", "Lf1 a_f1 b 5e-11", "Rf2 b b_f2 0.25", "Lf2 b_f2 c 2e-11", "Kf1_2 Lf1 Lf2 0.3",
             "Cw1 a vss 1e-15"]
    kept = feeds.without_inductance(lines)
    print("\n".join(kept))
    assert kept == ["Rf1 a b 0.5", "Rf2 b c 0.25", "Cw1 a vss 1e-15"]


def test_feed_resistor_without_its_inductor_fails():
    with pytest.raises(ExtractError, match="without its inductor"):
        feeds.without_inductance(["Rf1 a a_f1 0.5", "Lf2 x_f2 b 5e-11"])
    with pytest.raises(ExtractError, match="without their resistor"):
        feeds.without_inductance(["Lf1 a_f1 b 5e-11"])


# spirals with a coupled share of coil outside

def coupled_extraction(tmp_path, share):
    text = EXTRACTED.read_text().replace(
        "XL1 d_L1_la vdd vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0\n",
        f"LkL1 d_L1_la d_L1_la_L1_coil {share:.6e}\n"
        f"XL1 d_L1_la_L1_coil vdd vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0 lout={share:.6e} crossing=0\n"
        "CxL1 d_L1_la vdd 1.000000e-15\n")
    path = tmp_path / "coupled.spice"
    path.write_text(text)
    return path


def test_coupled_share_keeps_its_place_and_the_crossing_follows_the_trial(tmp_path):
    extracted = coupled_extraction(tmp_path, 2e-10)
    schematic = tmp_path / "wider.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("d=100e-6 nr_r=2", "d=120e-6 nr_r=2"))
    out = parasitics.overlay(extracted, schematic, tmp_path / "trial.spice").read_text()
    print(out)
    lines = out.splitlines()

    # keep the share and its node, and put the plates and crossing on the outside net
    assert "LkL1 d_L1_la d_L1_la_L1_coil 2.000000e-10" in lines
    spiral = next(line for line in lines if line.startswith("XL1 "))
    assert spiral.startswith("XL1 d_L1_la_L1_coil vdd vss inductor2 ") and "d=120e-6" in spiral
    assert "lout=2.000000e-10" in spiral and "crossing=0" in spiral
    values = model.network(Spiral(2, 10.0, 3.0, 120.0), drawable=False)
    assert f"CpL1a d_L1_la vss {values.end_capacitance:.6e}" in lines
    assert f"CxL1 d_L1_la vdd {values.crossing_capacitance:.6e}" in lines
    assert sum(line.startswith("CxL1 ") for line in lines) == 1


def test_share_as_large_as_the_trial_coil_fails(tmp_path):
    coil = model.network(Spiral(2, 10.0, 3.0, 100.0), drawable=False).coil_inductance
    parasitics.overlay(coupled_extraction(tmp_path, 0.999 * coil), SCHEMATIC, tmp_path / "trial.spice")
    with pytest.raises(parasitics.ParasiticsError, match="not less than the trial's coil"):
        parasitics.overlay(coupled_extraction(tmp_path, 1.001 * coil), SCHEMATIC, tmp_path / "trial.spice")


def test_garbled_coupled_share_fails(tmp_path):
    extracted = coupled_extraction(tmp_path, 2e-10)
    extracted.write_text(extracted.read_text().replace("LkL1 d_L1_la d_L1_la_L1_coil 2.000000e-10",
                                                       "LkL1 d_L1_la 2.000000e-10"))
    with pytest.raises(parasitics.ParasiticsError, match="cannot read coupled share"):
        parasitics.overlay(extracted, SCHEMATIC, tmp_path / "trial.spice")
