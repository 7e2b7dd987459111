# Spiral coupling and floorplan tests

import math

import klayout.db as db
import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ellipe, ellipk

from beisize import spiral
from beisize.geometry import DBU, Spiral
from beisize.layout import coupling
from beisize.layout.coupling import FloorplanError
from beisize.layout.spiral import draw_spiral, winding

MU0 = 4e-7 * math.pi

# Ld and Lg of the optimised sizes, the largest pair
LD = Spiral(2, 10, 3, 227.25)
LG = Spiral(2, 7, 3, 181.78)

# a smaller spiral whose pairs couple under 0.02 at a 50 um gap
SMALL = Spiral(2, 10, 3, 100)

# single turns for the coaxial case
UPPER = Spiral(1, 10, 3, 200)
LOWER = Spiral(1, 10, 3, 150)
HEIGHT = 40.0


def beside(first, second, gap):
    """Centre distance along x that leaves the given gap between the flats."""
    return first.outer_diameter / 2 + second.outer_diameter / 2 + gap


def raised(lines, height):
    return [[(x, y, z + height) for x, y, z in line] for line in lines]


def area(line):
    points = np.array(line)[:, :2]
    following = np.roll(points, -1, axis=0)
    return 0.5 * abs(np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]))


def perimeter(line):
    points = np.array(line)
    return float(np.sum(np.linalg.norm(np.roll(points, -1, axis=0) - points, axis=1)))


def maxwell(first, second, height):
    """Mutual inductance in H of two coaxial circular filaments, lengths in um."""
    first, second, height = first * 1e-6, second * 1e-6, height * 1e-6
    parameter = 4 * first * second / ((first + second) ** 2 + height ** 2)
    modulus = math.sqrt(parameter)
    return MU0 * math.sqrt(first * second) * ((2 / modulus - modulus) * ellipk(parameter)
                                              - 2 / modulus * ellipe(parameter))


# centre lines

@pytest.mark.parametrize("size", [Spiral(3, 8, 3, 100), LD, Spiral(1, 13, 3, 231.12), Spiral(4, 4, 3, 54.47)],
                         ids=["three turns", "Ld", "Ls", "L2"])
def test_centre_lines_run_along_the_drawn_strips(size):
    lines = coupling.centre_lines(size, (0.0, 0.0))
    assert len(lines) == size.turns
    assert all(len(line) == 8 and all(z == 0.0 for _, _, z in line) for line in lines)

    # Put each vertex inside the drawn TopMetal2 with a square probe that
    # only fits at a bend when it sits in the middle of the strip.
    tm2, _, _, _ = winding(size)
    half = math.floor(size.width / (2 * math.sqrt(2)) / DBU) - 5
    for line in lines:
        for x, y, _ in line:
            point = db.Point(round(x / DBU), round(y / DBU))
            probe = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
            assert (probe - tm2).is_empty(), f"vertex ({x}, {y}) is not on the strip"

    # compare the length with the model's winding
    length = sum(perimeter(line) for line in lines)
    print(f"{size}: centre lines {length:.3f} um, model winding {size.winding_length:.3f} um")
    assert length == pytest.approx(size.winding_length, rel=2e-3)

    # shift with the centre
    moved = coupling.centre_lines(size, (120.0, -35.5))
    for line, other in zip(lines, moved):
        assert np.allclose(np.array(other) - np.array(line), [120.0, -35.5, 0.0], atol=1e-9)


# Neumann's formula

def test_neumann_sum_converges():
    upper = coupling.centre_lines(UPPER, (0.0, 0.0))
    lower = raised(coupling.centre_lines(LOWER, (0.0, 0.0)), HEIGHT)
    reference = coupling.mutual(upper, lower, order=64)
    errors = {}
    for order in (1, 2, 4, 8, 16, 32):
        value = coupling.mutual(upper, lower, order=order)
        errors[order] = abs(value / reference - 1)
        print(f"coaxial octagons {HEIGHT:g} um apart, order {order:2d}: M {value * 1e12:.9f} pH, "
              f"off order 64 by {errors[order]:.2e}")
    assert errors[1] > errors[2] > errors[4] > 1e-9
    assert errors[coupling.ORDER] < 1e-9
    assert errors[32] < 1e-12


