# MOS device tables
import argparse
import json
import math
import os
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import RegularGridInterpolator

from beisize import kit

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("beisize", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
)

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
FOLDER = "build/tables"
FORMAT = 1

# The model adds about 2 fF of gate capacitance to each instance whatever its
# fingers, so the swept device is a wide one of 5 um fingers, as M1 and M2
# are drawn, to keep that term near 1 % of Cgg per um.
WIDTH = 100.0
FINGERS = 20
FREQUENCY = 100e6

# bias grid, V, um and C
DEFAULT_GRID = {
    "vgs": [round(0.025 * i, 4) for i in range(49)],
    "vds": [round(0.05 * i, 4) for i in range(9)] + [round(0.1 * i, 4) for i in range(5, 13)],
    "vsb": [0.0, 0.2, 0.4, 0.6, 0.8],
    "l": [0.13, 0.18, 0.25, 0.35, 0.5, 1.0],
    "temp": [-40.0, 27.0, 85.0],
}
AXES = ("vgs", "vds", "vsb", "l", "temp")
UNITS = {"vgs": "V", "vds": "V", "vsb": "V", "l": "um", "temp": "C"}

QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdg")
DERIVED = ("gm_id", "ft")
FIELDS_PER_LENGTH = 6
BIAS_FIELDS = 4


class TableError(RuntimeError):
    pass


class TableRangeError(ValueError):
    pass


def corner_key(corner):
    """The kit's corner key (tt) from either the key or the library section (mos_tt)."""
    for key, section in kit.MOS_CORNERS.items():
        if corner in (key, section):
            return key
    raise ValueError(f"unknown MOS corner {corner}, expected one of {', '.join(kit.MOS_CORNERS)}")


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"no table for device {device}, expected one of {', '.join(DEVICES)}")
    return device


def table_path(device, corner, folder=FOLDER):
    return Path(folder) / f"{device}_{corner_key(corner)}.npz"


def check_grid(grid):
    grid = {axis: [float(value) for value in grid[axis]] for axis in AXES}
    for axis, values in grid.items():
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise ValueError(f"grid axis {axis} needs two or more rising values, got {values}")
    for axis in ("vgs", "vds", "vsb"):
        if grid[axis][0] < 0:
            raise ValueError(f"grid axis {axis} holds magnitudes, so it cannot go below 0")
    if grid["l"][0] < 0.13 or grid["l"][-1] > 10:
        raise ValueError("grid axis l must stay within the model's 0.13 to 10 um")
    return grid


def _words(values):
    return " ".join(f"{value:.10g}" for value in values)


def render_deck(device, corner, grid=None, kit_name=kit.KIT, command="beisize tables"):
    """The ngspice deck that sweeps one device at one corner over the grid."""
    check_device(device)
    key = corner_key(corner)
    grid = check_grid(grid or DEFAULT_GRID)
    lines = kit.corner_lines(mos=key, kit=kit_name)

    # refuse a corner library that is not there before ngspice starts
    for line in lines:
        library = Path(line.split()[1])
        if not library.is_file():
            raise kit.KitError(f"model library {library} is missing")

    pmos = device.endswith("pmos")
    fields = []
    for index in range(len(grid["l"])):
        fields += [f"$&@n.xg{index}.n{device}[ids]", f"$&vid{index}#branch", f"$&di{index}",
                   f"$&gi{index}", f"$&vidx{index}#branch", f"$&gx{index}"]
    return TEMPLATES.get_template("tables.sp.j2").render(
        device=device,
        section=kit.MOS_CORNERS[key],
        command=command,
        corner_lines=lines,
        lengths=[f"{length:g}" for length in grid["l"]],
        width=f"{WIDTH:g}",
        fingers=FINGERS,
        frequency=f"{FREQUENCY:g}",
        temps=_words(grid["temp"]),
        vsbs=_words(grid["vsb"]),
        vdss=_words(grid["vds"]),
        vgss=_words(grid["vgs"]),
        sign="-" if pmos else "",
        bulk_sign="" if pmos else "-",
        row_fields=" ".join(fields),
    )


