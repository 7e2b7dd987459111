# Parasitics of the own extraction: gate resistance, pads and feed lines
import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

import benchrun
from beisize import extract
from beisize.extract import feeds, gates, pads
from beisize.extract.devices import MIM, MOS, SPIRAL, Part
from beisize.extract.network import Network
from beisize.extract.netlists import Instance, Subckt
from beisize.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tests" / "extract_parasitics"
EPS0 = 8.8541878128e-12

# two-lead case: TopMetal2 leads 100 um long, 10 um wide, 3 um apart
LEAD_LENGTH = 100.0
LEAD_WIDTH = 10.0
LEAD_GAP = 3.0


def trap_network():
    """C1 and L1 of the trap as extracted devices, every pin still on its net."""
    subckt = Subckt("trap", ["t", "x", "vss"], [])
    parts = [Part("XC1", MIM, {"top": "t", "bottom": "x"}, "w=16e-6 l=16e-6 m=1"),
             Part("XL1", SPIRAL, {"la": "t", "lb": "x", "sub": "vss"}, "w=8e-6 s=3e-6 d=100e-6 nr_r=3 plates=0")]
    return Network(subckt, parts, "vss")


def lead(net, start, end, offset):
    return {"net": net, "layer": "TopMetal2", "width": LEAD_WIDTH, "from": start, "to": end,
            "points": [[0.0, offset], [LEAD_LENGTH, offset]]}


def two_leads():
    return [lead("t", "C1.top", "L1.la", 0.0), lead("x", "C1.bottom", "L1.lb", LEAD_WIDTH + LEAD_GAP)]


def written(network):
    return {line.split()[0]: line.split() for line in network.elements}


def loop_inductance(found):
    """Inductance of the loop out along one lead and back along the other, from the written L and K, pH."""
    first, second = float(found["Lf1"][3]), float(found["Lf2"][3])
    coupling = float(found["Kf1_2"][3]) if "Kf1_2" in found else 0.0
    return (first + second - 2 * coupling * math.sqrt(first * second)) * 1e12


def test_two_leads_against_the_hand_calculation():
    network = trap_network()
    feeds.add_feeds(network, two_leads(), [])
    found = written(network)
    print("\n".join(network.elements))

    # Hand calculation (design review, X3): 65.2 pH each, 38.2 pH mutual, loop 54.1 pH.
    first, second = float(found["Lf1"][3]) * 1e12, float(found["Lf2"][3]) * 1e12
    mutual = float(found["Kf1_2"][3]) * math.sqrt(first * second)
    loop = loop_inductance(found)
    print(f"extract: self {first:.2f} and {second:.2f} pH, mutual {mutual:.2f} pH, loop {loop:.2f} pH")
    assert first == pytest.approx(65.2, rel=5e-3) and second == pytest.approx(65.2, rel=5e-3)
    assert mutual == pytest.approx(38.2, rel=1e-2)
    assert loop == pytest.approx(54.1, rel=1.5e-2)

    # TopMetal2 at 0.011 ohm/sq of the kit's ITF, 10 squares a lead
    assert float(found["Rf1"][3]) == pytest.approx(0.011 * LEAD_LENGTH / LEAD_WIDTH, rel=1e-3)

    # R then L from the net to the spiral's pins, the MIM staying on the nets
    assert found["Rf1"][1] == "t" and found["Lf1"][2] == network.parts["L1"].pins["la"] != "t"
    assert found["Rf2"][1] == "x" and found["Lf2"][2] == network.parts["L1"].pins["lb"] != "x"
    assert found["Rf1"][2] == found["Lf1"][1]
    assert network.parts["C1"].pins == {"top": "t", "bottom": "x"}
    assert found["Kf1_2"][1:3] == ["Lf1", "Lf2"]


