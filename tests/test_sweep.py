# Sweep of one LNA element
import csv
import math
import subprocess
import sys

import pytest

from beisize import corners, optimise, sizes, sweep
from benchrun import ROOT, fresh

BUILD = ROOT / "build" / "tests" / "sweep"
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "sweep_sizes.toml"


@pytest.fixture(scope="module")
def data():
    return sizes.read_lna(SIZES)


def mim_ff(side):
    """cap_cmim of a square unit at cap_typ, 1.5 fF/um2 of area and 0.04 fF/um of edge."""
    return 1.5 * side ** 2 + 0.04 * 4 * side


def made_up(sizes_data, folder, chosen, parasitics=""):
    """Figures that follow C1 without a simulation, for the sweep's own runs."""
    c1 = sizes_data["C1"]["capacitance_ff"]
    figures = {"sp.s21_db": 14.0, "noise.nf_db": 3.0, "sp.s11_db": -12.0, "sp.rejection_db": c1 / 20,
               "sp.idd_ma": 4.5, "sp.k_min": 1.4, "sp.mu_min": 1.2, "sp.notch_ghz": 7.3, "nodex.g_min_ms": 1.8}
    return {corner["name"]: dict(figures) for corner in chosen}


def read_table(work):
    with open(work / sweep.TABLE, newline="") as file:
        return list(csv.DictReader(file))


# factors

def test_factors_are_evenly_spaced():
    found = sweep.factors(0.9, 1.1, 11)
    print(f"sweep: 0.9 to 1.1 in 11 steps gives {found}")
    assert found == [0.9, 0.92, 0.94, 0.96, 0.98, 1.0, 1.02, 1.04, 1.06, 1.08, 1.1]
    assert sweep.factors(0.5, 4.0, 4, log=True) == [0.5, 1.0, 2.0, 4.0]


# each kind against a hand calculation

def test_mim_side_from_area_and_edge(data):
    # C1 is one 16.55 um unit of 413.50 fF, so 0.9 asks for 372.15 fF, and the 0.05 um grid
    # gives 15.70 um, of 372.25 fF, nearer than 15.65 um or 15.75 um.
    base = mim_ff(16.55)
    wanted = 0.9 * base
    print(f"sweep: C1 of {base:.3f} fF at 0.9 asks {wanted:.3f} fF")
    assert abs(mim_ff(15.70) - wanted) < min(abs(mim_ff(15.65) - wanted), abs(mim_ff(15.75) - wanted))
    point = sweep.plan(data, "C1", [0.9])[0]
    assert point.entry["width_um"] == point.entry["length_um"] == 15.70
    assert point.entry["count"] == 1
    assert point.value == pytest.approx(mim_ff(15.70), rel=1e-12)
    assert point.drawn == pytest.approx(mim_ff(15.70) / base, rel=1e-12)
    assert point.drawn != point.factor


def test_mim_keeps_its_count(data):
    # Cbs is three 54.9 um units, so 1.1 asks 4982.78 fF a unit, which the grid draws at 57.60 um.
    base = 3 * mim_ff(54.9)
    wanted = 1.1 * base / 3
    print(f"sweep: Cbs asks {wanted:.2f} fF a unit at 1.1")
    assert abs(mim_ff(57.60) - wanted) < min(abs(mim_ff(57.55) - wanted), abs(mim_ff(57.65) - wanted))
    point = sweep.plan(data, "Cbs", [1.1])[0]
    assert (point.entry["count"], point.entry["width_um"]) == (3, 57.60)
    assert point.value == pytest.approx(3 * mim_ff(57.60), rel=1e-12)


def test_nmos_in_whole_fingers(data):
    points = sweep.plan(data, "M2", [0.5, 1.0, 1.3])
    print(f"sweep: M2 of 25 fingers gives {[point.entry['fingers'] for point in points]}")

    # 12.5 fingers rounds up to 13, and 32.5 to 33
    assert [point.entry["fingers"] for point in points] == [13, 25, 33]
    assert [point.entry["width_um"] for point in points] == [65.0, 125.0, 165.0]
    assert [point.drawn for point in points] == [pytest.approx(13 / 25), 1.0, pytest.approx(33 / 25)]
    assert all(point.entry["length_um"] == 0.13 for point in points)


def test_rppd_in_resistance(data):
    # Rb2 is 2 um wide, 70 / 2 + 260 l / 2.006 ohm. At 1.5 it asks 357.73 ohm, so l = 2.49 um.
    base = 35 + 260 * 1.57 / 2.006
    print(f"sweep: Rb2 of {base:.3f} ohm at 1.5")
    point = sweep.plan(data, "Rb2", [1.5])[0]
    assert (point.entry["width_um"], point.entry["length_um"]) == (2, 2.49)
    assert point.value == pytest.approx(35 + 260 * 2.49 / 2.006, rel=1e-12)
    assert point.drawn == pytest.approx(point.value / base, rel=1e-12)


