# Trap driven from node y against ngspice
import math
import shutil

import numpy as np
import pytest

from beisize import cli, interstage, kit, sizes, sizing, spiral, tables
from benchrun import ROOT

BUILD = ROOT / "build" / "tests" / "interstage"
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "interstage_sizes.toml"

# small grids around the stack bias of every corner
GRID = {
    "vgs": [0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8],
    "vds": [0.4, 0.5, 0.6, 0.7, 0.8],
    "vsb": [0.0, 0.2, 0.4, 0.6, 0.8],
    "l": [0.13, 0.18],
    "temp": [-40.0, 27.0, 85.0],
}
FREQS = (interstage.RF, interstage.IMAGE)


@pytest.fixture(scope="module")
def folder():
    path = BUILD / "tables"
    if path.exists():
        shutil.rmtree(path)
    for corner in ("tt", "ss", "ff"):
        print(f"interstage: building sg13_lv_nmos {corner} on a small grid")
        tables.build("sg13_lv_nmos", corner, path, GRID)
    return path


@pytest.fixture(scope="module")
def typical(folder):
    return interstage.trap_from_y(SIZES, "typical", folder, BUILD / "run")


def db(ratio):
    return 20 * math.log10(ratio)


def interstage_deck(parts):
    """Four copies of the network, each driven on its own, with the spiral subcircuit for L1 and L2."""
    l1, l2 = spiral.spice_parameters(parts["l1"]), spiral.spice_parameters(parts["l2"])
    y_network = ["rro{0} y{0} 0 {ro1:.9g}", "cdd{0} y{0} 0 {cdd1:.9g}",
                 "xl2{0} y{0} s2{0} 0 inductor2 " + l2, "cbs{0} s2{0} 0 {cbs:.9g}"]
    x_load = ["cin2{0} x{0} 0 {cin2:.9g}", "gx{0} x{0} 0 x{0} 0 {gx:.9g}"]
    trap_network = ["xl1{0} t{0} x{0} 0 inductor2 " + l1, "c1{0} t{0} x{0} {c1:.9g}"]
    copies = [
        ("a", "full interstage, a current into y", ["iy{0} 0 y{0} dc 0 ac 1", *y_network,
                                                    "c2{0} y{0} t{0} {c2:.9g}", *trap_network, *x_load]),
        ("b", "node y alone, its open-circuit voltage", ["iy{0} 0 y{0} dc 0 ac 1", *y_network]),
        ("c", "trap from an ideal source at t", ["vt{0} t{0} 0 dc 0 ac 1", *trap_network, *x_load]),
        ("d", "L2 branch alone", ["iy{0} 0 y{0} dc 0 ac 1", "rdc{0} y{0} 0 1e12",
                                  "xl2{0} y{0} s2{0} 0 inductor2 " + l2, "cbs{0} s2{0} 0 {cbs:.9g}"]),
    ]
    lines = ["beisize interstage against the closed forms", f".include {spiral.LIBRARY}",
             f".temp {parts['temp']:g}"]
    for name, title, elements in copies:
        lines += ["", f"* {title}"] + [element.format(name, **parts) for element in elements]

    # run one .ac point at each frequency
    lines += ["", ".control", "set num_threads=1"]
    for index, freq in enumerate(FREQS):
        lines.append(f"ac lin 1 {freq:.12g} {freq:.12g}")
        for probe in ("xa", "yb", "xc", "yd"):
            lines += [f"let {probe}_re{index} = real(v({probe}))", f"let {probe}_im{index} = imag(v({probe}))",
                      f"print {probe}_re{index} {probe}_im{index}"]
        lines.append("destroy")
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def simulated(typical):
    figures = kit.run_ngspice(interstage_deck(typical["parts"]), BUILD / "deck")
    probes = {}
    for probe in ("xa", "yb", "xc", "yd"):
        names = [(f"{probe}_re{index}", f"{probe}_im{index}") for index in range(len(FREQS))]
        missing = [name for pair in names for name in pair if name not in figures]
        assert not missing, f"the interstage deck printed no {missing[0]}"
        probes[probe] = np.array([figures[real] + 1j * figures[imag] for real, imag in names])
    return probes


# closed forms against the deck

def test_l2_branch_against_the_spiral_subcircuit(typical, simulated):
    print("interstage: Z of L2 in series with Cbs, closed form against inductor2 at 5.9 and 7.3 GHz")
    for freq, closed, deck in zip(FREQS, typical["z_l2"], simulated["yd"]):
        print(f"interstage: {freq / 1e9:g} GHz  closed {closed:.2f} ohm  ngspice {deck:.2f} ohm")
    assert typical["z_l2"] == pytest.approx(simulated["yd"], rel=0.01, abs=0)


def test_trap_from_y_against_the_deck(typical, simulated):
    print("interstage: rejection from a current into y, closed form against the deck")
    deck = db(abs(simulated["xa"][0]) / abs(simulated["xa"][1]))
    print(f"interstage: closed {typical['from_y_db']:.2f} dB, ngspice {deck:.2f} dB")
    assert typical["from_y_db"] == pytest.approx(deck, abs=0.5)


