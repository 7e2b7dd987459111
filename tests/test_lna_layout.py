# LNA floorplan and layout
import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from beisize import sizes
from beisize.checks import shield
from beisize.layout import coupling, layers, lna
from beisize.netlist import LNA_PINS

ROOT = Path(__file__).resolve().parents[1]
LNA_SIZES = ROOT / "design" / "lna_sizes.toml"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_layout")
    print(f"lna layout: drawing {LNA_SIZES.name} into {folder}")
    assert lna.main(["--sizes", str(LNA_SIZES), "--out", str(folder)]) == 0
    return folder / "lna.gds", json.loads((folder / "lna.spirals.json").read_text())


def test_every_schematic_device_is_recorded(drawn):
    _, record = drawn
    data = sizes.read_lna(LNA_SIZES)
    names = {entry["instance"] for key in ("spirals", "capacitors", "transistors", "resistors")
             for entry in record[key]}
    expected = set()
    for name in LNA_PINS:
        count = int(data[name].get("count", 1))
        expected |= {name} if count == 1 else {f"{name}{index}" for index in range(1, count + 1)}
    print(f"lna layout: {len(names)} devices recorded")
    assert names == expected


def test_recorded_nets_follow_the_schematic(drawn):
    _, record = drawn
    for entry in record["spirals"]:
        la, lb, _ = LNA_PINS[entry["instance"]]
        assert (entry["nets"]["la"], entry["nets"]["lb"]) == (la, lb)
    for entry in record["transistors"]:
        assert tuple(entry["nets"][key] for key in ("d", "g", "s", "b")) == LNA_PINS[entry["instance"]]
        assert entry["gate_resistance_ohm"]["total"] > 0


def test_every_pair_meets_the_floorplan_rules(drawn):
    _, record = drawn
    assert len(record["coupling"]) == 15
    for entry in record["coupling"]:
        print(f"lna layout: {entry['pair']} gap {entry['gap_um']} um, k {entry['k']}")
        assert entry["gap_um"] >= 50.0
        assert entry["k"] <= 0.02


def test_m2_gate_network_and_drain_load_stand_apart(drawn):
    _, record = drawn
    gaps = {tuple(entry["pair"]): entry["gap_um"] for entry in record["coupling"]}
    print(f"lna layout: L1 and Ld {gaps[('L1', 'Ld')]} um apart, L2 and L1 {gaps[('L2', 'L1')]} um")
    assert gaps[("L1", "Ld")] == pytest.approx(235.0, abs=0.01)
    assert gaps[("L2", "L1")] == pytest.approx(85.0, abs=0.01)


def test_feeds_name_their_ends(drawn):
    _, record = drawn
    terminals = {f"{name}.{pin}" for name in LNA_PINS for pin in lna.PIN_NAMES[lna.sizes.LNA_ELEMENTS[name]]}
    terminals |= {f"Cbs.{pin}" for pin in ("top", "bottom")} | {f"pad.{net}" for net in lna.PORTS}
    for feed in record["feeds"]:
        for end in (feed["from"], feed["to"]):
            assert end in terminals or end.startswith(f"{feed['net']}.j"), end
        assert feed["width"] > 0 and len(feed["points"]) >= 2


def test_shield_check_passes(drawn):
    gds, _ = drawn
    report = shield.check(gds, "lna")
    print("\n".join(report.faults))
    assert report.faults == []


def test_shield_check_fails_without_one_pad_shield(drawn, tmp_path):
    gds, record = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("lna")

    # take the Metal1 out from under the rfin pad
    pad = next(entry for entry in record["pads"] if entry["net"] == "rfin")
    box = db.Box(*(layers.to_dbu(value) for value in pad["box"]))
    metal1 = layout.layer(*layers.LAYERS["Metal1.drawing"])
    region = db.Region(top.begin_shapes_rec(metal1)) - db.Region(box.enlarged(layers.to_dbu(9.0), 0))
    top.shapes(metal1).clear()
    top.shapes(metal1).insert(region)
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    report = shield.check(bare, "lna")
    print("\n".join(report.faults))
    assert any("shield" in fault for fault in report.faults)


