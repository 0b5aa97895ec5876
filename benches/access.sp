* ==============================================================================
*  access.sp   read access, bitline split and stage delays
* ==============================================================================

.param vdd=1.2 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
* The routed control's flops stopped a 10 ns ramp, so these benches ramp as
* slowly as the invariants bench, from cells set by .ic
.param tramp=200n tstart=210n tedge=100p

.include ../spice/veecap_gates.spice
.include ../build/gates/veecap_ctrl.spice
.include harness.spice
.include ../build/stimulus/access.sp

* The control has no reset and no mismatch here, so at sf_cold all its flops
* sat at half the supply through the ramp and resolved at once near 0.7 V,
* which stopped the write run. Each flop is held at zero until tramp, the
* state that the d_cosim control starts from.
.include ../build/stimulus/control_zero.sp

.tran 100p {tstart+ncycles*tcyc} 0 1n

.control
save v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) v(xdut.START) v(xdut.DONE)
+ v(xdut.xcore.WL15) v(xdut.xcore.RWL) v(xdut.xcore.SAE)
+ v(xdut.xcore.BL3) v(xdut.xcore.BLB3) v(xdut.xcore.BL7) v(xdut.xcore.BLB7)
+ v(xdut.xcore.BL11) v(xdut.xcore.BLB11) v(xdut.xcore.BL15) v(xdut.xcore.BLB15)
run
set wr_singlescale
set wr_vecnames
let start = v(xdut.START)
let done = v(xdut.DONE)
let wl15 = v(xdut.xcore.WL15)
let rwl = v(xdut.xcore.RWL)
let sae = v(xdut.xcore.SAE)
let bl3 = v(xdut.xcore.BL3)
let blb3 = v(xdut.xcore.BLB3)
let bl7 = v(xdut.xcore.BL7)
let blb7 = v(xdut.xcore.BLB7)
let bl11 = v(xdut.xcore.BL11)
let blb11 = v(xdut.xcore.BLB11)
let bl15 = v(xdut.xcore.BL15)
let blb15 = v(xdut.xcore.BLB15)
wrdata access.txt v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) start done wl15 rwl sae
+ bl3 blb3 bl7 blb7 bl11 blb11 bl15 blb15
.endc
