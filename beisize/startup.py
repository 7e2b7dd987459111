# Start-up bench figures
import sys
from pathlib import Path

import numpy as np

from beisize.sp import BenchDataError, EDGE_SLACK, drop_not_finite, post_main, read_supply
from beisize.sp import read_real_columns
from beisize.sp import read_settings as sp_read_settings

SETTINGS_FILE = "startup_deck.data"
SUPPLY_FILE = "startup_op.data"
TRANSIENT_FILE = "startup_tran.data"
SCALE = "time"
OUTPUT = "vout"
SUPPLY = "idd"

# run settings that the deck must have used
STEP_TIME = 60e-9
RUN_TIME = 100e-9
MAX_STEP = 5e-12
SETTINGS = {"step_time": STEP_TIME, "run_time": RUN_TIME, "max_step": MAX_STEP}

# ringing window and bias settling
WINDOW = 10e-9
SETTLE_LIMIT = 0.01

# ngspice rounds its time points, so a step at the largest size may come out a little above it
STEP_SLACK = 1e-6


# data files

def read_settings(path):
    """Step time, run length and largest time step that the deck wrote, checked against the bench's own."""
    return sp_read_settings(path, SETTINGS)


def read_transient(path):
    """Time, output voltage and supply current of the transient run."""
    return tuple(read_real_columns(path, (SCALE, OUTPUT, SUPPLY)))


# time axis

def check_run(time, run_time=RUN_TIME):
    """A run that starts at 0 s, rises and reaches run_time."""
    time = np.asarray(time)
    if time.ndim != 1 or len(time) < 2:
        raise BenchDataError("the run has fewer than 2 time points")
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("the time points do not rise")
    if time[0] != 0:
        raise BenchDataError(f"the run starts at {time[0] * 1e9:g} ns, not 0 ns")
    if time[-1] < run_time * (1 - EDGE_SLACK):
        raise BenchDataError(f"the run stops at {time[-1] * 1e9:g} ns, before {run_time * 1e9:g} ns")


def check_steps(time, low, high, largest=MAX_STEP):
    """Fail on a time step from low to high that is longer than the deck's largest step."""
    time = np.asarray(time)
    steps = np.diff(time)
    inside = (time[1:] > low) & (time[:-1] < high)
    if not np.any(inside):
        raise BenchDataError(f"no time step from {low * 1e9:g} to {high * 1e9:g} ns")
    longest = float(np.max(steps[inside]))
    if longest > largest * (1 + STEP_SLACK):
        raise BenchDataError(f"a time step of {longest * 1e12:g} ps from {low * 1e9:g} to {high * 1e9:g} ns "
                             f"is longer than the deck's {largest * 1e12:g} ps")


def window_values(time, values, low, high):
    """Values from low to high, with both edges interpolated."""
    time = np.asarray(time)
    if time[0] > low or time[-1] < high * (1 - EDGE_SLACK):
        raise BenchDataError(f"the run {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not cover "
                             f"{low * 1e9:g} to {high * 1e9:g} ns")
    inside = (time > low) & (time < high)
    edges = np.interp([low, high], time, values)
    return np.concatenate(([edges[0]], np.asarray(values)[inside], [edges[1]]))


def peak_to_peak(time, values, low, high):
    window = window_values(time, values, low, high)
    return float(np.max(window) - np.min(window))


def value_at(time, values, when):
    """A value at one time, interpolated between time points."""
    time = np.asarray(time)
    if not time[0] <= when <= time[-1]:
        raise BenchDataError(f"the run {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not reach "
                             f"{when * 1e9:g} ns")
    return float(np.interp(when, time, values))


# bias settling

def settle_error(idd_op, idd_step):
    """Relative error of the supply current at the step against the operating point."""
    return abs(idd_step / idd_op - 1)


def settle_failure(idd_op, idd_step, limit=SETTLE_LIMIT):
    """Why the bias had not settled when the input stepped, or None when it had."""
    if not idd_op > 0:
        return f"the supply current at the operating point is {idd_op * 1e3:g} mA, so settling can't be judged"
    error = settle_error(idd_op, idd_step)
    if not error <= limit:
        return (f"the bias had not settled at the step: {idd_step * 1e3:.4g} mA against {idd_op * 1e3:.4g} mA "
                f"at the operating point, {error * 100:.3g} % off, limit {limit * 100:g} %")
    return None


# figures

def figures(time, vout, idd, idd_op):
    """The bench's figures in the order printed, and why any of them could not be had."""
    check_run(time)
    low, high = RUN_TIME - WINDOW, RUN_TIME
    check_steps(time, low, high)
    idd_step = value_at(time, idd, STEP_TIME)
    results = {
        "idd_op_ma": idd_op * 1e3,
        "idd_step_ma": idd_step * 1e3,
    }
    failures = {}

    # judge the ringing only after a settled step
    reason = settle_failure(idd_op, idd_step)
    if reason:
        failures["ring_mv"] = reason
    else:
        results["ring_mv"] = peak_to_peak(time, vout, low, high) * 1e3
    return drop_not_finite(results, failures)


def bench_figures(folder):
    """Figures of one run folder, and why any of them could not be had."""
    folder = Path(folder)
    read_settings(folder / SETTINGS_FILE)
    time, vout, idd = read_transient(folder / TRANSIENT_FILE)
    return figures(time, vout, idd, read_supply(folder / SUPPLY_FILE))


def main(argv=None):
    return post_main("startup", bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
