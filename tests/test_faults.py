# Planted fault patches
import shutil
import subprocess
import tomllib

import pytest

from benchrun import ROOT, fresh

BUILD = ROOT / "build" / "tests" / "faults"
CONFIGS = ("signoff/primitives.toml", "signoff/trap.toml", "signoff/lna.toml")


def faults():
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads((ROOT / config).read_text()).get("fault", []):
            if "patch" in fault:
                found.append((config, fault))
    return found


FAULTS = faults()


def test_lna_faults_are_listed():
    names = {fault["name"] for config, fault in FAULTS if config == "signoff/lna.toml"}
    print(f"faults: signoff/lna.toml plants {', '.join(sorted(names))}")
    assert names == {"m2_half_width", "m2_half_width_noise", "c1_low", "m2_oversized", "ls_short_both",
                     "ls_short_layout"}


@pytest.mark.parametrize("config, fault", FAULTS, ids=[f"{config}:{fault['name']}" for config, fault in FAULTS])
def test_patch_says_it_is_a_test_bug_and_applies(config, fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug:")

    # apply to a copy of the committed files that the patch touches
    copy = fresh(BUILD / fault["name"])
    touched = [line[6:].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")]
    assert touched
    for name in touched:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    print(f"faults: {fault['patch']} on {', '.join(touched)}")
    result = subprocess.run(["patch", "-p1", "--forward", "--dry-run", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
