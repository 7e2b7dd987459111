# Sweep of one LNA element
import argparse
import copy
import csv
import math
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from beisize import corners, kit, optimise, sizes, sizing
from beisize.checks import nodex

SIZES = "design/lna_sizes.toml"
WORK = "build/sweep"
TABLE = "sweep.csv"

# figures printed at each corner, as evaluate names them
FIGURES = ("sp.s21_db", "noise.nf_db", "sp.s11_db", "sp.rejection_db", "sp.idd_ma", "sp.k_min", "sp.mu_min",
           "sp.notch_ghz", "nodex.g_min_ms")
UNITS = {"mim": "fF", "nmos": "fingers", "rppd": "ohm"}


class SweepError(ValueError):
    """A sweep that can't be run as asked, refused before any point runs."""


@dataclass(frozen=True)
class Point:
    factor: float
    drawn: float
    value: float
    entry: dict
    skipped: str = ""


# factors

def factors(low, high, steps, log=False):
    """Factors from low to high in steps, evenly spaced or, with log, evenly spaced in ratio."""
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SweepError(f"the factors {low:g} to {high:g} are not numbers")
    if low <= 0:
        raise SweepError(f"the factors must be positive, not from {low:g}")
    if high <= low:
        raise SweepError(f"the factors from {low:g} to {high:g} are an empty range")
    if steps < 2:
        raise SweepError(f"a sweep needs at least 2 steps, not {steps}")
    if log:
        ratio = math.log(high / low)
        found = [low * math.exp(ratio * index / (steps - 1)) for index in range(steps)]
    else:
        found = [low + (high - low) * index / (steps - 1) for index in range(steps)]

    # Round away the float steps, so that 0.9 + 0.02 reads as 0.92.
    return [float(f"{factor:.12g}") for factor in found]


# elements

def kind_of(data, element):
    """The kind of a swept element, refusing an unknown one or a spiral."""
    if element not in sizes.LNA_ELEMENTS:
        raise SweepError(f"no element {element} in the LNA; the elements are {', '.join(sizes.LNA_ELEMENTS)}")
    kind = data[element]["kind"]
    if kind == "spiral":
        raise SweepError(f"{element} is a spiral, which has no single size to scale; "
                         "size it with beisize spiral and edit the sizes file")
    if kind not in UNITS:
        raise SweepError(f"{element} is of kind {kind}, which the sweep can't scale")
    return kind


def value_of(entry, kind):
    """The swept quantity of a drawn element: fF of a MIM, fingers of an nmos, ohm of an rppd."""
    if kind == "mim":
        return entry["count"] * sizing.mim_capacitance(entry["width_um"], entry["length_um"]) * 1e15
    if kind == "nmos":
        return entry["fingers"]
    return 70.0 / entry["width_um"] + 260.0 * entry["length_um"] / (entry["width_um"] + 0.006)


def scaled(entry, kind, factor):
    """The element drawn at a factor of its value, count, length and width kept as each kind allows.

    A MIM keeps its count and gets the square unit nearest the scaled capacitance a unit. An nmos
    gets the nearest whole finger count, halves rounded up. An rppd keeps its width."""
    if kind == "mim":
        unit = value_of(entry, kind) * factor / entry["count"] * 1e-15
        side = sizing.mim_side(unit)
        return {"kind": "mim", "width_um": side, "length_um": side, "count": entry["count"],
                "capacitance_ff": entry["count"] * sizing.mim_capacitance(side, side) * 1e15}
    if kind == "nmos":
        if entry["width_um"] != entry["fingers"] * sizing.FINGER:
            raise SweepError(f"an nmos of {entry['width_um']:g} um in {entry['fingers']} fingers does not have "
                             f"the {sizing.FINGER:g} um fingers that the sweep draws")
        fingers = math.floor(entry["fingers"] * factor + 0.5)
        if fingers < 1:
            raise ValueError(f"{entry['fingers'] * factor:.3g} fingers is under one finger")
        return sizing.nmos(fingers * sizing.FINGER, entry["length_um"])
    return sizing.rppd(value_of(entry, kind) * factor, entry["width_um"])


def plan(data, element, wanted):
    """A point for each factor, with those that can't be drawn or that repeat an earlier one marked as skipped."""
    kind = kind_of(data, element)
    base = value_of(data[element], kind)
    points = []
    drawn = {}
    for factor in wanted:
        # A SweepError refuses the whole sweep, where the sizing's own limits skip one point.
        try:
            entry = scaled(data[element], kind, factor)
        except SweepError:
            raise
        except ValueError as error:
            points.append(Point(factor, math.nan, math.nan, {}, f"can't be drawn, {error}"))
            continue
        value = value_of(entry, kind)
        key = tuple(sorted(entry.items()))
        if key in drawn:
            points.append(Point(factor, value / base, value, entry, f"drawn as at factor {drawn[key]:g}"))
            continue
        drawn[key] = factor
        points.append(Point(factor, value / base, value, entry))
    if all(point.skipped for point in points):
        raise SweepError(f"no factor from {wanted[0]:g} to {wanted[-1]:g} gives a {element} that can be drawn")
    return points


