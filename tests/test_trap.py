# Trap closed forms against ngspice
import math

import numpy as np
import pytest

from beisize import kit, trap
from benchrun import ROOT

BUILD = ROOT / "build" / "tests" / "trap"

# first-cut sized network, near the plan's L1 and Cin2
L1 = 1.0e-9
CIN2 = 250e-15
C1, _ = trap.size_for(5.9e9, 7.3e9, CIN2)
L1 = 1 / ((2 * math.pi * 7.3e9) ** 2 * C1)
ZERO = trap.image_frequency(L1, C1)
POLE = trap.rf_frequency(L1, C1, CIN2)

# both sides of the pole and of the zero, and between them
POINTS = (0.5 * POLE, 0.95 * POLE, 1.05 * POLE, 0.5 * (POLE + ZERO), 0.95 * ZERO, 1.05 * ZERO, 2.0 * ZERO)


def ac_points(name, elements, probe, freqs=POINTS):
    """Complex probe expression of an ideal network at each frequency, from one ngspice run."""
    lines = [f"{name}", *elements, ".control", "set num_threads=1"]
    for index, freq in enumerate(freqs):
        lines += [f"ac lin 1 {freq:.12g} {freq:.12g}",
                  f"let re{index} = real({probe})", f"let im{index} = imag({probe})",
                  f"print re{index} im{index}", "destroy"]
    lines += [".endc", ".end", ""]
    figures = kit.run_ngspice("\n".join(lines), BUILD / name)
    values = []
    for index in range(len(freqs)):
        assert f"re{index}" in figures and f"im{index}" in figures, f"ngspice printed no point {index}"
        values.append(figures[f"re{index}"] + 1j * figures[f"im{index}"])
    return np.array(values)


def trap_network(source="0", r1=0.0, gx=0.0):
    lines = ["Vs s 0 dc 0 ac 1", f"Rs s t {source}" if source != "0" else "Rs s t 1e-9",
             f"Rl t l1 {r1 if r1 else 1e-9:g}", f"L1 l1 x {L1:.12g}", f"C1 t x {C1:.12g}",
             f"Cin2 x 0 {CIN2:.12g}"]
    if gx:
        lines.append(f"Gx x 0 x 0 {gx:g}")
    return lines


def test_exact_ratio_against_ngspice():
    print(f"trap: exact A_v against ngspice, pole {POLE / 1e9:.3f} GHz, zero {ZERO / 1e9:.3f} GHz")
    simulated = ac_points("exact", trap_network(), "v(x)")
    closed = trap.av_exact(np.array(POINTS), L1, C1, CIN2)
    for freq, sim, form in zip(POINTS, simulated, closed):
        print(f"trap: {freq / 1e9:.3f} GHz  ngspice {sim.real:+.5f}  closed form {form.real:+.5f}")
    assert closed == pytest.approx(simulated, rel=1e-4, abs=1e-9)


def test_published_ratio_lacks_the_factor():
    print("trap: published A_v is the exact ratio over C1/(C1 + Cin2)")
    simulated = ac_points("published", trap_network(), "v(x)")
    published = trap.av_published(np.array(POINTS), L1, C1, CIN2)
    factor = trap.high_frequency_factor(C1, CIN2)
    assert factor == pytest.approx(1 / 1.531, rel=1e-3, abs=0)
    assert published * factor == pytest.approx(simulated, rel=1e-4, abs=1e-9)
    assert np.all(np.abs(published / simulated - 1) > 0.5)


@pytest.mark.parametrize("source", [50.0, 360.0])
def test_driven_ratio_against_ngspice(source):
    print(f"trap: A_v from a {source:g} ohm source, lossy L1 and a negative conductance at x")
    r1, gx = 2.5, -0.2e-3
    simulated = ac_points(f"driven_{source:g}", trap_network(f"{source:g}", r1, gx), "v(x)")
    closed = trap.av_driven(np.array(POINTS), L1, C1, CIN2, source=source, r1=r1, gx=gx)
    assert closed == pytest.approx(simulated, rel=1e-4, abs=1e-9)


def test_driven_ratio_with_a_complex_source():
    print("trap: A_v from a source of 360 ohm in parallel with 3 nH")
    freqs = np.array(POINTS)
    inductance = 3e-9
    source = 1 / (1 / 360.0 + 1 / (2j * np.pi * freqs * inductance))
    elements = trap_network("360") + [f"Lsource s t {inductance:g}"]
    simulated = ac_points("driven_complex", elements, "v(x)")
    closed = trap.av_driven(freqs, L1, C1, CIN2, source=source)
    assert closed == pytest.approx(simulated, rel=1e-4, abs=1e-9)


