# Spiral inductor model

import math
import re
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize

from beisize import geometry
from beisize.geometry import (DEFAULT_MARGIN, DIAMETER_GRID, INNER_DIAMETER_MIN,
                              INNER_DIAMETER_PER_WIDTH, SPACING_MAX, SPACING_MIN, TURNS_MAX,
                              TURNS_MIN, WIDTH_MAX, WIDTH_MIN, Spiral, inner_diameter_min)
from beisize.kit import pdk_root

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# modified Wheeler, octagon
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55

# The kit gives no temperature coefficient for its metals, so the aluminium
# value of 0.4 %/K is assumed for every resistor of the model.
TC1 = 0.004
TNOM = 27.0

# The ladder's inductance falls as its resistance rises, from 3.0 to 0.25
# Rdc/(2 pi f0) between DC and 5.9 GHz, about half the L of a 1.25 nH spiral.
# The coil is therefore set so that the total equals the formula L at the band
# centre, and the total reads higher at low frequency.
REFERENCE_FREQUENCY = 5.9e9

# Skin ladder fitted by fit_ladder(). Section k is LADDER_RESISTANCE[k] * Rdc
# in parallel with LADDER_INDUCTANCE[k] * Rdc / (2 pi f0), in series with Rdc,
# where f0 = rho / (pi mu0 t^2) is the frequency at which the skin depth
# equals the metal thickness.
LADDER_RESISTANCE = (0.2933583, 0.6926028, 3.570743)
LADDER_INDUCTANCE = (2.286579, 0.4458581, 0.2777813)
LADDER_SPAN = (0.1, 25.0)
LADDER_TOLERANCE = 0.045

KIT = "ihp-sg13g2"
ITF_NAME = "sg13g2_typ.itf"
LIBRARY = Path(__file__).resolve().parent.parent / "models" / "spiral.lib"
LIBRARY_COMMAND = "python3 -m beisize.spiral"


# ITF stack

class ItfError(ValueError):
    pass


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float
    permittivity: float
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float
    sheet_resistance: float
    width_min: float | None
    spacing_min: float | None
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Via:
    name: str
    bottom: str | None
    top: str | None
    resistance: float | None
    line: int


@dataclass(frozen=True)
class Stack:
    path: str
    dielectrics: tuple
    conductors: tuple
    vias: tuple

    def conductor(self, name):
        for conductor in self.conductors:
            if conductor.name == name:
                return conductor
        raise ItfError(f"{self.path}: no CONDUCTOR {name}")

    def via_resistance(self, name, bottom, top):
        """RPV of one cut of a via between two conductors, ohm."""
        found = [via for via in self.vias if via.name == name]
        if not found:
            raise ItfError(f"{self.path}: no VIA {name}")
        if len(found) > 1:
            raise ItfError(f"{self.path}:{found[1].line}: VIA {name} is given twice")
        via = found[0]
        if (via.bottom, via.top) != (bottom, top):
            raise ItfError(f"{self.path}:{via.line}: VIA {name} joins {via.bottom} to {via.top}, "
                           f"not {bottom} to {top}")
        if via.resistance is None:
            raise ItfError(f"{self.path}:{via.line}: VIA {name} has no RPV")
        if via.resistance <= 0.0:
            raise ItfError(f"{self.path}:{via.line}: {name} RPV must be positive")
        return via.resistance

    def permittivity(self, low, high):
        """Relative permittivity of the dielectrics between two heights, in series."""
        if not 0.0 <= low < high <= self.dielectrics[-1].top:
            raise ItfError(f"{self.path}: heights {low} to {high} um lie outside the dielectric stack")
        inverse = 0.0
        for layer in self.dielectrics:
            overlap = min(high, layer.top) - max(low, layer.bottom)
            if overlap > 0.0:
                inverse += overlap / layer.permittivity
        return (high - low) / inverse


def itf_path():
    root = pdk_root()
    return root / KIT / "libs.tech" / "parasitics" / "itf" / ITF_NAME


_STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")
_TECHNOLOGY = re.compile(r"TECHNOLOGY\s*=\s*\w+")
_PAIR = re.compile(r"(\w+)=(\S+)")
_TEXT_KEYS = {"LAYER_TYPE", "FROM", "TO"}