def format_value(value, kind):
    return f"{value:.0f}" if kind == "nmos" else f"{value:.1f}"


# corners

def sweep_corners(names):
    """Corners of the signoff configurations by name, every one of them known."""
    if not names:
        return corners.read_corners(corners.MAIN)
    if any(not name for name in names):
        raise SweepError("an empty corner name in --corners")
    if len(set(names)) != len(names):
        raise SweepError(f"a corner is named twice in --corners {','.join(names)}")
    try:
        return corners.by_name(corners.union([corners.MAIN, corners.CROSSINGS]), names)
    except ValueError as error:
        raise SweepError(str(error)) from error


# work folder

def fresh_work(work):
    """An empty work folder, refusing to clear one that a sweep did not write."""
    work = Path(work)
    if work.exists():
        if not work.is_dir() or (any(work.iterdir()) and not (work / TABLE).is_file()):
            raise SweepError(f"{work} holds files of something else than a sweep, so it is not cleared")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


# runs

def point_figures(results, names):
    """The printed figures of one point, failing on a missing or non-finite one."""
    found = {}
    for name in names:
        figures = results.get(name)
        if figures is None:
            raise optimise.EvaluationError(f"{name}: no results")
        for figure in FIGURES:
            value = figures.get(figure)
            if value is None:
                raise optimise.EvaluationError(f"{name}: no {figure}")
            if not math.isfinite(value):
                raise optimise.EvaluationError(f"{name}: {figure} is {value}")
        found[name] = {figure: figures[figure] for figure in FIGURES}
    return found


class Table:
    """The sweep's table, printed a row at a time and written as CSV beside the runs."""

    def __init__(self, element, kind, path, show=print):
        self.kind = kind
        self.show = show
        self.label = f"{element} {UNITS[kind]}"
        self.file = open(path, "w", newline="")
        self.writer = csv.writer(self.file)
        self.writer.writerow(["factor", "drawn", f"{element}_{UNITS[kind].lower()}", "corner",
                              *(figure.split(".", 1)[1] for figure in FIGURES), "status"])
        names = "".join(f"{figure.split('.', 1)[1]:>14}" for figure in FIGURES)
        self.show(f"{'factor':>8}{'drawn':>9}{self.label:>12}  {'corner':<12}{names}")

    def lead(self, point):
        drawn = "" if math.isnan(point.drawn) else f"{point.drawn:.4f}"
        value = "" if math.isnan(point.value) else format_value(point.value, self.kind)
        return f"{point.factor:>8.4g}{drawn:>9}{value:>12}  "

    def note(self, point, status):
        self.show(f"{self.lead(point)}{status}")
        self.writer.writerow([f"{point.factor:.10g}", "" if math.isnan(point.drawn) else f"{point.drawn:.10g}",
                              "" if math.isnan(point.value) else f"{point.value:.10g}", "",
                              *([""] * len(FIGURES)), status])
        self.file.flush()

    def rows(self, point, found):
        for index, (name, figures) in enumerate(found.items()):
            lead = self.lead(point) if index == 0 else " " * len(self.lead(point))
            shown = "".join(f"{figures[figure]:>14.4f}" for figure in FIGURES)
            self.show(f"{lead}{name:<12}{shown}")
            self.writer.writerow([f"{point.factor:.10g}", f"{point.drawn:.10g}", f"{point.value:.10g}", name,
                                  *(f"{figures[figure]:.10g}" for figure in FIGURES), "ok"])
        self.file.flush()

    def close(self):
        self.file.close()


def run(data, element, points, chosen, work, show=print, collected=None, parasitics=""):
    """Evaluate each point that is not skipped, one after another, and return the count that failed.

    Each point that ran is appended to collected, with its figures, when a list is given.
    With parasitics, each point carries those of that extracted netlist."""
    work = Path(work)
    kind = kind_of(data, element)
    names = [corner["name"] for corner in chosen]
    table = Table(element, kind, work / TABLE, show)
    failed = 0
    try:
        for index, point in enumerate(points):
            if point.skipped:
                table.note(point, f"skipped: {point.skipped}")
                continue
            trial = copy.deepcopy(data)
            trial[element] = point.entry
            try:
                results = optimise.evaluate(trial, work / f"point{index:02d}", chosen, parasitics=parasitics)
                found = point_figures(results, names)
            except (optimise.EvaluationError, kit.KitError, kit.SimulationError, ValueError, OSError) as error:
                failed += 1
                table.note(point, f"failed: {error}")
                continue
            table.rows(point, found)
            if collected is not None:
                collected.append((point, found))
    finally:
        table.close()
    return failed


# record of a sweep

ROW_TITLES = {"s21_db": "S21 dB", "nf_db": "NF dB", "s11_db": "S11 dB", "rejection_db": "rejection dB",
              "idd_ma": "current mA", "k_min": "K", "mu_min": "mu"}

