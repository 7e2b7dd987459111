# Spiral model tests

import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from beisize import spiral
from beisize.kit import pdk_root
from beisize.spiral import Spiral

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = (1e3, 1e8, 1e9, 5.9e9, 2e10)
TEMPERATURES = (27, 85, -40)
REFERENCE = Spiral(3, 8, 3, 70)


# hand calculation of n = 3, w = 8, s = 3, din = 70 from the ITF values

def hand_values():
    mu0 = 4e-7 * math.pi
    eps0 = 8.8541878128e-12

    # stack from the substrate up: Trench, fox, nitride, dummyOx, ox1 to ox5, oxTopMetal1
    below_tm1 = [(0.4, 8.85), (0.4, 3.95), (0.04, 6.5), (0.64, 4.1), (0.92, 4.1),
                 (1.03, 4.1), (1.03, 4.1), (1.03, 4.1), (1.34, 4.1)]
    h1 = sum(t for t, _ in below_tm1)
    er1 = h1 / sum(t / er for t, er in below_tm1)
    h2 = h1 + 4.8
    er2 = h2 / (sum(t / er for t, er in below_tm1) + 4.8 / 4.1)
    gap = h2 - (h1 + 2.0)
    print(f"hand: h1 = {h1:.3f} um, er1 = {er1:.4f}, h2 = {h2:.3f} um, er2 = {er2:.4f}, gap = {gap:.2f} um")

    # geometry
    n, w, s, din, margin = 3, 8.0, 3.0, 70.0, 10.0
    dout = din + 2 * n * w + 2 * (n - 1) * s
    centres = [dout - w, dout - w - 2 * (w + s), dout - w - 4 * (w + s)]
    winding = 8 * math.tan(math.radians(22.5)) * sum(centres)
    underpass = (dout - din) / 2 + margin
    print(f"hand: dout = {dout:g} um, winding = {winding:.2f} um, underpass = {underpass:g} um")

    # inductance, Wheeler plus Grover leads
    davg = (dout + din) / 2
    fill = (dout - din) / (dout + din)
    wheeler = 2.25 * mu0 * n ** 2 * davg * 1e-6 / (1 + 3.55 * fill)
    outer = 2e-7 * margin * 1e-6 * (math.log(2 * margin / (w + 3.0)) + 0.5 + (w + 3.0) / (3 * margin))
    under = 2e-7 * underpass * 1e-6 * (math.log(2 * underpass / (w + 2.0)) + 0.5 + (w + 2.0) / (3 * underpass))
    inductance = wheeler + outer + under
    print(f"hand: L = {wheeler * 1e9:.4f} + {outer * 1e12:.2f} pH + {under * 1e12:.2f} pH = {inductance * 1e9:.4f} nH")

    # resistance at DC and at 5.9 GHz
    r2 = 0.011 * (winding + margin) / w
    r1 = 0.018 * underpass / w
    omega_mu = math.pi * 5.9e9 * mu0
    ratio2 = 3e-6 / math.sqrt(0.011 * 3e-6 / omega_mu)
    ratio1 = 2e-6 / math.sqrt(0.018 * 2e-6 / omega_mu)
    f2 = ratio2 / (1 - math.exp(-ratio2))
    f1 = ratio1 / (1 - math.exp(-ratio1))
    r_5g9 = r2 * f2 + r1 * f1
    print(f"hand: Rdc = {r2:.4f} + {r1:.4f} ohm, F = {f2:.3f} and {f1:.3f}, R(5.9 GHz) = {r_5g9:.4f} ohm")

    # capacitance per end and across the winding
    substrate = eps0 * (er2 * (winding + margin) * w / h2 + er1 * underpass * w / h1) * 1e-6
    crossing = eps0 * 4.1 * (n - 1) * w * w / gap * 1e-6
    print(f"hand: C per end = {substrate / 2 * 1e15:.3f} fF, crossing = {crossing * 1e15:.3f} fF")
    return {"inductance": inductance, "r2": r2, "r1": r1, "rdc": r2 + r1, "r_5g9": r_5g9,
            "end": substrate / 2, "crossing": crossing}