def test_thevenin_ratio_is_not_the_current_driven_one(typical, simulated):
    print("interstage: Vx over the open-circuit voltage at y, closed form against the deck")
    # av_driven gives Vx over the open-circuit voltage I Zy. Zy holds the L2 tank, so |Zy|
    # differs between 5.9 and 7.3 GHz and does not cancel in the ratio. M1 drives y as a
    # current, so the right figure is |Vx/I|, which trap_from_y takes as Zy times av_driven.
    ratio = simulated["xa"] / simulated["yb"]
    deck = db(abs(ratio[0]) / abs(ratio[1]))
    current = db(abs(simulated["xa"][0]) / abs(simulated["xa"][1]))
    print(f"interstage: closed {typical['thevenin_db']:.2f} dB, ngspice {deck:.2f} dB, "
          f"current-driven {current:.2f} dB")
    assert typical["thevenin_db"] == pytest.approx(deck, abs=0.5)
    assert abs(current - deck) > 1.0


def test_ideal_source_against_the_deck(typical, simulated):
    print("interstage: rejection from an ideal source at t, closed form against the deck")
    deck = db(abs(simulated["xc"][0]) / abs(simulated["xc"][1]))
    print(f"interstage: closed {typical['ideal_db']:.2f} dB, ngspice {deck:.2f} dB")
    assert typical["ideal_db"] == pytest.approx(deck, abs=0.5)
    assert typical["ideal_db"] > typical["from_y_db"] + 6


def test_ro1_against_the_table(typical, folder):
    print("interstage: ro1 of the stage run against gds of the table at the same bias")
    parts = typical["parts"]
    m1 = sizes.read_lna(SIZES)["M1"]
    table = tables.load("sg13_lv_nmos", "tt", folder)
    gds = float(table.lookup("gds", parts["vgs1"], parts["vds1"], 0.0, m1["length_um"], parts["temp"]))
    gds *= m1["width_um"]
    print(f"interstage: stage run {parts['ro1']:.1f} ohm, table {1 / gds:.1f} ohm")
    assert parts["ro1"] == pytest.approx(1 / gds, rel=0.03)


# element values at the corners

@pytest.mark.parametrize("cap, area", [("typ", 1.5e-15), ("wcs", 1.65e-15), ("bcs", 1.35e-15)])
def test_cap_area_of_the_kit(cap, area):
    print(f"interstage: cap_carea of cap_{cap} in the kit's cornerCAP.lib")
    assert interstage.cap_area(cap) == pytest.approx(area, rel=1e-9, abs=0)


@pytest.mark.parametrize("cap, hand", [("wcs", 351.637e-15), ("bcs", 288.126e-15)])
def test_c1_against_the_kit_cap_cmim(cap, hand):
    print(f"interstage: C1 of 14.55 um square at cap_{cap}, against a hand figure and the kit's cap_cmim")
    # 14.55^2 = 211.70 um2, 1.1 x 1.5 fF/um2 gives 349.31 fF, the edge 0.04 fF/um x 58.2 um adds 2.33 fF
    entry = {"width_um": 14.55, "length_um": 14.55, "count": 1}
    value = interstage.mim_value(entry, interstage.cap_area(cap))
    deck = "\n".join(["cap_cmim at a cap corner", *kit.corner_lines(cap), ".temp 27",
                      "vc a 0 dc 0 ac 1", "xc a 0 cap_cmim w=14.55e-6 l=14.55e-6", ".control",
                      "set num_threads=1", "ac lin 1 5.9e9 5.9e9", "let c = imag(-i(vc)) / (2 * pi * 5.9e9)",
                      "print c", ".endc", ".end", ""])
    figures = kit.run_ngspice(deck, BUILD / f"cmim_{cap}")
    assert "c" in figures, "the cap_cmim run printed no c"
    print(f"interstage: {value * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF, ngspice {figures['c'] * 1e15:.3f} fF")
    assert value == pytest.approx(hand, rel=1e-4)
    assert value == pytest.approx(figures["c"], rel=1e-3)


def test_rb2_against_the_rppd_formula():
    print("interstage: Rb2 at res_typ against the rppd formula of the sizing, and at res_wcs and 85 C")
    entry = {"width_um": 0.5, "length_um": 3.62}
    typical = 1 / interstage.rppd_conductance(entry, "typ", 27.0, BUILD / "rb2_typ")
    slow = 1 / interstage.rppd_conductance(entry, "wcs", 85.0, BUILD / "rb2_wcs")
    formula = sizing.rppd(2000.0)["resistance_ohm"]
    print(f"interstage: typ {typical:.1f} ohm, formula {formula:.1f} ohm, wcs at 85 C {slow:.1f} ohm")
    assert typical == pytest.approx(formula, rel=0.02)
    # the rppd sheet rises from 260 to 286 ohm at res_wcs
    assert 1.05 < slow / typical < 1.15


