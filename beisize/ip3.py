# Two-tone intercept bench figures
import sys
from pathlib import Path

import numpy as np

from beisize.sp import SETTINGS_SLACK, BenchDataError, drop_not_finite, post_main, read_real_columns
from beisize.sp import read_settings as sp_read_settings

SETTINGS_FILE = "ip3_deck.data"
LEVEL_FILE = "ip3_level{}.data"
SCALE = "time"
OUTPUT = "vout"
LEVEL = "level"

# run settings that the deck must have used
TONE_LOW = 5.895e9
TONE_HIGH = 5.905e9
SETTLE_TIME = 30e-9
WINDOW = 200e-9
SAMPLE_STEP = 5e-12
MAX_STEP = 1e-12
LEVELS_DBM = (-50.0, -45.0, -40.0, -35.0)
SETTINGS = {"tone_low": TONE_LOW, "tone_high": TONE_HIGH, "settle_time": SETTLE_TIME, "window": WINDOW,
            "sample_step": SAMPLE_STEP, "max_step": MAX_STEP, "level_count": len(LEVELS_DBM)}

# third-order products, and the points midway between the lines of the 10 MHz comb
# No product of the two tones, of any order, falls on these points near 5.9 GHz, so what they
# hold is the run's numerical floor.
SPACING = TONE_HIGH - TONE_LOW
PRODUCT_LOW = 2 * TONE_LOW - TONE_HIGH
PRODUCT_HIGH = 2 * TONE_HIGH - TONE_LOW
EMPTY = tuple(PRODUCT_LOW + (index - 0.5) * SPACING for index in range(5))
SIDES = (("low", TONE_LOW, PRODUCT_LOW), ("high", TONE_HIGH, PRODUCT_HIGH))

LOAD_OHM = 50.0

# fits and their checks
TONE_ORDER = 1
PRODUCT_ORDER = 3
SLOPE_TOLERANCE = 0.2
LEAST_LEVELS = 3

# Every line must stand 20 dB (ten times in amplitude) above the floor.
FLOOR_RATIO = 10.0

# The time points pass through the data file's 12 digits.
GRID_SLACK = 1e-6


# data files

def read_settings(path):
    """Tones, window, steps and level count that the deck wrote, checked against the bench's own."""
    return sp_read_settings(path, SETTINGS)


def read_level(path, level):
    """Time and output voltage of one level's run, checked to be the run at that level."""
    time, vout, levels = read_real_columns(path, (SCALE, OUTPUT, LEVEL))
    if np.any(np.abs(levels - level) > SETTINGS_SLACK * abs(level)):
        raise BenchDataError(f"{path}: the run is at {levels[0]:g} dBm, the post script's level is {level:g} dBm")
    return time, vout


# window and lines

def window_samples(time, values, start=SETTLE_TIME, window=WINDOW, step=SAMPLE_STEP):
    """The samples of the window on a uniform grid, without the point that closes the last period."""
    time = np.asarray(time)
    count = int(round(window / step))
    if time.ndim != 1 or len(time) < count:
        raise BenchDataError(f"the run has {len(time)} time points, the window needs {count}")
    if abs(time[0] - start) > GRID_SLACK * step:
        raise BenchDataError(f"the window starts at {time[0] * 1e9:.6g} ns, not {start * 1e9:g} ns")
    steps = np.diff(time[:count])
    if np.max(np.abs(steps - step)) > GRID_SLACK * step:
        raise BenchDataError(f"the time points are not on a uniform {step * 1e12:g} ps grid")
    return time[:count], np.asarray(values)[:count]


def amplitude(time, values, frequency):
    """Amplitude of the line at frequency, projected over the window."""
    phase = 2 * np.pi * frequency * (time - time[0])
    return 2 / len(values) * abs(np.sum(values * np.exp(-1j * phase)))


