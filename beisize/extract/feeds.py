# Feed-line resistance and inductance
import math
import re
from dataclasses import dataclass

from beisize import feedline
from beisize import spiral as model
from beisize.extract.errors import ExtractError

# a coupling below this is left out of the netlist
LEAST_COUPLING = 1e-6


@dataclass(frozen=True)
class Segment:
    """A straight piece of a feed's centre line, along x or y, lengths in um."""
    axis: int
    across: float
    start: float
    end: float
    width: float
    thickness: float
    height: float

    @property
    def length(self):
        return abs(self.end - self.start)

    @property
    def extent(self):
        return (min(self.start, self.end), max(self.start, self.end))

    @property
    def sign(self):
        return 1.0 if self.end > self.start else -1.0


def segments(feed, stack):
    """Straight pieces of a feed, each along x or y."""
    conductor = stack.conductor(feed["layer"])
    height = conductor.bottom + conductor.thickness / 2
    pieces = []
    for (x0, y0), (x1, y1) in zip(feed["points"], feed["points"][1:]):
        if (x0, y0) == (x1, y1):
            continue
        if y0 == y1:
            pieces.append(Segment(0, y0, x0, x1, feed["width"], conductor.thickness, height))
        elif x0 == x1:
            pieces.append(Segment(1, x0, y0, y1, feed["width"], conductor.thickness, height))
        else:
            raise ExtractError(f"feed of net {feed['net']} from {feed['from']}: ({x0:g}, {y0:g}) to "
                               f"({x1:g}, {y1:g}) is no straight piece along x or y")
    return pieces


def resistance(feed, stack):
    """Centre-line squares times the kit's sheet resistance of the feed's layer, ohm."""
    sheet = stack.conductor(feed["layer"]).sheet_resistance
    return sheet * sum(piece.length for piece in segments(feed, stack)) / feed["width"]


def segment_mutual(first, second):
    """Partial mutual inductance of two pieces in pH, signed by their directions; 0 unless parallel.

    Pieces of one section on one layer take Grover's bars at their GMD.
    Pieces of different sections are taken as filaments at their centre
    distance, which is close once they lie several widths apart, or nearer
    than that as bars of their mean section.
    """
    if first.axis != second.axis:
        return 0.0
    across = abs(first.across - second.across)
    rise = abs(first.height - second.height)
    sign = first.sign * second.sign
    if first.width == second.width and first.thickness == second.thickness and rise == 0.0:
        try:
            return sign * feedline.parallel_mutual(first.extent, second.extent, first.width, first.thickness, across)
        except ValueError as error:
            raise ExtractError(f"feed pieces at {first.across:g} um and {second.across:g} um: {error}") from None
    distance = math.hypot(across, rise)
    width = (first.width + second.width) / 2
    if distance < width:
        thickness = (first.thickness + second.thickness) / 2
        try:
            return sign * feedline.parallel_mutual(first.extent, second.extent, width, thickness, distance)
        except ValueError as error:
            raise ExtractError(f"feed pieces at {first.across:g} um and {second.across:g} um: {error}") from None
    tiny = distance * 1e-6
    return sign * feedline.parallel_mutual(first.extent, second.extent, tiny, tiny, distance)


def self_inductance(pieces):
    """Partial self-inductance of a feed in pH: each piece, and twice the mutual of each parallel pair."""
    total = sum(feedline.self_inductance(piece.length, piece.width, piece.thickness) for piece in pieces)
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            total += 2 * segment_mutual(first, second)
    return total


def mutual_inductance(first, second):
    """Partial mutual inductance of two feeds in pH, from every parallel pair of their pieces."""
    return sum(segment_mutual(a, b) for a in first for b in second)


# terminals

def _terminal(text, feed, network, pads):
    """Endpoint key of a feed's from or to: a device pin, a pad or a junction of the feed's net."""
    owner, _, pin = text.partition(".")
    net = feed["net"]
    if owner == "pad":
        if pin not in pads:
            raise ExtractError(f"feed of net {net}: {text} names no pad of the layout record")
        if pin != net:
            raise ExtractError(f"feed of net {net}: {text} is a pad of net {pin}")
        return ("pad", pin)
    if network.has_pin(owner, pin):
        wanted = network.part(owner).pins[pin]
        if wanted != net:
            raise ExtractError(f"feed of net {net}: {text} is on net {wanted}")
        return ("pin", owner, pin)

    # A numbered group such as Cbs1 to Cbs7 may be fed as one (Cbs.top) where every member has the pin on the net.
    members = [name for name in network.parts if re.fullmatch(rf"{re.escape(owner)}\d+", name)]
    if members and all(network.has_pin(name, pin) and network.part(name).pins[pin] == net for name in members):
        return ("group", owner, pin)
    if owner == net and pin:
        return ("junction", net, pin)
    raise ExtractError(f"feed of net {net}: {text} names no terminal")


def _label(key):
    return "pad" if key[0] == "pad" else key[2] if key[0] == "junction" else f"{key[1]}_{key[2]}"


