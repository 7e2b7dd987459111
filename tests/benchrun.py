# Bench runner for tests
import os
import shutil
import subprocess
import sys
from pathlib import Path

from beisize import kit

ROOT = Path(__file__).resolve().parent.parent


def bench_deck(bench, netlist, cap="typ", temp=27, res=None, mos=None, vdd=None):
    """A bench with the cell's netlist, the kit's corners and the spiral model, as signoff builds it."""
    header = [f".temp {temp}"] + kit.corner_lines(cap, res=res, mos=mos)
    if vdd is not None:
        header.append(f".param vdd={vdd:g}")
    header.append(f".include {ROOT / 'models' / 'spiral.lib'}")
    return kit.bench_deck(ROOT / "benches" / bench, netlist, header)


def run_post(script, folder):
    """A bench's post script as signoff starts it, from the project root with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    return result.returncode, kit.parse_figures(result.stdout), result.stdout, result.stderr


def run_case(bench, case, build, vdd):
    """Run benches/BENCH.sp on one cell of tests/cases in its own folder, then the bench's post script on it."""
    folder = Path(build) / case.removeprefix(f"{bench}_").removesuffix(".cir")
    print(f"{bench} bench: {case} in {folder.relative_to(ROOT)}")
    kit.run_ngspice_output(bench_deck(f"{bench}.sp", (ROOT / "tests" / "cases" / case).read_text(), vdd=vdd), folder)
    return run_post(f"benches/{bench}_post.py", folder)


def run_bench(bench, netlist, folder, **corner):
    return kit.run_ngspice(bench_deck(bench, netlist, **corner), folder)


def fresh(folder):
    """An empty run folder, made anew for each run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
