# Node-x conductance check
import shutil

import numpy as np
import pytest

from beisize import kit, sp, trap
from beisize.checks import nodex
from benchrun import ROOT, bench_deck, fresh, run_post

BUILD = ROOT / "build" / "tests" / "nodex"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
GHZ = 1e9

# ideal network of the nodex_*.cir cases
RG2 = 3.0
CGS2 = 120e-15
GM2 = 34e-3
L1 = 1.27e-9
R1 = 3.13866
C1 = 375e-15

# the deck's sweep
SWEEP = np.linspace(0.1 * GHZ, 20 * GHZ, 1991)
CARRIER = 5.9 * GHZ


def run_case(case):
    """Run nodex.sp on one cell of tests/cases in its own folder, then the post script on it."""
    name = case.removeprefix("nodex_").removesuffix(".cir")
    folder = BUILD / name
    print(f"nodex bench: {case} in {folder.relative_to(ROOT)}")
    kit.run_ngspice_output(bench_deck("nodex.sp", (CASES / case).read_text(), vdd=VDD), folder)
    return folder, post(folder)


def post(folder):
    return run_post("benches/nodex_post.py", folder)


def data_folder(name, data=None):
    """A run folder holding one data file of tests/cases under the name that the deck writes."""
    folder = fresh(BUILD / name)
    if data is not None:
        shutil.copy(CASES / data, folder / nodex.DATA_FILE)
    return folder


def closed_form(freq, cbs, shunt=None):
    """Re(1/Z_M2) + Re(1/Z_trap) of the ideal network, plus a shunt at x, in S."""
    values = (trap.m2_input_conductance(freq, RG2, GM2, CGS2, cbs)
              + (1 / trap.trap_impedance(freq, L1, C1, R1)).real)
    return values + (1 / shunt if shunt else 0.0)


def simulated(folder):
    freq, voltage = nodex.read_voltage(folder / nodex.DATA_FILE)
    return freq, nodex.conductance(voltage)


# ideal network against the closed forms

@pytest.mark.parametrize("case, cbs", [("nodex_trap_m2.cir", 11e-12), ("nodex_small_cbs.cir", 2e-12)])
def test_conductance_against_closed_form(case, cbs):
    folder, (status, figures, _, _) = run_case(case)
    assert status == 0
    freq, values = simulated(folder)
    assert np.allclose(freq, SWEEP, rtol=1e-9)

    # both parts must weigh, or a missing M2 or trap would pass
    m2 = float(trap.m2_input_conductance(CARRIER, RG2, GM2, CGS2, cbs))
    loss = float((1 / trap.trap_impedance(CARRIER, L1, C1, R1)).real)
    assert m2 < -0.2e-3 and loss > 1e-3

    # compare at 5.9 GHz, a sweep point
    index = int(np.argmin(abs(freq - CARRIER)))
    expected = m2 + loss
    print(f"nodex bench: G(5.9 GHz) {values[index] * 1e3:.6f} mS, closed form {expected * 1e3:.6f} mS "
          f"(M2 {m2 * 1e3:.4f}, trap {loss * 1e3:.4f})")
    assert values[index] == pytest.approx(expected, rel=1e-3)

    # the least conductance and where it falls
    form = closed_form(SWEEP, cbs)
    least = int(np.argmin(form))
    print(f"nodex bench: least {figures['g_min_ms']:.6f} mS at {figures['g_min_ghz']:.3f} GHz, "
          f"closed form {form[least] * 1e3:.6f} mS at {SWEEP[least] / GHZ:.3f} GHz")
    assert figures["g_min_ms"] == pytest.approx(form[least] * 1e3, rel=1e-3)
    assert figures["g_min_ghz"] == pytest.approx(SWEEP[least] / GHZ, abs=1e-6)


def test_design_cbs_meets_the_margin():
    folder, (status, figures, _, errors) = run_case("nodex_trap_m2.cir")
    assert status == 0 and "margin" not in errors
    assert figures["g_min_ms"] > nodex.MARGIN_MS
    assert nodex.meets(nodex.figures(folder))


def test_small_cbs_fails_the_margin():
    folder, (status, figures, _, errors) = run_case("nodex_small_cbs.cir")

    # the figure is still printed, so that signoff's row fails on it
    assert status == 0
    assert figures["g_min_ms"] < 0
    assert "under the margin" in errors
    assert not nodex.meets(nodex.figures(folder))


@pytest.mark.parametrize("case, shunt, passes", [
    ("nodex_margin_above.cir", 749.4, True),
    ("nodex_margin_below.cir", 751.7, False),
])
def test_margin_edges(case, shunt, passes):
    folder, (status, figures, _, _) = run_case(case)
    assert status == 0

    # 2 pF of Cbs and a shunt at x put the least conductance 2 uS to either side of the margin
    expected = float(np.min(closed_form(SWEEP, 2e-12, shunt))) * 1e3
    print(f"nodex bench: least {figures['g_min_ms']:.6f} mS, closed form {expected:.6f} mS, "
          f"margin {nodex.MARGIN_MS:g} mS")
    assert abs(expected - nodex.MARGIN_MS) < 0.003
    assert figures["g_min_ms"] == pytest.approx(expected, rel=1e-3)
    assert nodex.meets(nodex.figures(folder)) is passes


