# S-parameter bench figures
import math
import shutil

import numpy as np
import pytest
import skrf

from beisize import corners, kit, optimise, sp
import benchrun
from benchrun import ROOT, fresh, run_post

BUILD = ROOT / "build" / "tests" / "sp"
CASES = ROOT / "tests" / "cases"
Z0 = 50.0
VDD = 1.2
GHZ = 1e9

# printed figures of the committed LNA at typical, before K came from scikit-rf
REFERENCE = CASES / "sp_lna_typical.txt"

# the sizes of the schematic search, which the reference was printed from
REFERENCE_SIZES = ROOT / "design" / "search" / "stage2.toml"
FIGURES = ("s21_db", "s11_db", "s22_db", "rejection_db", "idd_ma", "k_min", "mu_min", "notch_ghz")
REFERENCE_TOLERANCE = 1e-6

# the deck's sweep, for closed forms over a band
SWEEP = np.linspace(0.1 * GHZ, 20 * GHZ, 1991)
MATCH = SWEEP[(SWEEP > 5.7 * GHZ - 1) & (SWEEP < 6.1 * GHZ + 1)]


def run_case(case):
    return benchrun.run_case("sp", case, BUILD, VDD)


def post(folder):
    return run_post("benches/sp_post.py", folder)


def data_folder(name, sweep=None, supply="sp_op.data"):
    """A run folder holding data files from tests/cases under the names that the deck writes."""
    folder = fresh(BUILD / name)
    if sweep is not None:
        shutil.copy(CASES / sweep, folder / sp.SWEEP_FILE)
    if supply is not None:
        shutil.copy(CASES / supply, folder / sp.SUPPLY_FILE)
    return folder


# closed forms of two-ports

def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.moveaxis(np.array([[one, impedance], [zero, one]]), (0, 1), (-2, -1))