def _parse_statement(path, number, line):
    match = _STATEMENT.fullmatch(line)
    if not match:
        raise ItfError(f"{path}:{number}: cannot read line: {line}")
    kind, name, body = match.groups()
    pairs = _PAIR.findall(body)
    if _PAIR.sub("", body).strip():
        raise ItfError(f"{path}:{number}: cannot read the values of {name}: {body.strip()}")
    values = {}
    for key, text in pairs:
        if key in _TEXT_KEYS:
            values[key] = text
            continue
        try:
            values[key] = float(text)
        except ValueError:
            raise ItfError(f"{path}:{number}: {name} {key}={text} is not a number") from None
    required = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"), "VIA": ()}[kind]
    for key in required:
        if key not in values:
            raise ItfError(f"{path}:{number}: {kind} {name} has no {key}")
        if values[key] <= 0.0:
            raise ItfError(f"{path}:{number}: {name} {key} must be positive")
    return kind, name, values


@lru_cache(maxsize=8)
def read_stack(path=None):
    """Read the layer stack of an ITF file, heights in um over the substrate."""
    path = Path(path) if path is not None else itf_path()
    if not path.is_file():
        raise FileNotFoundError(f"ITF file not found: {path}")

    # read the statements, listed from the top down
    entries, vias = [], []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or _TECHNOLOGY.fullmatch(line):
            continue
        kind, name, values = _parse_statement(path, number, line)
        if kind == "VIA":
            vias.append(Via(name, values.get("FROM"), values.get("TO"), values.get("RPV"), number))
        else:
            entries.append((kind, name, values))
    if not any(kind == "DIELECTRIC" for kind, _, _ in entries):
        raise ItfError(f"{path}: no DIELECTRIC layers")

    # Stack the dielectrics from the substrate up, so the substrate is the
    # bottom of the last one listed. A conductor takes no height of its own. It
    # sits on the top of the dielectric listed below it and is embedded in the
    # one listed above it (TopMetal2, 3 um, fills both 1.5 um oxTopMetal2 layers).
    dielectrics, conductors = [], []
    height = 0.0
    for kind, name, values in reversed(entries):
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, values["THICKNESS"], values["ER"], height))
            height += values["THICKNESS"]
        else:
            conductors.append(Conductor(name, values["THICKNESS"], values["RPSQ"],
                                        values.get("WMIN"), values.get("SMIN"), height))
    return Stack(str(path), tuple(dielectrics), tuple(conductors), tuple(vias))


@dataclass(frozen=True)
class Kit:
    """TopMetal2 winding, TopMetal1 bridge and TopVia2 figures, lengths in um."""
    tm2_sheet_resistance: float
    tm2_thickness: float
    tm2_height: float
    tm2_permittivity: float
    tm1_sheet_resistance: float
    tm1_thickness: float
    tm1_height: float
    tm1_permittivity: float
    gap: float
    gap_permittivity: float
    via_resistance: float

    @classmethod
    def from_stack(cls, stack):
        tm2 = stack.conductor("TopMetal2")
        tm1 = stack.conductor("TopMetal1")
        if tm1.top >= tm2.bottom:
            raise ItfError(f"{stack.path}: TopMetal1 does not lie below TopMetal2")

        # The kit's only figure for a TopVia2 cut is the RPV of its VIA
        # statement in the ITF file, so the via arrays take that value.
        via = stack.via_resistance("TopVia2", "TopMetal1", "TopMetal2")
        return cls(
            tm2.sheet_resistance, tm2.thickness, tm2.bottom, stack.permittivity(0.0, tm2.bottom),
            tm1.sheet_resistance, tm1.thickness, tm1.bottom, stack.permittivity(0.0, tm1.bottom),
            tm2.bottom - tm1.top, stack.permittivity(tm1.top, tm2.bottom), via,
        )


def kit_values(path=None):
    return Kit.from_stack(read_stack(path))


