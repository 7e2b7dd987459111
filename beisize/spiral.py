# Spiral inductor model

import math
import numbers
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize

from beisize.kit import pdk_root

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# geometry limits in um
TURNS_MIN = 1
TURNS_MAX = 6
WIDTH_MIN = 2.0
WIDTH_MAX = 30.0
SPACING_MIN = 2.0
SPACING_MAX = 30.0
INNER_DIAMETER_MIN = 20.0
INNER_DIAMETER_PER_WIDTH = 5.0
OUTER_DIAMETER_MAX = 400.0
DIAMETER_GRID = 0.01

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
DEFAULT_MARGIN = 10.0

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
class Stack:
    path: str
    dielectrics: tuple
    conductors: tuple

    def conductor(self, name):
        for conductor in self.conductors:
            if conductor.name == name:
                return conductor
        raise ItfError(f"{self.path}: no CONDUCTOR {name}")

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
    entries = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or _TECHNOLOGY.fullmatch(line):
            continue
        kind, name, values = _parse_statement(path, number, line)
        if kind != "VIA":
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
    return Stack(str(path), tuple(dielectrics), tuple(conductors))


@dataclass(frozen=True)
class Kit:
    """TopMetal2 winding and TopMetal1 underpass figures, lengths in um."""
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

    @classmethod
    def from_stack(cls, stack):
        tm2 = stack.conductor("TopMetal2")
        tm1 = stack.conductor("TopMetal1")
        if tm1.top >= tm2.bottom:
            raise ItfError(f"{stack.path}: TopMetal1 does not lie below TopMetal2")
        return cls(
            tm2.sheet_resistance, tm2.thickness, tm2.bottom, stack.permittivity(0.0, tm2.bottom),
            tm1.sheet_resistance, tm1.thickness, tm1.bottom, stack.permittivity(0.0, tm1.bottom),
            tm2.bottom - tm1.top, stack.permittivity(tm1.top, tm2.bottom),
        )


def kit_values(path=None):
    return Kit.from_stack(read_stack(path))


# geometry

@dataclass(frozen=True)
class Spiral:
    """Octagonal TopMetal2 spiral with a TopMetal1 underpass, lengths in um."""
    turns: int
    width: float
    spacing: float
    inner_diameter: float
    margin: float = 10.0

    @property
    def outer_diameter(self):
        n, w, s = self.turns, self.width, self.spacing
        return self.inner_diameter + 2 * n * w + 2 * (n - 1) * s

    @property
    def winding_length(self):
        pitch = self.width + self.spacing
        centres = (self.outer_diameter - self.width - 2 * k * pitch for k in range(int(self.turns)))
        return 8 * math.tan(math.pi / 8) * sum(centres)

    @property
    def outer_lead_length(self):
        return self.margin

    @property
    def underpass_length(self):
        return (self.outer_diameter - self.inner_diameter) / 2 + self.margin

    @property
    def crossings(self):
        return int(self.turns) - 1

    def check(self, drawable=True):
        """Refuse a spiral outside the generator's limits, or with drawable=False only a malformed one."""
        values = (self.turns, self.width, self.spacing, self.inner_diameter, self.margin)
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
            raise ValueError(f"spiral values must be finite numbers: {self}")
        if isinstance(self.turns, bool) or self.turns != int(self.turns):
            raise ValueError(f"turns = {self.turns} is not a whole number")
        if self.margin <= 0.0:
            raise ValueError(f"margin = {self.margin} um must be positive")
        if not drawable:
            if self.turns < TURNS_MIN or min(self.width, self.spacing, self.inner_diameter) <= 0.0:
                raise ValueError(f"spiral values must be positive: {self}")
            return self
        if not TURNS_MIN <= self.turns <= TURNS_MAX:
            raise ValueError(f"turns = {self.turns} lies outside {TURNS_MIN} to {TURNS_MAX}")
        if not WIDTH_MIN <= self.width <= WIDTH_MAX:
            raise ValueError(f"width = {self.width} um lies outside {WIDTH_MIN} to {WIDTH_MAX} um")
        if not SPACING_MIN <= self.spacing <= SPACING_MAX:
            raise ValueError(f"spacing = {self.spacing} um lies outside {SPACING_MIN} to {SPACING_MAX} um")
        least = max(INNER_DIAMETER_MIN, INNER_DIAMETER_PER_WIDTH * self.width)
        if self.inner_diameter < least:
            raise ValueError(f"inner diameter = {self.inner_diameter} um is below {least:g} um "
                             f"(at least {INNER_DIAMETER_PER_WIDTH:g} widths and {INNER_DIAMETER_MIN:g} um)")
        if self.outer_diameter > OUTER_DIAMETER_MAX:
            raise ValueError(f"outer diameter = {self.outer_diameter:g} um is above {OUTER_DIAMETER_MAX:g} um")
        return self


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


