# Two-tone intercept bench figures
import math
import shutil

import numpy as np
import pytest

from beisize import ip3, kit, optimise
import benchrun
from benchrun import ROOT, fresh, run_post

BUILD = ROOT / "build" / "tests" / "ip3"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
LOAD_OHM = 50.0

# the cubic cases: out = a1 v + a3 v^3 of the voltage at rfin, through 50 ohm into the load
CUBIC_A1 = 10.0
CUBIC_A3 = -1000.0
CUBIC_LOW_A3 = -1e5
CUBIC_LIMIT_DB = 0.3


def cubic_iip3_dbm(a1, a3):
    """Input IP3 of a memoryless cubic behind a matched 50 ohm input, dBm of available power a tone.

    The tone and the 2f1 - f2 product at the input node are a1 A and 3/4 a3 A^3, equal at
    A^2 = 4/3 |a1 / a3|. The input is matched, so the available power is the power in its 50 ohm,
    A^2 / (2 * 50)."""
    volts_squared = 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(volts_squared / (2 * LOAD_OHM) / 1e-3)


def cubic_gain_db(a1, a3, levels=ip3.LEVELS_DBM):
    """Gain of the same cubic fitted with slope 1 over the levels, with the 9/4 a3 A^3 that each tone loses.

    The 50 ohm output halves the drive into the load, and both ends are 50 ohm."""
    gains = []
    for level in levels:
        volts_squared = 2 * LOAD_OHM * 1e-3 * 10 ** (level / 10)
        gains.append(20 * math.log10(abs(a1 + 9 / 4 * a3 * volts_squared) / 2))
    return float(np.mean(gains))


def post(folder):
    return run_post("benches/ip3_post.py", folder)


@pytest.fixture(scope="module")
def cubic():
    status, figures, output, errors = benchrun.run_case("ip3", "ip3_cubic.cir", BUILD, VDD)
    return BUILD / "cubic", status, figures, output, errors


# the sizes of the schematic search, a fixed LNA for the bench's own test
REFERENCE_SIZES = ROOT / "design" / "search" / "stage2.toml"


@pytest.fixture(scope="module")
def lna():
    corner = next(corner for corner in optimise.search_corners()[0] if corner["name"] == "typical")
    folder = fresh(BUILD / "lna")
    print(f"ip3 bench: netlisting {REFERENCE_SIZES.relative_to(ROOT)}")
    cell = optimise.write_netlist(REFERENCE_SIZES, folder, folder / "home")
    run = BUILD / "lna_typical"
    print(f"ip3 bench: LNA at typical in {run.relative_to(ROOT)}")
    header = kit.corner_header(corner, [ROOT / optimise.SPIRAL_LIB])
    kit.run_ngspice_output(kit.bench_deck(ROOT / "benches" / "ip3.sp", cell, header), run)
    return post(run)


# synthetic runs

def tone_levels(gain=16.0, tone_slope=1.0, levels=ip3.LEVELS_DBM):
    middle = np.mean(levels)
    return [gain + middle + tone_slope * (level - middle) for level in levels]


def product_levels(intercept, gain=16.0, product_slope=3.0, levels=ip3.LEVELS_DBM):
    """Products whose slope-3 line meets the tone line at intercept, at the middle level."""
    middle = np.mean(levels)
    at_middle = intercept + gain + 3 * (middle - intercept)
    return [at_middle + product_slope * (level - middle) for level in levels]


def waveform(powers):
    """rfout on the deck's grid from the settle time, each line at its power in dBm, with its own phase."""
    count = int(round(ip3.WINDOW / ip3.SAMPLE_STEP))
    time = ip3.SETTLE_TIME + np.arange(count + 1) * ip3.SAMPLE_STEP
    vout = np.zeros_like(time)
    for index, (frequency, power) in enumerate(powers.items()):
        if power is None:
            continue
        volts = math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (power / 10))
        vout += volts * np.cos(2 * math.pi * frequency * time + 0.7 * index + 0.3)
    return time, vout