def test_coplanar_squares_match_the_filament_closed_form():
    side, apart = 100.0, 60.0
    first = [[(0, 0, 0), (side, 0, 0), (side, side, 0), (0, side, 0)]]
    second = [[(side + apart, 0, 0), (2 * side + apart, 0, 0), (2 * side + apart, side, 0),
               (side + apart, side, 0)]]

    # Grover's parallel filaments with ends at a1, b1 and a2, b2 along their
    # axis and d apart, mu0/4pi (F(b2 - a1) - F(a2 - a1) - F(b2 - b1) + F(a2 - b1))
    # with F(u) = u asinh(u/d) - sqrt(u^2 + d^2). For collinear filaments the
    # u ln(2/d) parts cancel and F(u) = u ln|u| - |u|.
    def term(offset, distance):
        if distance == 0:
            return offset * math.log(abs(offset)) - abs(offset) if offset else 0.0
        return offset * math.asinh(offset / distance) - math.hypot(offset, distance)

    def parallel(first_ends, second_ends, distance):
        (a1, b1), (a2, b2) = first_ends, second_ends
        total = term(b2 - a1, distance) - term(a2 - a1, distance) - term(b2 - b1, distance) + term(a2 - b1, distance)
        return MU0 / (4 * math.pi) * total * 1e-6

    # The vertical sides run the same span, opposed in the near and the far
    # pair and alike in the two cross pairs. The bottom sides and the top sides
    # are collinear and alike, and each bottom is opposed to the other's top.
    span, offset = (0.0, side), (side + apart, 2 * side + apart)
    vertical = (-parallel(span, span, apart) - parallel(span, span, apart + 2 * side)
                + 2 * parallel(span, span, apart + side))
    horizontal = 2 * parallel(span, offset, 0.0) - 2 * parallel(span, offset, side)
    hand = vertical + horizontal
    value = coupling.mutual(first, second)
    print(f"coplanar squares {side:g} um, {apart:g} um apart: M {value * 1e12:.6f} pH, closed form "
          f"{hand * 1e12:.6f} pH ({vertical * 1e12:.6f} pH vertical, {horizontal * 1e12:.6f} pH horizontal)")
    assert value == pytest.approx(hand, rel=1e-9)

    # close the ring by repeating the first point, and take it both ways
    closed = [first[0] + [first[0][0]]]
    assert coupling.mutual(closed, second) == pytest.approx(value, rel=1e-12)
    assert coupling.mutual(second, first) == value


def test_coaxial_octagons_match_maxwell():
    # Each octagon stands for the circle of its own area. Far from the loops
    # the mutual depends on the areas alone, so that radius is exact in the
    # limit, while the radius of equal perimeter counts the corners as arc.
    upper = coupling.centre_lines(UPPER, (0.0, 0.0))
    lower = raised(coupling.centre_lines(LOWER, (0.0, 0.0)), HEIGHT)
    value = coupling.mutual(upper, lower)
    radii = [math.sqrt(area(line[0]) / math.pi) for line in (upper, lower)]
    hand = maxwell(*radii, HEIGHT)
    rims = [perimeter(line[0]) / (2 * math.pi) for line in (upper, lower)]
    rim_hand = maxwell(*rims, HEIGHT)
    print(f"coaxial octagons, apothems {-upper[0][0][1]:.3f} and {-lower[0][0][1]:.3f} um, {HEIGHT:g} um apart: "
          f"M {value * 1e12:.3f} pH")
    print(f"Maxwell at the radii of equal area {radii[0]:.3f} and {radii[1]:.3f} um: {hand * 1e12:.3f} pH, "
          f"off by {value / hand - 1:+.3%}")
    print(f"Maxwell at the radii of equal perimeter {rims[0]:.3f} and {rims[1]:.3f} um: {rim_hand * 1e12:.3f} pH, "
          f"off by {value / rim_hand - 1:+.3%}")
    assert value == pytest.approx(hand, rel=0.10)
    assert coupling.mutual(lower, upper) == value


