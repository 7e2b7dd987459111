# Cell extraction
import math
import shutil
from pathlib import Path

from beisize.checks import spirals
from beisize.extract import deck, devices, feeds, gates, inductors, pads, record, wiring
from beisize.extract.devices import MIM, MOS, RPPD, SPIRAL, base_name
from beisize.extract.errors import ExtractError
from beisize.extract.netlists import read_extracted, read_schematic
from beisize.extract.network import Network
from beisize.extract.reference import reference_netlist

COMMAND = "beisize extract"
LVS_FOLDER = "extract_lvs"

# pins that sit on the substrate, whose one net takes the wiring and pad capacitance
SUBSTRATE_PINS = {SPIRAL: "sub", MOS: "b", RPPD: "sub"}


def substrate_net(subckt, schematic_path):
    """The one net of every substrate pin, or the vss port of a cell without such pins."""
    nets = {dict(zip(devices.PINS[instance.model], instance.nodes)).get(SUBSTRATE_PINS[instance.model])
            for instance in subckt.instances if instance.model in SUBSTRATE_PINS
            and len(instance.nodes) == len(devices.PINS[instance.model])}
    if not nets:
        nets = {port for port in subckt.ports if port.lower() == "vss"}
    if len(nets) != 1:
        raise ExtractError(f"{schematic_path}: the substrate pins of the spirals, transistors and resistors "
                           f"name {len(nets)} nets, and there is no single vss port; the wiring "
                           "capacitance needs one ground")
    return nets.pop()


def parallel(subckt, instance, device):
    """The schematic instances that one extracted device stands for.

    The deck merges equal MIMs and resistors in parallel into one device with
    m, paired with the first of them, so the extraction lists each again.
    """
    count = device.params.get("m", 1.0)
    if count == 1.0:
        return [instance]
    group = [other for other in subckt.instances if other.model == instance.model
             and other.nodes == instance.nodes and other.params == instance.params]
    if instance.model not in (MIM, RPPD) or count != len(group):
        raise ExtractError(f"extracted {device.model} {device.name} has m = {count:g}, and {len(group)} "
                           f"schematic devices like {instance.name} lie in parallel")
    return group


def schematic_names(subckt, nets):
    """{deck net: schematic net as the schematic spells it} of the deck's matched nets."""
    by_name = {port.upper(): port for port in subckt.ports}
    for instance in subckt.instances:
        for node in instance.nodes:
            by_name.setdefault(node.upper(), node)
    return {deck_net: by_name[name.upper()] for deck_net, name in nets.items() if name.upper() in by_name}


def pair_devices(subckt, extracted, paired, nets, traced, schematic_path):
    """Each extracted device under its schematic name, on the schematic's nets."""
    names = schematic_names(subckt, nets)

    def schematic_net(net):
        if net not in names:
            raise ExtractError(f"extracted net {net} has no schematic net")
        return names[net]

    instances = {base_name(instance.name).upper(): instance for instance in subckt.instances}
    parts, used, taken = [], set(), set()
    for device in extracted:
        matches = [pair for pair in paired
                   if pair["model"] == device.model and pair["nets"] == device.nets
                   and all(math.isclose(pair["params"].get(key, math.nan), value, rel_tol=1e-6, abs_tol=1e-9)
                           for key, value in device.params.items() if key in pair["params"])
                   and id(pair) not in used]
        if not matches:
            raise ExtractError(f"extracted device {device.name} ({device.model}) has no partner in the schematic")
        pair = matches[0]
        used.add(id(pair))
        instance = instances.get(pair["name"].upper())
        if instance is None:
            raise ExtractError(f"schematic device {pair['name']} is not in {schematic_path}")
        if devices.DECK_CLASS.get(instance.model) != device.model:
            raise ExtractError(f"extracted {device.model} {device.name} stands for {instance.name}, "
                               f"a {instance.model}")
        pins, swapped = devices.pin_nets(instance, device.model, pair["terminals"], device.nets, schematic_net)
        for member in parallel(subckt, instance, device):
            if member.name in taken:
                raise ExtractError(f"{member.name} stands for two extracted devices")
            taken.add(member.name)
            if instance.model == SPIRAL:
                parts.append(inductors.spiral_part(member, pins, traced[base_name(member.name)]))
            elif instance.model == MIM:
                parts.append(devices.mim_part(member, device, pins))
            elif instance.model == MOS:
                parts.append(devices.mos_part(member, device, pins, swapped))
            elif instance.model == RPPD:
                parts.append(devices.rppd_part(member, device, pins))
            else:
                raise ExtractError(f"extracted device {device.name}: no rule for {device.model}")
            print(f"extract: {device.name} ({device.model}) is {member.name} on "
                  f"{' '.join(f'{pin}={net}' for pin, net in pins.items())}")
    if len(parts) != len(subckt.instances):
        raise ExtractError(f"{len(parts)} devices extracted for {len(subckt.instances)} in the schematic")
    return parts


