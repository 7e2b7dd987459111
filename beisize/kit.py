# Kit paths and ngspice runner
import json
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
NGSPICE_TIMEOUT = 600

# model sections of the kit's corner libraries
CAP_CORNERS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
RES_CORNERS = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
MOS_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class KitError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root(kit=KIT):
    root = pdk_root() / kit
    if kit != KIT or not root.is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    return root


def drc_rules_path(kit=KIT):
    return (kit_root(kit) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
            / "sg13g2_tech_mod.json")


def drc_rules(path=None):
    """The kit's table of DRC rule values, as its run_drc.py reads them."""
    return _drc_rules(str(path or drc_rules_path()))


@lru_cache(maxsize=None)
def _drc_rules(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"DRC rule values not found: {path}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError) as error:
        raise ValueError(f"{path}: no drc_rules table ({error})") from error


def drc_rule(name, path=None):
    """Value of one DRC rule, um or um2."""
    table = drc_rules(path)
    if name not in table:
        raise KeyError(f"rule {name} is not in the kit's DRC values")
    return float(table[name])


def models_dir(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KitError(f"no ngspice models in {path}")
    return path


def spiceinit(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no .spiceinit in {path.parent}")
    return path


def corner_lines(cap="typ", res=None, mos=None, kit=KIT):
    """.lib lines for the kit's corner libraries."""
    models = models_dir(kit)
    lines = [f".lib {models / 'cornerCAP.lib'} {CAP_CORNERS[cap]}"]
    if res is not None:
        lines.append(f".lib {models / 'cornerRES.lib'} {RES_CORNERS[res]}")
    if mos is not None:
        lines.append(f".lib {models / 'cornerMOSlv.lib'} {MOS_CORNERS[mos]}")
    return lines


def corner_header(corner, includes=(), kit=KIT):
    """Model, temperature and supply lines of one corner of a limits file, as signoff gives a bench."""
    lines = corner_lines(corner.get("cap", "typ"), res=corner.get("res", "typ"), mos=corner["process"], kit=kit)
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return lines


def bench_deck(bench, netlist, header):
    """A bench deck with its header lines and the cell netlist in front of its .end."""
    body, end = Path(bench).read_text().rsplit(".end", 1)
    if end.strip():
        raise ValueError(f"{bench}: text after .end")
    return "\n".join([body.rstrip(), *header, netlist.strip(), ".end", ""])


def run_ngspice(deck, folder, kit=KIT):
    """Run one deck in batch in its own folder with one thread, returning its printed figures."""
    return parse_figures(run_ngspice_output(deck, folder, kit))


def run_ngspice_output(deck, folder, kit=KIT):
    """Run one deck in batch in its own folder with one thread, returning all that ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(kit), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    # run with the kit's environment
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}")
    errors = [line for line in output.splitlines() if _ERROR.match(line)]
    if errors:
        raise SimulationError(f"ngspice reported errors in {folder}: {errors[0]}")
    return output


def parse_figures(output):
    """Figures printed as 'name = number'."""
    figures = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