def test_floorplan_refuses_a_gap_under_50_um(monkeypatch):
    data, coils = lna.read_sizes(LNA_SIZES)
    monkeypatch.setattr(lna, "SPIRAL_GAP", 49.9)
    with pytest.raises(coupling.FloorplanError) as error:
        lna.check_row(coils, lna.spiral_centres(coils, 0.0))
    print(f"lna layout: refused: {error.value}")
    assert "gap" in str(error.value)


def test_floorplan_refuses_a_coupling_over_limit(monkeypatch):
    data, coils = lna.read_sizes(LNA_SIZES)

    # find a row spacing where the worst pair passes 0.02 while every gap holds
    monkeypatch.setattr(lna, "SPIRAL_GAP", 50.5)
    rows = [(a, b, coupling.gap(coils[a], centre_a, coils[b], centre_b),
             coupling.coupling(coils[a], centre_a, coils[b], centre_b))
            for (a, centre_a), (b, centre_b) in _pairs(lna.spiral_centres(coils, 0.0))]
    worst = max(rows, key=lambda row: row[3])
    print(f"lna layout: at a 50.5 um gap the worst pair is {worst[0]}, {worst[1]} with k {worst[3]:.5f}")
    assert worst[3] > 0.02
    with pytest.raises(coupling.FloorplanError) as error:
        lna.check_row(coils, lna.spiral_centres(coils, 0.0))
    assert "coupling" in str(error.value) or "k " in str(error.value)


def _pairs(centres):
    items = list(centres.items())
    return [(items[i], items[j]) for i in range(len(items)) for j in range(i + 1, len(items))]


def test_block_area_is_recorded(drawn):
    _, record = drawn
    width, height = record["size_um"]
    assert math.isclose(record["area_um2"], width * height, rel_tol=1e-6)


# channel router

def pin(net, left, right, y, above):
    return lna.Pin(net, f"{net}.{left}", db.Box(lna.um(left), lna.um(y), lna.um(right), lna.um(y)), above)


def route(net, *pins):
    return lna.Route(net, pins=list(pins))


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_share_only_where_spans_clear_by_the_space(order):
    routes = [route("a", pin("a", 0, 10, -100, False), pin("a", 90, 100, 0, True)),
              route("b", pin("b", 105, 115, -100, False), pin("b", 150, 160, 0, True)),
              route("c", pin("c", 114.99 + 5, 125, -100, False), pin("c", 200, 210, 0, True)),
              route("vss", pin("vss", 300, 310, 0, True), pin("vss", 320, 330, -100, False))][::order]
    count = lna.assign_tracks(routes)
    tracks = {item.net: item.track for item in routes}
    print(f"lna router: {count} tracks {tracks}")
    assert tracks["vss"] == 0
    assert tracks["a"] == tracks["b"] != tracks["vss"]
    assert tracks["c"] != tracks["b"]


@pytest.mark.parametrize("gap, refused", [(4.99, True), (5.0, False)])
def test_verticals_of_two_nets_keep_the_track_space(gap, refused):
    # b starts further left, so it takes the upper track and its vertical rises past a's track
    first = route("a", pin("a", 0, 10, 0, True), pin("a", 50, 60, 0, True))
    second = route("b", pin("b", 10 + gap, 20 + gap, -100, False), pin("b", -60, -50, -100, False))
    lna.assign_tracks([first, second])
    assert (first.track, second.track) == (1, 0)
    top = lna.um(-10)
    if refused:
        with pytest.raises(ValueError, match="overlap"):
            lna.check_verticals([first, second], top)
    else:
        lna.check_verticals([first, second], top)


def test_verticals_of_one_net_may_overlap():
    one = route("a", pin("a", 0, 10, 0, True), pin("a", 2, 12, -100, False))
    lna.assign_tracks([one])
    lna.check_verticals([one], lna.um(-10))
