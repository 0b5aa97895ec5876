# ==============================================================================
#  test_control_hold.py   tests of the flop hold through the ramp
# ==============================================================================

import re

import pytest

from veecap import control_hold, powerup

BENCHES = ["benches/access.sp", "benches/write.sp", "benches/energy.sp"]


def test_every_flop_of_the_routed_control_is_held_at_zero():
    names = powerup.flops(powerup.NETLIST)
    lines = control_hold.hold_lines(powerup.elements(powerup.NETLIST))
    held = set(re.findall(r"^shold_zero_\S+ xdut\.xctrl\.(\S+)\.net2 VDD ", "\n".join(lines), re.M))
    dropped = set(re.findall(r"^sdrop_zero_\S+ xdut\.xctrl\.(\S+)\.net5 0 ", "\n".join(lines), re.M))
    assert len(names) == 15
    assert held == dropped == set(names)


def test_every_latch_of_the_routed_control_is_held_at_zero():
    found = powerup.elements(powerup.NETLIST)
    lines = "\n".join(control_hold.hold_lines(found))
    gates = {name for name, cell in found if cell == "sg13g2_lgcp_1"}
    latches = {name for name, cell in found if cell == "sg13g2_dllrq_1"}
    assert len(gates) == 3 and len(latches) == 1
    assert set(re.findall(r"^shold_zero_\S+ xdut\.xctrl\.(\S+)\.net1 VDD ", lines, re.M)) == gates
    assert set(re.findall(r"^sdrop_zero_\S+ xdut\.xctrl\.(\S+)\.int_gate 0 ", lines, re.M)) == gates
    assert set(re.findall(r"^shold_zero_\S+ xdut\.xctrl\.(\S+)\.qint_b VDD ", lines, re.M)) == latches
    assert set(re.findall(r"^sdrop_zero_\S+ xdut\.xctrl\.(\S+)\.qint 0 ", lines, re.M)) == latches


def test_a_clock_gate_is_held_by_its_own_nodes(tmp_path):
    netlist = tmp_path / "gated.spice"
    netlist.write_text(".subckt veecap_ctrl ce VDD VSS\n"
                       "xgate gclk ce enable VDD VSS sg13g2_lgcp_1\n"
                       "xflop q gclk d reset VDD VSS sg13g2_dfrbpq_1\n.ends\n")
    control_hold.main(netlist, tmp_path / "control_zero.sp")
    deck = (tmp_path / "control_zero.sp").read_text()
    assert "shold_zero_gate xdut.xctrl.xgate.net1 VDD hold_zero 0 hold_zero_switch" in deck
    assert "sdrop_zero_gate xdut.xctrl.xgate.int_gate 0 hold_zero 0 hold_zero_switch" in deck
    assert "sdrop_zero_flop xdut.xctrl.xflop.net5 0 hold_zero 0 hold_zero_switch" in deck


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
