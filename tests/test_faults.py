# ==============================================================================
#  test_faults.py   planted sense amplifier faults against the schematic
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "sense_amp.sch"
FAULTS = ["short_sense_input", "narrow_sense_input"]


def hunks(patch):
    """Start line, old lines and new lines of each hunk of a one-file patch."""
    found = []
    for block in re.split(r"^@@ ", patch, flags=re.M)[1:]:
        header, _, body = block.partition("\n")
        start = int(re.match(r"-(\d+)", header).group(1))
        old, new = [], []
        for line in body.splitlines():
            if line.startswith("-"):
                old.append(line[1:])
            elif line.startswith("+"):
                new.append(line[1:])
            elif line.startswith(" "):
                old.append(line[1:])
                new.append(line[1:])
        found.append((start, old, new))
    return found


def device(line):
    return dict(re.findall(r"(\w+)=([^ }]+)", line))


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_applies_to_the_schematic(fault):
    lines = SCHEMATIC.read_text().splitlines()
    for start, old, _ in hunks((ROOT / "tests" / "faults" / f"{fault}.patch").read_text()):
        assert lines[start - 1:start - 1 + len(old)] == old


def slip(fault):
    """The one changed device line of a fault, before and after."""
    (_, old, new), = hunks((ROOT / "tests" / "faults" / f"{fault}.patch").read_text())
    changed = [(before, after) for before, after in zip(old, new) if before != after]
    assert len(old) == len(new) and len(changed) == 1
    return tuple(device(line) for line in changed[0])


def partner():
    return device(next(line for line in SCHEMATIC.read_text().splitlines() if "{name=MIN1 " in line))


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_changes_the_second_input_device_only(fault):
    before, after = slip(fault)
    assert before["name"] == after["name"] == "MIN2"
    assert (before["w"], before["l"]) == (partner()["w"], partner()["l"])


def test_short_fault_takes_the_minimum_length():
    _, after = slip("short_sense_input")
    assert (after["w"], after["l"]) == (partner()["w"], "0.13u")


def test_narrow_fault_takes_a_third_of_the_width():
    _, after = slip("narrow_sense_input")
    width = float(partner()["w"].rstrip("u"))
    assert after["l"] == partner()["l"]
    assert float(after["w"].rstrip("u")) == pytest.approx(width / 3, abs=0.01)