def spice_parameters(spiral, plates=True):
    """Instance parameters of the inductor2 model, in metres as the kit's device carries them."""
    text = (f"w={spiral.width:g}e-6 s={spiral.spacing:g}e-6 "
            f"d={spiral.inner_diameter:g}e-6 nr_r={int(spiral.turns)}")
    if spiral.margin != DEFAULT_MARGIN:
        text += f" margin={spiral.margin:g}e-6"
    if not plates:
        text += " plates=0"
    return text


# closed forms

def wheeler_inductance(spiral):
    n = spiral.turns
    outer, inner = spiral.outer_diameter, spiral.inner_diameter
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * n * n * average / (1 + WHEELER_K2 * fill)


def strip_inductance(length, width, thickness):
    """Grover's self-inductance of a straight flat strip, lengths in um."""
    section = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (
        math.log(2 * length / section) + 0.5 + section / (3 * length))


def mutual_inductance(length, distance):
    """Grover's mutual inductance of two parallel filaments of equal length, side by side, lengths in um."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * 1e-6 * (
        math.log(ratio + math.sqrt(1 + ratio * ratio)) - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)


def lead_inductance(spiral, kit=None):
    """LA and LB as two strips a pitch apart that carry opposite currents."""
    kit = kit or kit_values()
    length = spiral.lead_length
    return 2 * (strip_inductance(length, spiral.width, kit.tm2_thickness)
                - mutual_inductance(length, spiral.pitch))


def inductance(spiral, kit=None, drawable=True):
    """Formula L: Wheeler winding plus the leads."""
    kit = kit or kit_values()
    spiral.check(drawable)

    # The bridges get no term of their own, because each jog and bridge
    # replaces a stretch of flat that the Wheeler winding already counts.
    return wheeler_inductance(spiral) + lead_inductance(spiral, kit)


def via_resistance(spiral, kit=None):
    """TopVia2 arrays at both ends of every bridge."""
    kit = kit or kit_values()
    if spiral.bridges == 0:
        return 0.0
    count = spiral.vias_per_landing
    if count == 0:
        raise ValueError(f"{spiral}: no TopVia2 cut fits a {spiral.landing_length:g} um landing")
    return 2 * spiral.bridges * kit.via_resistance / count


def skin_factor(x):
    """F = (t/delta) / (1 - exp(-t/delta)) at x = f/f0, since t/delta = sqrt(x)."""
    root = np.sqrt(np.asarray(x, dtype=float))
    return root / -np.expm1(-root)


def onset_frequency(sheet_resistance, thickness_um):
    """Frequency at which the skin depth equals the thickness."""
    return sheet_resistance / (math.pi * MU0 * thickness_um * 1e-6)


def temperature_scale(temp):
    return 1 + TC1 * (temp - TNOM)


@dataclass(frozen=True)
class Network:
    """Element values of the lumped model at TNOM."""
    inductance: float
    coil_inductance: float
    tm2_resistance: float
    tm1_resistance: float
    via_resistance: float
    tm2_onset: float
    tm1_onset: float
    end_capacitance: float
    crossing_capacitance: float

    @property
    def dc_resistance(self):
        return self.tm2_resistance + self.tm1_resistance + self.via_resistance

    def metals(self):
        """Rdc and skin onset of each metal that carries the current, TopMetal2 alone for one turn."""
        pairs = ((self.tm2_resistance, self.tm2_onset), (self.tm1_resistance, self.tm1_onset))
        return tuple(pair for pair in pairs if pair[0] > 0.0)


def network(spiral, kit=None, drawable=True):
    kit = kit or kit_values()
    spiral.check(drawable)
    w = spiral.width

    # TopMetal2 winding and leads, TopMetal1 bridges, TopVia2 arrays
    tm2_resistance = kit.tm2_sheet_resistance * spiral.tm2_length / w
    tm1_resistance = kit.tm1_sheet_resistance * spiral.tm1_length / w
    vias = via_resistance(spiral, kit)
    tm2_onset = onset_frequency(kit.tm2_sheet_resistance, kit.tm2_thickness)
    tm1_onset = onset_frequency(kit.tm1_sheet_resistance, kit.tm1_thickness)

    # take plates to the substrate and across the crossings, areas in um2
    tm2_area = spiral.tm2_length * w
    tm1_area = spiral.tm1_length * w
    substrate = EPS0 * 1e-6 * (kit.tm2_permittivity * tm2_area / kit.tm2_height
                               + kit.tm1_permittivity * tm1_area / kit.tm1_height)
    crossing = EPS0 * 1e-6 * kit.gap_permittivity * spiral.bridges * spiral.crossing_area / kit.gap

    # subtract what the ladders add at the reference frequency
    total = inductance(spiral, kit, drawable)
    values = Network(total, total, tm2_resistance, tm1_resistance, vias, tm2_onset, tm1_onset,
                     substrate / 2, crossing)
    ladder = sum(float(ladder_impedance(REFERENCE_FREQUENCY, resistance, onset).imag)
                 for resistance, onset in values.metals())
    coil = total - ladder / (2 * math.pi * REFERENCE_FREQUENCY)
    if coil <= 0.0:
        raise ValueError(f"{spiral}: the skin ladder holds more inductance than the spiral")
    return replace(values, coil_inductance=coil)


def ladder_impedance(freq, resistance, onset, scale=1.0,
                     sections=(LADDER_RESISTANCE, LADDER_INDUCTANCE)):
    """Rdc in series with the R || L sections, resistors multiplied by scale."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    impedance = np.full(freq.shape, scale * resistance, dtype=complex)
    for r, l in zip(*sections):
        branch_r = scale * r * resistance
        branch_l = 1j * omega * l * resistance / (2 * math.pi * onset)
        impedance = impedance + branch_r * branch_l / (branch_r + branch_l)
    return impedance


