# Gate resistance
from beisize.extract.devices import MOS, schematic_mos
from beisize.extract.errors import ExtractError


def add_gate_resistors(network, instances, transistors):
    """Put each transistor's drawn gate resistance between its gate net and its gate.

    transistors is the layout record's {instance: entry}; every MOS of the
    schematic needs an entry with the same finger count.
    """
    added = {}
    for instance in instances:
        if instance.model != MOS:
            continue
        part = network.part(instance.name[1:] if instance.name[:1].upper() == "X" else instance.name)
        entry = transistors.get(part.base)
        if entry is None:
            raise ExtractError(f"{instance.name}: no transistor {part.base} in the layout record, "
                               "so no gate resistance")
        _, _, fingers = schematic_mos(instance)
        if entry["fingers"] != fingers:
            raise ExtractError(f"{instance.name}: {fingers} fingers in the schematic, {entry['fingers']} "
                               "in the layout record")
        total = entry["gate_resistance_ohm"]["total"]
        if total <= 0:
            raise ExtractError(f"{instance.name}: gate resistance {total:g} ohm in the layout record")
        gate = part.pins["g"]
        inner = network.node(f"{part.base}_gate")
        network.add(f"Rg{part.base} {gate} {inner} {total:.6g}")
        part.pins["g"] = inner
        added[part.base] = total
    extra = sorted(set(transistors) - {name for name in added})
    if extra:
        raise ExtractError(f"transistors {extra} of the layout record are not in the schematic")
    return added
