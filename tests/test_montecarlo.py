# Monte Carlo notch spread against its hand figure
import math
import subprocess

import numpy as np
import pytest

from beisize import mismatch, sizes, sp
from benchrun import ROOT, fresh

BUILD = ROOT / "build" / "tests" / "montecarlo"
SIZES = ROOT / "design" / "lna_sizes.toml"
SAMPLES = 30
RUNS = ROOT / "build" / "signoff" / "lna.sim.sp" / "spec" / "sp"

# cap_cmim as the kit's mismatch library writes it, with its area factor left to fill in
LIBRARY = """* made-up mismatch library
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1E-6
.param ic=1E10
R1 PLUS 1 r=55m
.param cap_carea_mm='agauss(1, {factor}, (mm_ok != 1 ? 0 : 1))'
.if (ic>1E9)
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='{scale}'
.else
  C1 1 MINUS cmim_core l=l/sf w=w/sf ic=ic scale='{scale}'
.endif
.ends cap_cmim
"""
ROOT_SCALE = "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))"


def library(name, factor="0.02", scale=ROOT_SCALE):
    path = fresh(BUILD / name) / "capacitors_mod_mismatch.lib"
    path.write_text(LIBRARY.format(factor=factor, scale=scale))
    return path


# kit's mismatch model

def test_kit_coefficient_is_read():
    coefficient = mismatch.mim_coefficient()
    print(f"montecarlo: cap_cmim area sigma {coefficient:g} over the root of um2 in {mismatch.library_path()}")
    assert coefficient == 0.01


def test_coefficient_of_a_written_library():
    assert mismatch.mim_coefficient(library("good")) == 0.02


@pytest.mark.parametrize("name, factor, scale, message", [
    ("no_factor", "0.02", ROOT_SCALE, "no agauss area factor"),
    ("linear_scale", "0.02", "(1+(cap_carea_mm-1))", "root of the area"),
    ("whole", "1.5", ROOT_SCALE, "not a fraction"),
])
def test_garbled_library_fails(name, factor, scale, message):
    path = library(name, factor, scale)
    if name == "no_factor":
        path.write_text(path.read_text().replace("agauss(1, 0.02,", "gauss(1, 0.02,"))
    print(f"montecarlo: {name} must fail with '{message}'")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.mim_coefficient(path)


def test_missing_library_fails():
    with pytest.raises(mismatch.MismatchError, match="unreadable"):
        mismatch.mim_coefficient(BUILD / "nowhere" / "capacitors_mod_mismatch.lib")


def test_library_without_cap_cmim_fails():
    path = library("no_subckt")
    path.write_text(path.read_text().replace("cap_cmim", "cap_other"))
    with pytest.raises(mismatch.MismatchError, match="no cap_cmim subcircuit"):
        mismatch.mim_coefficient(path)


# hand figures

def test_sigma_of_one_unit_and_of_an_array():
    # 1 % over the root of 100 um2 is 0.1 %, and four units drawn apart halve it
    assert mismatch.mim_sigma({"width_um": 10.0, "length_um": 10.0}, 0.01) == pytest.approx(1e-3, rel=1e-12)
    assert mismatch.mim_sigma({"width_um": 10.0, "length_um": 10.0, "count": 4}, 0.01) == pytest.approx(5e-4)


def test_notch_spread_is_half_of_c1():
    data = {"C1": {"width_um": 16.0, "length_um": 25.0, "count": 1}, "C3": {"width_um": 1.0, "length_um": 1.0}}
    assert mismatch.notch_spread(data, 0.01) == pytest.approx(0.5 * 0.01 / 20.0, rel=1e-12)


def test_empty_mim_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.mim_sigma({"width_um": 0.0, "length_um": 10.0}, 0.01)


# against the simulated spread

@pytest.fixture(scope="module")
def simulated():
    print("montecarlo: make lna, then signoff sim of the sp bench at typical with 30 mismatch samples")
    subprocess.run(["make", "-s", "lna"], cwd=ROOT, check=True, timeout=600)
    result = subprocess.run(["signoff", "sim", "signoff/lna.toml", "sp", "--corner", "typical",
                             "--samples", str(SAMPLES), "--schematic"], cwd=ROOT, capture_output=True, text=True,
                            timeout=1800)
    # signoff sim exits 1 when a row is missed on the schematic, which the committed sizes are, because
    # they are searched over the layout's parasitics. The spread needs only every sample's run.
    assert result.returncode in (0, 1) and "Not a sign-off." in result.stdout, result.stdout + result.stderr
    notches = []
    for index in range(1, SAMPLES + 1):
        results, failures = sp.bench_figures(RUNS / f"typical_sample_{index}")
        assert not failures, failures
        notches.append(results["notch_ghz"])
    return np.array(notches)


def test_simulated_spread_is_near_the_hand_figure(simulated):
    hand = mismatch.notch_spread(sizes.read_lna(SIZES), mismatch.mim_coefficient())
    spread = float(np.std(simulated) / np.mean(simulated))
    print(f"montecarlo: notch {np.mean(simulated):.4f} GHz, sigma/mean {spread:.3e} over {len(simulated)} samples, "
          f"hand figure {hand:.3e}, ratio {spread / hand:.3f}")
    assert len(simulated) == SAMPLES and len(set(simulated)) > 1
    assert math.isfinite(spread) and 0.5 < spread / hand < 2
