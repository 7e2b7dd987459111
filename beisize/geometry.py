# Symmetric spiral geometry
import math
import numbers
from dataclasses import dataclass
from functools import lru_cache

from beisize import kit

DBU = 0.001
GRID = 5
ROOT2 = math.sqrt(2.0)

# limits of the model and of the drawing, um
TURNS_MIN = 1
TURNS_MAX = 5
WIDTH_MIN = 2.0
WIDTH_MAX = 30.0
SPACING_MIN = 2.0
SPACING_MAX = 30.0
INNER_DIAMETER_MIN = 20.0
INNER_DIAMETER_PER_WIDTH = 5.0
DIAMETER_GRID = 0.01
DEFAULT_MARGIN = 10.0

# kit rules the geometry depends on
RULES = ("TM2_a", "TM2_b", "TM1_a", "TM1_b", "TV2_a", "TV2_b", "TV2_c", "TV2_d", "Slt_c", "GFil_i")


@lru_cache(maxsize=1)
def rules():
    return {name: kit.drc_rule(name) for name in RULES}


def to_dbu(value):
    return round(value / DBU)


def snap_up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def to_grid(value, steps=1):
    """Nearest multiple of steps grid units, in um."""
    unit = steps * GRID * DBU
    return round(round(value / unit) * unit, 6)


def on_grid(value):
    return abs(value / (GRID * DBU) - round(value / (GRID * DBU))) < 1e-6


@dataclass(frozen=True)
class Crossing:
    """Crossing of turn k with turn k + 1, in dbu, drawn for side = +1 and mirrored in y for -1."""
    turn: int
    side: int
    centre: int
    outer_top: int
    inner_top: int
    width: int
    diagonal_width: int
    diagonal_space: int
    landing: int

    @property
    def outer_rows(self):
        """y extent of the outer turn's strip, for side +1."""
        return self.outer_top - self.width, self.outer_top

    @property
    def inner_rows(self):
        return self.inner_top - self.width, self.inner_top

    @property
    def landing_left(self):
        """Left end of the TopMetal1 landing under the inner turn's left half."""
        return (self.centre - self.inner_top) - self.diagonal_width // 2 - self.diagonal_space - self.landing

    @property
    def reach(self):
        """Half the extent of the crossing in x."""
        return -self.landing_left


