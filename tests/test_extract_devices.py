# Own extraction of the LNA's devices and netlist reading
import json
import shutil
from pathlib import Path

import pytest

import benchrun
from beisize import extract, primitives, sizes
from beisize.extract import cell as extraction
from beisize.extract import netlists
from beisize.layout import primitives as drawn

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "extract_devices"
# the schematic search's sizes, which the figures below are written for, so that a new search moves none
LNA_SIZES = ROOT / "design" / "search" / "stage2.toml"

# the primitive cells' ports as the LNA's pins
NETS = {"m1": {"d": "d", "g": "g", "s": "s", "b": "vss"}, "rb2": {"a": "a", "b": "b"}}


def layout_record(cell, entry):
    """The LNA generator's record for a primitive cell, from the primitive's own record."""
    device = entry["record"]
    record = {"cell": cell, "unit": "um", "ports": entry["ports"], "spirals": []}
    if device["model"] == "sg13_lv_nmos":
        record["transistors"] = [{
            "instance": "M1", "model": device["model"], "nets": NETS[cell], "fingers": device["fingers"],
            "finger_width": device["finger_width"], "length": device["length"],
            "gate_resistance_ohm": device["gate_resistance_ohm"]}]
    elif device["model"] == "rppd":
        record["resistors"] = [{"instance": "Rb2", "model": "rppd", "nets": NETS[cell],
                                "width": device["width"], "length": device["length"]}]
    return record


def primitive(cell, name=None):
    """A primitive cell drawn at the LNA's sizes, its schematic and its layout record, in a fresh folder."""
    folder = benchrun.fresh(BUILD / (name or cell))
    data = sizes.read_lna(LNA_SIZES)
    print(f"extract: drawing {cell} at the sizes of {LNA_SIZES.name} into {folder}")
    (folder / f"{cell}.spice").write_text(primitives.subcircuit(cell, data))
    _, record_path = drawn.write_cell(cell, data, folder)
    entry = json.loads(record_path.read_text())
    (folder / f"{cell}.spirals.json").write_text(json.dumps(layout_record(cell, entry), indent=1) + "\n")
    return folder, entry["record"]


def run(cell, folder):
    try:
        code = extract.main([cell, "--build", str(folder)])
    except SystemExit as failure:
        pytest.fail(f"{cell} was refused: {failure.code}")
    assert code == 0
    lines = (folder / f"{cell}_extracted.spice").read_text().splitlines()
    print("\n".join(lines))
    return lines


def elements(lines):
    return {line.split()[0]: line.split() for line in lines if line and line[0] not in "*."}


def test_mos_cell_extracts_with_sizes_nets_and_gate_resistance():
    folder, device = primitive("m1")
    lines = run("m1", folder)
    found = elements(lines)
    assert lines[1] == ".subckt m1 d g s vss"

    # the transistor under its schematic name, with the drawn sizes, its gate behind the resistor
    mos = found["XM1"]
    print(f"extract: {' '.join(mos)}")
    assert mos[1:6] == ["d", "M1_gate", "s", "vss", "sg13_lv_nmos"]
    params = dict(word.split("=") for word in mos[6:])
    assert netlists.spice_number(params["w"]) == pytest.approx(260e-6, rel=1e-9)
    assert netlists.spice_number(params["l"]) == pytest.approx(0.13e-6, rel=1e-9)
    assert params["ng"] == "52" and params["m"] == "1"
    assert netlists.spice_number(params["as"]) > 0 and netlists.spice_number(params["pd"]) > 0

    # Hand calculation: channel poly R W / (12 L) over 52 fingers fed at both ends, one
    # poly contact a finger end in parallel, plus the end pieces and the Metal1 strap of the record.
    resistance = device["gate_resistance_ohm"]
    channel = 7.0 * 5.0 / (12 * 0.13) / 52
    contacts = 15.0 / (2 * 52)
    hand = channel + contacts + resistance["poly_ends"] + resistance["strap"]
    print(f"extract: gate resistor {found['RgM1'][3]} ohm, hand {hand:.4f} ohm")
    assert found["RgM1"][1:3] == ["g", "M1_gate"]
    assert float(found["RgM1"][3]) == pytest.approx(hand, rel=2e-3)


def test_rppd_cell_extracts_with_sizes_and_nets():
    folder, _ = primitive("rb2")
    lines = run("rb2", folder)
    found = elements(lines)
    assert lines[1] == ".subckt rb2 a b vss"
    assert found["XRb2"] == ["XRb2", "a", "b", "vss", "rppd", "w=2e-6", "l=1.65e-6", "m=1", "b=0"]
    reference = (folder / extract.LVS_FOLDER / "rb2_reference.cdl").read_text()
    assert "RRb2 a b vss rppd w=2u l=1.65u m=1 b=0" in reference.splitlines()


