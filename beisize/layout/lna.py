# LNA layout
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from beisize import geometry, sizes
from beisize.layout import coupling, layers, mim, mos, pad, ring, rppd, spiral, trap
from beisize.layout.layers import DBU, box_um, to_dbu, topvia2
from beisize.layout.pins import label
from beisize.layout.stack import draw_stack
from beisize.netlist import LNA_PINS

CELL = "lna"
PORTS = ("rfin", "rfout", "vdd", "vss")
GROUND = "vss"

# spirals from left to right, each with its leads down into the channel
SPIRALS = ("Lg", "Ls", "L2", "L1", "Ld", "L3")

# floorplan in um
SPIRAL_GAP = 85.0

# M2's gate network (L1) and its drain load (Ld) stand wider apart, because
# their mutual inductance feeds M2's drain back to its gate
WIDE_GAPS = {("L1", "Ld"): 235.0}
KEEP_OUT = 30.0
PAD_TO_SPIRAL = 60.0
TRACK_WIDTH = 10.0
TRACK_SPACE = 5.0
DEVICE_GAP = 12.0
LANDING = 10.0
LANDING_GAP = 3.0
TRAP_GAP = 4.0
RING_GAP = 24.0
EDGE = 15.0
PAD_SIDE = 60.0
PAD_PITCH = 100.0
BUS_GAP = 6.0
BUS_WIDTH = 5.0

# pins of each element kind, in the order of the schematic's nodes
PIN_NAMES = {"nmos": ("d", "g", "s", "b"), "mim": ("top", "bottom"), "rppd": ("a", "b", "sub"),
             "spiral": ("la", "lb", "sub")}


def um(value):
    return to_dbu(value)


def nets_of(name):
    """Pin names to schematic nets of one LNA element."""
    kind = sizes.LNA_ELEMENTS[name]
    return dict(zip(PIN_NAMES[kind], LNA_PINS[name]))


@dataclass
class Pin:
    """A terminal brought to TopMetal2, from which a vertical runs to its net's track."""
    net: str
    terminal: str
    box: db.Box
    above: bool


@dataclass
class Route:
    net: str
    track: int = -1
    pins: list = field(default_factory=list)

    @property
    def left(self):
        return min(pin.box.left for pin in self.pins)

    @property
    def right(self):
        return max(pin.box.right for pin in self.pins)


@dataclass
class Drawing:
    layout: db.Layout
    top: db.Cell
    record: dict
    layer: dict = field(default_factory=dict)

    def shape(self, name, shape):
        self.top.shapes(self.layer[name]).insert(shape)

    def stack(self, box, lower, upper, skip=()):
        draw_stack(self.top, self.layout, box, lower, upper, skip=skip)

    def flat(self, cell, trans):
        """Copy a primitive's shapes into the top cell, leaving out its pin and text layers.

        The primitives label their own ports (d, g, s, a, b, vss), which would
        name the LNA's nets wrongly in the kit's deck and in Magic.
        """
        for key, pair in layers.LAYERS.items():
            if key.endswith((".pin", ".text")) or key == "TEXT.drawing":
                continue
            index = self.layout.find_layer(*pair)
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                placed = db.ICplxTrans(trans) * shapes.trans()
                self.top.shapes(self.layer[key]).insert(shapes.shape().polygon.transformed(placed))
                shapes.next()
        self.layout.delete_cell_rec(cell.cell_index())


# sizes

def spiral_size(data, name):
    entry = data[name]
    return geometry.Spiral(int(entry["turns"]), float(entry["width_um"]), float(entry["spacing_um"]),
                           float(entry["inner_diameter_um"]), float(entry["margin_um"])).check()


def read_sizes(path):
    data = sizes.read_lna(path)
    return data, {name: spiral_size(data, name) for name in SPIRALS}


# spiral row

def spiral_centres(coils, left):
    """Winding centres in um with every marker's bottom edge on y = 0."""
    centres, x = {}, left
    for name, following in zip(SPIRALS, SPIRALS[1:] + ("",)):
        half = coils[name].marker / 2
        centres[name] = (round(x + half, 3), round(half, 3))
        x += 2 * half + WIDE_GAPS.get((name, following), SPIRAL_GAP) - 2 * coils[name].margin
    return centres


def check_row(coils, centres):
    placements = [(name, coils[name], centres[name]) for name in SPIRALS]
    return coupling.check_floorplan(placements, least_gap=50.0, most_coupling=0.02)


# devices

