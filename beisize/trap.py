# Image trap closed forms
import math

import numpy as np
from scipy.optimize import brentq

from beisize import spiral


def _omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


# zero and pole

def image_frequency(l1, c1):
    """Zero of the trap, where L1 and C1 resonate."""
    return 1 / (2 * math.pi * math.sqrt(l1 * c1))


def rf_frequency(l1, c1, cin2):
    """Pole of the trap, where L1 resonates with C1 and Cin2 in parallel."""
    return image_frequency(l1, c1) / math.sqrt(1 + cin2 / c1)


def high_frequency_factor(c1, cin2):
    """C1/(C1 + Cin2), the limit of the exact ratio above the zero, missing from the published form."""
    return c1 / (c1 + cin2)


def size_for(f_rf, f_image, cin2):
    """C1 and L1 that put the pole at f_rf and the zero at f_image."""
    if not 0 < f_rf < f_image:
        raise ValueError(f"the RF frequency {f_rf:g} Hz must lie below the image {f_image:g} Hz")
    if cin2 <= 0:
        raise ValueError(f"Cin2 = {cin2:g} F must be positive")
    c1 = cin2 / ((f_image / f_rf) ** 2 - 1)
    l1 = 1 / ((2 * math.pi * f_image) ** 2 * c1)
    return c1, l1


# voltage ratio from t to x

def av_exact(freq, l1, c1, cin2):
    s2 = -_omega(freq) ** 2
    return (1 + s2 * l1 * c1) / (1 + s2 * l1 * (c1 + cin2)) + 0j


def av_published(freq, l1, c1, cin2):
    """Equation (1) of the published letter as printed, which tends to 1 above the zero."""
    s2 = -_omega(freq) ** 2
    return (s2 + 1 / (l1 * c1)) / (s2 + 1 / (l1 * c1 * (1 + cin2 / c1))) + 0j


def trap_impedance(freq, l1, c1, r1=0.0):
    """L1 with its series resistance in parallel with C1."""
    omega = _omega(freq)
    return 1 / (1 / (r1 + 1j * omega * l1) + 1j * omega * c1)


def av_driven(freq, l1, c1, cin2, source=0.0, r1=0.0, gx=0.0):
    """Vx over the open-circuit voltage at y, seen behind the source impedance.

    M1 drives node y as a current source, so the source is the real impedance
    at y (ro of M1 in parallel with the L2 branch). Node x carries Cin2 and a
    conductance gx, which the Q enhancement can make negative.
    """
    omega = _omega(freq)
    load = 1 / (gx + 1j * omega * cin2)
    return load / (source + trap_impedance(freq, l1, c1, r1) + load)


def rejection_db(transfer, f_rf, f_image):
    """|T(f_rf)| over |T(f_image)| in dB, from a transfer function of frequency."""
    rf, image = np.abs(transfer(np.array([f_rf, f_image], dtype=float)))
    if not np.isfinite([rf, image]).all() or image <= 0:
        raise ValueError("the transfer is not finite and nonzero at both frequencies")
    return 20 * math.log10(rf / image)


# input of M2 with Cbs at its source

def m2_input_impedance(freq, rg2, gm2, cgs2, cbs):
    omega = _omega(freq)
    return rg2 - gm2 / (omega ** 2 * cgs2 * cbs) + (1 / cgs2 + 1 / cbs) / (1j * omega)


def m2_input_conductance(freq, rg2, gm2, cgs2, cbs):
    """Real part of the admittance into the gate of M2, the parallel-form conductance at x."""
    return (1 / m2_input_impedance(freq, rg2, gm2, cgs2, cbs)).real


def conductance_limit(gm2, cgs2, cbs):
    """High-frequency limit of the conductance at x for rg2 = 0."""
    return -gm2 * cgs2 * cbs / (cgs2 + cbs) ** 2


# picks on a sweep

def peak(freq, magnitude):
    """Frequency and height of the largest point, refined by a parabola through its neighbours."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.shape != magnitude.shape or freq.size < 3:
        raise ValueError("a peak needs at least three points of frequency and magnitude")
    if not np.isfinite(magnitude).all():
        raise ValueError("the sweep holds a value that is not finite")
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise ValueError("the peak lies at the edge of the sweep")
    low, top, high = magnitude[index - 1:index + 2]
    curvature = low - 2 * top + high
    shift = 0.5 * (low - high) / curvature if curvature != 0 else 0.0
    step = freq[1] - freq[0]
    return freq[index] + shift * step, top - 0.25 * (low - high) * shift


def notch(freq, magnitude):
    """Frequency and depth of the least point, refined as peak() refines the largest."""
    where, depth = peak(freq, -np.asarray(magnitude, dtype=float))
    return where, -depth


def zero_and_pole(freq, transfer):
    """Notch of |T| and the peak below it, from a linear sweep of a transfer."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(transfer(freq))
    zero, _ = notch(freq, magnitude)
    below = freq < zero
    pole, _ = peak(freq[below], magnitude[below])
    return zero, pole


# published case

PUBLISHED_RF = 5.9e9
PUBLISHED_IMAGE = 7.3e9
PUBLISHED_CIN2 = 7e-15

# The model's least width and spacing give the least plate capacitance for a
# given L, so the 36 nH search runs there, past the generator's turn and
# diameter limits.
OPEN_WIDTH = 2.0
OPEN_SPACING = 2.0
OPEN_TURNS = 40
OPEN_DIAMETER = 3000.0