def test_zero_and_pole_against_ngspice():
    print("trap: zero and pole against the minimum and maximum of an ngspice sweep")
    deck = "\n".join(["zero and pole", *trap_network(r1=0.5), ".control", "set num_threads=1",
                      "ac lin 5001 4e9 9e9",
                      "meas ac zero min_at vm(x) from=6.5e9 to=9e9",
                      "meas ac pole max_at vm(x) from=4e9 to=6.5e9",
                      "let zero_ghz = zero / 1e9", "let pole_ghz = pole / 1e9",
                      "print zero_ghz pole_ghz", ".endc", ".end", ""])
    figures = kit.run_ngspice(deck, BUILD / "zero_pole")
    zero, pole = figures["zero_ghz"] * 1e9, figures["pole_ghz"] * 1e9
    print(f"trap: ngspice zero {zero / 1e9:.4f} GHz, pole {pole / 1e9:.4f} GHz")
    assert trap.image_frequency(L1, C1) == pytest.approx(zero, abs=1.5e6)
    assert trap.rf_frequency(L1, C1, CIN2) == pytest.approx(pole, abs=1.5e6)

    # sweep picks of the same transfer
    freq = np.linspace(4e9, 9e9, 50001)
    picked = trap.zero_and_pole(freq, lambda f: trap.av_driven(f, L1, C1, CIN2, r1=0.5))
    assert picked == pytest.approx((zero, pole), abs=1.5e6)


