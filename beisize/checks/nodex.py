# Node-x conductance check
import sys
from pathlib import Path

import numpy as np

from beisize import sp
from beisize.sp import BenchDataError, FigureError

DATA_FILE = "nodex_v.data"
SCALE = "frequency"
VOLTAGE = "vx"
SPAN = (0.1e9, 20e9)

# A coarser sweep can step over the dip of a trap resonance of Q 15, which is about 400 MHz wide.
MAX_STEP = 100e6

# Least net conductance accepted, a 10 kohm shunt. It is 40 % of the 0.25 mS of Q enhancement that the first cut's
# sizing allows M2, so x stays damped if that conductance grows by so much beyond the corners.
MARGIN_MS = 0.1


# data file

def read_voltage(path):
    """Frequency and the complex voltage at x for the 1 A test current."""
    columns = sp.read_columns(path)
    for name in (SCALE, VOLTAGE):
        if name not in columns:
            raise BenchDataError(f"{path}: no column {name}")
    freq, voltage = columns[SCALE], columns[VOLTAGE]
    if np.iscomplexobj(freq):
        raise BenchDataError(f"{path}: column {SCALE} is not real")
    if not np.iscomplexobj(voltage):
        raise BenchDataError(f"{path}: column {VOLTAGE} has no imaginary part")
    check_span(freq)
    return freq, voltage


def check_span(freq):
    sp.check_sweep(freq)
    sp.check_covers(freq, *SPAN)

    # take the steps from the last point at or below the span to the first at or above it
    low, high = SPAN
    first = np.flatnonzero(freq <= low * (1 + sp.EDGE_SLACK))[-1]
    last = np.flatnonzero(freq >= high * (1 - sp.EDGE_SLACK))[0]
    step = float(np.max(np.diff(freq[first:last + 1])))
    if step > MAX_STEP * (1 + sp.EDGE_SLACK):
        raise BenchDataError(f"too few points: the sweep steps by up to {step / 1e6:g} MHz "
                             f"from {SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz, "
                             f"coarser than {MAX_STEP / 1e6:g} MHz")


def in_span(freq):
    low, high = SPAN
    return (freq >= low * (1 - sp.EDGE_SLACK)) & (freq <= high * (1 + sp.EDGE_SLACK))


# conductance

def conductance(voltage):
    """Re(1/V) in S, the net conductance into x for a 1 A test current."""
    voltage = np.asarray(voltage, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = (1 / voltage).real
    if not np.all(np.isfinite(values)):
        raise BenchDataError("the voltage at x is zero at some point, so its admittance is not finite")
    return values


def least_conductance(freq, values):
    """Least conductance in the span and its frequency. Of tied points, the lowest frequency is taken."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    check_span(freq)
    inside = np.flatnonzero(in_span(freq))
    least = inside[np.argmin(values[inside])]
    return float(values[least]), float(freq[least])


# figures for signoff and the optimiser

def figures(folder):
    """Least net conductance into x in mS and where it lies in GHz, from one run folder."""
    freq, voltage = read_voltage(Path(folder) / DATA_FILE)
    value, where = least_conductance(freq, conductance(voltage))
    return {"g_min_ms": value * 1e3, "g_min_ghz": where / 1e9}


def bench_figures(folder):
    """figures() with no failures beside it, in the form of sp.bench_figures. Bad data raises."""
    return figures(folder), {}


def meets(results, margin=MARGIN_MS):
    """True when the least conductance is at least the margin, in mS."""
    value = results.get("g_min_ms") if isinstance(results, dict) else None
    if value is None or not np.isfinite(value):
        raise FigureError(f"no finite g_min_ms in {results!r}")
    return bool(value >= margin)


def under_margin(results):
    if not meets(results):
        return f"g_min_ms {results['g_min_ms']:.6g} is under the margin of {MARGIN_MS:g} mS"
    return None


def main(argv=None):
    # A conductance under the margin is still printed, so that a row on it fails.
    return sp.post_main("nodex", bench_figures, argv, note=under_margin)


if __name__ == "__main__":
    sys.exit(main())
