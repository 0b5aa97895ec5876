# ==============================================================================
#  test_timing_netlist.py   trip and tap gates of the timing block
# ==============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(name):
    """Instance name to (nets, cell) for one hand-written subcircuit."""
    found = {}
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and not words[-1].startswith("C="):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def widths(leaf):
    """Device name to width in um, from an xschem leaf."""
    text = (ROOT / "xschem" / f"{leaf}.sch").read_text()
    return {name: float(width) for name, width in re.findall(r"name=(\w+) l=\S+ w=([\d.]+)u", text)}


def driver_of(net, gates):
    return next(cell for nets, cell in gates.values() if nets[-3] == net)


def test_tap_trip_is_held_low_in_fast_reads():
    gates = instances("timing")
    nets, cell = gates["xtrip_gate"]
    assert cell == "nor2" and nets[:3] == ["fast", "RBL", "rtrip_gate"]
    assert gates["xfast_inv"] == (["not_fast", "fast", "VDD", "VSS"], "inverter")
    assert gates["xfast_nand"] == (["web", "modeb", "not_fast", "VDD", "VSS"], "nand2")


def test_read_stop_is_one_gate_from_rbl():
    gates = instances("timing")
    assert gates["xrbl_stop"] == (["not_fast", "RBL", "rbl_stop", "VDD", "VSS"], "trip_nor2")
    assert driver_of("WLE", gates) == "nor2_wide"
    assert "rbl_stop" in gates["xwle"][0][:2]


def test_trip_stack_is_set_by_its_static_device():
    # MP1 takes not_fast, still through a read, and MP2 takes RBL
    size = widths("trip_nor2")
    assert size["MP1"] >= 3 * size["MP2"]
    assert size["MN1"] <= 0.25 and size["MN2"] <= 0.25


def test_every_row_and_the_replica_share_one_driver():
    gates = instances("rowdec")
    rows = [nets for nets, cell in gates.values() if cell == "rowdrv"]
    assert len(rows) == 17
    assert all(nets[2] == "WLE" for nets in rows)
    assert gates["xrow_replica"][0][:4] == ["VDD", "VDD", "WLE", "RWL"]