def test_far_octagons_couple_weakly_and_fall_with_distance():
    factors = []
    for apart in (200.0, 400.0, 800.0, 1600.0, 3200.0):
        centre = beside(SMALL, SMALL, apart)
        forward = coupling.coupling(SMALL, (0.0, 0.0), SMALL, (centre, 0.0))
        backward = coupling.coupling(SMALL, (centre, 0.0), SMALL, (0.0, 0.0))

        # Coplanar dipoles, M = -mu0 A1 A2 / (4 pi d^3) summed over the turns
        areas = sum(area(line) for line in coupling.centre_lines(SMALL, (0.0, 0.0))) * 1e-12
        dipole = MU0 * areas ** 2 / (4 * math.pi * (centre * 1e-6) ** 3) / spiral.inductance(SMALL)
        print(f"two {SMALL.outer_diameter:g} um octagons with a {apart:g} um gap: k {forward:.6f}, "
              f"swapped {backward:.6f}, dipole {dipole:.6f}")
        assert backward == forward
        factors.append((forward, dipole))
    assert all(later[0] < earlier[0] for earlier, later in zip(factors, factors[1:]))
    assert factors[0][0] < 0.01
    assert factors[-1][0] == pytest.approx(factors[-1][1], rel=0.02)


def test_mutual_refuses_garbled_filaments():
    ring = coupling.centre_lines(SMALL, (0.0, 0.0))
    other = coupling.centre_lines(SMALL, (500.0, 0.0))
    for bad in ([], None, [[(0, 0, 0), (1, 0, 0)]], [[(0, 0), (1, 0), (1, 1)]],
                [[(0, 0, 0), (1, 0, 0), (1, math.nan, 0)]], [["a", "b", "c"]]):
        with pytest.raises(ValueError, match="first|second"):
            coupling.mutual(bad, other)
        with pytest.raises(ValueError, match="first|second"):
            coupling.mutual(ring, bad)
    with pytest.raises(ValueError, match="meet"):
        coupling.mutual(ring, ring)
    for order in (0, -1, 2.5, True, None):
        with pytest.raises(ValueError, match="order"):
            coupling.mutual(ring, other, order=order)
    print("garbled and meeting filaments are refused")


# winding sense and signed mutual

def test_winding_sense_of_the_leads():
    centre = (120.0, -35.5)

    def turned(point, quarters):
        dx, dy = point[0] - centre[0], point[1] - centre[1]
        for _ in range(quarters):
            dx, dy = -dy, dx
        return centre[0] + dx, centre[1] + dy

    # leads below the centre, LA left of LB as drawn, then mirrored
    la, lb = (113.0, -187.0), (127.0, -187.0)
    for quarters in range(4):
        drawn = coupling.winding_sense(centre, turned(la, quarters), turned(lb, quarters))
        mirrored = coupling.winding_sense(centre, turned(lb, quarters), turned(la, quarters))
        print(f"leads turned by {90 * quarters:3d} degrees: sense {drawn:+d}, mirrored {mirrored:+d}")
        assert (drawn, mirrored) == (-1, 1)

    # take the ports from the generator
    layout = db.Layout()
    layout.dbu = DBU
    _, record = draw_spiral(layout, "Ld", LD)
    ports = [(box.center().x * DBU, box.center().y * DBU) for box in (record.port_la, record.port_lb)]
    print(f"drawn Ld ports LA {ports[0]} and LB {ports[1]} um")
    assert coupling.winding_sense((0.0, 0.0), *ports) == -1


def test_winding_sense_refuses_ports_in_line_and_garbled_points():
    for la, lb in (((0.0, -100.0), (0.0, -120.0)), ((-10.0, 0.0), (10.0, 0.0)), ((0.0, 0.0), (10.0, -100.0))):
        with pytest.raises(ValueError, match="in line with the centre"):
            coupling.winding_sense((0.0, 0.0), la, lb)
    points = [(0.0, 0.0), (-7.0, -100.0), (7.0, -100.0)]
    for index, name in enumerate(("centre", "port_la", "port_lb")):
        for bad in ("0, 0", (1.0, 2.0, 3.0), (math.nan, 0.0)):
            garbled = points[:index] + [bad] + points[index + 1:]
            with pytest.raises(ValueError, match=f"{name} must be"):
                coupling.winding_sense(*garbled)
    print("ports in line with the centre and garbled points are refused")


def test_side_by_side_copies_couple_negatively():
    apart = 300.0
    copied = coupling.spiral_mutual(LD, (0.0, 0.0), -1, LD, (apart, 0.0), -1)
    mirrored = coupling.spiral_mutual(LD, (0.0, 0.0), -1, LD, (apart, 0.0), 1)
    print(f"two Ld {apart:g} um apart: copied M {copied * 1e12:.6f} pH, mirrored {mirrored * 1e12:.6f} pH")
    assert copied < 0
    assert mirrored == -copied


