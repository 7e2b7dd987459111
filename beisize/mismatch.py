# MIM mismatch and the notch spread
import math
import re

from beisize import kit

MISMATCH_LIBRARY = ("libs.tech", "ngspice", "models", "capacitors_mod_mismatch.lib")

# the kit's cap_cmim draws one area factor a device and scales it by the root of the area in um2
_SUBCKT = re.compile(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
_FACTOR = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,")
_SCALE = re.compile(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'")


class MismatchError(ValueError):
    pass


def library_path():
    return kit.kit_root().joinpath(*MISMATCH_LIBRARY)


def mim_coefficient(path=None):
    """Relative sigma of a 1 um2 cap_cmim, read from the kit's mismatch model."""
    path = library_path() if path is None else path
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: unreadable ({error})") from None
    body = _SUBCKT.search(text)
    if body is None:
        raise MismatchError(f"{path}: no cap_cmim subcircuit")
    factor = _FACTOR.search(body.group(1))
    if factor is None:
        raise MismatchError(f"{path}: cap_cmim has no agauss area factor")
    if len(_SCALE.findall(body.group(1))) != 2:
        raise MismatchError(f"{path}: cap_cmim does not scale its factor by the root of the area in um2")
    coefficient = float(factor.group(1))
    if not 0 < coefficient < 1:
        raise MismatchError(f"{path}: cap_cmim area sigma {coefficient:g} is not a fraction")
    return coefficient


def mim_sigma(entry, coefficient):
    """Relative sigma of a MIM element, its units each drawn apart."""
    area = entry["width_um"] * entry["length_um"]
    count = int(entry.get("count", 1))
    if area <= 0 or count < 1:
        raise MismatchError(f"a MIM of {entry['width_um']:g} by {entry['length_um']:g} um in {count} units")
    return coefficient / math.sqrt(area) / math.sqrt(count)


def notch_spread(data, coefficient):
    """Sigma over mean of the notch, which follows 1/sqrt(L1 C1) and so half of C1's spread."""
    return 0.5 * mim_sigma(data["C1"], coefficient)