# the margin itself

@pytest.mark.parametrize("offset, passes", [(1e-6, True), (-1e-6, False)])
def test_meets_at_the_margin(offset, passes):
    print(f"nodex margin: {nodex.MARGIN_MS + offset:.6f} mS")
    assert nodex.meets({"g_min_ms": nodex.MARGIN_MS + offset, "g_min_ghz": 1.0}) is passes


@pytest.mark.parametrize("results", [{"g_min_ghz": 1.0}, {"g_min_ms": float("nan"), "g_min_ghz": 1.0}, None])
def test_meets_without_a_figure_fails(results):
    print(f"nodex margin: {results}")
    with pytest.raises(sp.FigureError):
        nodex.meets(results)


# picks

@pytest.mark.parametrize("data, where", [("nodex_low_dip_v.data", 1.0), ("nodex_high_dip_v.data", 15.0)])
def test_least_takes_the_deeper_dip(data, where):
    print(f"nodex pick: {data}")
    status, figures, _, errors = post(data_folder(data.removesuffix("_v.data"), data))

    # -0.4 mS and -0.2 mS dips at 1 and 15 GHz on a 2 mS floor, swapped between the files
    assert status == 0 and "under the margin" in errors
    assert figures["g_min_ms"] == pytest.approx(-0.4, rel=1e-9)
    assert figures["g_min_ghz"] == pytest.approx(where, abs=1e-9)

    # the optimiser's reading of the same folder
    results, failures = nodex.bench_figures(BUILD / data.removesuffix("_v.data"))
    assert failures == {} and results == pytest.approx(figures, rel=1e-5)


def test_tie_takes_the_lowest_frequency():
    print("nodex pick: two equal dips")
    freq = np.linspace(0.1, 20, 1991) * GHZ
    values = np.full_like(freq, 2e-3)
    values[[300, 1500]] = -1e-3
    assert nodex.least_conductance(freq, values) == (-1e-3, freq[300])


def test_points_outside_the_span_do_not_count():
    print("nodex pick: deeper points below 0.1 GHz and above 20 GHz")
    freq = np.linspace(0.05, 20.05, 2001) * GHZ
    values = np.full_like(freq, 2e-3)
    values[freq < 0.1 * GHZ - 1] = -5e-3
    values[freq > 20 * GHZ + 1] = -5e-3
    values[1000] = 1e-3
    assert nodex.least_conductance(freq, values) == (1e-3, freq[1000])


def test_conductance_of_a_known_admittance():
    print("nodex pick: V = 1/(G + jB)")
    admittance = np.array([1e-3 + 5e-3j, -2e-3 - 1e-3j])
    assert nodex.conductance(1 / admittance) == pytest.approx([1e-3, -2e-3], rel=1e-12)


def test_zero_voltage_fails():
    print("nodex pick: a shorted node")
    with pytest.raises(sp.BenchDataError, match="not finite"):
        nodex.conductance(np.array([1 + 1j, 0j]))


# sweep edges

def test_step_at_the_limit_passes():
    print("nodex sweep: 100 MHz steps")
    freq = np.linspace(0.1, 20, 200) * GHZ
    nodex.check_span(freq)


@pytest.mark.parametrize("freq", [
    np.linspace(0.1, 20, 198) * GHZ,
    np.linspace(0.1, 19.99, 1990) * GHZ,
    np.linspace(0.11, 20, 1990) * GHZ,
])
def test_sweep_past_its_limits_fails(freq):
    print(f"nodex sweep: {freq[0] / GHZ:g} to {freq[-1] / GHZ:g} GHz in {len(freq)} points")
    with pytest.raises(sp.BenchDataError, match="too few points|does not cover"):
        nodex.check_span(freq)


# bad data files

@pytest.mark.parametrize("name, data, reason", [
    ("missing", None, "no such data file"),
    ("garbled", "nodex_garbled_v.data", "not a row of numbers"),
    ("nan", "nodex_nan_v.data", "NaN"),
    ("short", "nodex_short_v.data", "does not cover 0.1 to 20 GHz"),
    ("coarse", "nodex_coarse_v.data", "too few points"),
    ("no_vx", "nodex_no_vx_v.data", "no column vx"),
])
def test_bad_data_prints_no_figure(name, data, reason):
    print(f"nodex post: {name}")
    status, _, output, errors = post(data_folder(f"bad_{name}", data))
    assert status != 0
    assert output == ""
    assert reason in errors
    with pytest.raises(sp.BenchDataError, match=reason):
        nodex.figures(BUILD / f"bad_{name}")
    with pytest.raises(sp.BenchDataError, match=reason):
        nodex.bench_figures(BUILD / f"bad_{name}")


def test_no_run_folder_fails(monkeypatch, capsys):
    print("nodex post: no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert nodex.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