def _root(parent, key):
    """The root of key in a union-find table, halving the path on the way."""
    parent.setdefault(key, key)
    while parent[key] != key:
        parent[key] = parent[parent[key]]
        key = parent[key]
    return key


def add_feeds(network, feeds, pads, stack=None):
    """Write each feed as R and L in series from its from node to its to node, and the K of each pair.

    Each net's feeds join their endpoints into pieces. In each piece a pad,
    or else the first endpoint listed, keeps the net's name, which the ports
    and the wiring capacitance use, and every other endpoint gets a node of
    its own. Returns {net: node} of the pads and the figures of each feed.
    """
    stack = stack or model.read_stack()
    pad_nets = {pad["net"] for pad in pads}
    resolved = []
    for feed in feeds:
        if feed["net"] not in network.nets:
            raise ExtractError(f"feed of net {feed['net']}: no such net in the schematic")
        start = _terminal(feed["from"], feed, network, pad_nets)
        end = _terminal(feed["to"], feed, network, pad_nets)
        if start == end:
            raise ExtractError(f"feed of net {feed['net']} runs from {feed['from']} to itself")
        resolved.append((feed, start, end))

    # group each net's endpoints into pieces
    parent = {}

    def find(key):
        return _root(parent, key)

    order = []
    for _, start, end in resolved:
        for key in (start, end):
            if key not in parent:
                order.append(key)
            find(key)
        parent[find(start)] = find(end)

    nets = {key: feed["net"] for feed, start, end in resolved for key in (start, end)}
    roots = {}
    for key in order:
        piece = find(key)
        if piece not in roots or (key[0] == "pad" and roots[piece][0] != "pad"):
            roots[piece] = key

    # join the two ends of a feed of no length into one node
    same = {}

    def alias(key):
        return _root(same, key)

    for feed, start, end in resolved:
        if not segments(feed, stack):
            same[alias(end)] = alias(start)

    # name one node a piece after the net, and the others after their endpoint
    nodes, named = {}, {}
    for key in order:
        group = alias(key)
        if group not in named:
            net = nets[key]
            root = roots[find(key)]
            named[group] = net if alias(root) == group else network.node(f"{net}_{_label(group)}")
        nodes[key] = named[group]

    # move each pin onto its node
    for key, node in nodes.items():
        if key[0] == "pin":
            network.part(key[1]).pins[key[2]] = node
        elif key[0] == "group":
            for name in network.parts:
                if re.fullmatch(rf"{re.escape(key[1])}\d+", name):
                    network.part(name).pins[key[2]] = node

    # write R and L of each feed
    figures = []
    for number, (feed, start, end) in enumerate(resolved, start=1):
        pieces = segments(feed, stack)
        if not pieces:
            continue
        ohms = resistance(feed, stack)
        henries = self_inductance(pieces) * 1e-12
        middle = network.node(f"{feed['net']}_f{number}")
        network.add(f"Rf{number} {nodes[start]} {middle} {ohms:.6g}")
        network.add(f"Lf{number} {middle} {nodes[end]} {henries:.6e}")
        figures.append({"feed": number, "net": feed["net"], "from": feed["from"], "to": feed["to"],
                        "resistance": ohms, "inductance": henries, "pieces": pieces})

    # couple every pair of feeds with parallel pieces
    for index, first in enumerate(figures):
        for second in figures[index + 1:]:
            mutual = mutual_inductance(first["pieces"], second["pieces"]) * 1e-12
            coupling = mutual / math.sqrt(first["inductance"] * second["inductance"])
            if abs(coupling) < LEAST_COUPLING:
                continue
            if abs(coupling) >= 1:
                raise ExtractError(f"feeds {first['feed']} and {second['feed']} couple with k = {coupling:.4g}")
            network.add(f"Kf{first['feed']}_{second['feed']} Lf{first['feed']} Lf{second['feed']} {coupling:.6g}")
            first.setdefault("mutual", {})[second["feed"]] = mutual
    pad_nodes = {key[1]: node for key, node in nodes.items() if key[0] == "pad"}
    return pad_nodes, figures


def without_inductance(lines):
    """The netlist lines with each feed's L taken out and its R run straight to the L's far node.

    signoff refuses L and K in an extracted netlist, so the netlist that it
    judges carries the feeds' resistance only. The full netlist is kept beside it.
    """
    far = {}
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"Lf\d+", words[0]):
            if len(words) != 4:
                raise ExtractError(f"cannot read feed inductor: {line}")
            far[words[1]] = (words[0], words[2])
    kept, used = [], set()
    for line in lines:
        words = line.split()
        if not words or re.fullmatch(r"(Lf|Kf)\S+", words[0]):
            continue
        if re.fullmatch(r"Rf\d+", words[0]):
            if len(words) != 4 or words[2] not in far:
                raise ExtractError(f"feed resistor without its inductor: {line}")
            inductor, node = far[words[2]]
            used.add(inductor)
            line = f"{words[0]} {words[1]} {node} {words[3]}"
        kept.append(line)
    missing = sorted({inductor for inductor, _ in far.values()} - used)
    if missing:
        raise ExtractError(f"feed inductors without their resistor: {', '.join(missing)}")
    return kept