# suffix of the netlist that keeps the feeds' L and K and the spirals' mutuals
INDUCTIVE = "_inductive"


def extracted_netlist(subckt, inputs, lines, capacitance, ground):
    text = [f"* Generated by '{COMMAND} {subckt.name}' from " + ", ".join(str(path) for path in inputs),
            f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    text += lines
    number = 0
    for net in subckt.ports + sorted(set(capacitance) - set(subckt.ports)):
        if net == ground or net not in capacitance:
            continue
        number += 1
        text.append(f"Cw{number} {net} {ground} {capacitance[net]['capacitance']:.6e}")
    text.append(".ends")
    return "\n".join(text) + "\n"


def extract(cell, build, sizes_path, out=None):
    build = Path(build)
    gds = build / f"{cell}.gds"
    schematic_path = build / f"{cell}.spice"
    record_path = build / f"{cell}.spirals.json"
    out = Path(out) if out else build / f"{cell}_extracted.spice"

    # drop the old netlist first, so that a failure leaves none
    for stale in (out, out.with_name(f"{out.stem}{INDUCTIVE}{out.suffix}")):
        if stale.exists():
            stale.unlink()
    for path in (gds, schematic_path, record_path):
        if not path.is_file():
            raise ExtractError(f"input not found: {path}")

    # read the schematic and the record
    print(f"extract: reading {schematic_path}")
    subckt = read_schematic(schematic_path, cell)
    ground = substrate_net(subckt, schematic_path)
    data = record.read(record_path)
    coils = [instance for instance in subckt.instances if instance.model == SPIRAL]
    if (coils or data["spirals"]) and not Path(sizes_path).is_file():
        raise ExtractError(f"input not found: {sizes_path}")
    inductors.check_sizes(coils, schematic_path, sizes_path)

    # trace the spirals
    traced = {}
    if coils or data["spirals"]:
        print(f"extract: tracing spirals in {gds}")
        traced = inductors.trace(gds, sizes_path, record_path, cell, coils)
    traces = {name: result.trace for name, result in traced.items()}

    # run the kit's deck
    run_dir = build / LVS_FOLDER
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    reference = run_dir / f"{cell}_reference.cdl"
    reference.write_text(reference_netlist(subckt, traces, schematic_path))
    print(f"extract: running the kit's LVS deck in {run_dir}")
    outputs = deck.run_deck(gds, reference, run_dir, cell)
    deck.read_outcome(outputs["log"])
    nets, paired = deck.read_cross_reference(outputs["lvsdb"], cell)
    _, extracted = read_extracted(outputs["netlist"], cell)
    print(f"extract: LVS matches, {len(extracted)} devices extracted")

    # name the devices and nets as in the schematic
    parts = pair_devices(subckt, extracted, paired, nets, traced, schematic_path)
    network = Network(subckt, parts, ground)

    # wiring capacitance
    print("extract: wiring capacitance")
    capacitance = wiring.wiring_capacitance(gds, cell, pads=pads.pad_boxes(data["pads"]), lvsdb=outputs["lvsdb"],
                                            names=schematic_names(subckt, nets))
    for net, value in capacitance.items():
        if net not in network.nets:
            raise ExtractError(f"wiring net {net} is not in the schematic")
        print(f"extract: {net} {value['capacitance'] * 1e15:.3f} fF")

    # feeds, gates and pads
    pad_nodes, figures = feeds.add_feeds(network, data["feeds"], data["pads"])
    for figure in figures:
        print(f"extract: feed {figure['feed']} of {figure['net']}, {figure['from']} to {figure['to']}: "
              f"{figure['resistance']:.4g} ohm, {figure['inductance'] * 1e12:.4g} pH")
    for name, value in gates.add_gate_resistors(network, subckt.instances, record.transistors(data)).items():
        print(f"extract: {name} gate {value:.4g} ohm")
    if data["pads"]:
        layout, top = spirals.read_layout(gds, cell)
        pads.add_pads(network, layout, top, data["pads"], pad_nodes)

    # write the full netlist, then the one without feed L that signoff judges
    inputs = [gds, schematic_path, record_path] + ([Path(sizes_path)] if traced else [])
    lines = network.lines()
    if figures:
        pairs = inductors.mutuals(traced)
        for name_a, name_b, henries in pairs:
            print(f"extract: spirals {name_a} and {name_b} mutual {henries * 1e12:.3f} pH")
        full = out.with_name(f"{out.stem}{INDUCTIVE}{out.suffix}")
        full.write_text(extracted_netlist(subckt, inputs, inductors.with_coupling(lines, traced, pairs),
                                          capacitance, ground))
        print(f"extract: wrote {full}, with the feeds' L and K and the spirals' mutual inductance")
        lines = feeds.without_inductance(lines)
    out.write_text(extracted_netlist(subckt, inputs, lines, capacitance, ground))
    print(f"extract: wrote {out}" + (", with the feeds' R only" if figures else ""))
    return out
