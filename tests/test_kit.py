# Kit paths, ngspice runner and trap sizing
import pytest

from beisize import kit, sizing
from benchrun import ROOT

BUILD = ROOT / "build" / "tests" / "kit"


def test_unknown_kit_fails():
    print("kit: nokit must fail")
    with pytest.raises(kit.KitError):
        kit.models_dir("nokit")


def test_corner_lines_name_the_kit_sections():
    print("kit: corner lines")
    lines = kit.corner_lines("wcs", res="bcs", mos="ss")
    assert lines[0].endswith("cornerCAP.lib cap_wcs")
    assert lines[1].endswith("cornerRES.lib res_bcs")
    assert lines[2].endswith("cornerMOSlv.lib mos_ss")


def test_missing_model_library_fails():
    print("kit: a missing library must fail the run")
    deck = "missing library\n.lib /nonexistent/cornerCAP.lib cap_typ\nR1 a 0 1\nV1 a 0 1\n.op\n.end\n"
    with pytest.raises(kit.SimulationError):
        kit.run_ngspice(deck, BUILD / "missing")


def test_figures_parse_and_garbled_lines_are_left_out():
    print("kit: figure parsing")
    figures = kit.parse_figures("notch_ghz = 7.25e+00\nrp_ohm = garbled\nnote: x = 1 2\n")
    assert figures == {"notch_ghz": 7.25}


def test_runner_returns_printed_figures():
    print("kit: one run")
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert kit.run_ngspice(deck, BUILD / "divider")["vb"] == pytest.approx(0.75)


def test_mim_capacitance_by_hand():
    print("kit: cap_cmim area and edge terms")
    # 15.7 um square: 246.49 um2 x 1.5 fF plus 62.8 um x 0.04 fF
    assert sizing.mim_capacitance(15.7, 15.7) == pytest.approx(372.247e-15, rel=1e-4)


def test_sized_trap_meets_its_notch():
    print("kit: size_trap puts the model notch near 7.3 GHz")
    geometry, side, notch, height = sizing.size_trap()
    assert notch == pytest.approx(sizing.TRAP_NOTCH, rel=0.005)
    assert height > 300


@pytest.mark.parametrize("offset, refused", [(-0.01, True), (0.0, False)])
def test_drawable_limit(offset, refused):
    from beisize import spiral
    from beisize.geometry import inner_diameter_min
    limit = inner_diameter_min(2, 10, 3)
    print(f"kit: din {limit + offset:g} um against the drawable {limit:g} um")
    geometry = spiral.Spiral(2, 10, 3, round(limit + offset, 2))
    if refused:
        with pytest.raises(ValueError, match="generator can draw"):
            sizing.check_drawable(geometry)
    else:
        assert sizing.check_drawable(geometry) is geometry


def test_sizing_refuses_a_spiral_the_generator_cannot_draw(monkeypatch):
    print("kit: a din below the drawable limit must be refused")
    from beisize import spiral
    monkeypatch.setattr(sizing.spiral, "design", lambda *args: spiral.Spiral(2, 10, 3, 55))
    with pytest.raises(ValueError, match="generator can draw"):
        sizing.size_trap()


def test_drc_rules(tmp_path):
    print("kit: TopVia2 size from the kit's DRC values")
    assert kit.drc_rule("TV2_a") == 0.9

    print("kit: a missing, a garbled and an incomplete rule table fail")
    with pytest.raises(FileNotFoundError):
        kit.drc_rule("TV2_a", tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"TV2_a": ')
    with pytest.raises(ValueError, match="no drc_rules table"):
        kit.drc_rule("TV2_a", garbled)
    short = tmp_path / "short.json"
    short.write_text('{"drc_rules": {"TV2_b": 1.06}}')
    with pytest.raises(KeyError, match="TV2_a"):
        kit.drc_rule("TV2_a", short)


# bench decks

def test_corner_header_of_slow_hot(tmp_path):
    corner = {"name": "slow_hot", "process": "ss", "vdd": 1.2, "temp": 85, "res": "wcs", "cap": "wcs"}
    header = kit.corner_header(corner, [tmp_path / "spiral.lib"])
    print("kit: slow_hot header", header)
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in header)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in header)
    assert any(line.endswith("cornerCAP.lib cap_wcs") for line in header)
    assert ".temp 85" in header and ".param vdd=1.2" in header
    assert header[-1] == f".include {tmp_path / 'spiral.lib'}"


def test_corner_header_typical_takes_typical_passives():
    header = kit.corner_header({"name": "typical", "process": "tt", "vdd": 1.2, "temp": 27})
    assert any(line.endswith("cornerRES.lib res_typ") for line in header)
    assert any(line.endswith("cornerCAP.lib cap_typ") for line in header)


def test_bench_deck_puts_the_cell_before_end(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nXdut a b cell\n.end\n")
    deck = kit.bench_deck(bench, ".subckt cell a b\nr1 a b 1\n.ends\n", [".temp 27"])
    print(deck)
    assert deck.splitlines() == ["title", "Xdut a b cell", ".temp 27", ".subckt cell a b", "r1 a b 1", ".ends",
                                 ".end"]


def test_bench_deck_with_text_after_end_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.end\nR1 a b 1\n")
    with pytest.raises(ValueError, match="text after .end"):
        kit.bench_deck(bench, "", [])
