# Reference netlist for the kit's deck
from beisize.extract import devices, inductors


def reference_netlist(subckt, traces, source):
    """Reference for the kit's deck: spirals as its inductor, the other devices by their letter."""
    lines = [f"* Reference for the kit's LVS deck, from {source}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for instance in subckt.instances:
        if instance.model == devices.SPIRAL:
            lines.append(inductors.reference_line(instance, traces))
        else:
            lines.append(devices.reference_line(instance))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