def power_dbm(volts):
    """Power of a line of this amplitude into the load, dBm."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(volts ** 2 / (2 * LOAD_OHM) / 1e-3)


def line_powers(time, vout):
    """Powers of the two tones and the two products, dBm, each checked against the floor."""
    time, vout = window_samples(time, vout)
    floor = max(amplitude(time, vout, frequency) for frequency in EMPTY)
    powers = {}
    for frequency in (PRODUCT_LOW, TONE_LOW, TONE_HIGH, PRODUCT_HIGH):
        volts = amplitude(time, vout, frequency)
        if not volts > FLOOR_RATIO * floor:
            raise BenchDataError(f"no line at {frequency / 1e9:g} GHz: {power_dbm(volts):.2f} dBm against "
                                 f"a numerical floor of {power_dbm(floor):.2f} dBm")
        powers[frequency] = float(power_dbm(volts))
    return powers


# fits

def free_slope(levels, powers):
    slope, _ = np.polyfit(levels, powers, 1)
    return float(slope)


def fixed_offset(levels, powers, order):
    """Offset of the line of fixed slope order fitted to the points."""
    return float(np.mean(np.asarray(powers) - order * np.asarray(levels)))


def furthest(slopes, order):
    """The slope furthest from order."""
    return max(slopes, key=lambda slope: abs(slope - order))


def slope_failure(name, slope, order, tolerance=SLOPE_TOLERANCE):
    """Why a fitted slope can't give an intercept, or None when it is within tolerance of order."""
    if not abs(slope - order) <= tolerance:
        return f"the {name} slope is {slope:.4g}, more than {tolerance:g} from {order}"
    return None


# figures

def figures(levels, lines):
    """The bench's figures in the order printed, and why any of them could not be had.

    lines holds, for each level, the power of each tone and product by frequency."""
    levels = np.asarray(levels, dtype=float)
    if len(lines) != len(levels):
        raise BenchDataError(f"{len(lines)} runs for {len(levels)} levels")
    if len(levels) < LEAST_LEVELS:
        raise BenchDataError(f"{len(levels)} levels, the fits need at least {LEAST_LEVELS}")
    if len(set(levels)) != len(levels):
        raise BenchDataError("two runs are at the same level")

    # free slopes for the check, fixed slopes for the intercept, for each tone and its nearer product
    tone_slopes, product_slopes, gains, intercepts = [], [], [], {}
    for side, tone, product in SIDES:
        tone_dbm = [powers[tone] for powers in lines]
        product_dbm = [powers[product] for powers in lines]
        tone_slopes.append(free_slope(levels, tone_dbm))
        product_slopes.append(free_slope(levels, product_dbm))
        gain = fixed_offset(levels, tone_dbm, TONE_ORDER)
        gains.append(gain)
        intercepts[side] = (gain - fixed_offset(levels, product_dbm, PRODUCT_ORDER)) / (PRODUCT_ORDER - TONE_ORDER)
    tone_slope = furthest(tone_slopes, TONE_ORDER)
    product_slope = furthest(product_slopes, PRODUCT_ORDER)
    tone_failure = slope_failure("tone", tone_slope, TONE_ORDER)
    product_failure = slope_failure("third-order", product_slope, PRODUCT_ORDER)

    # read no intercept off a run driven into compression
    results, failures = {}, {}
    if tone_failure or product_failure:
        failures["iip3_dbm"] = tone_failure or product_failure
    else:
        results["iip3_dbm"] = min(intercepts.values())
    if tone_failure:
        failures["gain_db"] = tone_failure
    else:
        results["gain_db"] = float(np.mean(gains))
    results["tone_slope"] = tone_slope
    results["im3_slope"] = product_slope
    if "iip3_dbm" in results:
        for side, _, _ in SIDES:
            results[f"iip3_{side}_dbm"] = intercepts[side]
    return drop_not_finite(results, failures)


def bench_figures(folder):
    """Figures of one run folder, and why any of them could not be had."""
    folder = Path(folder)
    read_settings(folder / SETTINGS_FILE)
    lines = []
    for number, level in enumerate(LEVELS_DBM, start=1):
        time, vout = read_level(folder / LEVEL_FILE.format(number), level)
        lines.append(line_powers(time, vout))
    return figures(LEVELS_DBM, lines)


def main(argv=None):
    # Fail the run when the slopes are off, so that an input driven into compression is never read
    # as an intercept.
    return post_main("ip3", bench_figures, argv, required=("iip3_dbm",))


if __name__ == "__main__":
    sys.exit(main())
