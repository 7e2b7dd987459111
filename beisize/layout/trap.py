# Image trap cell
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from beisize import geometry, sizes
from beisize.layout import layers, mim, spiral, tap
from beisize.layout.pins import label
from beisize.layout.layers import DBU, box_um, to_dbu, topvia1, topvia2

CELL = "trap"
PORTS = ("t", "x", "vss")

# clearances in um
FEED_GAP = 2.0
PLATE_OVERHANG = 1.0
TAP_GAP = 1.0
TAP_HEIGHT = 1.0


def read_sizes(path):
    """Spiral and MIM sizes of L1 and C1 from a trap sizes file."""
    data = sizes.read_trap(path)
    coil = data["L1"]
    plate = data["C1"]
    try:
        coil_size = geometry.Spiral(int(coil["turns"]), float(coil["width_um"]),
                                      float(coil["spacing_um"]), float(coil["inner_diameter_um"]),
                                      float(coil["margin_um"])).check()
        plate_size = mim.MimSize(float(plate["width_um"]), float(plate["length_um"])).check()
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return coil_size, plate_size


def build(coil_size, plate_size):
    """Lay out the trap and return the layout and its record."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    layer = {key: layout.layer(*pair) for key, pair in layers.LAYERS.items()}

    # place L1 with its winding centred on the origin
    coil, coil_record = spiral.draw_spiral(layout, "spiral_L1", coil_size)
    top.insert(db.CellInstArray(coil.cell_index(), db.Trans()))
    port_la, port_lb = coil_record.port_la, coil_record.port_lb
    feed_top = port_la.bottom

    # place C1 below L1, its top plate under the LA feed and clear of the LB feed
    gap = to_dbu(FEED_GAP)
    width = port_la.width()
    clearance = to_dbu(max(layers.rule("Mim_e"), layers.rule("TM1_b")))
    plate_width = to_dbu(plate_size.width)
    if plate_width <= width + 2 * to_dbu(PLATE_OVERHANG):
        left = port_la.center().x - plate_width // 2
    else:
        left = min(port_la.left - to_dbu(PLATE_OVERHANG), port_lb.left - clearance - plate_width)
    origin = db.Point(layers.snap(left), feed_top - gap - to_dbu(plate_size.length))
    plate = mim.draw_mim(top, layout, origin, plate_size)

    # run t from LA down onto the top plate
    landing = db.Box(port_la.left, max(plate.top_plate.top - width, plate.top_plate.bottom),
                     port_la.right, plate.top_plate.top) & plate.top_plate
    try:
        cuts = topvia2(landing)
    except ValueError as error:
        raise ValueError(f"C1 ({plate_size.width:g} x {plate_size.length:g} um) leaves no room "
                         f"for a TopVia2 from the LA feed onto its top plate") from error
    feed_t = db.Box(port_la.left, landing.bottom, port_la.right, feed_top)
    top.shapes(layer["TopMetal2.drawing"]).insert(feed_t)
    for cut in cuts:
        top.shapes(layer["TopVia2.drawing"]).insert(cut)

    # run x from LB down to a via stack on a Metal5 tab
    stack = db.Box(port_lb.left, plate.mim.top - width, port_lb.right, plate.mim.top)
    feed_x = db.Box(port_lb.left, stack.bottom, port_lb.right, feed_top)
    tab = db.Box(plate.bottom_plate.left, stack.bottom, stack.right, stack.top)
    top.shapes(layer["TopMetal2.drawing"]).insert(feed_x)
    top.shapes(layer["TopMetal1.drawing"]).insert(stack)
    top.shapes(layer["Metal5.drawing"]).insert(tab)
    for cut in topvia2(stack):
        top.shapes(layer["TopVia2.drawing"]).insert(cut)
    for cut in topvia1(stack):
        top.shapes(layer["TopVia1.drawing"]).insert(cut)

    # add the substrate tie below C1
    tie_top = plate.bottom_plate.bottom - to_dbu(TAP_GAP)
    tie = db.Box(min(plate.bottom_plate.left, port_la.left), tie_top - to_dbu(TAP_HEIGHT),
                 max(stack.right, port_lb.right), tie_top)
    tie_metal = tap.draw_ptap(top, layout, tie)

    # label the ports
    label(top, layout, "TopMetal2", "t", db.Box(port_la.left, feed_top - gap, port_la.right, feed_top))
    label(top, layout, "TopMetal2", "x", db.Box(port_lb.left, feed_top - gap, port_lb.right, feed_top))
    label(top, layout, "Metal1", "vss", tie_metal)

    record = {
        "cell": CELL,
        "unit": "um",
        "ports": list(PORTS),
        "spirals": [spiral_entry("L1", coil_record, {"la": "t", "lb": "x"})],
        "capacitors": [{
            "instance": "C1",
            "model": "cap_cmim",
            "nets": {"top": "t", "bottom": "x"},
            "width": plate_size.width,
            "length": plate_size.length,
            "mim_box": box_um(plate.mim),
            "capacitance_typ_ff": round(mim.capacitance(plate_size) * 1e15, 3),
        }],
    }
    return layout, record


def spiral_entry(instance, record, nets):
    size = record.size
    return {
        "instance": instance,
        "cell": record.cell,
        "nets": nets,
        "turns": size.turns,
        "width": size.width,
        "spacing": size.spacing,
        "inner_diameter": size.inner_diameter,
        "margin": size.margin,
        "outer_diameter": round(size.outer_diameter, 3),
        "marker": box_um(record.marker),
        "bridges": record.bridges,
        "lvs": {
            "model": "inductor",
            "w": size.width,
            "s": size.spacing,
            "d": size.inner_diameter,
            "nr_r": size.turns,
        },
    }


def write(layout, record, out_dir, cell=CELL):
    """Write CELL.gds and its record, CELL.spirals.json, into out_dir."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    layout.write(str(gds))
    spirals = out_dir / f"{cell}.spirals.json"
    spirals.write_text(json.dumps(record, indent=2) + "\n")
    return gds, spirals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beisize.layout.trap")
    parser.add_argument("--sizes", default="design/trap_sizes.toml")
    parser.add_argument("--out", default="build/trap")
    args = parser.parse_args(argv)

    print(f"trap: checking layer numbers against {layers.lyp_path()}")
    layers.check_layers()
    print(f"trap: reading sizes from {args.sizes}")
    coil_size, plate_size = read_sizes(args.sizes)
    print(f"trap: drawing L1 (n={coil_size.turns}, w={coil_size.width:g}, s={coil_size.spacing:g}, "
          f"din={coil_size.inner_diameter:g}) and C1 ({plate_size.width:g} x {plate_size.length:g} um)")
    layout, record = build(coil_size, plate_size)
    gds, spirals = write(layout, record, args.out)
    print(f"trap: wrote {gds} and {spirals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
