# LNA schematic
import os
import re
import subprocess
import sys

import pytest

from beisize import kit, netlist, sizes
from benchrun import ROOT, fresh

BUILD = ROOT / "build" / "tests" / "lna_schematic"
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "lna_sizes.toml"
SCHEMATIC = ROOT / "xschem" / "lna.sch"

PORTS = ["rfin", "rfout", "vdd", "vss"]
MODELS = {"nmos": "sg13_lv_nmos", "mim": "cap_cmim", "rppd": "rppd", "spiral": "inductor2"}

# nets of every element in the order the netlist writes them, the body or substrate last
NETS = {
    "Cin": ["rfin", "g1"],
    "Lg": ["g1", "n1", "vss"],
    "M1": ["y", "n1", "s1", "vss"],
    "Ls": ["s1", "vss", "vss"],
    "L2": ["y", "s2", "vss"],
    "Cbs": ["s2", "vss"],
    "C2": ["y", "t"],
    "L1": ["t", "x", "vss"],
    "C1": ["t", "x"],
    "M2": ["d2", "x", "s2", "vss"],
    "Rb2": ["vdd", "x", "vss"],
    "Ld": ["vdd", "d2", "vss"],
    "L3": ["d2", "o", "vss"],
    "C3": ["d2", "o"],
    "Cout": ["o", "rfout"],
    "Mb": ["nb", "nb", "vss", "vss"],
    "Rref": ["vdd", "nb", "vss"],
    "Rb1": ["nb", "n1", "vss"],
}

# first letters of SPICE's own elements, none of which the block may hold
IDEAL = "RCLVIEFGHBK"


