# ==============================================================================
#  test_faults.py   planted sense amplifier faults against the schematic
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = Path("xschem/sense_amp.sch")

pytestmark = pytest.mark.skipif(shutil.which("patch") is None, reason="patch is not installed")


def device(text, name):
    match = re.search(rf"\{{name={name} l=([0-9.]+)u w=([0-9.]+)u ", text)
    assert match, f"{name} not found"
    return float(match.group(1)), float(match.group(2))


def patched(tmp_path, fault):
    target = tmp_path / SCHEMATIC
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / SCHEMATIC, target)
    patch = ROOT / "tests" / "faults" / fault
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target.read_text()


# ------------------------------------------------------------------------------
#  Clean pair
# ------------------------------------------------------------------------------

def test_clean_pair_matches():
    text = (ROOT / SCHEMATIC).read_text()
    assert device(text, "MIN1") == device(text, "MIN2")


# ------------------------------------------------------------------------------
#  Each patch applies and makes its own slip only
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault", ["short_sense_input.patch", "narrow_sense_input.patch"])
def test_patch_says_it_is_a_test_bug(fault):
    first = (ROOT / "tests" / "faults" / fault).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_short_input_is_at_minimum_length(tmp_path):
    clean = device((ROOT / SCHEMATIC).read_text(), "MIN1")
    text = patched(tmp_path, "short_sense_input.patch")
    assert device(text, "MIN1") == clean
    assert device(text, "MIN2") == (0.13, clean[1])
    assert clean[0] > 0.13


def test_narrow_input_is_a_third_as_wide(tmp_path):
    clean = device((ROOT / SCHEMATIC).read_text(), "MIN1")
    text = patched(tmp_path, "narrow_sense_input.patch")
    length, width = device(text, "MIN2")
    assert device(text, "MIN1") == clean
    assert length == clean[0]
    assert width == pytest.approx(clean[1] / 3, abs=0.01)


def test_garbled_schematic_fails(tmp_path):
    target = tmp_path / SCHEMATIC
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / SCHEMATIC).read_text().replace("name=MIN2 l=", "name=MIN2 L="))
    patch = ROOT / "tests" / "faults" / "short_sense_input.patch"
    result = subprocess.run(["patch", "-p1", "--forward", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