def test_spiral_mutual_is_symmetric_and_sized_by_the_centre_lines():
    for sense_a, sense_b in ((-1, -1), (-1, 1), (1, -1)):
        forward = coupling.spiral_mutual(LD, (0.0, 0.0), sense_a, LG, (300.0, 40.0), sense_b)
        backward = coupling.spiral_mutual(LG, (300.0, 40.0), sense_b, LD, (0.0, 0.0), sense_a)
        print(f"Ld {sense_a:+d} and Lg {sense_b:+d}: M {forward * 1e12:.6f} pH, swapped {backward * 1e12:.6f} pH")
        assert backward == forward

    # magnitude of the side-by-side copies
    signed = coupling.spiral_mutual(LD, (0.0, 0.0), -1, LD, (300.0, 0.0), -1)
    lines = coupling.mutual(coupling.centre_lines(LD, (0.0, 0.0)), coupling.centre_lines(LD, (300.0, 0.0)))
    assert abs(signed) == abs(lines)


def test_coaxial_spirals_couple_positively():
    # nest the smaller turn inside the larger in one plane
    nested = coupling.spiral_mutual(UPPER, (50.0, 20.0), -1, LOWER, (50.0, 20.0), -1)
    assert coupling.spiral_mutual(UPPER, (50.0, 20.0), 1, LOWER, (50.0, 20.0), 1) == nested

    # Each single turn stands for the circle of the octagon's mean radius, the
    # mean of its apothem and its vertex radius.
    radii = []
    for size in (UPPER, LOWER):
        points = np.array(coupling.centre_lines(size, (0.0, 0.0))[0])[:, :2]
        radii.append((-points[0][1] + np.mean(np.linalg.norm(points, axis=1))) / 2)
    hand = maxwell(*radii, 0.0)
    print(f"nested coplanar turns: M {nested * 1e12:.3f} pH, Maxwell at the mean radii {radii[0]:.3f} and "
          f"{radii[1]:.3f} um {hand * 1e12:.3f} pH, off by {nested / hand - 1:+.3%}")
    assert nested > 0
    assert nested == pytest.approx(hand, rel=0.05)

    # stack two Ld as drawn, senses alike
    sense = -1
    lines = coupling.centre_lines(LD, (0.0, 0.0))
    stacked = sense * sense * coupling.mutual(lines, raised(lines, HEIGHT))
    print(f"two Ld stacked {HEIGHT:g} um apart: M {stacked * 1e12:.3f} pH")
    assert stacked > 0


def test_spiral_mutual_refuses_a_bad_sense():
    for bad in (0, 2, True, "1"):
        with pytest.raises(ValueError, match="sense_a must be"):
            coupling.spiral_mutual(SMALL, (0.0, 0.0), bad, SMALL, (500.0, 0.0), -1)
        with pytest.raises(ValueError, match="sense_b must be"):
            coupling.spiral_mutual(SMALL, (0.0, 0.0), -1, SMALL, (500.0, 0.0), bad)
    print("senses 0, 2, True and '1' are refused")


# gap

def test_gap_between_flats_and_diagonals():
    across = beside(LD, LG, 73.25)
    assert coupling.gap(LD, (0.0, 0.0), LG, (across, 0.0)) == pytest.approx(73.25, abs=1e-9)
    assert coupling.gap(LG, (0.0, across), LD, (0.0, 0.0)) == pytest.approx(73.25, abs=1e-9)

    # Diagonal edges face each other at 45 degrees, x + y = c for each.
    offset = 250.0
    edges = sum(LD.intercepts(0)[0] if size is LD else LG.intercepts(0)[0] for size in (LD, LG)) * DBU
    expected = (2 * offset - edges) / math.sqrt(2)
    forward = coupling.gap(LD, (0.0, 0.0), LG, (offset, offset))
    backward = coupling.gap(LG, (offset, offset), LD, (0.0, 0.0))
    print(f"diagonal gap at an offset of {offset:g} um both ways: {forward:.6f} um, "
          f"{backward:.6f} um, expected {expected:.6f} um")
    assert forward == pytest.approx(expected, abs=1e-9)
    assert backward == forward

    # overlapping and nested outlines
    assert coupling.gap(LD, (0.0, 0.0), LG, (100.0, 30.0)) == 0.0
    assert coupling.gap(LD, (0.0, 0.0), SMALL, (5.0, 0.0)) == 0.0
    assert coupling.gap(LD, (0.0, 0.0), LG, (beside(LD, LG, 0.0), 0.0)) == 0.0