def test_parallel_mims_come_back_one_by_one():
    # The deck merges the seven equal Cbs plates into one device with m = 7.
    folder, _ = primitive("cbs")
    lines = run("cbs", folder)
    plates = [line.split() for line in lines if line.startswith("XCbs")]
    assert [plate[0] for plate in plates] == [f"XCbs{number}" for number in range(1, 8)]
    assert all(plate[1:] == ["t", "vss", "cap_cmim", "w=53.9e-6", "l=53.9e-6", "m=1"] for plate in plates)
    deck = (folder / extract.LVS_FOLDER / "cbs_extracted.cir").read_text()
    assert " m=7" in deck


def test_garbled_deck_netlist_refuses_the_netlist(monkeypatch):
    folder, _ = primitive("rb2", "garbled_deck")
    real = extraction.deck.run_deck

    # Deliberate fault: the deck's netlist loses the unit of w after a true run.
    def garbled(*args, **kwargs):
        outputs = real(*args, **kwargs)
        text = outputs["netlist"].read_text()
        assert " w=2u " in text
        outputs["netlist"].write_text(text.replace(" w=2u ", " w=2 "))
        return outputs

    monkeypatch.setattr(extraction.deck, "run_deck", garbled)
    out = folder / "rb2_extracted.spice"
    out.write_text("* stale netlist from an earlier run\n")
    with pytest.raises(SystemExit) as failure:
        extract.main(["rb2", "--build", str(folder)])
    print(f"extract: refused as expected: {failure.value.code}")
    assert "w=2 does not carry the unit" in str(failure.value.code)
    assert not out.exists()


def test_transistor_without_a_record_refuses():
    folder, _ = primitive("m1", "m1_no_record")
    record = json.loads((folder / "m1.spirals.json").read_text())
    record["transistors"] = []
    (folder / "m1.spirals.json").write_text(json.dumps(record))
    out = folder / "m1_extracted.spice"
    out.write_text("* stale netlist from an earlier run\n")
    with pytest.raises(SystemExit) as failure:
        extract.main(["m1", "--build", str(folder)])
    print(f"extract: refused as expected: {failure.value.code}")
    assert "no transistor M1 in the layout record" in str(failure.value.code)
    assert not out.exists()


# netlist reading

@pytest.mark.parametrize("case, words", [
    ("absent.spice", ["schematic netlist not found"]),
    ("extract_schematic_garbled.spice", ["extract_schematic_garbled.spice:4", "cannot read l="]),
    ("extract_schematic_unclosed.spice", ["extract_schematic_unclosed.spice:2", "has no .ENDS"]),
    ("extract_symmetric_trap.spice", ["no complete .subckt other"]),
])
def test_schematic_reading_fails_with_the_place(case, words):
    cell = "other" if case == "extract_symmetric_trap.spice" else "trap"
    with pytest.raises(extract.ExtractError) as failure:
        extract.read_schematic(CASES / case, cell)
    print(f"extract: {case}: {failure.value}")
    for word in words:
        assert word in str(failure.value)


@pytest.mark.parametrize("case, cell, words", [
    ("absent.cir", "trap", ["deck netlist not found"]),
    ("extract_deck_garbled_line.cir", "trap", ["extract_deck_garbled_line.cir:5", "cannot read d=",
                                                "2$2 t x vss inductor"]),
    ("extract_unclosed.cir", "trap", ["extract_unclosed.cir:3", "no .ENDS"]),
    ("extract_garbled.cir", "other", ["no .SUBCKT other"]),
])
def test_deck_netlist_reading_fails_with_the_place(case, cell, words):
    with pytest.raises(extract.ExtractError) as failure:
        extract.read_extracted(CASES / case, cell)
    print(f"extract: {case}: {failure.value}")
    for word in words:
        assert word in str(failure.value)


def test_schematic_reads_every_device_of_the_lna():
    subckt = extract.read_schematic(CASES / "extract_lna.spice", "lna")
    found = {instance.name: instance for instance in subckt.instances}
    print(f"extract: {len(found)} instances, ports {subckt.ports}")
    assert subckt.ports == ["rfin", "rfout", "vdd", "vss"]
    assert len(found) == 24
    assert found["XM1"].nodes == ["y", "n1", "s1", "vss"] and found["XM1"].model == "sg13_lv_nmos"
    assert found["XM1"].params == {"w": "260e-6", "l": "0.13e-6", "ng": "52", "m": "1"}
    assert found["XRb2"].nodes == ["vdd", "x", "vss"] and found["XRb2"].params["b"] == "0"
    assert found["XCin"].model == "cap_cmim" and found["XLs"].nodes == ["s1", "vss", "vss"]


def test_deck_netlist_names_and_nets_survive():
    devices = extract.read_extracted(CASES / "extract_hierarchy.cir", "trap")[1]
    print(f"extract: {devices}")
    assert [(device.name, device.model, device.nets) for device in devices] == [
        ("X$1/1$1", "inductor", ["x", "t", "X$1/$3"]),
        ("M$2", "sg13_lv_nmos", ["s", "g", "d", "vss"]),
    ]
    assert devices[1].params == {"l": 0.13, "w": 10.0, "as": 2.5, "ad": 2.5, "ps": 11.0, "pd": 11.0,
                                 "rfmode": 0.0}
