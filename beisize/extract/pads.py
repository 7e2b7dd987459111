# Pad capacitance
import klayout.db as db

from beisize import passives
from beisize.extract.errors import ExtractError
from beisize.layout import layers

# how far past the pad the shield is read, um; the shield reaches 2 um or so past the pad
SHIELD_REACH = 10.0


def pad_region(layout, top, box):
    """The pad's TopMetal2 and the Metal1 around it, both flattened and clipped, in dbu."""
    dbu = layout.dbu
    window = db.DBox(*box).to_itype(dbu)
    reach = round(SHIELD_REACH / dbu)
    top_metal = db.Region(top.begin_shapes_rec(layout.layer(*layers.LAYERS["TopMetal2.drawing"]))).merged()
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*layers.LAYERS["Metal1.drawing"]))).merged()
    return top_metal & db.Region(window), metal1 & db.Region(window.enlarged(reach, reach))


def pad_geometry(layout, top, box):
    """TopMetal2 over Metal1 of one drawn pad, as beisize.passives.pad_geometry gives it for the pad cell."""
    top_metal, metal1 = pad_region(layout, top, box)
    dbu = layout.dbu
    closing = round(passives.SLOT_CLOSING / dbu)
    metal1 = metal1.sized(closing).sized(-closing).merged()
    return {
        "area_um2": (top_metal & metal1).area() * dbu * dbu,
        "top_edge_um": top_metal.edges().inside_part(metal1).length() * dbu,
        "bottom_edge_um": metal1.edges().inside_part(top_metal).length() * dbu,
    }


def add_pads(network, layout, top, pads, nodes=None, coefficients=None):
    """Each signal pad's capacitance to its shield, by the pad's plate formula, between the pad and the ground.

    nodes gives the pad's own node where a feed runs from it. Returns {net: capacitance in F}.
    """
    nodes = nodes or {}
    coefficients = coefficients or passives.magic_coefficients()
    found = {}
    for number, pad in enumerate(pads, start=1):
        if pad["kind"] != "signal":
            continue
        net = pad["net"]
        if net not in network.nets:
            raise ExtractError(f"pad {number} names net {net}, which the schematic does not have")
        geometry = pad_geometry(layout, top, pad["box"])
        if geometry["area_um2"] <= 0.0:
            raise ExtractError(f"signal pad {net} at {pad['box']} has no Metal1 shield under its TopMetal2")
        value = passives.pad_capacitance(geometry, coefficients)
        node = nodes.get(net, net)
        network.add(f"Cpad{number} {node} {network.ground} {value:.6e}")
        found[net] = found.get(net, 0.0) + value
        print(f"extract: pad {net} {value * 1e15:.3f} fF to {network.ground} over "
              f"{geometry['area_um2']:.1f} um2 of shield")
    return found


def pad_boxes(pads):
    """Boxes (um) of every pad, whose TopMetal2 the wiring capacitance leaves out."""
    return [pad["box"] for pad in pads]