def shunt(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.moveaxis(np.array([[one, zero], [admittance, one]]), (0, 1), (-2, -1))


def abcd_to_s(chain):
    """S11, S21, S12, S22 of an ABCD matrix between 50 ohm ports."""
    a, b, c, d = chain[..., 0, 0], chain[..., 0, 1], chain[..., 1, 0], chain[..., 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    return ((a + b / Z0 - c * Z0 - d) / denominator, 2 / denominator,
            2 * (a * d - b * c) / denominator, (-a + b / Z0 - c * Z0 + d) / denominator)


def db(value):
    return 20 * np.log10(np.abs(value))


# matched pad

def test_pad_gain_stability_and_supply():
    status, figures, _, errors = run_case("sp_pad.cir")

    # T pad: 16.61 ohm arms and a 66.93 ohm shunt; it has no notch
    s11, s21, s12, s22 = abcd_to_s(series(16.61) @ shunt(1 / 66.93) @ series(16.61))
    assert status == 0 and "notch_ghz" not in figures and "no notch_ghz" in errors and "edge" in errors
    print(f"sp bench: pad s21 {figures['s21_db']:.4f} dB, closed form {db(s21):.4f} dB")
    assert figures["s21_db"] == pytest.approx(db(s21), abs=0.002)
    assert figures["s21_db"] == pytest.approx(-6.0, abs=0.01)

    # a real symmetric pad, S11 = S22 = r and S21 = S12 = t, has Delta = r^2 - t^2, so
    # K = (1 - 2 r^2 + Delta^2) / (2 t^2) and mu = (1 - r^2) / (|r| (1 - Delta) + t^2)
    reflection, transmission = float(s11.real), float(s21.real)
    delta = reflection ** 2 - transmission ** 2
    k_form = (1 - 2 * reflection ** 2 + delta ** 2) / (2 * transmission ** 2)
    mu_form = (1 - reflection ** 2) / (abs(reflection) * (1 - delta) + transmission ** 2)
    print(f"sp bench: pad K {figures['k_min']:.5f} ({k_form:.5f}), mu {figures['mu_min']:.5f} ({mu_form:.5f})")
    assert figures["k_min"] == pytest.approx(k_form, rel=1e-4)
    assert figures["mu_min"] == pytest.approx(mu_form, rel=1e-4)

    # supply current through the 1.2 kohm load
    assert figures["idd_ma"] == pytest.approx(VDD / 1.2e3 * 1e3, rel=1e-6)


# unequal ends

def test_mismatch_takes_each_port_own_worst():
    status, figures, _, errors = run_case("sp_mismatch.cir")
    assert status == 0 and "notch_ghz" not in figures and "no notch_ghz" in errors

    # 50 ohm and 1 nH in series from rfin, 200 ohm shunt at rfout; both grow worse with frequency
    omega = 2 * np.pi * MATCH
    s11, _, _, s22 = abcd_to_s(series(50 + 1j * omega * 1e-9) @ shunt(np.full_like(omega, 1 / 200)))
    worst_in, worst_out = float(np.max(db(s11))), float(np.max(db(s22)))
    print(f"sp bench: mismatch s11 {figures['s11_db']:.4f} ({worst_in:.4f}), "
          f"s22 {figures['s22_db']:.4f} ({worst_out:.4f}) dB")
    assert worst_in - worst_out > 3
    assert figures["s11_db"] == pytest.approx(worst_in, abs=0.005)
    assert figures["s22_db"] == pytest.approx(worst_out, abs=0.005)

    # the worst lies at 6.1 GHz, above the carrier
    at_carrier = float(db(abcd_to_s(series(50 + 2j * np.pi * 5.9 * GHZ * 1e-9) @ shunt(1 / 200))[0]))
    assert figures["s11_db"] > at_carrier + 0.05
    assert figures["idd_ma"] == pytest.approx(VDD / 2.4e3 * 1e3, rel=1e-6)


# one-way gain

def test_gain_block_keeps_the_ports_apart():
    status, figures, _, errors = run_case("sp_gain.cir")
    assert status == 0 and "notch_ghz" not in figures and "no notch_ghz" in errors

    # Y of 50 ohm ends, 1 kohm feedback and 80 mS forward, normalised to 50 ohm
    y11 = y22 = Z0 * (1 / 50 + 1 / 1e3)
    y12, y21 = -Z0 / 1e3, Z0 * (80e-3 - 1 / 1e3)
    denominator = (1 + y11) * (1 + y22) - y12 * y21
    s11 = ((1 - y11) * (1 + y22) + y12 * y21) / denominator
    s22 = ((1 + y11) * (1 - y22) + y12 * y21) / denominator
    s21, s12 = -2 * y21 / denominator, -2 * y12 / denominator

    # Rollett K and the load-side mu of those S
    delta = s11 * s22 - s12 * s21
    k_form = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu_form = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    print(f"sp bench: gain s21 {figures['s21_db']:.4f} ({db(s21):.4f}) dB, "
          f"K {figures['k_min']:.4f} ({k_form:.4f}), mu {figures['mu_min']:.4f} ({mu_form:.4f})")
    assert figures["s21_db"] == pytest.approx(db(s21), abs=0.002)
    assert figures["k_min"] == pytest.approx(k_form, rel=1e-4)
    assert figures["mu_min"] == pytest.approx(mu_form, rel=1e-4)
    assert figures["s11_db"] == pytest.approx(db(s11), abs=0.002)
    assert figures["idd_ma"] == pytest.approx(VDD / 1.5e3 * 1e3, rel=1e-6)


# image notch

def notch_s21(freq, capacitance):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    trap = 2 + 1j * omega * 2e-9 + 1 / (1j * omega * capacitance)
    return abcd_to_s(series(np.full_like(omega, 0.1)) @ shunt(1 / trap))[1]


def test_notch_and_rejection():
    status, figures, _, _ = run_case("sp_notch.cir")
    assert status == 0

    # series resonance of 2 nH and 237.7 fF, where |S21| is least
    notch = 1 / (2 * math.pi * math.sqrt(2e-9 * 237.7e-15)) / GHZ
    gain = float(db(notch_s21(5.9 * GHZ, 237.7e-15)))
    rejection = gain - float(db(notch_s21(7.3 * GHZ, 237.7e-15)))
    print(f"sp bench: notch {figures['notch_ghz']:.5f} ({notch:.5f}) GHz, "
          f"rejection {figures['rejection_db']:.3f} ({rejection:.3f}) dB")
    assert figures["notch_ghz"] == pytest.approx(notch, abs=0.001)
    assert figures["s21_db"] == pytest.approx(gain, abs=0.002)
    assert figures["rejection_db"] == pytest.approx(rejection, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(VDD / 600 * 1e3, rel=1e-6)


def test_notch_above_the_span_is_left_out():
    # signoff then finds no notch_ghz for the notch rows, while the rejection row is still judged
    status, figures, _, errors = run_case("sp_notch_high.cir")
    assert status == 0
    assert "notch_ghz" not in figures and "rejection_db" in figures
    assert "no notch_ghz" in errors and "8.5 GHz" in errors


# picks on arrays

@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_worst_in_band_takes_the_largest(order):
    print(f"sp pick: worst of band, {order}")
    freq = np.linspace(5.0, 7.0, 201) * GHZ
    values = np.full_like(freq, -20.0)

    # larger values just outside the band must not count
    values[np.isclose(freq, 5.68 * GHZ)] = 0
    values[np.isclose(freq, 6.12 * GHZ)] = 0
    low, high = (-8.0, -12.0) if order == "low_first" else (-12.0, -8.0)
    values[np.isclose(freq, 5.7 * GHZ)] = low
    values[np.isclose(freq, 6.1 * GHZ)] = high
    assert sp.worst_in_band(freq, values, 5.7 * GHZ, 6.1 * GHZ) == pytest.approx(-8.0)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_least_in_span_takes_the_least(order):
    print(f"sp pick: least of span, {order}")
    freq = np.linspace(0.05, 20.5, 2046) * GHZ
    values = np.full_like(freq, 3.0)

    # smaller values just outside the span must not count
    values[freq < 0.1 * GHZ - 1] = 0.5
    values[freq > 20 * GHZ + 1] = 0.5
    first, second = (1.2, 1.5) if order == "low_first" else (1.5, 1.2)
    values[np.argmin(abs(freq - 0.5 * GHZ))] = first
    values[np.argmin(abs(freq - 15 * GHZ))] = second
    assert sp.least_in_span(freq, values, 0.1 * GHZ, 20 * GHZ) == pytest.approx(1.2)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_stability_dips_in_both_orders(order):
    print(f"sp pick: K and mu dips, {order}")
    freq = np.linspace(0.1, 20, 1991) * GHZ
    transmission = np.full_like(freq, 0.5)

    # a matched pad with |S21| = t has K = (1 + t^4) / (2 t^2) and mu = 1 / t^2
    deeper, shallower = np.argmin(abs(freq - 2 * GHZ)), np.argmin(abs(freq - 12 * GHZ))
    if order == "high_first":
        deeper, shallower = shallower, deeper
    transmission[deeper], transmission[shallower] = 0.9, 0.8
    zero = np.zeros_like(freq, dtype=complex)
    s21 = transmission.astype(complex)
    k_values = sp.two_port(freq, zero, s21, s21, zero).stability
    mu_values = sp.load_mu(zero, s21, s21, zero)
    assert sp.least_in_span(freq, k_values, *sp.STABILITY_SPAN) == pytest.approx((1 + 0.9 ** 4) / (2 * 0.81))
    assert sp.least_in_span(freq, mu_values, *sp.STABILITY_SPAN) == pytest.approx(1 / 0.81)


def test_mu_is_the_load_side():
    print("sp pick: mu of a one-way two-port")

    # with S12 = 0 the load-side mu is 1/|S22|, the source-side one 1/|S11|
    mu = sp.load_mu(np.array([0.5 + 0j]), np.array([2 + 0j]), np.array([0j]), np.array([0.25 + 0j]))
    assert mu[0] == pytest.approx(4.0)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_notch_takes_the_deeper_dip(order):
    print(f"sp pick: two notches, {order}")
    freq = np.linspace(6.0, 9.0, 301) * GHZ

    # two parabolic dips, off the grid, the deeper one to be found
    first, second = 6.9037 * GHZ, 8.1042 * GHZ
    depth_first, depth_second = (0.1, 0.3) if order == "low_first" else (0.3, 0.1)
    curve = 1 / GHZ ** 2
    magnitude = np.minimum(depth_first + curve * (freq - first) ** 2, depth_second + curve * (freq - second) ** 2)
    expected = first if order == "low_first" else second
    assert sp.notch_frequency(freq, magnitude, *sp.NOTCH_SPAN) == pytest.approx(expected, abs=1e3)


@pytest.mark.parametrize("centre", [6.3, 8.7])
def test_notch_at_the_span_edge_fails(centre):
    print(f"sp pick: notch at {centre} GHz, outside the span")
    freq = np.linspace(6.0, 9.0, 301) * GHZ
    magnitude = 0.1 + ((freq - centre * GHZ) / GHZ) ** 2
    with pytest.raises(sp.FigureError, match="edge"):
        sp.notch_frequency(freq, magnitude, *sp.NOTCH_SPAN)


def test_flat_notch_fails():
    print("sp pick: flat-bottomed S21 inside the span")
    freq = np.linspace(6.0, 9.0, 301) * GHZ
    magnitude = np.maximum(0.2, abs(freq - 7.5 * GHZ) / GHZ)
    with pytest.raises(sp.FigureError, match="flat"):
        sp.notch_frequency(freq, magnitude, *sp.NOTCH_SPAN)


def test_notch_just_inside_the_span():
    print("sp pick: notch one step inside the span")
    freq = np.linspace(6.0, 9.0, 301) * GHZ
    magnitude = 0.1 + ((freq - 8.49 * GHZ) / GHZ) ** 2
    assert sp.notch_frequency(freq, magnitude, *sp.NOTCH_SPAN) == pytest.approx(8.49 * GHZ, abs=1e3)


# coverage of bands

def test_band_not_covered_fails():
    print("sp band: sweep from 5.75 GHz, the band from 5.7 GHz")
    freq = np.linspace(5.75, 7.0, 126) * GHZ
    with pytest.raises(sp.BenchDataError, match="does not cover"):
        sp.worst_in_band(freq, np.zeros_like(freq), *sp.MATCH_BAND)
    freq = np.linspace(5.0, 6.09, 110) * GHZ
    with pytest.raises(sp.BenchDataError, match="does not cover"):
        sp.worst_in_band(freq, np.zeros_like(freq), *sp.MATCH_BAND)


def test_band_just_covered_passes():
    print("sp band: sweep from 5.7 to 6.1 GHz exactly")
    freq = np.linspace(5.7, 6.1, 41) * GHZ
    values = np.linspace(-20, -10, 41)
    assert sp.worst_in_band(freq, values, *sp.MATCH_BAND) == pytest.approx(-10)


def test_carrier_not_covered_fails():
    print("sp band: sweep ending below 5.9 GHz")
    freq = np.linspace(1, 5.8, 49) * GHZ
    with pytest.raises(sp.BenchDataError, match="does not cover"):
        sp.value_at(freq, np.zeros_like(freq), sp.CARRIER)


def test_notch_span_not_covered_fails():
    print("sp band: sweep ending at 8 GHz")
    freq = np.linspace(6.0, 8.0, 201) * GHZ
    with pytest.raises(sp.BenchDataError, match="does not cover"):
        sp.notch_frequency(freq, np.ones_like(freq), *sp.NOTCH_SPAN)


# bad data files

@pytest.mark.parametrize("name, sweep, supply, reason", [
    ("garbled_sweep", "sp_garbled_s.data", "sp_op.data", "not a row of numbers"),
    ("nan_sweep", "sp_nan_s.data", "sp_op.data", "NaN"),
    ("no_s12", "sp_no_s12_s.data", "sp_op.data", "no column S_1_2"),
    ("short_sweep", "sp_short_s.data", "sp_op.data", "does not cover"),
    ("no_sweep", None, "sp_op.data", "no such data file"),
    ("garbled_supply", "sp_short_s.data", "sp_garbled_op.data", "fields"),
    ("no_idd", "sp_short_s.data", "sp_no_idd_op.data", "no column idd"),
    ("no_supply", "sp_short_s.data", None, "no such data file"),
])
def test_bad_data_prints_no_figure(name, sweep, supply, reason):
    print(f"sp post: {name}")
    folder = data_folder(name, sweep, supply)
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert reason in errors
    assert not (folder / sp.TOUCHSTONE_FILE).exists()


def test_no_run_folder_fails(monkeypatch, capsys):
    print("sp post: no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sp.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_prints_enough_digits_to_fail_just_below_one(capsys):
    # mu just under 1 must not print as 1
    print("sp post: mu_min of 0.9999996")
    status = sp.post_main("sp", lambda folder: ({"mu_min": 0.9999996}, {}), ["unused"])
    printed = kit.parse_figures(capsys.readouterr().out)
    assert status == 0
    assert printed["mu_min"] < 1


# Touchstone file that can't be written

@pytest.fixture(scope="module")
def notch_run():
    """One good run of the notch case, whose data files the folder tests copy."""
    folder = BUILD / "touchstone_source"
    print(f"sp bench: sp_notch.cir in {folder.relative_to(ROOT)}")
    kit.run_ngspice_output(benchrun.bench_deck("sp.sp", (CASES / "sp_notch.cir").read_text(), vdd=VDD), folder)
    return folder


def copy_run(source, name):
    folder = fresh(BUILD / name)
    for file in (sp.SWEEP_FILE, sp.SUPPLY_FILE):
        shutil.copy(source / file, folder / file)
    return folder


def test_touchstone_in_the_way_fails(notch_run):
    print("sp post: a folder already named sp.s2p")
    folder = copy_run(notch_run, "touchstone_in_the_way")
    (folder / sp.TOUCHSTONE_FILE).mkdir()
    status, figures, _, errors = post(folder)
    assert status != 0
    assert f"{sp.TOUCHSTONE_FILE} can't be written" in errors

    # a run whose file can't be written is void
    assert not figures


# LNA of the schematic search at typical

@pytest.fixture(scope="module")
def lna_typical():
    """The sp bench and its post script on the schematic search's sizes at the typical corner."""
    folder = fresh(BUILD / "lna")
    print(f"sp bench: netlisting {REFERENCE_SIZES.relative_to(ROOT)}")
    cell = optimise.write_netlist(REFERENCE_SIZES, folder, folder / "home")
    [typical] = [corner for corner in corners.read_corners(corners.MAIN) if corner["name"] == "typical"]
    header = kit.corner_header(typical, [ROOT / optimise.SPIRAL_LIB])
    run = folder / "typical"
    print(f"sp bench: lna at typical in {run.relative_to(ROOT)}")
    kit.run_ngspice_output(kit.bench_deck(ROOT / "benches" / "sp.sp", cell, header), run)
    status, figures, _, _ = post(run)
    return run, status, figures


def test_lna_figures_match_the_reference(lna_typical):
    _, status, figures = lna_typical
    text = REFERENCE.read_text()
    assert text.startswith("# Generated by 'signoff sim signoff/lna.toml sp --corner typical")
    reference = kit.parse_figures(text)
    assert status == 0
    assert set(reference) == set(figures) == set(FIGURES)

    # compare each figure absolutely, in its printed unit
    for name in FIGURES:
        difference = figures[name] - reference[name]
        print(f"sp bench: lna {name} {figures[name]:.10g}, reference {reference[name]:.10g}, "
              f"difference {difference:.1e}")
        assert abs(difference) <= REFERENCE_TOLERANCE


def test_lna_touchstone_reads_back(lna_typical):
    run, status, _ = lna_typical
    path = run / sp.TOUCHSTONE_FILE
    assert status == 0 and path.is_file()
    print(f"sp bench: reading {path.relative_to(ROOT)} back")

    # Touchstone 1.0 two-port in Hz, real and imaginary parts, 50 ohm
    options = [line.split() for line in path.read_text().splitlines() if line.startswith("#")]
    assert options == [["#", "Hz", "S", "RI", "R", "50.0"]]
    network = skrf.Network(str(path))
    assert network.nports == 2 and network.frequency.unit == "Hz"
    assert np.all(network.z0 == Z0)

    # the same numbers as the sweep file
    freq, s11, s21, s12, s22 = sp.read_sweep(run / sp.SWEEP_FILE)
    assert np.array_equal(network.f, freq)
    for (row, column), values in {(0, 0): s11, (1, 0): s21, (0, 1): s12, (1, 1): s22}.items():
        assert np.array_equal(network.s[:, row, column], values), f"S{row + 1}{column + 1}"


# figures left out

@pytest.mark.parametrize("required, status_wanted", [((), 0), (("notch_ghz",), 1), (("s21_db",), 0)])
def test_left_out_figure_fails_only_when_required(capsys, required, status_wanted):
    print(f"sp post: notch_ghz left out, required {required}")
    status = sp.post_main("sp", lambda folder: ({"s21_db": 12.5}, {"notch_ghz": "at the edge"}), ["unused"],
                          required=required)
    captured = capsys.readouterr()
    assert status == status_wanted
    assert kit.parse_figures(captured.out) == {"s21_db": 12.5}
    assert "sp: no notch_ghz: at the edge" in captured.err
