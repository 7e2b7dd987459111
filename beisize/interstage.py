# Trap driven from node y
import math
import re
from pathlib import Path

import numpy as np

from beisize import kit, sizing, spiral, tables, trap
from beisize import sizes as sizes_file

SPEC = Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"
WORK = Path("build/interstage")
CORNERS = ("typical", "slow_hot", "fast_cold")
RF = sizing.LNA_RF
IMAGE = sizing.LNA_IMAGE
DEVICE = "sg13_lv_nmos"

# elements the interstage needs from the sizes file
NEEDED = {"bias": None, "M1": "nmos", "M2": "nmos", "L2": "spiral", "Cbs": "mim", "C2": "mim",
          "L1": "spiral", "C1": "mim", "Rb2": "rppd", "Ld": "spiral", "Cout": "mim"}

COUNTED = ("trap from y: the drain current of M1 into ro1 and Cdd1 of M1 from the stage run, in parallel "
           "with the L2 model in series with Cbs, then C2, L1 (formula L, Rdc F(f) and its plates) across C1, "
           "and Cin2 with g_in2 of the loaded M2 and Rb2 at x, every MIM at the cap corner and every spiral "
           "at the corner temperature. The input and output matches are left out")


# corners of the specification

def spec_corners(path=SPEC):
    """Corners of the LNA specification by name, with the typical sections where a key is left out."""
    path = Path(path)
    data = sizes_file.read_toml(path, "specification")
    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise ValueError(f"{path}: corner {name} has no {key}")
        for key, sections in (("process", kit.MOS_CORNERS), ("res", kit.RES_CORNERS), ("cap", kit.CAP_CORNERS)):
            value = entry.get(key, "typ")
            if value not in sections:
                raise ValueError(f"{path}: corner {name} {key} {value!r} is not one of {', '.join(sections)}")
        for key in ("vdd", "temp"):
            if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool):
                raise ValueError(f"{path}: corner {name} {key} is not a number")
        corners[name] = {"process": entry["process"], "res": entry.get("res", "typ"),
                         "cap": entry.get("cap", "typ"), "vdd": float(entry["vdd"]),
                         "temp": float(entry["temp"])}
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


# cap_cmim at a corner

_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
_AREA = re.compile(r"^\s*\.param\s+cap_carea\s*=\s*(.+?)\s*$", re.IGNORECASE)


def cap_area(cap, library=None):
    """cap_carea of one section of the kit's cornerCAP.lib, F per um2.

    The kit scales only the area term of cap_cmim at its corners. The edge term
    (CJSW in capacitors_mod.lib) stays at MIM_EDGE at every corner.
    """
    library = Path(library) if library is not None else kit.models_dir() / "cornerCAP.lib"
    if not library.is_file():
        raise FileNotFoundError(f"cap corner library not found: {library}")
    section = kit.CAP_CORNERS[cap]
    inside = False
    for number, line in enumerate(library.read_text().splitlines(), start=1):
        opened = _SECTION.match(line)
        if opened:
            inside = opened.group(1).lower() == section
            continue
        if _END.match(line):
            inside = False
            continue
        match = _AREA.match(line) if inside else None
        if match:
            try:
                value = math.prod(float(factor) for factor in match.group(1).split("*"))
            except ValueError:
                raise ValueError(f"{library}:{number}: cap_carea = {match.group(1)} is not a product "
                                 "of numbers") from None
            if not 0 < value < 1e-13:
                raise ValueError(f"{library}:{number}: cap_carea = {value:g} F/um2 is out of range")
            return value
    raise ValueError(f"{library}: section {section} sets no cap_carea")


def mim_value(entry, area):
    """Capacitance of square cap_cmim units at a given area term, F."""
    return entry["count"] * sizing.mim_capacitance(entry["width_um"], entry["length_um"], area)


# Rb2 at a corner

def rppd_conductance(entry, res, temp, folder, freq=RF):
    """Real part of the admittance of the kit's rppd at f_RF, from one ngspice .ac run, S."""
    deck = "\n".join([
        "beisize Rb2 at its corner",
        *kit.corner_lines(res=res),
        f".temp {temp:g}",
        "vr a 0 dc 0 ac 1",
        f"xr a 0 0 rppd w={entry['width_um']:g}e-6 l={entry['length_um']:g}e-6",
        ".control", "set num_threads=1", f"ac lin 1 {freq:g} {freq:g}",
        "let g_rb2 = real(-i(vr))", "print g_rb2", ".endc", ".end", ""])
    figures = kit.run_ngspice(deck, folder)
    if "g_rb2" not in figures:
        raise ValueError(f"the Rb2 run in {folder} printed no g_rb2")
    if figures["g_rb2"] <= 0:
        raise ValueError(f"the Rb2 run in {folder} gave a conductance of {figures['g_rb2']:g} S")
    return figures["g_rb2"]


