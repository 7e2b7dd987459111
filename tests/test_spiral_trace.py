# Spiral trace check
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import benchrun
from beisize import spiral as model
from beisize.checks import spirals
from beisize.layout import layers, spiral, trap
from beisize.layout.layers import LAYERS, to_dbu

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "spiral_trace"
DESIGN = ROOT / "design" / "trap_sizes.toml"
SIZES = CASES / "trace_sizes_trap.toml"
TURNS = CASES / "trace_turns.toml"
PATCH = ROOT / "tests" / "faults" / "spiral_one_turn_short.patch"

# instance offset of the drawn spirals in their top cell, dbu
OFFSET = (12345, -6785)


def fresh(name):
    return benchrun.fresh(BUILD / name)


def build_trap(sizes, name):
    folder = fresh(name)
    print(f"trace: building the trap from {sizes.name} in {folder}")
    trap.main(["--sizes", str(sizes), "--out", str(folder)])
    return folder / "trap.gds", folder / "trap.spirals.json"


def draw(name, size, folder, offset=(0, 0), edit=None):
    """A top cell holding one spiral, with its record, after edit(layout, cell, record) on the spiral cell."""
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = layout.create_cell("top")
    cell, record = spiral.draw_spiral(layout, f"spiral_{name}", size)
    if edit:
        edit(layout, cell, record)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(*offset))))
    entry = trap.spiral_entry(name, record, {"la": "a", "lb": "b"})
    entry["marker"] = [value + shift * layers.DBU for value, shift in zip(entry["marker"], offset * 2)]
    gds, path = folder / "top.gds", folder / "top.spirals.json"
    layout.write(str(gds))
    path.write_text(json.dumps({"cell": "top", "unit": "um", "spirals": [entry]}, indent=2) + "\n")
    return gds, path


@pytest.fixture(scope="module")
def good():
    gds, record = build_trap(SIZES, "good")
    entry = json.loads(record.read_text())["spirals"][0]
    return gds, record, entry


def edited_copy(source, record, name, edit):
    """A copy of the trap after edit(layout, cell) on its spiral cell, next to a copy of its record."""
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell("spiral_L1"))
    folder = fresh(name)
    layout.write(str(folder / "trap.gds"))
    shutil.copy(record, folder / "trap.spirals.json")
    return folder / "trap.gds"


def insert(layout, cell, layer_name, box_um):
    cell.shapes(layout.layer(*LAYERS[layer_name])).insert(db.DBox(*box_um))


def shapes_of(layout, cell, layer_name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer_name]))).merged()


def expect_failure(gds, record, words, sizes=SIZES):
    with pytest.raises(spirals.SpiralCheckError) as failure:
        spirals.check(gds, sizes, record)
    print(f"trace: failed as expected: {failure.value}")
    for word in words:
        assert word in str(failure.value)
    return str(failure.value)


# good spirals

@pytest.mark.parametrize("name", ["L1", "L2", "L3", "L4"])
def test_good_spiral_passes_and_measures_its_sizes(name):
    size = spirals.read_sizes(TURNS, name)
    print(f"trace: {name}, {size.turns} turn(s) of {size.width:g} um at {size.spacing:g} um, "
          f"din {size.inner_diameter:g} um, margin {size.margin:g} um")
    gds, record = draw(name, size, fresh(f"good_{name}"), OFFSET)
    results = spirals.check(gds, TURNS, record)
    assert [result.name for result in results] == [name]
    trace = results[0].trace
    print(f"trace: measured {trace}")
    assert trace.turns == size.turns
    assert trace.bridges == size.turns - 1
    for key in ("width", "spacing", "inner_diameter", "margin", "outer_diameter"):
        assert abs(getattr(trace, key) - getattr(size, key)) <= 0.01, key
    assert results[0].sized_inductance == model.inductance(size)
    assert abs(results[0].traced_inductance / results[0].sized_inductance - 1) < 1e-6


@pytest.mark.parametrize("sizes", [SIZES, DESIGN], ids=["case", "design"])
def test_good_trap_passes(good, sizes):
    if sizes == SIZES:
        gds, record, _ = good
    else:
        gds, record = build_trap(sizes, "design")
    print(f"trace: the trap built from {sizes.name}")
    results = spirals.check(gds, sizes, record)
    assert [result.name for result in results] == ["L1"]
    trace, size = results[0].trace, spirals.read_sizes(sizes, "L1")
    assert (trace.turns, trace.width, trace.spacing, trace.inner_diameter, trace.margin) == (
        size.turns, size.width, size.spacing, size.inner_diameter, size.margin)
    assert (results[0].la, results[0].lb) == ("t", "x")
    assert abs(results[0].traced_inductance / results[0].sized_inductance - 1) < 1e-6