def parse_output(text, grid, source="ngspice output"):
    """Rows of one sweep as arrays indexed (vgs, vds, vsb, l, temp), in SI units per um of width.

    Any row that is garbled, off the grid or not finite fails, and so does a closing count
    that is missing or does not match, because a cut-short run must never turn into a table.
    """
    grid = check_grid(grid)
    lengths = len(grid["l"])
    width = BIAS_FIELDS + FIELDS_PER_LENGTH * lengths
    expected = [(temp, vsb, vds, vgs) for temp in grid["temp"] for vsb in grid["vsb"]
                for vds in grid["vds"] for vgs in grid["vgs"]]

    # collect the rows and the closing count
    rows = []
    count = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in ("row", "done"):
            continue
        where = f"{source}, line {number}"
        if count is not None:
            raise TableError(f"{where}: output goes on after the closing line")
        if words[0] == "done":
            if len(words) != 2:
                raise TableError(f"{where}: garbled closing line: {line.strip()}")
            count = _number(words[1], where)
            continue
        if len(words) != width + 1:
            raise TableError(f"{where}: row has {len(words) - 1} fields, expected {width}")
        values = [_number(word, where) for word in words[1:]]
        if len(rows) >= len(expected):
            raise TableError(f"{where}: more rows than the {len(expected)} of the grid")
        bias = expected[len(rows)]
        if not np.allclose(values[:BIAS_FIELDS], bias, rtol=0, atol=1e-9):
            raise TableError(f"{where}: bias {values[:BIAS_FIELDS]} is not the expected {list(bias)}")
        rows.append(values[BIAS_FIELDS:])

    # check the count
    if count is None:
        raise TableError(f"{source}: no closing line, so the run was cut short")
    if count != len(rows) or count != len(expected):
        raise TableError(f"{source}: closing line counts {count:g} points, read {len(rows)}, "
                         f"the grid has {len(expected)}")

    # reorder to (vgs, vds, vsb, l, temp)
    shape = [len(grid[axis]) for axis in ("temp", "vsb", "vds", "vgs")] + [lengths, FIELDS_PER_LENGTH]
    raw = np.array(rows).reshape(shape).transpose(3, 2, 1, 4, 0, 5)
    ids, drain_real, drain_imag, gate_imag, drain_x_real, gate_x_imag = np.moveaxis(raw, -1, 0)
    omega = 2 * math.pi * FREQUENCY
    return {
        "id": ids / WIDTH,
        "gm": drain_real / WIDTH,
        "gds": drain_x_real / WIDTH,
        "cgg": gate_imag / (omega * WIDTH),
        "cgd": -gate_x_imag / (omega * WIDTH),
        "cdg": -drain_imag / (omega * WIDTH),
    }


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise TableError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value {word} is not finite")
    return value


def build(device, corner, folder=FOLDER, grid=None, kit_name=kit.KIT, command=None):
    """Sweep one device at one corner in one ngspice run and write its table file."""
    started = time.monotonic()
    key = corner_key(corner)
    grid = check_grid(grid or DEFAULT_GRID)
    command = command or f"beisize tables --devices {device} --corners {key}"
    folder = Path(folder)
    run_folder = folder / "runs" / f"{device}_{key}"
    deck = render_deck(device, key, grid, kit_name, command)

    # run and parse
    output = kit.run_ngspice_output(deck, run_folder, kit_name)
    arrays = parse_output(output, grid, run_folder / "ngspice.out")

    # write the table
    header = {
        "format": FORMAT,
        "kit": kit_name,
        "device": device,
        "corner": key,
        "section": kit.MOS_CORNERS[key],
        "width_um": WIDTH,
        "fingers": FINGERS,
        "ac_frequency_hz": FREQUENCY,
        "command": command,
    }
    path = table_path(device, key, folder)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header)),
                 **{axis: np.array(grid[axis]) for axis in AXES}, **arrays)
    os.replace(partial, path)

    # The log of a good run is deleted because it runs to several MB. A failed run keeps it.
    (run_folder / "ngspice.out").unlink()
    points = int(np.prod([len(grid[axis]) for axis in AXES if axis != "l"]))
    return path, points, time.monotonic() - started