# spiral pieces

def l2_branch(geometry, cbs, freq, temp):
    """Impedance from y into L2 and Cbs, with the end plate at y to ground and the one at s2 across Cbs."""
    values = spiral.network(geometry)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    coil = spiral.impedance(geometry, freq, temp, plates=False)
    far = 1 / (1j * omega * (cbs + values.end_capacitance))
    return 1 / (1 / (coil + far) + 1j * omega * values.end_capacitance)


# sizes

def _sizes(sizes):
    if isinstance(sizes, (str, Path)):
        return sizes_file.read_lna(sizes)
    for name, kind in NEEDED.items():
        if name not in sizes:
            raise ValueError(f"the sizes hold no [{name}], which the trap from y needs")
        if kind is not None and sizes[name].get("kind") != kind:
            raise ValueError(f"[{name}] kind must be {kind!r}, not {sizes[name].get('kind')!r}")
    return sizes


def elements(sizes, corner, tables_folder=tables.FOLDER, work=WORK, spec=SPEC):
    """Every element value between M1 and M2 at one corner of the specification."""
    data = _sizes(sizes)
    corners = spec_corners(spec)
    if corner not in corners:
        raise ValueError(f"no corner {corner} in {spec}, expected one of {', '.join(corners)}")
    setting = corners[corner]
    temp, vdd = setting["temp"], setting["vdd"]
    folder = Path(work) / corner
    omega = 2 * math.pi * RF
    for name in ("M1", "M2"):
        if data[name]["length_um"] != sizing.FIRST_CUT_LENGTH:
            raise ValueError(f"[{name}] is {data[name]['length_um']:g} um long, but the stage run draws "
                             f"{sizing.FIRST_CUT_LENGTH:g} um")

    # take the MIMs at the cap corner
    area = cap_area(setting["cap"])
    c1, c2, cbs, c3, cout = (mim_value(data[name], area) for name in ("C1", "C2", "Cbs", "C3", "Cout"))

    # bias the stack from the corner's table. The current is held at its sized
    # value, so the mirror's own shift at the corner is not counted.
    table = tables.load(DEVICE, setting["process"], tables_folder)
    current = data["bias"]["current_ma"] * 1e-3
    width1, width2 = data["M1"]["width_um"], data["M2"]["width_um"]
    length = data["M1"]["length_um"]
    vgs2 = sizing.stack_bias(table, current, width2, vdd, length, temp)
    vds1 = vdd - vgs2
    vgs1 = float(table.vgs_for(current / width1, vds1, 0.0, length, temp))

    # run the stages for the drain of M1 and the input of the loaded M2
    values = {"rf": RF, "vdd": vdd, "current": current, "width1": width1, "width2": width2,
              "vgs1": vgs1, "vds1": vds1, "cbs": cbs}
    stages = sizing.stage_admittances(values, folder / "stages", setting["process"], temp,
                                      load=(sizing.spiral_geometry(data["Ld"]), sizing.spiral_geometry(data["L3"]),
                                            c3, cout))
    if stages["g_dd1"] <= 0:
        raise ValueError(f"the stage run in {folder / 'stages'} gave g_dd1 = {stages['g_dd1']:g} S")
    g_rb2 = rppd_conductance(data["Rb2"], setting["res"], temp, folder / "rb2")

    l1 = sizing.spiral_geometry(data["L1"])
    plates = spiral.network(l1)
    return {
        "corner": corner, **setting, "cap_area": area,
        "vgs1": vgs1, "vds1": vds1, "vgs2": vgs2,
        "ro1": 1 / stages["g_dd1"], "cdd1": stages["b_dd1"] / omega,
        "l2": sizing.spiral_geometry(data["L2"]), "cbs": cbs, "c2": c2, "c1": c1, "cout": cout,
        "l1": l1, "l1_inductance": plates.inductance, "l1_end": plates.end_capacitance,
        "l1_crossing": plates.crossing_capacitance,
        "cin2": stages["b_in2"] / omega, "g_in2": stages["g_in2"], "g_rb2": g_rb2,
        "gx": stages["g_in2"] + g_rb2,
    }


