# LNA optimiser scores and study
import itertools
import math

import optuna
import pytest

from beisize import corners, kit, optimise, sizes, sizing, spiral, tables
from benchrun import ROOT, fresh

BUILD = ROOT / "build" / "tests" / "optimise"
CASES = ROOT / "tests" / "cases"

# small tt grid around M1, M2 and the mirror diode
GRID = {
    "vgs": [round(0.4 + 0.025 * index, 4) for index in range(17)],
    "vds": [0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75],
    "vsb": [0.0, 0.4, 0.5, 0.6],
    "l": [0.13, 0.18],
    "temp": [27.0, 85.0],
}
CORNERS = ("typical", "slow_hot", "fast_cold")
CROSSINGS = ("ss_cold", "ff_hot_low", "tt_wcs", "tt_bcs", "ss_bcs", "ff_wcs", "ss_cold_wcs")


@pytest.fixture(scope="module")
def rows():
    return optimise.read_rows()


@pytest.fixture(scope="module")
def table_folder():
    path = fresh(BUILD / "tables")
    print("optimise: building sg13_lv_nmos tt on a small grid")
    tables.build("sg13_lv_nmos", "tt", path, GRID)
    return path


def meeting(**changes):
    """Figures of one corner that meet every binding row, with some changed."""
    figures = {"sp.s21_db": 16.0, "noise.nf_db": 2.0, "sp.s11_db": -12.0, "sp.rejection_db": 18.0,
               "sp.idd_ma": 4.5, "sp.k_min": 1.5, "sp.mu_min": 1.2, optimise.NODEX_FIGURE: 1.0}
    figures.update(changes)
    return figures


# rows and corners

def test_corners_are_the_union_of_both_configurations(rows):
    found, reserved = optimise.search_corners()
    union = corners.union([corners.MAIN, corners.CROSSINGS])
    print(f"optimise: corners {[corner['name'] for corner in found]}, reserve at {reserved}")
    assert found == union
    assert [corner["name"] for corner in found] == list(CORNERS + CROSSINGS)
    assert reserved == list(CORNERS)
    assert [row["name"] for row in rows] == list(optimise.BINDING)


@pytest.mark.parametrize("case, message", [
    ("optimise_limits_no_row.toml", "no binding row k_min"),
    ("optimise_limits_garbled.toml", "not valid TOML"),
])
def test_bad_rows_fail(case, message):
    print(f"optimise: {case} must fail")
    with pytest.raises(ValueError, match=message):
        optimise.read_rows(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("optimise_limits_no_corner.toml", r"no \[\[corner\]\]"),
    ("corners_unknown_process.toml", "unknown process 'nokit'"),
    ("corners_no_process.toml", "corner cold has no process"),
])
def test_bad_corners_fail(case, message):
    print(f"optimise: corners of {case} must fail")
    with pytest.raises(ValueError, match=message):
        optimise.search_corners(main=CASES / case)


# margins against each limit

@pytest.mark.parametrize("row_name, inside, outside", [
    ("s21_db", 12.01, 11.99),
    ("nf_db", 3.99, 4.01),
    ("nf_db", 0.01, -0.01),
    ("s11_db", -10.01, -9.99),
    ("rejection_db", 15.01, 14.99),
    ("idd_ma", 5.99, 6.01),
    ("k_min", 1.001, 0.999),
    ("mu_min", 1.001, 0.999),
])
def test_margin_just_past_each_limit(rows, row_name, inside, outside):
    row = next(row for row in rows if row["name"] == row_name)
    print(f"optimise: {row_name} at {inside} and {outside}")
    assert optimise.row_margin(row, inside) > 0
    assert optimise.row_margin(row, outside) < 0


def test_margin_is_a_fraction_of_the_limit(rows):
    row = next(row for row in rows if row["name"] == "s21_db")
    print("optimise: s21_db of 15 dB is 3 dB above 12 dB, a quarter of the limit")
    assert optimise.row_margin(row, 15.0) == pytest.approx(0.25)
    row = next(row for row in rows if row["name"] == "nf_db")
    assert optimise.row_margin(row, 3.0) == pytest.approx(0.25)


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_margin_of_no_number_fails(rows, value):
    with pytest.raises(optimise.EvaluationError):
        optimise.row_margin(rows[0], value)


