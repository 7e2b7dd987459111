# Command line
import subprocess
import sys

from benchrun import ROOT


def run(*args):
    result = subprocess.run([sys.executable, "-m", "beisize", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    return result


def test_spiral_inverse_prints_the_model():
    print("cli: beisize spiral --inductance 1.25")
    result = run("spiral", "--inductance", "1.25", "--width", "10", "--spacing", "3")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["turns"]) == 2
    assert abs(float(figures["inductance_nh"]) - 1.25) < 0.002


def test_netlist_writes_the_committed_schematic(tmp_path):
    print("cli: beisize netlist trap")
    out = tmp_path / "trap.sch"
    assert run("netlist", "trap", "--out", str(out)).returncode == 0
    assert out.read_text() == (ROOT / "xschem" / "trap.sch").read_text()


def test_size_writes_the_committed_sizes(tmp_path):
    print("cli: beisize size trap")
    out = tmp_path / "trap_sizes.toml"
    assert run("size", "trap", "--out", str(out)).returncode == 0
    assert out.read_text() == (ROOT / "design" / "trap_sizes.toml").read_text()


def test_unknown_cell_fails():
    print("cli: an unknown cell must fail")
    assert run("netlist", "nocell").returncode != 0


def test_spiral_q_at_a_frequency():
    print("cli: beisize spiral --q-at 5.9 --q-at 7.3 on L1")
    result = run("spiral", "--turns", "2", "--width", "10", "--spacing", "3", "--inner-diameter", "141.77",
                 "--q-at", "5.9", "--q-at", "7.3")
    assert result.returncode == 0
    figures = {key: float(value) for key, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}

    # Above the skin onset R rises with f, but no faster than sqrt(f), so Q from
    # 5.9 to 7.3 GHz must rise by less than 7.3/5.9 and by more than its square root.
    assert abs(figures["q_at_5.9ghz"] / figures["q_5g9"] - 1) < 1e-9
    hand = 2 * 3.141592653589793 * 5.9e9 * figures["inductance_nh"] * 1e-9 / figures["resistance_5g9_ohm"]
    assert abs(figures["q_at_5.9ghz"] / hand - 1) < 1e-9
    rise = figures["q_at_7.3ghz"] / figures["q_at_5.9ghz"]
    assert (7.3 / 5.9) ** 0.5 < rise < 7.3 / 5.9

    print("cli: a garbled frequency must fail")
    assert run("spiral", "--q-at", "seven").returncode != 0