def write_columns(path, columns):
    names = list(columns)
    table = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = ["".join(f" {name:<19}" for name in names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_run(name, low=None, high=None, settings=None, written_levels=None, floor=None):
    """A run folder with a settings file and a level file for each level, as the deck writes them.

    low and high give each level's tone and product powers of that side, None for a line left out,
    and floor a power in dBm put on the empty point at 5.9 GHz."""
    folder = fresh(BUILD / "synthetic" / name)
    written = dict(ip3.SETTINGS, **(settings or {}))
    write_columns(folder / ip3.SETTINGS_FILE, {"yes": 1.0, **written})
    low = low or (tone_levels(), product_levels(-9.0))
    high = high or (tone_levels(), product_levels(-9.0))
    for index, level in enumerate(written_levels or ip3.LEVELS_DBM):
        time, vout = waveform({ip3.PRODUCT_LOW: low[1][index], ip3.TONE_LOW: low[0][index],
                               ip3.TONE_HIGH: high[0][index], ip3.PRODUCT_HIGH: high[1][index],
                               ip3.EMPTY[2]: floor})
        write_columns(folder / ip3.LEVEL_FILE.format(index + 1),
                      {"time": time, "vout": vout, "level": np.full_like(time, level)})
    return folder


# memoryless cubic against the hand figure

def test_cubic_against_hand_value(cubic):
    _, status, figures, _, _ = cubic
    assert status == 0
    hand = cubic_iip3_dbm(CUBIC_A1, CUBIC_A3)
    print(f"ip3 bench: cubic iip3 {figures['iip3_dbm']:.3f} dBm, hand value {hand:.3f} dBm")
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=CUBIC_LIMIT_DB)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=0.01)
    assert abs(figures["tone_slope"] - 1) < ip3.SLOPE_TOLERANCE
    assert abs(figures["im3_slope"] - 3) < ip3.SLOPE_TOLERANCE

    # levels taken as the source's open-circuit power would read 6 dB off
    assert abs(hand + 20 * math.log10(2) - figures["iip3_dbm"]) > 1


def test_cubic_gain_against_hand_value(cubic):
    _, _, figures, _, _ = cubic
    hand = cubic_gain_db(CUBIC_A1, CUBIC_A3)
    print(f"ip3 bench: cubic gain {figures['gain_db']:.4f} dB, hand value {hand:.4f} dB")
    assert figures["gain_db"] == pytest.approx(hand, abs=0.005)


def test_deck_writes_the_post_script_settings(cubic):
    folder = cubic[0]
    print(f"ip3 bench: settings of ip3.sp in {folder.relative_to(ROOT)}")
    settings = ip3.read_settings(folder / ip3.SETTINGS_FILE)
    assert settings == pytest.approx(ip3.SETTINGS, rel=1e-9)
    for number, level in enumerate(ip3.LEVELS_DBM, start=1):
        time, _ = ip3.read_level(folder / ip3.LEVEL_FILE.format(number), level)
        assert time[0] == pytest.approx(ip3.SETTLE_TIME, rel=1e-9)
        assert time[-1] >= ip3.SETTLE_TIME + ip3.WINDOW - ip3.SAMPLE_STEP


def test_cubic_into_compression_gives_no_intercept():
    status, figures, output, errors = benchrun.run_case("ip3", "ip3_cubic_low.cir", BUILD, VDD)
    hand = cubic_iip3_dbm(CUBIC_A1, CUBIC_LOW_A3)
    print(f"ip3 bench: low cubic, hand iip3 {hand:.2f} dBm, tone slope {figures.get('tone_slope')}")
    assert status != 0
    assert "iip3_dbm" not in figures
    assert "gain_db" not in figures
    assert "tone slope" in errors
    assert abs(figures["tone_slope"] - 1) > ip3.SLOPE_TOLERANCE


def test_deck_with_another_tone_fails():
    # a copy of the deck with the upper tone 1 MHz higher, run at one level, must not pass
    deck = (ROOT / "benches" / "ip3.sp").read_text()
    assert "tone_high=5.905g" in deck and "set levels = ( -50 -45 -40 -35 )" in deck
    changed = BUILD / "decks" / "ip3_5906.sp"
    changed.parent.mkdir(parents=True, exist_ok=True)
    changed.write_text(deck.replace("tone_high=5.905g", "tone_high=5.906g")
                       .replace("set levels = ( -50 -45 -40 -35 )", "set levels = ( -40 )"))
    folder = BUILD / "other_tone"
    print(f"ip3 bench: deck with a 5.906 GHz tone in {folder.relative_to(ROOT)}")
    header = [".temp 27", f".param vdd={VDD:g}"]
    kit.run_ngspice_output(kit.bench_deck(changed, (CASES / "ip3_cubic.cir").read_text(), header), folder)
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert "tone_high" in errors


# the LNA itself

def test_lna_at_typical(lna):
    status, figures, _, _ = lna
    print(f"ip3 bench: LNA at typical iip3 {figures.get('iip3_dbm')} dBm, gain {figures.get('gain_db')} dB")
    assert status == 0
    assert math.isfinite(figures["iip3_dbm"])
    assert figures["iip3_dbm"] == min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    assert abs(figures["tone_slope"] - 1) <= ip3.SLOPE_TOLERANCE
    assert abs(figures["im3_slope"] - 3) <= ip3.SLOPE_TOLERANCE


# slope checks on synthetic runs

