* ==============================================================================
*  column.sp   bit slice write, read and half-select bench
* ==============================================================================

.include $ROOT/spice/column.spice

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------

* Cycles start at 1, 6, 11, 16 and 21 ns: write 1, read 1, write 0 and read 0
* on column 0, then a read of column 1 in the same row.
.param tedge  = 50p
.param tsense = 0.2n
.param twrite = 1.5n
.param tload  = 0.25n

.param c0 = 1n
.param c1 = 6n
.param c2 = 11n
.param c3 = 16n
.param c4 = 21n

* ------------------------------------------------------------------------------
*  Supply
* ------------------------------------------------------------------------------

vvdd  VDD  0  {vdd}

* ------------------------------------------------------------------------------
*  Control sources and buffers
* ------------------------------------------------------------------------------

* precharge off from 0.5 ns to 3 ns of every cycle
vpchb  pchb_in  0  pwl(0 0
+ {c0+0.5n} 0 {c0+0.5n+tedge} {vdd} {c0+3n} {vdd} {c0+3n+tedge} 0
+ {c1+0.5n} 0 {c1+0.5n+tedge} {vdd} {c1+3n} {vdd} {c1+3n+tedge} 0
+ {c2+0.5n} 0 {c2+0.5n+tedge} {vdd} {c2+3n} {vdd} {c2+3n+tedge} 0
+ {c3+0.5n} 0 {c3+0.5n+tedge} {vdd} {c3+3n} {vdd} {c3+3n+tedge} 0
+ {c4+0.5n} 0 {c4+0.5n+tedge} {vdd} {c4+3n} {vdd} {c4+3n+tedge} 0)

* wordline 0 for twrite in writes, up to sense enable in reads
vwl  wl_in  0  pwl(0 0
+ {c0+0.7n} 0 {c0+0.7n+tedge} {vdd} {c0+0.7n+twrite} {vdd} {c0+0.7n+twrite+tedge} 0
+ {c1+0.7n} 0 {c1+0.7n+tedge} {vdd} {c1+0.7n+tsense} {vdd} {c1+0.7n+tsense+tedge} 0
+ {c2+0.7n} 0 {c2+0.7n+tedge} {vdd} {c2+0.7n+twrite} {vdd} {c2+0.7n+twrite+tedge} 0
+ {c3+0.7n} 0 {c3+0.7n+tedge} {vdd} {c3+0.7n+tsense} {vdd} {c3+0.7n+tsense+tedge} 0
+ {c4+0.7n} 0 {c4+0.7n+tedge} {vdd} {c4+0.7n+tsense} {vdd} {c4+0.7n+tsense+tedge} 0)

vwen  wen_in  0  pwl(0 0
+ {c0+0.6n} 0 {c0+0.6n+tedge} {vdd} {c0+2.6n} {vdd} {c0+2.6n+tedge} 0
+ {c2+0.6n} 0 {c2+0.6n+tedge} {vdd} {c2+2.6n} {vdd} {c2+2.6n+tedge} 0)

vwd  wd_in  0  pwl(0 {vdd} {c2} {vdd} {c2+tedge} 0)

vsae  sae_in  0  pwl(0 0
+ {c1+0.7n+tsense} 0 {c1+0.7n+tsense+tedge} {vdd} {c1+2.6n} {vdd} {c1+2.6n+tedge} 0
+ {c3+0.7n+tsense} 0 {c3+0.7n+tsense+tedge} {vdd} {c3+2.6n} {vdd} {c3+2.6n+tedge} 0
+ {c4+0.7n+tsense} 0 {c4+0.7n+tsense+tedge} {vdd} {c4+2.6n} {vdd} {c4+2.6n+tedge} 0)

vload  load_in  0  pwl(0 0
+ {c1+0.7n+tsense+tload} 0 {c1+0.7n+tsense+tload+tedge} {vdd} {c1+2.4n} {vdd} {c1+2.4n+tedge} 0
+ {c3+0.7n+tsense+tload} 0 {c3+0.7n+tsense+tload+tedge} {vdd} {c3+2.4n} {vdd} {c3+2.4n+tedge} 0
+ {c4+0.7n+tsense+tload} 0 {c4+0.7n+tsense+tload+tedge} {vdd} {c4+2.4n} {vdd} {c4+2.4n+tedge} 0)

