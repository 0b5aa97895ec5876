* ==============================================================================
*  qcrit.sp   critical charge of the bit cell
* ==============================================================================

* The cell benches are short, so they keep tighter tolerances than the
* whole-macro benches
.option reltol=1e-4 chgtol=1e-14

* ------------------------------------------------------------------------------
*  Parameters
* ------------------------------------------------------------------------------

.param tau_rise = 5p
.param tau_fall = 50p
.param t_strike = 200p
.param qstrike  = 10
.param strike   = 1
.param hold     = 1

* Peak of i(t) = ipeak (exp(-t/tau_fall) - exp(-t/tau_rise)), whose area is qstrike fC
.param ipeak = {qstrike * 1e-15 / (tau_fall - tau_rise)}

* ------------------------------------------------------------------------------
*  Bit cell on precharged bitlines, wordline off
* ------------------------------------------------------------------------------

Vdd      VDD   0     {vdd}
Rwl      WL    0     2k
Rpre_bl  VDD   BL    2k
Rpre_blb VDD   BLB   2k
Xwire_bl  BL   0     cparasitic C=12f
Xwire_blb BLB  0     cparasitic C=12f

Xdut BL BLB WL VDD 0 bitcell

* ------------------------------------------------------------------------------
*  Strikes
* ------------------------------------------------------------------------------

* One source is live at a time. A strike on a node holding 1 draws charge out of it.
Istrike_q1  xdut.Q  0       EXP(0 {ipeak * (strike == 1)} {t_strike} {tau_rise} {t_strike} {tau_fall})
Istrike_q0  0       xdut.Q  EXP(0 {ipeak * (strike == 2)} {t_strike} {tau_rise} {t_strike} {tau_fall})
Istrike_qb1 xdut.QB 0       EXP(0 {ipeak * (strike == 3)} {t_strike} {tau_rise} {t_strike} {tau_fall})
Istrike_qb0 0       xdut.QB EXP(0 {ipeak * (strike == 4)} {t_strike} {tau_rise} {t_strike} {tau_fall})

.ic v(xdut.Q)={vdd * hold} v(xdut.QB)={vdd * (1 - hold)}

* ------------------------------------------------------------------------------
*  Bisection on the charge, for each node and polarity
* ------------------------------------------------------------------------------

.control
save v(xdut.Q) v(xdut.QB)
let steps    = 12
let q_top    = 120
let qcrit    = vector(4)
let vmin     = vector(4)
let held     = vector(4)
let bracket  = 1
compose held values 1 0 0 1

let case = 0
while case lt 4
  let strike_now = case + 1
  let hold_now   = held[case]
  alterparam strike = $&strike_now
  alterparam hold   = $&hold_now
  let q_low  = 0
  let q_high = q_top

  * The top of the range must flip the cell, or the search has no bracket.
  let step = -1
  while step lt steps
    if step lt 0
      let q_try = q_high
    else
      let q_try = (q_low + q_high) / 2
    end
    alterparam qstrike = $&q_try
    reset
    tran 1p 2n
    let n_last = length(time) - 1
    let spread = v(xdut.Q)[n_last] - v(xdut.QB)[n_last]
    if hold_now gt 0.5
      let flipped = spread lt 0
    else
      let flipped = spread gt 0
    end
    if case lt 2
      let unstruck = v(xdut.QB)
    else
      let unstruck = v(xdut.Q)
    end
    if step lt 0
      if flipped lt 0.5
        let bracket = 0
      end
    else
      if flipped gt 0.5
        let q_high = q_try
      else
        let q_low = q_try
        let vmin[case] = vecmin(unstruck)
      end
    end
    let step = step + 1
  end
  let qcrit[case] = q_high
  destroy all
  let case = case + 1
end

if bracket gt 0.5
  let qcrit_fc = vecmin(qcrit)
  let qcrit_q1_fc  = qcrit[0]
  let qcrit_q0_fc  = qcrit[1]
  let qcrit_qb1_fc = qcrit[2]
  let qcrit_qb0_fc = qcrit[3]
  let vmin_q1_v  = vmin[0]
  let vmin_q0_v  = vmin[1]
  let vmin_qb1_v = vmin[2]
  let vmin_qb0_v = vmin[3]
  print qcrit_q1_fc qcrit_q0_fc qcrit_qb1_fc qcrit_qb0_fc
  print vmin_q1_v vmin_q0_v vmin_qb1_v vmin_qb0_v
  print qcrit_fc
else
  echo "qcrit: the largest strike left a cell unflipped, so no charge is bracketed"
end
.endc