# points that are skipped

def test_finger_count_already_swept_is_skipped(data):
    points = sweep.plan(data, "M2", [0.5, 0.51, 0.54])
    print(f"sweep: M2 at 0.5, 0.51 and 0.54: {[(point.entry['fingers'], point.skipped) for point in points]}")
    assert [point.entry["fingers"] for point in points] == [13, 13, 14]
    assert points[0].skipped == "" and points[2].skipped == ""
    assert points[1].skipped == "drawn as at factor 0.5"


@pytest.mark.parametrize("factor, fingers", [(0.24, None), (0.25, 1)])
def test_under_one_finger_is_skipped(data, factor, fingers):
    point = sweep.plan(data, "Mb", [factor, 1.0])[0]
    print(f"sweep: Mb of 2 fingers at {factor}: {point.skipped or point.entry}")
    if fingers is None:
        assert "under one finger" in point.skipped
        assert math.isnan(point.drawn)
    else:
        assert point.skipped == "" and point.entry["fingers"] == fingers


@pytest.mark.parametrize("factor, drawable", [(0.41, False), (0.42, True)])
def test_rppd_under_the_least_length_is_skipped(data, factor, drawable):
    point = sweep.plan(data, "Rb2", [factor, 1.0])[0]
    print(f"sweep: Rb2 at {factor}: {point.skipped or point.entry}")
    assert (point.skipped == "") == drawable
    if drawable:
        assert point.entry["length_um"] == 0.5


def test_no_drawable_point_is_refused(data):
    with pytest.raises(sweep.SweepError, match="no factor from 0.1 to 0.2"):
        sweep.plan(data, "Mb", [0.1, 0.2])


# refusals, with nothing run

@pytest.fixture
def no_runs(monkeypatch):
    calls = []
    monkeypatch.setattr(optimise, "evaluate", lambda *args, **kwargs: calls.append(args) or {})
    return calls


@pytest.mark.parametrize("changes, message", [
    ({"element": "Lx"}, "no element Lx in the LNA"),
    ({"element": "L1"}, "L1 is a spiral"),
    ({"cell": "trap"}, "no sweep for cell trap"),
    ({"--from": "1.1", "--to": "0.9"}, "empty range"),
    ({"--from": "1.0", "--to": "1.0"}, "empty range"),
    ({"--from": "0", "--to": "1.0"}, "must be positive"),
    ({"--from": "-0.5", "--to": "1.0"}, "must be positive"),
    ({"--to": "nan"}, "not numbers"),
    ({"--steps": "1"}, "at least 2 steps"),
    ({"--corners": "slow_hot,nocorner"}, "no corner nocorner"),
    ({"--corners": "slow_hot,,ss_bcs"}, "empty corner name"),
    ({"--corners": "slow_hot,slow_hot"}, "named twice"),
    ({"--sizes": str(CASES / "sweep_not_there.toml")}, "not found"),
    ({"--sizes": str(CASES / "lna_sizes_garbled.toml")}, "not valid TOML"),
    ({"--sizes": str(CASES / "sweep_wide_fingers.toml"), "element": "M2"}, "5 um fingers"),
])
def test_refusal_runs_nothing(no_runs, changes, message):
    options = {"cell": "lna", "element": "C1", "--sizes": str(SIZES), "--from": "0.9", "--to": "1.1",
               "--steps": "3", "--corners": "slow_hot,ss_bcs", "--work": str(BUILD / "refused")}
    options.update(changes)
    work = fresh(BUILD / "refused")
    work.rmdir()
    argv = [options.pop("cell"), options.pop("element")]
    argv += [item for pair in options.items() for item in pair]
    print(f"sweep: beisize sweep {' '.join(argv)} must fail")
    with pytest.raises(SystemExit, match=message):
        sweep.main(argv)
    assert no_runs == []
    assert not work.exists()


