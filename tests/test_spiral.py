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
from beisize.geometry import inner_diameter_min
from beisize.kit import pdk_root
from beisize.spiral import Spiral

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = (1e3, 1e8, 1e9, 5.9e9, 2e10)
TEMPERATURES = (27, 85, -40)
REFERENCE = Spiral(3, 8, 3, 80)
HAND = Spiral(2, 10, 3, 140)
SINGLE = Spiral(1, 8, 3, 70)


# hand calculation of n = 2, w = 10, s = 3, din = 140, margin 10 from the ITF and DRC values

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

    # two closed octagons with their centre lines 88 and 75 um from the middle,
    # each of perimeter 16 a tan(22.5 deg) at apothem a
    n, w, s, din, margin = 2, 10.0, 3.0, 140.0, 10.0
    pitch = w + s
    dout = din + 2 * n * w + 2 * (n - 1) * s
    winding = 16 * math.tan(math.radians(22.5)) * (88 + 75)
    assert dout == 186 and (dout / 2 - w / 2, dout / 2 - w / 2 - pitch) == (88, 75)

    # The bridge runs w/sqrt(2) + s sqrt(2) - s = 8.314 um along each row from
    # its via array to the crossing and crosses one pitch at 45 degrees.
    offset = w / math.sqrt(2) + s * math.sqrt(2) - s
    bridge = 2 * offset + pitch * math.sqrt(2)

    # The crossing takes one pitch of flat off each ring, puts a 45 degree jog
    # on TopMetal2 and moves the bridge's own runs to TopMetal1. The leads add
    # a margin each and their gap s is cut out of the outer ring.
    tm2 = winding + 2 * margin - s + (n - 1) * (pitch * math.sqrt(2) - 2 * pitch - 2 * offset)
    tm1 = (n - 1) * bridge

    # 5 cuts of 0.9 um at 1.06 um take 8.74 um of the 10 - 2 x 0.5 = 9 um, 6 would take 10.7 um
    assert 5 * 0.9 + 4 * 1.06 <= w - 2 * 0.5 < 6 * 0.9 + 5 * 1.06
    vias = 5 * 5
    print(f"hand: winding {winding:.3f} um, bridge {bridge:.3f} um, TopMetal2 {tm2:.3f} um, "
          f"TopMetal1 {tm1:.3f} um, {vias} cuts per landing")

    # resistance at DC, about 1.1803 + 0.0630 + 0.0880 = 1.3314 ohm
    r2 = 0.011 * tm2 / w
    r1 = 0.018 * tm1 / w
    rvia = 2 * (n - 1) * 1.1 / vias
    rdc = r2 + r1 + rvia

    # resistance at 5.9 GHz, the vias without skin effect
    omega_mu = math.pi * 5.9e9 * mu0
    ratio2 = 3e-6 / math.sqrt(0.011 * 3e-6 / omega_mu)
    ratio1 = 2e-6 / math.sqrt(0.018 * 2e-6 / omega_mu)
    f2 = ratio2 / (1 - math.exp(-ratio2))
    f1 = ratio1 / (1 - math.exp(-ratio1))
    r_5g9 = r2 * f2 + r1 * f1 + rvia
    print(f"hand: Rdc = {r2:.4f} + {r1:.4f} + {rvia:.4f} ohm = {rdc:.4f} ohm, F = {f2:.3f} and {f1:.3f}, "
          f"R(5.9 GHz) = {r_5g9:.4f} ohm")

    # capacitance per end, and one 10 x 10 um crossing across the winding, about 1.297 fF
    substrate = eps0 * (er2 * tm2 * w / h2 + er1 * tm1 * w / h1) * 1e-6
    crossing = eps0 * 4.1 * (n - 1) * w * w / gap * 1e-6
    print(f"hand: C per end = {substrate / 2 * 1e15:.3f} fF, crossing = {crossing * 1e15:.4f} fF")

    # leads: two 10 um strips 13 um apart with opposite currents, about
    # 2 x (2.728 - 0.737) = 3.983 pH
    self_term = 2e-7 * margin * 1e-6 * (math.log(2 * margin / (w + 3.0)) + 0.5 + (w + 3.0) / (3 * margin))
    ratio = margin / pitch
    mutual = 2e-7 * margin * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                     - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    leads = 2 * (self_term - mutual)

    # inductance, Wheeler winding and leads, about 1.2282 nH + 3.98 pH
    davg = (dout + din) / 2
    fill = (dout - din) / (dout + din)
    wheeler = 2.25 * mu0 * n ** 2 * davg * 1e-6 / (1 + 3.55 * fill)
    inductance = wheeler + leads
    print(f"hand: L = {wheeler * 1e9:.4f} nH + 2 x ({self_term * 1e12:.3f} - {mutual * 1e12:.3f}) pH "
          f"= {inductance * 1e9:.4f} nH")
    return {"winding": winding, "bridge": bridge, "tm2": tm2, "tm1": tm1, "vias": vias,
            "r2": r2, "r1": r1, "rvia": rvia, "rdc": rdc, "r_5g9": r_5g9,
            "end": substrate / 2, "crossing": crossing, "leads": leads, "inductance": inductance}


