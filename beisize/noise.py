# Noise figure bench figures
import sys
from pathlib import Path

import numpy as np

from beisize.sp import BenchDataError, EDGE_SLACK, drop_not_finite, post_main, read_columns

SPECTRUM_FILE = "noise_spectrum.data"
TRANSFER_FILE = "noise_ac.data"
SCALE = "frequency"
OUTPUT_NOISE = "onoise_spectrum"
INPUT_NOISE = "inoise_spectrum"
TRANSFER = "transfer"

CARRIER = 5.9e9
SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# the noise run's gain and the ac run's must agree to the data files' 12 digits
GAIN_SLACK = 1e-6


# data files

def check_carrier(path, columns):
    """The one frequency point of a file, which must be the carrier."""
    if SCALE not in columns:
        raise BenchDataError(f"{path}: no column {SCALE}")
    freq = columns[SCALE]
    if np.iscomplexobj(freq) or len(freq) != 1:
        raise BenchDataError(f"{path}: column {SCALE} is not one real value")
    if abs(freq[0] - CARRIER) > CARRIER * EDGE_SLACK:
        raise BenchDataError(f"{path}: the run is at {freq[0] / 1e9:g} GHz, not {CARRIER / 1e9:g} GHz")


def read_spectrum(path):
    """Output and input-referred noise density at the carrier, V/sqrt(Hz)."""
    columns = read_columns(path)
    check_carrier(path, columns)
    values = []
    for name in (OUTPUT_NOISE, INPUT_NOISE):
        if name not in columns:
            raise BenchDataError(f"{path}: no column {name}")
        if np.iscomplexobj(columns[name]):
            raise BenchDataError(f"{path}: column {name} is not real")
        if columns[name][0] < 0:
            raise BenchDataError(f"{path}: column {name} is negative")
        values.append(float(columns[name][0]))
    return tuple(values)


def read_transfer(path):
    """Complex transfer from the source voltage to rfout at the carrier."""
    columns = read_columns(path)
    check_carrier(path, columns)
    if TRANSFER not in columns:
        raise BenchDataError(f"{path}: no column {TRANSFER}")
    if not np.iscomplexobj(columns[TRANSFER]):
        raise BenchDataError(f"{path}: column {TRANSFER} has no imaginary part")
    return complex(columns[TRANSFER][0])


def check_same_gain(output_noise, input_noise, transfer):
    """Hold the gain that referred the noise to the source to the ac run's transfer."""
    if output_noise == 0 and input_noise == 0:
        return
    if output_noise == 0 or input_noise == 0:
        raise BenchDataError(f"output noise {output_noise:g} and input noise {input_noise:g} V/sqrt(Hz) "
                             "imply no gain")
    gain = output_noise / input_noise
    if abs(gain - abs(transfer)) > GAIN_SLACK * abs(transfer):
        raise BenchDataError(f"the noise run's gain {gain:.6g} is not the ac run's {abs(transfer):.6g}")


# figures

def noise_factor(input_noise, source_ohm=SOURCE_OHM, reference=REFERENCE_KELVIN):
    """Noise factor from the input-referred density of a run whose source resistor is noiseless."""
    return 1 + input_noise ** 2 / (4 * BOLTZMANN * reference * source_ohm)


def transducer_gain_db(transfer):
    """Transducer gain between equal source and load resistances, from v(rfout) over the source voltage."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(2 * transfer)))


def figures(input_noise, transfer):
    """The bench's figures in the order printed, and why any of them could not be had."""
    results = {
        "nf_db": float(10 * np.log10(noise_factor(input_noise))),
        "nf_gain_db": transducer_gain_db(transfer),
    }
    return drop_not_finite(results, {})


def bench_figures(folder):
    """Figures of one run folder, and why any of them could not be had."""
    folder = Path(folder)
    output_noise, input_noise = read_spectrum(folder / SPECTRUM_FILE)
    transfer = read_transfer(folder / TRANSFER_FILE)
    check_same_gain(output_noise, input_noise, transfer)
    return figures(input_noise, transfer)


def main(argv=None):
    return post_main("noise", bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
