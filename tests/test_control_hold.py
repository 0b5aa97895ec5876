# ==============================================================================
#  test_control_hold.py   tests of the flop hold through the ramp
# ==============================================================================

import re

import pytest

from veecap import control_hold, powerup

BENCHES = ["benches/access.sp", "benches/write.sp", "benches/energy.sp"]


def test_every_flop_of_the_routed_control_is_held_at_zero():
    names = powerup.flops(powerup.NETLIST)
    lines = control_hold.hold_lines(names)
    held = set(re.findall(r"^shold_zero_\S+ xdut\.xctrl\.(\S+)\.net2 VDD ", "\n".join(lines), re.M))
    dropped = set(re.findall(r"^sdrop_zero_\S+ xdut\.xctrl\.(\S+)\.net5 0 ", "\n".join(lines), re.M))
    assert len(names) == 15
    assert held == dropped == set(names)


def test_a_netlist_without_flops_stops_the_build(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt veecap_ctrl ce VDD VSS\n.ends\n")
    with pytest.raises(SystemExit):
        control_hold.main(netlist, tmp_path / "control_zero.sp")
    assert not (tmp_path / "control_zero.sp").exists()


@pytest.mark.parametrize("bench", BENCHES)
def test_benches_on_the_routed_control_include_the_hold(bench):
    deck = open(bench).read()
    assert "veecap_ctrl.spice" in deck
    assert ".include ../build/stimulus/control_zero.sp" in deck