* column 0 until the last cycle, then column 1
vsel0   sel0_in   0  pwl(0 {vdd} {c4} {vdd} {c4+tedge} 0)
vsel1   sel1_in   0  pwl(0 0 {c4} 0 {c4+tedge} {vdd})
vsel2   sel2_in   0  0
vsel3   sel3_in   0  0
vselb0  selb0_in  0  pwl(0 0 {c4} 0 {c4+tedge} {vdd})
vselb1  selb1_in  0  pwl(0 {vdd} {c4} {vdd} {c4+tedge} 0)
vselb2  selb2_in  0  {vdd}
vselb3  selb3_in  0  {vdd}

voe   oe_in   0  {vdd}
voeb  oeb_in  0  0

xbpchb  pchb   pchb_in   VDD  0  sg13g2_buf_1
xbwl    wl0    wl_in     VDD  0  sg13g2_buf_1
xbwen   wen    wen_in    VDD  0  sg13g2_buf_1
xbwd    wd     wd_in     VDD  0  sg13g2_buf_1
xbsae   sae    sae_in    VDD  0  sg13g2_buf_1
xbload  load   load_in   VDD  0  sg13g2_buf_1
xbsel0  sel0   sel0_in   VDD  0  sg13g2_buf_1
xbsel1  sel1   sel1_in   VDD  0  sg13g2_buf_1
xbsel2  sel2   sel2_in   VDD  0  sg13g2_buf_1
xbsel3  sel3   sel3_in   VDD  0  sg13g2_buf_1
xbselb0 selb0  selb0_in  VDD  0  sg13g2_buf_1
xbselb1 selb1  selb1_in  VDD  0  sg13g2_buf_1
xbselb2 selb2  selb2_in  VDD  0  sg13g2_buf_1
xbselb3 selb3  selb3_in  VDD  0  sg13g2_buf_1
xboe    oe     oe_in     VDD  0  sg13g2_buf_1
xboeb   oeb    oeb_in    VDD  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
*  Array columns
* ------------------------------------------------------------------------------

* Three cells a bitline are real, and the other thirteen cells and the wire
* are lumped into 16 fF, so each bitline carries about 20 fF.
xc00  bl0  blb0  wl0  VDD  0  bitcell
xc01  bl0  blb0  0    VDD  0  bitcell
xc02  bl0  blb0  0    VDD  0  bitcell
xc10  bl1  blb1  wl0  VDD  0  bitcell
xc11  bl1  blb1  0    VDD  0  bitcell
xc12  bl1  blb1  0    VDD  0  bitcell
xc20  bl2  blb2  wl0  VDD  0  bitcell
xc21  bl2  blb2  0    VDD  0  bitcell
xc22  bl2  blb2  0    VDD  0  bitcell
xc30  bl3  blb3  wl0  VDD  0  bitcell
xc31  bl3  blb3  0    VDD  0  bitcell
xc32  bl3  blb3  0    VDD  0  bitcell

xwbl0   bl0   0  cparasitic  C=16f
xwblb0  blb0  0  cparasitic  C=16f
xwbl1   bl1   0  cparasitic  C=16f
xwblb1  blb1  0  cparasitic  C=16f
xwbl2   bl2   0  cparasitic  C=16f
xwblb2  blb2  0  cparasitic  C=16f
xwbl3   bl3   0  cparasitic  C=16f
xwblb3  blb3  0  cparasitic  C=16f

* wordline wire over the row
xwwl0   wl0   0  cparasitic  C=8f

* stored values before the sequence, neighbours opposite to each other
.ic v(xc00.q)=0     v(xc00.qb)={vdd}
.ic v(xc01.q)={vdd} v(xc01.qb)=0
.ic v(xc02.q)=0     v(xc02.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0     v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc20.q)=0     v(xc20.qb)={vdd}
.ic v(xc21.q)={vdd} v(xc21.qb)=0
.ic v(xc22.q)=0     v(xc22.qb)={vdd}
.ic v(xc30.q)={vdd} v(xc30.qb)=0
.ic v(xc31.q)=0     v(xc31.qb)={vdd}
.ic v(xc32.q)={vdd} v(xc32.qb)=0