def test_command_line_reports_pass_and_fail(good, tmp_path):
    gds, record, _ = good
    print("trace: the command line on the good trap and on a missing GDS")
    assert spirals.main(["--gds", str(gds), "--sizes", str(SIZES), "--record", str(record)]) == 0
    assert spirals.main(["--gds", str(tmp_path / "none.gds"), "--sizes", str(SIZES), "--record", str(record)]) == 1


# drawing faults

@pytest.mark.parametrize("landing, cuts, words", [(0, "all", ["open, TopMetal1 bridge", "at 1 place(s)"]),
                                                  (1, "all", ["open, TopMetal1 bridge", "at 1 place(s)"]),
                                                  (0, "one", ["open, the bridge landing", "TopVia2 cuts"])])
def test_open_via_fails(good, landing, cuts, words):
    gds, record, entry = good
    print(f"trace: {cuts} TopVia2 cut(s) of landing {landing} removed")

    # Deliberate fault: a bridge landing loses its TopVia2 array, or one cut of it.
    def edit(layout, cell):
        box = db.DBox(*entry["bridges"][0]["landings"][landing]).to_itype(layout.dbu)
        shapes = cell.shapes(layout.layer(*LAYERS["TopVia2.drawing"]))
        doomed = [shape for shape in shapes.each() if box.contains(shape.bbox().center())]
        for shape in doomed[:1] if cuts == "one" else doomed:
            shapes.erase(shape)
    bad = edited_copy(gds, record, f"open_via_{landing}_{cuts}", edit)
    expect_failure(bad, record, words)


def test_topmetal1_bridge_between_turns_fails(good):
    gds, record, entry = good
    print("trace: an extra TopMetal1 strip with vias joins the two right halves")

    # Deliberate fault: TopMetal1 under the right flats, with a TopVia2 array onto each turn.
    outer, width, spacing = entry["outer_diameter"] / 2, entry["width"], entry["spacing"]

    def edit(layout, cell):
        insert(layout, cell, "TopMetal1.drawing", (outer - 2 * width - spacing, 20, outer, 20 + width))
        via = layout.layer(*LAYERS["TopVia2.drawing"])
        for left in (outer - 2 * width - spacing, outer - width):
            for cut in layers.topvia2(db.DBox(left, 20, left + width, 20 + width).to_itype(layout.dbu)):
                cell.shapes(via).insert(cut)
    bad = edited_copy(gds, record, "tm1_bridge", edit)
    expect_failure(bad, record, ["TopMetal1 joins turns"])


def test_topmetal2_patch_between_left_halves_fails(good):
    gds, record, entry = good
    print("trace: TopMetal2 across the gap between the outer and inner left halves")

    # Deliberate fault: a patch that keeps two pieces, the least width and gap and the box.
    left, width, spacing = -entry["outer_diameter"] / 2, entry["width"], entry["spacing"]

    def edit(layout, cell):
        insert(layout, cell, "TopMetal2.drawing", (left + width - 1, 20, left + width + spacing + 1, 30))
    bad = edited_copy(gds, record, "tm2_patch", edit)
    layout = db.Layout()
    layout.read(str(bad))
    tm2 = shapes_of(layout, layout.top_cells()[0], "TopMetal2.drawing") & shapes_of(
        layout, layout.top_cells()[0], "IND.drawing")
    assert tm2.count() == 2
    expect_failure(bad, record, ["short, the TopMetal2 piece", "encloses 1 hole"])


