# LNA optimiser
import argparse
import copy
import importlib
import math
import multiprocessing
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import optuna

from beisize import corners, kit, netlist, sizes, sizing, spiral
from beisize.parasitics import ParasiticsError, overlay

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = "design/lna_first_cut.toml"
SIZES = "design/lna_sizes.toml"
SCHEMATIC = "xschem/lna.sch"
SPIRAL_LIB = "models/spiral.lib"
WORK = "build/optimise"
STUDY = "lna"

# binding rows that every trial is scored on, and the benches that print them
BINDING = ("s21_db", "nf_db", "s11_db", "rejection_db", "idd_ma", "k_min", "mu_min")
BENCHES = ("sp", "noise", "nodex")
NODEX_FIGURE = "nodex.g_min_ms"
BENCH_MODULES = {"sp": "beisize.sp", "noise": "beisize.noise", "nodex": "beisize.checks.nodex",
                 "startup": "beisize.startup"}

# design reserve at the corners of the main configuration, in each row's unit
RESERVE = {"s21_db": 0.5, "nf_db": 0.2, "s11_db": 1.0, "rejection_db": 1.0, "idd_ma": 0.3, "k_min": 0.05}

# mu at 0.1 GHz is 1/|S22| through the output DC block, a few 1e-5 above 1 on every design, so
# it is judged pass or fail and never ranked.
PASS_FAIL = ("mu_min",)

# start-up bench row, run on the finalists only
STARTUP_ROW = "ring_mv"
FINALISTS = 5

# mirror device, as in the first cut
MIRROR_WIDTH = 10.0

# Below 1 kohm a 0.5 um rppd gets shorter than it is wide, so the gate feed is drawn 2 um wide there.
RB2_WIDE = 1000.0
RB2_WIDE_WIDTH = 2.0

# spirals whose turns and strip width are searched
SPIRALS = ("Lg", "Ls", "L2", "L1", "Ld", "L3")


class EvaluationError(RuntimeError):
    """A trial whose sizes, netlist, runs or bench files failed."""


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    log: bool = True
    step: int = 0
    unit: str = ""

    def suggest(self, trial):
        if self.step:
            return trial.suggest_int(self.name, int(self.low), int(self.high), step=self.step)
        return trial.suggest_float(self.name, self.low, self.high, log=self.log)


# Search space. The matches are searched as the resistance that each presents and a detune of
# its inductor, so that Lg, Ls, Ld and Cout move together as a match does.
SPACE = (
    Parameter("current_ma", 3.4, 5.0, log=False, unit="mA"),
    Parameter("m1_fingers", 24, 60, step=1),
    Parameter("m2_fingers", 10, 80, step=1),
    Parameter("input_ohm", 20.0, 150.0, unit="ohm"),
    Parameter("input_detune", 0.8, 1.6),
    Parameter("l2_nh", 0.5, 3.0, unit="nH"),
    Parameter("cbs_pf", 2.0, 40.0, unit="pF"),
    Parameter("c2_ff", 150.0, 3000.0, unit="fF"),
    Parameter("l1_nh", 0.8, 2.0, unit="nH"),
    Parameter("zero_ghz", 6.8, 7.8, log=False, unit="GHz"),
    Parameter("rb2_ohm", 100.0, 2500.0, unit="ohm"),
    Parameter("load_ohm", 51.0, 400.0, unit="ohm"),
    Parameter("output_detune", 0.3, 1.5),
    Parameter("l3_nh", 0.4, 2.0, unit="nH"),
    Parameter("output_zero_ghz", 6.8, 8.0, log=False, unit="GHz"),
    # Above about 3 kohm the gate of M1 is still settling when the start-up bench steps its input.
    Parameter("rb1_ohm", 1000.0, 3000.0, unit="ohm"),
    *(Parameter(f"{name.lower()}_extra_turns", 0, 2, step=1) for name in SPIRALS),
    *(Parameter(f"{name.lower()}_width_um", 4, 16, step=1, unit="um") for name in SPIRALS),
)

# drain capacitance of M2 per um, from the first cut's stage run (63.9 fF at 100 um)
DRAIN_CAPACITANCE = 0.639e-15


