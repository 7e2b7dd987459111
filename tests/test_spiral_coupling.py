# Spirals coupled in the extraction
import math
from pathlib import Path

import pytest

from beisize import kit
from beisize import spiral as model
from beisize.checks.spirals import Result, Trace
from beisize.extract import inductors
from beisize.extract.errors import ExtractError
from beisize.geometry import Spiral
from beisize.layout import coupling

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "spiral.lib"

SIZE = Spiral(2, 10.0, 3.0, 100.0)
APART = 250.0
FREQUENCY = 1e9


def traced(name, centre, mirrored=False):
    """A traced spiral with its leads below the centre, LA left of LB as drawn, or swapped."""
    x, y = centre
    half = SIZE.outer_diameter / 2 + SIZE.margin
    left = (x - 20.0, y - half - 10.0, x - 10.0, y - half)
    right = (x + 10.0, y - half - 10.0, x + 20.0, y - half)
    la, lb = (right, left) if mirrored else (left, right)
    trace = Trace((x - half, y - half, x + half, y + half), SIZE.turns, SIZE.width, SIZE.spacing,
                  SIZE.inner_diameter, SIZE.margin, SIZE.outer_diameter, la, lb, SIZE.bridges)
    inductance = model.inductance(SIZE)
    return Result(name, trace, f"{name}a", f"{name}b", inductance, inductance)


def pair(mirrored=False):
    return {"L1": traced("L1", (0.0, 0.0)), "L2": traced("L2", (APART, 0.0), mirrored)}


LINES = ["XL1 a1 b1 vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0",
         "XL2 a2 vss vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0",
         "CpL1a a1 vss 1e-14",
         "Rf1 in a1 0.1"]


# signed mutual of the traced placement

def test_translated_spirals_couple_negatively_and_a_mirrored_one_positively():
    drawn = inductors.mutuals(pair())
    mirrored = inductors.mutuals(pair(mirrored=True))
    print(f"side by side {APART:g} um apart: {drawn[0][2] * 1e12:.3f} pH, one mirrored {mirrored[0][2] * 1e12:.3f} pH")
    assert [row[:2] for row in drawn] == [("L1", "L2")]
    assert drawn[0][2] < 0
    assert mirrored[0][2] == pytest.approx(-drawn[0][2], rel=1e-12)
    alone = coupling.mutual(coupling.centre_lines(SIZE, (0.0, 0.0)), coupling.centre_lines(SIZE, (APART, 0.0)))
    assert drawn[0][2] == pytest.approx(alone, rel=1e-12)


def test_ports_in_line_with_the_centre_fail():
    spirals = pair()
    trace = spirals["L2"].trace
    level = (APART - 5.0, -5.0, APART + 5.0, 5.0)
    spirals["L2"] = Result("L2", Trace(trace.marker, trace.turns, trace.width, trace.spacing, trace.inner_diameter,
                                       trace.margin, trace.outer_diameter, level, level, trace.bridges),
                           "L2a", "L2b", 1e-9, 1e-9)
    with pytest.raises(ExtractError, match="spiral L2: .*undecided"):
        inductors.mutuals(spirals)


# netlist with the coupled shares

def test_shares_are_written_outside_and_coupled():
    spirals = pair()
    rows = inductors.mutuals(spirals)
    lines = inductors.with_coupling(LINES, spirals, rows)
    print("\n".join(lines))
    coil = model.network(SIZE).coil_inductance
    share = inductors.OUTSIDE_SHARE * coil

    # move each spiral's LA inside its share, and its crossing out across both
    assert f"LkL1 a1 a1_L1_coil {share:.6e}" in lines
    assert f"XL1 a1_L1_coil b1 vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0 lout={share:.6e} crossing=0" in lines
    crossing = model.network(SIZE).crossing_capacitance
    assert f"CxL1 a1 b1 {crossing:.6e}" in lines

    # keep the plates and feeds on the outside net
    assert "CpL1a a1 vss 1e-14" in lines and "Rf1 in a1 0.1" in lines
    factor = next(float(line.split()[3]) for line in lines if line.startswith("KkL1_L2 LkL1 LkL2 "))
    assert factor == pytest.approx(rows[0][2] / share, rel=1e-5)


def test_no_pair_leaves_the_netlist_alone():
    assert inductors.with_coupling(LINES, {"L1": traced("L1", (0.0, 0.0))}, []) == LINES


def test_spiral_without_instance_or_with_a_taken_node_fails():
    spirals = pair()
    rows = inductors.mutuals(spirals)
    with pytest.raises(ExtractError, match="L2 have no instance"):
        inductors.with_coupling([line for line in LINES if not line.startswith("XL2")], spirals, rows)
    with pytest.raises(ExtractError, match="node a1_L1_coil is taken"):
        inductors.with_coupling(LINES + ["Cw1 a1_L1_coil vss 1e-15"], spirals, rows)


def test_couplings_under_the_least_are_left_out():
    spirals = pair()
    share = inductors.OUTSIDE_SHARE * model.network(SIZE).coil_inductance
    for factor, written in ((0.99e-6, False), (1.01e-6, True)):
        lines = inductors.with_coupling(LINES, spirals, [("L1", "L2", -factor * share)])
        print(f"k {factor:g}: {'written' if written else 'left out'}")
        assert any(line.startswith("KkL1_L2 ") for line in lines) == written


def test_mutual_beyond_the_shares_fails():
    spirals = pair()
    share = inductors.OUTSIDE_SHARE * model.network(SIZE).coil_inductance
    with pytest.raises(ExtractError, match="exceed"):
        inductors.with_coupling(LINES, spirals, [("L1", "L2", -1.01 * share)])
    inductors.with_coupling(LINES, spirals, [("L1", "L2", -0.99 * share)])


# second simulation in ngspice

def deck(lines):
    return "\n".join([
        "* coupled spirals",
        f".include {LIBRARY}",
        "I1 0 a1 dc 0 ac 1",
        "Rb b1 0 1e-6",
        *lines,
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let z11r = real(v(a1))",
        "let z11i = imag(v(a1))",
        "let z21r = real(v(a2))",
        "let z21i = imag(v(a2))",
        "print z11r z11i z21r z21i",
        ".endc",
        ".end", ""])


def simulate(tmp_path, name, lines):
    figures = kit.run_ngspice(deck(lines), tmp_path / name)
    print(f"{name}: {figures}")
    return figures


def test_shares_keep_the_spiral_and_carry_the_neumann_mutual(tmp_path):
    spirals = pair()
    rows = inductors.mutuals(spirals)
    plain = [line for line in LINES if line.startswith("X")]
    coupled = [line for line in inductors.with_coupling(plain, spirals, rows)]

    # the split spiral without K must give the model's own impedance
    alone = simulate(tmp_path, "plain", plain)
    split = simulate(tmp_path, "split", [line for line in coupled if not line.startswith("Kk")])
    for key in ("z11r", "z11i"):
        assert split[key] == pytest.approx(alone[key], rel=1e-6)
    assert abs(split["z21i"]) < 1e-9

    # the open-circuit transimpedance of the coupled pair is j omega M
    both = simulate(tmp_path, "coupled", coupled)
    mutual = both["z21i"] / (2 * math.pi * FREQUENCY)
    print(f"ngspice M {mutual * 1e12:.4f} pH, Neumann {rows[0][2] * 1e12:.4f} pH")
    assert mutual == pytest.approx(rows[0][2], rel=0.01)