# transfers

def y_impedance(parts, freq):
    """ro1 and Cdd1 of M1 in parallel with the L2 branch."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    branch = l2_branch(parts["l2"], parts["cbs"], freq, parts["temp"])
    return 1 / (1 / parts["ro1"] + 1j * omega * parts["cdd1"] + 1 / branch)


def _trap(parts, freq, source):
    """av_driven with the crossing of L1 across C1 and its end plate at x added to Cin2."""
    resistance = spiral.resistance_exact(parts["l1"], freq, parts["temp"])
    return trap.av_driven(freq, parts["l1_inductance"], parts["c1"] + parts["l1_crossing"],
                          parts["cin2"] + parts["l1_end"], source=source, r1=resistance, gx=parts["gx"])


def from_y(parts, freq):
    """Vx over the drain current of M1, ohm.

    M1 drives y as a current, so the open-circuit voltage at y is I Zy and
    carries the selectivity of the L2 tank. Vx/Voc alone would drop it.
    """
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    zy = y_impedance(parts, freq)
    open_voltage, source = zy, zy + 1 / (1j * omega * parts["c2"])

    # fold the end plate of L1 at t into the source
    plate = 1 / (1j * omega * parts["l1_end"])
    open_voltage = open_voltage * plate / (source + plate)
    source = source * plate / (source + plate)
    return open_voltage * _trap(parts, freq, source)


def thevenin(parts, freq):
    """Vx over the open-circuit voltage at y."""
    return from_y(parts, freq) / y_impedance(parts, freq)


def ideal(parts, freq):
    """Vx over the voltage at t, driven from an ideal source."""
    return _trap(parts, freq, 0.0)


def trap_from_y(sizes, corner, tables_folder=tables.FOLDER, work=WORK, spec=SPEC):
    """Rejection of the trap alone at one corner, driven from y and from an ideal source, in dB."""
    parts = elements(sizes, corner, tables_folder, work, spec)
    freq = np.array([RF, IMAGE])
    result = {
        "parts": parts,
        "from_y_db": trap.rejection_db(lambda f: from_y(parts, f), RF, IMAGE),
        "thevenin_db": trap.rejection_db(lambda f: thevenin(parts, f), RF, IMAGE),
        "ideal_db": trap.rejection_db(lambda f: ideal(parts, f), RF, IMAGE),
        "z_l2": l2_branch(parts["l2"], parts["cbs"], freq, parts["temp"]),
        "z_y": y_impedance(parts, freq),
        "r1": spiral.resistance_exact(parts["l1"], freq, parts["temp"]),
    }
    print(f"interstage: {corner} trap from y {result['from_y_db']:.2f} dB, "
          f"ideal source {result['ideal_db']:.2f} dB")
    return result


def lines(result):
    """One corner as printed lines, figures as 'name = number'."""
    parts, corner = result["parts"], result["parts"]["corner"]
    text = [
        f"trap_from_y_{corner}_db = {result['from_y_db']:.2f}",
        f"trap_thevenin_{corner}_db = {result['thevenin_db']:.2f}",
        f"trap_ideal_{corner}_db = {result['ideal_db']:.2f}",
        f"ro1_{corner}_ohm = {parts['ro1']:.1f}",
        f"cdd1_{corner}_ff = {parts['cdd1'] * 1e15:.1f}",
    ]
    for freq, z_l2, z_y in zip(("5g9", "7g3"), result["z_l2"], result["z_y"]):
        text += [f"z_l2_{freq}_{corner}_r_ohm = {z_l2.real:.2f}", f"z_l2_{freq}_{corner}_x_ohm = {z_l2.imag:.2f}",
                 f"z_y_{freq}_{corner}_r_ohm = {z_y.real:.2f}", f"z_y_{freq}_{corner}_x_ohm = {z_y.imag:.2f}"]
    text += [
        f"c1_{corner}_ff = {parts['c1'] * 1e15:.2f}",
        f"c2_{corner}_ff = {parts['c2'] * 1e15:.1f}",
        f"cin2_{corner}_ff = {parts['cin2'] * 1e15:.1f}",
        f"gx_{corner}_ms = {parts['gx'] * 1e3:.4f}",
        f"rb2_{corner}_ohm = {1 / parts['g_rb2']:.1f}",
        f"r1_5g9_{corner}_ohm = {result['r1'][0]:.3f}",
        f"r1_7g3_{corner}_ohm = {result['r1'][1]:.3f}",
    ]
    return text