@pytest.mark.parametrize("offset, passes", [(0.19, True), (-0.19, True), (0.21, False), (-0.21, False)])
def test_tone_slope_limit(offset, passes):
    slope = 1 + offset
    print(f"ip3 post: synthetic tone slope {slope:g}")
    tones = tone_levels(tone_slope=slope)
    folder = write_run(f"tone_slope_{slope:g}", low=(tones, product_levels(-9.0)), high=(tones, product_levels(-9.0)))
    status, figures, output, errors = post(folder)
    assert figures["tone_slope"] == pytest.approx(slope, abs=1e-6)
    assert (status == 0) == passes
    assert ("iip3_dbm" in figures) == passes
    if not passes:
        assert "iip3_dbm =" not in output
        assert "tone slope" in errors


@pytest.mark.parametrize("offset, passes", [(0.19, True), (-0.19, True), (0.21, False), (-0.21, False)])
def test_third_order_slope_limit(offset, passes):
    slope = 3 + offset
    print(f"ip3 post: synthetic third-order slope {slope:g}")
    products = product_levels(-9.0, product_slope=slope)
    folder = write_run(f"im3_slope_{slope:g}", low=(tone_levels(), products), high=(tone_levels(), products))
    status, figures, output, errors = post(folder)
    assert figures["im3_slope"] == pytest.approx(slope, abs=1e-6)
    assert (status == 0) == passes
    assert ("iip3_dbm" in figures) == passes
    assert "gain_db" in figures
    if not passes:
        assert "iip3_dbm =" not in output
        assert "third-order slope" in errors


# worse side and furthest slope, in both orders

@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side_sets_the_intercept(worse):
    print(f"ip3 post: synthetic run with the {worse} side 1 dB worse")
    intercepts = {"low": -9.0, "high": -9.0}
    intercepts[worse] = -10.0
    folder = write_run(f"worse_{worse}", low=(tone_levels(), product_levels(intercepts["low"])),
                       high=(tone_levels(), product_levels(intercepts["high"])))
    status, figures, _, _ = post(folder)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=1e-6)
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(16.0, abs=1e-6)


@pytest.mark.parametrize("slopes, furthest", [((1.1, 0.95), 1.1), ((0.95, 1.1), 1.1), ((0.85, 1.1), 0.85)])
def test_tone_slope_furthest_from_one(slopes, furthest):
    print(f"ip3 post: tone slopes {slopes}")
    lines = []
    for level in ip3.LEVELS_DBM:
        lines.append({ip3.TONE_LOW: 16 + slopes[0] * level, ip3.TONE_HIGH: 16 + slopes[1] * level,
                      ip3.PRODUCT_LOW: 34 + 3 * level, ip3.PRODUCT_HIGH: 34 + 3 * level})
    results, _ = ip3.figures(ip3.LEVELS_DBM, lines)
    assert results["tone_slope"] == pytest.approx(furthest)


@pytest.mark.parametrize("slopes, furthest", [((3.1, 2.95), 3.1), ((2.95, 3.1), 3.1), ((2.85, 3.1), 2.85)])
def test_third_order_slope_furthest_from_three(slopes, furthest):
    print(f"ip3 post: third-order slopes {slopes}")
    lines = []
    for level in ip3.LEVELS_DBM:
        lines.append({ip3.TONE_LOW: 16 + level, ip3.TONE_HIGH: 16 + level,
                      ip3.PRODUCT_LOW: 34 + slopes[0] * level, ip3.PRODUCT_HIGH: 34 + slopes[1] * level})
    results, _ = ip3.figures(ip3.LEVELS_DBM, lines)
    assert results["im3_slope"] == pytest.approx(furthest)


def test_synthetic_intercept_against_hand_value():
    # tones at 16 dB gain, products from 34 + 3 L dBm, so the lines meet at (16 - 34) / 2 = -9 dBm
    print("ip3 post: synthetic run with its intercept at -9 dBm")
    status, figures, _, _ = post(write_run("hand"))
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=1e-6)
    assert figures["tone_slope"] == pytest.approx(1.0, abs=1e-6)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-6)


# too few points

@pytest.mark.parametrize("levels, reason", [((-50.0, -45.0), "at least 3"), ((-50.0, -45.0, -45.0), "same level")])
def test_too_few_points_fail(levels, reason):
    print(f"ip3 post: levels {levels}")
    lines = [{ip3.TONE_LOW: 16 + level, ip3.TONE_HIGH: 16 + level,
              ip3.PRODUCT_LOW: 34 + 3 * level, ip3.PRODUCT_HIGH: 34 + 3 * level} for level in levels]
    with pytest.raises(ip3.BenchDataError, match=reason):
        ip3.figures(levels, lines)


# missing lines and bad synthetic runs

