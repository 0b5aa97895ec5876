* ==============================================================================
*  sa_offset.sp   sense amplifier input offset by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
*  Parameters
* ------------------------------------------------------------------------------

* vin is DL less DLB, set by the search below
.param vin = 0
.param vcm = {vdd - 0.06}

vvdd  VDD  0  {vdd}

* ------------------------------------------------------------------------------
*  Data lines
* ------------------------------------------------------------------------------

* Each data line is fed like a selected bitline, through about 2 kOhm of
* unsilicided poly into the bitline and data-line load.
vdl   dl_src   0  {vcm + vin/2}
vdlb  dlb_src  0  {vcm - vin/2}
xrdl   dl_src   dl   0  rppd  w=0.5e-6 l=4e-6
xrdlb  dlb_src  dlb  0  rppd  w=0.5e-6 l=4e-6
xcdl   dl   0  cparasitic  C=30f
xcdlb  dlb  0  cparasitic  C=30f

* ------------------------------------------------------------------------------
*  Sense amplifier and output latch
* ------------------------------------------------------------------------------

vsae  sae_in  0  pwl(0 0 1n 0 1.05n {vdd})
xbsae  sae  sae_in  VDD  0  sg13g2_buf_1

xsa  dl  dlb  sae  out  outb  VDD  0  sense_amp
xol  out  outb  0  VDD  0  q  VDD  0  out_latch

.save v(out) v(outb)

* ------------------------------------------------------------------------------
*  Search
* ------------------------------------------------------------------------------

* Thirteen halvings of a 300 mV window leave a step of 0.04 mV.
.control
set low = -0.15
set high = 0.15
repeat 13
  let middle = ($low + $high)/2
  alterparam vin = $&middle
  reset
  tran 2p 2n
  let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
  if decision > 0
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end
let offset_mv = 1e3*($low + $high)/2
echo "offset_mv = $&offset_mv"
.endc

.end
