# Layout parasitics carried into a trial
import re
from pathlib import Path

from beisize import spiral as model
from beisize.extract.errors import ExtractError
from beisize.extract.netlists import read_schematic, spice_number
from beisize.geometry import Spiral

CELL = "lna"

# size parameters that a trial takes over, by model
SIZE_KEYS = {"sg13_lv_nmos": ("w", "l", "ng"), "cap_cmim": ("w", "l"), "rppd": ("w", "l"),
             "inductor2": ("w", "s", "d", "nr_r")}

# junction figures of the deck, which follow the width
JUNCTION_KEYS = ("as", "ad", "ps", "pd")


class ParasiticsError(ValueError):
    pass


def _element(line):
    """Name, nodes, model and ordered parameters of an X line."""
    words = line.split()
    params = [word.split("=", 1) for word in words if "=" in word]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise ParasiticsError(f"cannot read element: {line}")
    return plain[0], plain[1:-1], plain[-1], params


def _line(name, nodes, model_name, params):
    return " ".join([name, *nodes, model_name] + [f"{key}={value}" for key, value in params])


def read_extracted(path):
    """Body lines of the extracted netlist's subcircuit, failing on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"extracted netlist not found: {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} "))
        end = next(index for index in range(start, len(lines)) if lines[index].lower() == ".ends")
    except StopIteration:
        raise ParasiticsError(f"{path}: no complete .subckt {CELL}") from None
    return lines[start], [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def overlay(extracted_path, schematic_path, out_path):
    """The extracted netlist with every device sized as the trial's schematic sizes it.

    Wiring, pad, gate and feed parasitics, and the spirals' mutual inductance,
    stay as the last extraction found them.
    The spirals' plate and crossing capacitance follows the trial's geometry, the deck's
    junction figures follow the width, and the Cbs plates are placed again
    on the extracted nodes in the trial's count.
    """
    header, body = read_extracted(extracted_path)

    # the LA net outside each spiral's coupled share of coil
    outside = {}
    for line in body:
        words = line.split()
        if re.fullmatch(r"LkL\w+", words[0]):
            if len(words) != 4:
                raise ParasiticsError(f"cannot read coupled share: {line}")
            outside[words[2]] = words[1]
    try:
        trial = read_schematic(schematic_path, CELL)
    except ExtractError as error:
        raise ParasiticsError(str(error)) from None
    sized = {instance.name: instance for instance in trial.instances}

    lines, seen, cbs_nodes = [], set(), None
    for line in body:
        if not line.startswith("X"):
            # drop the plate and crossing capacitors, which are written again from the trial's spirals
            if re.match(r"(CpL\w+[ab]|CxL\w+) ", line):
                continue
            lines.append(line)
            continue
        name, nodes, model_name, params = _element(line)
        if re.fullmatch(r"XCbs\d+", name):
            cbs_nodes = cbs_nodes or nodes
            continue
        if name not in sized:
            raise ParasiticsError(f"{name} of {extracted_path} is not in the trial's schematic")
        if model_name not in SIZE_KEYS:
            raise ParasiticsError(f"{name}: no sizes to take over for model {model_name}")
        seen.add(name)
        new = sized[name].params
        old = dict(params)
        scale = 1.0
        if model_name == "sg13_lv_nmos":
            scale = spice_number(new["w"]) / spice_number(old["w"])
        params = [(key, new[key] if key in SIZE_KEYS[model_name] else
                   (f"{spice_number(value) * scale:.6g}" if key in JUNCTION_KEYS else value))
                  for key, value in params]
        lines.append(_line(name, nodes, model_name, params))

        # plates, and crossing where it lies outside, of a spiral from the trial's geometry
        if model_name == "inductor2":
            geometry = Spiral(int(spice_number(new["nr_r"])), *(spice_number(new[key]) * 1e6 for key in ("w", "s", "d")))
            values = model.network(geometry, drawable=False)
            la = outside.get(nodes[0], nodes[0])
            lines.append(f"Cp{name[1:]}a {la} {nodes[2]} {values.end_capacitance:.6e}")
            lines.append(f"Cp{name[1:]}b {nodes[1]} {nodes[2]} {values.end_capacitance:.6e}")
            share = spice_number(old.get("lout", "0"))
            if share >= values.coil_inductance:
                raise ParasiticsError(f"{name}: the coupled share of {share * 1e9:.4g} nH outside the model "
                                      f"is not less than the trial's coil of {values.coil_inductance * 1e9:.4g} nH")
            if spice_number(old.get("crossing", "1")) == 0 and values.crossing_capacitance > 0.0:
                lines.append(f"Cx{name[1:]} {la} {nodes[1]} {values.crossing_capacitance:.6e}")

    # place the trial's Cbs plates on the extracted nodes
    plates = [instance for instance in trial.instances if re.fullmatch(r"XCbs\d+", instance.name)]
    if plates and cbs_nodes is None:
        raise ParasiticsError(f"{extracted_path} holds no Cbs plate to take the nodes from")
    for instance in plates:
        lines.append(f"{instance.name} {' '.join(cbs_nodes)} {instance.model} "
                     + " ".join(f"{key}={value}" for key, value in instance.params.items()))
        seen.add(instance.name)
    missing = sorted(set(sized) - seen)
    if missing:
        raise ParasiticsError(f"the trial's {', '.join(missing)} is not in {extracted_path}")

    text = [f"* Trial netlist: {schematic_path} sized over the parasitics of {extracted_path}", header,
            *lines, ".ends"]
    Path(out_path).write_text("\n".join(text) + "\n")
    return Path(out_path)
