* ==============================================================================
*  checkerboard.sp   checkerboard written and read over all words
* ==============================================================================

.param vdd=1.2 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
* The supply ramps over 200 ns, as in the invariants bench, from cells set by
* .ic. Over a 10 ns ramp the clock-gated control left DONE near the bridge
* threshold at about 0.6 V, and the tt run stopped with too small a timestep.
.param tramp=200n tstart=210n tedge=100p

* A functional bench: it judges stored and read data and the order of
* events, not a time or a voltage, so it runs at reltol 2e-3 and a charge
* tolerance of 3e-14 C, with about half the Newton iterations. Against the
* sign-off's options its edges move by at most a few percent of their
* pulses (runs/functional_tolerance.txt); the access, split and write rows
* keep the sign-off's options.
.option reltol=2e-3 chgtol=3e-14

.include ../spice/veecap.spice
.include harness.spice
.include ../build/stimulus/checkerboard.sp

.tran 100p {tstart+ncycles*tcyc} 0 1n

.control
save v(VDD) v(CE) v(OEB) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART)
+ v(xdut.xcore.PCHB) v(xdut.xcore.WEN)
+ v(xdut.xcore.SEL0) v(xdut.xcore.SEL1) v(xdut.xcore.SEL2) v(xdut.xcore.SEL3)
+ v(xdut.xcore.WL0) v(xdut.xcore.WL1) v(xdut.xcore.WL2) v(xdut.xcore.WL3)
+ v(xdut.xcore.WL4) v(xdut.xcore.WL5) v(xdut.xcore.WL6) v(xdut.xcore.WL7)
+ v(xdut.xcore.WL8) v(xdut.xcore.WL9) v(xdut.xcore.WL10) v(xdut.xcore.WL11)
+ v(xdut.xcore.WL12) v(xdut.xcore.WL13) v(xdut.xcore.WL14) v(xdut.xcore.WL15)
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
wrdata checkerboard.txt v(VDD) v(CE) v(OEB) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) pchb wen
+ sel0 sel1 sel2 sel3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