# worst corner

@pytest.mark.parametrize("order", list(itertools.permutations(CORNERS)))
def test_worst_corner_in_every_order(rows, order):
    results = {"typical": meeting(), "slow_hot": meeting(**{"sp.s21_db": 12.6}),
               "fast_cold": meeting(**{"sp.k_min": 1.03})}
    ordered = {name: results[name] for name in order}
    print(f"optimise: corners in the order {order}")
    margins = optimise.row_margins(ordered, rows)
    assert margins["s21_db"] == (pytest.approx(0.05), "slow_hot")
    assert margins["k_min"] == (pytest.approx(0.03), "fast_cold")
    assert optimise.worst(margins) == (pytest.approx(0.03), "k_min", "fast_cold")


@pytest.mark.parametrize("order", list(itertools.permutations(CORNERS)))
def test_worst_row_that_fails(rows, order):
    results = {"typical": meeting(**{"sp.s11_db": -9.0}), "slow_hot": meeting(**{"noise.nf_db": 4.2}),
               "fast_cold": meeting(**{"sp.idd_ma": 6.3})}
    ordered = {name: results[name] for name in order}
    margin, row, corner = optimise.worst(optimise.row_margins(ordered, rows))
    print(f"optimise: order {order} gives {row} at {corner}, {margin:+.4f}")
    assert (row, corner) == ("s11_db", "typical")
    assert margin == pytest.approx(-0.1)


def test_missing_figure_fails(rows):
    results = {"typical": meeting(), "slow_hot": meeting(), "fast_cold": meeting()}
    del results["slow_hot"]["noise.nf_db"]
    with pytest.raises(optimise.EvaluationError, match="slow_hot: no noise.nf_db"):
        optimise.row_margins(results, rows)


def test_no_results_fail(rows):
    with pytest.raises(optimise.EvaluationError):
        optimise.row_margins({}, rows)


# shortfall against the limits and the reserve

def locked_and_crossing(**changes):
    """Figures at typical and at ss_bcs that meet every row with its reserve, one figure changed at both."""
    return {"typical": meeting(**changes), "ss_bcs": meeting(**changes)}


@pytest.mark.parametrize("row_name, figure, inside, outside", [
    ("s21_db", "sp.s21_db", 12.51, 12.49),
    ("nf_db", "noise.nf_db", 3.79, 3.81),
    ("s11_db", "sp.s11_db", -11.01, -10.99),
    ("rejection_db", "sp.rejection_db", 16.01, 15.99),
    ("idd_ma", "sp.idd_ma", 5.69, 5.71),
    ("k_min", "sp.k_min", 1.051, 1.049),
])
def test_reserve_holds_at_a_locked_corner_only(rows, row_name, figure, inside, outside):
    print(f"optimise: {row_name} at {inside} and {outside}, with the reserve at typical only")
    assert sum(optimise.shortfalls(locked_and_crossing(**{figure: inside}), rows, ["typical"]).values()) == 0
    short = optimise.shortfalls(locked_and_crossing(**{figure: outside}), rows, ["typical"])
    assert short[(row_name, "typical")] > 0
    assert short[(row_name, "ss_bcs")] == 0
    assert sum(short.values()) == short[(row_name, "typical")]


@pytest.mark.parametrize("row_name, figure, inside, outside", [
    ("s21_db", "sp.s21_db", 12.01, 11.99),
    ("nf_db", "noise.nf_db", 3.99, 4.01),
    ("s11_db", "sp.s11_db", -10.01, -9.99),
    ("rejection_db", "sp.rejection_db", 15.01, 14.99),
    ("idd_ma", "sp.idd_ma", 5.99, 6.01),
    ("k_min", "sp.k_min", 1.001, 0.999),
])
def test_limits_alone_hold_at_a_crossing(rows, row_name, figure, inside, outside):
    results = {"typical": meeting(), "ss_bcs": meeting(**{figure: inside})}
    print(f"optimise: {row_name} at {inside} and {outside} at ss_bcs")
    assert sum(optimise.shortfalls(results, rows, ["typical"]).values()) == 0
    results["ss_bcs"][figure] = outside
    short = optimise.shortfalls(results, rows, ["typical"])
    assert short[(row_name, "ss_bcs")] > 0
    assert sum(short.values()) == short[(row_name, "ss_bcs")]


