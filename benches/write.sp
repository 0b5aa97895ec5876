* ==============================================================================
*  write.sp   opposite write of one word against its wordline
* ==============================================================================

.param vdd=1.08 mode=0
.param tcyc={mode > 0.5 ? 16n : 10n}
.param tramp=200n tstart=210n tedge=100p

.include ../spice/veecap.spice
.include harness.spice
.include ../build/stimulus/write.sp

.tran 100p {tstart+ncycles*tcyc} 0 1n

.control
save v(VDD) v(TCYC) v(TSTART) v(xdut.xcore.WL15) v(xdut.xcore.WEN) v(xdut.xcore.PCHB)
+ v(CE) v(xdut.DONE)
+ v(xdut.xcore.xarray.xcell_15_3.Q) v(xdut.xcore.xarray.xcell_15_3.QB)
+ v(xdut.xcore.xarray.xcell_15_7.Q) v(xdut.xcore.xarray.xcell_15_7.QB)
+ v(xdut.xcore.xarray.xcell_15_11.Q) v(xdut.xcore.xarray.xcell_15_11.QB)
+ v(xdut.xcore.xarray.xcell_15_15.Q) v(xdut.xcore.xarray.xcell_15_15.QB)
run
set wr_singlescale
set wr_vecnames
let wl15 = v(xdut.xcore.WL15)
let wen = v(xdut.xcore.WEN)
let pchb = v(xdut.xcore.PCHB)
let done = v(xdut.DONE)
let q3 = v(xdut.xcore.xarray.xcell_15_3.Q)
let qb3 = v(xdut.xcore.xarray.xcell_15_3.QB)
let q7 = v(xdut.xcore.xarray.xcell_15_7.Q)
let qb7 = v(xdut.xcore.xarray.xcell_15_7.QB)
let q11 = v(xdut.xcore.xarray.xcell_15_11.Q)
let qb11 = v(xdut.xcore.xarray.xcell_15_11.QB)
let q15 = v(xdut.xcore.xarray.xcell_15_15.Q)
let qb15 = v(xdut.xcore.xarray.xcell_15_15.QB)
wrdata write.txt v(VDD) v(CE) v(TCYC) v(TSTART) done wl15 wen pchb q3 qb3 q7 qb7 q11 qb11 q15 qb15
.endc
