# Binding rows over an inductive extraction
from pathlib import Path

import pytest

from beisize import judge, optimise

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "parasitics_extracted.spice"

# figures that meet every row with room at both corners
GOOD = {"sp.s21_db": 14.0, "noise.nf_db": 3.0, "sp.s11_db": -12.0, "sp.rejection_db": 18.0, "sp.idd_ma": 5.0,
        "sp.k_min": 1.2, "sp.mu_min": 1.00001, "nodex.g_min_ms": 0.5}


def figures(**changes):
    found = dict(GOOD)
    found.update({f"{'noise' if key == 'nf_db' else 'nodex' if key == 'g_min_ms' else 'sp'}.{key}": value
                  for key, value in changes.items()})
    return found


def run(monkeypatch, results):
    monkeypatch.setattr(optimise, "evaluate", lambda *args, **kwargs: results)
    return judge.main(["lna", "--parasitics", str(NETLIST), "--work", "build/tests/judge"])


def test_every_row_met_passes(monkeypatch, capsys):
    assert run(monkeypatch, {"typical": figures(), "slow_hot": figures()}) == 0
    print(capsys.readouterr().out)


@pytest.mark.parametrize("row, inside, outside", [("s21_db", 12.001, 11.999), ("s11_db", -10.001, -9.999),
                                                  ("nf_db", 3.999, 4.001), ("k_min", 1.0001, 0.9999),
                                                  ("g_min_ms", 0.1001, 0.0999)])
def test_a_row_just_past_its_limit_fails(monkeypatch, capsys, row, inside, outside):
    assert run(monkeypatch, {"typical": figures(**{row: inside}), "slow_hot": figures()}) == 0
    assert run(monkeypatch, {"typical": figures(**{row: outside}), "slow_hot": figures()}) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"judge: missed {row}\n" in out and "judge: FAIL" in out


@pytest.mark.parametrize("order", [("typical", "slow_hot"), ("slow_hot", "typical")])
def test_the_worst_corner_is_named_in_either_order(order):
    results = {order[0]: figures(s21_db=13.0), order[1]: figures(s21_db=12.5)}
    row = next(row for row in judge.rows() if row["name"] == "s21_db")
    (found,) = judge.verdicts(results, [row])
    print(f"judge: worst {found[1]} at {found[2]}")
    assert found[1] == 12.5 and found[2] == order[1] and found[3]


def test_a_figure_that_a_run_cannot_give_misses_its_row(monkeypatch, capsys):
    found = figures()
    del found["sp.rejection_db"]

    def losing(*args, lost=None, **kwargs):
        lost.setdefault("slow_hot", {})["sp.rejection_db"] = "the least S21 lies at the edge"
        return {"typical": figures(), "slow_hot": found}

    monkeypatch.setattr(optimise, "evaluate", losing)
    assert judge.main(["lna", "--parasitics", str(NETLIST), "--work", "build/tests/judge"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "judge: missed rejection_db\n" in out and "lies at the edge" in out


def test_a_missing_figure_is_an_error(monkeypatch):
    found = figures()
    del found["sp.rejection_db"]
    assert run(monkeypatch, {"typical": found}) == 2


def test_a_missing_netlist_is_an_error(tmp_path):
    assert judge.main(["lna", "--parasitics", str(tmp_path / "none.spice")]) == 2