def test_corners_of_the_specification():
    print("interstage: the three corners of signoff/lna.limits.toml")
    corners = interstage.spec_corners()
    assert corners["typical"] == {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27.0}
    assert corners["slow_hot"] == {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.2, "temp": 85.0}
    assert corners["fast_cold"] == {"process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.2, "temp": -40.0}


# command line

def test_command_prints_every_corner(folder, capsys):
    print("interstage: beisize trap --from-y on the small tables")
    cli.main(["trap", "--from-y", str(SIZES), "--tables", str(folder), "--work", str(BUILD / "cli")])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    figures = kit.parse_figures(output)
    unread = [line for line in output.splitlines() if line and line != interstage.COUNTED
              and not line.startswith("interstage:") and not kit.parse_figures(line)]
    assert not unread, f"unparsed line: {unread[0]}"
    for corner in interstage.CORNERS:
        for name in ("from_y", "thevenin", "ideal"):
            assert f"trap_{name}_{corner}_db" in figures, f"no trap_{name}_{corner}_db line"
        assert figures[f"trap_ideal_{corner}_db"] > figures[f"trap_from_y_{corner}_db"]
    assert interstage.COUNTED in output


# inputs that must fail

def test_sizes_without_l2_fail(folder):
    print("interstage: a sizes file without [L2] must fail")
    with pytest.raises(ValueError, match=r"\[L2\] is missing"):
        interstage.trap_from_y(CASES / "interstage_no_l2.toml", "typical", folder, BUILD / "no_l2")


def test_sizes_table_without_l2_fails(folder):
    print("interstage: sizes already read, with L2 taken out, must fail")
    data = sizes.read_lna(SIZES)
    del data["L2"]
    with pytest.raises(ValueError, match=r"no \[L2\]"):
        interstage.trap_from_y(data, "typical", folder, BUILD / "no_l2")


def test_command_without_l2_fails(folder):
    print("interstage: beisize trap --from-y on a sizes file without [L2] must exit with the reason")
    with pytest.raises(SystemExit, match=r"\[L2\] is missing"):
        cli.main(["trap", "--from-y", str(CASES / "interstage_no_l2.toml"), "--tables", str(folder),
                  "--work", str(BUILD / "no_l2")])


def test_missing_table_fails(tmp_path):
    print("interstage: a tables folder without the corner's table must fail")
    with pytest.raises(FileNotFoundError, match="beisize tables"):
        interstage.trap_from_y(SIZES, "typical", tmp_path, BUILD / "no_table")


def test_unknown_corner_fails(folder):
    print("interstage: a corner the specification does not hold must fail")
    with pytest.raises(ValueError, match="no corner nocorner"):
        interstage.trap_from_y(SIZES, "nocorner", folder, BUILD / "no_corner")


@pytest.mark.parametrize("case, message", [
    ("interstage_cap_garbled.lib", "not a product"),
    ("interstage_cap_no_wcs.lib", "sets no cap_carea"),
    ("interstage_cap_zero.lib", "out of range"),
])
def test_bad_cap_library_fails(case, message):
    print(f"interstage: cap_wcs of {case} must fail")
    with pytest.raises(ValueError, match=message):
        interstage.cap_area("wcs", CASES / case)


def test_missing_cap_library_fails(tmp_path):
    print("interstage: a missing cornerCAP.lib must fail")
    with pytest.raises(FileNotFoundError):
        interstage.cap_area("wcs", tmp_path / "cornerCAP.lib")


@pytest.mark.parametrize("case, message", [
    ("interstage_spec_no_temp.toml", "slow_hot has no temp"),
    ("interstage_spec_bad_cap.toml", "'worst' is not one of"),
])
def test_bad_specification_fails(case, message):
    print(f"interstage: the corners of {case} must fail")
    with pytest.raises(ValueError, match=message):
        interstage.spec_corners(CASES / case)


def test_missing_specification_fails(tmp_path):
    print("interstage: a missing specification must fail")
    with pytest.raises(FileNotFoundError):
        interstage.spec_corners(tmp_path / "lna.limits.toml")


@pytest.mark.parametrize("printed, message", [({"g_rb2": 0.0}, "conductance of 0"), ({}, "printed no g_rb2")])
def test_bad_rb2_run_fails(monkeypatch, printed, message):
    print(f"interstage: an Rb2 run that prints {printed} must fail")
    monkeypatch.setattr(interstage.kit, "run_ngspice", lambda deck, folder: dict(printed))
    with pytest.raises(ValueError, match=message):
        interstage.rppd_conductance({"width_um": 0.5, "length_um": 3.62}, "typ", 27.0, BUILD / "rb2_bad")


def test_stage_run_without_drain_conductance_fails(monkeypatch, folder):
    print("interstage: a stage run that gives g_dd1 of zero must fail")
    figures = {"g_dd1": 0.0, "b_dd1": 4.6e-3, "g_in2": -0.14e-3, "b_in2": 7.8e-3, "g_dd2": 1.8e-3, "b_dd2": 2.4e-3}
    monkeypatch.setattr(interstage.sizing, "stage_admittances", lambda *args, **options: dict(figures))
    with pytest.raises(ValueError, match="g_dd1 = 0"):
        interstage.elements(SIZES, "typical", folder, BUILD / "no_gdd1")