def space_around(point, factor):
    """The search space narrowed to within a factor of a point, for a search that refines a start."""
    if factor <= 1:
        raise ValueError(f"a factor of {factor:g} leaves no room around the start")
    narrowed = []
    for parameter in SPACE:
        value = point[parameter.name]
        low, high = max(parameter.low, value / factor), min(parameter.high, value * factor)
        if parameter.step:
            low, high = math.floor(low), math.ceil(high)
        narrowed.append(Parameter(parameter.name, low, high, parameter.log, parameter.step, parameter.unit))
    return tuple(narrowed)


# rows and corners

def read_rows(path=corners.MAIN, names=BINDING, root=ROOT):
    """The rows named, from a configuration and its included files, failing on one that is missing."""
    rows = {row.get("name"): row for row in corners.read_config(path, root)["spec"]}
    found = []
    for name in names:
        row = rows.get(name)
        if row is None:
            raise ValueError(f"{path}: no binding row {name}")
        if "min" not in row and "max" not in row:
            raise ValueError(f"{path}: row {name} has no limit")
        found.append({key: row[key] for key in ("name", "figure", "min", "max") if key in row})
    return found


def search_corners(main=corners.MAIN, crossings=corners.CROSSINGS, root=ROOT):
    """Corners of both configurations, each once, and the names of the main one's, which hold the reserve."""
    reserved = [corner["name"] for corner in corners.read_corners(main, root)]
    return corners.union([main, crossings], root), reserved


# scores

def row_scale(row):
    """Margins are counted as fractions of the row's larger limit, so rows of every unit compare."""
    scale = max(abs(row.get("min", 0.0)), abs(row.get("max", 0.0)))
    if scale == 0:
        raise ValueError(f"row {row['name']} has only zero limits")
    return scale


def row_margin(row, value, reserve=0.0):
    """Signed margin of one figure against its row's limits tightened by a reserve, positive when met."""
    if value is None or not math.isfinite(value):
        raise EvaluationError(f"{row['figure']} is {value}")
    scale = row_scale(row)
    margins = []
    if "min" in row:
        margins.append((value - row["min"] - reserve) / scale)
    if "max" in row:
        margins.append((row["max"] - reserve - value) / scale)
    return min(margins)


def figure_of(results, corner, row):
    figures = results[corner]
    if row["figure"] not in figures:
        raise EvaluationError(f"{corner}: no {row['figure']}")
    return figures[row["figure"]]


def row_margins(results, rows):
    """Each row's margin against its limits at its worst corner, with that corner, the first found on a tie."""
    if not results:
        raise EvaluationError("no corner results")
    margins = {}
    for row in rows:
        for corner in results:
            margin = row_margin(row, figure_of(results, corner, row))
            if row["name"] not in margins or margin < margins[row["name"]][0]:
                margins[row["name"]] = (margin, corner)
    return margins


def worst(margins):
    """The least of the rows' worst-corner margins, as (margin, row, corner), the first row on a tie."""
    if not margins:
        raise EvaluationError("no rows")
    name = min(margins, key=lambda row: margins[row][0])
    return margins[name][0], name, margins[name][1]


def shortfalls(results, rows, reserved, reserve=RESERVE):
    """Shortfall of each ranked row at each corner, as a fraction of the row's larger limit.

    The reserve tightens the limits at the reserved corners only, and the pass-or-fail rows are left out."""
    if not results:
        raise EvaluationError("no corner results")
    missing = [name for name in reserved if name not in results]
    if missing:
        raise EvaluationError(f"no results at the reserved corner {missing[0]}")
    found = {}
    for row in rows:
        if row["name"] in PASS_FAIL:
            continue
        for corner in results:
            held = reserve.get(row["name"], 0.0) if corner in reserved else 0.0
            found[(row["name"], corner)] = max(0.0, -row_margin(row, figure_of(results, corner, row), held))
    return found


def passes(results, rows):
    """Whether every pass-or-fail row holds its limits at every corner."""
    return all(row_margin(row, figure_of(results, corner, row)) >= 0
               for row in rows if row["name"] in PASS_FAIL for corner in results)


def spiral_area(data):
    """Total area of the spirals' marker boxes, mm2."""
    return sum(sizing.spiral_geometry(data[name]).marker ** 2 for name in SPIRALS) * 1e-6