def test_shortfall_is_summed_over_rows_and_corners(rows):
    results = {"typical": meeting(**{"sp.s21_db": 12.2, "sp.k_min": 0.95}), "ss_bcs": meeting(**{"sp.s21_db": 11.4})}
    short = optimise.shortfalls(results, rows, ["typical"])
    hand = (12.5 - 12.2) / 12 + (1.05 - 0.95) / 1 + (12.0 - 11.4) / 12
    print(f"optimise: summed shortfall {sum(short.values()):.5f}, hand value {hand:.5f}")
    assert sum(short.values()) == pytest.approx(hand)


def test_mu_is_never_ranked(rows):
    low, high = (optimise.shortfalls(locked_and_crossing(**{"sp.mu_min": mu}), rows, ["typical"])
                 for mu in (1.00001, 1.3))
    print("optimise: mu of 1.00001 and 1.3 give the same shortfall")
    assert low == high
    assert all(name != "mu_min" for name, _ in low)
    assert optimise.passes(locked_and_crossing(**{"sp.mu_min": 1.00001}), rows)
    assert not optimise.passes({"typical": meeting(), "ss_bcs": meeting(**{"sp.mu_min": 0.99999})}, rows)


def test_missing_reserved_corner_fails(rows):
    with pytest.raises(optimise.EvaluationError, match="no results at the reserved corner fast_cold"):
        optimise.shortfalls(locked_and_crossing(), rows, ["typical", "fast_cold"])


def test_missing_or_not_finite_figure_fails_the_shortfall(rows):
    results = locked_and_crossing()
    del results["ss_bcs"]["sp.rejection_db"]
    with pytest.raises(optimise.EvaluationError, match="ss_bcs: no sp.rejection_db"):
        optimise.shortfalls(results, rows, ["typical"])
    with pytest.raises(optimise.EvaluationError, match="is nan"):
        optimise.shortfalls(locked_and_crossing(**{"sp.k_min": math.nan}), rows, ["typical"])


def test_objective_puts_every_met_candidate_first():
    met = [optimise.objective(0.0, area) for area in (0.05, 0.3, optimise.AREA_CEILING * 0.999)]
    print(f"optimise: objectives with no shortfall {met}")
    assert met == sorted(met) and max(met) < 0
    assert max(met) < optimise.objective(1e-9, 0.01)
    assert optimise.objective(0.2, 0.5) == 0.2


def test_spiral_area_against_the_boxes():
    data = sizes.read_lna(ROOT / optimise.FIRST_CUT)
    hand = 0.0
    for name in optimise.SPIRALS:
        entry = data[name]
        side = entry["inner_diameter_um"] + 2 * entry["turns"] * entry["width_um"] \
            + 2 * (entry["turns"] - 1) * entry["spacing_um"] + 2 * entry["margin_um"]
        hand += side ** 2 * 1e-6
    print(f"optimise: spiral area {optimise.spiral_area(data):.5f} mm2, hand value {hand:.5f} mm2")
    assert optimise.spiral_area(data) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(CORNERS)))
def test_least_conductance_in_every_order(order):
    results = {"typical": meeting(), "slow_hot": meeting(**{optimise.NODEX_FIGURE: 0.4}),
               "fast_cold": meeting(**{optimise.NODEX_FIGURE: -0.2})}
    ordered = {name: results[name] for name in order}
    assert optimise.least_conductance(ordered) == (-0.2, "fast_cold")


def test_conductance_missing_fails():
    with pytest.raises(optimise.EvaluationError, match="no nodex.g_min_ms"):
        optimise.least_conductance({"typical": {"sp.s21_db": 16.0}})


def test_conductance_not_a_number_fails():
    with pytest.raises(optimise.EvaluationError, match="is nan"):
        optimise.least_conductance({"typical": meeting(**{optimise.NODEX_FIGURE: math.nan})})