def test_one_turn_ring_closed_across_its_opening_fails():
    size = spirals.read_sizes(TURNS, "L1")
    print("trace: the one-turn ring closed by TopMetal2 across its opening, LA shorted to LB")

    # Deliberate fault: the opening between the leads filled on the ring's own flat only.
    def edit(layout, cell, record):
        bottom = -size.outer_diameter / 2
        insert(layout, cell, "TopMetal2.drawing", (-size.spacing / 2, bottom, size.spacing / 2, bottom + size.width))
    gds, record = draw("L1", size, fresh("ring_closed"), edit=edit)

    print("trace: the leads stay the spacing apart and the ring one piece")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    tm2 = shapes_of(layout, top, "TopMetal2.drawing") & shapes_of(layout, top, "IND.drawing")
    level = to_dbu(-size.outer_diameter / 2 - size.margin / 2)
    leads = sorted((tm2 & db.Region(db.Box(-to_dbu(size.outer_diameter), level - 1,
                                            to_dbu(size.outer_diameter), level + 1))).each(),
                   key=lambda polygon: polygon.bbox().left)
    assert tm2.count() == 1
    assert len(leads) == 2 and leads[1].bbox().left - leads[0].bbox().right == to_dbu(size.spacing)
    expect_failure(gds, record, ["short, the TopMetal2 piece", "encloses 1 hole"], sizes=TURNS)


def test_one_turn_fewer_than_the_record_fails(good):
    _, record, _ = good
    print("trace: L1 drawn with one turn where the record and sizes say two")
    # Deliberate fault: the trap drawn from sizes one turn short, checked against the good record.
    gds, _ = build_trap(CASES / "trace_sizes_one_turn.toml", "one_turn")
    expect_failure(gds, record, ["turns 1 against 2", "% from the sized"])


@pytest.mark.parametrize("layer_name", ["TopMetal2.drawing", "TopMetal1.drawing"])
def test_metal_across_the_marker_edge_fails(good, layer_name):
    gds, record, entry = good
    print(f"trace: {layer_name} across the left marker edge")

    # Deliberate fault: a strip reaches in over the left marker edge, clear of the winding.
    left = entry["marker"][0]
    bad = edited_copy(gds, record, f"across_edge_{layer_name.split('.')[0]}",
                      lambda layout, cell: insert(layout, cell, layer_name, (left - 5, -4, left + 4, 4)))
    expect_failure(bad, record, ["crosses the marker edge away from LA and LB"])


def test_inner_diameter_drawn_low_fails(good):
    _, record, entry = good
    print("trace: L1 drawn with din 133.63 um against the record's 140.37 um (4.8 % low)")
    # Deliberate fault: inside the deck's 5 % tolerance on d.
    gds, _ = build_trap(CASES / "trace_sizes_din_low.toml", "din_low")
    assert 0.95 < 133.63 / entry["inner_diameter"] < 0.953
    expect_failure(gds, record, ["inner_diameter 133.63 against 140.37", "% from the sized"])


@pytest.mark.parametrize("landing, words", [(None, ["short, TopVia2 joins", "at 3 places"]),
                                            (0, ["short, TopVia2 joins", "away from its ends"])])
def test_via_under_the_jog_fails(good, landing, words):
    gds, record, entry = good
    print(f"trace: TopVia2 where the bridge passes under the jog, landing {landing} left open")

    # Deliberate fault: vias join the bridge to the jog above it, and may leave a landing without.
    def edit(layout, cell):
        tm1 = shapes_of(layout, cell, "TopMetal1.drawing")
        tm2 = shapes_of(layout, cell, "TopMetal2.drawing")
        vias = shapes_of(layout, cell, "TopVia2.drawing")
        jog = [polygon for polygon in (tm1 & tm2).each() if vias.interacting(db.Region(polygon)).is_empty()]
        assert len(jog) == 1
        shapes = cell.shapes(layout.layer(*LAYERS["TopVia2.drawing"]))
        if landing is not None:
            box = db.DBox(*entry["bridges"][0]["landings"][landing]).to_itype(layout.dbu)
            for shape in [shape for shape in shapes.each() if box.contains(shape.bbox().center())]:
                shapes.erase(shape)
        size, space = to_dbu(layers.rule("TV2_a")), to_dbu(layers.rule("TV2_b"))
        enclosure = to_dbu(max(layers.rule("TV2_c"), layers.rule("TV2_d")))
        for cut in layers.via_fill(db.Region(jog[0]), size, space, enclosure):
            shapes.insert(cut)
    bad = edited_copy(gds, record, f"via_under_jog_{landing}", edit)
    expect_failure(bad, record, words)


@pytest.mark.parametrize("layer_name, words", [("TopMetal2.drawing", ["not on the path from LA to LB"]),
                                               ("TopVia1.drawing", ["TopVia1", "joins the winding"])])