# floorplan limits

def test_gap_limit():
    pair = lambda apart: [("La", SMALL, (0.0, 0.0)), ("Lb", SMALL, (beside(SMALL, SMALL, apart), 0.0))]
    for apart in (50.01, 50.0):
        rows = coupling.check_floorplan(pair(apart))
        print(f"gap {rows[0][2]:.3f} um, k {rows[0][3]:.5f}: passes")
        assert rows[0][:2] == ("La", "Lb") and rows[0][3] < coupling.MOST_COUPLING
    with pytest.raises(FloorplanError, match=r"La and Lb are 49\.9900 um apart, under the least gap of 50 um") as error:
        coupling.check_floorplan(pair(49.99))
    print(f"gap 49.99 um: {error.value}")
    assert "couple" not in str(error.value)
    assert len(error.value.rows) == 1


def test_coupling_limit():
    # bisect the gap at which Ld and Lg couple at the limit
    def excess(apart):
        return coupling.coupling(LD, (0.0, 0.0), LG, (beside(LD, LG, apart), 0.0)) - coupling.MOST_COUPLING

    limit_gap = brentq(excess, 50.0, 200.0, xtol=1e-6)
    pair = lambda apart: [("Ld", LD, (0.0, 0.0)), ("Lg", LG, (beside(LD, LG, apart), 0.0))]
    rows = coupling.check_floorplan(pair(limit_gap + 0.01))
    print(f"Ld and Lg reach k = 0.02 at a {limit_gap:.4f} um gap, "
          f"{limit_gap + 0.01:.4f} um gives k {rows[0][3]:.7f}: passes")
    assert rows[0][3] < coupling.MOST_COUPLING
    message = r"Ld and Lg couple with k = 0\.02000\d, over the most coupling of 0\.02"
    with pytest.raises(FloorplanError, match=message) as error:
        coupling.check_floorplan(pair(limit_gap - 0.01))
    print(f"{limit_gap - 0.01:.4f} um gives k {error.value.rows[0][3]:.7f}: {error.value}")
    assert error.value.rows[0][3] > coupling.MOST_COUPLING
    assert "apart" not in str(error.value)
    assert 50.0 < limit_gap < 100.0


def test_worst_gap_is_named_in_both_orders():
    placements = [("La", SMALL, (0.0, 0.0)),
                  ("Lb", SMALL, (beside(SMALL, SMALL, 45.0), 0.0)),
                  ("Lc", SMALL, (-beside(SMALL, SMALL, 48.0), 0.0))]
    for order in (placements, placements[::-1]):
        with pytest.raises(FloorplanError, match=r"(La and Lb|Lb and La) are 45\.0000 um apart") as error:
            coupling.check_floorplan(order)
        print(f"order {[name for name, _, _ in order]}: {error.value}")
        assert len(error.value.rows) == 3


def test_worst_coupling_is_named_in_both_orders():
    placements = [("Ld", LD, (0.0, 0.0)),
                  ("Ld2", LD, (beside(LD, LD, 52.0), 0.0)),
                  ("Lg", LG, (-beside(LD, LG, 52.0), 0.0))]
    strongest = coupling.coupling(LD, (0.0, 0.0), LD, (beside(LD, LD, 52.0), 0.0))
    weaker = coupling.coupling(LD, (0.0, 0.0), LG, (-beside(LD, LG, 52.0), 0.0))
    print(f"k of Ld and Ld2 {strongest:.5f}, of Ld and Lg {weaker:.5f}")
    assert strongest > weaker > coupling.MOST_COUPLING
    for order in (placements, placements[::-1]):
        with pytest.raises(FloorplanError, match=rf"(Ld and Ld2|Ld2 and Ld) couple with k = {strongest:.6f}") as error:
            coupling.check_floorplan(order)
        print(f"order {[name for name, _, _ in order]}: {error.value}")
        assert "apart" not in str(error.value)


