* ==============================================================================
*  write.sp   opposite write of one word against its wordline
* ==============================================================================

.param vdd=1.08 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
* The routed control's flops stopped a 10 ns ramp, so these benches ramp as
* slowly as the invariants bench, from cells set by .ic
.param tramp=200n tstart=210n tedge=100p

.include ../spice/veecap_gates.spice
.include ../build/gates/veecap_ctrl.spice
.include harness.spice
.include ../build/stimulus/write.sp

* The control has no reset and no mismatch here, so at sf_cold all its flops
* sat at half the supply through the ramp and resolved at once near 0.7 V,
* which stopped the write run. Each flop is held at zero until tramp, the
* state that the d_cosim control starts from.
.include ../build/stimulus/control_zero.sp

.tran 100p {tstart+ncycles*tcyc} 0 1n

* Cell nodes by the flat names of the extracted array
.control
save v(VDD) v(TCYC) v(TSTART) v(xdut.xcore.WL15) v(xdut.xcore.WEN) v(xdut.xcore.PCHB)
+ v(CE) v(xdut.DONE)
+ v(xdut.xcore.xarray.xcell_15_3_Q) v(xdut.xcore.xarray.xcell_15_3_QB)
+ v(xdut.xcore.xarray.xcell_15_7_Q) v(xdut.xcore.xarray.xcell_15_7_QB)
+ v(xdut.xcore.xarray.xcell_15_11_Q) v(xdut.xcore.xarray.xcell_15_11_QB)
+ v(xdut.xcore.xarray.xcell_15_15_Q) v(xdut.xcore.xarray.xcell_15_15_QB)
run
set wr_singlescale
set wr_vecnames
let wl15 = v(xdut.xcore.WL15)
let wen = v(xdut.xcore.WEN)
let pchb = v(xdut.xcore.PCHB)
let done = v(xdut.DONE)
let q3 = v(xdut.xcore.xarray.xcell_15_3_Q)
let qb3 = v(xdut.xcore.xarray.xcell_15_3_QB)
let q7 = v(xdut.xcore.xarray.xcell_15_7_Q)
let qb7 = v(xdut.xcore.xarray.xcell_15_7_QB)
let q11 = v(xdut.xcore.xarray.xcell_15_11_Q)
let qb11 = v(xdut.xcore.xarray.xcell_15_11_QB)
let q15 = v(xdut.xcore.xarray.xcell_15_15_Q)
let qb15 = v(xdut.xcore.xarray.xcell_15_15_QB)
wrdata write.txt v(VDD) v(CE) v(TCYC) v(TSTART) done wl15 wen pchb q3 qb3 q7 qb7 q11 qb11 q15 qb15
.endc