def test_stray_metal_inside_marker_fails(good, layer_name, words):
    gds, record, entry = good
    print(f"trace: loose {layer_name} inside the marker")

    # Deliberate fault: a TopMetal2 square in the hole of the winding, or a
    # TopVia1 cut under a bridge landing.
    def edit(layout, cell):
        if layer_name == "TopMetal2.drawing":
            insert(layout, cell, layer_name, (-5, -5, 5, 5))
        else:
            left, bottom, _, _ = entry["bridges"][0]["landings"][0]
            insert(layout, cell, layer_name, (left + 1, bottom + 1, left + 1.9, bottom + 1.9))
    bad = edited_copy(gds, record, f"stray_{layer_name.split('.')[0]}", edit)
    expect_failure(bad, record, words)


@pytest.mark.parametrize("height", [10, 16])
def test_stub_on_the_winding_fails(good, height):
    gds, record, entry = good
    print(f"trace: TopMetal2 stub {height} um high on the inner edge of the inner turn, clear of the rays")
    # Deliberate fault: a block in the hole of the winding that touches its left flat.
    inner = entry["inner_diameter"] / 2
    bad = edited_copy(gds, record, f"stub_{height}", lambda layout, cell: insert(
        layout, cell, "TopMetal2.drawing", (-inner - 1, 10, -inner + 15, 10 + height)))
    expect_failure(bad, record, ["wider than the 10 um strip"])


@pytest.mark.parametrize("length", [2, 20])
@pytest.mark.parametrize("change, words", [(0.015, ["wider than the 10 um strip"]), (0.005, None),
                                           (-0.005, ["narrower than the 10 um strip"])])
def test_strip_width_limits(good, length, change, words):
    gds, record, entry = good
    print(f"trace: the outer right flat drawn {change:+g} um off its width along {length} um")

    # Deliberate fault: a stretch of the outer right flat widened or narrowed on its outer edge.
    outer = entry["outer_diameter"] / 2

    def edit(layout, cell):
        layer = layout.layer(*LAYERS["TopMetal2.drawing"])
        low, high = sorted((outer, outer + change))
        edge = db.DBox(low, 10, high, 10 + length)
        region = db.Region(cell.shapes(layer))
        region = region + db.Region(edge.to_itype(layout.dbu)) if change > 0 else region - db.Region(
            edge.to_itype(layout.dbu))
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(region.merged())
    bad = edited_copy(gds, record, f"strip_{change:+g}_{length}", edit)
    if words is None:
        assert spirals.check(bad, SIZES, record)[0].trace.width == entry["width"]
    else:
        expect_failure(bad, record, words)


# agreement limits of the measured geometry

# The inside cases keep the traced mean width, spacing and margin on the model's
# grid, because check() sizes L from them and refuses a mean off that grid (see
# the listed miss below). Edges therefore move in opposite pairs where a mean
# would shift.

# half length of an altered stretch, dbu
STRETCH = 1000


def reshaped(gds, record, name, cut=(), add=()):
    """A copy of the trap with TopMetal2 shapes (dbu) cut from its spiral cell and then added."""
    def edit(layout, cell):
        layer = layout.layer(*LAYERS["TopMetal2.drawing"])
        region = db.Region(cell.shapes(layer))
        for shape in cut:
            region -= db.Region(shape)
        for shape in add:
            region.insert(shape)
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(region.merged())
    return edited_copy(gds, record, name, edit)


def expect_outcome(gds, record, fails, words):
    if fails:
        return expect_failure(gds, record, words)
    results = spirals.check(gds, SIZES, record)
    print(f"trace: passed as expected, measured {results[0].trace}")
    assert [result.name for result in results] == ["L1"]


def trap_size():
    return spirals.read_sizes(SIZES, "L1")


def across(side, low, high, middle=0):
    """Stretch of a left (side -1) or right (+1) flat between |x| = low and high, dbu."""
    left, right = sorted((side * low, side * high))
    return db.Box(left, middle - STRETCH, right, middle + STRETCH)