# Below zero the objective ranks by area, and any candidate with no shortfall stays below every one
# with some. No set of drawable spirals reaches this area.
AREA_CEILING = len(SPIRALS) * 0.16


def objective(shortfall, area):
    """Value that the search lowers: the summed shortfall, or with none the area less the ceiling."""
    return shortfall if shortfall > 0 else area - AREA_CEILING


def least_conductance(results):
    """Least node-x conductance over the corners, mS, with its corner, first found on a tie."""
    found = None
    for corner, figures in results.items():
        if NODEX_FIGURE not in figures:
            raise EvaluationError(f"{corner}: no {NODEX_FIGURE}")
        value = figures[NODEX_FIGURE]
        if not math.isfinite(value):
            raise EvaluationError(f"{corner}: {NODEX_FIGURE} is {value}")
        if found is None or value < found[0]:
            found = (value, corner)
    if found is None:
        raise EvaluationError("no corner results")
    return found


# candidate sizes

def input_stage(table, current, width1, width2, vdd):
    """gm, Cgs and the input capacitance of M1 in the stack, from the tt tables."""
    vgs2 = sizing.stack_bias(table, current, width2, vdd)
    vds1 = vdd - vgs2
    vgs1 = float(table.vgs_for(current / width1, vds1, 0.0, sizing.FIRST_CUT_LENGTH, 27.0))
    bias = (vgs1, vds1, 0.0, sizing.FIRST_CUT_LENGTH, 27.0)
    gm, cgg, cgd = (float(table.lookup(name, *bias)) * width1 for name in ("gm", "cgg", "cgd"))
    return gm, cgg - cgd, cgg + sizing.MILLER1 * cgd


def input_match(params, table, cin, vdd):
    """Ls for the input resistance wanted, and Lg for the series resonance, both in H."""
    omega = 2 * math.pi * sizing.LNA_RF
    gm, cgs, cin1 = input_stage(table, params["current_ma"] * 1e-3, params["m1_fingers"] * sizing.FINGER,
                                params["m2_fingers"] * sizing.FINGER, vdd)
    ls = params["input_ohm"] * cin1 ** 2 / (gm * cgs)
    series = cin1 * cin / (cin1 + cin)
    return ls, params["input_detune"] / (omega ** 2 * series) - ls


def output_match(params):
    """The series capacitance to the port for the load wanted at d2, and Ld that tunes out the drain
    with it, in F and H."""
    omega = 2 * math.pi * sizing.LNA_RF
    quality = math.sqrt(params["load_ohm"] / sizing.PORT - 1)
    cout = 1 / (omega * quality * sizing.PORT)
    port = 1 / (sizing.PORT + 1 / (1j * omega * cout))
    drain = DRAIN_CAPACITANCE * params["m2_fingers"] * sizing.FINGER
    return cout, params["output_detune"] / (omega * (omega * drain + port.imag))


def coil_of(inductance, name, params):
    """The spiral of the searched width with the searched turns above the fewest that reach the inductance.

    Where that many turns can't reach it, the most that can below them are taken, so that every
    point of the search can be drawn."""
    width = float(params[f"{name.lower()}_width_um"])
    fewest = sizing.coil(inductance, name, width=width)
    for turns in range(fewest.turns + params[f"{name.lower()}_extra_turns"], fewest.turns, -1):
        try:
            return sizing.coil(inductance, name, turns=turns, width=width)
        except ValueError:
            continue
    return fewest