@pytest.fixture(scope="module")
def hand():
    return hand_values()


def skin(freq, sheet, thickness):
    ratio = thickness / math.sqrt(sheet * thickness / (math.pi * freq * 4e-7 * math.pi))
    return ratio / (1 - math.exp(-ratio))


def test_hand_lengths(hand):
    pairs = {
        "winding": (HAND.winding_length, hand["winding"]),
        "bridge": (HAND.bridge_length, hand["bridge"]),
        "TopMetal2": (HAND.tm2_length, hand["tm2"]),
        "TopMetal1": (HAND.tm1_length, hand["tm1"]),
    }
    for name, (model, expected) in pairs.items():
        print(f"geometry {name}: {model:.4f} um against {expected:.4f} um")
        assert model == pytest.approx(expected, rel=1e-9, abs=0), name
    print(f"geometry: {HAND.vias_per_landing} TopVia2 cuts per landing, {HAND.bridges} bridge")
    assert HAND.vias_per_landing == hand["vias"]
    assert HAND.bridges == 1


def test_hand_calculation(hand):
    values = spiral.network(HAND)
    figures = spiral.describe(HAND)
    pairs = {
        "L leads": (spiral.lead_inductance(HAND), hand["leads"]),
        "L": (values.inductance, hand["inductance"]),
        "R TopMetal2": (values.tm2_resistance, hand["r2"]),
        "R TopMetal1": (values.tm1_resistance, hand["r1"]),
        "R TopVia2": (figures["via_resistance_ohm"], hand["rvia"]),
        "Rdc": (figures["resistance_dc_ohm"], hand["rdc"]),
        "R(5.9 GHz)": (figures["resistance_5g9_ohm"], hand["r_5g9"]),
        "C per end": (values.end_capacitance, hand["end"]),
        "C crossing": (values.crossing_capacitance, hand["crossing"]),
    }
    for name, (model, expected) in pairs.items():
        print(f"model {name}: {model:.6g} against {expected:.6g}")
        assert model == pytest.approx(expected, rel=1e-4, abs=0), name
    assert (figures["bridges"], figures["vias_per_landing"]) == (1, 25)


def test_single_turn():
    values = spiral.network(SINGLE)
    figures = spiral.describe(SINGLE)
    print(f"one turn: {figures}")
    assert (SINGLE.bridges, SINGLE.tm1_length) == (0, 0.0)
    assert (values.tm1_resistance, values.via_resistance, values.crossing_capacitance) == (0.0, 0.0, 0.0)
    assert values.metals() == ((values.tm2_resistance, values.tm2_onset),)
    assert values.dc_resistance == pytest.approx(0.011 * SINGLE.tm2_length / 8, rel=1e-9, abs=0)
    assert (figures["bridges"], figures["vias_per_landing"]) == (0, 0)
    assert np.isfinite(spiral.impedance(SINGLE, np.array(FREQUENCIES))).all()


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
    dc = simulated[(27.0, 1e3)]["zr"]
    expected = spiral.network(REFERENCE).dc_resistance
    print(f"Rdc: ngspice {dc:.6f} ohm, python {expected:.6f} ohm")
    assert dc == pytest.approx(expected, rel=1e-4, abs=0)
    point = simulated[(27.0, 5.9e9)]
    spice = complex(point["zr"], point["zi"])
    python = complex(spiral.impedance(REFERENCE, 5.9e9))
    print(f"Z(5.9 GHz): ngspice {spice:.5g}, python {python:.5g}")
    assert abs(spice) == pytest.approx(abs(python), rel=0.01)
    assert cmath.phase(spice) == pytest.approx(cmath.phase(python), rel=0.01)


