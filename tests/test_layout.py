# Layout generator tests
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from beisize import geometry
from beisize.layout import layers, mim, spiral, trap

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "trap_sizes.toml"
CASES = ROOT / "tests" / "cases"
GRID = layers.GRID


def flat_region(layout, cell, name):
    """All shapes of one kit layer under a cell, flattened into one region."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.LAYERS[name])))


def strips(region, cut):
    """Intervals (um) along the cut line where the region is present."""
    pieces = sorted((region & db.Region(cut)).each(), key=lambda polygon: polygon.bbox().left
                    if cut.width() > cut.height() else polygon.bbox().bottom)
    if cut.width() > cut.height():
        return [(p.bbox().left * layers.DBU, p.bbox().right * layers.DBU) for p in pieces]
    return [(p.bbox().bottom * layers.DBU, p.bbox().top * layers.DBU) for p in pieces]


def write_sizes(path, text):
    path.write_text(text)
    return path


SIZES_TEXT = """[L1]
turns = {turns}
width_um = {width}
spacing_um = 3.0
inner_diameter_um = 100.0
margin_um = 10.0
[C1]
width_um = 16.0
length_um = 16.0
"""


@pytest.fixture(scope="module")
def built():
    print("build the trap from design/trap_sizes.toml")
    coil_size, plate_size = trap.read_sizes(SIZES)
    layout, record = trap.build(coil_size, plate_size)
    return coil_size, plate_size, layout, record


def test_layers_match_kit(tmp_path):
    print("check the layer table against the kit's sg13g2.lyp")
    assert layers.check_layers() == len(layers.LAYERS)

    print("a layer table with one wrong number fails")
    text = layers.lyp_path().read_text()
    assert "<source>134/0</source>" in text
    text = text.replace("<source>134/0</source>", "<source>134/7</source>")
    wrong = write_sizes(tmp_path / "wrong.lyp", text)
    with pytest.raises(ValueError, match="TopMetal2.drawing"):
        layers.check_layers(wrong)

    print("a missing and a garbled layer table fail")
    with pytest.raises(FileNotFoundError):
        layers.check_layers(tmp_path / "none.lyp")
    with pytest.raises(ValueError, match="no layer entries"):
        layers.check_layers(write_sizes(tmp_path / "garbled.lyp", "<layer-properties>\n"))


def test_winding_has_a_piece_a_turn(built):
    coil_size, _, layout, _ = built
    top = layout.cell(trap.CELL)
    marker = flat_region(layout, top, "IND.drawing")
    winding = flat_region(layout, top, "TopMetal2.drawing").merged() & marker
    bridges = flat_region(layout, top, "TopMetal1.drawing").merged() & marker
    vias = flat_region(layout, top, "TopVia2.drawing") & marker
    print(f"inside the marker: {winding.count()} TopMetal2 piece(s), {winding.holes().count()} hole(s), "
          f"{bridges.count()} TopMetal1 bridge(s), {vias.count()} TopVia2 cut(s)")
    assert winding.count() == coil_size.turns
    assert winding.holes().count() == 0
    assert bridges.count() == coil_size.turns - 1
    assert vias.count() == 2 * (coil_size.turns - 1) * coil_size.vias_per_landing


def drawn_strips(size, winding):
    """Strips along a horizontal cut through the centre and a vertical cut clear of the crossing."""
    reach = layers.to_dbu(size.outer_diameter)
    clear = -(size.crossings()[0].reach + size.flat_half(size.turns - 1)) // 2 if size.turns > 1 else 0
    return [strips(winding, db.Box(0, -1, reach, 1)), strips(winding, db.Box(clear - 1, 0, clear + 1, reach))]


@pytest.mark.parametrize("turns, width, spacing, inner", [(1, 10.0, 3.0, 60.0), (2, 10.0, 3.0, 140.37),
                                                          (3, 8.0, 3.0, 100.0), (4, 8.0, 3.0, 120.0),
                                                          (5, 6.0, 2.0, 100.0)])
def test_drawn_sizes_follow_convention(turns, width, spacing, inner):
    size = geometry.Spiral(turns, width, spacing, inner)
    layout = db.Layout()
    layout.dbu = layers.DBU
    cell, _ = spiral.draw_spiral(layout, "coil", size)
    marker = flat_region(layout, cell, "IND.drawing")
    winding = flat_region(layout, cell, "TopMetal2.drawing").merged() & marker
    unit = layers.DBU / 2

    print(f"{turns} turns: measure the outer diameter across x and the top flat")
    box = winding.bbox()
    assert box.width() * layers.DBU == pytest.approx(size.outer_diameter, abs=unit)
    assert box.top * layers.DBU == pytest.approx(size.outer_diameter / 2, abs=unit)

    print("measure width and spacing on the right flat and on the top flat beside the crossings")
    for found in drawn_strips(size, winding):
        assert len(found) == turns
        for low, high in found:
            assert high - low == pytest.approx(width, abs=unit)
        for (_, high), (low, _) in zip(found, found[1:]):
            assert low - high == pytest.approx(spacing, abs=unit)
        assert found[-1][1] == pytest.approx(size.outer_diameter / 2, abs=unit)
        assert found[0][0] == pytest.approx(inner / 2, abs=unit)

    print("the leads leave the bottom flat the spacing apart")
    bottom = layers.to_dbu(-size.outer_diameter / 2 - size.margin / 2)
    leads = strips(winding, db.Box(-layers.to_dbu(size.outer_diameter), bottom - 1,
                                   layers.to_dbu(size.outer_diameter), bottom + 1))
    assert len(leads) == 2
    assert leads[1][0] - leads[0][1] == pytest.approx(spacing, abs=unit)
    assert leads[0][1] - leads[0][0] == pytest.approx(width, abs=unit)

    print("no jog, bridge end or diagonal is narrower or closer than the flats")
    metric = db.Metrics.Projection
    narrow = [pair for pair in winding.width_check(layers.to_dbu(width), False, metric).each() if pair.distance()]
    assert narrow == []
    assert winding.space_check(layers.to_dbu(spacing), False, metric).is_empty()
    assert not winding.width_check(layers.to_dbu(width) + 1, False, metric).is_empty()


def test_record_matches_gds(tmp_path, built):
    coil_size, plate_size, layout, record = built
    print("write the cell and its record, then read both back")
    gds, spirals = trap.write(layout, record, tmp_path)
    again = db.Layout()
    again.read(str(gds))
    top = again.cell(trap.CELL)
    entry = json.loads(spirals.read_text())["spirals"][0]

    marker = flat_region(again, top, "IND.drawing").bbox()
    drawn = [round(value * layers.DBU, 3) for value in (marker.left, marker.bottom, marker.right, marker.top)]
    print(f"marker drawn {drawn}, recorded {entry['marker']}")
    assert drawn == entry["marker"]

    print("compare the recorded sizes with the shapes")
    assert (entry["instance"], entry["nets"]) == ("L1", {"la": "t", "lb": "x"})
    assert (entry["turns"], entry["width"], entry["spacing"]) == (coil_size.turns, coil_size.width, coil_size.spacing)
    assert entry["inner_diameter"] == coil_size.inner_diameter
    assert entry["margin"] == coil_size.margin
    inside = db.Region(marker)
    winding = flat_region(again, top, "TopMetal2.drawing").merged() & inside
    bridges = flat_region(again, top, "TopMetal1.drawing").merged() & inside
    vias = flat_region(again, top, "TopVia2.drawing") & inside
    assert entry["outer_diameter"] == pytest.approx(winding.bbox().width() * layers.DBU, abs=GRID / 2)

    print("each recorded bridge lands its vias on TopMetal1 and TopMetal2")
    assert len(entry["bridges"]) == coil_size.turns - 1
    for bridge in entry["bridges"]:
        assert bridge["vias"] == 2 * coil_size.vias_per_landing
        for landing in bridge["landings"]:
            box = db.Box(*(layers.to_dbu(value) for value in landing))
            assert (db.Region(box) - winding).is_empty() and (db.Region(box) - bridges).is_empty()
            assert vias.interacting(db.Region(box)).count() == coil_size.vias_per_landing

    print("the deck's view is the true geometry: a TopMetal2 piece a turn, d the inner diameter")
    assert entry["lvs"]["nr_r"] == winding.count() == coil_size.turns
    assert entry["lvs"]["d"] == coil_size.inner_diameter
    core = (winding + bridges).bbox().width() * layers.DBU
    read = core - 2 * (coil_size.turns - 1) * coil_size.spacing - 2 * coil_size.turns * coil_size.width
    assert read == pytest.approx(coil_size.inner_diameter, abs=GRID / 2)

    print("the MIM box of C1 is what was drawn")
    plate = flat_region(again, top, "MIM.drawing").bbox()
    capacitor = json.loads(spirals.read_text())["capacitors"][0]
    assert capacitor["mim_box"] == [round(v * layers.DBU, 3) for v in (plate.left, plate.bottom, plate.right, plate.top)]
    assert plate.width() * layers.DBU == pytest.approx(plate_size.width, abs=GRID / 2)
    assert plate.height() * layers.DBU == pytest.approx(plate_size.length, abs=GRID / 2)


def test_ports_are_labelled(built):
    _, _, layout, _ = built
    top = layout.cell(trap.CELL)
    print("each port has its text on the pin and the text purpose of its metal")
    found = {}
    for name in ("TopMetal2.pin", "TopMetal2.text", "Metal1.pin", "Metal1.text"):
        for shape in top.shapes(layout.layer(*layers.LAYERS[name])).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(name.split(".")[1])
    assert found == {port: {"pin", "text"} for port in trap.PORTS}


def test_capacitance_from_kit_model(tmp_path):
    print("16 x 16 um cap_cmim: 1.5 fF/um2 and 0.04 fF/um from the kit's model")
    assert mim.capacitance(mim.MimSize(16.0, 16.0)) * 1e15 == pytest.approx(384.0 + 2.56, abs=1e-6)

    print("a missing or garbled model file fails")
    corner, model = mim.model_paths()
    with pytest.raises(FileNotFoundError):
        mim.densities((tmp_path / "none.lib", model))
    garbled = write_sizes(tmp_path / "cornerCAP.lib", ".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n")
    with pytest.raises(ValueError, match="densities not found"):
        mim.densities((garbled, model))


@pytest.mark.parametrize("field, below, at", [
    ("width", 1.995, 2.0),
    ("spacing", 1.995, 2.0),
    ("margin", 1.995, 2.0),
])
def test_spiral_limits(field, below, at):
    base = dict(turns=3, width=8.0, spacing=3.0, inner_diameter=100.0, margin=10.0)
    print(f"{field} {below} um is past the kit's TopMetal2 limit, {at} um is not")
    with pytest.raises(ValueError, match=field):
        geometry.Spiral(**{**base, field: below}).check()
    geometry.Spiral(**{**base, field: at}).check()


def test_spiral_turns_width_and_diameter_limits():
    print("turns outside 1 to 5 fail")
    for turns in (0, 6):
        with pytest.raises(ValueError, match="turns"):
            geometry.Spiral(turns, 8.0, 3.0, 150.0).check()
    geometry.Spiral(5, 8.0, 3.0, 150.0).check()

    print("width past the widest TopMetal2 without slits fails")
    with pytest.raises(ValueError, match="width"):
        geometry.Spiral(1, 30.01, 3.0, 250.0).check()

    print("the bends of a 30 um ring need slits, those of a 29.5 um ring do not")
    with pytest.raises(ValueError, match="slits"):
        spiral.draw_spiral(db.Layout(), "wide", geometry.Spiral(1, 30.0, 3.0, 250.0))
    spiral.draw_spiral(db.Layout(), "widest", geometry.Spiral(1, 29.5, 3.0, 250.0))

    print("a marker past the largest GatPoly:nofill fails")
    with pytest.raises(ValueError, match="marker"):
        geometry.Spiral(2, 10.0, 3.0, 334.0, 10.01).check()
    geometry.Spiral(2, 10.0, 3.0, 334.0, 10.0).check()

    print("an off-grid width fails")
    with pytest.raises(ValueError, match="grid"):
        geometry.Spiral(3, 8.005, 3.0, 100.0).check()

    print("the inner diameter just below the smallest that fits a crossing fails")
    smallest = geometry.inner_diameter_min(3, 8.0, 3.0)
    with pytest.raises(ValueError, match="crossing"):
        spiral.draw_spiral(db.Layout(), "below", geometry.Spiral(3, 8.0, 3.0, round(smallest - 0.01, 2)))
    spiral.draw_spiral(db.Layout(), "at", geometry.Spiral(3, 8.0, 3.0, smallest))

    print("the one-turn ring just too small for its leads fails")
    smallest = geometry.inner_diameter_min(1, 20.0, 3.0)
    with pytest.raises(ValueError, match="leads"):
        geometry.Spiral(1, 20.0, 3.0, round(smallest - 0.01, 2)).check()
    geometry.Spiral(1, 20.0, 3.0, smallest).check()


def test_mim_limits():
    print("a MIM too small for one Vmim, and one past the largest area, fail")
    with pytest.raises(ValueError, match="width"):
        mim.MimSize(1.255, 10.0).check()
    mim.MimSize(1.26, 10.0).check()
    with pytest.raises(ValueError, match="area"):
        mim.MimSize(75.005, 75.0).check()
    mim.MimSize(75.0, 75.0).check()

    print("a C1 that can't take a TopVia2 from its feed fails")
    with pytest.raises(ValueError, match="TopVia2"):
        trap.build(geometry.Spiral(3, 8.0, 3.0, 100.0), mim.MimSize(1.26, 1.26))


def test_sizes_file_errors(tmp_path):
    print("a missing sizes file fails")
    with pytest.raises(FileNotFoundError):
        trap.read_sizes(tmp_path / "none.toml")

    print("a garbled sizes file fails")
    with pytest.raises(ValueError):
        trap.read_sizes(write_sizes(tmp_path / "garbled.toml", "[L1\nturns = = 3\n"))

    print("a sizes file without C1 fails")
    with pytest.raises(ValueError, match="C1"):
        trap.read_sizes(write_sizes(tmp_path / "short.toml", SIZES_TEXT.split("[C1]")[0].format(turns=3, width=8.0)))

    print("a width below the TopMetal2 minimum in the file fails")
    with pytest.raises(ValueError, match="width"):
        trap.read_sizes(write_sizes(tmp_path / "narrow.toml", SIZES_TEXT.format(turns=3, width=1.995)))


def test_script_writes_cell_and_record(tmp_path):
    print("run the script entry into a fresh folder")
    out = tmp_path / "trap"
    result = subprocess.run([sys.executable, "-m", "beisize.layout.trap", "--sizes", str(SIZES),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert (out / "trap.gds").stat().st_size > 0
    assert json.loads((out / "trap.spirals.json").read_text())["spirals"][0]["instance"] == "L1"

    print("the script fails on a missing sizes file")
    result = subprocess.run([sys.executable, "-m", "beisize.layout.trap", "--sizes", str(tmp_path / "none.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