def candidate(params, first, table):
    """Sizes of one point of the search, with the elements outside the search taken from the first cut."""
    result = copy.deepcopy(first)
    vdd = first["bias"]["vdd_v"]
    omega = 2 * math.pi * sizing.LNA_RF
    try:
        width1 = params["m1_fingers"] * sizing.FINGER
        result["M1"] = sizing.nmos(width1)
        result["M2"] = sizing.nmos(params["m2_fingers"] * sizing.FINGER)

        # matches and the spirals
        ls, lg = input_match(params, table, first["Cin"]["capacitance_ff"] * 1e-15, vdd)
        series, ld = output_match(params)
        wanted = {"Lg": lg, "Ls": ls, "L2": params["l2_nh"] * 1e-9, "L1": params["l1_nh"] * 1e-9, "Ld": ld,
                  "L3": params["l3_nh"] * 1e-9}
        coils = {name: coil_of(inductance, name, params) for name, inductance in wanted.items()}
        for name, geometry in coils.items():
            result[name] = sizing.spiral_entry(geometry)

        # output trap, and Cout that keeps the match's series reactance with it at f_RF
        result["C3"] = sizing.trap_capacitor(coils["L3"], params["output_zero_ghz"] * 1e9)
        reactance = sizing.tank_reactance(coils["L3"], result["C3"]["width_um"], sizing.LNA_RF)
        result["Cout"] = sizing.mim(1 / (omega * (1 / (omega * series) + reactance)))

        # trap and inter-stage
        result["C2"] = sizing.mim(params["c2_ff"] * 1e-15)
        result["C1"] = sizing.trap_capacitor(coils["L1"], params["zero_ghz"] * 1e9)
        result["Cbs"] = sizing.mim(params["cbs_pf"] * 1e-12)
        rb2 = params["rb2_ohm"]
        result["Rb2"] = sizing.rppd(rb2, RB2_WIDE_WIDTH if rb2 < RB2_WIDE else sizing.RPPD_WIDTH)

        # mirror reference for the wanted current at M1's density, and its feed to the gate
        current = params["current_ma"] * 1e-3
        ratio = width1 / MIRROR_WIDTH
        result["Mb"] = sizing.nmos(MIRROR_WIDTH)
        vgsb = sizing.diode_bias(table, current / width1)
        result["Rref"] = sizing.rppd((vdd - vgsb) / (current / ratio), sizing.RREF_WIDTH)
        result["Rb1"] = sizing.rppd(params["rb1_ohm"])
    except ValueError as error:
        raise EvaluationError(f"sizes: {error}") from error
    result["bias"] = dict(first["bias"], current_ma=params["current_ma"], mirror_ratio=ratio)
    return result


def point_of(data, table):
    """A sizes file as a point of the search space, clipped into it."""
    omega = 2 * math.pi * sizing.LNA_RF
    coils = {name: sizing.spiral_geometry(data[name]) for name in SPIRALS}
    point = {
        "current_ma": data["bias"]["current_ma"],
        "m1_fingers": data["M1"]["fingers"],
        "m2_fingers": data["M2"]["fingers"],
        "l2_nh": data["L2"]["inductance_nh"],
        "cbs_pf": data["Cbs"]["capacitance_ff"] / 1e3,
        "c2_ff": data["C2"]["capacitance_ff"],
        "l1_nh": data["L1"]["inductance_nh"],
        "zero_ghz": sizing.trap_notch(coils["L1"], data["C1"]["width_um"], plates=False)[0] / 1e9,
        "rb2_ohm": data["Rb2"]["resistance_ohm"],
        "l3_nh": data["L3"]["inductance_nh"],
        "output_zero_ghz": sizing.trap_notch(coils["L3"], data["C3"]["width_um"], plates=False)[0] / 1e9,
        "rb1_ohm": data["Rb1"]["resistance_ohm"],
    }
    for name, geometry in coils.items():
        fewest = sizing.coil(spiral.inductance(geometry), name, width=geometry.width)
        point[f"{name.lower()}_extra_turns"] = geometry.turns - fewest.turns
        point[f"{name.lower()}_width_um"] = geometry.width

    # invert the matches, the output through the series reactance that Cout and the trap keep
    cout = data["Cout"]["capacitance_ff"] * 1e-15
    series = 1 / (omega * cout) - sizing.tank_reactance(coils["L3"], data["C3"]["width_um"], sizing.LNA_RF)
    point["load_ohm"] = sizing.PORT * (1 + (max(series, 0.0) / sizing.PORT) ** 2)
    point["output_detune"] = data["Ld"]["inductance_nh"] * 1e-9 / output_match(dict(point, output_detune=1.0))[1]
    gm, cgs, cin1 = input_stage(table, point["current_ma"] * 1e-3, data["M1"]["width_um"], data["M2"]["width_um"],
                                data["bias"]["vdd_v"])
    ls, lg = data["Ls"]["inductance_nh"] * 1e-9, data["Lg"]["inductance_nh"] * 1e-9
    point["input_ohm"] = ls * gm * cgs / cin1 ** 2
    cin = data["Cin"]["capacitance_ff"] * 1e-15
    point["input_detune"] = (lg + ls) * omega ** 2 * cin1 * cin / (cin1 + cin)
    for parameter in SPACE:
        value = min(max(point[parameter.name], parameter.low), parameter.high)
        point[parameter.name] = int(round(value)) if parameter.step else float(value)
    return point


