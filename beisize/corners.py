# Corners of the signoff configurations
from pathlib import Path

from beisize import kit, sizes

ROOT = Path(__file__).resolve().parent.parent
MAIN = "signoff/lna.toml"
CROSSINGS = "signoff/lna_crossings.toml"
PASSIVES = ("typ", "wcs", "bcs")


def read_config(path, root=ROOT, seen=()):
    """A signoff configuration with every file that it includes, as one list of tables a key.

    Included files come first, in their order, as signoff adds them up."""
    path = Path(path)
    full = path if path.is_absolute() else Path(root) / path
    if full.resolve() in seen:
        raise ValueError(f"{path}: included twice on one chain")
    data = sizes.read_toml(full, "signoff configuration")
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ValueError(f"{path}: include must be a file name or a list of them")

    # add up the included tables, then this file's own
    merged = {"corner": [], "spec": []}
    for name in includes:
        found = read_config(name, root, seen + (full.resolve(),))
        for key in merged:
            merged[key] += found[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def check_corner(corner, path):
    """Refuse a corner that the kit's corner libraries can't give."""
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise ValueError(f"{path}: a corner has no name")
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise ValueError(f"{path}: corner {name} has no {key}")
    if corner["process"] not in kit.MOS_CORNERS:
        raise ValueError(f"{path}: corner {name} has the unknown process {corner['process']!r}, "
                         f"not one of {', '.join(kit.MOS_CORNERS)}")
    for key in ("res", "cap"):
        if corner.get(key, "typ") not in PASSIVES:
            raise ValueError(f"{path}: corner {name} has the unknown {key} corner {corner[key]!r}, "
                             f"not one of {', '.join(PASSIVES)}")
    for key in ("vdd", "temp"):
        value = corner[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path}: corner {name} has {key} = {value!r}, not a number")
    return corner


def read_corners(path, root=ROOT):
    """The corners of one configuration, in its order, each checked."""
    corners = [check_corner(corner, path) for corner in read_config(path, root)["corner"]]
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    names = [corner["name"] for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"{path}: corner {twice[0]} is given twice")
    return corners


def union(paths, root=ROOT):
    """The corners of several configurations, each once, in the order first met.

    A corner of one name must be the same in every configuration."""
    found = {}
    for path in paths:
        for corner in read_corners(path, root):
            known = found.setdefault(corner["name"], corner)
            if known != corner:
                raise ValueError(f"{path}: corner {corner['name']} differs from the one of that name "
                                 "in an earlier configuration")
    return list(found.values())


def by_name(corners, names):
    """The corners of the names given, in that order, failing on a name that is not there."""
    known = {corner["name"]: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise ValueError(f"no corner {missing[0]}; the corners are {', '.join(known)}")
    return [known[name] for name in names]
