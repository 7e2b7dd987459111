# First cut of the trap against ngspice
import shutil
import subprocess
import sys

import pytest

from beisize import kit, sizing, tables, trap
from benchrun import ROOT

BUILD = ROOT / "build" / "tests" / "first_cut"

# small tt grid around the bias of M1 and M2
GRID = {
    "vgs": [0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8],
    "vds": [0.4, 0.5, 0.6, 0.7, 0.8],
    "vsb": [0.0, 0.2, 0.4, 0.6, 0.8],
    "l": [0.13, 0.18],
    "temp": [27.0, 85.0],
}
WIDTH1 = sizing.FIRST_CUT_WIDTH1
WIDTH2 = sizing.FIRST_CUT_WIDTH2
CURRENT = sizing.FIRST_CUT_CURRENT


@pytest.fixture(scope="module")
def folder():
    path = BUILD / "tables"
    if path.exists():
        shutil.rmtree(path)
    print("first cut: building sg13_lv_nmos tt on a small grid")
    tables.build("sg13_lv_nmos", "tt", path, GRID)
    return path


@pytest.fixture(scope="module")
def cut(folder):
    return sizing.first_cut_trap(tables.load("sg13_lv_nmos", "tt", folder))


def device(name, drain, gate, source, width):
    """A fingered sg13_lv_nmos of 5 um fingers, as the table's device."""
    return f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={width:g}u l=0.13u ng={int(width / 5)}"


def run(name, elements, control):
    deck = "\n".join([f"first cut {name}", *kit.corner_lines(mos="tt"), *elements,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    return kit.run_ngspice(deck, BUILD / name)


def test_stack_bias_against_a_current_source(cut):
    print("first cut: VGS2 of M2 with gate and drain at vdd, fed 4.4 mA from its source")
    figures = run("stack", ["vdd d 0 dc 1.2", device("m2", "d", "d", "s", WIDTH2), f"isrc s 0 dc {CURRENT:g}"],
                  ["op", "let vgs2 = 1.2 - v(s)", "print vgs2"])
    print(f"first cut: ngspice {figures['vgs2']:.4f} V, tables {cut['vgs2']:.4f} V")
    assert cut["vgs2"] == pytest.approx(figures["vgs2"], abs=0.005)


def test_m2_capacitance_against_an_ac_run(cut):
    print("first cut: Cgg2, Cgd2 and Cin2 of M2 against .ac runs at its bias")
    vgs2 = cut["vgs2"]
    source = 1.2 - vgs2

    # Cgg with the drain shorted, then Cgd from the gate current with the drain driven
    grounded = run("m2_cgg", [f"vg g 0 dc 1.2 ac 1", "vd d 0 dc 1.2", f"vs s 0 dc {source:.6f}",
                              device("m2", "d", "g", "s", WIDTH2)],
                   ["ac lin 1 1e8 1e8", "let cgg = -imag(i(vg)) / (2 * pi * 1e8)", "print cgg"])
    feedback = run("m2_cgd", [f"vg g 0 dc 1.2", "vd d 0 dc 1.2 ac 1", f"vs s 0 dc {source:.6f}",
                              device("m2", "d", "g", "s", WIDTH2)],
                   ["ac lin 1 1e8 1e8", "let cgd = imag(i(vg)) / (2 * pi * 1e8)", "print cgd"])
    print(f"first cut: ngspice Cgg {grounded['cgg'] * 1e15:.1f} fF, Cgd {feedback['cgd'] * 1e15:.1f} fF")
    assert cut["cgg2"] == pytest.approx(grounded["cgg"], rel=0.05, abs=0)
    assert cut["cgd2"] == pytest.approx(feedback["cgd"], rel=0.05, abs=0)

    # Cin2 with the assumed load on the drain, the drain supply raised to keep its DC at vdd
    supply = 1.2 + CURRENT * sizing.FIRST_CUT_LOAD
    loaded = run("m2_cin2", ["vg g 0 dc 1.2 ac 1", f"vdd sup 0 dc {supply:.6f}",
                             f"rload sup d {sizing.FIRST_CUT_LOAD:g}", f"isrc s 0 dc {CURRENT:g}",
                             "cbig s 0 1", device("m2", "d", "g", "s", WIDTH2)],
                 ["ac lin 1 1e8 1e8", "let cin2 = -imag(i(vg)) / (2 * pi * 1e8)", "print cin2"])
    print(f"first cut: ngspice Cin2 {loaded['cin2'] * 1e15:.1f} fF, tables {cut['cin2'] * 1e15:.1f} fF")
    assert cut["cin2"] == pytest.approx(loaded["cin2"], rel=0.05, abs=0)


def test_m1_output_resistance_against_an_ac_run(cut):
    print("first cut: ID and ro of M1 at VGS1 and VDS1 = vdd - VGS2")
    figures = run("m1_ro", [f"vg g 0 dc {cut['vgs1']:.6f}", f"vd d 0 dc {cut['vds1']:.6f} ac 1",
                            device("m1", "d", "g", "0", WIDTH1)],
                  ["ac lin 1 1e8 1e8", "let ro1 = 1 / real(i(vd))", "print ro1", "op",
                   "let id1 = -i(vd)", "print id1"])
    print(f"first cut: ngspice ID {figures['id1'] * 1e3:.3f} mA, ro {abs(figures['ro1']):.1f} ohm, "
          f"tables ro {cut['ro1']:.1f} ohm")
    assert figures["id1"] == pytest.approx(CURRENT, rel=0.05, abs=0)
    assert cut["ro1"] == pytest.approx(abs(figures["ro1"]), rel=0.05, abs=0)


def test_trap_follows_cin2(cut):
    print("first cut: C1 and L1 put the zero at 7.3 GHz and the pole at 5.9 GHz with Cin2")
    assert trap.image_frequency(cut["l1"], cut["c1"]) == pytest.approx(7.3e9, rel=1e-6, abs=0)
    assert trap.rf_frequency(cut["l1"], cut["c1"], cut["cin2"]) == pytest.approx(5.9e9, rel=1e-6, abs=0)
    assert cut["c1"] == pytest.approx(cut["cin2"] / 0.5309, rel=1e-3, abs=0)


def test_stack_bias_refuses_a_current_out_of_reach(folder):
    print("first cut: 40 mA through a 150 um M2 must fail")
    with pytest.raises(ValueError, match="can't carry"):
        sizing.stack_bias(tables.load("sg13_lv_nmos", "tt", folder), 40e-3, WIDTH2)


def test_published_command_prints_the_case(folder):
    print("first cut: beisize trap --published")
    result = subprocess.run([sys.executable, "-m", "beisize", "trap", "--published", "--tables", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = kit.parse_figures(result.stdout)

    # hand calculation: C1 = 7 fF / ((7.3 / 5.9)^2 - 1) = 7 / 0.53088 = 13.19 fF,
    # L1 = 1 / ((2 pi 7.3 GHz)^2 x 13.19 fF) = 36.05 nH
    assert figures["c1_ff"] == pytest.approx(13.19, abs=0.02)
    assert figures["l1_nh"] == pytest.approx(36.05, abs=0.05)
    assert figures["l1_self_resonance_ghz"] < 8.0
    assert "not in the text copy" in result.stdout
    assert figures["cut_cin2_ff"] > 100


def test_published_command_without_tables_fails(tmp_path):
    print("first cut: beisize trap --published with no tables must fail")
    result = subprocess.run([sys.executable, "-m", "beisize", "trap", "--published", "--tables", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "beisize tables" in result.stderr
