# Start-up bench figures
import math
import shutil

import numpy as np
import pytest

from beisize import kit, startup
import benchrun
from benchrun import ROOT, bench_deck, fresh, run_post

BUILD = ROOT / "build" / "tests" / "startup"
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# the limit row
RING_LIMIT_MV = 1.0

# the tank cases: 1 nH, 727.7 fF, the 50 ohm load and a conductance g1 v + g3 v^3
LOAD_SIEMENS = 1 / 50
VDP_G1 = 40e-3
VDP_G3 = 1.0

# the ringdown case: 20 mV at 2 GHz from 61 ns, decaying at 5e7 per second, 30 degrees in
RING_VOLTS = 20e-3
RING_HERTZ = 2e9
RING_START = 61e-9
RING_DECAY = 5e7
RING_PHASE = math.radians(30)

# the settle cases: 1.2 kohm supply load, and an RC charged through the 5 ns ramp
SUPPLY_OHM = 1.2e3
RAMP_TIME = 5e-9
CHARGE_FARAD = 2.2e-12


def run_case(case):
    return benchrun.run_case("startup", case, BUILD, VDD)


def post(folder):
    return run_post("benches/startup_post.py", folder)


def data_folder(name, settings="startup_deck.data", supply="startup_op.data", transient=None):
    """A run folder holding data files from tests/cases under the names that the deck writes."""
    folder = fresh(BUILD / name)
    for case, target in ((settings, startup.SETTINGS_FILE), (supply, startup.SUPPLY_FILE),
                         (transient, startup.TRANSIENT_FILE)):
        if case is not None:
            shutil.copy(CASES / case, folder / target)
    return folder


def ringdown(time):
    elapsed = np.maximum(time - RING_START, 0)
    return (RING_VOLTS * np.exp(-RING_DECAY * elapsed) * np.sin(2 * math.pi * RING_HERTZ * elapsed + RING_PHASE)
            * (time > RING_START))


def ringdown_mv(low, high):
    """Peak-to-peak of the ringdown from low to high on a 5 fs grid, mV."""
    values = ringdown(np.linspace(low, high, int(round((high - low) / 5e-15)) + 1))
    return float(values.max() - values.min()) * 1e3


def charge_current(charge_ohm, when=startup.STEP_TIME):
    """Current of a series RC fed by a ramp of RAMP_TIME, after the ramp."""
    tau = charge_ohm * CHARGE_FARAD
    return VDD * CHARGE_FARAD / RAMP_TIME * (1 - math.exp(-RAMP_TIME / tau)) * math.exp(-(when - RAMP_TIME) / tau)


# tanks on the output

def test_oscillating_tank_rings():
    status, figures, _, _ = run_case("startup_vdp_tank.cir")
    assert status == 0

    # van der Pol limit cycle: amplitude 2 sqrt((g1 - G) / (3 g3)), twice that peak to peak
    hand = 4 * math.sqrt((VDP_G1 - LOAD_SIEMENS) / (3 * VDP_G3)) * 1e3
    print(f"startup bench: oscillating tank ring {figures['ring_mv']:.3f} mV, van der Pol {hand:.3f} mV")
    assert figures["ring_mv"] > RING_LIMIT_MV
    assert figures["ring_mv"] == pytest.approx(hand, rel=0.03)
    assert figures["idd_op_ma"] == pytest.approx(VDD / SUPPLY_OHM * 1e3, rel=1e-9)
    assert figures["idd_step_ma"] == pytest.approx(VDD / SUPPLY_OHM * 1e3, rel=1e-6)


def test_damped_tank_does_not_ring():
    _, oscillating, _, _ = run_case("startup_vdp_tank.cir")
    status, damped, _, _ = run_case("startup_damped_tank.cir")
    assert status == 0
    print(f"startup bench: damped tank ring {damped['ring_mv']:.3g} mV, "
          f"oscillating {oscillating['ring_mv']:.3f} mV")
    assert damped["ring_mv"] < RING_LIMIT_MV
    assert damped["ring_mv"] < oscillating["ring_mv"]


# damped sine against its formula

def test_ringdown_against_hand_value():
    status, figures, _, _ = run_case("startup_ringdown.cir")
    assert status == 0
    hand = ringdown_mv(90e-9, 100e-9)
    print(f"startup bench: ringdown {figures['ring_mv']:.4f} mV, hand value {hand:.4f} mV")
    assert figures["ring_mv"] == pytest.approx(hand, rel=0.01)

    # a window 1 ns off, the amplitude alone or the whole run would each miss by far more than 1 %
    for other in (ringdown_mv(89e-9, 99e-9), ringdown_mv(91e-9, 100e-9), hand / 2, ringdown_mv(60e-9, 100e-9)):
        assert abs(other / hand - 1) > 0.04