# one trial's runs

def write_netlist(sizes_path, folder, home):
    """Render the schematic of a sizes file and netlist it with xschem, as make lna does.

    The rc file's own library path reaches only schematics inside xschem/, so the trial's
    schematic gets the project's symbol folder on the command line."""
    schematic = folder / "lna.sch"
    schematic.write_text(netlist.lna_schematic(sizes_path))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
               "--tcl", f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
               "-o", str(folder), "-N", "lna.spice",
               str(schematic)]
    try:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(home)),
                                capture_output=True, text=True, timeout=kit.NGSPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EvaluationError(f"xschem: {error}") from error
    path = folder / "lna.spice"
    if result.returncode != 0 or not path.is_file():
        raise EvaluationError(f"xschem failed on {schematic}: {result.stderr.strip()[:200]}")
    text = path.read_text()
    if "IS MISSING" in text or ".subckt lna " not in text:
        raise EvaluationError(f"{path}: not a complete netlist of lna")
    return text


def bench_figures(bench, folder, lost=None):
    """Figures of one bench run, as its post script or its own prints give them.

    A figure that the run can't give goes into lost, {name: reason}, when a dict is given.
    """
    module = importlib.import_module(BENCH_MODULES[bench])
    results, failures = module.bench_figures(folder)

    # A figure that a run can't give fails its row in signoff, so the trial fails too.
    if failures and lost is None:
        raise EvaluationError(f"{bench}: " + "; ".join(failures.values()))
    for name, reason in (failures or {}).items():
        lost[f"{bench}.{name}"] = reason
    return results