def build_all(folder=FOLDER, devices=DEVICES, corners=tuple(kit.MOS_CORNERS), jobs=None, grid=None,
              kit_name=kit.KIT, command="beisize tables"):
    """Build every device and corner in a pool of worker processes, each run in its own folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    for device in devices:
        check_device(device)
    tasks = [(device, corner_key(corner)) for device in devices for corner in corners]
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    paths = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build, device, corner, folder, grid, kit_name, command): (device, corner)
                   for device, corner in tasks}
        try:
            for future in as_completed(futures):
                device, corner = futures[future]
                path, points, seconds = future.result()
                print(f"tables: {device} {kit.MOS_CORNERS[corner]} done, {points} points, {seconds:.0f} s",
                      flush=True)
                paths.append(path)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return sorted(paths)


class Table:
    """Figures of one device at one corner per um of width, read from a table file."""

    def __init__(self, path):
        self.path = Path(path)
        with np.load(self.path, allow_pickle=False) as data:
            self.header = json.loads(str(data["header"]))
            self.axes = {axis: np.array(data[axis], dtype=float) for axis in AXES}
            self.arrays = {name: np.array(data[name], dtype=float) for name in QUANTITIES}
        if self.header.get("format") != FORMAT:
            raise TableError(f"{self.path}: format {self.header.get('format')} is not {FORMAT}, "
                             "run `beisize tables` again")
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        for name, array in self.arrays.items():
            if array.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {array.shape}, the axes give {shape}")
        grid = tuple(self.axes[axis] for axis in AXES)
        self._interpolators = {name: RegularGridInterpolator(grid, array)
                               for name, array in self.arrays.items()}

    @property
    def device(self):
        return self.header["device"]

    @property
    def corner(self):
        return self.header["corner"]

    def _points(self, **bias):
        values = np.broadcast_arrays(*(np.asarray(bias[axis], dtype=float) for axis in AXES))

        # refuse anything outside the sweep, allowing for rounding at the edges
        for axis, value in zip(AXES, values):
            low, high = self.axes[axis][0], self.axes[axis][-1]
            outside = (value < low - 1e-9) | (value > high + 1e-9) | np.isnan(value)
            if np.any(outside):
                first = value[outside].flat[0]
                raise TableRangeError(f"{axis} = {first:g} {UNITS[axis]} is outside the table's "
                                      f"{low:g} to {high:g} {UNITS[axis]} ({self.path.name})")
        points = np.stack([np.clip(value, self.axes[axis][0], self.axes[axis][-1])
                           for axis, value in zip(AXES, values)], axis=-1)
        return points, values[0].shape

    def lookup(self, name, vgs, vds, vsb, l, temp):
        """Interpolate one figure (id, gm, gds, cgg, cgd, cdg, gm_id or ft) at the bias points."""
        if name not in QUANTITIES + DERIVED:
            raise KeyError(f"no figure {name}, expected one of {', '.join(QUANTITIES + DERIVED)}")
        points, shape = self._points(vgs=vgs, vds=vds, vsb=vsb, l=l, temp=temp)
        interpolators = self._interpolators
        if name == "gm_id":
            with np.errstate(divide="ignore", invalid="ignore"):
                values = interpolators["gm"](points) / interpolators["id"](points)
        elif name == "ft":
            values = interpolators["gm"](points) / (2 * math.pi * interpolators["cgg"](points))
        else:
            values = interpolators[name](points)
        return values.reshape(shape)

    def vgs_for(self, current_per_um, vds, vsb, l, temp):
        """VGS that gives the current density (A/um), inverting the interpolated id along vgs."""
        target, vds, vsb, l, temp = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                         for value in (current_per_um, vds, vsb, l, temp)))
        nodes = self.axes["vgs"]

        # evaluate id at every vgs node, which the interpolant joins with straight lines
        points, shape = self._points(vgs=nodes[0], vds=vds, vsb=vsb, l=l, temp=temp)
        points = np.repeat(points.reshape(-1, 1, len(AXES)), len(nodes), axis=1)
        points[..., 0] = nodes
        current = self._interpolators["id"](points.reshape(-1, len(AXES))).reshape(-1, len(nodes))
        target = target.reshape(-1)

        # solve within the first segment that reaches the target
        reached = current >= target[:, None]
        if np.any(target <= current[:, 0]) or not np.all(reached[:, -1]):
            bad = np.flatnonzero((target <= current[:, 0]) | ~reached[:, -1])[0]
            raise TableRangeError(f"id = {target[bad]:g} A/um is outside the {current[bad, 0]:g} to "
                                  f"{current[bad].max():g} A/um that vgs {nodes[0]:g} to {nodes[-1]:g} V "
                                  f"gives at this bias ({self.path.name})")
        upper = np.argmax(reached, axis=1)
        rows = np.arange(len(target))
        low, high = current[rows, upper - 1], current[rows, upper]
        fraction = (target - low) / (high - low)
        return (nodes[upper - 1] + fraction * (nodes[upper] - nodes[upper - 1])).reshape(shape)


def load(device, corner, folder=FOLDER):
    """The table of one device at one corner, as written by `beisize tables`.

    Each table is a numpy .npz archive, <folder>/<device>_<corner>.npz (build/tables/sg13_lv_nmos_tt.npz),
    that holds these arrays:

    header        JSON text with format (1), kit, device, corner (tt), section (mos_tt), width_um (10),
                  fingers (2), ac_frequency_hz (1e8) and the command that made it
    vgs vds vsb   bias axes in V, as magnitudes for sg13_lv_pmos
    l             channel length axis in um
    temp          temperature axis in C
    id gm gds     A and S per um of width, indexed (vgs, vds, vsb, l, temp)
    cgg cgd cdg   F per um of width, indexed the same way

    Both devices are stored with the signs of an nmos, so id is positive for sg13_lv_pmos too.
    id is the channel current of the operating point. gm and cgg come from the real part of the
    drain current and the imaginary part of the gate current with 1 V of AC on the gate, and cdg
    from the imaginary part of the drain current in the same run. gds and cgd come from the drain
    current and the gate current of a second copy of the device with 1 V of AC on the drain.
    Table.lookup works out gm_id and ft from the interpolated gm, id and cgg, so gm_id is nan at
    vds = 0.
    """
    path = table_path(check_device(device), corner, folder)
    if not path.is_file():
        raise FileNotFoundError(f"no device table {path}, run `beisize tables` to build it")
    table = Table(path)
    if table.device != device or table.corner != corner_key(corner):
        raise TableError(f"{path} holds {table.device} {table.corner}, not {device} {corner}")
    return table


def add_arguments(parser):
    parser.add_argument("--out", default=FOLDER)
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=DEVICES, metavar="DEVICE")
    parser.add_argument("--corners", nargs="+", default=list(kit.MOS_CORNERS),
                        choices=list(kit.MOS_CORNERS) + list(kit.MOS_CORNERS.values()), metavar="CORNER")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="worker processes, default one per core")


def run(args, argv):
    started = time.monotonic()
    command = shlex.join(["beisize", "tables"] + list(argv))
    paths = build_all(args.out, args.devices, args.corners, args.jobs, command=command)
    size = sum(path.stat().st_size for path in paths)
    print(f"tables: wrote {len(paths)} files, {size / 1e6:.1f} MB in {args.out}, "
          f"{time.monotonic() - started:.0f} s")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="beisize tables", description="gm/ID, fT and capacitance tables")
    add_arguments(parser)
    return run(parser.parse_args(argv), argv)


if __name__ == "__main__":
    sys.exit(main())
