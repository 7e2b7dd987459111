# Wiring capacitance
import klayout.db as db

from beisize import spiral as model
from beisize.checks import spirals
from beisize.extract.errors import ExtractError
from beisize.layout import layers

# metal stack from the bottom up: GDS layer name, ITF conductor, via to the next metal
METALS = (
    ("Metal1", "Metal1", "Via1"),
    ("Metal2", "Metal2", "Via2"),
    ("Metal3", "Metal3", "Via3"),
    ("Metal4", "Metal4", "Via4"),
    ("Metal5", "Metal5", "TopVia1"),
    ("TopMetal1", "TopMetal1", "TopVia2"),
    ("TopMetal2", "TopMetal2", None),
)

# Sakurai and Tamaru, line over a ground plane: C = eps (1.15 A/h + 1.40 (t/h)^0.222 P)
AREA_FACTOR = 1.15
FRINGE_FACTOR = 1.40
FRINGE_EXPONENT = 0.222


def _layer(layout, name):
    table = layers.read_lyp()
    if name not in table:
        raise ExtractError(f"layer {name} is not in the kit's layer table")
    return layout.layer(*table[name])


class DeckNames:
    """Net names of the kit deck's run, found by probing its LVS database at a point of the metal.

    The database keeps its layers unnamed, so each metal is paired with the
    deck layer that holds exactly its drawn shapes outside the IND markers.
    """

    def __init__(self, lvsdb, layout, top, names):
        self.lvs = db.LayoutVsSchematic()
        try:
            self.lvs.read(str(lvsdb))
        except RuntimeError as error:
            raise ExtractError(f"{lvsdb}: cannot read the LVS database: {error}") from None
        self.path = lvsdb
        self.names = names
        markers = db.Region(top.begin_shapes_rec(_layer(layout, "IND.drawing"))).merged()
        regions = {}
        for name in self.lvs.layer_names():
            region = self.lvs.layer_by_name(name)
            if not region.is_empty():
                regions[name] = region.merged()
        self.layers = {}
        for metal, _, _ in METALS:
            drawn = db.Region(top.begin_shapes_rec(_layer(layout, f"{metal}.drawing"))).merged() - markers
            if drawn.is_empty():
                continue
            found = [name for name, region in regions.items() if (region ^ drawn).is_empty()]
            if not found:
                raise ExtractError(f"{lvsdb}: no layer of the deck holds the drawn {metal}")
            self.layers[metal] = found

    def name(self, metal, region):
        """Schematic name of the deck net under the first piece of region on metal, or None."""
        piece = next(region.each()).decompose_convex()[0]
        corners = list(piece.each_point())
        point = db.Point(round(sum(corner.x for corner in corners) / len(corners)),
                         round(sum(corner.y for corner in corners) / len(corners)))
        found = set()
        for layer in self.layers.get(metal, []):
            net = self.lvs.probe_net(self.lvs.layer_by_name(layer), point)
            if net is not None:
                found.add(self.names.get(net.expanded_name()))
        if len(found) > 1:
            raise ExtractError(f"{self.path}: {metal} at {point} reads as nets {sorted(map(str, found))}")
        return found.pop() if found else None


def wiring_capacitance(gds, cell, stack=None, pads=(), lvsdb=None, names=None):
    """Capacitance to the substrate of each net, F, outside the IND markers and MIM bodies.

    The TopMetal2 inside each pad box (um) is left out, because the pad's own
    capacitance to its shield stands for it. Without lvsdb each net is named
    by its label. With the deck's LVS database and names, {deck net: schematic
    net}, each piece of metal takes the name of the deck net it lies on, so
    pieces that the deck joins through poly, diffusion or the substrate add up.
    """
    layout, top = spirals.read_layout(gds, cell)
    stack = stack or model.read_stack()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    markers = l2n.make_polygon_layer(_layer(layout, "IND.drawing"), "ind")
    bodies = l2n.make_polygon_layer(_layer(layout, "MIM.drawing"), "mim")
    pad_region = db.Region()
    for box in pads:
        pad_region.insert(db.DBox(*box).to_itype(layout.dbu))

    # connect the metals, without the metal inside the markers
    metals, previous_via = [], None
    for name, conductor, via_name in METALS:
        drawn = l2n.make_polygon_layer(_layer(layout, f"{name}.drawing"), name)
        metal = drawn - markers
        l2n.register(metal, f"{name}_wire")
        text = l2n.make_text_layer(_layer(layout, f"{name}.text"), f"{name}_text")
        l2n.connect(metal)
        l2n.connect(metal, text)
        if previous_via is not None:
            l2n.connect(previous_via, metal)
        if via_name is not None:
            via = l2n.make_polygon_layer(_layer(layout, f"{via_name}.drawing"), via_name)
            l2n.connect(metal, via)
            previous_via = via
        metals.append((name, stack.conductor(conductor), metal))
    l2n.extract_netlist()
    deck = DeckNames(lvsdb, layout, top, names or {}) if lvsdb else None

    # sum each net over the layers from the bottom up
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ExtractError(f"{gds}: no circuit {top.name} after net extraction")
    results = {}
    for net in circuit.each_net():
        below = db.Region()
        total = 0.0
        pieces = []

        # Where two layers of the net overlap, only the lower one sees the substrate.
        for name, conductor, metal in metals:
            shapes = l2n.shapes_of_net(net, metal, True) - markers - bodies
            if name == "TopMetal2":
                shapes -= pad_region
            if shapes.is_empty():
                continue
            visible = shapes - below
            below += shapes

            # Count fringe only along drawn edges, not where a marker, a MIM
            # body or a lower layer of the net cuts the shape.
            drawn = l2n.shapes_of_net(net, metal, True)
            area = visible.area() * layout.dbu ** 2
            perimeter = ((visible.edges() & drawn.edges()) - markers.edges()).length() * layout.dbu
            value = plate_capacitance(area, perimeter, conductor, stack)
            total += value
            pieces.append((name, area, perimeter, value))
        if not pieces:
            continue
        label = net.name
        if deck is not None:
            first = next(name for name, _, metal in metals if not l2n.shapes_of_net(net, metal, True).is_empty())
            region = l2n.shapes_of_net(net, dict((name, metal) for name, _, metal in metals)[first], True)
            found = deck.name(first, region)
            if found is None:
                raise ExtractError(f"{gds}: wiring on {first} lies on no net of the deck")
            if label and label != found:
                raise ExtractError(f"{gds}: label {label} lies on the deck's net {found}")
            entry = results.setdefault(found, {"capacitance": 0.0, "pieces": []})
            entry["capacitance"] += total
            entry["pieces"] += pieces
            continue
        if not label:
            raise ExtractError(f"{gds}: wiring at {pieces[0][0]} has no label; every net with wiring "
                               "needs one")
        if label in results:
            raise ExtractError(f"{gds}: label {label} sits on two unconnected nets")
        results[label] = {"capacitance": total, "pieces": pieces}
    return results


def plate_capacitance(area, perimeter, conductor, stack):
    """Area and fringe capacitance to the substrate, F, from um2 and um."""
    height = conductor.bottom
    permittivity = stack.permittivity(0.0, height)
    fringe = FRINGE_FACTOR * (conductor.thickness / height) ** FRINGE_EXPONENT
    return model.EPS0 * permittivity * 1e-6 * (AREA_FACTOR * area / height + fringe * perimeter)