def test_space_around_a_point(table_folder):
    point = optimise.point_of(sizes.read_lna(ROOT / optimise.FIRST_CUT), tables.load("sg13_lv_nmos", "tt", table_folder))
    narrowed = {parameter.name: parameter for parameter in optimise.space_around(point, 1.25)}
    whole = {parameter.name: parameter for parameter in optimise.SPACE}
    print(f"optimise: L1 from {narrowed['l1_nh'].low:.4f} to {narrowed['l1_nh'].high:.4f} nH")
    assert narrowed["l1_nh"].low == pytest.approx(point["l1_nh"] / 1.25)
    assert narrowed["l1_nh"].high == pytest.approx(point["l1_nh"] * 1.25)

    # clipped at the whole space, whole fingers outward
    assert narrowed["rb2_ohm"].high == whole["rb2_ohm"].high
    assert (narrowed["m2_fingers"].low, narrowed["m2_fingers"].high) == (16, 25)
    for name, parameter in narrowed.items():
        assert whole[name].low <= parameter.low <= point[name] <= parameter.high <= whole[name].high


@pytest.mark.parametrize("factor", [1.0, 0.8])
def test_space_around_needs_room(factor, table_folder):
    point = optimise.point_of(sizes.read_lna(ROOT / optimise.FIRST_CUT), tables.load("sg13_lv_nmos", "tt", table_folder))
    with pytest.raises(ValueError, match="no room"):
        optimise.space_around(point, factor)


def test_point_and_candidate_round_trip(table_folder):
    table = tables.load("sg13_lv_nmos", "tt", table_folder)
    first = sizes.read_lna(ROOT / optimise.FIRST_CUT)
    point = optimise.point_of(first, table)
    again = optimise.point_of(optimise.candidate(point, first, table), table)
    for name, value in point.items():
        print(f"optimise: {name} {value:.6g} and back {again[name]:.6g}")
        assert again[name] == pytest.approx(value, rel=2e-3)


def test_output_match_presents_the_load():
    omega = 2 * math.pi * 5.9e9
    params = {"load_ohm": 100.0, "output_detune": 1.0, "m2_fingers": 20}
    cout, ld = optimise.output_match(params)
    branch = 1 / (50 + 1 / (1j * omega * cout))
    drain = optimise.DRAIN_CAPACITANCE * 100
    print(f"optimise: Cout {cout * 1e15:.2f} fF, Ld {ld * 1e9:.4f} nH")
    assert cout == pytest.approx(1 / (omega * 50), rel=1e-9)
    assert 1 / branch.real == pytest.approx(100.0, rel=1e-9)
    assert 1 / (omega * ld) == pytest.approx(omega * drain + branch.imag, rel=1e-9)
    assert optimise.output_match(dict(params, output_detune=1.2))[1] == pytest.approx(1.2 * ld)


def made_trial(shortfall, area, nodex=-1.0, held=True):
    return optuna.trial.create_trial(value=optimise.objective(shortfall, area),
                                     user_attrs={"shortfall": shortfall, "area_mm2": area, "passes": held,
                                                 "nodex_shortfall_ms": nodex, "short_rows": []})


def study_of(made, order):
    study = optuna.create_study(direction="minimize")
    for index in order:
        study.add_trial(made[index])
    return study


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_best_is_the_least_shortfall_that_holds_node_x_and_mu(order):
    made = [made_trial(0.05, 0.1), made_trial(0.01, 0.4), made_trial(0.0, 0.3, nodex=0.1),
            made_trial(0.0, 0.2, held=False)]
    best = optimise.best_trial(study_of(made, order).trials)
    print(f"optimise: order {order}, best shortfall {best.user_attrs['shortfall']}")
    assert (best.user_attrs["shortfall"], best.user_attrs["area_mm2"]) == (0.01, 0.4)
    assert optimise.first_meeting(study_of(made, order).trials) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_no_shortfall_ranked_by_area(order):
    made = [made_trial(0.0, 0.31), made_trial(0.0, 0.29)]
    study = study_of(made, order)
    best = optimise.best_trial(study.trials)
    print(f"optimise: order {order}, best area {best.user_attrs['area_mm2']}")
    assert best.user_attrs["area_mm2"] == 0.29
    assert optimise.first_meeting(study.trials) == 1
    assert [trial.user_attrs["area_mm2"] for trial in optimise.ranked(study.trials)] == [0.29, 0.31]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trials_that_differ_only_in_mu_rank_equal(rows, order):
    # Two candidates whose figures differ only in mu get the same shortfall, so the lower number wins.
    made = []
    for mu in (1.00001, 1.4):
        results = {"typical": meeting(**{"sp.mu_min": mu}), "ss_bcs": meeting(**{"sp.mu_min": mu})}
        shortfall = sum(optimise.shortfalls(results, rows, ["typical"]).values())
        made.append(made_trial(shortfall, 0.3, held=optimise.passes(results, rows)))
    study = study_of(made, order)
    keys = [optimise.rank(trial)[:2] for trial in study.trials]
    print(f"optimise: order {order}, rank keys {keys}")
    assert keys[0] == keys[1]
    assert optimise.best_trial(study.trials).number == 0


