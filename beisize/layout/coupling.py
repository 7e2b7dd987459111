# Spiral coupling and floorplan rules
import math
import numbers

import numpy as np

from beisize import geometry, spiral
from beisize.geometry import DBU

# mu0 / 4 pi in H/m, and um to m
NEUMANN_SCALE = 1e-7 * 1e-6

# Gauss-Legendre nodes along each segment of the outer integral
ORDER = 16

# A node within about 1.6e-5 lengths of a segment, 1.6 nm for a 100 um side,
# counts as lying on it.
MEETING = 1e-9

# Skip segment pairs whose directions are this close to a right angle.
RIGHT_ANGLE = 1e-12

# Pass a gap up to 1 pm under the limit, far below the 1 nm database unit, so
# that a pair drawn exactly at the limit is not refused for rounding.
GAP_TOLERANCE = 1e-6

LEAST_GAP = 50.0
MOST_COUPLING = 0.02


class FloorplanError(ValueError):
    """A placement that is garbled or breaks a spiral rule. rows holds the pairs computed so far."""

    def __init__(self, message, rows=()):
        super().__init__(message)
        self.rows = list(rows)


# centre lines and outlines

def _octagon(outer_top, intercept, centre):
    """Vertices of the layout's octagon, counterclockwise, in um, from dbu flats and diagonals."""
    x, y = centre
    top, side = outer_top * DBU, (intercept - outer_top) * DBU
    corners = ((side, -top), (top, -side), (top, side), (side, top),
               (-side, top), (-top, side), (-top, -side), (-side, -top))
    return [(x + u, y + v) for u, v in corners]


def centre_lines(size, centre):
    """Centre line of each turn, outermost first, as closed octagons of (x, y, 0) points in um.

    The leads and the jogs and bridges of the crossings are left out, so each
    turn is a closed ring with the current of the whole spiral. The octagon is
    symmetric under quarter turns and mirrors, so the generator's orientation
    doesn't change it.
    """
    centre = _centre("centre", centre)
    half_width = geometry.to_dbu(size.width) / 2
    lines = []
    for turn in range(int(size.turns)):
        outer, inner = size.intercepts(turn)
        corners = _octagon(size.outer_top(turn) - half_width, (outer + inner) / 2, centre)
        lines.append([(x, y, 0.0) for x, y in corners])
    return lines


def outline(size, centre):
    """Outer edge of the outer turn, counterclockwise, in um."""
    return _octagon(size.outer_top(0), size.intercepts(0)[0], _centre("centre", centre))


# Neumann's formula

def _segments(name, polylines):
    """Start points and steps of every segment of a set of closed polylines."""
    starts, steps = [], []
    try:
        lines = list(polylines)
    except TypeError:
        raise ValueError(f"{name} must be a list of polylines, got {polylines!r}") from None
    if not lines:
        raise ValueError(f"{name} holds no polyline")
    for index, line in enumerate(lines):
        try:
            points = np.array(line, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} polyline {index} is not a list of (x, y, z) points") from None
        if points.ndim != 2 or points.shape[1] != 3 or len(points) < 3:
            raise ValueError(f"{name} polyline {index} must hold at least three (x, y, z) points")
        if not np.all(np.isfinite(points)):
            raise ValueError(f"{name} polyline {index} has a coordinate that is not finite")

        # close the ring unless it ends where it starts
        if np.array_equal(points[0], points[-1]):
            points = points[:-1]
        step = np.roll(points, -1, axis=0) - points
        keep = np.linalg.norm(step, axis=1) > 0
        starts.append(points[keep])
        steps.append(step[keep])
    return np.concatenate(starts), np.concatenate(steps)


