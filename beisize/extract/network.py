# Extracted network
from beisize.extract.devices import PINS
from beisize.extract.errors import ExtractError


class Network:
    """The extracted devices under their schematic names, and the parasitic elements between their pins."""

    def __init__(self, subckt, parts, ground):
        self.subckt = subckt
        self.parts = {part.base: part for part in parts}
        self.ground = ground
        self.elements = []
        self.nets = set(subckt.ports)
        for part in parts:
            self.nets.update(part.pins.values())
        self.taken = set(self.nets)

    def node(self, wanted):
        """A new internal node named after wanted, clear of every net and node so far."""
        name, number = wanted, 1
        while name in self.taken:
            number += 1
            name = f"{wanted}_{number}"
        self.taken.add(name)
        return name

    def part(self, base):
        if base not in self.parts:
            raise ExtractError(f"no extracted device {base}")
        return self.parts[base]

    def has_pin(self, base, pin):
        return base in self.parts and pin in PINS[self.parts[base].model]

    def add(self, line):
        name = line.split()[0]
        if any(element.split()[0].upper() == name.upper() for element in self.elements):
            raise ExtractError(f"element {name} is written twice")
        self.elements.append(line)

    def lines(self):
        """Device lines, each spiral's plates at its pins, then the parasitic elements."""
        lines = []
        for part in self.parts.values():
            lines.append(part.line())
        for part in self.parts.values():
            for name, pin, value in part.plates:
                lines.append(f"{name} {part.pins[pin]} {part.pins['sub']} {value:.6e}")
        return lines + self.elements