def inductance(spiral, kit=None, drawable=True):
    """Formula L: Wheeler winding plus the outer lead and the underpass."""
    kit = kit or kit_values()
    spiral.check(drawable)
    return (wheeler_inductance(spiral)
            + strip_inductance(spiral.outer_lead_length, spiral.width, kit.tm2_thickness)
            + strip_inductance(spiral.underpass_length, spiral.width, kit.tm1_thickness))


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
    tm2_onset: float
    tm1_onset: float
    end_capacitance: float
    crossing_capacitance: float

    def metals(self):
        return ((self.tm2_resistance, self.tm2_onset), (self.tm1_resistance, self.tm1_onset))


def network(spiral, kit=None, drawable=True):
    kit = kit or kit_values()
    spiral.check(drawable)
    w = spiral.width

    # sum the winding and outer lead on TopMetal2, the underpass on TopMetal1
    tm2_resistance = kit.tm2_sheet_resistance * (spiral.winding_length + spiral.outer_lead_length) / w
    tm1_resistance = kit.tm1_sheet_resistance * spiral.underpass_length / w
    tm2_onset = onset_frequency(kit.tm2_sheet_resistance, kit.tm2_thickness)
    tm1_onset = onset_frequency(kit.tm1_sheet_resistance, kit.tm1_thickness)

    # take plates to the substrate and across the crossings, areas in um2
    tm2_area = (spiral.winding_length + spiral.outer_lead_length) * w
    tm1_area = spiral.underpass_length * w
    substrate = EPS0 * 1e-6 * (kit.tm2_permittivity * tm2_area / kit.tm2_height
                               + kit.tm1_permittivity * tm1_area / kit.tm1_height)
    crossing = EPS0 * 1e-6 * kit.gap_permittivity * spiral.crossings * w * w / kit.gap

    # subtract what the ladders add at the reference frequency
    total = inductance(spiral, kit, drawable)
    ladder = sum(ladder_impedance(REFERENCE_FREQUENCY, resistance, onset).imag
                 for resistance, onset in ((tm2_resistance, tm2_onset), (tm1_resistance, tm1_onset)))
    coil = total - float(ladder) / (2 * math.pi * REFERENCE_FREQUENCY)
    if coil <= 0.0:
        raise ValueError(f"{spiral}: the skin ladder holds more inductance than the spiral")

    return Network(total, coil, tm2_resistance, tm1_resistance, tm2_onset, tm1_onset,
                   substrate / 2, crossing)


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


