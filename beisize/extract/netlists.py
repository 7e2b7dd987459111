# Netlist reading
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import SpiceEditor
from spicelib.editor.editor_errors import MissingExpectedClauseError, UnrecognizedSyntaxError
from spicelib.editor.spice_components import SpiceComponent

from beisize.extract.errors import ExtractError

# unit letters that the deck's netlist writer puts after each parameter
DECK_UNITS = {"w": "u", "l": "u", "s": "u", "d": "u", "ps": "u", "p": "u", "a": "p",
              "as": "p", "ad": "p", "pd": "u", "wfeed": "u"}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
_DECK_NAME = re.compile(r"^(\S+)")
PARSE_ERRORS = (SyntaxError, UnrecognizedSyntaxError, MissingExpectedClauseError, AssertionError,
                UnicodeDecodeError, ValueError, KeyError, IndexError)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """One device of the deck's extracted netlist, flattened to top-level nets."""
    name: str
    model: str
    nets: list
    params: dict


def spice_number(text):
    match = _NUMBER.fullmatch(str(text).strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SCALE.get(suffix, 1.0)


# structure

def _places(text):
    """Line numbers of each physical line's text, and the .subckt lines with their names.

    spicelib drops a subcircuit that has no .ends without a word when it reads
    a file without .end, as both the schematic and the deck's netlist are, so
    the .subckt lines are listed here to name the one that went missing.
    """
    lines, opened = {}, []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        lines.setdefault(line, number)
        words = line.split()
        if words and words[0].lower() == ".subckt":
            opened.append((words[1] if len(words) > 1 else "", number))
    return lines, opened


def _place(path, lines, text):
    """path:line of the physical line that starts an element's text."""
    first = str(text).strip().splitlines()[0].strip() if str(text).strip() else ""
    number = lines.get(first)
    return f"{path}:{number}" if number else str(path)


def _load(path, text):
    """spicelib's reading of a netlist held in text, failing with the place."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / Path(path).name
        copy.write_text(text)
        try:
            return SpiceEditor(copy, encoding="utf-8", include_file=True)
        except PARSE_ERRORS as error:
            lines, _ = _places(text)
            quoted = re.search(r'line:? "(.*?)\s*"', str(error), re.S)
            where = _place(path, lines, quoted.group(1)) if quoted else str(path)
            raise ExtractError(f"{where}: cannot read the netlist: {error}") from None


def _circuits(editor):
    return [item for item in editor.netlist if type(item).__name__ == "SpiceCircuit"]


def _header(circuit):
    """Name and ports of a subcircuit from its .subckt line."""
    words = str(circuit.netlist[0].obj).split()
    if len(words) < 2:
        raise ValueError(".subckt without a name")
    return words[1], [word for word in words[2:] if "=" not in word]


def _elements(circuit, path, lines, shown):
    """(name as written, nodes, model, {parameter: text}) of each element of a subcircuit."""
    found = []
    for item in circuit.netlist:
        if type(item).__name__ == "SpiceCircuit":
            raise ExtractError(f"{_place(path, lines, item.netlist[0].obj)}: nested .subckt")
        if isinstance(item, SpiceComponent):
            try:
                nodes = item.port_list()
                model = item.value_str
                params = {str(key).lower(): str(value) for key, value in item.params.items()}
            except PARSE_ERRORS as error:
                raise ExtractError(f"{_place(path, lines, item.obj)}: cannot read element: "
                                   f"{shown(item.obj)} ({type(error).__name__})") from None
            if not model:
                raise ExtractError(f"{_place(path, lines, item.obj)}: element without a model: "
                                   f"{shown(item.obj)}")

            # Hold spicelib to every assignment, because it drops one it can't read (l= or w==1) silently.
            written = re.sub(r"\s*=\s*", "=", str(item.obj)).split()
            keys = []
            for token in written:
                key, equals, value = token.partition("=")
                if equals and (not key or not value or "=" in value):
                    raise ExtractError(f"{_place(path, lines, item.obj)}: cannot read {token} in "
                                       f"{shown(item.obj)}")
                if equals:
                    keys.append(key.lower())
            if sorted(keys) != sorted(params):
                raise ExtractError(f"{_place(path, lines, item.obj)}: parameters read as {sorted(params)} "
                                   f"from {shown(item.obj)}")
            found.append((str(item.obj).split()[0], list(nodes), model, params))
        elif type(item).__name__ == "Primitive":
            words = str(item.obj).split()
            if words and words[0].startswith(".") and not words[0].lower().startswith((".subckt", ".ends")):
                raise ExtractError(f"{_place(path, lines, item.obj)}: unexpected {words[0]} inside "
                                   f".subckt {circuit.name()}")
    return found


def _read(path, text, names=None):
    """Subcircuits of a netlist, {name: (ports, elements)}, failing on one without .ends.

    names maps the X names given to the deck's elements back to the deck's own.
    """
    names = names or {}

    def shown(obj):
        words = str(obj).strip().split(maxsplit=1)
        if words and words[0] in names:
            words[0] = names[words[0]]
        return " ".join(words).replace("\u00a5", "\\$")

    lines, opened = _places(text)
    editor = _load(path, text)
    circuits = {}
    for circuit in _circuits(editor):
        try:
            name, ports = _header(circuit)
        except ValueError as error:
            raise ExtractError(f"{_place(path, lines, circuit.netlist[0].obj)}: {error}") from None
        circuits[name] = (ports, _elements(circuit, path, lines, shown))
    for name, number in opened:
        if name not in circuits:
            raise ExtractError(f"{path}:{number}: .SUBCKT {name} has no .ENDS")
    for item in editor.netlist:
        if isinstance(item, SpiceComponent):
            raise ExtractError(f"{_place(path, lines, item.obj)}: element outside a subcircuit: "
                               f"{shown(item.obj)}")
    return circuits


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{what} not found: {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"{path}: {error}") from None


# schematic

def read_schematic(path, cell):
    """The cell's subcircuit of a SPICE netlist written by xschem."""
    circuits = _read(path, _text(path, "schematic netlist"))
    if cell not in circuits:
        raise ExtractError(f"{path}: no complete .subckt {cell}")
    ports, elements = circuits[cell]
    subckt = Subckt(cell, ports)
    for name, nodes, model, params in elements:
        if name[0].upper() != "X":
            raise ExtractError(f"{path}: expected an X instance, read {name} in .subckt {cell}")
        subckt.instances.append(Instance(name, nodes, model, params))
    if not subckt.instances:
        raise ExtractError(f"{path}: .subckt {cell} holds no instances")
    return subckt


# deck netlist

def _deck_text(text):
    """The deck's netlist with every element written as a numbered X call.

    spicelib reads names of letters, digits and underscores only. The deck's
    writer puts $ into device names (M$1) and \\$ into net names, and gives a
    device class without a SPICE letter its id as the name's start (2$2 for an
    inductor), so each element is renamed X1, X2 and so on, and each \\$ of a
    net becomes the one character below, which the deck never writes.
    """
    names, lines = {}, []
    for raw in text.splitlines():
        line = raw.replace("\\$", "\u00a5")
        stripped = line.strip()
        if stripped and not stripped.startswith(("*", ".", "+")):
            match = _DECK_NAME.match(stripped)
            alias = f"X{len(names) + 1}"
            names[alias] = match.group(1).replace("\u00a5", "\\$")
            line = alias + stripped[match.end():]
        lines.append(line)
    return "\n".join(lines) + "\n", names


def _net(name):
    """A net name as the deck's LVS database gives it, where \\$ stands for $."""
    return name.replace("\u00a5", "$")


def _deck_value(key, text):
    """A parameter of the deck's netlist in the deck's own unit (um, um2 or none)."""
    match = _NUMBER.fullmatch(text)
    suffix = (match.group(2) or "") if match else None
    if match is None or len(match.group(0)) != len(match.group(1)) + len(suffix):
        raise ValueError(f"{key}={text} is not a number")
    if suffix.lower() != DECK_UNITS.get(key, ""):
        raise ValueError(f"{key}={text} does not carry the unit '{DECK_UNITS.get(key, '')}'")
    return float(match.group(1))


def read_extracted(path, cell):
    """Devices of the deck's extracted netlist, flattened to the nets of the top cell."""
    path = Path(path)
    original = _text(path, "deck netlist")
    text, names = _deck_text(original)
    circuits = _read(path, text, names)
    if cell not in circuits:
        raise ExtractError(f"{path}: no .SUBCKT {cell}")

    # flatten subcircuit calls
    devices = []

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise ExtractError(f"{path}: subcircuits nest deeper than 20")
        pins, elements = circuits[name]
        if len(nets) != len(pins):
            raise ExtractError(f"{path}: {name} called with {len(nets)} nets for {len(pins)} pins")
        local = dict(zip(pins, nets))
        for alias, nodes, model_name, params in elements:
            element = names[alias]
            mapped = [local.get(node, f"{prefix}{_net(node)}") for node in nodes]
            if model_name in circuits:
                expand(model_name, mapped, f"{prefix}{element}/", depth + 1)
                continue
            try:
                values = {key: _deck_value(key, value) for key, value in params.items()}
            except ValueError as error:
                raise ExtractError(f"{path}: {element}: {error}") from None
            devices.append(Device(f"{prefix}{element}", model_name.lower(), mapped, values))

    pins = circuits[cell][0]
    expand(cell, [_net(pin) for pin in pins], "", 0)
    return [_net(pin) for pin in pins], devices