@pytest.fixture(scope="module")
def hand():
    return hand_values()


def skin(freq, sheet, thickness):
    ratio = thickness / math.sqrt(sheet * thickness / (math.pi * freq * 4e-7 * math.pi))
    return ratio / (1 - math.exp(-ratio))


def test_hand_calculation(hand):
    values = spiral.network(REFERENCE)
    figures = spiral.describe(REFERENCE)
    pairs = {
        "L": (values.inductance, hand["inductance"]),
        "Rdc": (values.tm2_resistance + values.tm1_resistance, hand["rdc"]),
        "R(5.9 GHz)": (figures["resistance_5g9_ohm"], hand["r_5g9"]),
        "C per end": (values.end_capacitance, hand["end"]),
        "C crossing": (values.crossing_capacitance, hand["crossing"]),
    }
    for name, (model, expected) in pairs.items():
        print(f"model {name}: {model:.5g} against {expected:.5g}")
        assert model == pytest.approx(expected, rel=0.02, abs=0), name


# ngspice run of the subcircuit

def run_ngspice(name, deck):
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not installed")
    base = ROOT / "build" / "tests"
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"spiral_{name}_", dir=base))
    kit = pdk_root() / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    print(f"ngspice: running {folder / 'deck.cir'}")
    result = subprocess.run([binary, "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed with {result.returncode}, see {folder / 'ngspice.out'}")
    return result.stdout


def parse_points(text, expected):
    points, key = {}, None
    for line in text.splitlines():
        marker = re.match(r"point (\S+) (\S+)$", line.strip())
        if marker:
            key = (float(marker.group(1)), float(marker.group(2)))
            points[key] = {}
            continue
        value = re.match(r"(zr|zi|sr|si) = (\S+)$", line.strip())
        if value and key is not None:
            points[key][value.group(1)] = float(value.group(2))
    for key in expected:
        if set(points.get(key, {})) != {"zr", "zi", "sr", "si"}:
            pytest.fail(f"ngspice output has no complete result at temperature {key[0]}, {key[1]:g} Hz")
    return points


@pytest.fixture(scope="module")
def simulated():
    frequencies = " ".join(f"{f:g}" for f in FREQUENCIES)
    temperatures = " ".join(str(t) for t in TEMPERATURES)
    deck = f"""spiral model against the Python network
.include {ROOT / 'models' / 'spiral.lib'}
x1 la lb 0 inductor2 {spiral.spice_parameters(REFERENCE)}
i1 lb la dc 0 ac 1
rfloat lb 0 1e12
.control
set num_threads=1
set numdgt=12
foreach t {temperatures}
  option temp=$t
  foreach f {frequencies}
    ac lin 1 $f $f
    let z = v(la) - v(lb)
    let zr = real(z)
    let zi = imag(z)
    let sr = real(z/l.x1.lcoil#branch)
    let si = imag(z/l.x1.lcoil#branch)
    echo "point $t $f"
    print zr zi sr si
  end
end
.endc
.end
"""
    expected = [(float(t), f) for t in TEMPERATURES for f in FREQUENCIES]
    return parse_points(run_ngspice("ac", deck), expected)


def test_subcircuit_matches_python(simulated):
    point = simulated[(27.0, 5.9e9)]
    spice = complex(point["zr"], point["zi"])
    python = complex(spiral.impedance(REFERENCE, 5.9e9))
    print(f"Z(5.9 GHz): ngspice {spice:.5g}, python {python:.5g}")
    assert abs(spice) == pytest.approx(abs(python), rel=0.01)
    assert cmath.phase(spice) == pytest.approx(cmath.phase(python), rel=0.01)


def test_ladder_follows_skin_factor(simulated, hand):
    for freq in FREQUENCIES[1:]:
        expected = hand["r2"] * skin(freq, 0.011, 3e-6) + hand["r1"] * skin(freq, 0.018, 2e-6)
        ladder = simulated[(27.0, freq)]["sr"]
        print(f"R({freq / 1e9:g} GHz): ladder {ladder:.4f} ohm, Rdc F {expected:.4f} ohm, "
              f"{ladder / expected - 1:+.2%}")
        assert ladder == pytest.approx(expected, rel=0.05)


def test_inductance_at_reference(simulated):
    formula = spiral.inductance(REFERENCE)
    for freq in FREQUENCIES[1:]:
        series = simulated[(27.0, freq)]["si"] / (2 * math.pi * freq)
        print(f"series L({freq / 1e9:g} GHz) = {series * 1e9:.4f} nH, {series / formula - 1:+.1%} on the formula")
    point = simulated[(27.0, 5.9e9)]
    exact = complex(spiral.impedance_exact(REFERENCE, 5.9e9))
    print(f"Im Z(5.9 GHz): ngspice {point['zi']:.4f} ohm, formula L {exact.imag:.4f} ohm")
    assert point["zi"] == pytest.approx(exact.imag, rel=0.002)


def test_temperature(simulated):
    for temp, change in ((85.0, 0.232), (-40.0, -0.268)):
        dc = simulated[(temp, 1e3)]["zr"] / simulated[(27.0, 1e3)]["zr"]
        print(f"Rdc at {temp:g} C: {dc - 1:+.2%}, expected {change:+.1%}")
        assert dc == pytest.approx(1 + change, rel=1e-4)

        # skin depth follows the resistivity, so RF resistance moves less
        point = simulated[(temp, 5.9e9)]
        exact = float(spiral.resistance_exact(REFERENCE, 5.9e9, temp))
        python = complex(spiral.impedance(REFERENCE, 5.9e9, temp))
        rf = point["sr"] / simulated[(27.0, 5.9e9)]["sr"]
        print(f"R(5.9 GHz) at {temp:g} C: {rf - 1:+.2%}, ladder {point['sr']:.4f} ohm, Rdc F {exact:.4f} ohm")
        assert point["sr"] == pytest.approx(exact, rel=0.05)
        assert point["zr"] == pytest.approx(python.real, rel=0.01)


def test_transient():
    # drive a step through 50 ohm, one spiral with crossings and one without
    single = Spiral(1, 8, 3, 70)
    deck = f"""spiral model in a transient run
.include {ROOT / 'models' / 'spiral.lib'}
v1 in1 0 pwl(0 0 10p 1)
r1 in1 la1 50
x1 la1 0 0 inductor2 {spiral.spice_parameters(REFERENCE)}
v2 in2 0 pwl(0 0 10p 1)
r2 in2 la2 50
x2 la2 0 0 inductor2 {spiral.spice_parameters(single)}
.control
set num_threads=1
set numdgt=12
tran 5p 20n
let i1 = (v(in1) - v(la1))/50
let i2 = (v(in2) - v(la2))/50
let final1 = i1[length(i1) - 1]
let final2 = i2[length(i2) - 1]
print final1 final2
.endc
.end
"""
    text = run_ngspice("tran", deck)
    found = dict(re.findall(r"^(final[12]) = (\S+)$", text, re.MULTILINE))
    if set(found) != {"final1", "final2"}:
        pytest.fail("ngspice output has no final currents")
    for name, geometry in (("final1", REFERENCE), ("final2", single)):
        values = spiral.network(geometry)
        expected = 1 / (50 + values.tm2_resistance + values.tm1_resistance)
        print(f"{name}: {float(found[name]) * 1e3:.5f} mA after 20 ns, expected {expected * 1e3:.5f} mA")
        assert float(found[name]) == pytest.approx(expected, rel=1e-3)


def test_library_is_generated():
    print(f"comparing {spiral.LIBRARY} with library_text()")
    assert spiral.LIBRARY.read_text() == spiral.library_text(), \
        f"models/spiral.lib is stale, run '{spiral.LIBRARY_COMMAND}'"


def test_ladder_refit():
    resistance, inductance = spiral.fit_ladder()
    print(f"refit: R {np.round(resistance, 4)}, L {np.round(inductance, 4)}")
    x = np.geomspace(*spiral.LADDER_SPAN, 200)
    refit = spiral.ladder_impedance(x, 1.0, 1.0, sections=(resistance, inductance))
    stored = spiral.ladder_impedance(x, 1.0, 1.0)
    assert np.max(np.abs(refit.real / stored.real - 1)) < 1e-3
    assert sum(inductance) == pytest.approx(sum(spiral.LADDER_INDUCTANCE), rel=1e-3)
    error = stored.real / spiral.skin_factor(x) - 1
    print(f"stored ladder error over the span: {error.min():+.2%} to {error.max():+.2%}")
    assert np.max(np.abs(error)) <= spiral.LADDER_TOLERANCE + 1e-4


# geometry limits

@pytest.mark.parametrize("values, message", [
    ((0, 8, 3, 70), "turns"),
    ((7, 8, 3, 70), "turns"),
    ((2.5, 8, 3, 70), "whole number"),
    ((3, 1.99, 3, 70), "width"),
    ((3, 30.01, 3, 160), "width"),
    ((3, 8, 1.99, 70), "spacing"),
    ((3, 8, 30.01, 70), "spacing"),
    ((3, 8, 3, 39.99), "inner diameter"),
    ((3, 2, 3, 19.99), "inner diameter"),
    ((3, 8, 3, 340.01), "outer diameter"),
])
def test_limits(values, message):
    print(f"just past a limit: {values}")
    with pytest.raises(ValueError, match=message):
        Spiral(*values).check()


def test_limits_inside():
    for values in ((1, 2, 2, 20), (6, 2, 2, 20), (1, 30, 30, 150), (2, 2, 30, 20), (3, 8, 3, 40), (3, 8, 3, 340)):
        print(f"at a limit: {values}")
        Spiral(*values).check()


def test_limits_match_itf():
    metal = spiral.read_stack().conductor("TopMetal2")
    print(f"TopMetal2 WMIN {metal.width_min}, SMIN {metal.spacing_min}")
    assert spiral.WIDTH_MIN == metal.width_min
    assert spiral.SPACING_MIN == metal.spacing_min


# ITF reading

def test_small_stack():
    kit = spiral.kit_values(CASES / "spiral_small.itf")
    print(f"small stack: {kit}")
    assert kit.tm1_height == pytest.approx(6.0)
    assert kit.tm1_permittivity == pytest.approx(6 / (2 / 8 + 4 / 2))
    assert kit.tm2_height == pytest.approx(9.0)
    assert kit.tm2_permittivity == pytest.approx(3.0)
    assert kit.gap == pytest.approx(2.0)
    assert kit.gap_permittivity == pytest.approx(4.0)


def test_kit_stack():
    kit = spiral.kit_values()
    print(f"kit stack: {kit}")
    assert kit.tm2_height == pytest.approx(11.63)
    assert kit.gap == pytest.approx(2.8)


def test_missing_itf(tmp_path):
    print("missing ITF")
    with pytest.raises(FileNotFoundError, match="ITF file not found"):
        spiral.read_stack(tmp_path / "nokit.itf")


@pytest.mark.parametrize("name, message", [
    ("spiral_garbled.itf", "cannot read line"),
    ("spiral_bad_number.itf", "RPSQ=0.O2 is not a number"),
    ("spiral_no_topmetal1.itf", "no CONDUCTOR TopMetal1"),
    ("spiral_swapped.itf", "TopMetal1 does not lie below TopMetal2"),
])
def test_broken_itf(name, message):
    print(f"broken ITF: {name}")
    with pytest.raises(spiral.ItfError, match=message):
        spiral.kit_values(CASES / name)


# inverse

@pytest.mark.parametrize("width", [8, 10])
def test_design(width):
    geometry = spiral.design(1.25e-9, width, 3)
    value = spiral.inductance(geometry)
    print(f"design(1.25 nH, {width}, 3): {geometry}, L = {value * 1e9:.5f} nH")
    assert value == pytest.approx(1.25e-9, rel=1e-3, abs=0)
    if geometry.turns > 1:
        smaller = Spiral(geometry.turns - 1, width, 3, spiral.OUTER_DIAMETER_MAX - 2 * (geometry.turns - 1) * width
                         - 2 * (geometry.turns - 2) * 3)
        assert spiral.inductance(smaller) < 1.25e-9


@pytest.mark.parametrize("wanted", [0.05e-9, 50e-9])
def test_design_out_of_reach(wanted):
    print(f"design({wanted * 1e9:g} nH, 8, 3) must fail")
    with pytest.raises(ValueError, match="no spiral"):
        spiral.design(wanted, 8, 3)


def test_design_bad_width():
    print("design with a width past its limit")
    with pytest.raises(ValueError, match="width"):
        spiral.design(1.25e-9, 1.5, 3)


# inductance of the ladder network away from 5.9 GHz

MISS = pytest.mark.xfail(strict=True, reason="listed miss beisize:miss:spiral_ladder_inductance")


@pytest.mark.parametrize("freq", [pytest.param(1e8, marks=MISS), pytest.param(1e9, marks=MISS), 2e10])
def test_ladder_keeps_the_formula_inductance(freq):
    geometry = Spiral(2, 10, 3, 140.37)
    values = spiral.network(geometry)
    series = 2j * math.pi * freq * values.coil_inductance + sum(
        spiral.ladder_impedance(freq, resistance, onset) for resistance, onset in values.metals())
    inductance = float(np.imag(series)) / (2 * math.pi * freq)
    print(f"ladder L at {freq / 1e9:g} GHz: {inductance * 1e9:.4f} nH, formula {values.inductance * 1e9:.4f} nH")
    assert inductance == pytest.approx(values.inductance, rel=0.05)


def test_plates_off_leaves_out_the_substrate_capacitance():
    from beisize import kit

    # Python network with the end plates removed
    freq = 5.9e9
    values = spiral.network(REFERENCE)
    series = 2j * math.pi * freq * values.coil_inductance
    for resistance, onset in values.metals():
        series = series + spiral.ladder_impedance(freq, resistance, onset)
    expected = 1 / (1 / complex(series) + 2j * math.pi * freq * values.crossing_capacitance)

    deck = f"""spiral model with plates=0
.include {ROOT / 'models' / 'spiral.lib'}
x1 la lb 0 inductor2 {spiral.spice_parameters(REFERENCE, plates=False)}
i1 lb la dc 0 ac 1
rfloat lb 0 1e12
.control
set num_threads=1
set numdgt=12
ac lin 1 {freq:g} {freq:g}
let zr = real(v(la) - v(lb))
let zi = imag(v(la) - v(lb))
print zr zi
.endc
.end
"""
    print("ngspice: inductor2 with plates=0 at 5.9 GHz")
    figures = kit.run_ngspice(deck, ROOT / "build" / "tests" / "spiral_plates")
    simulated = complex(figures["zr"], figures["zi"])
    print(f"plates=0: ngspice {simulated:.4f} ohm, Python {expected:.4f} ohm")
    assert abs(simulated / expected - 1) < 1e-3


def test_check_past_the_generator_limits():
    print("spiral: 11 turns pass only with drawable=False, and a zero width never does")
    geometry = spiral.Spiral(11, 2.0, 2.0, 146.5)
    with pytest.raises(ValueError, match="turns"):
        geometry.check()
    assert geometry.check(drawable=False) is geometry
    with pytest.raises(ValueError, match="positive"):
        spiral.Spiral(11, 0.0, 2.0, 146.5).check(drawable=False)
    with pytest.raises(ValueError, match="turns"):
        spiral.inductance(geometry)
    assert spiral.inductance(geometry, drawable=False) > 30e-9
