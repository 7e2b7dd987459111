# Operating-point bench figures
from pathlib import Path

import pytest

from beisize import kit
from benchrun import ROOT, bench_deck

BUILD = ROOT / "build" / "tests" / "op"
CASES = ROOT / "tests" / "cases"
FIGURES = {"m1_headroom_mv", "m2_headroom_mv", "vds1_v", "vgs2_v", "mirror_ua", "idd_ma"}

# bench_deck reads from benches/, so the second reading is named relative to it
READING = Path("..") / "tests" / "cases" / "op_reading.sp"

TYPICAL = {"res": "typ", "mos": "tt", "vdd": 1.2}
SLOW_HOT = {"cap": "wcs", "res": "wcs", "mos": "ss", "temp": 85, "vdd": 1.2}

# agreement of two readings of one operating point
VOLT_MV = 0.5
CURRENT_REL = 1e-3


def cell(name):
    return (CASES / name).read_text()


def run_op(name, netlist, corner):
    print(f"op: bench in build/tests/op/{name}")
    figures = kit.run_ngspice(bench_deck("op.sp", netlist, **corner), BUILD / name)
    assert set(figures) == FIGURES, f"bench printed {sorted(figures)}"
    for key in sorted(figures):
        print(f"op:   {key} = {figures[key]:.6g}")
    return figures


@pytest.fixture(scope="module")
def typical():
    return run_op("typical", cell("op_stack.cir"), TYPICAL)


@pytest.fixture(scope="module")
def reading():
    print("op: second reading in build/tests/op/typical_reading")
    values = kit.run_ngspice(bench_deck(str(READING), cell("op_stack.cir"), **TYPICAL),
                             BUILD / "typical_reading")
    assert len(values) == 17, f"second reading printed {sorted(values)}"
    return values


def test_headroom_against_second_reading(typical, reading):
    m1 = 1000 * (reading["m1_vds"] - reading["m1_vdss"])
    m2 = 1000 * (reading["m2_vds"] - reading["m2_vdss"])
    print(f"op: M1 margin {typical['m1_headroom_mv']:.2f} mV, second reading {m1:.2f} mV")
    print(f"op: M2 margin {typical['m2_headroom_mv']:.2f} mV, second reading {m2:.2f} mV")

    # check that the fixture tells M1 from M2, or a swap would pass
    assert abs(m1 - m2) > 40 * VOLT_MV
    assert m1 > 40 * VOLT_MV and m2 > 40 * VOLT_MV

    assert typical["m1_headroom_mv"] == pytest.approx(m1, abs=VOLT_MV)
    assert typical["m2_headroom_mv"] == pytest.approx(m2, abs=VOLT_MV)


def test_node_and_device_vds_agree(reading):
    # compare the node difference with PSP's vds, since the bench takes VDS from the nodes
    assert 1000 * (reading["node_y"] - reading["node_s1"]) == pytest.approx(
        1000 * reading["m1_vds"], abs=VOLT_MV)
    assert 1000 * (reading["node_d2"] - reading["node_s2"]) == pytest.approx(
        1000 * reading["m2_vds"], abs=VOLT_MV)


def test_voltages_against_second_reading(typical, reading):
    print(f"op: VDS1 {typical['vds1_v']:.4f} V, device {reading['m1_vds']:.4f} V")
    print(f"op: VGS2 {typical['vgs2_v']:.4f} V, device {reading['m2_vgs']:.4f} V, "
          f"vdd - v(s2) {reading['supply'] - reading['node_s2']:.4f} V")
    assert 1000 * abs(reading["m1_vds"] - reading["m2_vgs"]) > 40 * VOLT_MV
    assert 1000 * typical["vds1_v"] == pytest.approx(1000 * reading["m1_vds"], abs=VOLT_MV)
    assert 1000 * typical["vgs2_v"] == pytest.approx(1000 * reading["m2_vgs"], abs=VOLT_MV)

    # check VGS2 against vdd less v(s2), as the gate of M2 draws no DC current
    assert 1000 * typical["vgs2_v"] == pytest.approx(
        1000 * (reading["supply"] - reading["node_s2"]), abs=VOLT_MV)


def test_currents_against_second_reading(typical, reading):
    # work out the mirror current from the drop across Rref and its DC resistance
    mirror = 1e6 * (reading["supply"] - reading["node_nb"]) / reading["rref_ohm"]
    print(f"op: mirror {typical['mirror_ua']:.2f} uA, across Rref {mirror:.2f} uA")
    assert typical["mirror_ua"] == pytest.approx(mirror, rel=CURRENT_REL)

    # work out the supply current from the source and from the two branches
    branches = 1000 * (reading["m2_ids"] + reading["mb_ids"])
    print(f"op: idd {typical['idd_ma']:.4f} mA, source {-1000 * reading['supply_current']:.4f} mA, "
          f"branches {branches:.4f} mA")
    assert typical["idd_ma"] > 0
    assert typical["idd_ma"] == pytest.approx(-1000 * reading["supply_current"], rel=CURRENT_REL)
    assert typical["idd_ma"] == pytest.approx(branches, rel=CURRENT_REL)

    # check that M1 and M2 carry one current
    assert reading["m1_ids"] == pytest.approx(reading["m2_ids"], rel=CURRENT_REL)


def test_slow_hot_moves_the_expected_way(typical):
    slow = run_op("slow_hot", cell("op_stack.cir"), SLOW_HOT)

    # expect less mirror current from the wcs Rref and the heat, and more VGS on the slow M2
    assert slow["vgs2_v"] > typical["vgs2_v"] + 0.005
    assert slow["vds1_v"] < typical["vds1_v"] - 0.005
    assert slow["mirror_ua"] < 0.95 * typical["mirror_ua"]
    assert slow["idd_ma"] < 0.95 * typical["idd_ma"]
    assert slow["m1_headroom_mv"] < typical["m1_headroom_mv"]


@pytest.mark.parametrize("case", ["op_no_m2", "op_no_mb"])
def test_missing_device_fails(case):
    print(f"op: {case} must fail")
    with pytest.raises(kit.SimulationError, match="no such device"):
        run_op(case, cell(f"{case}.cir"), TYPICAL)

    # check that a reader ignoring the error still finds a figure missing
    output = (BUILD / case / "ngspice.out").read_text()
    assert not FIGURES <= set(kit.parse_figures(output))