def planted_feeds(name, old, new):
    """A copy of the feed module with one text replaced, imported under its own name."""
    source = Path(feeds.__file__).read_text()
    assert source.count(old) == 1, f"the planted bug's context is gone: {old}"
    folder = benchrun.fresh(BUILD / name)
    path = folder / f"feeds_{name}.py"
    path.write_text(source.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"feeds_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_self_only_sum_fails_the_two_lead_case():
    # Deliberate fault: a copy of the feed module that writes no coupling.
    planted = planted_feeds("self_only", "if abs(coupling) < LEAST_COUPLING:", "if True:")
    network = trap_network()
    planted.add_feeds(network, two_leads(), [])
    loop = loop_inductance(written(network))
    print(f"extract: self-only loop {loop:.2f} pH")
    assert "Kf1_2" not in written(network)
    assert loop != pytest.approx(54.1, rel=1.5e-2)
    assert loop == pytest.approx(130.5, rel=1e-2)


def test_parallel_pieces_of_one_feed_add_their_mutual():
    # A U-shaped feed whose two long arms carry opposite currents is less than its pieces.
    network = trap_network()
    shape = {"net": "t", "layer": "TopMetal2", "width": LEAD_WIDTH, "from": "C1.top", "to": "L1.la",
             "points": [[0.0, 0.0], [LEAD_LENGTH, 0.0], [LEAD_LENGTH, 13.0], [0.0, 13.0]]}
    figures = feeds.add_feeds(network, [shape], [])[1]
    pieces = figures[0]["pieces"]
    alone = sum(feeds.feedline.self_inductance(piece.length, piece.width, piece.thickness) for piece in pieces)
    print(f"extract: U feed {figures[0]['inductance'] * 1e12:.2f} pH, pieces alone {alone:.2f} pH")
    assert figures[0]["inductance"] * 1e12 == pytest.approx(alone - 2 * 38.07, rel=1e-2)


@pytest.mark.parametrize("to, words", [
    ("M9.g", ["M9.g names no terminal"]),
    ("L1.lc", ["L1.lc names no terminal"]),
    ("C1.bottom", ["C1.bottom is on net x"]),
    ("pad.t", ["pad.t names no pad"]),
])
def test_feed_to_no_terminal_fails(to, words):
    network = trap_network()
    wrong = lead("t", "C1.top", to, 0.0)
    with pytest.raises(extract.ExtractError) as failure:
        feeds.add_feeds(network, [wrong], [])
    print(f"extract: feed to {to}: {failure.value}")
    for word in words:
        assert word in str(failure.value)
    assert network.elements == []


def test_feed_off_the_axes_fails():
    network = trap_network()
    slanted = {**lead("t", "C1.top", "L1.la", 0.0), "points": [[0.0, 0.0], [50.0, 50.0]]}
    with pytest.raises(extract.ExtractError, match="no straight piece along x or y"):
        feeds.add_feeds(network, [slanted], [])


def test_feed_to_a_pad_keeps_the_port_at_the_pad():
    subckt = Subckt("lna", ["rfin", "vss"], [])
    network = Network(subckt, [Part("XCin", MIM, {"top": "rfin", "bottom": "g1"}, "w=33e-6 l=33e-6 m=1")], "vss")
    route = {"net": "rfin", "layer": "TopMetal2", "width": 10.0, "from": "Cin.top", "to": "pad.rfin",
             "points": [[0.0, 0.0], [0.0, 80.0]]}
    pad_nodes, _ = feeds.add_feeds(network, [route], [{"net": "rfin", "kind": "signal", "box": [0, 80, 60, 140]}])
    found = written(network)
    print("\n".join(network.elements), pad_nodes)
    assert pad_nodes == {"rfin": "rfin"}
    assert found["Lf1"][2] == "rfin" and found["Rf1"][1] == network.parts["Cin"].pins["top"] != "rfin"


def test_feed_to_a_numbered_group_and_a_join_of_no_length():
    subckt = Subckt("cbs", ["s2", "vss"], [])
    parts = [Part(f"XCbs{number}", MIM, {"top": "s2", "bottom": "vss"}, "w=53.9e-6 l=53.9e-6 m=1")
             for number in (1, 2)]
    parts.append(Part("XL2", SPIRAL, {"la": "y", "lb": "s2", "sub": "vss"}, "w=4e-6 s=3e-6 d=54.47e-6 nr_r=4"))
    network = Network(subckt, parts, "vss")
    routes = [
        {"net": "s2", "layer": "TopMetal2", "width": 4.0, "from": "L2.lb", "to": "s2.j0",
         "points": [[0.0, 100.0], [0.0, 0.0]]},
        {"net": "s2", "layer": "TopMetal1", "width": 10.0, "from": "s2.j0", "to": "s2.j1",
         "points": [[0.0, 0.0], [0.0, 0.0]]},
        {"net": "s2", "layer": "TopMetal2", "width": 10.0, "from": "Cbs.top", "to": "s2.j1",
         "points": [[0.0, -50.0], [0.0, 0.0]]},
    ]
    feeds.add_feeds(network, routes, [])
    found = written(network)
    print("\n".join(network.lines()))

    # L2's lead keeps the net's name, the joined junctions are one node, and both plates hang on the group's node
    assert network.parts["L2"].pins["lb"] == "s2"
    assert "Rf2" not in found and "Lf2" not in found
    assert found["Lf1"][2] == found["Lf3"][2]
    assert network.parts["Cbs1"].pins["top"] == network.parts["Cbs2"].pins["top"] == found["Rf3"][1] != "s2"

    # a group whose members lie on another net names no terminal
    with pytest.raises(extract.ExtractError, match="Cbs.bottom names no terminal"):
        feeds.add_feeds(trap_network(), [lead("t", "C1.top", "Cbs.bottom", 0.0)], [])


# gate resistance

def test_gate_resistor_between_the_gate_net_and_the_gate():
    instance = Instance("XM1", ["y", "n1", "s1", "vss"], MOS, {"w": "260e-6", "l": "0.13e-6", "ng": "52", "m": "1"})
    network = Network(Subckt("lna", ["vss"], [instance]),
                      [Part("XM1", MOS, {"d": "y", "g": "n1", "s": "s1", "b": "vss"}, "w=260e-6 l=0.13e-6 ng=52 m=1")],
                      "vss")
    entry = {"instance": "M1", "fingers": 52, "gate_resistance_ohm": {"total": 1.0262}}
    gates.add_gate_resistors(network, [instance], {"M1": entry})
    print("\n".join(network.lines()))
    assert network.elements == ["RgM1 n1 M1_gate 1.0262"]
    assert network.parts["M1"].line().split()[1:5] == ["y", "M1_gate", "s1", "vss"]

    # a record with another finger count is refused
    network = Network(Subckt("lna", ["vss"], [instance]),
                      [Part("XM1", MOS, {"d": "y", "g": "n1", "s": "s1", "b": "vss"}, "")], "vss")
    with pytest.raises(extract.ExtractError, match="52 fingers in the schematic, 26"):
        gates.add_gate_resistors(network, [instance], {"M1": {**entry, "fingers": 26}})


# pads

def pad_layout(name, shield=True):
    """A 60 um TopMetal2 pad labelled pad over a 70 um Metal1 shield labelled vss, and a 40 um feed to the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hand")

    def box(layer, *corners):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))

    box("TopMetal2.drawing", 0, 0, 60, 60)
    box("TopMetal2.drawing", 60, 25, 100, 35)
    top.shapes(layout.layer(*LAYERS["TopMetal2.text"])).insert(db.DText("pad", db.DTrans(30, 30)))
    if shield:
        box("Metal1.drawing", -5, -5, 65, 65)
        top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText("vss", db.DTrans(-3, -3)))
    path = benchrun.fresh(BUILD / name) / "hand.gds"
    layout.write(str(path))
    return path, layout, top


def test_pad_capacitance_against_hand_calculation():
    _, layout, top = pad_layout("pad")
    network = Network(Subckt("hand", ["pad", "vss"], []), [], "vss")
    found = pads.add_pads(network, layout, top, [{"net": "pad", "kind": "signal", "box": [0, 0, 60, 60]}])

    # Hand calculation with the kit's typical Magic figures for TopMetal2 over Metal1:
    # 3.716 aF/um2 over 3600 um2, and 32.318 aF/um along the 240 um of pad edge over the shield.
    hand = (3.716 * 3600 + 32.318 * 240) * 1e-18
    print(f"extract: pad {found['pad'] * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF; {network.elements}")
    assert found["pad"] == pytest.approx(hand, rel=1e-3)
    assert network.elements == [f"Cpad1 pad vss {hand:.6e}"]


def test_pad_without_a_shield_fails():
    _, layout, top = pad_layout("no_shield", shield=False)
    network = Network(Subckt("hand", ["pad", "vss"], []), [], "vss")
    with pytest.raises(extract.ExtractError, match="no Metal1 shield"):
        pads.add_pads(network, layout, top, [{"net": "pad", "kind": "signal", "box": [0, 0, 60, 60]}])


def test_pad_metal_left_out_of_the_wiring():
    path, _, _ = pad_layout("wiring")
    whole = extract.wiring_capacitance(path, "hand")["pad"]["capacitance"]
    feed = extract.wiring_capacitance(path, "hand", pads=[[0, 0, 60, 60]])["pad"]["capacitance"]

    # Hand calculation: only the 40 x 10 um feed counts, 400 um2 with 90 um of drawn edge.
    permittivity = 11.63 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 10.79 / 4.1)
    hand = EPS0 * 1e-6 * permittivity * (1.15 * 400 / 11.63 + 1.40 * (3 / 11.63) ** 0.222 * 90)
    print(f"extract: pad net {whole * 1e15:.3f} fF with the pad, {feed * 1e15:.3f} fF without, "
          f"hand {hand * 1e15:.3f} fF")
    assert feed == pytest.approx(hand, rel=1e-3)
    assert whole > 5 * feed