def _neumann_sum(first, second, order):
    """Double line integral of dl1 . dl2 / r in um, the inner integral exact and the outer by quadrature."""
    starts, steps = first
    other_starts, other_steps = second
    lengths = np.linalg.norm(steps, axis=1)
    other_lengths = np.linalg.norm(other_steps, axis=1)
    cosines = (steps / lengths[:, None]) @ (other_steps / other_lengths[:, None]).T

    # place the quadrature nodes along every segment of the first set
    nodes, weights = np.polynomial.legendre.leggauss(order)
    fractions = (nodes + 1) / 2
    points = starts[:, None, :] + fractions[None, :, None] * steps[:, None, :]

    # The integral of ds / r along a straight segment from a point is
    # ln((Ra + Rb + L) / (Ra + Rb - L)) with Ra, Rb the distances to its ends.
    near = np.linalg.norm(points[:, :, None, :] - other_starts[None, None, :, :], axis=3)
    far = np.linalg.norm(points[:, :, None, :] - (other_starts + other_steps)[None, None, :, :], axis=3)
    excess = near + far - other_lengths
    if np.any(excess <= MEETING * other_lengths):
        raise ValueError("the two sets of filaments meet, so their mutual inductance is unbounded")
    inner = np.log1p(2 * other_lengths / excess)

    # weight by the node spacing and the angle between segments
    along = np.einsum("q,sqt->st", weights, inner) * (lengths[:, None] / 2)
    along[np.abs(cosines) < RIGHT_ANGLE] = 0.0
    return float(np.sum(cosines * along))


def mutual(first, second, order=ORDER):
    """Mutual inductance in H of two sets of closed polylines in um, by Neumann's formula.

    Each polyline is a list of (x, y, z) points, closed from its last point
    back to its first unless the two are equal. Every closed polyline carries
    the same current in the sense of its points. The result is the mean of the
    sum taken both ways round, so it is symmetric in its arguments exactly.
    """
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 1:
        raise ValueError(f"order must be a positive whole number, got {order!r}")
    one = _segments("first", first)
    other = _segments("second", second)
    total = (_neumann_sum(one, other, order) + _neumann_sum(other, one, order)) / 2
    return NEUMANN_SCALE * total


def winding_sense(centre, port_la, port_lb):
    """+1 where a current from LA to LB circles the centre counterclockwise, -1 where clockwise.

    The two leads leave side by side, so the current goes the long way round,
    against the short turn from LA's lead to LB's about the centre.
    """
    x, y = _centre("centre", centre)
    la = _centre("port_la", port_la)
    lb = _centre("port_lb", port_lb)
    turn = (la[0] - x) * (lb[1] - y) - (la[1] - y) * (lb[0] - x)
    if turn == 0.0:
        raise ValueError(f"ports LA {la} and LB {lb} lie in line with the centre ({x:g}, {y:g}), "
                         "so the winding sense is undecided")
    return -1 if turn > 0 else 1


def spiral_mutual(size_a, centre_a, sense_a, size_b, centre_b, sense_b):
    """Signed mutual inductance in H of two placed spirals, for currents from LA to LB in each.

    sense is +1 for a winding counterclockwise from LA to LB, -1 for clockwise.
    """
    for name, sense in (("sense_a", sense_a), ("sense_b", sense_b)):
        if isinstance(sense, bool) or sense not in (1, -1):
            raise ValueError(f"{name} must be +1 or -1, got {sense!r}")
    linked = mutual(centre_lines(size_a, centre_a), centre_lines(size_b, centre_b))
    return sense_a * sense_b * linked


def coupling(size_a, centre_a, size_b, centre_b):
    """Magnitude of the coupling factor of two spirals, from their centre lines and the model's L."""
    linked = mutual(centre_lines(size_a, centre_a), centre_lines(size_b, centre_b))
    return abs(linked) / math.sqrt(spiral.inductance(size_a) * spiral.inductance(size_b))


# gap between outlines

def _point_to_segment(point, start, end):
    step = end - start
    fraction = np.clip(np.dot(point - start, step) / np.dot(step, step), 0.0, 1.0)
    return float(np.linalg.norm(point - (start + fraction * step)))


def _separated(polygon, other):
    """True when an edge normal of either convex polygon separates the two."""
    for corners in (polygon, other):
        for start, end in zip(corners, np.roll(corners, -1, axis=0)):
            normal = np.array([end[1] - start[1], start[0] - end[0]])
            if np.max(polygon @ normal) < np.min(other @ normal) or np.max(other @ normal) < np.min(polygon @ normal):
                return True
    return False