* ------------------------------------------------------------------------------
*  Bit slice and its load
* ------------------------------------------------------------------------------

xcol  bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pchb
+     sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 sae wd wen load oe oeb q VDD 0
+     column

xqload  qnext  q  VDD  0  sg13g2_buf_1
xwq     q      0  cparasitic  C=20f

* ------------------------------------------------------------------------------
*  Simulation
* ------------------------------------------------------------------------------

.save v(pchb) v(bl0) v(blb0) v(bl1) v(blb1) v(wl0) v(sae) v(load) v(q)
+ v(xcol.out) v(xcol.outb)
+ v(xc00.q) v(xc00.qb) v(xc01.q) v(xc01.qb) v(xc02.q) v(xc02.qb)
+ v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb)
+ v(xc20.q) v(xc20.qb) v(xc21.q) v(xc21.qb) v(xc22.q) v(xc22.qb)
+ v(xc30.q) v(xc30.qb) v(xc31.q) v(xc31.qb) v(xc32.q) v(xc32.qb)

.tran 5p 26n

.control
run

let vsup = @vvdd[dc]
let half = vsup/2
let high = 0.9*vsup
let low  = 0.1*vsup

* ------------------------------------------------------------------------------
*  Write flip, wordline 50% up to both nodes within 10% of their rails
* ------------------------------------------------------------------------------

meas tran twl1  when v(wl0)=$&half rise=1
meas tran tq1   when v(xc00.q)=$&high rise=1
meas tran tqb1  when v(xc00.qb)=$&low fall=1
meas tran twl3  when v(wl0)=$&half rise=3
meas tran tq3   when v(xc00.q)=$&low fall=1
meas tran tqb3  when v(xc00.qb)=$&high rise=1

let flip1_ps = 1e12*((tq1 + tqb1 + abs(tq1 - tqb1))/2 - twl1)
let flip0_ps = 1e12*((tq3 + tqb3 + abs(tq3 - tqb3))/2 - twl3)
let flip_ps  = (flip1_ps + flip0_ps + abs(flip1_ps - flip0_ps))/2

* ------------------------------------------------------------------------------
*  Precharge after the write of a 1, which left BLB0 at ground
* ------------------------------------------------------------------------------

let ninety = 0.9*vsup
meas tran tpre   when v(pchb)=$&half fall=1
meas tran tback  when v(blb0)=$&ninety rise=1
let pair0 = v(bl0) - v(blb0)
meas tran residual  find pair0 at=6.45n
let precharge_ps = 1e12*(tback - tpre)
let residual_mv  = 1e3*abs(residual)

* ------------------------------------------------------------------------------
*  Reads: split at sense enable, resolution, output
* ------------------------------------------------------------------------------

meas tran tsae1  when v(sae)=$&half rise=1
meas tran tsae2  when v(sae)=$&half rise=2
meas tran tsae3  when v(sae)=$&half rise=3
meas tran bitline1   find v(bl0)  at=$&tsae1
meas tran bitlineb1  find v(blb0) at=$&tsae1
meas tran bitline2   find v(bl0)  at=$&tsae2
meas tran bitlineb2  find v(blb0) at=$&tsae2
meas tran bitline3   find v(bl1)  at=$&tsae3
meas tran bitlineb3  find v(blb1) at=$&tsae3

let split1_mv = 1e3*(bitline1 - bitlineb1)
let split0_mv = 1e3*(bitlineb2 - bitline2)
let split_neighbour_mv = 1e3*(bitline3 - bitlineb3)
let split_pair = (split1_mv + split0_mv - abs(split1_mv - split0_mv))/2
let split_mv = (split_pair + split_neighbour_mv - abs(split_pair - split_neighbour_mv))/2