@dataclass(frozen=True)
class Spiral:
    """Symmetric octagonal TopMetal2 spiral with TopMetal1 bridges, lengths in um.

    Turn k (0 outermost) is a ring whose outer flat lies at dout/2 - k (w + s),
    split into a left and a right half. Where turns k and k + 1 cross (top flat
    for even k, bottom flat for odd k), the left half of k runs on a 45 degree
    TopMetal2 jog into the right half of k + 1, and the left half of k + 1
    drops to a TopMetal1 bridge with a TopVia2 array at each end that lands on
    the right half of k. LA and LB leave turn 0 on the bottom flat, the gap s
    apart. Drawing coordinates are integers in the 1 nm database unit on the
    kit's 5 nm grid, the model's lengths follow from the same numbers without
    the grid.
    """
    turns: int
    width: float
    spacing: float
    inner_diameter: float
    margin: float = DEFAULT_MARGIN

    # sizes

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer_diameter(self):
        n, w, s = self.turns, self.width, self.spacing
        return self.inner_diameter + 2 * n * w + 2 * (n - 1) * s

    @property
    def marker(self):
        """Side of the square IND marker."""
        return self.outer_diameter + 2 * self.margin

    @property
    def bridges(self):
        return int(self.turns) - 1

    def crossing_sides(self):
        """Side of each crossing, outermost first: +1 top, -1 bottom."""
        return [1 if k % 2 == 0 else -1 for k in range(self.bridges)]

    # model lengths, um, along the strip centre lines

    @property
    def winding_length(self):
        """Centre lines of the n rings, as closed octagons."""
        centres = (self.outer_diameter / 2 - self.width / 2 - k * self.pitch for k in range(int(self.turns)))
        return 16 * math.tan(math.pi / 8) * sum(centres)

    @property
    def lead_length(self):
        """One lead, from the outer flat to the marker edge."""
        return self.margin

    @property
    def landing_length(self):
        return self.width

    @property
    def landing_offset(self):
        """Run of the bridge on TopMetal1 along each of its two rows, via centre to crossing."""
        return self.width / ROOT2 + self.spacing * ROOT2 - self.spacing

    @property
    def bridge_length(self):
        """TopMetal1 centre line of one bridge, via array centre to via array centre."""
        return 2 * self.landing_offset + self.pitch * ROOT2

    @property
    def tm2_length(self):
        """TopMetal2 centre line from LA to LB, less the bridge runs."""
        crossing = -2 * self.pitch + self.pitch * ROOT2 - 2 * self.landing_offset
        return self.winding_length + 2 * self.lead_length - self.spacing + self.bridges * crossing

    @property
    def tm1_length(self):
        return self.bridges * self.bridge_length

    @property
    def crossing_area(self):
        """TopMetal1 bridge under the TopMetal2 jog of one crossing, um2: two strips of w at right angles."""
        return self.width * self.width

    @property
    def vias_per_landing(self):
        """TopVia2 cuts in the square array at each end of a bridge."""
        table = rules()
        size, space = to_dbu(table["TV2_a"]), to_dbu(table["TV2_b"])
        enclosure = to_dbu(max(table["TV2_c"], table["TV2_d"]))
        side = to_dbu(self.landing_length)
        count = (side - 2 * enclosure + space) // (size + space)
        return max(count, 0) ** 2

    # drawing, dbu

    def outer_top(self, turn):
        """Outer flat of a turn, dbu from the centre."""
        return to_dbu(self.outer_diameter / 2) - turn * to_dbu(self.pitch)

    def diagonal_width(self):
        """Width of a 45 degree strip along x or y, rounded up to twice the grid."""
        return 2 * snap_up(to_dbu(self.width) * ROOT2 / 2)

    def diagonal_space(self):
        return snap_up(to_dbu(self.spacing) * ROOT2)

    def intercepts(self, turn):
        """x + y of the outer and inner diagonal edge of a turn, dbu."""
        outer = snap_up(to_dbu(self.outer_diameter / 2) * ROOT2 - GRID / 2)
        outer -= turn * (self.diagonal_width() + self.diagonal_space())
        return outer, outer - self.diagonal_width()

    def flat_half(self, turn):
        """Half the length of the inner edge's flat of a turn, dbu."""
        inner = self.outer_top(turn) - to_dbu(self.width)
        return self.intercepts(turn)[1] - inner

    def crossings(self):
        """Crossings, outermost first."""
        width = to_dbu(self.width)
        spacing = to_dbu(self.spacing)
        found = []
        for turn, side in enumerate(self.crossing_sides()):
            top = self.outer_top(turn)
            found.append(Crossing(turn, side, top - width - spacing // 2, top, self.outer_top(turn + 1),
                                  width, self.diagonal_width(), self.diagonal_space(), width))
        return found

    def leads(self):
        """x extents of LA and LB, dbu."""
        width = to_dbu(self.width)
        gap = to_dbu(self.spacing) // 2
        return (-gap - width, -gap), (gap, gap + width)

    # limits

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

        # model limits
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

        # kit rules
        table = rules()
        if self.width < max(table["TM2_a"], table["TM1_a"]):
            raise ValueError(f"width {self.width} um is below the TopMetal2 and TopMetal1 minimum width")
        if self.spacing < max(table["TM2_b"], table["TM1_b"]):
            raise ValueError(f"spacing {self.spacing} um is below the TopMetal2 and TopMetal1 minimum space")
        if self.margin < table["TM2_b"]:
            raise ValueError(f"margin {self.margin} um is below the TopMetal2 minimum space {table['TM2_b']} um")
        if self.marker > table["GFil_i"] + 1e-9:
            raise ValueError(f"marker {self.marker:g} um is wider than {table['GFil_i']:g} um, "
                             f"the largest GatPoly:nofill the kit allows")
        for name in ("width", "spacing", "inner_diameter"):
            if not on_grid(getattr(self, name) / 2):
                raise ValueError(f"{name.replace('_', ' ')} {getattr(self, name)} um is not twice a "
                                 f"{GRID * DBU:g} um grid value")
        if not on_grid(self.margin):
            raise ValueError(f"margin {self.margin} um is off the {GRID * DBU:g} um grid")

        # room on the flats for the leads and each crossing
        if self.leads()[1][1] > self.flat_half(0):
            raise ValueError(f"inner diameter {self.inner_diameter:g} um leaves no room for the leads "
                             f"on the bottom flat")
        for crossing in self.crossings():
            room = self.flat_half(crossing.turn + 1)
            if crossing.reach > room:
                raise ValueError(f"inner diameter {self.inner_diameter:g} um is too small for "
                                 f"{self.turns} turns of {self.width:g} um at {self.spacing:g} um: the "
                                 f"crossing of turns {crossing.turn} and {crossing.turn + 1} needs "
                                 f"{(crossing.reach - room) * DBU:.3f} um more on the flat")
        return self


def fits(turns, width, spacing, inner_diameter, margin=DEFAULT_MARGIN):
    try:
        Spiral(turns, width, spacing, inner_diameter, margin).check()
    except ValueError:
        return False
    return True


def inner_diameter_min(turns, width, spacing, margin=DEFAULT_MARGIN):
    """Smallest inner diameter on the 0.01 um grid that the generator can draw."""
    winding = 2 * turns * width + 2 * (turns - 1) * spacing + 2 * margin
    low, high = 1, math.floor((rules()["GFil_i"] - winding) / DIAMETER_GRID + 1e-6)
    if high <= low or not fits(turns, width, spacing, round(high * DIAMETER_GRID, 2), margin):
        raise ValueError(f"no inner diameter fits {turns} turns of {width:g} um at {spacing:g} um "
                         f"in a {rules()['GFil_i']:g} um marker")
    while high - low > 1:
        middle = (low + high) // 2
        if fits(turns, width, spacing, round(middle * DIAMETER_GRID, 2), margin):
            high = middle
        else:
            low = middle
    return round(high * DIAMETER_GRID, 2)
