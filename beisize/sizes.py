# Sizes files
import tomllib
from pathlib import Path

TRAP_KEYS = {
    "L1": ("turns", "width_um", "spacing_um", "inner_diameter_um", "margin_um"),
    "C1": ("width_um", "length_um"),
}


def read_trap(path):
    """Read design/trap_sizes.toml, failing on a missing file or key."""
    data = read_toml(path)

    # check every key and type
    for section, keys in TRAP_KEYS.items():
        if section not in data:
            raise ValueError(f"{path}: section [{section}] is missing")
        for key in keys:
            value = data[section].get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ValueError(f"{path}: [{section}] {key} is missing or not a number")
    if data["L1"]["turns"] != int(data["L1"]["turns"]):
        raise ValueError(f"{path}: [L1] turns must be a whole number")
    return data


# LNA elements and the keys of each kind
LNA_ELEMENTS = {
    "Cin": "mim", "Lg": "spiral", "M1": "nmos", "Ls": "spiral", "L2": "spiral", "Cbs": "mim",
    "C2": "mim", "L1": "spiral", "C1": "mim", "M2": "nmos", "Rb2": "rppd", "Ld": "spiral",
    "L3": "spiral", "C3": "mim", "Cout": "mim", "Mb": "nmos", "Rref": "rppd", "Rb1": "rppd",
}
KIND_KEYS = {
    "spiral": ("turns", "width_um", "spacing_um", "inner_diameter_um", "margin_um", "inductance_nh"),
    "mim": ("width_um", "length_um", "count", "capacitance_ff"),
    "nmos": ("width_um", "length_um", "fingers"),
    "rppd": ("width_um", "length_um", "resistance_ohm"),
}
WHOLE_KEYS = ("turns", "count", "fingers")
BIAS_KEYS = ("vdd_v", "current_ma", "mirror_ratio", "pad_capacitance_ff")


def read_toml(path, what="sizes file"):
    """A TOML file as a dict, failing on a missing file or a syntax error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML: {error}") from error


def _check_numbers(path, section, values, keys):
    for key in keys:
        value = values.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path}: [{section}] {key} is missing or not a number")
        if value <= 0:
            raise ValueError(f"{path}: [{section}] {key} must be positive")
        if key in WHOLE_KEYS and value != int(value):
            raise ValueError(f"{path}: [{section}] {key} must be a whole number")


def read_lna(path):
    """Read design/lna_sizes.toml, failing on a missing file, section, key or kind."""
    data = read_toml(path)

    # bias and every element of the circuit
    if "bias" not in data:
        raise ValueError(f"{path}: section [bias] is missing")
    _check_numbers(path, "bias", data["bias"], BIAS_KEYS)
    for name, kind in LNA_ELEMENTS.items():
        if name not in data:
            raise ValueError(f"{path}: section [{name}] is missing")
        if data[name].get("kind") != kind:
            raise ValueError(f"{path}: [{name}] kind must be {kind!r}, not {data[name].get('kind')!r}")
        _check_numbers(path, name, data[name], KIND_KEYS[kind])
    unknown = set(data) - set(LNA_ELEMENTS) - {"bias"}
    if unknown:
        raise ValueError(f"{path}: unknown section [{sorted(unknown)[0]}]")
    return data