def _between_ends(freq, series, values, plates=True):
    """Impedance between la and lb with sub grounded, or with the end plates left out."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    end = 1j * omega * values.end_capacitance if plates else 0.0
    across = 1 / series + 1j * omega * values.crossing_capacitance
    return 1 / (across + end / 2)


def impedance(spiral, freq, temp=TNOM, kit=None, drawable=True, plates=True):
    """Z between la and lb, sub grounded, of the network that models/spiral.lib holds.

    With plates=False the end plates are left out, for a spiral whose ends both see
    other impedances to ground, as L1 does between t and x in the LNA."""
    values = network(spiral, kit, drawable)
    freq = np.asarray(freq, dtype=float)
    scale = temperature_scale(temp)
    series = 2j * np.pi * freq * values.coil_inductance + scale * values.via_resistance
    for resistance, onset in values.metals():
        series = series + ladder_impedance(freq, resistance, onset, scale)
    return _between_ends(freq, series, values, plates)


def resistance_exact(spiral, freq, temp=TNOM, kit=None, drawable=True):
    """Rdc F(f) per metal plus the vias. Temperature moves the resistivity and so the skin depth too."""
    values = network(spiral, kit, drawable)
    scale = temperature_scale(temp)
    freq = np.asarray(freq, dtype=float)
    return scale * values.via_resistance + sum(
        scale * resistance * skin_factor(freq / (scale * onset)) for resistance, onset in values.metals())


def impedance_exact(spiral, freq, temp=TNOM, kit=None):
    """As impedance(), with Rdc F(f) and the formula L in place of the ladder."""
    values = network(spiral, kit)
    freq = np.asarray(freq, dtype=float)
    series = resistance_exact(spiral, freq, temp, kit) + 2j * np.pi * freq * values.inductance
    return _between_ends(freq, series, values)


def describe(spiral, temp=TNOM, kit=None, drawable=True):
    values = network(spiral, kit, drawable)
    scale = temperature_scale(temp)
    resistance = float(resistance_exact(spiral, REFERENCE_FREQUENCY, temp, kit, drawable))
    capacitance = values.crossing_capacitance + values.end_capacitance / 2
    return {
        "turns": int(spiral.turns),
        "width_um": spiral.width,
        "spacing_um": spiral.spacing,
        "inner_diameter_um": spiral.inner_diameter,
        "outer_diameter_um": spiral.outer_diameter,
        "margin_um": spiral.margin,
        "temperature_c": temp,
        "bridges": spiral.bridges,
        "vias_per_landing": spiral.vias_per_landing if spiral.bridges else 0,
        "inductance_nh": values.inductance * 1e9,
        "resistance_dc_ohm": scale * values.dc_resistance,
        "via_resistance_ohm": scale * values.via_resistance,
        "resistance_5g9_ohm": resistance,
        "end_capacitance_ff": values.end_capacitance * 1e15,
        "crossing_capacitance_ff": values.crossing_capacitance * 1e15,
        "q_5g9": 2 * math.pi * REFERENCE_FREQUENCY * values.inductance / resistance,
        "self_resonance_ghz": 1 / (2 * math.pi * math.sqrt(values.inductance * capacitance)) * 1e-9,
    }


# inverse

def largest_diameter(turns, width, spacing, margin=DEFAULT_MARGIN):
    """Largest inner diameter on the grid whose marker stays within the kit's GatPoly:nofill limit."""
    room = geometry.rules()["GFil_i"] - 2 * margin - 2 * turns * width - 2 * (turns - 1) * spacing
    return round(math.floor(room / DIAMETER_GRID + 1e-6) * DIAMETER_GRID, 2)


