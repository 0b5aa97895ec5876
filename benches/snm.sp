* ==============================================================================
*  snm.sp   read static noise margin of the bit cell
* ==============================================================================

* The cell benches are short, so they keep tighter tolerances than the
* whole-macro benches
.option reltol=1e-4 chgtol=1e-14

* Draws a mismatch sample, so both curves below belong to one cell
.param mc_mm_switch=1

* ------------------------------------------------------------------------------
*  Bit cell in a read, bitlines held by the precharge
* ------------------------------------------------------------------------------

Vdd      VDD  0    {vdd}
Rwl      VDD  WL   1k
Rpre_bl  VDD  BL   1k
Rpre_blb VDD  BLB  1k

Xdut BL BLB WL VDD 0 bitcell

* ------------------------------------------------------------------------------
*  Loop breakers
* ------------------------------------------------------------------------------

* Each source forces one storage node through its series resistor. The open
* one is 1 Tohm, and the two swap between the sweeps by alter.
Rforce_q  xdut.Q   force_q   1e12
Vforce_q  force_q  0         0
Rforce_qb xdut.QB  force_qb  1m
Vforce_qb force_qb 0         0

* ------------------------------------------------------------------------------
*  Half-cell transfer curves
* ------------------------------------------------------------------------------

.control
save v(xdut.Q) v(xdut.QB)
let vdd_now = @Vdd[dc]
let step    = vdd_now / 540

dc Vforce_qb 0 $&vdd_now $&step
wrdata snm_q.txt v(xdut.Q)

alter Rforce_qb 1e12
alter Rforce_q  1m
dc Vforce_q 0 $&vdd_now $&step
wrdata snm_qb.txt v(xdut.QB)
.endc