def mim_plate(drawing, name, origin, size):
    """A cap_cmim with a TopMetal2 patch over its top plate and its bottom plate run out right on a Metal5 tab.

    Returns the TopMetal2 boxes of the top and bottom terminals, and the plate.
    """
    plate = mim.draw_mim(drawing.top, drawing.layout, origin, size)
    half = min(um(mim.STRAP_WIDTH), plate.top_plate.width()) // 2
    centre = plate.top_plate.center().x
    patch = db.Box(layers.snap(centre - half), plate.top_plate.bottom, layers.snap(centre + half), plate.top_plate.top)
    drawing.shape("TopMetal2.drawing", patch)
    for cut in topvia2(patch):
        drawing.shape("TopVia2.drawing", cut)

    # run the bottom plate out to the right and stack it up to TopMetal2
    bottom = plate.bottom_plate
    tab = db.Box(bottom.right - um(1.0), bottom.top - um(LANDING), bottom.right + um(LANDING + 2.0), bottom.top)
    landing = db.Box(tab.right - um(LANDING), tab.bottom, tab.right, tab.top)
    drawing.shape("Metal5.drawing", tab)
    drawing.stack(landing, "Metal5", "TopMetal2", skip=("Metal5",))
    nets = nets_of(name.rstrip("0123456789") if name.startswith("Cbs") else name)
    drawing.record["capacitors"].append({
        "instance": name, "model": "cap_cmim", "nets": {"top": nets["top"], "bottom": nets["bottom"]},
        "width": size.width, "length": size.length, "mim_box": box_um(plate.mim),
        "capacitance_typ_ff": round(mim.capacitance(size) * 1e15, 3)})
    return patch, landing, plate