@pytest.mark.parametrize("name, low, high, reason", [
    ("no_high_tone", None, ([None] * 4, product_levels(-9.0)), "no line at 5.905 GHz"),
    ("no_high_product", None, (tone_levels(), [None] * 4), "no line at 5.915 GHz"),
    ("no_low_tone", ([None] * 4, product_levels(-9.0)), None, "no line at 5.895 GHz"),
    ("no_low_product", (tone_levels(), [None, None, -100.0, -90.0]), None, "no line at 5.885 GHz"),
])
def test_missing_line_fails(name, low, high, reason):
    print(f"ip3 post: {name}")
    status, _, output, errors = post(write_run(name, low=low, high=high))
    assert status != 0
    assert output == ""
    assert reason in errors


@pytest.mark.parametrize("margin, passes", [(19.0, False), (21.0, True)])
def test_floor_margin(margin, passes):
    # the lowest line is the 5.885 GHz product at -50 dBm, 16 - 9 + 3 * (-50 + 9) = -116 dBm
    lowest = product_levels(-9.0)[0]
    assert lowest == pytest.approx(-116.0)
    print(f"ip3 post: synthetic floor {margin:g} dB under the lowest product")
    status, figures, _, errors = post(write_run(f"floor_{margin:g}", floor=lowest - margin))
    assert (status == 0) == passes
    if passes:
        assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)
    else:
        assert "numerical floor" in errors


@pytest.mark.parametrize("name, settings, written, reason", [
    ("short_window", {"window": 100e-9}, None, "window is 1e-07"),
    ("other_settle", {"settle_time": 40e-9}, None, "settle_time"),
    ("coarse_steps", {"max_step": 2e-12}, None, "max_step"),
    ("five_levels", {"level_count": 5}, None, "level_count"),
    ("other_level", None, (-50.0, -45.0, -41.0, -35.0), "-41 dBm"),
])
def test_other_settings_fail(name, settings, written, reason):
    print(f"ip3 post: {name}")
    status, _, output, errors = post(write_run(name, settings=settings, written_levels=written))
    assert status != 0
    assert output == ""
    assert reason in errors


# damaged copies of the cubic run

def damaged_copy(cubic, name):
    folder = BUILD / "damaged" / name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(cubic[0], folder)
    return folder


def test_missing_level_file_fails(cubic):
    print("ip3 post: cubic run without its third level file")
    folder = damaged_copy(cubic, "no_level")
    (folder / ip3.LEVEL_FILE.format(3)).unlink()
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert "no such data file" in errors


def test_missing_settings_file_fails(cubic):
    print("ip3 post: cubic run without its settings file")
    folder = damaged_copy(cubic, "no_settings")
    (folder / ip3.SETTINGS_FILE).unlink()
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert "no such data file" in errors


@pytest.mark.parametrize("name, old, new, reason", [
    ("no_vout", " vout ", " vbad ", "no column vout"),
    ("no_level_column", " level ", " other ", "no column level"),
    ("garbled_row", "e-08 ", "e-08x", "not a row of numbers"),
])
def test_garbled_level_file_fails(cubic, name, old, new, reason):
    print(f"ip3 post: cubic run, {name}")
    folder = damaged_copy(cubic, name)
    path = folder / ip3.LEVEL_FILE.format(2)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert reason in errors


def test_short_run_fails(cubic):
    print("ip3 post: cubic run cut 1 ns short")
    folder = damaged_copy(cubic, "short")
    path = folder / ip3.LEVEL_FILE.format(1)
    lines = path.read_text().splitlines()
    keep = int(round(ip3.WINDOW / ip3.SAMPLE_STEP)) - int(round(1e-9 / ip3.SAMPLE_STEP))
    path.write_text("\n".join(lines[:keep + 1]) + "\n")
    status, _, output, errors = post(folder)
    assert status != 0
    assert output == ""
    assert "the window needs" in errors


# grid checks on arrays

def test_grid_checks():
    print("ip3 window: uniform grid, a late start and an uneven step")
    count = int(round(ip3.WINDOW / ip3.SAMPLE_STEP))
    time = ip3.SETTLE_TIME + np.arange(count + 1) * ip3.SAMPLE_STEP
    window_time, _ = ip3.window_samples(time, np.zeros_like(time))
    assert len(window_time) == count
    with pytest.raises(ip3.BenchDataError, match="starts at"):
        ip3.window_samples(time + ip3.SAMPLE_STEP / 2, np.zeros_like(time))
    uneven = time.copy()
    uneven[count // 2:] += ip3.SAMPLE_STEP * 1e-3
    with pytest.raises(ip3.BenchDataError, match="uniform"):
        ip3.window_samples(uneven, np.zeros_like(time))


def test_no_run_folder_fails(monkeypatch, capsys):
    print("ip3 post: no folder and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ip3.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
