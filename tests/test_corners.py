# Corners of the signoff configurations
import pytest

from beisize import corners
from benchrun import ROOT

CASES = "tests/cases"
LOCKED = ["typical", "slow_hot", "fast_cold"]
CROSSINGS = ["ss_cold", "ff_hot_low", "tt_wcs", "tt_bcs", "ss_bcs", "ff_wcs", "ss_cold_wcs"]


def names(found):
    return [corner["name"] for corner in found]


# project configurations

def test_main_configuration_keeps_the_locked_corners():
    found = names(corners.read_corners(corners.MAIN))
    print(f"corners: {corners.MAIN} gives {found}")
    assert found == LOCKED


def test_crossings_add_seven_corners():
    found = names(corners.read_corners(corners.CROSSINGS))
    print(f"corners: {corners.CROSSINGS} gives {found}")
    assert found == LOCKED + CROSSINGS


def test_union_of_both_configurations():
    found = corners.union([corners.MAIN, corners.CROSSINGS])
    print(f"corners: the union is {names(found)}")
    assert names(found) == LOCKED + CROSSINGS
    ff_wcs = corners.by_name(found, ["ff_wcs"])[0]
    assert (ff_wcs["process"], ff_wcs["temp"], ff_wcs["res"], ff_wcs["cap"]) == ("ff", -40, "wcs", "wcs")


def test_union_in_the_other_order():
    found = corners.union([corners.CROSSINGS, corners.MAIN])
    assert names(found) == LOCKED + CROSSINGS


# includes

def test_include_adds_up():
    print("corners: corners_crossings.toml adds one corner to its included limits")
    assert names(corners.read_corners(f"{CASES}/corners_crossings.toml")) == ["typical", "slow_hot", "ss_cold"]
    assert names(corners.read_corners(f"{CASES}/corners_main.toml")) == ["typical", "slow_hot"]


# bad configurations

@pytest.mark.parametrize("case, message", [
    ("corners_no_process.toml", "corner cold has no process"),
    ("corners_unknown_process.toml", "corner cold has the unknown process 'nokit'"),
    ("corners_unknown_cap.toml", "unknown cap corner 'worst'"),
    ("corners_twice.toml", "corner typical is given twice"),
    ("corners_missing_include.toml", "not found"),
    ("corners_garbled.toml", "not valid TOML"),
    ("corners_loop.toml", "included twice"),
    ("corners_no_corner.toml", r"no \[\[corner\]\]"),
    ("corners_text_vdd.toml", "vdd = '1.2', not a number"),
])
def test_bad_configuration_fails(case, message):
    print(f"corners: {case} must fail")
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        corners.read_corners(f"{CASES}/{case}")


def test_missing_configuration_fails():
    with pytest.raises(FileNotFoundError):
        corners.read_corners(f"{CASES}/corners_not_there.toml")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_corner_that_differs_between_configurations_fails(order):
    paths = [f"{CASES}/corners_main.toml", f"{CASES}/corners_differs.toml"]
    paths = [paths[index] for index in order]
    print(f"corners: typical at two supplies, in the order {paths}")
    with pytest.raises(ValueError, match="corner typical differs"):
        corners.union(paths)


def test_unknown_name_fails():
    found = corners.read_corners(corners.MAIN)
    with pytest.raises(ValueError, match="no corner ss_bcs"):
        corners.by_name(found, ["typical", "ss_bcs"])


def test_root_is_the_project():
    assert (corners.ROOT / corners.MAIN) == ROOT / "signoff" / "lna.toml"