def test_passing_floorplan_and_table_in_both_orders():
    placements = [("Ld", LD, (0.0, 0.0)),
                  ("Lg", LG, (beside(LD, LG, 120.0), 0.0)),
                  ("L2", Spiral(4, 4, 3, 54.47), (0.0, beside(LD, Spiral(4, 4, 3, 54.47), 90.0)))]
    tables = []
    for order in (placements, placements[::-1]):
        rows = coupling.check_floorplan(order)
        lines = coupling.coupling_table(rows)
        print("\n".join(lines))
        assert len(rows) == len(lines) == 3
        for (name_a, name_b, apart, factor), line in zip(rows, lines):
            assert name_a in line and name_b in line and f"{apart:.2f}" in line and f"{factor:.5f}" in line
            assert apart >= coupling.LEAST_GAP and factor <= coupling.MOST_COUPLING
        tables.append({frozenset(row[:2]): row[2:] for row in rows})
    assert tables[0] == tables[1]


def test_both_faults_are_reported():
    placements = [("Ld", LD, (0.0, 0.0)), ("Lg", LG, (beside(LD, LG, 30.0), 0.0))]
    with pytest.raises(FloorplanError, match="apart.*couple") as error:
        coupling.check_floorplan(placements)
    print(error.value)

    # filaments that meet give an unbounded k, reported with the gap
    with pytest.raises(FloorplanError, match=r"0\.0000 um apart.*k = inf") as error:
        coupling.check_floorplan([("La", SMALL, (0.0, 0.0)), ("Lb", SMALL, (0.0, 0.0))])
    print(error.value)


# garbled placements

GOOD = ("Lg", LG, (0.0, 0.0))
OTHER = ("Ld", LD, (800.0, 0.0))


@pytest.mark.parametrize("placement, message", [
    (("Ld", LD), "must be \\(name, size, centre\\)"),
    (("Ld", LD, None), "Ld: centre must be"),
    (("Ld", LD, (800.0,)), "Ld: centre must be"),
    (("Ld", LD, (800.0, math.nan)), "Ld: centre must be"),
    (("Ld", LD, (800.0, math.inf)), "Ld: centre must be"),
    (("Ld", LD, ("800", 0.0)), "Ld: centre must be"),
    (("Ld", LD, (True, 0.0)), "Ld: centre must be"),
    (("Ld", Spiral(6, 10, 3, 227.25), (800.0, 0.0)), "Ld: turns = 6"),
    (("Ld", Spiral(2, 10.003, 3, 227.25), (800.0, 0.0)), "Ld: width 10.003 um"),
    (("Ld", Spiral(2, 10, 3, math.nan), (800.0, 0.0)), "Ld: spiral values must be finite"),
    (("Ld", {"turns": 2}, (800.0, 0.0)), "Ld: size must be a geometry.Spiral"),
    (("Ld", None, (800.0, 0.0)), "Ld: size must be a geometry.Spiral"),
    (("", LD, (800.0, 0.0)), "placement 2 has no name"),
    ((None, LD, (800.0, 0.0)), "placement 2 has no name"),
    (("Lg", LD, (800.0, 0.0)), "spiral Lg is placed twice"),
    (None, "placement 2 must be"),
], ids=["no centre", "centre None", "one coordinate", "nan", "inf", "text", "bool", "six turns",
        "width off grid", "nan diameter", "dict size", "no size", "empty name", "no name", "name twice",
        "no placement"])
def test_garbled_placement_fails(placement, message):
    with pytest.raises(FloorplanError, match=message) as error:
        coupling.check_floorplan([GOOD, placement])
    print(f"refused: {error.value}")
    assert isinstance(error.value, ValueError)


def test_too_few_placements_and_bad_limits_fail():
    for placements in ([], [GOOD], None, 5):
        with pytest.raises(FloorplanError, match="no pair|must be a list"):
            coupling.check_floorplan(placements)
    for limit in (0, -50.0, math.nan, math.inf, None, "50", True):
        with pytest.raises(FloorplanError, match="least_gap must be"):
            coupling.check_floorplan([GOOD, OTHER], least_gap=limit)
        with pytest.raises(FloorplanError, match="most_coupling must be"):
            coupling.check_floorplan([GOOD, OTHER], most_coupling=limit)
    print("empty floorplans and garbled limits are refused")