def evaluate(sizes_data, folder, corners, benches=BENCHES, parasitics="", lost=None):
    """Figures of the benches at every corner, named as the limits name them (sp.s21_db).

    With parasitics, the trial is the last extraction with the trial's sizes put in. With lost,
    a dict, a figure that a run can't give is named there by corner, {corner: {figure: reason}},
    and left out of the figures, in place of failing the whole evaluation.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sizes_path = folder / "lna_sizes.toml"
    sizes_path.write_text(sizing.lna_text(sizes_data, [], "beisize optimise lna", "a trial"))
    cell = write_netlist(sizes_path, folder, folder / "home")
    if parasitics:
        schematic = folder / "lna.spice"
        schematic.write_text(cell)
        try:
            cell = overlay(parasitics, schematic, folder / "lna_parasitics.spice").read_text()
        except ParasiticsError as error:
            raise EvaluationError(f"parasitics: {error}") from error
    results = {}
    for corner in corners:
        header = kit.corner_header(corner, [ROOT / SPIRAL_LIB])
        figures = {}
        for bench in benches:
            run = folder / corner["name"] / bench
            deck = kit.bench_deck(ROOT / "benches" / f"{bench}.sp", cell, header)
            try:
                kit.run_ngspice_output(deck, run)
                found = bench_figures(bench, run, None if lost is None else lost.setdefault(corner["name"], {}))
            except (kit.SimulationError, ValueError) as error:
                raise EvaluationError(f"{corner['name']} {bench}: {error}") from error
            figures.update({f"{bench}.{name}": value for name, value in found.items()})
        results[corner["name"]] = figures
    return results


# study

@dataclass
class Settings:
    trials: int
    seed: int
    jobs: int = 1
    sampler: str = "tpe"
    first_cut: str = FIRST_CUT
    start: str = ""
    around: float = 0.0
    main: str = corners.MAIN
    crossings: str = corners.CROSSINGS
    tables: str = "build/tables"
    work: str = WORK
    reserve: dict = None
    parasitics: str = ""

    def __post_init__(self):
        if self.reserve is None:
            self.reserve = dict(RESERVE)
        unknown = sorted(set(self.reserve) - set(BINDING) | set(self.reserve) & set(PASS_FAIL))
        if unknown:
            raise ValueError(f"no reserve can be held on {unknown[0]}")


def make_sampler(name, seed):
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=20, multivariate=True, constant_liar=True)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise ValueError(f"no sampler {name!r}: tpe or random")


def journal(path):
    return optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(path)))


class Objective:
    def __init__(self, settings, worker):
        from beisize import tables
        from beisize.checks import nodex
        self.settings = settings
        self.corners, self.reserved = search_corners(settings.main, settings.crossings)
        self.rows = read_rows(settings.main)
        self.first = sizes.read_lna(settings.first_cut)
        self.space = search_space(settings)
        self.table = tables.load("sg13_lv_nmos", "tt", settings.tables)
        self.margin = nodex.MARGIN_MS
        self.folder = Path(settings.work) / f"worker{worker}"

    def __call__(self, trial):
        params = {parameter.name: parameter.suggest(trial) for parameter in self.space}
        trial.set_user_attr("nodex_shortfall_ms", math.inf)
        trial.set_user_attr("passes", False)
        try:
            data = candidate(params, self.first, self.table)
            results = evaluate(data, self.folder, self.corners, parasitics=self.settings.parasitics)
            found = shortfalls(results, self.rows, self.reserved, self.settings.reserve)
            held = passes(results, self.rows)
            margin, row, corner = worst(row_margins(results, self.rows))
            conductance, where = least_conductance(results)
        except EvaluationError as error:
            trial.set_user_attr("error", str(error))
            print(f"trial {trial.number}: failed, {error}", flush=True)
            raise

        # Trials short of the node-x margin or failing mu are steered away from, not dropped.
        shortfall, area = sum(found.values()), spiral_area(data)
        trial.set_user_attr("nodex_shortfall_ms", self.margin - conductance)
        trial.set_user_attr("passes", held)
        trial.set_constraint("nodex", self.margin - conductance)
        trial.set_constraint("pass_fail", 0.0 if held else 1.0)
        trial.set_user_attr("shortfall", shortfall)
        trial.set_user_attr("area_mm2", area)
        trial.set_user_attr("short_rows", sorted({name for (name, _), value in found.items() if value > 0}))
        trial.set_user_attr("worst", [margin, row, corner])
        trial.set_user_attr("nodex", [conductance, where])
        trial.set_user_attr("results", results)
        print(f"trial {trial.number}: shortfall {shortfall:.4f} ({', '.join(trial.user_attrs['short_rows'])}), "
              f"area {area:.4f} mm2, node x {conductance:.3f} mS at {where}", flush=True)
        return objective(shortfall, area)


def search_space(settings):
    if not settings.around:
        return SPACE
    from beisize import tables
    table = tables.load("sg13_lv_nmos", "tt", settings.tables)
    return space_around(point_of(sizes.read_lna(settings.start or settings.first_cut), table), settings.around)


def run_worker(settings, worker, count, path):
    """One process of the study: its own sampler seed, run folder and share of the trials."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = journal(path)
    sampler = make_sampler(settings.sampler, settings.seed + worker)
    study = optuna.load_study(study_name=STUDY, storage=storage, sampler=sampler)
    study.optimize(Objective(settings, worker), n_trials=count, catch=(EvaluationError,))


