* ==============================================================================
*  powerup_ones.sp   invariants with every control flop starting at one
* ==============================================================================

.param vdd=1.2 mode=0
* MODE changes between cycles, so every cycle is as long as a margin one
.param tcyc=16n
.param tramp=200n tstart=210n tedge=100p

.include ../spice/veecap_gates.spice
.include ../build/gates/veecap_ctrl.spice
.include harness.spice
.include ../build/stimulus/invariants.sp

* ------------------------------------------------------------------------------
*  Control flops held at one through the ramp
* ------------------------------------------------------------------------------

* An .ic at the start of the ramp is lost before the supply can hold it, so
* each flop's slave latch (net5 is Q, net2 its complement) and each latch's
* storage node are switched to the rails until tramp and then left to hold
* themselves for 10 ns before the first CE edge. The latches are transparent
* while CE is low, so only the flops are judged at the first edge. The list
* must name every flop and latch of the routed control; the post script
* checks it against build/gates/veecap_ctrl.spice.
vhold hold 0 pwl(0 1 {tramp} 1 {tramp+tedge} 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e12

shold_acknowledge__dff_pn0_   xdut.xctrl.xacknowledge__dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_acknowledge__dff_pn0_   xdut.xctrl.xacknowledge__dff_pn0_.net2 0   hold 0 hold_switch
shold_active__dff_p_          xdut.xctrl.xactive__dff_p_.net5 VDD hold 0 hold_switch
sdrop_active__dff_p_          xdut.xctrl.xactive__dff_p_.net2 0   hold 0 hold_switch
shold_address_gate            xdut.xctrl.xaddress_gate.int_gate VDD hold 0 hold_switch
sdrop_address_gate            xdut.xctrl.xaddress_gate.net1 0   hold 0 hold_switch
shold_arm_latch               xdut.xctrl.xarm_latch.qint VDD hold 0 hold_switch
sdrop_arm_latch               xdut.xctrl.xarm_latch.qint_b 0   hold 0 hold_switch
shold_col_addr_0___dff_pn0_   xdut.xctrl.xcol_addr_0___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_col_addr_0___dff_pn0_   xdut.xctrl.xcol_addr_0___dff_pn0_.net2 0   hold 0 hold_switch
shold_col_addr_1___dff_pn0_   xdut.xctrl.xcol_addr_1___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_col_addr_1___dff_pn0_   xdut.xctrl.xcol_addr_1___dff_pn0_.net2 0   hold 0 hold_switch
shold_mode_r__dff_pn0_        xdut.xctrl.xmode_r__dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_mode_r__dff_pn0_        xdut.xctrl.xmode_r__dff_pn0_.net2 0   hold 0 hold_switch
shold_request__dffe_pn0n_     xdut.xctrl.xrequest__dffe_pn0n_.net5 VDD hold 0 hold_switch
sdrop_request__dffe_pn0n_     xdut.xctrl.xrequest__dffe_pn0n_.net2 0   hold 0 hold_switch
shold_row_addr_0___dff_pn0_   xdut.xctrl.xrow_addr_0___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_row_addr_0___dff_pn0_   xdut.xctrl.xrow_addr_0___dff_pn0_.net2 0   hold 0 hold_switch
shold_row_addr_1___dff_pn0_   xdut.xctrl.xrow_addr_1___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_row_addr_1___dff_pn0_   xdut.xctrl.xrow_addr_1___dff_pn0_.net2 0   hold 0 hold_switch
shold_row_addr_2___dff_pn0_   xdut.xctrl.xrow_addr_2___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_row_addr_2___dff_pn0_   xdut.xctrl.xrow_addr_2___dff_pn0_.net2 0   hold 0 hold_switch
shold_row_addr_3___dff_pn0_   xdut.xctrl.xrow_addr_3___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_row_addr_3___dff_pn0_   xdut.xctrl.xrow_addr_3___dff_pn0_.net2 0   hold 0 hold_switch
shold_select_gate             xdut.xctrl.xselect_gate.int_gate VDD hold 0 hold_switch
sdrop_select_gate             xdut.xctrl.xselect_gate.net1 0   hold 0 hold_switch
shold_we__dff_pn0_            xdut.xctrl.xwe__dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_we__dff_pn0_            xdut.xctrl.xwe__dff_pn0_.net2 0   hold 0 hold_switch
shold_write_data_0___dff_pn0_ xdut.xctrl.xwrite_data_0___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_write_data_0___dff_pn0_ xdut.xctrl.xwrite_data_0___dff_pn0_.net2 0   hold 0 hold_switch
shold_write_data_1___dff_pn0_ xdut.xctrl.xwrite_data_1___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_write_data_1___dff_pn0_ xdut.xctrl.xwrite_data_1___dff_pn0_.net2 0   hold 0 hold_switch
shold_write_data_2___dff_pn0_ xdut.xctrl.xwrite_data_2___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_write_data_2___dff_pn0_ xdut.xctrl.xwrite_data_2___dff_pn0_.net2 0   hold 0 hold_switch
shold_write_data_3___dff_pn0_ xdut.xctrl.xwrite_data_3___dff_pn0_.net5 VDD hold 0 hold_switch
sdrop_write_data_3___dff_pn0_ xdut.xctrl.xwrite_data_3___dff_pn0_.net2 0   hold 0 hold_switch
shold_write_gate              xdut.xctrl.xwrite_gate.int_gate VDD hold 0 hold_switch
sdrop_write_gate              xdut.xctrl.xwrite_gate.net1 0   hold 0 hold_switch

.tran 100p {tstart+ncycles*tcyc} 0 1n

.control
save v(VDD) v(CE) v(OEB) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART)
+ v(xdut.xcore.PCHB) v(xdut.xcore.WEN)
+ v(xdut.xcore.SEL0) v(xdut.xcore.SEL1) v(xdut.xcore.SEL2) v(xdut.xcore.SEL3)
+ v(xdut.xcore.WL0) v(xdut.xcore.WL1) v(xdut.xcore.WL2) v(xdut.xcore.WL3)
+ v(xdut.xcore.WL4) v(xdut.xcore.WL5) v(xdut.xcore.WL6) v(xdut.xcore.WL7)
+ v(xdut.xcore.WL8) v(xdut.xcore.WL9) v(xdut.xcore.WL10) v(xdut.xcore.WL11)
+ v(xdut.xcore.WL12) v(xdut.xcore.WL13) v(xdut.xcore.WL14) v(xdut.xcore.WL15)
+ v(xdut.xctrl.xacknowledge__dff_pn0_.net5) v(xdut.xctrl.xactive__dff_p_.net5) v(xdut.xctrl.xcol_addr_0___dff_pn0_.net5)
+ v(xdut.xctrl.xcol_addr_1___dff_pn0_.net5) v(xdut.xctrl.xmode_r__dff_pn0_.net5) v(xdut.xctrl.xrequest__dffe_pn0n_.net5)
+ v(xdut.xctrl.xrow_addr_0___dff_pn0_.net5) v(xdut.xctrl.xrow_addr_1___dff_pn0_.net5) v(xdut.xctrl.xrow_addr_2___dff_pn0_.net5)
+ v(xdut.xctrl.xrow_addr_3___dff_pn0_.net5) v(xdut.xctrl.xwe__dff_pn0_.net5) v(xdut.xctrl.xwrite_data_0___dff_pn0_.net5)
+ v(xdut.xctrl.xwrite_data_1___dff_pn0_.net5) v(xdut.xctrl.xwrite_data_2___dff_pn0_.net5) v(xdut.xctrl.xwrite_data_3___dff_pn0_.net5)
run
set wr_singlescale
set wr_vecnames
let pchb = v(xdut.xcore.PCHB)
let wen = v(xdut.xcore.WEN)
let sel0 = v(xdut.xcore.SEL0)
let sel1 = v(xdut.xcore.SEL1)
let sel2 = v(xdut.xcore.SEL2)
let sel3 = v(xdut.xcore.SEL3)
let wl0 = v(xdut.xcore.WL0)
let wl1 = v(xdut.xcore.WL1)
let wl2 = v(xdut.xcore.WL2)
let wl3 = v(xdut.xcore.WL3)
let wl4 = v(xdut.xcore.WL4)
let wl5 = v(xdut.xcore.WL5)
let wl6 = v(xdut.xcore.WL6)
let wl7 = v(xdut.xcore.WL7)
let wl8 = v(xdut.xcore.WL8)
let wl9 = v(xdut.xcore.WL9)
let wl10 = v(xdut.xcore.WL10)
let wl11 = v(xdut.xcore.WL11)
let wl12 = v(xdut.xcore.WL12)
let wl13 = v(xdut.xcore.WL13)
let wl14 = v(xdut.xcore.WL14)
let wl15 = v(xdut.xcore.WL15)
let flop0 = v(xdut.xctrl.xacknowledge__dff_pn0_.net5)
let flop1 = v(xdut.xctrl.xactive__dff_p_.net5)
let flop2 = v(xdut.xctrl.xcol_addr_0___dff_pn0_.net5)
let flop3 = v(xdut.xctrl.xcol_addr_1___dff_pn0_.net5)
let flop4 = v(xdut.xctrl.xmode_r__dff_pn0_.net5)
let flop5 = v(xdut.xctrl.xrequest__dffe_pn0n_.net5)
let flop6 = v(xdut.xctrl.xrow_addr_0___dff_pn0_.net5)
let flop7 = v(xdut.xctrl.xrow_addr_1___dff_pn0_.net5)
let flop8 = v(xdut.xctrl.xrow_addr_2___dff_pn0_.net5)
let flop9 = v(xdut.xctrl.xrow_addr_3___dff_pn0_.net5)
let flop10 = v(xdut.xctrl.xwe__dff_pn0_.net5)
let flop11 = v(xdut.xctrl.xwrite_data_0___dff_pn0_.net5)
let flop12 = v(xdut.xctrl.xwrite_data_1___dff_pn0_.net5)
let flop13 = v(xdut.xctrl.xwrite_data_2___dff_pn0_.net5)
let flop14 = v(xdut.xctrl.xwrite_data_3___dff_pn0_.net5)
wrdata powerup_ones.txt v(VDD) v(CE) v(OEB) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) pchb wen
+ sel0 sel1 sel2 sel3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ flop0 flop1 flop2 flop3 flop4 flop5 flop6 flop7
+ flop8 flop9 flop10 flop11 flop12 flop13 flop14
.endc
