# Read-back of the kit's deck
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from beisize.extract.deck import deck_verdict, run_deck
from beisize.extract.errors import ExtractError
from beisize.extract.inductors import DECK_INDUCTOR, deck_inductor, deck_order
from beisize.extract.netlists import read_extracted
from beisize.geometry import Spiral
from beisize.layout import layers, tap
from beisize.layout import spiral as coil
from beisize.layout.pins import label

READ_BACK_COMMAND = "beisize extract --read-back"
READ_BACK_FOLDER = "build/read_back"

# probe spirals for the read-back: turns, width, spacing and inner diameter in um
READ_BACK_SIZES = ((1, 10.0, 3.0, 60.0), (2, 10.0, 3.0, 140.0), (3, 8.0, 3.0, 100.0), (4, 8.0, 3.0, 120.0))
READ_BACK_TOLERANCE = 0.05
PROBE = "probe"
PROBE_TIE_GAP = 5.0
PROBE_TIE_HEIGHT = 1.0


@dataclass
class Reading:
    """What the kit's deck read from one drawn spiral, lengths in um."""
    drawn: Spiral
    turns: float
    width: float
    spacing: float
    inner_diameter: float
    match: bool
    log: Path = None


def probe_layout(size):
    """One spiral in a probe cell, la and lb on its port stubs and a ptap labelled vss below them."""
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = layout.create_cell(PROBE)
    cell, record = coil.draw_spiral(layout, "coil", size)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # label the ports and tie the substrate
    la, lb = record.port_la, record.port_lb
    label(top, layout, "TopMetal2", "la", la)
    label(top, layout, "TopMetal2", "lb", lb)
    tie_top = min(la.bottom, lb.bottom) - layers.to_dbu(PROBE_TIE_GAP)
    tie = db.Box(min(la.left, lb.left), tie_top - layers.to_dbu(PROBE_TIE_HEIGHT), max(la.right, lb.right), tie_top)
    label(top, layout, "Metal1", "vss", tap.draw_ptap(top, layout, tie))
    return layout, record


def read_probe(path):
    """w, s, d and nr_r of the one inductor in the deck's netlist of a probe."""
    _, devices = read_extracted(path, PROBE)
    found = [device for device in devices if device.model == DECK_INDUCTOR]
    if len(found) != 1:
        raise ExtractError(f"{path}: {len(found)} inductors extracted from the probe, one expected")
    params = found[0].params
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in params]
    if missing:
        raise ExtractError(f"{path}: inductor {found[0].name} carries no {', '.join(missing)}")
    return params


def run_probe(layout, record, schematic, folder):
    """Run the kit's deck on a probe layout against one inductor of the schematic geometry."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    gds = folder / f"{PROBE}.gds"
    layout.write(str(gds))

    # write the reference with the pins in the deck's order
    port_la = (record.port_la.left, record.port_la.bottom)
    port_lb = (record.port_lb.left, record.port_lb.bottom)
    first, second = ("la", "lb") if deck_order(port_la, port_lb) else ("lb", "la")
    reference = folder / f"{PROBE}_reference.cdl"
    reference.write_text(f"* Reference for the kit's LVS deck, one probe spiral\n.subckt {PROBE} la lb vss\n"
                         + deck_inductor("1", first, second, "vss", schematic) + "\n.ends\n")

    # run the deck and read what it found
    outputs = run_deck(gds, reference, folder, PROBE)
    match = deck_verdict(outputs["log"])
    params = read_probe(outputs["netlist"])
    return Reading(record.size, params["nr_r"], params["w"], params["s"], params["d"], match, outputs["log"])


def read_back(size, folder, schematic=None):
    """Draw one spiral, run the kit's deck on it in folder and return what the deck read.

    The verdict is against schematic, which is the drawn geometry unless given.
    """
    layout, record = probe_layout(size)
    return run_probe(layout, record, schematic or size, folder)


def read_back_problems(reading, tolerance=READ_BACK_TOLERANCE):
    """Problems where the deck read w, s or d more than tolerance from the drawing, or nr_r a turn or more off."""
    drawn = reading.drawn
    problems = []
    for name, key in (("w", "width"), ("s", "spacing"), ("d", "inner_diameter")):
        read, true = getattr(reading, key), getattr(drawn, key)
        if not math.isfinite(read) or abs(read - true) > tolerance * true:
            problems.append(f"{name} read {read:g} um against {true:g} um drawn")
    if not math.isfinite(reading.turns) or abs(reading.turns - drawn.turns) >= 1:
        problems.append(f"nr_r read {reading.turns:g} against {drawn.turns} turns drawn")
    return problems


def read_back_table(readings):
    header = ("drawn n", "drawn w", "drawn s", "drawn d", "read n", "read w", "read s", "read d", "LVS")
    rows = [header]
    for reading in readings:
        drawn = reading.drawn
        rows.append((f"{drawn.turns}", f"{drawn.width:g}", f"{drawn.spacing:g}", f"{drawn.inner_diameter:g}",
                     f"{reading.turns:g}", f"{reading.width:g}", f"{reading.spacing:g}",
                     f"{reading.inner_diameter:g}", "match" if reading.match else "no match"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def main_read_back(build):
    readings, failed = [], []
    for values in READ_BACK_SIZES:
        size = Spiral(*values)
        folder = Path(build) / f"n{size.turns}"
        print(f"read-back: n={size.turns} w={size.width:g} s={size.spacing:g} d={size.inner_diameter:g}, "
              f"kit LVS deck in {folder}")
        reading = read_back(size, folder)
        readings.append(reading)
        problems = read_back_problems(reading)
        if not reading.match:
            problems.append("the deck does not match the drawn geometry")
        failed += [f"n={size.turns}: {problem}" for problem in problems]
    print()
    print(f"Kit LVS deck read-back of the symmetric spiral ({READ_BACK_COMMAND}), lengths in um")
    print()
    for line in read_back_table(readings):
        print(line)
    if failed:
        raise ExtractError("read-back: " + "; ".join(failed))
    return 0