def design(wanted, width, spacing, margin=DEFAULT_MARGIN, kit=None, turns=None):
    """Fewest whole turns, or the turns given, then the inner diameter on the grid, that give the wanted L in H."""
    kit = kit or kit_values()

    # refuse a width, spacing or margin that no diameter mends
    least = max(INNER_DIAMETER_MIN, INNER_DIAMETER_PER_WIDTH * width)
    Spiral(TURNS_MIN, width, spacing, least, margin).check(drawable=False)
    Spiral(TURNS_MIN, width, spacing, max(least, largest_diameter(TURNS_MIN, width, spacing, margin)),
           margin).check()

    # search the turns from the fewest up, from the least drawable diameter to the marker limit
    reach = []
    counts = range(TURNS_MIN, TURNS_MAX + 1) if turns is None else (turns,)
    for turns in counts:
        try:
            low = inner_diameter_min(turns, width, spacing, margin)
        except ValueError:
            if len(counts) == 1:
                raise
            break
        high = largest_diameter(turns, width, spacing, margin)

        # The solver steps off the drawing grid, so only the final diameter is checked as drawn.
        def error(diameter):
            return inductance(Spiral(turns, width, spacing, diameter, margin), kit, drawable=False) - wanted

        least_l, most_l = error(low) + wanted, error(high) + wanted
        reach.append((turns, least_l, most_l))
        if not least_l <= wanted <= most_l:
            continue

        # solve the diameter, then snap it to the grid
        diameter = brentq(error, low, high, xtol=1e-9, rtol=1e-12)
        diameter = min(max(round(round(diameter / DIAMETER_GRID) * DIAMETER_GRID, 2), low), high)
        spiral = Spiral(turns, width, spacing, diameter, margin).check()
        if abs(inductance(spiral, kit) / wanted - 1) > 1e-3:
            raise ValueError(f"no grid diameter gives {wanted * 1e9:g} nH within 0.1 %")
        return spiral

    # The ranges of successive turn counts can leave gaps, so each is named.
    marker = geometry.rules()["GFil_i"]
    ranges = ", ".join(f"{least_l * 1e9:.4g} to {most_l * 1e9:.4g} nH with {turns} turn{'s' * (turns > 1)}"
                       for turns, least_l, most_l in reach)
    raise ValueError(f"no spiral of width {width:g} um and spacing {spacing:g} um gives "
                     f"{wanted * 1e9:g} nH; the drawable spirals up to a {marker:g} um marker reach {ranges}")


# ladder fit

def _normalised_ladder(parameters, x):
    count = len(parameters) // 2
    resistance = np.exp(parameters[:count])
    corner = np.exp(parameters[count:])
    jx = 1j * np.asarray(x)[:, None]
    return 1 + np.sum(resistance * jx * (resistance / corner) / (resistance + jx * (resistance / corner)), axis=1)