def beisize(*args):
    result = subprocess.run([sys.executable, "-m", "beisize", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def xschem_netlist(schematic, folder):
    """Netlist a schematic the way the Makefile's XSCHEM does."""
    folder = fresh(folder)
    (folder / "home" / ".xschem").mkdir(parents=True)
    command = ["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", "lna.spice", str(schematic)]
    environment = dict(os.environ, HOME=str(folder / "home"), PWD=str(ROOT),
                       PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"xschem failed on {schematic}"
    netlist = folder / "lna.spice"
    assert netlist.is_file() and netlist.stat().st_size > 0, f"xschem wrote no netlist for {schematic}"
    text = netlist.read_text()
    assert "IS MISSING" not in text, "xschem could not find a symbol"
    return text


def parse(text):
    """The .subckt ports and the X elements of a netlist, failing on any other line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, elements, ends = None, {}, 0
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        first = words[0][0].upper()
        if words[0].lower() == ".subckt":
            assert ports is None, f"second .subckt line: {line}"
            assert words[1] == "lna", f"subcircuit is not lna: {line}"
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ends += 1
        elif first in IDEAL:
            pytest.fail(f"ideal element in the block: {line}")
        elif first == "X":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1]
            assert model in MODELS.values(), f"element outside the kit and the spiral model: {line}"
            assert words[0] not in elements, f"element named twice: {line}"
            elements[words[0]] = {"nets": positional[:-1], "model": model, "parameters": parameters}
        else:
            pytest.fail(f"unparsed netlist line: {line}")
    assert ports is not None, "no .subckt line"
    assert ends == 1, "no single .ends line"
    return ports, elements


def expected_parameters(kind, values):
    if kind == "nmos":
        return {"w": values["width_um"] * 1e-6, "l": values["length_um"] * 1e-6,
                "ng": values["fingers"], "m": 1}
    if kind == "mim":
        return {"w": values["width_um"] * 1e-6, "l": values["length_um"] * 1e-6, "m": 1}
    if kind == "rppd":
        return {"w": values["width_um"] * 1e-6, "l": values["length_um"] * 1e-6, "m": 1, "b": 0}
    return {"w": values["width_um"] * 1e-6, "s": values["spacing_um"] * 1e-6,
            "d": values["inner_diameter_um"] * 1e-6, "nr_r": values["turns"]}


def check_netlist(text, data):
    ports, elements = parse(text)
    print(f"schematic: .subckt lna {' '.join(ports)}")
    assert ports == PORTS, f".subckt lna {' '.join(ports)} is not .subckt lna {' '.join(PORTS)}"

    # every element on its nets with its sizes
    expected_names = set()
    for name, kind in sizes.LNA_ELEMENTS.items():
        count = int(data[name].get("count", 1))
        copies = [f"X{name}"] if count == 1 else [f"X{name}{index}" for index in range(1, count + 1)]
        expected_names.update(copies)
        for copy in copies:
            assert copy in elements, f"{copy} is not in the netlist"
            element = elements[copy]
            print(f"schematic: {copy} {' '.join(element['nets'])} {element['model']}")
            assert element["nets"] == NETS[name], f"{copy} is on the wrong nets"
            assert element["model"] == MODELS[kind]
            for key, value in expected_parameters(kind, data[name]).items():
                assert key in element["parameters"], f"{copy} has no {key}="
                assert float(element["parameters"][key]) == pytest.approx(value, rel=1e-9), \
                    f"{copy} {key}={element['parameters'][key]} does not follow the sizes ({value:g})"
    assert set(elements) == expected_names, f"unexpected elements {sorted(set(elements) - expected_names)}"

    # no multiplier above one anywhere
    multipliers = re.findall(r"(?<![\w])m=(\S+)", text)
    assert multipliers, "no m= in the netlist"
    assert all(float(value) == 1 for value in multipliers), f"m= above 1 in the netlist: {multipliers}"
    return elements


@pytest.fixture(scope="module")
def committed_netlist():
    print("schematic: netlisting xschem/lna.sch")
    return xschem_netlist(SCHEMATIC, BUILD / "committed")


def test_committed_schematic_follows_sizes():
    print("schematic: beisize netlist lna against xschem/lna.sch")
    out = fresh(BUILD / "render") / "lna.sch"
    assert beisize("netlist", "lna", "--out", str(out)).returncode == 0
    text = out.read_text()
    assert "Generated by 'beisize netlist lna' from design/lna_sizes.toml" in text
    assert text == SCHEMATIC.read_text(), "xschem/lna.sch is not what beisize renders from design/lna_sizes.toml"


def test_netlist_holds_the_circuit(committed_netlist):
    print("schematic: elements, nets and sizes of the committed netlist")
    elements = check_netlist(committed_netlist, sizes.read_lna(SIZES))

    # check M1, L1 and Rb2 by name
    data = sizes.read_lna(SIZES)
    print(f"schematic: XM1 w={elements['XM1']['parameters']['w']} ng={elements['XM1']['parameters']['ng']}")
    assert int(elements["XM1"]["parameters"]["ng"]) == data["M1"]["fingers"]
    assert float(elements["XL1"]["parameters"]["d"]) == pytest.approx(data["L1"]["inner_diameter_um"] * 1e-6)
    assert int(elements["XL1"]["parameters"]["nr_r"]) == data["L1"]["turns"]
    assert float(elements["XRb2"]["parameters"]["l"]) == pytest.approx(data["Rb2"]["length_um"] * 1e-6)


def test_schematic_has_no_multiplier_above_one():
    print("schematic: m= values in xschem/lna.sch")
    values = re.findall(r"^m=(\S+)$", SCHEMATIC.read_text(), re.MULTILINE)
    assert values and set(values) == {"1"}


def test_mim_count_repeats_instances():
    print("schematic: lna_sizes_counts.toml, Cbs twice and Cout three times")
    case = CASES / "lna_sizes_counts.toml"
    folder = fresh(BUILD / "counts")
    assert beisize("netlist", "lna", "--sizes", str(case), "--out", str(folder / "lna.sch")).returncode == 0
    text = xschem_netlist(folder / "lna.sch", folder / "netlist")
    data = sizes.read_lna(case)
    assert data["Cbs"]["count"] == 2 and data["Cout"]["count"] == 3
    elements = check_netlist(text, data)
    assert {"XCbs1", "XCbs2", "XCout1", "XCout2", "XCout3"} <= set(elements)
    assert not {"XCbs", "XCout", "XCbs3", "XCout4"} & set(elements)
    assert "XCin" in elements


@pytest.mark.parametrize("name, message", [
    ("lna_sizes_margin.toml", r"\[Ls\] margin_um is 12 um.*must be 10 um"),
    ("lna_sizes_garbled.toml", r"not valid TOML"),
    ("lna_sizes_no_m2.toml", r"section \[M2\] is missing"),
])
def test_bad_sizes_fail(name, message):
    print(f"schematic: {name} must fail and write nothing")
    folder = fresh(BUILD / "bad" / name.removesuffix(".toml"))
    out = folder / "lna.sch"
    with pytest.raises(ValueError, match=message):
        netlist.write_lna_schematic(CASES / name, out)
    assert not out.exists()

    # the command line reports it in one line
    result = beisize("netlist", "lna", "--sizes", str(CASES / name), "--out", str(out))
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert "Traceback" not in result.stderr
    assert not out.exists()
