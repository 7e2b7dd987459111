# Noise figure bench figures
import math
import shutil

import pytest

from beisize import kit, noise
from benchrun import ROOT, bench_deck, fresh, run_post

BUILD = ROOT / "build" / "tests" / "noise"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
KELVIN = 273.15

# the limit row's figure and the pads' losses, as power ratios
LIMIT_DB = 4.0
LOSS_3DB = 2.0
LOSS_6DB = 4.0

# agreement of a pad's figure with its hand value
NF_DB = 0.002


def run_case(case, temp):
    """Run noise.sp on one two-port of tests/cases at one temperature, then the post script on it."""
    name = case.removeprefix("noise_").removesuffix(".cir")
    folder = BUILD / f"{name}_{temp}c".replace("-", "m")
    print(f"noise bench: {case} at {temp} C in {folder.relative_to(ROOT)}")
    kit.run_ngspice_output(bench_deck("noise.sp", (CASES / case).read_text(), temp=temp, vdd=VDD), folder)
    return post(folder)


def post(folder):
    return run_post("benches/noise_post.py", folder)


def data_folder(name, spectrum=None, transfer=None):
    """A run folder holding data files from tests/cases under the names that the deck writes."""
    folder = fresh(BUILD / name)
    if spectrum is not None:
        shutil.copy(CASES / spectrum, folder / noise.SPECTRUM_FILE)
    if transfer is not None:
        shutil.copy(CASES / transfer, folder / noise.TRANSFER_FILE)
    return folder


def pad_nf_db(loss, temp):
    """Matched pad of loss L at T kelvin against a 290 K source: F = 1 + (L - 1) T / 290."""
    return 10 * math.log10(1 + (loss - 1) * (temp + KELVIN) / 290)


# matched pads at circuit temperature

@pytest.mark.parametrize("case, loss", [("noise_pad_3db.cir", LOSS_3DB), ("noise_pad_6db.cir", LOSS_6DB)])
@pytest.mark.parametrize("temp", [27, 85, -40])
def test_pad_against_hand_value(case, loss, temp):
    status, figures, _, _ = run_case(case, temp)
    assert status == 0
    hand = pad_nf_db(loss, temp)
    print(f"noise bench: nf {figures['nf_db']:.4f} dB, hand value {hand:.4f} dB, "
          f"gain {figures['nf_gain_db']:.4f} dB")
    assert figures["nf_db"] == pytest.approx(hand, abs=NF_DB)
    assert figures["nf_gain_db"] == pytest.approx(-10 * math.log10(loss), abs=0.002)

    # a source counted at the circuit temperature would give F = L
    assert abs(figures["nf_db"] - 10 * math.log10(loss)) > 2 * NF_DB


def test_pad_figure_rises_with_temperature():
    _, cold, _, _ = run_case("noise_pad_3db.cir", -40)
    _, room, _, _ = run_case("noise_pad_3db.cir", 27)
    _, hot, _, _ = run_case("noise_pad_3db.cir", 85)
    rise = hot["nf_db"] - room["nf_db"]
    hand = pad_nf_db(LOSS_3DB, 85) - pad_nf_db(LOSS_3DB, 27)
    print(f"noise bench: 3 dB pad from 27 to 85 C rises {rise:.4f} dB, hand value {hand:.4f} dB")
    assert cold["nf_db"] < room["nf_db"] < hot["nf_db"]
    assert rise == pytest.approx(hand, abs=NF_DB)


def test_quiet_pad_has_no_noise_figure():
    status, figures, _, _ = run_case("noise_pad_quiet.cir", 85)
    assert status == 0
    print(f"noise bench: noiseless pad nf {figures['nf_db']:.6f} dB")
    assert figures["nf_db"] == pytest.approx(0, abs=1e-6)
    assert figures["nf_gain_db"] == pytest.approx(-10 * math.log10(LOSS_6DB), abs=0.002)


# figures from data files

def test_source_density_doubles_the_noise():
    print("noise post: input density equal to the source's own 290 K density")
    status, figures, _, _ = post(data_folder("hand", "noise_spectrum.data", "noise_ac.data"))
    assert status == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)
    assert figures["nf_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-5)


def test_noise_factor_against_the_limit():
    print("noise pick: densities just either side of the 4 dB row")
    source = 4 * noise.BOLTZMANN * noise.REFERENCE_KELVIN * noise.SOURCE_OHM
    limit = math.sqrt((10 ** (LIMIT_DB / 10) - 1) * source)
    below = 10 * math.log10(noise.noise_factor(0.999 * limit))
    above = 10 * math.log10(noise.noise_factor(1.001 * limit))
    assert below < LIMIT_DB < above
    assert noise.noise_factor(0.0) == 1.0


def test_gain_of_a_complex_transfer():
    print("noise pick: transfer 0.3 - 0.4j into 50 ohm")
    assert noise.transducer_gain_db(0.3 - 0.4j) == pytest.approx(0.0, abs=1e-12)
    results, failures = noise.figures(1e-9, 0j)
    assert "nf_gain_db" not in results and "nf_gain_db" in failures


def test_noise_with_no_gain_fails():
    print("noise pick: input noise with no output noise")
    with pytest.raises(noise.BenchDataError, match="imply no gain"):
        noise.check_same_gain(0.0, 1e-9, 0.25 + 0j)
    noise.check_same_gain(0.0, 0.0, 0.25 + 0j)


# bad data files

@pytest.mark.parametrize("name, spectrum, transfer, reason", [
    ("garbled_spectrum", "noise_garbled_spectrum.data", "noise_ac.data", "not a row of numbers"),
    ("nan_spectrum", "noise_nan_spectrum.data", "noise_ac.data", "NaN"),
    ("no_inoise", "noise_no_inoise_spectrum.data", "noise_ac.data", "no column inoise_spectrum"),
    ("off_carrier", "noise_off_carrier_spectrum.data", "noise_ac.data", "not 5.9 GHz"),
    ("two_points", "noise_two_point_spectrum.data", "noise_ac.data", "not one real value"),
    ("negative_spectrum", "noise_negative_spectrum.data", "noise_ac.data", "negative"),
    ("no_spectrum", None, "noise_ac.data", "no such data file"),
    ("garbled_transfer", "noise_spectrum.data", "noise_garbled_ac.data", "fields"),
    ("real_transfer", "noise_spectrum.data", "noise_real_ac.data", "no imaginary part"),
    ("other_gain", "noise_gain_spectrum.data", "noise_ac.data", "not the ac run's"),
    ("no_transfer", "noise_spectrum.data", None, "no such data file"),
])
def test_bad_data_prints_no_figure(name, spectrum, transfer, reason):
    print(f"noise post: {name}")
    status, _, output, errors = post(data_folder(name, spectrum, transfer))
    assert status != 0
    assert output == ""
    assert reason in errors


def test_no_run_folder_fails(monkeypatch, capsys):
    print("noise post: no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