def test_report_names_the_least_shortfall():
    study = study_of([made_trial(0.2, 0.1), made_trial(0.03, 0.4)], (0, 1))
    lines = optimise.report(study)
    print(f"optimise: {lines}")
    assert lines[1] == "trials to the first with no shortfall: none"
    assert "least summed shortfall: 0.0300 (trial 1" in lines[2]


def test_shares_add_up():
    for trials, jobs in ((10, 3), (3, 4), (400, 7)):
        counts = optimise.shares(trials, jobs)
        print(f"optimise: {trials} trials on {jobs} workers: {counts}")
        assert sum(counts) == trials and max(counts) - min(counts) <= 1


# trials

def settings(name, table_folder, **changes):
    values = dict(trials=3, seed=5, jobs=1, sampler="tpe", first_cut=str(ROOT / optimise.FIRST_CUT),
                  tables=str(table_folder), work=str(BUILD / name))
    values.update(changes)
    return optimise.Settings(**values)


def made_up(sizes_data, folder, corners, benches=optimise.BENCHES, parasitics=""):
    """Figures that follow the sizes without a simulation, for the study's own tests."""
    width = sizes_data["M2"]["width_um"]
    inductance = sizes_data["L1"]["inductance_nh"]
    figures = meeting(**{"sp.s21_db": 11 + width / 100 + inductance / 3, "sp.k_min": 1.5, "sp.mu_min": 1.5,
                         optimise.NODEX_FIGURE: 0.5 - 0.1 * inductance})
    return {corner["name"]: dict(figures) for corner in corners}