def largest_drawable(width, spacing):
    """The spiral of greatest L within the generator's limits at this width and spacing."""
    least = max(spiral.INNER_DIAMETER_MIN, spiral.INNER_DIAMETER_PER_WIDTH * width)
    best = None
    for turns in range(spiral.TURNS_MIN, spiral.TURNS_MAX + 1):
        diameter = spiral.largest_diameter(turns, width, spacing)
        if diameter < least:
            break
        geometry = spiral.Spiral(turns, width, spacing, diameter)
        value = spiral.inductance(geometry)
        if best is None or value > best[1]:
            best = (geometry, value)
    if best is None:
        raise ValueError(f"no spiral of width {width:g} um and spacing {spacing:g} um fits the limits")
    return best


def highest_resonance(wanted, width=OPEN_WIDTH, spacing=OPEN_SPACING):
    """Of the spirals of any turn count that give the wanted L, the one that resonates highest."""
    least = max(spiral.INNER_DIAMETER_MIN, spiral.INNER_DIAMETER_PER_WIDTH * width)
    best = None
    for turns in range(spiral.TURNS_MIN, OPEN_TURNS + 1):

        def error(diameter):
            geometry = spiral.Spiral(turns, width, spacing, diameter)
            return spiral.inductance(geometry, drawable=False) - wanted

        if error(least) > 0 or error(OPEN_DIAMETER) < 0:
            continue
        geometry = spiral.Spiral(turns, width, spacing, brentq(error, least, OPEN_DIAMETER, xtol=1e-6))
        figures = spiral.describe(geometry, drawable=False)
        if best is None or figures["self_resonance_ghz"] > best[1]["self_resonance_ghz"]:
            best = (geometry, figures)
    if best is None:
        raise ValueError(f"no spiral of width {width:g} um gives {wanted * 1e9:g} nH below "
                         f"{OPEN_TURNS} turns and {OPEN_DIAMETER:g} um")
    return best


def model_notch(geometry, c1, drawable=True):
    """Impedance peak between t and x of the spiral model in parallel with an ideal C1."""
    freq = np.linspace(1e9, 15e9, 14001)
    admittance = 1 / spiral.impedance(geometry, freq, drawable=drawable) + 1j * _omega(freq) * c1
    return peak(freq, np.abs(1 / admittance))[0]


def published_case():
    c1, l1 = size_for(PUBLISHED_RF, PUBLISHED_IMAGE, PUBLISHED_CIN2)
    factor = high_frequency_factor(c1, PUBLISHED_CIN2)
    drawable, drawable_l = largest_drawable(OPEN_WIDTH, OPEN_SPACING)
    geometry, figures = highest_resonance(l1)
    return {
        "c1": c1,
        "l1": l1,
        "factor": factor,
        "drawable": drawable,
        "drawable_l": drawable_l,
        "spiral": geometry,
        "spiral_figures": figures,
        "notch_with_model": model_notch(geometry, c1, drawable=False),
    }


def published_lines(case):
    """The published case as printed lines, figures as 'name = number'."""
    geometry, figures = case["spiral"], case["spiral_figures"]
    drawable = case["drawable"]
    return [
        "published: 'Design of low-voltage CMOS low-noise amplifier with image-rejection function', "
        "Circuit design, equations (1) and (2)",
        f"f_rf_ghz = {PUBLISHED_RF / 1e9:g}",
        f"f_image_ghz = {PUBLISHED_IMAGE / 1e9:g}",
        f"cin2_ff = {PUBLISHED_CIN2 * 1e15:g}",
        f"c1_ff = {case['c1'] * 1e15:.3f}",
        f"l1_nh = {case['l1'] * 1e9:.3f}",
        "published: equation (1) as printed tends to 1 above the zero, and to (C1 + Cin2)/C1 at DC. "
        "The exact ratio runs from 1 at DC to C1/(C1 + Cin2) above the zero, so the printed form "
        "lacks this factor at every frequency",
        f"av_factor = {case['factor']:.4f}",
        f"av_factor_db = {20 * math.log10(case['factor']):.2f}",
        f"published: the generator's limits reach {case['drawable_l'] * 1e9:.2f} nH at most "
        f"(n = {drawable.turns}, w = s = {drawable.width:g} um, din = {drawable.inner_diameter:g} um), "
        "so this L1 can't be drawn",
        f"published: the {case['l1'] * 1e9:.2f} nH spiral that resonates highest in the model, past those "
        f"limits, has n = {geometry.turns}, w = s = {geometry.width:g} um and "
        f"din = {geometry.inner_diameter:.1f} um",
        f"l1_self_resonance_ghz = {figures['self_resonance_ghz']:.3f}",
        f"l1_end_plate_ff = {figures['end_capacitance_ff']:.2f}",
        f"l1_crossing_ff = {figures['crossing_capacitance_ff']:.3f}",
        f"notch_with_model_ghz = {case['notch_with_model'] / 1e9:.3f}",
        f"published: the model holds no capacitance between neighbouring turns, so "
        f"{figures['self_resonance_ghz']:.2f} GHz is an upper bound, only "
        f"{(figures['self_resonance_ghz'] * 1e9 / PUBLISHED_IMAGE - 1) * 100:.0f} % above the image. Each end plate "
        f"alone is {figures['end_capacitance_ff'] / (PUBLISHED_CIN2 * 1e15):.1f} times Cin2, and with C1 the "
        f"model's trap notches at {case['notch_with_model'] / 1e9:.2f} GHz, not {PUBLISHED_IMAGE / 1e9:g} GHz, "
        "so these can't be the built values",
        "published: the circuit figure (Fig. 1) and the filter figure (Fig. 2) are not in the text copy, "
        "so the topology is rebuilt from the text and equations (1) to (3)",
    ]