def fit_ladder(sections=3, span=LADDER_SPAN, tolerance=LADDER_TOLERANCE, points=120):
    """Fit the normalised ladder to F(x) over span of x = f/f0.

    The real part stays within tolerance of F over the span, and the sum of
    the section inductances, which the ladder adds below its corners, is the
    least that allows it.
    """
    grid = np.geomspace(span[0], span[1], points)
    target = skin_factor(grid)

    # start from a least-squares fit, corners spread over the span
    start = np.concatenate([np.zeros(sections), np.log(np.geomspace(span[0], span[1], sections))])
    start = least_squares(lambda p: np.log(_normalised_ladder(p, grid).real / target),
                          start, bounds=(-8, 8)).x

    # minimise the inductance within the tolerance
    def margin(p):
        return tolerance - np.abs(_normalised_ladder(p, grid).real / target - 1)

    result = minimize(lambda p: np.sum(np.exp(p[:sections] - p[sections:])), start, method="SLSQP",
                      bounds=[(-8, 8)] * (2 * sections), constraints=[{"type": "ineq", "fun": margin}],
                      options={"maxiter": 1000, "ftol": 1e-12})
    if not result.success or margin(result.x).min() < -1e-6:
        raise RuntimeError(f"ladder fit failed: {result.message}")

    order = np.argsort(result.x[sections:])
    resistance = np.exp(result.x[:sections])[order]
    corner = np.exp(result.x[sections:])[order]
    return tuple(resistance), tuple(resistance / corner)


# SPICE library

# With one turn there is no bridge and rtm1 is zero, which would make every
# element of the TopMetal1 ladder zero. ngspice raises a zero resistor to
# 1 pohm with a warning, so the ladder is scaled by at least 1 nohm instead and
# adds less than 5 nohm and 1e-18 H.
LADDER_FLOOR = 1e-9