# mu at 0.1 GHz sits a few 1e-6 above 1 through the output DC block
ROW_DIGITS = {"mu_min": 6}


def point_summary(found, rows):
    """Worst figure of each row over the corners, with its corner and whether the row is missed there,
    and the least node-x conductance with its corner."""
    margins = optimise.row_margins(found, rows)
    worst = {}
    for row in rows:
        margin, corner = margins[row["name"]]
        worst[row["name"]] = (found[corner][row["figure"]], corner, margin < 0)
    return worst, optimise.least_conductance(found)


def commit_of(root=optimise.ROOT):
    """The checked-out commit, marked when the tree has changes, for the record's title."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "an unknown commit"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "an unknown commit"


def record_text(element, kind, collected, rows, names, command, commit):
    """A reStructuredText page of the sweep: the worst figure of each row at each point, and node x."""
    if not collected:
        raise SweepError("no point of the sweep ran, so there is nothing to record")
    title = f"{element} sweep"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{command}`` at {commit}. Rerun the command, and don't edit this page.", "",
             f"Every size but {element} is kept. Each cell gives the worst figure of a row over "
             f"{', '.join(names)}, with the corner where it is worst, and a row missed there is marked "
             f"*missed*. Node x gives the least conductance into x from 0.1 to 20 GHz, which the design holds "
             f"at {nodex.MARGIN_MS:g} mS or more.", "",
             ".. list-table::", "   :header-rows: 1", "",
             f"   * - {element} {UNITS[kind]}", "     - factor"]
    lines += [f"     - {ROW_TITLES.get(row['name'], row['name'])}" for row in rows]
    lines += ["     - node x mS", "     - missed"]
    for point, found in collected:
        worst, (least, least_corner) = point_summary(found, rows)
        lines += [f"   * - {format_value(point.value, kind)}", f"     - {point.factor:.4g}"]
        for row in rows:
            value, corner, missed = worst[row["name"]]
            digits = ROW_DIGITS.get(row["name"], 3)
            lines.append(f"     - {value:.{digits}f} {corner}{' *missed*' if missed else ''}")
        lines.append(f"     - {least:.3f} {least_corner}{' *under margin*' if least < nodex.MARGIN_MS else ''}")
        missed = [row["name"] for row in rows if worst[row["name"]][2]]
        lines.append(f"     - {', '.join(missed) if missed else 'none'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beisize sweep",
                                     description="Sweep one element of the LNA sizes by a factor, "
                                                 "every other size kept.")
    parser.add_argument("cell")
    parser.add_argument("element", help="element of the sizes file, a MIM, nmos or rppd")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--from", dest="low", type=float, required=True, help="first factor")
    parser.add_argument("--to", dest="high", type=float, required=True, help="last factor")
    parser.add_argument("--steps", type=int, required=True, help="number of factors, ends included")
    parser.add_argument("--log", action="store_true", help="space the factors evenly in ratio")
    parser.add_argument("--corners", default="",
                        help="corner names, comma separated, the corners of signoff/lna.toml by default")
    parser.add_argument("--work", default=WORK, help="run folder, with a folder a point and the CSV table")
    parser.add_argument("--record", default="",
                        help="reStructuredText page of the worst figure of each binding row at each point")
    parser.add_argument("--parasitics", default="", metavar="NETLIST",
                        help="extracted netlist whose parasitics every point carries")
    args = parser.parse_args(argv)

    # check everything before the first run
    try:
        if args.cell != "lna":
            raise SweepError(f"no sweep for cell {args.cell}")
        data = sizes.read_lna(args.sizes)
        wanted = factors(args.low, args.high, args.steps, args.log)
        points = plan(data, args.element, wanted)
        chosen = sweep_corners(args.corners.split(",") if args.corners else [])
        work = fresh_work(args.work)
        rows = optimise.read_rows() if args.record else []
    except (ValueError, FileNotFoundError) as error:
        raise SystemExit(f"beisize sweep: {error}") from error

    # run the points
    names = ", ".join(corner["name"] for corner in chosen)
    print(f"sweep: {args.element} of {args.sizes} from {args.low:g} to {args.high:g} in {args.steps} steps "
          f"at {names}, runs in {work}")
    collected = []
    failed = run(data, args.element, points, chosen, work, collected=collected, parasitics=args.parasitics)
    print(f"sweep: wrote {work / TABLE}")

    # write the record only of a sweep whose every point ran
    if args.record:
        if failed:
            print(f"sweep: no record written, because {failed} points failed")
        else:
            command = shlex.join(["beisize", "sweep", *(sys.argv[1:] if argv is None else argv)])
            text = record_text(args.element, kind_of(data, args.element), collected, rows,
                               [corner["name"] for corner in chosen], command, commit_of())
            Path(args.record).write_text(text)
            print(f"sweep: wrote {args.record}")
    skipped = sum(1 for point in points if point.skipped)
    if skipped:
        print(f"sweep: {skipped} of {len(points)} points skipped")
    if failed:
        print(f"sweep: {failed} of {len(points)} points failed")
        return 1
    return 0
