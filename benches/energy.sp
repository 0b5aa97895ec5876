* ==============================================================================
*  energy.sp   supply energy of a read and a deselected cycle
* ==============================================================================

.param vdd=1.2 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
* The routed control's flops stopped a 10 ns ramp, so these benches ramp as
* slowly as the invariants bench, from cells set by .ic
.param tramp=200n tstart=210n tedge=100p

.include ../spice/veecap_gates.spice
.include ../build/gates/veecap_ctrl.spice
.include harness.spice
.include ../build/stimulus/energy.sp

* The control has no reset and no mismatch here, so at sf_cold all its flops
* sat at half the supply through the ramp and resolved at once near 0.7 V,
* which stopped the write run. Each flop is held at zero until tramp, the
* state that the d_cosim control starts from.
.include ../build/stimulus/control_zero.sp

.tran 100p {tstart+ncycles*tcyc} 0 1n

.control
save v(VDD) i(vdd) v(TCYC) v(TSTART) v(xdut.xcore.WL5)
+ v(xdut.xcore.BL1) v(xdut.xcore.BLB1) v(xdut.xcore.BL5) v(xdut.xcore.BLB5)
+ v(xdut.xcore.BL9) v(xdut.xcore.BLB9) v(xdut.xcore.BL13) v(xdut.xcore.BLB13)
run
set wr_singlescale
set wr_vecnames
let ivdd = i(vdd)
let wl5 = v(xdut.xcore.WL5)
let bl1 = v(xdut.xcore.BL1)
let blb1 = v(xdut.xcore.BLB1)
let bl5 = v(xdut.xcore.BL5)
let blb5 = v(xdut.xcore.BLB5)
let bl9 = v(xdut.xcore.BL9)
let blb9 = v(xdut.xcore.BLB9)
let bl13 = v(xdut.xcore.BL13)
let blb13 = v(xdut.xcore.BLB13)
wrdata energy.txt v(VDD) ivdd v(TCYC) v(TSTART) wl5 bl1 blb1 bl5 blb5 bl9 blb9 bl13 blb13
.endc
