# Own extraction of the laid-out LNA
import re
from pathlib import Path

import pytest

from beisize import extract, optimise
from beisize.extract.netlists import read_schematic, spice_number
from beisize.layout import lna

ROOT = Path(__file__).resolve().parents[1]
LNA_SIZES = ROOT / "design" / "lna_sizes.toml"

# size parameters that the extraction must carry over, by model
SIZE_KEYS = {"sg13_lv_nmos": ("w", "l", "ng"), "cap_cmim": ("w", "l"), "rppd": ("w", "l"),
             "inductor2": ("w", "s", "d", "nr_r")}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_extraction")
    print(f"lna extraction: netlisting, drawing and extracting {LNA_SIZES.name} in {folder}")
    optimise.write_netlist(LNA_SIZES, folder, folder / "home")
    assert lna.main(["--sizes", str(LNA_SIZES), "--out", str(folder)]) == 0
    assert extract.main(["lna", "--build", str(folder), "--sizes", str(LNA_SIZES)]) == 0
    return folder


def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            found[plain[0]] = (plain[-1], params)
    return found


def test_every_schematic_device_is_extracted_with_its_sizes(extracted):
    schematic = read_schematic(extracted / "lna.spice", "lna")
    found = devices(extracted / "lna_extracted.spice")
    print(f"lna extraction: {len(found)} devices against {len(schematic.instances)} in the schematic")
    assert set(found) == {instance.name for instance in schematic.instances}
    for instance in schematic.instances:
        model, params = found[instance.name]
        assert model == instance.model, instance.name
        for key in SIZE_KEYS[model]:
            assert spice_number(params[key]) == pytest.approx(spice_number(instance.params[key]), rel=1e-6), \
                f"{instance.name} {key}"


def test_judged_netlist_holds_no_inductor_and_the_other_holds_the_feeds(extracted):
    judged = (extracted / "lna_extracted.spice").read_text()
    inductive = (extracted / "lna_extracted_inductive.spice").read_text()
    feeds = len(re.findall(r"^Lf\d+ ", inductive, re.M))
    print(f"lna extraction: {feeds} feed inductors and {len(re.findall(r'^Kf', inductive, re.M))} couplings")
    assert not re.search(r"^[LK]", judged, re.M)
    assert feeds > 0
    assert len(re.findall(r"^Rf\d+ ", judged, re.M)) == feeds
    assert len(re.findall(r"^Rg", judged, re.M)) == 3
    assert len(re.findall(r"^Cpad", judged, re.M)) == 3