# bias settling

def test_settle_just_inside_the_limit():
    status, figures, _, _ = run_case("startup_settle_inside.cir")
    assert status == 0
    hand = (VDD / SUPPLY_OHM + charge_current(9.4e3)) * 1e3
    print(f"startup bench: idd at the step {figures['idd_step_ma']:.6f} mA, hand value {hand:.6f} mA")
    assert figures["idd_step_ma"] == pytest.approx(hand, rel=1e-5)
    assert startup.settle_error(figures["idd_op_ma"], figures["idd_step_ma"]) == pytest.approx(0.0079, abs=1e-4)
    assert figures["ring_mv"] < RING_LIMIT_MV

    # the same RC judged 5 ns early would read over a quarter more error
    assert charge_current(9.4e3, 55e-9) / charge_current(9.4e3) > 1.25


def test_settle_just_past_the_limit():
    status, figures, _, errors = run_case("startup_settle_outside.cir")

    # ring_mv is left out, so signoff finds no value for its row
    assert status == 0
    assert "ring_mv" not in figures and "no ring_mv" in errors
    hand = (VDD / SUPPLY_OHM + charge_current(12.6e3)) * 1e3
    print(f"startup bench: idd at the step {figures['idd_step_ma']:.6f} mA, hand value {hand:.6f} mA")
    assert figures["idd_step_ma"] == pytest.approx(hand, rel=1e-5)
    assert startup.settle_error(figures["idd_op_ma"], figures["idd_step_ma"]) == pytest.approx(0.0120, abs=1e-4)
    assert "had not settled" in errors


