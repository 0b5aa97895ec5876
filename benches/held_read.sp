* ==============================================================================
*  held_read.sp   read of another row whose CE edge follows a write closely
* ==============================================================================

.param vdd=1.2 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
* The routed control's flops stopped a 10 ns ramp, so these benches ramp as
* slowly as the invariants bench, from cells set by .ic
.param tramp=200n tstart=210n tedge=100p

* CE edge of the read after the write's. One cycle by default, which finds
* DONE's rise and fall in the write.
.param tread=10n

.include ../spice/veecap_gates.spice
.include ../build/gates/veecap_ctrl.spice
.include harness.spice
.include ../build/stimulus/held_read.sp
.include ../build/stimulus/control_zero.sp

vconst_tread TREAD 0 {tread}

.tran 100p {tstop} 0 1n

* Written word 0x00 and read word 0x04 by the flat names of the extracted array
.control
save v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) v(TREAD)
+ v(xdut.START) v(xdut.DONE) v(xdut.xcore.WL0) v(xdut.xcore.WL1)
+ v(xdut.xcore.BL0) v(xdut.xcore.BLB0) v(xdut.xcore.BL4) v(xdut.xcore.BLB4)
+ v(xdut.xcore.BL8) v(xdut.xcore.BLB8) v(xdut.xcore.BL12) v(xdut.xcore.BLB12)
+ v(xdut.xcore.xarray.xcell_0_0_Q) v(xdut.xcore.xarray.xcell_0_4_Q)
+ v(xdut.xcore.xarray.xcell_0_8_Q) v(xdut.xcore.xarray.xcell_0_12_Q)
+ v(xdut.xcore.xarray.xcell_1_0_Q) v(xdut.xcore.xarray.xcell_1_4_Q)
+ v(xdut.xcore.xarray.xcell_1_8_Q) v(xdut.xcore.xarray.xcell_1_12_Q)
run
set wr_singlescale
set wr_vecnames
let start = v(xdut.START)
let done = v(xdut.DONE)
let wl0 = v(xdut.xcore.WL0)
let wl1 = v(xdut.xcore.WL1)
let bl0 = v(xdut.xcore.BL0)
let blb0 = v(xdut.xcore.BLB0)
let bl4 = v(xdut.xcore.BL4)
let blb4 = v(xdut.xcore.BLB4)
let bl8 = v(xdut.xcore.BL8)
let blb8 = v(xdut.xcore.BLB8)
let bl12 = v(xdut.xcore.BL12)
let blb12 = v(xdut.xcore.BLB12)
let q_0_0 = v(xdut.xcore.xarray.xcell_0_0_Q)
let q_0_4 = v(xdut.xcore.xarray.xcell_0_4_Q)
let q_0_8 = v(xdut.xcore.xarray.xcell_0_8_Q)
let q_0_12 = v(xdut.xcore.xarray.xcell_0_12_Q)
let q_1_0 = v(xdut.xcore.xarray.xcell_1_0_Q)
let q_1_4 = v(xdut.xcore.xarray.xcell_1_4_Q)
let q_1_8 = v(xdut.xcore.xarray.xcell_1_8_Q)
let q_1_12 = v(xdut.xcore.xarray.xcell_1_12_Q)
wrdata held_read.txt v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) v(TREAD) start done wl0 wl1
+ bl0 blb0 bl4 blb4 bl8 blb8 bl12 blb12 q_0_0 q_0_4 q_0_8 q_0_12 q_1_0 q_1_4 q_1_8 q_1_12
.endc
