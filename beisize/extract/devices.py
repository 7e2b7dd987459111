# Kit devices
from dataclasses import dataclass, field

from beisize.extract.errors import ExtractError
from beisize.extract.netlists import spice_number

MIM = "cap_cmim"
MOS = "sg13_lv_nmos"
RPPD = "rppd"
SPIRAL = "inductor2"

# schematic pins in SPICE order, the deck's class and the reference's element letter
PINS = {MIM: ("top", "bottom"), MOS: ("d", "g", "s", "b"), RPPD: ("a", "b", "sub"), SPIRAL: ("la", "lb", "sub")}
DECK_CLASS = {MIM: "cap_cmim", MOS: "sg13_lv_nmos", RPPD: "rppd", SPIRAL: "inductor"}
PREFIX = {MIM: "C", MOS: "M", RPPD: "R", SPIRAL: "L"}

# the deck's terminals of each class, as the schematic pins they stand for
TERMINALS = {
    "cap_cmim": {"mim_top": "top", "mim_btm": "bottom"},
    "sg13_lv_nmos": {"s": "s", "g": "g", "d": "d", "b": "b"},
    "rppd": {"rppd_1": "a", "rppd_2": "b", "rppd_sub": "sub"},
    "inductor": {"inductor_1": "first", "inductor_2": "second", "inductor_sub": "sub"},
}

# pins that the device leaves interchangeable
SWAPPABLE = {MOS: ("d", "s"), RPPD: ("a", "b")}


@dataclass
class Part:
    """One device of the extracted netlist, under its schematic name, with a node for each pin."""
    name: str
    model: str
    pins: dict
    params: str
    plates: list = field(default_factory=list)

    @property
    def base(self):
        return base_name(self.name)

    def line(self):
        return f"{self.name} {' '.join(self.pins[pin] for pin in PINS[self.model])} {self.model} {self.params}"


def base_name(name):
    return name[1:] if name[:1].upper() == "X" else name


def fmt(value):
    return f"{value:.6g}"


def _numbers(instance, keys, model):
    try:
        return [spice_number(instance.params[key]) for key in keys]
    except (KeyError, ValueError) as error:
        raise ExtractError(f"{instance.name}: {model} {', '.join(keys)} unreadable ({error})") from None


def _single(instance, model, what):
    multiplier = spice_number(instance.params.get("m", "1"))
    if multiplier != 1:
        raise ExtractError(f"{instance.name}: {model} with m = {multiplier:g}; {what}")


def _nodes(instance, model):
    if len(instance.nodes) != len(PINS[model]):
        raise ExtractError(f"{instance.name}: {model} needs {' '.join(PINS[model])}, "
                           f"read {len(instance.nodes)} nodes")


# schematic sizes

def schematic_mim(instance):
    """Width and length of a schematic cap_cmim, um."""
    _nodes(instance, MIM)
    width, length = (value * 1e6 for value in _numbers(instance, ("w", "l"), MIM))
    _single(instance, MIM, "draw and list each unit")
    return width, length


def schematic_mos(instance):
    """Total width and length (um) and finger count of a schematic sg13_lv_nmos."""
    _nodes(instance, MOS)
    width, length = (value * 1e6 for value in _numbers(instance, ("w", "l"), MOS))
    fingers = spice_number(instance.params.get("ng", "1"))
    if fingers != int(fingers) or fingers < 1:
        raise ExtractError(f"{instance.name}: ng = {fingers:g} is not a whole number of fingers")
    _single(instance, MOS, "list each device")
    return width, length, int(fingers)


def schematic_rppd(instance):
    """Width and length of a straight schematic rppd, um."""
    _nodes(instance, RPPD)
    width, length = (value * 1e6 for value in _numbers(instance, ("w", "l"), RPPD))
    bends = spice_number(instance.params.get("b", "0"))
    if bends != 0:
        raise ExtractError(f"{instance.name}: rppd with b = {bends:g}; only straight bodies are drawn")
    _single(instance, RPPD, "list each resistor")
    return width, length


# reference lines for the deck

def reference_line(instance):
    """The deck's line for a MIM, MOS or rppd of the schematic.

    The deck reads an X line as a subcircuit call, so each device is written
    with its element letter (a MOS as XM1 failed LVS, as M1 it matched).
    """
    base = base_name(instance.name)
    nodes = " ".join(instance.nodes)
    if instance.model == MIM:
        width, length = schematic_mim(instance)
        return f"C{base} {nodes} {MIM} w={fmt(width)}u l={fmt(length)}u m=1"
    if instance.model == MOS:
        width, length, fingers = schematic_mos(instance)
        return f"M{base} {nodes} {MOS} w={fmt(width)}u l={fmt(length)}u ng={fingers} m=1"
    if instance.model == RPPD:
        width, length = schematic_rppd(instance)
        return f"R{base} {nodes} {RPPD} w={fmt(width)}u l={fmt(length)}u m=1 b=0"
    raise ExtractError(f"{instance.name}: no extraction rule for model {instance.model}")


# extracted devices

def schematic_pins(instance):
    return dict(zip(PINS[instance.model], instance.nodes))


def pin_nets(instance, deck_class, terminals, nets, net_of):
    """Schematic nets of an extracted device's pins, with interchangeable pins put in the schematic's order."""
    names = TERMINALS[deck_class]
    if len(terminals) != len(nets) or set(terminals) != set(names):
        raise ExtractError(f"extracted {deck_class} of {instance.name} has terminals {terminals}")
    nets = {names[terminal]: net_of(net) for terminal, net in zip(terminals, nets)}
    pair = SWAPPABLE.get(instance.model)
    if pair:
        wanted = schematic_pins(instance)
        first, second = pair
        if (nets[first], nets[second]) == (wanted[second], wanted[first]) and wanted[first] != wanted[second]:
            nets[first], nets[second] = nets[second], nets[first]
            return nets, True
    return nets, False


def mim_part(instance, device, nets):
    params = f"w={fmt(device.params['w'])}e-6 l={fmt(device.params['l'])}e-6 m=1"
    return Part(instance.name, MIM, nets, params)


def mos_part(instance, device, nets, swapped):
    """The drawn MOS, with its junctions from the deck (um2 and um) in the kit's units.

    The kit's model takes as, ad, ps and pd as given, without its finger
    correction, so the deck's drawn figures go in as they are.
    """
    _, _, fingers = schematic_mos(instance)
    values = device.params
    source, drain = ("ad", "as") if swapped else ("as", "ad")
    source_edge, drain_edge = ("pd", "ps") if swapped else ("ps", "pd")
    params = (f"w={fmt(values['w'])}e-6 l={fmt(values['l'])}e-6 ng={fingers} m=1 "
              f"as={fmt(values[source])}e-12 ad={fmt(values[drain])}e-12 "
              f"ps={fmt(values[source_edge])}e-6 pd={fmt(values[drain_edge])}e-6")
    return Part(instance.name, MOS, nets, params)


def rppd_part(instance, device, nets):
    values = device.params
    if values.get("b", 0.0) != 0.0:
        raise ExtractError(f"extracted rppd {device.name} has b = {values['b']:g}")
    params = f"w={fmt(values['w'])}e-6 l={fmt(values['l'])}e-6 m=1 b=0"
    return Part(instance.name, RPPD, nets, params)