def _between_ends(freq, series, values):
    """Impedance between la and lb with sub grounded."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    end = 1j * omega * values.end_capacitance
    across = 1 / series + 1j * omega * values.crossing_capacitance
    return 1 / (across + end / 2)


def impedance(spiral, freq, temp=TNOM, kit=None, drawable=True):
    """Z between la and lb, sub grounded, of the network that models/spiral.lib holds."""
    values = network(spiral, kit, drawable)
    freq = np.asarray(freq, dtype=float)
    scale = temperature_scale(temp)
    series = 2j * np.pi * freq * values.coil_inductance
    for resistance, onset in values.metals():
        series = series + ladder_impedance(freq, resistance, onset, scale)
    return _between_ends(freq, series, values)


def resistance_exact(spiral, freq, temp=TNOM, kit=None, drawable=True):
    """Rdc F(f) per metal. Temperature moves the resistivity and so the skin depth too."""
    values = network(spiral, kit, drawable)
    scale = temperature_scale(temp)
    return sum(scale * resistance * skin_factor(np.asarray(freq, dtype=float) / (scale * onset))
               for resistance, onset in values.metals())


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
        "inductance_nh": values.inductance * 1e9,
        "resistance_dc_ohm": scale * (values.tm2_resistance + values.tm1_resistance),
        "resistance_5g9_ohm": resistance,
        "end_capacitance_ff": values.end_capacitance * 1e15,
        "crossing_capacitance_ff": values.crossing_capacitance * 1e15,
        "q_5g9": 2 * math.pi * REFERENCE_FREQUENCY * values.inductance / resistance,
        "self_resonance_ghz": 1 / (2 * math.pi * math.sqrt(values.inductance * capacitance)) * 1e-9,
    }


# inverse

def design(wanted, width, spacing, margin=10.0, kit=None):
    """Fewest whole turns, then the inner diameter, that give the wanted L in H."""
    kit = kit or kit_values()
    least = max(INNER_DIAMETER_MIN, INNER_DIAMETER_PER_WIDTH * width)
    Spiral(TURNS_MIN, width, spacing, least, margin).check()

    # search the turns from the fewest up
    smallest = largest = None
    for turns in range(TURNS_MIN, TURNS_MAX + 1):
        most = OUTER_DIAMETER_MAX - 2 * turns * width - 2 * (turns - 1) * spacing
        if most < least:
            break

        def error(diameter):
            return inductance(Spiral(turns, width, spacing, diameter, margin), kit) - wanted

        low, high = error(least) + wanted, error(most) + wanted
        smallest = low if smallest is None else min(smallest, low)
        largest = high if largest is None else max(largest, high)
        if not low <= wanted <= high:
            continue

        # solve the diameter, then snap it to the grid
        diameter = brentq(error, least, most, xtol=1e-9, rtol=1e-12)
        diameter = min(max(round(round(diameter / DIAMETER_GRID) * DIAMETER_GRID, 6), least), most)
        spiral = Spiral(turns, width, spacing, diameter, margin).check()
        if abs(inductance(spiral, kit) / wanted - 1) > 1e-3:
            raise ValueError(f"no grid diameter gives {wanted * 1e9:g} nH within 0.1 %")
        return spiral

    if smallest is None:
        raise ValueError(f"no spiral of width {width:g} um and spacing {spacing:g} um fits "
                         f"within {OUTER_DIAMETER_MAX:g} um")
    raise ValueError(f"no spiral of width {width:g} um and spacing {spacing:g} um gives "
                     f"{wanted * 1e9:g} nH; the limits reach {smallest * 1e9:.4g} to {largest * 1e9:.4g} nH")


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

def library_text(kit=None):
    kit = kit or kit_values()
    lines = [
        "* Spiral inductor model for IHP SG13G2",
        f"* Generated by '{LIBRARY_COMMAND}' from the kit's {ITF_NAME}. Edit beisize/spiral.py, not this file.",
        "",
        "* The model carries the kit's inductor2 device name, because the kit gives no model for it.",
        "* plates=0 leaves the plate capacitance to the substrate out, for an extraction that holds it.",
        ".subckt inductor2 la lb sub w=8e-6 s=3e-6 d=70e-6 nr_r=3 margin=10e-6 plates=1",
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
        f".param mu0={MU0:.12g} eps0={EPS0:.12g} twopi={2 * math.pi:.15g}",
        f".param fref={REFERENCE_FREQUENCY:.10g}",
        "",
        "* skin ladder, multiples of Rdc and of Rdc/(2 pi f0)",
    ]
    for k, (r, l) in enumerate(zip(LADDER_RESISTANCE, LADDER_INDUCTANCE), start=1):
        lines.append(f".param ra{k}={r:.7g} la{k}={l:.7g}")
    lines += [
        "",
        "* geometry",
        ".param dout={din + 2*nt*wd + 2*(nt - 1)*sp}",
        ".param winding={8*(sqrt(2) - 1)*nt*(dout - wd - (nt - 1)*(wd + sp))}",
        ".param underpass={(dout - din)/2 + mg}",
        "",
        "* inductance, Wheeler winding and Grover leads",
        ".param lwheeler={2.25*mu0*nt*nt*(dout + din)/2*1e-6/(1 + 3.55*(dout - din)/(dout + din))}",
        ".param louter={mu0/twopi*mg*1e-6*(ln(2*mg/(wd + t2)) + 0.5 + (wd + t2)/(3*mg))}",
        ".param lunder={mu0/twopi*underpass*1e-6*(ln(2*underpass/(wd + t1)) + 0.5 + (wd + t1)/(3*underpass))}",
        "",
        "* resistance and skin onset",
        ".param rtm2={rsq2*(winding + mg)/wd}",
        ".param rtm1={rsq1*underpass/wd}",
        ".param f02={rsq2/(twopi/2*mu0*t2*1e-6)}",
        ".param f01={rsq1/(twopi/2*mu0*t1*1e-6)}",
        "",
        "* capacitance, plates to the substrate and underpass crossings",
        ".param csub={eps0*1e-6*wd*(er2*(winding + mg)/h2 + er1*underpass/h1)}",
        ".param ccross={eps0*1e-6*ergap*(nt - 1)*wd*wd/gap}",
        "",
        "* coil, less the ladder inductance at fref",
    ]
    terms = []
    for metal in ("2", "1"):
        for k in range(1, len(LADDER_RESISTANCE) + 1):
            terms.append(f"la{k}*rtm{metal}/(twopi*f0{metal})"
                         f"/(1 + (fref*la{k}/(ra{k}*f0{metal}))*(fref*la{k}/(ra{k}*f0{metal})))")
    lines.append(".param lladder={" + " +\n+ ".join(terms) + "}")
    lines.append(".param lcoil={lwheeler + louter + lunder - lladder}")
    lines += [
        "",
        "lcoil la n0 {lcoil}",
        f"r0 n0 m0 {{rtm2 + rtm1}} tc1={TC1:g}",
    ]

    # chain the sections, TopMetal2 then TopMetal1
    node = "m0"
    count = len(LADDER_RESISTANCE)
    for metal in ("2", "1"):
        for k in range(1, count + 1):
            last = metal == "1" and k == count
            following = "lb" if last else f"m{metal}{k}"
            lines.append(f"r{metal}{k} {node} {following} {{ra{k}*rtm{metal}}} tc1={TC1:g}")
            lines.append(f"l{metal}{k} {node} {following} {{la{k}*rtm{metal}/(twopi*f0{metal})}}")
            node = following
    lines += [
        "",
        "ca la sub {plates*csub/2}",
        "cb lb sub {plates*csub/2}",
        "cx la lb {ccross}",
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