def test_ladder_follows_skin_factor(simulated):
    values = spiral.network(REFERENCE)
    for freq in FREQUENCIES[1:]:
        expected = (values.tm2_resistance * skin(freq, 0.011, 3e-6)
                    + values.tm1_resistance * skin(freq, 0.018, 2e-6) + values.via_resistance)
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
    single = SINGLE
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
        expected = 1 / (50 + values.dc_resistance)
        print(f"{name}: {float(found[name]) * 1e3:.5f} mA after 20 ns, expected {expected * 1e3:.5f} mA")
        assert float(found[name]) == pytest.approx(expected, rel=1e-3)


def test_element_values():
    from beisize import kit

    # read back the subcircuit's elements, the via array of the 3.86 um spiral just fitting its landing
    geometries = (HAND, SINGLE, Spiral(2, 3.86, 2, 40.67))
    lines = ["spiral model element values", f".include {ROOT / 'models' / 'spiral.lib'}"]
    for index, geometry in enumerate(geometries, start=1):
        lines += [f"x{index} a{index} b{index} 0 inductor2 {spiral.spice_parameters(geometry)}",
                  f"r{index} a{index} 0 1"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for index in range(1, len(geometries) + 1):
        lines += [f"let lcoil{index} = @l.x{index}.lcoil[inductance]",
                  f"let rdc{index} = @r.x{index}.r0[resistance]",
                  f"let cx{index} = @c.x{index}.cx[capacitance]",
                  f"let ca{index} = @c.x{index}.ca[capacitance]",
                  f"print lcoil{index} rdc{index} cx{index} ca{index}"]
    lines += ["let ladder = @r.x2.r11[resistance]", "print ladder", ".endc", ".end", ""]
    print("ngspice: element values of three spirals")
    output = kit.run_ngspice_output("\n".join(lines), ROOT / "build" / "tests" / "spiral_elements")
    figures = kit.parse_figures(output)

    for index, geometry in enumerate(geometries, start=1):
        values = spiral.network(geometry)
        pairs = {"lcoil": values.coil_inductance, "rdc": values.dc_resistance,
                 "cx": values.crossing_capacitance, "ca": values.end_capacitance}
        for name, expected in pairs.items():
            print(f"{geometry}: {name} ngspice {figures[f'{name}{index}']:.6g}, python {expected:.6g}")
            assert figures[f"{name}{index}"] == pytest.approx(expected, rel=1e-6, abs=0), name

    # one turn: no crossing and a TopMetal1 ladder held at the floor
    print(f"one turn: TopMetal1 section {figures['ladder']:.3g} ohm")
    assert figures["cx2"] == 0.0
    assert figures["ladder"] == pytest.approx(spiral.LADDER_RESISTANCE[0] * spiral.LADDER_FLOOR, rel=1e-6, abs=0)
    assert "too small" not in output


def impedance_at(parameters, freq, folder):
    """Z between la and lb of one inductor2 instance, sub grounded, from an ngspice .ac point."""
    from beisize import kit

    deck = f"""spiral model impedance
.include {ROOT / 'models' / 'spiral.lib'}
x1 la lb 0 inductor2 {parameters}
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
    figures = kit.run_ngspice(deck, ROOT / "build" / "tests" / folder)
    return complex(figures["zr"], figures["zi"])


def test_single_turn_subcircuit():
    freq = 5.9e9
    print("ngspice: inductor2 with one turn at 5.9 GHz")
    simulated = impedance_at(spiral.spice_parameters(SINGLE), freq, "spiral_single")
    python = complex(spiral.impedance(SINGLE, freq))
    print(f"one turn: ngspice {simulated:.6f} ohm, python {python:.6f} ohm")
    assert abs(simulated / python - 1) < 1e-5


def test_impedance_without_plates():
    freq = 7.3e9
    geometry = spiral.Spiral(2, 10.0, 3.0, 144.03)
    print("ngspice: inductor2 with plates=0 against impedance(plates=False) at 7.3 GHz")
    simulated = impedance_at(spiral.spice_parameters(geometry, plates=False), freq, "spiral_no_plates")
    python = complex(spiral.impedance(geometry, freq, plates=False))
    with_plates = complex(spiral.impedance(geometry, freq))
    print(f"no plates: ngspice {simulated:.6f} ohm, python {python:.6f} ohm, with plates {with_plates:.6f} ohm")
    assert abs(simulated / python - 1) < 1e-5

    # the end plates in series across the winding lower the impedance's resonance
    end = spiral.network(geometry).end_capacitance
    assert abs(1 / python + 1j * 2 * math.pi * freq * end / 2 - 1 / with_plates) < 1e-9 * abs(1 / with_plates)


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
    ((0, 8, 3, 80), "turns"),
    ((6, 8, 3, 80), "turns"),
    ((2.5, 8, 3, 80), "whole number"),
    ((3, 1.99, 3, 80), "width"),
    ((3, 30.01, 3, 160), "width"),
    ((3, 8, 1.99, 80), "spacing"),
    ((3, 8, 30.01, 80), "spacing"),
    ((3, 8, 3, 39.99), "inner diameter"),
    ((3, 2, 3, 19.99), "inner diameter"),
    ((3, 8, 3, 79.3), "too small for 3 turns"),
    ((3, 8, 3, 320.01), "marker"),
])
def test_limits(values, message):
    print(f"just past a limit: {values}")
    with pytest.raises(ValueError, match=message):
        Spiral(*values).check()


def test_limits_inside():
    for values in ((1, 2, 2, 20), (5, 2, 2, 25.39), (1, 30, 30, 217.29), (3, 8, 3, 79.32), (3, 8, 3, 320)):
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
    assert kit.via_resistance == pytest.approx(1.1, rel=1e-12, abs=0)


def test_kit_stack():
    kit = spiral.kit_values()
    print(f"kit stack: {kit}")
    assert kit.tm2_height == pytest.approx(11.63)
    assert kit.gap == pytest.approx(2.8)
    assert kit.via_resistance == pytest.approx(1.1, rel=1e-12, abs=0)


def test_missing_itf(tmp_path):
    print("missing ITF")
    with pytest.raises(FileNotFoundError, match="ITF file not found"):
        spiral.read_stack(tmp_path / "nokit.itf")


@pytest.mark.parametrize("name, message", [
    ("spiral_garbled.itf", "cannot read line"),
    ("spiral_bad_number.itf", "RPSQ=0.O2 is not a number"),
    ("spiral_no_topmetal1.itf", "no CONDUCTOR TopMetal1"),
    ("spiral_swapped.itf", "TopMetal1 does not lie below TopMetal2"),
    ("spiral_no_topvia2.itf", "no VIA TopVia2"),
    ("spiral_topvia2_bad_number.itf", ":13: TopVia2 RPV=1.l is not a number"),
    ("spiral_topvia2_no_rpv.itf", ":13: VIA TopVia2 has no RPV"),
    ("spiral_topvia2_reversed.itf", ":13: VIA TopVia2 joins TopMetal2 to TopMetal1"),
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
    print(f"design(1.25 nH, {width}, 3): {geometry}, L = {value * 1e9:.5f} nH, marker {geometry.marker:g} um")
    assert value == pytest.approx(1.25e-9, rel=1e-3, abs=0)
    assert geometry.inner_diameter >= inner_diameter_min(geometry.turns, width, 3)
    assert geometry.marker <= 400
    if geometry.turns > 1:
        fewer = geometry.turns - 1
        smaller = Spiral(fewer, width, 3, spiral.largest_diameter(fewer, width, 3))
        print(f"largest at n = {fewer}: {smaller}, marker {smaller.marker:g} um")
        assert smaller.marker == pytest.approx(400, abs=0.01)
        assert spiral.inductance(smaller) < 1.25e-9


def test_design_starts_at_the_least_drawable_diameter():
    least = inner_diameter_min(2, 20, 5)
    wanted = spiral.inductance(Spiral(2, 20, 5, least))
    geometry = spiral.design(wanted, 20, 5)
    print(f"design({wanted * 1e9:.4f} nH, 20, 5): {geometry}, least drawable {least:g} um")
    assert (geometry.turns, geometry.inner_diameter) == (2, least)

    # one turn tops out below what two turns can draw, so 1.2 nH falls between them
    print("design(1.2 nH, 20, 5) must fail in the gap between one and two turns")
    with pytest.raises(ValueError, match="no spiral.*nH with 1 turn, 1.558 to .* nH with 2 turns"):
        spiral.design(1.2e-9, 20, 5)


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
    # Python network with the end plates removed
    freq = 5.9e9
    values = spiral.network(REFERENCE)
    series = 2j * math.pi * freq * values.coil_inductance
    for resistance, onset in values.metals():
        series = series + spiral.ladder_impedance(freq, resistance, onset)
    series = series + values.via_resistance
    expected = 1 / (1 / complex(series) + 2j * math.pi * freq * values.crossing_capacitance)

    print("ngspice: inductor2 with plates=0 at 5.9 GHz")
    simulated = impedance_at(spiral.spice_parameters(REFERENCE, plates=False), freq, "spiral_plates")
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