@pytest.mark.parametrize("ratio, settled", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_settle_limit_on_both_sides(ratio, settled):
    print(f"startup pick: idd at the step {ratio} times the operating point")
    reason = startup.settle_failure(2e-3, 2e-3 * ratio)
    assert (reason is None) == settled


@pytest.mark.parametrize("idd_op", [0.0, -1e-3])
def test_no_operating_current_fails(idd_op):
    print(f"startup pick: {idd_op * 1e3:g} mA at the operating point")
    assert "can't be judged" in startup.settle_failure(idd_op, 1e-3)


# deck settings

def test_deck_writes_the_post_script_settings():
    folder = BUILD / "settings"
    print(f"startup bench: settings of startup.sp in {folder.relative_to(ROOT)}")
    kit.run_ngspice_output(bench_deck("startup.sp", (CASES / "startup_damped_tank.cir").read_text(), vdd=VDD),
                           folder)
    settings = startup.read_settings(folder / startup.SETTINGS_FILE)
    assert settings == pytest.approx(startup.SETTINGS, rel=1e-9)


def test_deck_with_a_later_step_fails():
    # a copy of the deck that steps at 70 ns must not pass the post script
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert "step_time=60n" in deck
    changed = BUILD / "decks" / "startup_70n.sp"
    changed.parent.mkdir(parents=True, exist_ok=True)
    changed.write_text(deck.replace("step_time=60n", "step_time=70n"))
    folder = BUILD / "late_step"
    print(f"startup bench: deck stepping at 70 ns in {folder.relative_to(ROOT)}")
    header = [".temp 27", f".param vdd={VDD:g}"]
    kit.run_ngspice_output(kit.bench_deck(changed, (CASES / "startup_damped_tank.cir").read_text(), header), folder)
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert "step_time" in errors


# picks on arrays

@pytest.mark.parametrize("order", ["peak_first", "trough_first"])
def test_peak_to_peak_takes_the_window_extremes(order):
    print(f"startup pick: peak and trough in the window, {order}")
    time = np.arange(0, 20001) * 5e-12
    values = np.zeros_like(time)

    # larger swings just before the window must not count
    values[np.argmin(abs(time - 89.99e-9))] = 1.0
    values[np.argmin(abs(time - 89.995e-9))] = -1.0
    first, second = (3e-3, -2e-3) if order == "peak_first" else (-2e-3, 3e-3)
    values[np.argmin(abs(time - 92e-9))] = first
    values[np.argmin(abs(time - 98e-9))] = second
    assert startup.peak_to_peak(time, values, 90e-9, 100e-9) == pytest.approx(5e-3)


def test_peak_to_peak_interpolates_the_edges():
    print("startup pick: a ramp across the window, coarse points")
    time = np.array([0, 85e-9, 95e-9, 105e-9])
    values = np.array([0, 0, 1.0, 2.0])
    assert startup.peak_to_peak(time, values, 90e-9, 100e-9) == pytest.approx(1.0)


def test_value_at_the_step():
    print("startup pick: supply current at 60 ns on a ramp")
    time = np.array([0, 50e-9, 70e-9, 100e-9])
    idd = np.array([0, 1e-3, 2e-3, 2e-3])
    assert startup.value_at(time, idd, startup.STEP_TIME) == pytest.approx(1.5e-3)


def test_step_just_past_the_largest_fails():
    print("startup steps: one step just past 5 ps in the window")
    time = np.arange(0, 20001) * 5e-12
    startup.check_steps(time, 90e-9, 100e-9)
    longer = time.copy()
    longer[19000:] += startup.MAX_STEP * 2 * startup.STEP_SLACK
    with pytest.raises(startup.BenchDataError, match="longer than the deck's 5 ps"):
        startup.check_steps(longer, 90e-9, 100e-9)
    within = time.copy()
    within[19000:] += startup.MAX_STEP * 0.5 * startup.STEP_SLACK
    startup.check_steps(within, 90e-9, 100e-9)


def test_long_step_across_the_window_edge_fails():
    print("startup steps: a 6 ps step from 89.997 to 90.003 ns")
    time = np.concatenate((89.997e-9 - np.arange(99, -1, -1) * 5e-12, 90.003e-9 + np.arange(2000) * 5e-12))
    with pytest.raises(startup.BenchDataError, match="6 ps"):
        startup.check_steps(time, 90e-9, 99.99e-9)

    # the same step wholly before the window does not count
    startup.check_steps(time, 90.004e-9, 99.99e-9)


def test_run_just_short_fails():
    print("startup run: stopping 2e-6 short of 100 ns, then reaching it")
    with pytest.raises(startup.BenchDataError, match="before 100 ns"):
        startup.check_run(np.linspace(0, 100e-9 * (1 - 2 * startup.EDGE_SLACK), 101))
    startup.check_run(np.linspace(0, 100e-9, 101))


@pytest.mark.parametrize("time, reason", [
    ([0, 1e-9, 1e-9, 100e-9], "do not rise"),
    ([1e-9, 2e-9, 100e-9], "not 0 ns"),
    ([0], "fewer than 2"),
])
def test_bad_time_axis_fails(time, reason):
    print(f"startup run: {reason}")
    with pytest.raises(startup.BenchDataError, match=reason):
        startup.check_run(np.array(time))


# bad data files

@pytest.mark.parametrize("name, settings, supply, transient, reason", [
    ("short_run", "startup_deck.data", "startup_op.data", "startup_short_tran.data", "stops at 95 ns"),
    ("coarse_run", "startup_deck.data", "startup_op.data", "startup_coarse_tran.data", "longer than the deck's"),
    ("no_vout", "startup_deck.data", "startup_op.data", "startup_no_vout_tran.data", "no column vout"),
    ("garbled_tran", "startup_deck.data", "startup_op.data", "startup_garbled_tran.data", "not a row of numbers"),
    ("nan_tran", "startup_deck.data", "startup_op.data", "startup_nan_tran.data", "NaN"),
    ("no_tran", "startup_deck.data", "startup_op.data", None, "no such data file"),
    ("garbled_op", "startup_deck.data", "startup_garbled_op.data", "startup_coarse_tran.data", "not a row of numbers"),
    ("no_op", "startup_deck.data", None, "startup_coarse_tran.data", "no such data file"),
    ("late_step", "startup_late_step_deck.data", "startup_op.data", "startup_coarse_tran.data", "step_time is 7e-08"),
    ("no_max_step", "startup_no_max_step_deck.data", "startup_op.data", "startup_coarse_tran.data",
     "no column max_step"),
    ("no_settings", None, "startup_op.data", "startup_coarse_tran.data", "no such data file"),
])
def test_bad_data_prints_no_figure(name, settings, supply, transient, reason):
    print(f"startup post: {name}")
    status, _, output, errors = post(data_folder(name, settings, supply, transient))
    assert status != 0
    assert output == ""
    assert reason in errors


def test_no_run_folder_fails(monkeypatch, capsys):
    print("startup post: no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
