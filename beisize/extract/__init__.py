# Own extraction
from beisize.extract.cell import COMMAND, LVS_FOLDER, extract, extracted_netlist
from beisize.extract.cli import main
from beisize.extract.deck import deck_verdict, kit_deck, read_cross_reference, read_outcome, run_deck
from beisize.extract.errors import ExtractError
from beisize.extract.inductors import DECK_INDUCTOR, MODEL, deck_inductor, deck_order, schematic_spiral
from beisize.extract.netlists import Device, Instance, Subckt, read_extracted, read_schematic, spice_number
from beisize.extract.readback import (PROBE, READ_BACK_SIZES, Reading, probe_layout, read_back, read_back_problems,
                                      read_probe, run_probe)
from beisize.extract.reference import reference_netlist
from beisize.extract.wiring import plate_capacitance, wiring_capacitance