def test_spiral_refused_on_the_command_line():
    print("sweep: beisize sweep lna L1 must fail with a message")
    result = subprocess.run([sys.executable, "-m", "beisize", "sweep", "lna", "L1", "--sizes", str(SIZES),
                             "--from", "0.9", "--to", "1.1", "--steps", "3", "--work", str(BUILD / "cli")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert "beisize sweep: L1 is a spiral" in result.stderr


def test_foreign_work_folder_is_not_cleared(no_runs):
    work = fresh(BUILD / "foreign")
    (work / "notes.txt").write_text("kept\n")
    with pytest.raises(SystemExit, match="not cleared"):
        sweep.main(["lna", "C1", "--sizes", str(SIZES), "--from", "0.9", "--to", "1.1", "--steps", "3",
                    "--work", str(work)])
    assert (work / "notes.txt").read_text() == "kept\n"
    assert no_runs == []


# corners

def test_corners_come_from_the_configurations():
    chosen = sweep.sweep_corners(["ss_bcs", "slow_hot"])
    known = corners.by_name(corners.union([corners.MAIN, corners.CROSSINGS]), ["ss_bcs", "slow_hot"])
    print(f"sweep: {chosen}")
    assert chosen == known
    assert [corner["name"] for corner in sweep.sweep_corners([])] == ["typical", "slow_hot", "fast_cold"]


# made-up runs

def test_table_has_a_row_per_point_and_corner(monkeypatch, capsys):
    monkeypatch.setattr(optimise, "evaluate", made_up)
    work = BUILD / "made_up"
    status = sweep.main(["lna", "C1", "--sizes", str(SIZES), "--from", "0.9", "--to", "1.1", "--steps", "3",
                         "--corners", "slow_hot,ss_bcs", "--work", str(work)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    assert status == 0
    rows = read_table(work)
    assert [(row["factor"], row["corner"]) for row in rows] == [
        ("0.9", "slow_hot"), ("0.9", "ss_bcs"), ("1", "slow_hot"), ("1", "ss_bcs"), ("1.1", "slow_hot"),
        ("1.1", "ss_bcs")]
    assert float(rows[0]["C1_ff"]) == pytest.approx(mim_ff(15.70))
    assert float(rows[0]["rejection_db"]) == pytest.approx(mim_ff(15.70) / 20)
    assert all(row["status"] == "ok" for row in rows)
    assert "C1 fF" in printed and "g_min_ms" in printed


def test_every_point_carries_the_parasitics_named(monkeypatch):
    carried = []

    def recording(sizes_data, folder, chosen, parasitics=""):
        carried.append(parasitics)
        return made_up(sizes_data, folder, chosen)

    monkeypatch.setattr(optimise, "evaluate", recording)
    status = sweep.main(["lna", "C1", "--sizes", str(SIZES), "--from", "0.9", "--to", "1.1", "--steps", "3",
                         "--corners", "typical", "--work", str(BUILD / "carried"), "--parasitics", "x.spice"])
    print(f"sweep: points carried {carried}")
    assert status == 0
    assert carried == ["x.spice"] * 3


def test_skipped_point_is_printed_with_its_reason(monkeypatch, capsys):
    monkeypatch.setattr(optimise, "evaluate", made_up)
    work = BUILD / "skipped"
    status = sweep.main(["lna", "Mb", "--sizes", str(SIZES), "--from", "0.2", "--to", "1.0", "--steps", "5",
                         "--corners", "typical", "--work", str(work)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    assert status == 0
    statuses = [row["status"] for row in read_table(work)]
    assert statuses[0].startswith("skipped: can't be drawn")
    assert statuses[2] == "skipped: drawn as at factor 0.4"
    assert statuses[4] == "skipped: drawn as at factor 0.8"
    assert statuses.count("ok") == 2
    assert "3 of 5 points skipped" in printed


@pytest.mark.parametrize("fault, message", [
    ("error", "slow_hot sp: ngspice exited 1"),
    ("missing", "ss_bcs: no sp.notch_ghz"),
    ("nan", "slow_hot: nodex.g_min_ms is nan"),
    ("corner", "ss_bcs: no results"),
])
def test_failed_point_is_printed_and_fails_the_sweep(monkeypatch, capsys, fault, message):
    def failing(sizes_data, folder, chosen, parasitics=""):
        results = made_up(sizes_data, folder, chosen)
        if sizes_data["C1"]["width_um"] != 16.55:
            return results
        if fault == "error":
            raise optimise.EvaluationError("slow_hot sp: ngspice exited 1")
        if fault == "missing":
            del results["ss_bcs"]["sp.notch_ghz"]
        elif fault == "nan":
            results["slow_hot"]["nodex.g_min_ms"] = math.nan
        else:
            del results["ss_bcs"]
        return results

    monkeypatch.setattr(optimise, "evaluate", failing)
    work = BUILD / f"failed_{fault}"
    status = sweep.main(["lna", "C1", "--sizes", str(SIZES), "--from", "0.9", "--to", "1.1", "--steps", "3",
                         "--corners", "slow_hot,ss_bcs", "--work", str(work)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    assert status == 1
    rows = read_table(work)
    failed = [row for row in rows if row["status"] != "ok"]
    assert len(failed) == 1 and failed[0]["factor"] == "1"
    assert failed[0]["status"] == f"failed: {message}"
    assert failed[0]["rejection_db"] == ""
    assert [row["factor"] for row in rows if row["status"] == "ok"] == ["0.9", "0.9", "1.1", "1.1"]
    assert f"failed: {message}" in printed and "1 of 3 points failed" in printed


# record

def record_of(work, extra=()):
    path = work.parent / f"{work.name}.rst"
    status = sweep.main(["lna", "C1", "--sizes", str(SIZES), "--from", "0.9", "--to", "1.1", "--steps", "3",
                         "--corners", "slow_hot,ss_bcs", "--work", str(work), "--record", str(path), *extra])
    return status, path


def record_cells(text):
    """The record's table as rows of cells, the header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


@pytest.mark.parametrize("order", ["slow_hot worse", "ss_bcs worse"])
def test_record_names_the_worst_corner_and_the_missed_rows(monkeypatch, capsys, order):
    # rejection falls just under 15 dB at one corner and just over at the other
    bad, good = ("slow_hot", "ss_bcs") if order == "slow_hot worse" else ("ss_bcs", "slow_hot")

    def figures(sizes_data, folder, chosen, parasitics=""):
        results = made_up(sizes_data, folder, chosen)
        results[bad]["sp.rejection_db"] = 14.999
        results[good]["sp.rejection_db"] = 15.001
        results[bad]["nodex.g_min_ms"] = 0.099
        results[good]["nodex.g_min_ms"] = 0.101
        return results

    monkeypatch.setattr(optimise, "evaluate", figures)
    status, path = record_of(BUILD / f"record_{bad}")
    with capsys.disabled():
        print(capsys.readouterr().out)
    assert status == 0
    text = path.read_text()
    assert text.startswith("C1 sweep\n========\n")
    assert "Generated by ``beisize sweep lna C1 " in text and "--record " in text
    rows = record_cells(text)
    header = rows[0]
    assert header[:2] == ["C1 fF", "factor"] and header[-2:] == ["node x mS", "missed"]
    assert len(rows) == 4
    for cells in rows[1:]:
        named = dict(zip(header, cells))
        print(f"sweep record: {named['rejection dB']}, {named['node x mS']}, missed {named['missed']}")
        assert named["rejection dB"] == f"14.999 {bad} *missed*"
        assert named["S21 dB"] == "14.000 slow_hot"
        assert named["node x mS"] == f"0.099 {bad} *under margin*"
        assert named["missed"] == "rejection_db"


def test_record_of_met_rows_says_none(monkeypatch, capsys):
    monkeypatch.setattr(optimise, "evaluate", made_up)
    status, path = record_of(BUILD / "record_met")
    capsys.readouterr()
    assert status == 0
    rows = record_cells(path.read_text())
    print(f"sweep record: {rows[1]}")
    assert all(cells[-1] == "none" for cells in rows[1:])
    assert not any("*" in cell for cells in rows[1:] for cell in cells)


def test_no_record_after_a_failed_point(monkeypatch, capsys):
    def failing(sizes_data, folder, chosen, parasitics=""):
        if sizes_data["C1"]["width_um"] == 16.55:
            raise optimise.EvaluationError("slow_hot sp: ngspice exited 1")
        return made_up(sizes_data, folder, chosen)

    monkeypatch.setattr(optimise, "evaluate", failing)
    work = BUILD / "record_failed"
    (work.parent / f"{work.name}.rst").unlink(missing_ok=True)
    status, path = record_of(work)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "no record written" in printed
    assert not path.exists()


def test_record_of_no_point_is_refused():
    with pytest.raises(sweep.SweepError, match="nothing to record"):
        sweep.record_text("C1", "mim", [], optimise.read_rows(), ["typical"], "beisize sweep", "abc")


# one real point

def test_real_point_equals_evaluate(data):
    work = fresh(BUILD / "real")
    chosen = sweep.sweep_corners(["typical"])
    points = sweep.plan(data, "C1", [1.0])
    print("sweep: C1 at 1.0 at typical, against optimise.evaluate of the same sizes")
    assert points[0].entry["width_um"] == data["C1"]["width_um"]
    assert sweep.run(data, "C1", points, chosen, work) == 0
    row = read_table(work)[0]
    results = optimise.evaluate(data, BUILD / "real_evaluate", chosen)["typical"]
    for figure in sweep.FIGURES:
        name = figure.split(".", 1)[1]
        print(f"sweep: {name} {row[name]} and {results[figure]:.10g}")
        assert float(row[name]) == pytest.approx(results[figure], rel=1e-9, abs=1e-12)
    assert (work / "point00" / "typical" / "nodex").is_dir()
