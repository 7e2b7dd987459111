# S-parameter bench figures
import os
import sys
from pathlib import Path

import numpy as np

SWEEP_FILE = "sp_s.data"
SUPPLY_FILE = "sp_op.data"
TOUCHSTONE_FILE = "sp.s2p"
SCALE = "frequency"
PARAMETERS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
SUPPLY = "idd"
PORT_IMPEDANCE = 50.0

CARRIER = 5.9e9
IMAGE = 7.3e9
MATCH_BAND = (5.7e9, 6.1e9)
STABILITY_SPAN = (0.1e9, 20e9)
NOTCH_SPAN = (6.5e9, 8.5e9)

# Sweep points come back from ngspice a few ulp off their nominal values, so band edges get
# this relative slack.
EDGE_SLACK = 1e-6


class BenchDataError(ValueError):
    pass


class FigureError(ValueError):
    pass


# data files

def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name.

    A complex vector takes two columns under the same name, which are joined again."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such data file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchDataError(f"{path}: unreadable ({error})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchDataError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]

    # read every row as numbers
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise BenchDataError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchDataError(f"{path} line {number}: not a row of numbers") from None
        if not all(np.isfinite(values)):
            raise BenchDataError(f"{path} line {number}: NaN or infinite value")
        table.append(values)
    table = np.array(table)

    # join real and imaginary halves
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise BenchDataError(f"{path}: column {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def read_sweep(path):
    """Frequency and the four S-parameters of the sweep file."""
    columns = read_columns(path)
    for name in (SCALE,) + PARAMETERS:
        if name not in columns:
            raise BenchDataError(f"{path}: no column {name}")
    freq = columns[SCALE]
    if np.iscomplexobj(freq):
        raise BenchDataError(f"{path}: column {SCALE} is not real")
    for name in PARAMETERS:
        if not np.iscomplexobj(columns[name]):
            raise BenchDataError(f"{path}: column {name} has no imaginary part")
    check_sweep(freq)
    return (freq,) + tuple(columns[name] for name in PARAMETERS)


def read_real_columns(path, names):
    """The named columns of a data file, each present and real."""
    columns = read_columns(path)
    for name in names:
        if name not in columns:
            raise BenchDataError(f"{path}: no column {name}")
        if np.iscomplexobj(columns[name]):
            raise BenchDataError(f"{path}: column {name} is not real")
    return [columns[name] for name in names]


# The settings that a deck writes pass through the data file's 12 digits.
SETTINGS_SLACK = 1e-9


def read_settings(path, expected):
    """Run settings that a deck wrote, each one real value checked against the post script's own."""
    columns = read_columns(path)
    settings = {}
    for name, value_wanted in expected.items():
        if name not in columns:
            raise BenchDataError(f"{path}: no column {name}")
        values = columns[name]
        if np.iscomplexobj(values) or len(values) != 1:
            raise BenchDataError(f"{path}: column {name} is not one real value")
        value = float(values[0])
        if abs(value - value_wanted) > SETTINGS_SLACK * abs(value_wanted):
            raise BenchDataError(f"{path}: the deck's {name} is {value:g}, the post script's {value_wanted:g}")
        settings[name] = value
    return settings


def read_supply(path):
    """Supply current at the operating point, A."""
    columns = read_columns(path)
    if SUPPLY not in columns:
        raise BenchDataError(f"{path}: no column {SUPPLY}")
    values = columns[SUPPLY]
    if np.iscomplexobj(values) or len(values) != 1:
        raise BenchDataError(f"{path}: column {SUPPLY} is not one real value")
    return float(values[0])


# sweep and bands

def check_sweep(freq):
    freq = np.asarray(freq)
    if freq.ndim != 1 or len(freq) < 3:
        raise BenchDataError("the sweep has fewer than 3 points")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise BenchDataError("the sweep frequencies do not rise")


def check_covers(freq, low, high):
    if freq[0] > low * (1 + EDGE_SLACK) or freq[-1] < high * (1 - EDGE_SLACK):
        raise BenchDataError(f"the sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover "
                             f"{low / 1e9:g} to {high / 1e9:g} GHz")


def value_at(freq, values, target):
    """A real figure at one frequency, interpolated between sweep points."""
    check_covers(freq, target, target)
    return float(np.interp(target, freq, values))


def band_values(freq, values, low, high):
    """Sweep points from low to high, with both edges interpolated."""
    check_covers(freq, low, high)
    inside = (freq > low) & (freq < high)
    edges = np.interp([low, high], freq, values)
    return np.concatenate(([edges[0]], np.asarray(values)[inside], [edges[1]]))


def worst_in_band(freq, values, low, high):
    """The largest value from low to high."""
    return float(np.max(band_values(freq, values, low, high)))


def least_in_span(freq, values, low, high):
    """The least value from low to high."""
    return float(np.min(band_values(freq, values, low, high)))


# figures of a two-port

def db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def two_port(freq, s11, s21, s12, s22):
    """scikit-rf Network of a sweep between 50 ohm ports, frequencies in Hz."""
    # Import scikit-rf here, because the noise, node-x and start-up post scripts import this
    # module as well and never need it.
    import skrf

    matrix = np.moveaxis(np.array([[s11, s12], [s21, s22]]), -1, 0)
    return skrf.Network(f=freq, f_unit="Hz", s=matrix, z0=PORT_IMPEDANCE, name="sp")


def load_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu of the load side."""
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def notch_frequency(freq, magnitude, low, high):
    """Frequency of the least magnitude from low to high, refined by a parabola through its neighbours."""
    check_covers(freq, low, high)
    magnitude = np.asarray(magnitude)
    inside = np.flatnonzero((freq >= low * (1 - EDGE_SLACK)) & (freq <= high * (1 + EDGE_SLACK)))
    if len(inside) < 3:
        raise BenchDataError(f"fewer than 3 sweep points from {low / 1e9:g} to {high / 1e9:g} GHz")
    least = inside[np.argmin(magnitude[inside])]
    if least in (inside[0], inside[-1]):
        raise FigureError(f"the least S21 from {low / 1e9:g} to {high / 1e9:g} GHz lies at the edge, "
                          f"{freq[least] / 1e9:g} GHz")
    if not magnitude[least] < magnitude[least + 1]:
        raise FigureError(f"S21 is flat at its least from {low / 1e9:g} to {high / 1e9:g} GHz, "
                          f"{freq[least] / 1e9:g} GHz")

    # fit about the least point, in GHz, to keep the fit well conditioned
    offsets = (freq[least - 1:least + 2] - freq[least]) / 1e9
    curve, slope, _ = np.polyfit(offsets, magnitude[least - 1:least + 2], 2)
    return float(freq[least] - slope / (2 * curve) * 1e9)


def figures(network, idd):
    """The bench's figures of a two-port in the order printed, and why any of them could not be had."""
    freq = network.f
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    check_sweep(freq)
    gain = db20(s21)
    s21_db = value_at(freq, gain, CARRIER)
    results = {
        "s21_db": s21_db,
        "s11_db": worst_in_band(freq, db20(s11), *MATCH_BAND),
        "s22_db": worst_in_band(freq, db20(s22), *MATCH_BAND),
        "rejection_db": s21_db - value_at(freq, gain, IMAGE),
        "idd_ma": idd * 1e3,
        "k_min": least_in_span(freq, network.stability, *STABILITY_SPAN),
        "mu_min": least_in_span(freq, load_mu(s11, s21, s12, s22), *STABILITY_SPAN),
    }
    failures = {}
    try:
        results["notch_ghz"] = notch_frequency(freq, np.abs(s21), *NOTCH_SPAN) / 1e9
    except FigureError as error:
        failures["notch_ghz"] = str(error)

    return drop_not_finite(results, failures)


def drop_not_finite(results, failures):
    """Move each figure that is not a finite number from the results to the failures."""
    for name, value in list(results.items()):
        if not np.isfinite(value):
            failures[name] = f"{name} is {value}"
            del results[name]
    return results, failures


def read_run(folder):
    """Network of the sweep and the supply current of one run folder."""
    folder = Path(folder)
    network = two_port(*read_sweep(folder / SWEEP_FILE))
    return network, read_supply(folder / SUPPLY_FILE)


def bench_figures(folder):
    """Figures of one run folder, and why any of them could not be had.

    It writes nothing into the folder, because every optimiser trial reads its runs through it."""
    return figures(*read_run(folder))


def post_figures(folder):
    """Figures of one run folder, with its sweep written beside them as a Touchstone file.

    Bad data raises before anything is written, and so does a file that can't be written, which
    voids the run."""
    network, idd = read_run(folder)
    results, failures = figures(network, idd)

    # write the two-port for RF tools
    path = Path(folder) / TOUCHSTONE_FILE
    try:
        network.write_touchstone(path)
    except OSError as error:
        raise BenchDataError(f"{path} can't be written ({error})") from None
    return results, failures


def post_main(name, bench_figures, argv=None, note=None, required=()):
    """A bench's post script: figures of the run folder given or of SIGNOFF_DIR, printed as 'name = value'.

    It prints no figure from bad data and exits 1. A figure that good data can't give is left out
    and named on stderr, and the others are printed, but one of the required figures left out
    makes it exit 1 after printing. The printed figures go to note, whose message goes to stderr."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) > 1:
        print(f"usage: {name}.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # print no figure from bad data
    try:
        results, failures = bench_figures(folder)
    except BenchDataError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    # Print ten digits, because mu of a DC-blocked port sits a few 1e-6 above 1 at 0.1 GHz.
    for figure, value in results.items():
        print(f"{figure} = {value:.10g}")

    # Exit 0 with a figure left out, because a post script that fails voids every figure of its run
    # in signoff, while a figure that is not printed fails only its own row there.
    for figure, reason in failures.items():
        print(f"{name}: no {figure}: {reason}", file=sys.stderr)
    message = note(results) if note else None
    if message:
        print(f"{name}: {message}", file=sys.stderr)
    return 1 if set(failures) & set(required) else 0


def main(argv=None):
    return post_main("sp", post_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