def test_rejection_against_ngspice():
    print("trap: rejection from a 360 ohm source against ngspice")
    simulated = np.abs(ac_points("rejection", trap_network("360", 1.0), "v(x)", (5.9e9, 7.3e9)))
    expected = 20 * math.log10(simulated[0] / simulated[1])
    value = trap.rejection_db(lambda f: trap.av_driven(f, L1, C1, CIN2, source=360, r1=1.0), 5.9e9, 7.3e9)
    print(f"trap: rejection {value:.3f} dB, ngspice {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.01)

    # the source loads the pole, so the trap alone rejects less than from an ideal source
    ideal = trap.rejection_db(lambda f: trap.av_driven(f, L1, C1, CIN2, r1=1.0), 5.9e9, 7.3e9)
    assert ideal > value + 6


def test_rejection_fails_on_a_zero_transfer():
    print("trap: a transfer of zero at the image must fail")
    with pytest.raises(ValueError):
        trap.rejection_db(lambda f: trap.av_exact(f, L1, C1, CIN2), 5.0e9, ZERO)


@pytest.mark.parametrize("freq", [1e9, 5.9e9, 20e9])
def test_m2_input_impedance_against_ngspice(freq):
    print(f"trap: Z_in of M2 with Cbs at its source, {freq / 1e9:g} GHz")
    rg2, gm2, cgs2, cbs = 8.0, 40e-3, 180e-15, 2e-12
    elements = ["Vg g 0 dc 0 ac 1", f"Rg g gi {rg2:g}", f"Cgs gi s {cgs2:g}", f"Cbs s 0 {cbs:g}",
                f"Gm 0 s gi s {gm2:g}"]
    simulated = 1 / -ac_points(f"zin_{freq:g}", elements, "i(vg)", (freq,))[0]
    closed = trap.m2_input_impedance(freq, rg2, gm2, cgs2, cbs)
    print(f"trap: ngspice {simulated:.4g} ohm, closed form {complex(closed):.4g} ohm")
    assert complex(closed) == pytest.approx(simulated, rel=1e-5, abs=0)
    assert trap.m2_input_conductance(freq, rg2, gm2, cgs2, cbs) == pytest.approx((1 / simulated).real, rel=1e-5, abs=0)


def test_conductance_tends_to_its_limit():
    print("trap: node-x conductance at 2 THz against -gm Cgs Cbs / (Cgs + Cbs)^2")
    gm2, cgs2, cbs = 40e-3, 180e-15, 2e-12
    limit = trap.conductance_limit(gm2, cgs2, cbs)
    assert limit == pytest.approx(-40e-3 * 180e-15 * 2e-12 / (2.18e-12 ** 2))
    assert trap.m2_input_conductance(2e12, 0.0, gm2, cgs2, cbs) == pytest.approx(limit, rel=0.01, abs=0)


@pytest.mark.parametrize("pick, values, best", [
    (trap.notch, [5, 4, 1, 4, 5, 5, 3, 2, 3, 5], 1.0),
    (trap.peak, [1, 2, 5, 2, 1, 1, 3, 4, 3, 1], 5.0),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_picks_take_the_extreme_in_either_order(pick, values, best, reverse):
    print(f"trap: {pick.__name__} of two candidates, {'reversed' if reverse else 'as listed'}")
    freq = np.linspace(1.0, 10.0, 10)
    magnitude = np.array(values[::-1] if reverse else values, dtype=float)
    where, height = pick(freq, magnitude)
    assert height == pytest.approx(best, abs=0.1)
    assert where == pytest.approx(8.0 if reverse else 3.0, abs=0.5)


@pytest.mark.parametrize("magnitude", [[1.0, 2.0, 3.0], [1.0, np.nan, 0.5, 1.0], [1.0, 2.0]])
def test_bad_sweeps_fail(magnitude):
    print(f"trap: a sweep of {magnitude} must fail")
    with pytest.raises(ValueError):
        trap.peak(np.arange(len(magnitude), dtype=float), np.array(magnitude))


@pytest.mark.parametrize("f_rf, f_image, cin2", [(7.3e9, 7.3e9, 7e-15), (7.4e9, 7.3e9, 7e-15),
                                                 (5.9e9, 7.3e9, 0.0)])
def test_size_for_refuses_impossible_targets(f_rf, f_image, cin2):
    print(f"trap: size_for({f_rf:g}, {f_image:g}, {cin2:g}) must fail")
    with pytest.raises(ValueError):
        trap.size_for(f_rf, f_image, cin2)


def test_published_case_against_hand():
    print("trap: published C1 and L1 against a hand calculation")
    # (7.3 / 5.9)^2 = 1.53088, so C1 = 7 fF / 0.53088 = 13.186 fF
    # (2 pi 7.3 GHz)^2 = 2.10378e21 /s2, so L1 = 1 / (2.10378e21 x 13.186e-15) = 36.05 nH
    # C1 / (C1 + Cin2) = 13.186 / 20.186 = 0.6532
    case = trap.published_case()
    assert case["c1"] == pytest.approx(13.186e-15, rel=1e-3, abs=0)
    assert case["l1"] == pytest.approx(36.05e-9, rel=1e-3, abs=0)
    assert case["factor"] == pytest.approx(0.6532, rel=1e-3, abs=0)
    assert case["drawable_l"] < case["l1"]


def test_published_notch_with_the_spice_model():
    print("trap: notch of the 36 nH spiral with C1, spiral.lib in ngspice against the Python model")
    case = trap.published_case()
    geometry = case["spiral"]
    deck = "\n".join([
        "published trap with the spiral model",
        f".include {ROOT / 'models' / 'spiral.lib'}",
        f"X1 t x 0 inductor2 w={geometry.width:g}e-6 s={geometry.spacing:g}e-6 "
        f"d={geometry.inner_diameter:.9g}e-6 nr_r={geometry.turns}",
        f"C1 t x {case['c1']:.9g}",
        "Itest x t dc 0 ac 1", "Rt t 0 1e12", "Rx x 0 1e12",
        ".control", "set num_threads=1", "ac lin 14001 1e9 15e9",
        "let z = mag(v(t) - v(x))", "meas ac notch max_at z from=1e9 to=15e9", "let notch_ghz = notch / 1e9",
        "print notch_ghz", ".endc", ".end", ""])
    figures = kit.run_ngspice(deck, BUILD / "published_notch")
    print(f"trap: ngspice {figures['notch_ghz']:.4f} GHz, model {case['notch_with_model'] / 1e9:.4f} GHz")
    assert case["notch_with_model"] / 1e9 == pytest.approx(figures["notch_ghz"], abs=0.002)
    assert case["notch_with_model"] < 0.8 * trap.PUBLISHED_IMAGE


@pytest.mark.parametrize("rising", [True, False])
def test_highest_resonance_takes_the_greatest(monkeypatch, rising):
    print(f"trap: resonance pick with the resonance {'rising' if rising else 'falling'} in turns")
    describe = trap.spiral.describe

    def ordered(geometry, **options):
        figures = describe(geometry, **options)
        figures["self_resonance_ghz"] = geometry.turns if rising else 100 - geometry.turns
        return figures

    # 3 to 21 turns of w = s = 2 um reach 36 nH between the least din and 3000 um
    monkeypatch.setattr(trap.spiral, "describe", ordered)
    geometry, _ = trap.highest_resonance(36e-9)
    assert geometry.turns == (21 if rising else 3)


@pytest.mark.parametrize("rising", [True, False])
def test_largest_drawable_takes_the_greatest(monkeypatch, rising):
    print(f"trap: drawable pick with L {'rising' if rising else 'falling'} in turns")
    monkeypatch.setattr(trap.spiral, "inductance",
                        lambda geometry: geometry.turns if rising else 100 - geometry.turns)
    geometry, _ = trap.largest_drawable(2.0, 2.0)
    assert geometry.turns == (trap.spiral.TURNS_MAX if rising else 1)
