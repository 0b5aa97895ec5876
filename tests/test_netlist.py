# ==============================================================================
#  test_netlist.py   routed Verilog to SPICE on a small case
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "routed_ctrl.v"
spec = importlib.util.spec_from_file_location("netlist", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

KIT = """\
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def convert(tmp_path, order="clk d[1] d[0] q[1] q[0]", text=None):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "tiny.v"
    source.write_text(CASE.read_text() if text is None else text)
    out = tmp_path / "tiny.spice"
    netlist.main(source, kit, out, order)
    return out.read_text().splitlines()


def test_pins_follow_the_kit_order(tmp_path):
    lines = convert(tmp_path)
    assert lines[1] == ".subckt tiny clk d_1 d_0 q_1 q_0 VDD VSS"
    assert "xq_0___DFF_P_ q_0 clk net1 stage__DFF_P_ VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x_1_ q_1 d_1 VDD VSS sg13g2_inv_1" in lines
    assert "xinput1 net1 d_0 VDD VSS sg13g2_buf_1" in lines


def test_an_open_pin_gets_its_own_node(tmp_path):
    assert "xclkload0 open_clkload0_X clk VDD VSS sg13g2_buf_1" in convert(tmp_path)


def test_port_order_is_taken_from_the_caller(tmp_path):
    assert convert(tmp_path, order="q[0] q[1] d[0] d[1] clk")[1] == ".subckt tiny q_0 q_1 d_0 d_1 clk VDD VSS"


def test_a_missing_port_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        convert(tmp_path, order="clk d[1] d[0] q[1]")


def test_a_cell_outside_the_kit_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        convert(tmp_path, text=CASE.read_text().replace("sg13g2_inv_1", "sg13g2_inv_9"))


def test_a_truncated_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        convert(tmp_path, text=CASE.read_text().split("endmodule")[0][:-40])


def test_an_assign_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        convert(tmp_path, text=CASE.read_text().replace("endmodule", " assign q[1] = d[1];\nendmodule"))