def shares(trials, jobs):
    """Trials of each worker, adding up to the trial count."""
    return [trials // jobs + (index < trials % jobs) for index in range(jobs)]


def run_study(settings):
    """Run the study on a fresh journal and return it once every trial has finished."""
    if settings.trials < 1 or settings.jobs < 1:
        raise ValueError("the trial count and the job count must be at least 1")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    work = Path(settings.work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    path = work / "study.journal"
    study = optuna.create_study(study_name=STUDY, storage=journal(path), direction="minimize")

    # start from the first cut, or the sizes named
    from beisize import tables
    table = tables.load("sg13_lv_nmos", "tt", settings.tables)
    study.enqueue_trial(point_of(sizes.read_lna(settings.start or settings.first_cut), table))

    # one process a worker, so that each keeps one ngspice at a time
    counts = [count for count in shares(settings.trials, settings.jobs) if count]
    if len(counts) == 1:
        run_worker(settings, 0, counts[0], path)
    else:
        context = multiprocessing.get_context("spawn")
        workers = [context.Process(target=run_worker, args=(settings, index, count, path))
                   for index, count in enumerate(counts)]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()
        failed = [index for index, worker in enumerate(workers) if worker.exitcode != 0]
        if failed:
            raise RuntimeError(f"optimiser worker {failed[0]} exited {workers[failed[0]].exitcode}")
    return optuna.load_study(study_name=STUDY, storage=journal(path))


def feasible(trial):
    """A finished trial that holds the node-x margin and every pass-or-fail row."""
    return (trial.state == optuna.trial.TrialState.COMPLETE
            and trial.user_attrs.get("nodex_shortfall_ms", math.inf) <= 0
            and trial.user_attrs.get("passes", False))


def rank(trial):
    """Least summed shortfall first, then the least spiral area, then the lowest number."""
    return trial.user_attrs["shortfall"], trial.user_attrs["area_mm2"], trial.number


def ranked(trials):
    return sorted((trial for trial in trials if feasible(trial)), key=rank)


def best_trial(trials):
    found = ranked(trials)
    return found[0] if found else None


def first_meeting(trials):
    """Trials run up to the first feasible one with no shortfall, or None."""
    for count, trial in enumerate(sorted(trials, key=lambda trial: trial.number), start=1):
        if feasible(trial) and trial.user_attrs["shortfall"] == 0:
            return count
    return None


def startup_check(data, folder, corner_list, row, parasitics=""):
    """Run the start-up bench at every corner, returning ring_mv of each and the first failure or None."""
    try:
        results = evaluate(data, folder, corner_list, benches=("startup",), parasitics=parasitics)
    except EvaluationError as error:
        return {}, str(error)
    rings = {name: figure_of(results, name, row) for name in results}
    for name, value in rings.items():
        if row_margin(row, value) < 0:
            return rings, f"{row['name']} {value:.4g} at {name}"
    return rings, None


def pick_finalist(trials, settings, first, table, count=FINALISTS):
    """The best-ranked of the first few feasible trials whose start-up bench passes at every corner.

    Returns the trial, its sizes, its ring_mv at each corner and a line for each finalist tried."""
    corner_list, _ = search_corners(settings.main, settings.crossings)
    row = read_rows(settings.main, (STARTUP_ROW,))[0]
    lines = []
    for place, trial in enumerate(ranked(trials)[:count], start=1):
        data = candidate(trial.params, first, table)
        rings, failure = startup_check(data, Path(settings.work) / "startup" / f"trial{trial.number}",
                                       corner_list, row, settings.parasitics)
        verdict = f"fails, {failure}" if failure else f"passes, most {max(rings.values()):.3g} mV"
        lines.append(f"finalist {place}, trial {trial.number}: start-up {verdict}")
        print(f"optimise: {lines[-1]}", flush=True)
        if not failure:
            return trial, data, rings, lines
    return None, None, {}, lines


def summary_lines(trial):
    """Notes of the best trial for the sizes file, a line a corner."""
    margin, row, corner = trial.user_attrs["worst"]
    conductance, where = trial.user_attrs["nodex"]
    short = ", ".join(trial.user_attrs["short_rows"]) or "none"
    lines = [f"summed shortfall {trial.user_attrs['shortfall']:.4f} (rows {short}), spiral area "
             f"{trial.user_attrs['area_mm2']:.4f} mm2, worst margin {margin:+.5f} of its limit ({row} at {corner}), "
             f"node x at least {conductance:.3f} mS ({where})"]
    for name, figures in trial.user_attrs["results"].items():
        shown = ", ".join(f"{key.split('.', 1)[1]} {figures[key]:.4g}" for key in
                          ("sp.s21_db", "noise.nf_db", "sp.s11_db", "sp.rejection_db", "sp.idd_ma",
                           "sp.k_min", "sp.mu_min", NODEX_FIGURE) if key in figures)
        lines.append(f"{name}: {shown}")
    return lines


def write_best(study, settings, command, out_path, schematic_path):
    """Write the best feasible trial whose start-up bench passes, or fail with nothing written."""
    from beisize import tables
    if best_trial(study.trials) is None:
        raise RuntimeError("no trial meets the node-x margin and mu, so no sizes are written")
    first = sizes.read_lna(settings.first_cut)
    table = tables.load("sg13_lv_nmos", "tt", settings.tables)
    trial, data, rings, tried = pick_finalist(study.trials, settings, first, table)
    if trial is None:
        raise RuntimeError(f"none of the {len(tried)} finalists passes the start-up bench, so no sizes are written")
    reserve = ", ".join(f"{name} {value:g}" for name, value in settings.reserve.items())
    _, reserved = search_corners(settings.main, settings.crossings)
    notes = [f"sampler {settings.sampler}, seed {settings.seed}, {settings.trials} trials, best trial {trial.number}",
             *([f"every trial carried the parasitics of {settings.parasitics}"] if settings.parasitics else []),
             f"corners of {settings.main} and {settings.crossings}; reserve at {', '.join(reserved)}: {reserve}"]
    notes += summary_lines(trial)
    notes += tried
    notes.append("start-up ring_mv: " + ", ".join(f"{name} {value:.3g}" for name, value in rings.items()))
    notes += [f"{parameter.name} = {trial.params[parameter.name]:.6g}" for parameter in SPACE]
    text = sizing.lna_text(data, notes, command, source=settings.first_cut, edit="the search")

    # read the text back before it replaces the file
    partial = Path(settings.work) / "best_sizes.toml"
    partial.write_text(text)
    sizes.read_lna(partial)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    print(f"optimise: wrote {out_path} from trial {trial.number}")
    if schematic_path:
        netlist.write_lna_schematic(out_path, schematic_path)
    return trial


def report(study):
    """Lines of the benchmark report of one study."""
    trial = best_trial(study.trials)
    first = first_meeting(study.trials)
    failed = sum(trial.state == optuna.trial.TrialState.FAIL for trial in study.trials)
    return [f"trials run: {len(study.trials)} ({failed} failed)",
            f"trials to the first with no shortfall: {first if first else 'none'}",
            f"least summed shortfall: {trial.user_attrs['shortfall']:.4f} (trial {trial.number}, rows "
            f"{', '.join(trial.user_attrs['short_rows']) or 'none'}, {trial.user_attrs['area_mm2']:.4f} mm2)"
            if trial else "least summed shortfall: no trial meets the node-x margin and mu"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beisize optimise")
    parser.add_argument("cell")
    parser.add_argument("--trials", type=int, default=400)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--sampler", default="tpe", choices=("tpe", "random"))
    parser.add_argument("--first-cut", default=FIRST_CUT)
    parser.add_argument("--start", default="", help="sizes file of the first trial, the first cut by default")
    parser.add_argument("--around", type=float, default=0.0, metavar="FACTOR",
                        help="search only within this factor of the start")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--out", default=SIZES)
    parser.add_argument("--schematic", default=SCHEMATIC, help="schematic to render, or '' for none")
    parser.add_argument("--parasitics", default="", metavar="NETLIST",
                        help="extracted netlist whose parasitics every trial carries")
    args = parser.parse_args(argv)
    if args.cell != "lna":
        raise SystemExit(f"beisize optimise: no search for cell {args.cell}")
    command = f"beisize optimise lna --sampler {args.sampler} --seed {args.seed} --trials {args.trials} -j {args.jobs}"
    if args.start:
        command += f" --start {args.start}"
    if args.around:
        command += f" --around {args.around:g}"
    if args.parasitics:
        command += f" --parasitics {args.parasitics}"
    try:
        settings = Settings(args.trials, args.seed, args.jobs, args.sampler, args.first_cut, args.start,
                            args.around, tables=args.tables, work=args.work, parasitics=args.parasitics)
        study = run_study(settings)
        for line in report(study):
            print(f"optimise: {line}")
        write_best(study, settings, command, args.out, args.schematic)
    except (ValueError, FileNotFoundError, RuntimeError) as error:
        raise SystemExit(f"beisize optimise: {error}") from error
    return 0
