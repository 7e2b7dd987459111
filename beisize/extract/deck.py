# Kit LVS deck
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from beisize import kit
from beisize.extract.errors import ExtractError

KIT = "ihp-sg13g2"
LVS_TIMEOUT = 900
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"


def kit_deck():
    root = kit.pdk_root() / KIT
    deck = root / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise ExtractError(f"kit LVS deck not found: {deck}")
    return deck


def run_deck(gds, reference, run_dir, cell, timeout=LVS_TIMEOUT):
    """Run the kit's KLayout LVS deck in deep mode; return the run folder's outputs."""
    command = [sys.executable, str(kit_deck()), f"--layout={Path(gds).resolve()}",
               f"--netlist={Path(reference).resolve()}", f"--run_dir={Path(run_dir).resolve()}",
               f"--topcell={cell}", "--run_mode=deep"]
    transcript = Path(run_dir) / "run_lvs.out"
    try:
        with transcript.open("w") as out:
            out.write(" ".join(command) + "\n")
            out.flush()
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"kit LVS deck timed out after {timeout} s, see {transcript}") from None
    except OSError as error:
        raise ExtractError(f"kit LVS deck could not start: {error}") from None
    if done.returncode != 0:
        raise ExtractError(f"kit LVS deck failed with exit code {done.returncode}, see {transcript}")
    stem = Path(gds).name.split(".")[0]
    outputs = {"log": Path(run_dir) / f"{stem}.log", "lvsdb": Path(run_dir) / f"{stem}.lvsdb",
               "netlist": Path(run_dir) / f"{stem}_extracted.cir", "transcript": transcript}
    for key in ("log", "lvsdb", "netlist"):
        if not outputs[key].is_file():
            raise ExtractError(f"kit LVS deck wrote no {outputs[key].name}, see {transcript}")
    return outputs


# verdict

def deck_verdict(log_path):
    """True on the deck's match line, False on its mismatch line, raise on neither."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise ExtractError(f"kit LVS deck log unreadable: {error}") from None
    if NO_MATCH in text:
        return False
    if MATCH not in text:
        raise ExtractError(f"kit LVS deck: no match or mismatch line in {log_path}")
    return True


def read_outcome(log_path):
    """True on the deck's match line, raise on its mismatch line or on neither.

    The deck exits with 0 on a mismatch too, so only the log tells.
    """
    if not deck_verdict(log_path):
        raise ExtractError(f"kit LVS deck: netlists don't match, see {log_path}")
    return True


# cross-reference

def read_cross_reference(lvsdb_path, cell):
    """Net and device pairs of the deck's LVS database, failing on any mismatch.

    Each device pair carries the reference name, the deck's class, the layout
    nets in the order of the class's terminals and the layout parameters.
    """
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb_path))
    except RuntimeError as error:
        raise ExtractError(f"{lvsdb_path}: cannot read the LVS database: {error}") from None
    xref = lvs.xref()
    if xref is None:
        raise ExtractError(f"{lvsdb_path}: no cross-reference")
    nets, devices, problems = {}, [], []
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if pair.status() != db.NetlistCrossReference.Match:
            problems.append(f"circuit {layout and layout.name} / {schematic and schematic.name} does not match")
        if not layout or layout.name != cell:
            continue

        # pair the nets
        for net_pair in xref.each_net_pair(pair):
            if net_pair.status() != db.NetlistCrossReference.Match or not net_pair.first() or not net_pair.second():
                problems.append(f"net {net_pair.first() and net_pair.first().expanded_name()} / "
                                f"{net_pair.second() and net_pair.second().name} does not match")
                continue
            nets[net_pair.first().expanded_name()] = net_pair.second().name

        # pair the devices
        for device_pair in xref.each_device_pair(pair):
            extracted, reference = device_pair.first(), device_pair.second()
            if device_pair.status() != db.NetlistCrossReference.Match or not extracted or not reference:
                problems.append(f"device {extracted and extracted.expanded_name()} / "
                                f"{reference and reference.name} does not match")
                continue
            definitions = extracted.device_class().terminal_definitions()
            terminals = [extracted.net_for_terminal(definition.id()) for definition in definitions]
            devices.append({
                "name": reference.name,
                "model": extracted.device_class().name.lower(),
                "terminals": [definition.name.lower() for definition in definitions],
                "nets": [net.expanded_name() if net else "" for net in terminals],
                "params": {definition.name.lower(): extracted.parameter(definition.name)
                           for definition in extracted.device_class().parameter_definitions()},
            })
    if problems:
        raise ExtractError(f"{lvsdb_path}: " + "; ".join(problems))
    if not nets:
        raise ExtractError(f"{lvsdb_path}: no matched nets of {cell}")
    return nets, devices