def diagonal_band(low, high, half=2 * STRETCH):
    """Stretch of the first quadrant's diagonal between x + y = low and high (of one parity), dbu."""
    # Make low + half even, which puts every corner on the 1 nm grid.
    half += (low + half) % 2
    corners = ((low, -half), (high, -half), (high, half), (low, half))
    return db.Polygon([db.Point((total + difference) // 2, (total - difference) // 2)
                       for total, difference in corners])


@pytest.mark.parametrize("change, fails", [(0.003, False), (0.007, True)])
def test_width_spread_limit(good, change, fails):
    gds, record, _ = good
    size, step = trap_size(), to_dbu(change)
    print(f"trace: on the horizontal ray the outer right flat {change:g} um wider and the outer left "
          f"flat {change:g} um narrower, a width spread of {2 * change:g} um")

    # Deliberate fault: one width grows and one shrinks, so the mean stays.
    # The notch is 4 nm long, which the strip test lets through.
    edge = size.outer_top(0)
    bad = reshaped(gds, record, f"width_spread_{change:g}", cut=[db.Box(-edge, -2, -edge + step, 2)],
                   add=[across(1, edge, edge + step)])
    expect_outcome(bad, record, fails, ["strip widths on the flats and leads run from"])


@pytest.mark.parametrize("change, fails", [(0.003, False), (0.007, True)])
def test_spacing_spread_limit(good, change, fails):
    gds, record, _ = good
    size, step = trap_size(), to_dbu(change)
    print(f"trace: on the horizontal ray both outer side flats moved {change:g} um right, "
          f"a spacing spread of {2 * change:g} um")

    # Deliberate fault: the outer turn keeps its width, one gap opens and the other closes.
    edge, width = size.outer_top(0), to_dbu(size.width)
    cut = [across(side, edge - width, edge) for side in (1, -1)]
    bad = reshaped(gds, record, f"spacing_spread_{change:g}", cut=cut,
                   add=[box.moved(db.Vector(step, 0)) for box in cut])
    expect_outcome(bad, record, fails, ["spacings on the flats and between the leads run from"])


# The generator rounds each diagonal up to the grid along x, so the 45 degree
# ray finds the diagonal 0.0056 um wider and about 0.001 um further apart than the
# flats before any change. The width pair therefore takes smaller steps to land
# either side of the limit.
@pytest.mark.parametrize("name, change, fails", [("spacing", 0.005, False), ("spacing", 0.015, True),
                                                 ("width", 0.003, False), ("width", 0.007, True)])
def test_diagonal_against_flats_limit(good, name, change, fails):
    gds, record, _ = good
    outer, inner = trap_size().intercepts(0)
    step = 2 * round(to_dbu(change) / math.sqrt(2))
    print(f"trace: the outer 45 degree diagonal {step / math.sqrt(2) * layers.DBU:.4f} um off in {name}")

    # Deliberate fault: the outer diagonal moves in across the gap, or widens outwards.
    if name == "spacing":
        cut, add = [diagonal_band(outer - step, outer)], [diagonal_band(inner - step, inner)]
    else:
        cut, add = [], [diagonal_band(outer, outer + step)]
    bad = reshaped(gds, record, f"diagonal_{name}_{change:g}", cut=cut, add=add)
    expect_outcome(bad, record, fails, [f"the 45 degree diagonal has a {name} of"])


@pytest.mark.parametrize("change, fails", [(0.005, False), (0.015, True)])
def test_inner_diameter_across_y_limit(good, change, fails):
    gds, record, _ = good
    size, step = trap_size(), to_dbu(change)
    print(f"trace: the inner bottom flat moved {change:g} um down under the right vertical probe")

    # Deliberate fault: the inner turn keeps its width and dips into the gap below it.
    # The probes stand half a width in from the corners of the hole.
    width = to_dbu(size.width)
    probe, bottom = size.flat_half(1) - width // 2, -size.outer_top(1)
    cut = [db.Box(probe - STRETCH, bottom, probe + STRETCH, bottom + width)]
    bad = reshaped(gds, record, f"across_y_{change:g}", cut=cut, add=[cut[0].moved(db.Vector(0, -step))])
    expect_outcome(bad, record, fails, ["the winding is no regular octagon", "across y"])


# No single edge reaches this limit on its own. Moving one strip or gap on the
# horizontal rays by 0.015 um trips the width or spacing spread first, and
# moving the outer edges alone puts the outer diameter off by 1.2 times the move,
# which reaches 0.015 um only past the width spread limit. Both cases therefore
# open the gaps on the horizontal rays and close them by as much at the top
# probes, which puts the outer diameter off by twice the gap change and keeps the
# mean spacing. The outside case also widens the four strips on the horizontal
# rays, which adds 2.4 times the widening.
@pytest.mark.parametrize("gap, widen, fails", [(0.003, 0.0, False), (0.003, 0.004, True)])
def test_outer_diameter_limit(good, gap, widen, fails):
    gds, record, _ = good
    size = trap_size()
    opened, step = to_dbu(gap), to_dbu(widen)
    print(f"trace: gaps {gap:g} um off and strips {widen:g} um wider on the horizontal rays, "
          f"the outer diameter {2 * gap + 2.4 * widen:.4g} um off")

    # Deliberate fault: the outer turn moves out on the sides and down at the top probes.
    outer, inner, width = size.outer_top(0), size.outer_top(1), to_dbu(size.width)
    probe = size.flat_half(1) - width // 2
    cut, add = [], []
    for side in (1, -1):
        cut.append(across(side, inner - width, outer))
        add.append(across(side, inner - width, inner + step))
        add.append(across(side, outer - width + opened + step, outer + opened + 2 * step))
        top = db.Box(side * probe - STRETCH, outer - width, side * probe + STRETCH, outer)
        cut.append(top)
        add.append(top.moved(db.Vector(0, -opened)))
    bad = reshaped(gds, record, f"outer_diameter_{gap:g}_{widen:g}", cut=cut, add=add)
    expect_outcome(bad, record, fails, ["outer diameter", "does not follow from 2 rings"])


@pytest.mark.parametrize("change, fails", [(0.003, False), (0.007, True)])
def test_margin_spread_limit(good, change, fails):
    gds, record, _ = good
    step = to_dbu(change)
    print(f"trace: the marker moved {change:g} um right, a margin spread of {2 * change:g} um")

    # Deliberate fault: the right margin grows and the left one shrinks.
    def edit(layout, cell):
        marker = next(iter(cell.shapes(layout.layer(*LAYERS["IND.drawing"])).each()))
        marker.box = marker.box.moved(db.Vector(step, 0))
    bad = edited_copy(gds, record, f"margin_spread_{change:g}", edit)
    expect_outcome(bad, record, fails, ["the winding sits unevenly in the marker"])


@pytest.mark.parametrize("name", ["width", "spacing", "margin"])
def test_inside_agreement_off_the_model_grid_passes(good, name):
    gds, record, _ = good
    size = trap_size()
    edge, width = size.outer_top(0), to_dbu(size.width)
    print(f"trace: the traced mean {name} moved off the model's grid, inside every agreement")

    # Widen the outer right flat, move it out, or move the right marker edge out.
    # The flat grows by less than 0.005 um, because the mean of the ten traced
    # widths would otherwise round up and the strip test refuse the other strips.
    step = to_dbu(0.005)
    if name == "width":
        bad = reshaped(gds, record, "off_grid_width", add=[across(1, edge, edge + to_dbu(0.004))])
    elif name == "spacing":
        cut = across(1, edge - width, edge)
        bad = reshaped(gds, record, "off_grid_spacing", cut=[cut], add=[cut.moved(db.Vector(step, 0))])
    else:
        def edit(layout, cell):
            marker = next(iter(cell.shapes(layout.layer(*LAYERS["IND.drawing"])).each()))
            box = marker.box
            marker.box = db.Box(box.left, box.bottom, box.right + step, box.top)
        bad = edited_copy(gds, record, "off_grid_margin", edit)
    result = spirals.check(bad, SIZES, record)[0]
    traced = getattr(result.trace, name)
    print(f"trace: passed, traced {name} {traced:g} um, model takes {getattr(result.trace.spiral(), name):g} um")
    assert traced != getattr(result.trace.spiral(), name)


# planted fault

def run(command, folder):
    print(f"trace: {' '.join(str(part) for part in command)}")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run([str(part) for part in command], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("patched", [False, True])
def test_planted_fault_fails_only_its_broken_layout(tmp_path, patched):
    print(f"trace: a copy of beisize/ {'with' if patched else 'without'} {PATCH.name}")
    shutil.copytree(ROOT / "beisize", tmp_path / "beisize", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        applied = run(["git", "apply", PATCH], tmp_path)
        assert applied.returncode == 0, applied.stderr
        assert "replace(size, turns=size.turns - 1)" in (tmp_path / "beisize" / "layout" / "spiral.py").read_text()
    found = run([sys.executable, "-c", "import beisize; print(beisize.__file__)"], tmp_path)
    assert found.stdout.strip() == str(tmp_path / "beisize" / "__init__.py")

    built = run([sys.executable, "-m", "beisize.layout.trap", "--sizes", DESIGN, "--out", "out"], tmp_path)
    print(built.stdout + built.stderr)
    assert built.returncode == 0
    checked = run([sys.executable, "-m", "beisize.checks.spirals", "--gds", "out/trap.gds", "--sizes", DESIGN,
                   "--record", "out/trap.spirals.json"], tmp_path)
    print(checked.stdout + checked.stderr)
    if patched:
        assert checked.returncode == 1
        assert "turns 1 against 2" in checked.stderr
    else:
        assert checked.returncode == 0
        assert "spirals: PASS 1 spiral(s)" in checked.stdout


# inputs

@pytest.mark.parametrize("path, words", [
    (BUILD / "nowhere" / "trap.gds", ["GDS not found"]),
    (CASES / "trace_garbled_gds.txt", ["cannot read the GDS"]),
])
def test_missing_or_garbled_gds_fails(good, path, words):
    _, record, _ = good
    print(f"trace: GDS {path.name} in {path.parent.name}")
    expect_failure(path, record, words)


def test_missing_pins_fail(good):
    gds, record, _ = good
    print("trace: IND pins removed")

    # Deliberate fault: the marker keeps its metal but loses its LA and LB pins.
    def edit(layout, cell):
        cell.shapes(layout.layer(*LAYERS["IND.pin"])).clear()
    bad = edited_copy(gds, record, "no_pins", edit)
    expect_failure(bad, record, ["expected one LA pin on the marker edge, found 0"])


@pytest.mark.parametrize("case, words", [
    ("trace_garbled.spirals.json", ["not valid JSON"]),
    ("trace_no_nets.spirals.json", ["no la and lb nets"]),
    ("trace_missing.spirals.json", ["spiral record not found"]),
])
def test_bad_record_fails(good, case, words):
    gds, _, _ = good
    print(f"trace: record {case}")
    expect_failure(gds, CASES / case, words)


@pytest.mark.parametrize("case, words", [
    ("sizes_garbled.toml", ["not valid TOML"]),
    ("sizes_half_turn.toml", ["not a whole number"]),
    ("trace_sizes_no_margin.toml", ["margin_um is missing"]),
    ("trace_sizes_missing.toml", ["sizes file not found"]),
])
def test_bad_sizes_fail(good, case, words):
    gds, record, _ = good
    print(f"trace: sizes {case}")
    expect_failure(gds, record, words, sizes=CASES / case)


@pytest.mark.parametrize("order", ["nearest_first", "nearest_last"])
def test_marker_pairs_with_the_record_entry_it_overlaps_most(good, order):
    gds, record, entry = good
    print(f"trace: two record entries, {order}")
    shifted = dict(entry, instance="L2", marker=[value + 100.0 for value in entry["marker"]])
    entries = [entry, shifted] if order == "nearest_first" else [shifted, entry]
    path = fresh(f"pairing_{order}") / "trap.spirals.json"
    path.write_text(json.dumps({"spirals": entries}))
    problem = expect_failure(gds, path, ["L2 of", "has no IND marker"])
    assert "differs from the record" not in problem


@pytest.mark.parametrize("ratio, fails", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_inductance_limit(ratio, fails):
    print(f"trace: traced over sized L = {ratio:.5f}")
    problem = spirals.compare_inductance("L1", 1.0e-9 * ratio, 1.0e-9)
    assert (problem is not None) == fails


@pytest.mark.parametrize("key", ["width", "spacing", "inner_diameter", "margin"])
@pytest.mark.parametrize("offset, fails", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_record_length_limit(good, key, offset, fails):
    gds, _, entry = good
    print(f"trace: record {key} off by {offset:+g} um")
    trace = spirals.trace_layout(gds)[0]
    problem = spirals.compare_geometry("L1", trace, dict(entry, **{key: entry[key] + offset}))
    assert (problem is not None) == fails


@pytest.mark.parametrize("case, fails, words", [
    ("trace_sizes_margin_inside.toml", False, []),
    ("trace_sizes_margin_outside.toml", True, ["traced geometry differs from the sizes: margin 10 against 10.015"]),
    ("trace_sizes_din_outside.toml", True, ["traced geometry differs from the sizes: inner_diameter 140.37 against 140.39"]),
])
def test_sizes_length_limit(good, case, fails, words):
    gds, record, _ = good
    print(f"trace: sizes {case} against the drawn margin 10 um and din 140.37 um")
    if fails:
        expect_failure(gds, record, words, sizes=CASES / case)
    else:
        assert spirals.check(gds, CASES / case, record)[0].trace.margin == 10.0