def test_same_seed_gives_the_same_best(table_folder, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", made_up)
    found = []
    for run in range(2):
        study = optimise.run_study(settings(f"seed{run}", table_folder, trials=26))
        best = optimise.best_trial(study.trials)
        print(f"optimise: run {run}, best trial {best.number}, value {best.value:.6f}")
        found.append((best.number, best.params, best.value))
    assert found[0] == found[1]
    other = optimise.best_trial(optimise.run_study(settings("seed_other", table_folder, seed=6, trials=26)).trials)
    assert (other.number, other.params) != found[0][:2]


def test_failed_ngspice_run_fails_the_trial(table_folder, monkeypatch):
    # Swap the cell for one that names a model the kit does not have, so ngspice stops with an error.
    broken = (CASES / "optimise_unknown_model.cir").read_text()
    monkeypatch.setattr(optimise, "write_netlist", lambda *args: broken)
    study = optimise.run_study(settings("ngspice_fails", table_folder, trials=2))
    states = [trial.state for trial in study.trials]
    print(f"optimise: states {states}, errors {[trial.user_attrs.get('error') for trial in study.trials]}")
    assert states == [optuna.trial.TrialState.FAIL] * 2
    assert all(trial.value is None for trial in study.trials)
    assert "ngspice" in study.trials[0].user_attrs["error"]
    assert optimise.best_trial(study.trials) is None
    assert optimise.first_meeting(study.trials) is None


@pytest.mark.parametrize("written, message", [
    ({}, "no such data file"),
    ({"sp_s.data": "frequency S_1_1 S_1_1\n1e8 0.5 not-a-number\n", "sp_op.data": "idd\n4e-3\n"},
     "not a row of numbers"),
])
def test_missing_or_garbled_bench_output_fails(table_folder, monkeypatch, written, message):
    def fake_run(deck, folder, kit_name=kit.KIT):
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in written.items():
            (folder / name).write_text(text)
        return ""

    monkeypatch.setattr(kit, "run_ngspice_output", fake_run)
    first = sizes.read_lna(ROOT / optimise.FIRST_CUT)
    found, _ = optimise.search_corners()
    print(f"optimise: sp writes {sorted(written)}")
    with pytest.raises(optimise.EvaluationError, match=message) as error:
        optimise.evaluate(first, BUILD / "bad_output", found)
    assert str(error.value).startswith("typical sp: ")


def test_no_feasible_trial_writes_nothing(table_folder, monkeypatch, tmp_path):
    def below_margin(sizes_data, folder, corners, benches=optimise.BENCHES, parasitics=""):
        results = made_up(sizes_data, folder, corners)
        for figures in results.values():
            figures[optimise.NODEX_FIGURE] = -1.0
        return results

    monkeypatch.setattr(optimise, "evaluate", below_margin)
    study = optimise.run_study(settings("infeasible", table_folder, trials=2))
    out = tmp_path / "sizes.toml"
    with pytest.raises(RuntimeError, match="node-x margin and mu"):
        optimise.write_best(study, settings("infeasible", table_folder, trials=2), "test", out, None)
    assert not out.exists()


@pytest.mark.parametrize("failing, written", [(1, True), (optimise.FINALISTS, False)])
def test_finalist_that_rings_is_not_written(table_folder, monkeypatch, tmp_path, failing, written):
    monkeypatch.setattr(optimise, "evaluate", made_up)
    tried = []

    def ringing_first(data, folder, corner_list, row, parasitics=""):
        tried.append(folder.name)
        if len(tried) <= failing:
            return {"typical": 3.0}, "ring_mv 3 at typical"
        return {corner["name"]: 0.01 for corner in corner_list}, None

    monkeypatch.setattr(optimise, "startup_check", ringing_first)
    run = settings(f"finalists{failing}", table_folder, trials=8)
    study = optimise.run_study(run)
    out = tmp_path / "sizes.toml"
    print(f"optimise: the first {failing} finalists ring")
    if written:
        trial = optimise.write_best(study, run, "test", out, None)
        assert trial.number == optimise.ranked(study.trials)[1].number
        assert tried == [f"trial{optimise.ranked(study.trials)[index].number}" for index in range(2)]
        text = out.read_text()
        assert "start-up fails, ring_mv 3 at typical" in text and "start-up passes" in text
        assert "reserve at typical, slow_hot, fast_cold: s21_db 0.5, nf_db 0.2" in text
    else:
        with pytest.raises(RuntimeError, match="finalists passes the start-up bench"):
            optimise.write_best(study, run, "test", out, None)
        assert len(tried) == min(optimise.FINALISTS, len(optimise.ranked(study.trials))) > 1
        assert not out.exists()


def test_startup_check_reads_ring_against_the_row(monkeypatch):
    row = optimise.read_rows(names=(optimise.STARTUP_ROW,))[0]
    found = [{"typical": {"startup.ring_mv": 0.2}, "ss_bcs": {"startup.ring_mv": 0.99}},
             {"typical": {"startup.ring_mv": 0.2}, "ss_bcs": {"startup.ring_mv": 1.01}}]
    monkeypatch.setattr(optimise, "evaluate", lambda *args, **kwargs: found.pop(0))
    print(f"optimise: ring_mv 0.99 and 1.01 against the row's {row['max']} mV")
    assert optimise.startup_check({}, BUILD, [], row) == ({"typical": 0.2, "ss_bcs": 0.99}, None)
    assert optimise.startup_check({}, BUILD, [], row)[1] == "ring_mv 1.01 at ss_bcs"


def test_one_real_trial_writes_sizes_and_schematic(table_folder):
    work = BUILD / "real"
    out, schematic = BUILD / "real_sizes.toml", BUILD / "real.sch"
    for path in (out, schematic):
        path.unlink(missing_ok=True)
    # Start from the schematic search's sizes, which the small test table can bias.
    start = ROOT / "design" / "search" / "stage2.toml"
    arguments = ["lna", "--trials", "1", "--seed", "4", "--start", str(start), "--tables", str(table_folder),
                 "--work", str(work), "--out", str(out), "--schematic", str(schematic)]
    print(f"optimise: beisize optimise {' '.join(arguments)}")
    assert optimise.main(arguments) == 0
    text = out.read_text()
    assert "Generated by 'beisize optimise lna --sampler tpe --seed 4 --trials 1 -j 1 --start " in text
    assert "best trial 0" in text
    assert "Generated by 'beisize netlist lna'" in schematic.read_text()

    # The one trial is the start, so every element comes back but the mirror reference, which
    # follows the small table's diode.
    data, committed = sizes.read_lna(out), sizes.read_lna(start)
    for name in sizes.LNA_ELEMENTS:
        print(f"optimise: {name} {data[name]}")
        if name == "Rref":
            assert data[name]["resistance_ohm"] == pytest.approx(committed[name]["resistance_ohm"], rel=0.01)
            continue
        assert set(data[name]) == set(committed[name])
        for key, value in committed[name].items():
            assert data[name][key] == (value if isinstance(value, str) else pytest.approx(value, rel=1e-3))
    for corner in CORNERS:
        assert (work / "worker0" / corner / "noise" / "noise_spectrum.data").is_file()


# spirals of the search

# Four turns of 10 um can't reach 2 nH above the least drawable diameter, so two extra fall back to three.
@pytest.mark.parametrize("extra, turns", [(0, 2), (1, 3), (2, 3)])
def test_extra_turns_above_the_fewest(extra, turns):
    params = {"lg_width_um": 10, "lg_extra_turns": extra}
    found = optimise.coil_of(2.0e-9, "Lg", params)
    print(f"optimise: 2 nH with {extra} extra turns is {found}")
    assert found.turns == turns
    assert spiral.inductance(found) == pytest.approx(2.0e-9, rel=1e-3)


def test_turns_out_of_reach_fall_back_to_the_most_that_reach():
    most = max(turns for turns in range(1, 6) if reaches(0.5e-9, 16.0, turns))
    found = optimise.coil_of(0.5e-9, "Ls", {"ls_width_um": 16, "ls_extra_turns": 4})
    print(f"optimise: 0.5 nH of 16 um with 4 extra turns is {found}, the most that reach it {most}")
    assert found.turns == most
    assert spiral.inductance(found) == pytest.approx(0.5e-9, rel=1e-3)


def reaches(inductance, width, turns):
    try:
        sizing.coil(inductance, "L", turns=turns, width=width)
    except ValueError:
        return False
    return True


@pytest.mark.parametrize("reserve, message", [({"mu_min": 0.01}, "mu_min"), ({"gain_db": 1.0}, "gain_db")])
def test_reserve_on_a_row_it_cannot_hold_fails(table_folder, reserve, message):
    with pytest.raises(ValueError, match=f"no reserve can be held on {message}"):
        settings("reserve", table_folder, reserve=reserve)


def test_turns_that_no_diameter_fits_are_refused_by_name():
    with pytest.raises(ValueError, match="no inner diameter fits 5 turns of 30 um at 3 um"):
        sizing.coil(2e-9, "Lg", turns=5, width=30.0)


def test_tank_reactance_against_a_hand_calculation():
    # The spiral's series impedance in parallel with the MIM and its series resistance.
    l3 = sizing.coil(1e-9, "L3")
    side = 17.75
    omega = 2 * math.pi * sizing.LNA_RF
    coil = complex(spiral.impedance(l3, sizing.LNA_RF, plates=False))
    capacitor = sizing.MIM_SERIES + 1 / (1j * omega * sizing.mim_capacitance(side, side))
    hand = (1 / (1 / coil + 1 / capacitor)).imag
    found = sizing.tank_reactance(l3, side, sizing.LNA_RF)
    print(f"optimise: output trap {found:.3f} ohm at 5.9 GHz, hand value {hand:.3f} ohm, "
          f"L3 alone {coil.imag:.3f} ohm")
    assert found == pytest.approx(hand, rel=1e-9)
    assert found > 2 * coil.imag