def mos_device(drawing, name, data, x, y, source_to_ring=False):
    """An sg13_lv_nmos with its ring, source landing above, drain landing to the right and gate landing to the left.

    Returns the landings on TopMetal2 and the ring's box.
    """
    entry = data[name]
    fingers = int(entry["fingers"])
    size = mos.MosSize(fingers, entry["width_um"] / fingers, entry["length_um"])
    cell, record = mos.draw_mos(drawing.layout, f"mos_{name.lower()}", size)
    trans = db.Trans(um(x), um(y))
    drawing.flat(cell, trans)
    outer = trans * record.ring.outer
    source, drain, gate = trans * record.source, trans * record.drain, trans * record.gate_feed
    land = um(LANDING)

    # tie the source to the ring where it is on vss
    if source_to_ring:
        side = db.Box(source.left, outer.top - um(ring.RING_WIDTH), source.right, outer.top)
        drawing.shape("Metal2.drawing", db.Box(source.left, source.bottom, source.right, outer.top))
        for cut in layers.via_array(side, um(layers.rule("V1_a")), um(layers.rule("V1_b1")),
                                    um(layers.rule("V1_c1"))):
            drawing.shape("Via1.drawing", cut)
        source_landing = None

    # source: Metal2 up across the ring onto a landing
    else:
        source_landing = db.Box(source.center().x - land // 2, outer.top + um(2.0),
                                source.center().x + land // 2, outer.top + um(2.0) + land)
        drawing.shape("Metal2.drawing", db.Box(source_landing.left, source.bottom, source_landing.right,
                                               source_landing.bottom + um(1.0)))
        drawing.stack(source_landing, "Metal2", "TopMetal2")

    # Keep the side landings a track space clear of the source landing's
    # vertical, which a narrow device's ring doesn't.
    right = outer.right + um(LANDING_GAP)
    left = outer.left - um(LANDING_GAP)
    if source_landing is not None:
        right = max(right, source_landing.right + um(TRACK_SPACE))
        left = min(left, source_landing.left - um(TRACK_SPACE))

    # drain: Metal2 out to the right across the ring
    drain_landing = db.Box(right, drain.top - land, right + land, drain.top)
    drawing.shape("Metal2.drawing", db.Box(drain.right - um(1.0), drain.bottom, drain_landing.left + um(1.0),
                                           drain.top))
    drawing.stack(drain_landing, "Metal2", "TopMetal2")

    # gate: Via1 on the bar, Metal2 out to the left
    via_box = db.Box(gate.left, gate.center().y - um(1.0), gate.right - um(0.1), gate.center().y + um(1.0))
    for cut in layers.via_array(via_box, um(layers.rule("V1_a")), um(layers.rule("V1_b1")),
                                um(layers.rule("V1_c1"))):
        drawing.shape("Via1.drawing", cut)
    gate_landing = db.Box(left - land, via_box.center().y - land // 2, left, via_box.center().y + land // 2)
    drawing.shape("Metal2.drawing", db.Box(gate_landing.right - um(1.0), via_box.bottom, via_box.right,
                                           via_box.top))
    drawing.stack(gate_landing, "Metal2", "TopMetal2")

    nets = nets_of(name)
    drawing.record["transistors"].append({
        "instance": name, "model": mos.MODEL, "nets": nets, "fingers": fingers,
        "finger_width": size.finger_width, "length": size.length, "ring": box_um(outer),
        "gate_resistance_ohm": {key: round(value, 4) for key, value in record.gate_resistance.items()}})
    return {"s": source_landing, "d": drain_landing, "g": gate_landing}, outer


def rppd_device(drawing, name, data, x, y):
    """A straight rppd, heads brought out on Metal1 to landings left (a) and right (b)."""
    entry = data[name]
    size = rppd.RppdSize(entry["width_um"], entry["length_um"])
    cell, record = rppd.draw_rppd(drawing.layout, f"rppd_{name.lower()}", size)
    trans = db.Trans(um(x), um(y))
    outline = trans * cell.bbox()
    drawing.flat(cell, trans)
    land = um(LANDING)
    heads = {"a": trans * record.head_a, "b": trans * record.head_b}
    tie = trans * record.tie
    body_left = trans * record.body
    landings = {}

    # run head a out to the left on Metal1
    head = heads["a"]
    landings["a"] = db.Box(body_left.left - um(6.0) - land, head.center().y - land // 2, body_left.left - um(6.0),
                           head.center().y + land // 2)
    drawing.shape("Metal1.drawing", db.Box(landings["a"].right - um(1.0), head.bottom, head.right, head.top))

    # Head b crosses the tie, so it leaves on Metal2 to a landing right of the tie.
    head = heads["b"]
    landings["b"] = db.Box(tie.right + um(6.0), head.center().y - land // 2, tie.right + um(6.0) + land,
                           head.center().y + land // 2)
    for landing in landings.values():
        drawing.stack(landing, "Metal1", "TopMetal2")
    cuts = layers.via_array(head, um(layers.rule("V1_a")), um(layers.rule("V1_b1")), um(layers.rule("V1_c1")))
    for cut in cuts:
        drawing.shape("Via1.drawing", cut)
    drawing.shape("Metal2.drawing", db.Box(head.left, head.bottom, landings["b"].left + um(1.0), head.top))
    nets = nets_of(name)
    drawing.record["resistors"].append({"instance": name, "model": "rppd", "nets": {"a": nets["a"], "b": nets["b"]},
                                        "width": size.width, "length": size.length})
    return landings, outline


# pads

def gsg_column(drawing, name, trans):
    """Ground, signal and ground pads as a column, from the GSG group drawn in a row and turned.

    Returns the signal pad and the two ground pads in top-cell coordinates.
    """
    cell, record = pad.draw_gsg(drawing.layout, name)
    pads = [trans * entry.pad for entry in record.pads]
    tie = trans * record.pads[0].tie
    drawing.flat(cell, trans)
    return pads[1], (pads[0], pads[2]), tie


def single_pad(drawing, name, x, y, ground):
    """One shielded pad with its lower left corner at (x, y); a ground pad is strapped to its shield."""
    scratch = drawing.layout.create_cell(f"pad_{name}")
    record = pad.draw_pad_shapes(scratch, drawing.layout, db.Point(0, 0), PAD_SIDE)
    if ground:
        half = um(pad.STRAP_WIDTH) // 2
        centre = record.pad.center().x
        strap = db.Box(centre - half, record.tie.top, centre + half, record.pad.bottom)
        scratch.shapes(drawing.layer["TopMetal2.drawing"]).insert(strap)
        landing = db.Box(strap.left, strap.bottom + um(1.0), strap.right, strap.top - um(1.0))
        draw_stack(scratch, drawing.layout, landing, "Metal1", "TopMetal2", skip=("Metal1", "TopMetal2"))
    trans = db.Trans(um(x), um(y))
    drawing.flat(scratch, trans)
    return trans * record.pad, trans * record.tie


# channel routing

def assign_tracks(routes):
    """Left-edge track assignment: every route gets the first track free over its span.

    The ground route takes the top track, because the vss lead of Ls must stop
    above the drain of M1, which lies under it.
    """
    space = um(TRACK_SPACE)
    ends = []
    for route in sorted(routes, key=lambda route: (route.net != GROUND, route.left, route.net)):
        for index, end in enumerate(ends):
            if end + space <= route.left:
                route.track = index
                ends[index] = route.right
                break
        else:
            route.track = len(ends)
            ends.append(route.right)
    return len(ends)


def track_box(route, top):
    """The TopMetal1 track of a route, its top edge top less its track's pitch."""
    pitch = um(TRACK_WIDTH + TRACK_SPACE)
    upper = top - route.track * pitch
    return db.Box(route.left, upper - um(TRACK_WIDTH), route.right, upper)


def check_verticals(routes, top):
    """Fail where verticals of two nets would come closer than the track space."""
    space = um(TRACK_SPACE)
    spans = []
    for route in routes:
        track = track_box(route, top)
        for pin in route.pins:
            low, high = (track.bottom, pin.box.bottom) if pin.above else (pin.box.top, track.top)
            spans.append((route.net, pin.terminal, pin.box.left, pin.box.right, low, high))
    for index, first in enumerate(spans):
        for second in spans[index + 1:]:
            if first[0] == second[0]:
                continue
            apart_x = first[3] + space <= second[2] or second[3] + space <= first[2]
            apart_y = first[5] + space <= second[4] or second[5] + space <= first[4]
            if not (apart_x or apart_y):
                raise ValueError(f"the verticals of {first[1]} ({first[0]}) and {second[1]} ({second[0]}) overlap")


def draw_routes(drawing, routes, top):
    """Draw each track on TopMetal1, each vertical on TopMetal2 and a TopVia2 array where they meet."""
    check_verticals(routes, top)
    feeds = []
    for route in routes:
        track = track_box(route, top)
        drawing.shape("TopMetal1.drawing", track)
        junctions = []
        for pin in sorted(route.pins, key=lambda pin: pin.box.left):
            if pin.above:
                vertical = db.Box(pin.box.left, track.bottom, pin.box.right, pin.box.bottom)
            else:
                vertical = db.Box(pin.box.left, pin.box.top, pin.box.right, track.top)
            drawing.shape("TopMetal2.drawing", vertical)
            junctions.append((pin, vertical))

        # Verticals of one net can overlap at the track, so each merged junction gets one array.
        meeting = db.Region()
        for _, vertical in junctions:
            meeting.insert(vertical & track)
        for piece in meeting.merged().each():
            for cut in topvia2(piece.bbox()):
                drawing.shape("TopVia2.drawing", cut)

        # record the route as a tree: a junction on the track under each vertical
        centre = track.center().y
        for number, (pin, vertical) in enumerate(junctions):
            x = vertical.center().x
            end = pin.box.bottom if pin.above else pin.box.top
            feeds.append(feed(route.net, "TopMetal2", vertical.width(), [(x, end), (x, centre)],
                              pin.terminal, f"{route.net}.j{number}"))
        for number in range(1, len(junctions)):
            left, right = junctions[number - 1][1].center().x, junctions[number][1].center().x
            feeds.append(feed(route.net, "TopMetal1", track.height(), [(left, centre), (right, centre)],
                              f"{route.net}.j{number - 1}", f"{route.net}.j{number}"))
    return feeds


def feed(net, layer, width, points, start, end):
    return {"net": net, "layer": layer, "width": round(width * DBU, 3),
            "points": [[round(x * DBU, 3), round(y * DBU, 3)] for x, y in points], "from": start, "to": end}


def straight_feed(drawing, net, box, start, end, vertical=True):
    """A straight TopMetal2 run drawn as box, recorded along its centre line."""
    drawing.shape("TopMetal2.drawing", box)
    centre = box.center()
    if vertical:
        points, width = [(centre.x, box.top), (centre.x, box.bottom)], box.width()
    else:
        points, width = [(box.left, centre.y), (box.right, centre.y)], box.height()
    return feed(net, "TopMetal2", width, points, start, end)


# whole block

def spread_leads(trans, record):
    """A spiral's LA and LB ports, and the same strips moved apart to the track space below the corridors.

    The kit wants 5 um between wide TopMetal2 lines that run side by side for
    more than 50 um (TM2.bR), and the leads leave the winding only s apart.
    """
    la, lb = trans * record.port_la, trans * record.port_lb
    jog = layers.snap_up(max(0, um(TRACK_SPACE) - (lb.left - la.right)) / 2)
    return {"la": (la, la.moved(-jog, 0)), "lb": (lb, lb.moved(jog, 0))}


def lead_pins(drawing, name, trans, record, nets, split, bottom):
    """Run a spiral's leads down to split, apart to the track space, and on to bottom (dbu); return them as pins."""
    pins = []
    for key, (port, moved) in spread_leads(trans, record).items():
        drawing.shape("TopMetal2.drawing", db.Box(port.left, split, port.right, port.bottom))
        drawing.shape("TopMetal2.drawing", db.Box(min(port.left, moved.left), split - um(1.0),
                                                  max(port.right, moved.right), split))
        drawing.shape("TopMetal2.drawing", db.Box(moved.left, bottom, moved.right, split))
        pins.append(Pin(nets[key], f"{name}.{key}", db.Box(moved.left, bottom, moved.right, bottom), True))
    return pins


def trap_cap(drawing, name, data, la, lb, top):
    """The trap's cap_cmim just below a spiral's corridors, top plate under LA and bottom plate tabbed to LB."""
    size = mim.MimSize(float(data[name]["width_um"]), float(data[name]["length_um"])).check()
    clearance = um(max(layers.rule("Mim_e"), layers.rule("TM1_b")))
    left = layers.snap(lb.left - clearance - um(size.width) - um(layers.rule("Mim_c")))
    origin = db.Point(left, top - um(size.length))
    plate = mim.draw_mim(drawing.top, drawing.layout, origin, size)

    # drop LA onto the top plate
    landing = db.Box(la.left, plate.top_plate.bottom, la.right, plate.top_plate.top) & plate.top_plate
    for cut in topvia2(landing):
        drawing.shape("TopVia2.drawing", cut)

    # stack LB down to a Metal5 tab from the bottom plate
    width = min(lb.width(), um(LANDING))
    stack = db.Box(lb.left, plate.mim.top - width, lb.right, plate.mim.top)
    drawing.shape("Metal5.drawing", db.Box(plate.bottom_plate.left, stack.bottom, stack.right, stack.top))
    drawing.stack(stack, "Metal5", "TopMetal2", skip=("Metal5", "TopMetal2"))
    nets = nets_of(name)
    drawing.record["capacitors"].append({
        "instance": name, "model": "cap_cmim", "nets": {"top": nets["top"], "bottom": nets["bottom"]},
        "width": size.width, "length": size.length, "mim_box": box_um(plate.mim),
        "capacitance_typ_ff": round(mim.capacitance(size) * 1e15, 3)})
    return plate.bottom_plate.bottom


def new_drawing():
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    record = {"cell": CELL, "unit": "um", "ports": list(PORTS), "spirals": [], "capacitors": [],
              "transistors": [], "resistors": [], "pads": [], "feeds": [], "coupling": []}
    drawing = Drawing(layout, top, record)
    drawing.layer = {key: layout.layer(*pair) for key, pair in layers.LAYERS.items()}
    return drawing


def draw_device(drawing, name, data, x, y):
    """Draw one device with its origin at (x, y) um; return its TopMetal2 landings by pin."""
    kind = sizes.LNA_ELEMENTS[name]
    if kind == "nmos":
        landings, _ = mos_device(drawing, name, data, x, y, source_to_ring=(name == "Mb"))
        return landings
    if kind == "rppd":
        landings, _ = rppd_device(drawing, name, data, x, y)
        return landings
    if name == "Cbs":
        return cbs_array(drawing, data, x, y)
    size = mim.MimSize(float(data[name]["width_um"]), float(data[name]["length_um"])).check()
    patch, landing, _ = mim_plate(drawing, name, db.Point(um(x), um(y)), size)
    return {"top": patch, "bottom": landing}


def cbs_array(drawing, data, x, y):
    """Cbs as the primitive's row of plates, strapped to one TopMetal2 bus and tied to the substrate."""
    size = mim.MimSize(float(data["Cbs"]["width_um"]), float(data["Cbs"]["length_um"])).check()
    count = int(data["Cbs"]["count"])
    cell, record = mim.draw_mim_array(drawing.layout, "cbs_array", size, count)
    trans = db.Trans(um(x), um(y))
    drawing.flat(cell, trans)
    for index, plate in enumerate(record.plates, start=1):
        drawing.record["capacitors"].append({
            "instance": f"Cbs{index}", "model": "cap_cmim", "nets": {"top": "s2", "bottom": GROUND},
            "width": size.width, "length": size.length, "mim_box": box_um(trans * plate.mim),
            "capacitance_typ_ff": round(mim.capacitance(size) * 1e15, 3)})
    return {"top": trans * record.ports["t"], "tie": trans * record.tie}


def cbs_width(data):
    """Width in um of the Cbs row of plates."""
    scratch = new_drawing()
    cbs_array(scratch, data, 0.0, 0.0)
    return scratch.top.bbox().width() * DBU


def device_height(name, data):
    """Height in dbu of a device's drawing above its origin."""
    scratch = new_drawing()
    draw_device(scratch, name, data, 0.0, 0.0)
    return scratch.top.bbox().top


# devices in the row below the channel, each placed from its landing under or near a lead
def landings_at_origin(name, data):
    """Left and right edges in um of each landing of a device drawn at the origin."""
    scratch = new_drawing()
    found = draw_device(scratch, name, data, 0.0, 0.0)
    return {key: (box.left * DBU, box.right * DBU) for key, box in found.items()}


def device_places(data, lead):
    """Origin x in um of each device, from the lead positions."""
    def middle(terminal):
        return lead[terminal].center().x * DBU

    reach = LANDING + 2.0 + layers.rule("Mim_c")

    def under_bottom(name, terminal):
        width = float(data[name]["width_um"])
        return middle(terminal) + LANDING / 2 - reach - width

    def centre(edges):
        return (edges[0] + edges[1]) / 2

    # M1's source under Ls's LA lead
    m1 = landings_at_origin("M1", data)
    m1_x = middle("Ls.la") - centre(m1["s"])

    # M2's gate under L1's LB lead, its source landing a track space clear of that lead
    m2 = landings_at_origin("M2", data)
    m2_x = max(middle("L1.lb") - centre(m2["g"]), lead["L1.lb"].right * DBU + TRACK_SPACE - m2["s"][0])

    # Rb2 beside M2's drain landing
    rb2 = landings_at_origin("Rb2", data)
    rb2_x = m2_x + m2["d"][1] + TRACK_SPACE + DEVICE_GAP - rb2["a"][0]

    return {
        "Cin": under_bottom("Cin", "Lg.la"),
        "Rref": middle("Lg.lb") + 40.0,
        "Mb": middle("Lg.lb") + 100.0,
        "Rb1": middle("Lg.lb") + 160.0,
        "M1": m1_x,
        "Cbs": middle("L2.lb") - cbs_width(data) / 2,
        "C2": under_bottom("C2", "L1.la"),
        "M2": m2_x,
        "Rb2": rb2_x,
        "Cout": middle("L3.lb") - float(data["Cout"]["width_um"]) / 2,
    }


def draw_block(data, coils, device_top=None):
    """Draw the LNA with the device row's top at device_top (dbu), or at the channel's top when None."""
    drawing = new_drawing()
    layout, top, record = drawing.layout, drawing.top, drawing.record

    # place the spiral row and hold it to the gap and coupling rules
    left_column = EDGE + PAD_SIDE + 20.0
    centres = spiral_centres(coils, left_column + PAD_TO_SPIRAL)
    for row in check_row(coils, centres):
        record["coupling"].append({"pair": [row[0], row[1]], "gap_um": round(row[2], 2), "k": round(row[3], 5)})
    traces = {}
    for name in SPIRALS:
        cell, entry = spiral.draw_spiral(layout, f"spiral_{name}", coils[name])
        trans = db.Trans(um(centres[name][0]), um(centres[name][1]))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        traces[name] = (trans, entry)
        nets = nets_of(name)
        item = trap.spiral_entry(name, entry, {"la": nets["la"], "lb": nets["lb"]})
        item["marker"] = box_um(trans * entry.marker)
        item["centre"] = list(centres[name])
        record["spirals"].append(item)

    # put the trap capacitors below L1 and L3, outside the keep-outs
    corridor_end = -um(KEEP_OUT - max(coil.margin for coil in coils.values()))
    cap_top = corridor_end - um(TRAP_GAP)
    lowest = cap_top
    for coil_name, cap_name in (("L1", "C1"), ("L3", "C3")):
        trans, entry = traces[coil_name]
        leads = spread_leads(trans, entry)
        lowest = min(lowest, trap_cap(drawing, cap_name, data, leads["la"][1], leads["lb"][1], cap_top))
    channel_top = layers.snap(lowest - um(TRAP_GAP))

    # bring every lead down to the channel
    pins = []
    for name in SPIRALS:
        trans, entry = traces[name]
        pins += lead_pins(drawing, name, trans, entry, nets_of(name), corridor_end, channel_top)
    lead = {pin.terminal: pin.box for pin in pins}

    # draw the devices with their tops on the row's top
    row_top = channel_top if device_top is None else device_top
    places = device_places(data, lead)
    landings = {}
    for name, x in places.items():
        height = device_height(name, data)
        landings[name] = draw_device(drawing, name, data, x, (row_top - height) * DBU)

    # turn each landing into a pin of its net
    for name, found in landings.items():
        nets = {"top": "s2", "tie": GROUND} if name == "Cbs" else nets_of(name)
        for key, box in found.items():
            net = nets[key]
            if name == "Cbs" and key == "top":
                # rise from the bus under L2's LB lead, or from the bus's end nearest to it
                half = um(TRACK_WIDTH) // 2
                middle = min(max(lead["L2.lb"].center().x, box.left + half), box.right - half)
                box = db.Box(middle - half, box.top, middle + half, box.top)
            elif key == "tie" or net in ("rfin", "rfout") or (name == "Mb" and key == "s"):
                continue
            elif box.width() > um(TRACK_WIDTH) and key == "top":
                # Run a top plate up from its left side, away from the bottom plate's landing on the right.
                box = db.Box(box.left, box.top, box.left + um(TRACK_WIDTH), box.top)
            elif box.width() > um(TRACK_WIDTH):
                middle = box.center().x
                box = db.Box(middle - um(TRACK_WIDTH) // 2, box.top, middle + um(TRACK_WIDTH) // 2, box.top)
            else:
                box = db.Box(box.left, box.top, box.right, box.top)

            # run straight up into a lead of the same net that lies above
            for pin in pins:
                if pin.above and pin.net == net and pin.box.left < box.right and box.left < pin.box.right:
                    box = db.Box(max(box.left, pin.box.left), box.top, min(box.right, pin.box.right), box.top)
            pins.append(Pin(net, f"{name}.{key}", box, False))
    return drawing, centres, traces, channel_top, pins, landings


def bottom_pads(drawing, row_bottom, places):
    """The vdd and vss pads below the device row, the vss bus, and the pins of both pads."""
    pad_top = row_bottom - um(BUS_GAP + BUS_WIDTH + BUS_GAP + pad.OVERHANG)
    pad_y = (pad_top - um(PAD_SIDE)) * DBU
    vdd_pad, vdd_tie = single_pad(drawing, "vdd", places["vdd"], pad_y, ground=False)
    vss_pad, vss_tie = single_pad(drawing, "vss", places["vss"], pad_y, ground=True)
    pins = []
    for net, box in (("vdd", vdd_pad), ("vss", vss_pad)):
        middle = box.center().x
        pins.append(Pin(net, f"pad.{net}", db.Box(middle - um(TRACK_WIDTH) // 2, box.top,
                                                  middle + um(TRACK_WIDTH) // 2, box.top), False))
    return vdd_pad, vss_pad, (vdd_tie, vss_tie), pins


def build(data, coils):
    """Lay out the LNA and return the drawing and the device landings."""
    # route once to count the tracks, then draw with the device row below them
    _, _, _, channel_top, pins, _ = draw_block(data, coils)
    pins += [Pin("vdd", "pad.vdd", db.Box(0, 0, 0, 0), False), Pin("vss", "pad.vss", db.Box(0, 0, 0, 0), False)]
    routes = group_routes(pins)
    tracks = assign_tracks(routes) + 1
    row_top = channel_top - tracks * um(TRACK_WIDTH + TRACK_SPACE) - um(DEVICE_GAP)
    drawing, centres, traces, channel_top, pins, landings = draw_block(data, coils, row_top)
    record = drawing.record
    row_bottom = drawing.top.bbox().bottom

    # pads below the row, placed in the gaps that the devices leave
    lead = {pin.terminal: pin.box for pin in pins if pin.above}
    places = {"vss": lead["Ls.la"].left * DBU - 90.0, "vdd": lead["L1.lb"].right * DBU + 150.0}
    vdd_pad, vss_pad, pad_ties, pad_pins = bottom_pads(drawing, row_bottom, places)
    pins += pad_pins
    record["pads"] += [{"net": "vdd", "kind": "signal", "box": box_um(vdd_pad), "shield": True},
                       {"net": "vss", "kind": "ground", "box": box_um(vss_pad), "shield": True}]

    # route the channel
    routes = group_routes(pins)
    assign_tracks(routes)
    record["feeds"] += draw_routes(drawing, routes, channel_top - um(TRACK_SPACE))

    # input and output probe pads, each signal pad level with its capacitor's terminal
    rfin = landings["Cin"]["top"]
    rfout = landings["Cout"]["bottom"]
    left_edge = um(EDGE)
    left_trans = db.Trans(1, False, left_edge + um(PAD_SIDE), rfin.center().y - um(PAD_PITCH + PAD_SIDE / 2))
    signal_in, grounds_in, tie_in = gsg_column(drawing, "gsg_in", left_trans)
    last = traces[SPIRALS[-1]]
    right_x = max(rfout.right, (last[0] * last[1].marker).right) + um(PAD_TO_SPIRAL)
    right_trans = db.Trans(3, False, right_x, rfout.center().y + um(PAD_PITCH + PAD_SIDE / 2))
    signal_out, grounds_out, tie_out = gsg_column(drawing, "gsg_out", right_trans)
    run_in = db.Box(signal_in.right, rfin.center().y - um(TRACK_WIDTH) // 2, rfin.left + um(2.0),
                    rfin.center().y + um(TRACK_WIDTH) // 2)
    run_out = db.Box(rfout.right - um(2.0), rfout.center().y - um(TRACK_WIDTH) // 2, signal_out.left,
                     rfout.center().y + um(TRACK_WIDTH) // 2)
    record["feeds"].append(straight_feed(drawing, "rfin", run_in, "pad.rfin", "Cin.top", vertical=False))
    record["feeds"].append(straight_feed(drawing, "rfout", run_out, "Cout.bottom", "pad.rfout", vertical=False))
    for net, box in (("rfin", signal_in), ("rfout", signal_out)):
        record["pads"].append({"net": net, "kind": "signal", "box": box_um(box), "shield": True})
    for box in grounds_in + grounds_out:
        record["pads"].append({"net": GROUND, "kind": "ground", "box": box_um(box), "shield": True})

    # join every ground to one Metal1 bus under the row
    bus_top = row_bottom - um(BUS_GAP)
    bus = db.Box(tie_in.left, bus_top - um(BUS_WIDTH), tie_out.right, bus_top)
    drawing.shape("Metal1.drawing", bus)
    for tie in (tie_in, tie_out):
        drawing.shape("Metal1.drawing", db.Box(tie.left, bus.bottom, tie.right, max(tie.bottom, bus.top)))
    for tie in pad_ties:
        drawing.shape("Metal1.drawing", db.Box(tie.left, tie.top, tie.left + um(BUS_WIDTH), bus.bottom))
    for entry in record["transistors"]:
        outer = db.Box(*(um(value) for value in entry["ring"]))
        # Strap each ring down to the bus on Metal2. A Metal1 strap that joined
        # M2's ring to the bus lost M2 from the kit's deck in flat mode, which
        # signoff runs, while deep mode still found it.
        middle = layers.snap(outer.center().x)
        strap = db.Box(middle - um(1.0), bus.bottom, middle + um(1.0), outer.bottom + um(ring.RING_WIDTH))
        drawing.shape("Metal2.drawing", strap)
        for landing in (db.Box(strap.left, outer.bottom, strap.right, outer.bottom + um(ring.RING_WIDTH)),
                        db.Box(strap.left, bus.bottom, strap.right, bus.top)):
            for cut in layers.via_array(landing, um(layers.rule("V1_a")), um(layers.rule("V1_b1")),
                                        um(layers.rule("V1_c1"))):
                drawing.shape("Via1.drawing", cut)

    # close a ptap ring round the whole block and strap it to the bus
    inner = drawing.top.bbox().enlarged(um(RING_GAP), um(RING_GAP))
    block_ring = ring.draw_ring(drawing.top, drawing.layout, inner)
    drawing.shape("Metal1.drawing", db.Box(bus.left, block_ring.inner.bottom - um(1.0), bus.left + um(BUS_WIDTH),
                                           bus.bottom))

    # label the ports on the pads
    label(drawing.top, drawing.layout, "TopMetal2", "rfin", signal_in.enlarged(-um(5.0), -um(5.0)))
    label(drawing.top, drawing.layout, "TopMetal2", "rfout", signal_out.enlarged(-um(5.0), -um(5.0)))
    label(drawing.top, drawing.layout, "TopMetal2", "vdd", vdd_pad.enlarged(-um(5.0), -um(5.0)))
    label(drawing.top, drawing.layout, "TopMetal2", "vss", vss_pad.enlarged(-um(5.0), -um(5.0)))
    outline = block_ring.outer
    record["size_um"] = [round(outline.width() * DBU, 3), round(outline.height() * DBU, 3)]
    record["area_um2"] = round(outline.width() * outline.height() * DBU * DBU, 1)
    return drawing, landings


def group_routes(pins):
    routes = {}
    for pin in pins:
        routes.setdefault(pin.net, Route(pin.net)).pins.append(pin)
    return [route for route in routes.values() if route.net != GROUND or len(route.pins) > 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beisize layout lna")
    parser.add_argument("--sizes", default="design/lna_sizes.toml")
    parser.add_argument("--out", default="build/lna")
    args = parser.parse_args(argv)

    print(f"lna: checking layer numbers against {layers.lyp_path()}")
    layers.check_layers()
    print(f"lna: reading sizes from {args.sizes}")
    try:
        data, coils = read_sizes(args.sizes)
        drawing, _ = build(data, coils)
    except (ValueError, FileNotFoundError) as error:
        print(f"lna: {error}", file=sys.stderr)
        return 1
    record = drawing.record

    # print the floorplan's figures
    width, height = record["size_um"]
    print(f"lna: block {width:g} x {height:g} um, area {record['area_um2'] / 1e6:.4f} mm2")
    print("lna: spiral pairs, gap between windings and coupling factor")
    for entry in record["coupling"]:
        first, second = entry["pair"]
        print(f"lna:   {first:3s} {second:3s} gap {entry['gap_um']:8.2f} um  k {entry['k']:.5f}")
    gds, path = trap.write(drawing.layout, drawing.record, args.out, CELL)
    print(f"lna: wrote {gds} and {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