def library_text(kit=None):
    kit = kit or kit_values()
    rules = geometry.rules()
    lines = [
        "* Spiral inductor model for IHP SG13G2",
        f"* Generated by '{LIBRARY_COMMAND}' from the kit's {ITF_NAME} and TopVia2 rules. "
        "Edit beisize/spiral.py, not this file.",
        "",
        "* The model carries the kit's inductor2 device name, because the kit gives no model for it.",
        "* plates=0 leaves the plate capacitance to the substrate out, for an extraction that holds it.",
        "* lout leaves that much of the coil to an inductor in series outside, which an extraction couples",
        "* to the other spirals, because ngspice can't couple inductors inside two instances from a subcircuit.",
        "* crossing=0 leaves the crossing capacitance out, for an extraction that puts it across both.",
        ".subckt inductor2 la lb sub w=8e-6 s=3e-6 d=80e-6 nr_r=3 margin=10e-6 plates=1 lout=0 crossing=1",
        "",
        "* sizes in um",
        ".param nt={nr_r} wd={w*1e6} sp={s*1e6} din={d*1e6} mg={margin*1e6}",
        "",
        "* kit stack, heights and thicknesses in um",
        f".param rsq2={kit.tm2_sheet_resistance:.10g} t2={kit.tm2_thickness:.10g} "
        f"h2={kit.tm2_height:.10g} er2={kit.tm2_permittivity:.10g}",
        f".param rsq1={kit.tm1_sheet_resistance:.10g} t1={kit.tm1_thickness:.10g} "
        f"h1={kit.tm1_height:.10g} er1={kit.tm1_permittivity:.10g}",
        f".param gap={kit.gap:.10g} ergap={kit.gap_permittivity:.10g}",
        f".param rpv={kit.via_resistance:.10g} tv2a={rules['TV2_a']:.10g} tv2b={rules['TV2_b']:.10g} "
        f"tv2c={max(rules['TV2_c'], rules['TV2_d']):.10g}",
        f".param mu0={MU0:.12g} eps0={EPS0:.12g} twopi={2 * math.pi:.15g}",
        f".param fref={REFERENCE_FREQUENCY:.10g} rfloor={LADDER_FLOOR:g}",
        "",
        "* skin ladder, multiples of Rdc and of Rdc/(2 pi f0)",
    ]
    for k, (r, l) in enumerate(zip(LADDER_RESISTANCE, LADDER_INDUCTANCE), start=1):
        lines.append(f".param ra{k}={r:.7g} la{k}={l:.7g}")
    lines += [
        "",
        "* geometry, centre lines in um",
        ".param dout={din + 2*nt*wd + 2*(nt - 1)*sp} pitch={wd + sp} nb={nt - 1}",
        ".param winding={8*(sqrt(2) - 1)*nt*(dout - wd - (nt - 1)*pitch)}",
        ".param landing={wd/sqrt(2) + sp*sqrt(2) - sp}",
        ".param bridge={2*landing + pitch*sqrt(2)}",
        ".param tm2len={winding + 2*mg - sp + nb*(pitch*sqrt(2) - 2*pitch - 2*landing)}",
        ".param tm1len={nb*bridge}",
        "",
        "* TopVia2 cuts per landing, a square array on a w by w landing",
        ".param vside={max(floor((wd - 2*tv2c + tv2b)/(tv2a + tv2b) + 1e-6), 0)}",
        ".param nv={vside*vside}",
        "",
        "* inductance, Wheeler winding and the two leads with their mutual term",
        ".param lwheeler={2.25*mu0*nt*nt*(dout + din)/2*1e-6/(1 + 3.55*(dout - din)/(dout + din))}",
        ".param lself={mu0/twopi*mg*1e-6*(ln(2*mg/(wd + t2)) + 0.5 + (wd + t2)/(3*mg))}",
        ".param lmutual={mu0/twopi*mg*1e-6*(ln(mg/pitch + sqrt(1 + (mg/pitch)*(mg/pitch)))"
        " - sqrt(1 + (pitch/mg)*(pitch/mg)) + pitch/mg)}",
        ".param lleads={2*(lself - lmutual)}",
        "",
        "* resistance and skin onset. A single turn has no bridge, so max() keeps rvia from dividing",
        "* by zero and holds the TopMetal1 ladder at rfloor in place of zero elements.",
        ".param rtm2={rsq2*tm2len/wd}",
        ".param rtm1={rsq1*tm1len/wd}",
        ".param rvia={2*nb*rpv/max(nv, 1)}",
        ".param rl2={rtm2} rl1={max(rtm1, rfloor)}",
        ".param f02={rsq2/(twopi/2*mu0*t2*1e-6)}",
        ".param f01={rsq1/(twopi/2*mu0*t1*1e-6)}",
        "",
        "* capacitance, plates to the substrate and bridge crossings",
        ".param csub={eps0*1e-6*wd*(er2*tm2len/h2 + er1*tm1len/h1)}",
        ".param ccross={eps0*1e-6*ergap*nb*wd*wd/gap}",
        "",
        "* coil, less the ladder inductance at fref",
    ]
    terms = []
    for metal in ("2", "1"):
        for k in range(1, len(LADDER_RESISTANCE) + 1):
            terms.append(f"la{k}*rl{metal}/(twopi*f0{metal})"
                         f"/(1 + (fref*la{k}/(ra{k}*f0{metal}))*(fref*la{k}/(ra{k}*f0{metal})))")
    lines.append(".param lladder={" + " +\n+ ".join(terms) + "}")
    lines.append(".param lcoil={lwheeler + lleads - lladder}")
    lines += [
        "",
        "lcoil la n0 {lcoil - lout}",
        f"r0 n0 m0 {{rtm2 + rtm1 + rvia}} tc1={TC1:g}",
    ]

    # chain the sections, TopMetal2 then TopMetal1
    node = "m0"
    count = len(LADDER_RESISTANCE)
    for metal in ("2", "1"):
        for k in range(1, count + 1):
            last = metal == "1" and k == count
            following = "lb" if last else f"m{metal}{k}"
            lines.append(f"r{metal}{k} {node} {following} {{ra{k}*rl{metal}}} tc1={TC1:g}")
            lines.append(f"l{metal}{k} {node} {following} {{la{k}*rl{metal}/(twopi*f0{metal})}}")
            node = following
    lines += [
        "",
        "ca la sub {plates*csub/2}",
        "cb lb sub {plates*csub/2}",
        "cx la lb {crossing*ccross}",
        "",
        ".ends inductor2",
        "",
    ]
    return "\n".join(lines)


def write_library(path=LIBRARY):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text())
    return path


if __name__ == "__main__":
    print(f"spiral: wrote {write_library()}")