* the output on the losing side falls, OUTB for a 1 and OUT for a 0
meas tran tres1  when v(xcol.outb)=$&half fall=1
meas tran tres2  when v(xcol.out)=$&half fall=1
let sense1_ps = 1e12*(tres1 - tsae1)
let sense0_ps = 1e12*(tres2 - tsae2)
let sense_ps  = (sense1_ps + sense0_ps + abs(sense1_ps - sense0_ps))/2

let after3 = 16n
let after4 = 21n
meas tran tload2  when v(load)=$&half rise=2
meas tran tload3  when v(load)=$&half rise=3
meas tran tqfall  when v(q)=$&half fall=1 td=$&after3
meas tran tqrise  when v(q)=$&half rise=1 td=$&after4
let q_fall_ps  = 1e12*(tqfall - tload2)
let q_rise_ps  = 1e12*(tqrise - tload3)
let q_delay_ps = (q_fall_ps + q_rise_ps + abs(q_fall_ps - q_rise_ps))/2

* ------------------------------------------------------------------------------
*  Errors: wrong reads and disturbed cells
* ------------------------------------------------------------------------------

meas tran qread1  find v(q) at=10.8n
meas tran qread2  find v(q) at=20.8n
meas tran qread3  find v(q) at=25.8n
let read_errors = (qread1 lt high) + (qread2 gt low) + (qread3 lt high)

* A cell is kept when its nodes stand 80% of the supply apart in the right sense.
let keep = 0.8*vsup
let hold_00 = v(xc00.qb) - v(xc00.q)
meas tran kept_00  find hold_00 at=25.9n
let hold_02 = v(xc02.qb) - v(xc02.q)
meas tran kept_02  find hold_02 at=25.9n
let hold_11 = v(xc11.qb) - v(xc11.q)
meas tran kept_11  find hold_11 at=25.9n
let hold_20 = v(xc20.qb) - v(xc20.q)
meas tran kept_20  find hold_20 at=25.9n
let hold_22 = v(xc22.qb) - v(xc22.q)
meas tran kept_22  find hold_22 at=25.9n
let hold_31 = v(xc31.qb) - v(xc31.q)
meas tran kept_31  find hold_31 at=25.9n
let hold_01 = v(xc01.q) - v(xc01.qb)
meas tran kept_01  find hold_01 at=25.9n
let hold_10 = v(xc10.q) - v(xc10.qb)
meas tran kept_10  find hold_10 at=25.9n
let hold_12 = v(xc12.q) - v(xc12.qb)
meas tran kept_12  find hold_12 at=25.9n
let hold_21 = v(xc21.q) - v(xc21.qb)
meas tran kept_21  find hold_21 at=25.9n
let hold_30 = v(xc30.q) - v(xc30.qb)
meas tran kept_30  find hold_30 at=25.9n
let hold_32 = v(xc32.q) - v(xc32.qb)
meas tran kept_32  find hold_32 at=25.9n

let disturbed_0 = (kept_00 lt keep) + (kept_01 lt keep) + (kept_02 lt keep)
let disturbed_1 = (kept_10 lt keep) + (kept_11 lt keep) + (kept_12 lt keep)
let disturbed_2 = (kept_20 lt keep) + (kept_21 lt keep) + (kept_22 lt keep)
let disturbed_3 = (kept_30 lt keep) + (kept_31 lt keep) + (kept_32 lt keep)
let disturbed = disturbed_0 + disturbed_1 + disturbed_2 + disturbed_3

let errors = read_errors + disturbed

echo "errors = $&errors"
echo "read_errors = $&read_errors"
echo "disturbed = $&disturbed"
echo "split_mv = $&split_mv"
echo "split1_mv = $&split1_mv"
echo "split0_mv = $&split0_mv"
echo "split_neighbour_mv = $&split_neighbour_mv"
echo "sense_ps = $&sense_ps"
echo "flip_ps = $&flip_ps"
echo "flip1_ps = $&flip1_ps"
echo "flip0_ps = $&flip0_ps"
echo "q_delay_ps = $&q_delay_ps"
echo "precharge_ps = $&precharge_ps"
echo "residual_mv = $&residual_mv"
.endc

.end