def polygon_distance(polygon, other):
    """Least distance between two convex polygons, 0 when they touch, overlap or nest."""
    polygon = np.array(polygon, dtype=float)
    other = np.array(other, dtype=float)
    if not _separated(polygon, other):
        return 0.0

    # The nearest points of two disjoint polygons include a vertex of one of them.
    least = math.inf
    for corners, edges in ((polygon, other), (other, polygon)):
        for start, end in zip(edges, np.roll(edges, -1, axis=0)):
            for corner in corners:
                least = min(least, _point_to_segment(corner, start, end))
    return least


def gap(size_a, centre_a, size_b, centre_b):
    """Least distance in um between the outer edges of two spirals' outer turns."""
    return polygon_distance(outline(size_a, centre_a), outline(size_b, centre_b))


# floorplan check

def _centre(name, centre):
    try:
        x, y = centre
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an (x, y) pair in um, got {centre!r}") from None
    for value in (x, y):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be an (x, y) pair of finite numbers in um, got {centre!r}")
    return float(x), float(y)


def _limit(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise FloorplanError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _placements(placements):
    """Names, sizes and centres of the placements, each checked."""
    try:
        entries = list(placements)
    except TypeError:
        raise FloorplanError(f"placements must be a list of (name, size, centre), got {placements!r}") from None
    if len(entries) < 2:
        raise FloorplanError(f"{len(entries)} spiral placed, so there is no pair to check")

    found = []
    for index, entry in enumerate(entries):
        try:
            name, size, centre = entry
        except (TypeError, ValueError):
            raise FloorplanError(f"placement {index + 1} must be (name, size, centre), got {entry!r}") from None
        if not isinstance(name, str) or not name.strip():
            raise FloorplanError(f"placement {index + 1} has no name: {entry!r}")
        if name in (other for other, _, _ in found):
            raise FloorplanError(f"spiral {name} is placed twice")
        if not isinstance(size, geometry.Spiral):
            raise FloorplanError(f"spiral {name}: size must be a geometry.Spiral, got {size!r}")
        try:
            size.check()
            centre = _centre("centre", centre)
        except ValueError as error:
            raise FloorplanError(f"spiral {name}: {error}") from None
        found.append((name, size, centre))
    return found


def check_floorplan(placements, least_gap=LEAST_GAP, most_coupling=MOST_COUPLING):
    """Gap in um and coupling factor of every pair of placed spirals, as rows (name_a, name_b, gap_um, k).

    placements is a list of (name, geometry.Spiral, (x, y) winding centre in
    um). Raise FloorplanError on a garbled placement, on a gap under least_gap
    or on a coupling over most_coupling, naming the worst pair of each.
    """
    least_gap = _limit("least_gap", least_gap)
    most_coupling = _limit("most_coupling", most_coupling)
    found = _placements(placements)

    # measure every pair
    rows = []
    for index, (name_a, size_a, centre_a) in enumerate(found):
        for name_b, size_b, centre_b in found[index + 1:]:
            distance = gap(size_a, centre_a, size_b, centre_b)
            # Filaments that meet have no bounded mutual, and their gap is 0 anyway.
            try:
                factor = coupling(size_a, centre_a, size_b, centre_b)
            except ValueError:
                factor = math.inf
            rows.append((name_a, name_b, distance, factor))

    # judge the worst pair of each rule
    faults = []
    closest = min(rows, key=lambda row: row[2])
    if closest[2] < least_gap - GAP_TOLERANCE:
        faults.append(f"spirals {closest[0]} and {closest[1]} are {closest[2]:.4f} um apart, "
                      f"under the least gap of {least_gap:g} um")
    strongest = max(rows, key=lambda row: row[3])
    if strongest[3] > most_coupling:
        faults.append(f"spirals {strongest[0]} and {strongest[1]} couple with "
                      f"k = {strongest[3]:.6f}, over the most coupling of {most_coupling:g}")
    if faults:
        raise FloorplanError("; ".join(faults), rows)
    return rows


def coupling_table(rows):
    """One printable line a pair."""
    rows = list(rows)
    first = max((len(str(row[0])) for row in rows), default=0)
    second = max((len(str(row[1])) for row in rows), default=0)
    return [f"{name_a:<{first}}  {name_b:<{second}}  gap {distance:8.2f} um  k {factor:.5f}"
            for name_a, name_b, distance, factor in rows]
