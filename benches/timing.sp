* ==============================================================================
*  timing.sp   read and write through decoder, timing and array
* ==============================================================================

.include $ROOT/spice/array.spice
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/timing.spice
.include $ROOT/spice/column.spice

* ------------------------------------------------------------------------------
*  Cycle
* ------------------------------------------------------------------------------

* A read of row 5 and a write of row 10, both on column 0 of each slice.
* Inputs change at the falling edge of CE.
.param mode   = 0
.param tcyc   = {10n + 6n*mode}
.param t1     = 3n
.param t2     = {t1 + tcyc}
.param t3     = {t1 + 2*tcyc}
.param tedge  = 50p
.param tstop  = {t3 + 0.5n}

* ------------------------------------------------------------------------------
*  Supply and inputs
* ------------------------------------------------------------------------------

vvdd  VDD  0  {vdd}

vce   ce_in  0  pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+tcyc/2} {vdd} {t1+tcyc/2+tedge} 0
+                 {t2} 0 {t2+tedge} {vdd} {t2+tcyc/2} {vdd} {t2+tcyc/2+tedge} 0
+                 {t3} 0 {t3+tedge} {vdd})
vwe   we_in  0  pwl(0 0 {t1+tcyc/2} 0 {t1+tcyc/2+tedge} {vdd})
vmode mode_in 0 {mode*vdd}

* row 5 (RA 0101), then row 10 (RA 1010)
vra0  ra0_in 0  pwl(0 {vdd} {t1+tcyc/2} {vdd} {t1+tcyc/2+tedge} 0)
vra1  ra1_in 0  pwl(0 0 {t1+tcyc/2} 0 {t1+tcyc/2+tedge} {vdd})
vra2  ra2_in 0  pwl(0 {vdd} {t1+tcyc/2} {vdd} {t1+tcyc/2+tedge} 0)
vra3  ra3_in 0  pwl(0 0 {t1+tcyc/2} 0 {t1+tcyc/2+tedge} {vdd})

xbce   CE     ce_in    VDD 0 sg13g2_buf_1
xbwe   WE     we_in    VDD 0 sg13g2_buf_1
xbmode MODE_R mode_in  VDD 0 sg13g2_buf_1
xbra0  RA0    ra0_in   VDD 0 sg13g2_buf_1
xbra1  RA1    ra1_in   VDD 0 sg13g2_buf_1
xbra2  RA2    ra2_in   VDD 0 sg13g2_buf_1
xbra3  RA3    ra3_in   VDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
*  Start handshake
* ------------------------------------------------------------------------------

* As the control does it: CE sets START, DONE clears it
xstart START start_n CE VDD done_n VDD 0 sg13g2_dfrbp_1
xdone  done_n DONE VDD 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Blocks under test
* ------------------------------------------------------------------------------

xrowdec RA0 RA1 RA2 RA3 WLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD 0 rowdec

xtiming START WE MODE_R RBL RWL PCHB WLE WEN SAE LOAD DONE VDD 0 timing

xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RWL RBL VDD 0 array

* ------------------------------------------------------------------------------
*  Column periphery
* ------------------------------------------------------------------------------

* Column 0 of each slice is selected. The write puts 1 on every data bit.
vca0  ca0_in 0  0
vca1  ca1_in 0  0
vwd   wd_in  0  {vdd}
xbca0  CA0    ca0_in   VDD 0 sg13g2_buf_1
xbca1  CA1    ca1_in   VDD 0 sg13g2_buf_1
xbwd   WD     wd_in    VDD 0 sg13g2_buf_1

xcoldec CA0 CA1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD 0 coldec

xcolumn0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD WEN LOAD VDD 0 Q0 VDD 0 column
xcolumn1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD WEN LOAD VDD 0 Q1 VDD 0 column
xcolumn2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD WEN LOAD VDD 0 Q2 VDD 0 column
xcolumn3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD WEN LOAD VDD 0 Q3 VDD 0 column

xwire_q0 Q0 0 cparasitic C=20f
xwire_q1 Q1 0 cparasitic C=20f
xwire_q2 Q2 0 cparasitic C=20f
xwire_q3 Q3 0 cparasitic C=20f

* Control inputs that START and DONE drive
xload_start start_sink START VDD 0 sg13g2_inv_1
xload_done  done_sink  DONE  VDD 0 sg13g2_inv_1


* ------------------------------------------------------------------------------
*  Initial state
* ------------------------------------------------------------------------------

* The run starts from these values with no operating point, because one
* through 270 undecided latches does not converge. Every other node starts at
* ground, so the first 3 ns also show the timing block settling to idle from
* an arbitrary state. Even columns hold 0 on Q, so BL0 falls in both accesses.
.ic v(START)=0
.ic v(xarray.xcell_0_0.q)=0 v(xarray.xcell_0_0.qb)={vdd}
+ v(xarray.xcell_0_1.q)={vdd} v(xarray.xcell_0_1.qb)=0
+ v(xarray.xcell_0_2.q)=0 v(xarray.xcell_0_2.qb)={vdd}
+ v(xarray.xcell_0_3.q)={vdd} v(xarray.xcell_0_3.qb)=0
+ v(xarray.xcell_0_4.q)=0 v(xarray.xcell_0_4.qb)={vdd}
+ v(xarray.xcell_0_5.q)={vdd} v(xarray.xcell_0_5.qb)=0
+ v(xarray.xcell_0_6.q)=0 v(xarray.xcell_0_6.qb)={vdd}
+ v(xarray.xcell_0_7.q)={vdd} v(xarray.xcell_0_7.qb)=0
+ v(xarray.xcell_0_8.q)=0 v(xarray.xcell_0_8.qb)={vdd}
+ v(xarray.xcell_0_9.q)={vdd} v(xarray.xcell_0_9.qb)=0
+ v(xarray.xcell_0_10.q)=0 v(xarray.xcell_0_10.qb)={vdd}
+ v(xarray.xcell_0_11.q)={vdd} v(xarray.xcell_0_11.qb)=0
+ v(xarray.xcell_0_12.q)=0 v(xarray.xcell_0_12.qb)={vdd}
+ v(xarray.xcell_0_13.q)={vdd} v(xarray.xcell_0_13.qb)=0
+ v(xarray.xcell_0_14.q)=0 v(xarray.xcell_0_14.qb)={vdd}
+ v(xarray.xcell_0_15.q)={vdd} v(xarray.xcell_0_15.qb)=0
.ic v(xarray.xcell_1_0.q)=0 v(xarray.xcell_1_0.qb)={vdd}
+ v(xarray.xcell_1_1.q)={vdd} v(xarray.xcell_1_1.qb)=0
+ v(xarray.xcell_1_2.q)=0 v(xarray.xcell_1_2.qb)={vdd}
+ v(xarray.xcell_1_3.q)={vdd} v(xarray.xcell_1_3.qb)=0
+ v(xarray.xcell_1_4.q)=0 v(xarray.xcell_1_4.qb)={vdd}
+ v(xarray.xcell_1_5.q)={vdd} v(xarray.xcell_1_5.qb)=0
+ v(xarray.xcell_1_6.q)=0 v(xarray.xcell_1_6.qb)={vdd}
+ v(xarray.xcell_1_7.q)={vdd} v(xarray.xcell_1_7.qb)=0
+ v(xarray.xcell_1_8.q)=0 v(xarray.xcell_1_8.qb)={vdd}
+ v(xarray.xcell_1_9.q)={vdd} v(xarray.xcell_1_9.qb)=0
+ v(xarray.xcell_1_10.q)=0 v(xarray.xcell_1_10.qb)={vdd}
+ v(xarray.xcell_1_11.q)={vdd} v(xarray.xcell_1_11.qb)=0
+ v(xarray.xcell_1_12.q)=0 v(xarray.xcell_1_12.qb)={vdd}
+ v(xarray.xcell_1_13.q)={vdd} v(xarray.xcell_1_13.qb)=0
+ v(xarray.xcell_1_14.q)=0 v(xarray.xcell_1_14.qb)={vdd}
+ v(xarray.xcell_1_15.q)={vdd} v(xarray.xcell_1_15.qb)=0
.ic v(xarray.xcell_2_0.q)=0 v(xarray.xcell_2_0.qb)={vdd}
+ v(xarray.xcell_2_1.q)={vdd} v(xarray.xcell_2_1.qb)=0
+ v(xarray.xcell_2_2.q)=0 v(xarray.xcell_2_2.qb)={vdd}
+ v(xarray.xcell_2_3.q)={vdd} v(xarray.xcell_2_3.qb)=0
+ v(xarray.xcell_2_4.q)=0 v(xarray.xcell_2_4.qb)={vdd}
+ v(xarray.xcell_2_5.q)={vdd} v(xarray.xcell_2_5.qb)=0
+ v(xarray.xcell_2_6.q)=0 v(xarray.xcell_2_6.qb)={vdd}
+ v(xarray.xcell_2_7.q)={vdd} v(xarray.xcell_2_7.qb)=0
+ v(xarray.xcell_2_8.q)=0 v(xarray.xcell_2_8.qb)={vdd}
+ v(xarray.xcell_2_9.q)={vdd} v(xarray.xcell_2_9.qb)=0
+ v(xarray.xcell_2_10.q)=0 v(xarray.xcell_2_10.qb)={vdd}
+ v(xarray.xcell_2_11.q)={vdd} v(xarray.xcell_2_11.qb)=0
+ v(xarray.xcell_2_12.q)=0 v(xarray.xcell_2_12.qb)={vdd}
+ v(xarray.xcell_2_13.q)={vdd} v(xarray.xcell_2_13.qb)=0
+ v(xarray.xcell_2_14.q)=0 v(xarray.xcell_2_14.qb)={vdd}
+ v(xarray.xcell_2_15.q)={vdd} v(xarray.xcell_2_15.qb)=0
.ic v(xarray.xcell_3_0.q)=0 v(xarray.xcell_3_0.qb)={vdd}
+ v(xarray.xcell_3_1.q)={vdd} v(xarray.xcell_3_1.qb)=0
+ v(xarray.xcell_3_2.q)=0 v(xarray.xcell_3_2.qb)={vdd}
+ v(xarray.xcell_3_3.q)={vdd} v(xarray.xcell_3_3.qb)=0
+ v(xarray.xcell_3_4.q)=0 v(xarray.xcell_3_4.qb)={vdd}
+ v(xarray.xcell_3_5.q)={vdd} v(xarray.xcell_3_5.qb)=0
+ v(xarray.xcell_3_6.q)=0 v(xarray.xcell_3_6.qb)={vdd}
+ v(xarray.xcell_3_7.q)={vdd} v(xarray.xcell_3_7.qb)=0
+ v(xarray.xcell_3_8.q)=0 v(xarray.xcell_3_8.qb)={vdd}
+ v(xarray.xcell_3_9.q)={vdd} v(xarray.xcell_3_9.qb)=0
+ v(xarray.xcell_3_10.q)=0 v(xarray.xcell_3_10.qb)={vdd}
+ v(xarray.xcell_3_11.q)={vdd} v(xarray.xcell_3_11.qb)=0
+ v(xarray.xcell_3_12.q)=0 v(xarray.xcell_3_12.qb)={vdd}
+ v(xarray.xcell_3_13.q)={vdd} v(xarray.xcell_3_13.qb)=0
+ v(xarray.xcell_3_14.q)=0 v(xarray.xcell_3_14.qb)={vdd}
+ v(xarray.xcell_3_15.q)={vdd} v(xarray.xcell_3_15.qb)=0
.ic v(xarray.xcell_4_0.q)=0 v(xarray.xcell_4_0.qb)={vdd}
+ v(xarray.xcell_4_1.q)={vdd} v(xarray.xcell_4_1.qb)=0
+ v(xarray.xcell_4_2.q)=0 v(xarray.xcell_4_2.qb)={vdd}
+ v(xarray.xcell_4_3.q)={vdd} v(xarray.xcell_4_3.qb)=0
+ v(xarray.xcell_4_4.q)=0 v(xarray.xcell_4_4.qb)={vdd}
+ v(xarray.xcell_4_5.q)={vdd} v(xarray.xcell_4_5.qb)=0
+ v(xarray.xcell_4_6.q)=0 v(xarray.xcell_4_6.qb)={vdd}
+ v(xarray.xcell_4_7.q)={vdd} v(xarray.xcell_4_7.qb)=0
+ v(xarray.xcell_4_8.q)=0 v(xarray.xcell_4_8.qb)={vdd}
+ v(xarray.xcell_4_9.q)={vdd} v(xarray.xcell_4_9.qb)=0
+ v(xarray.xcell_4_10.q)=0 v(xarray.xcell_4_10.qb)={vdd}
+ v(xarray.xcell_4_11.q)={vdd} v(xarray.xcell_4_11.qb)=0
+ v(xarray.xcell_4_12.q)=0 v(xarray.xcell_4_12.qb)={vdd}
+ v(xarray.xcell_4_13.q)={vdd} v(xarray.xcell_4_13.qb)=0
+ v(xarray.xcell_4_14.q)=0 v(xarray.xcell_4_14.qb)={vdd}
+ v(xarray.xcell_4_15.q)={vdd} v(xarray.xcell_4_15.qb)=0
.ic v(xarray.xcell_5_0.q)=0 v(xarray.xcell_5_0.qb)={vdd}
+ v(xarray.xcell_5_1.q)={vdd} v(xarray.xcell_5_1.qb)=0
+ v(xarray.xcell_5_2.q)=0 v(xarray.xcell_5_2.qb)={vdd}
+ v(xarray.xcell_5_3.q)={vdd} v(xarray.xcell_5_3.qb)=0
+ v(xarray.xcell_5_4.q)=0 v(xarray.xcell_5_4.qb)={vdd}
+ v(xarray.xcell_5_5.q)={vdd} v(xarray.xcell_5_5.qb)=0
+ v(xarray.xcell_5_6.q)=0 v(xarray.xcell_5_6.qb)={vdd}
+ v(xarray.xcell_5_7.q)={vdd} v(xarray.xcell_5_7.qb)=0
+ v(xarray.xcell_5_8.q)=0 v(xarray.xcell_5_8.qb)={vdd}
+ v(xarray.xcell_5_9.q)={vdd} v(xarray.xcell_5_9.qb)=0
+ v(xarray.xcell_5_10.q)=0 v(xarray.xcell_5_10.qb)={vdd}
+ v(xarray.xcell_5_11.q)={vdd} v(xarray.xcell_5_11.qb)=0
+ v(xarray.xcell_5_12.q)=0 v(xarray.xcell_5_12.qb)={vdd}
+ v(xarray.xcell_5_13.q)={vdd} v(xarray.xcell_5_13.qb)=0
+ v(xarray.xcell_5_14.q)=0 v(xarray.xcell_5_14.qb)={vdd}
+ v(xarray.xcell_5_15.q)={vdd} v(xarray.xcell_5_15.qb)=0
.ic v(xarray.xcell_6_0.q)=0 v(xarray.xcell_6_0.qb)={vdd}
+ v(xarray.xcell_6_1.q)={vdd} v(xarray.xcell_6_1.qb)=0
+ v(xarray.xcell_6_2.q)=0 v(xarray.xcell_6_2.qb)={vdd}
+ v(xarray.xcell_6_3.q)={vdd} v(xarray.xcell_6_3.qb)=0
+ v(xarray.xcell_6_4.q)=0 v(xarray.xcell_6_4.qb)={vdd}
+ v(xarray.xcell_6_5.q)={vdd} v(xarray.xcell_6_5.qb)=0
+ v(xarray.xcell_6_6.q)=0 v(xarray.xcell_6_6.qb)={vdd}
+ v(xarray.xcell_6_7.q)={vdd} v(xarray.xcell_6_7.qb)=0
+ v(xarray.xcell_6_8.q)=0 v(xarray.xcell_6_8.qb)={vdd}
+ v(xarray.xcell_6_9.q)={vdd} v(xarray.xcell_6_9.qb)=0
+ v(xarray.xcell_6_10.q)=0 v(xarray.xcell_6_10.qb)={vdd}
+ v(xarray.xcell_6_11.q)={vdd} v(xarray.xcell_6_11.qb)=0
+ v(xarray.xcell_6_12.q)=0 v(xarray.xcell_6_12.qb)={vdd}
+ v(xarray.xcell_6_13.q)={vdd} v(xarray.xcell_6_13.qb)=0
+ v(xarray.xcell_6_14.q)=0 v(xarray.xcell_6_14.qb)={vdd}
+ v(xarray.xcell_6_15.q)={vdd} v(xarray.xcell_6_15.qb)=0
.ic v(xarray.xcell_7_0.q)=0 v(xarray.xcell_7_0.qb)={vdd}
+ v(xarray.xcell_7_1.q)={vdd} v(xarray.xcell_7_1.qb)=0
+ v(xarray.xcell_7_2.q)=0 v(xarray.xcell_7_2.qb)={vdd}
+ v(xarray.xcell_7_3.q)={vdd} v(xarray.xcell_7_3.qb)=0
+ v(xarray.xcell_7_4.q)=0 v(xarray.xcell_7_4.qb)={vdd}
+ v(xarray.xcell_7_5.q)={vdd} v(xarray.xcell_7_5.qb)=0
+ v(xarray.xcell_7_6.q)=0 v(xarray.xcell_7_6.qb)={vdd}
+ v(xarray.xcell_7_7.q)={vdd} v(xarray.xcell_7_7.qb)=0
+ v(xarray.xcell_7_8.q)=0 v(xarray.xcell_7_8.qb)={vdd}
+ v(xarray.xcell_7_9.q)={vdd} v(xarray.xcell_7_9.qb)=0
+ v(xarray.xcell_7_10.q)=0 v(xarray.xcell_7_10.qb)={vdd}
+ v(xarray.xcell_7_11.q)={vdd} v(xarray.xcell_7_11.qb)=0
+ v(xarray.xcell_7_12.q)=0 v(xarray.xcell_7_12.qb)={vdd}
+ v(xarray.xcell_7_13.q)={vdd} v(xarray.xcell_7_13.qb)=0
+ v(xarray.xcell_7_14.q)=0 v(xarray.xcell_7_14.qb)={vdd}
+ v(xarray.xcell_7_15.q)={vdd} v(xarray.xcell_7_15.qb)=0
.ic v(xarray.xcell_8_0.q)=0 v(xarray.xcell_8_0.qb)={vdd}
+ v(xarray.xcell_8_1.q)={vdd} v(xarray.xcell_8_1.qb)=0
+ v(xarray.xcell_8_2.q)=0 v(xarray.xcell_8_2.qb)={vdd}
+ v(xarray.xcell_8_3.q)={vdd} v(xarray.xcell_8_3.qb)=0
+ v(xarray.xcell_8_4.q)=0 v(xarray.xcell_8_4.qb)={vdd}
+ v(xarray.xcell_8_5.q)={vdd} v(xarray.xcell_8_5.qb)=0
+ v(xarray.xcell_8_6.q)=0 v(xarray.xcell_8_6.qb)={vdd}
+ v(xarray.xcell_8_7.q)={vdd} v(xarray.xcell_8_7.qb)=0
+ v(xarray.xcell_8_8.q)=0 v(xarray.xcell_8_8.qb)={vdd}
+ v(xarray.xcell_8_9.q)={vdd} v(xarray.xcell_8_9.qb)=0
+ v(xarray.xcell_8_10.q)=0 v(xarray.xcell_8_10.qb)={vdd}
+ v(xarray.xcell_8_11.q)={vdd} v(xarray.xcell_8_11.qb)=0
+ v(xarray.xcell_8_12.q)=0 v(xarray.xcell_8_12.qb)={vdd}
+ v(xarray.xcell_8_13.q)={vdd} v(xarray.xcell_8_13.qb)=0
+ v(xarray.xcell_8_14.q)=0 v(xarray.xcell_8_14.qb)={vdd}
+ v(xarray.xcell_8_15.q)={vdd} v(xarray.xcell_8_15.qb)=0
.ic v(xarray.xcell_9_0.q)=0 v(xarray.xcell_9_0.qb)={vdd}
+ v(xarray.xcell_9_1.q)={vdd} v(xarray.xcell_9_1.qb)=0
+ v(xarray.xcell_9_2.q)=0 v(xarray.xcell_9_2.qb)={vdd}
+ v(xarray.xcell_9_3.q)={vdd} v(xarray.xcell_9_3.qb)=0
+ v(xarray.xcell_9_4.q)=0 v(xarray.xcell_9_4.qb)={vdd}
+ v(xarray.xcell_9_5.q)={vdd} v(xarray.xcell_9_5.qb)=0
+ v(xarray.xcell_9_6.q)=0 v(xarray.xcell_9_6.qb)={vdd}
+ v(xarray.xcell_9_7.q)={vdd} v(xarray.xcell_9_7.qb)=0
+ v(xarray.xcell_9_8.q)=0 v(xarray.xcell_9_8.qb)={vdd}
+ v(xarray.xcell_9_9.q)={vdd} v(xarray.xcell_9_9.qb)=0
+ v(xarray.xcell_9_10.q)=0 v(xarray.xcell_9_10.qb)={vdd}
+ v(xarray.xcell_9_11.q)={vdd} v(xarray.xcell_9_11.qb)=0
+ v(xarray.xcell_9_12.q)=0 v(xarray.xcell_9_12.qb)={vdd}
+ v(xarray.xcell_9_13.q)={vdd} v(xarray.xcell_9_13.qb)=0
+ v(xarray.xcell_9_14.q)=0 v(xarray.xcell_9_14.qb)={vdd}
+ v(xarray.xcell_9_15.q)={vdd} v(xarray.xcell_9_15.qb)=0
.ic v(xarray.xcell_10_0.q)=0 v(xarray.xcell_10_0.qb)={vdd}
+ v(xarray.xcell_10_1.q)={vdd} v(xarray.xcell_10_1.qb)=0
+ v(xarray.xcell_10_2.q)=0 v(xarray.xcell_10_2.qb)={vdd}
+ v(xarray.xcell_10_3.q)={vdd} v(xarray.xcell_10_3.qb)=0
+ v(xarray.xcell_10_4.q)=0 v(xarray.xcell_10_4.qb)={vdd}
+ v(xarray.xcell_10_5.q)={vdd} v(xarray.xcell_10_5.qb)=0
+ v(xarray.xcell_10_6.q)=0 v(xarray.xcell_10_6.qb)={vdd}
+ v(xarray.xcell_10_7.q)={vdd} v(xarray.xcell_10_7.qb)=0
+ v(xarray.xcell_10_8.q)=0 v(xarray.xcell_10_8.qb)={vdd}
+ v(xarray.xcell_10_9.q)={vdd} v(xarray.xcell_10_9.qb)=0
+ v(xarray.xcell_10_10.q)=0 v(xarray.xcell_10_10.qb)={vdd}
+ v(xarray.xcell_10_11.q)={vdd} v(xarray.xcell_10_11.qb)=0
+ v(xarray.xcell_10_12.q)=0 v(xarray.xcell_10_12.qb)={vdd}
+ v(xarray.xcell_10_13.q)={vdd} v(xarray.xcell_10_13.qb)=0
+ v(xarray.xcell_10_14.q)=0 v(xarray.xcell_10_14.qb)={vdd}
+ v(xarray.xcell_10_15.q)={vdd} v(xarray.xcell_10_15.qb)=0
.ic v(xarray.xcell_11_0.q)=0 v(xarray.xcell_11_0.qb)={vdd}
+ v(xarray.xcell_11_1.q)={vdd} v(xarray.xcell_11_1.qb)=0
+ v(xarray.xcell_11_2.q)=0 v(xarray.xcell_11_2.qb)={vdd}
+ v(xarray.xcell_11_3.q)={vdd} v(xarray.xcell_11_3.qb)=0
+ v(xarray.xcell_11_4.q)=0 v(xarray.xcell_11_4.qb)={vdd}
+ v(xarray.xcell_11_5.q)={vdd} v(xarray.xcell_11_5.qb)=0
+ v(xarray.xcell_11_6.q)=0 v(xarray.xcell_11_6.qb)={vdd}
+ v(xarray.xcell_11_7.q)={vdd} v(xarray.xcell_11_7.qb)=0
+ v(xarray.xcell_11_8.q)=0 v(xarray.xcell_11_8.qb)={vdd}
+ v(xarray.xcell_11_9.q)={vdd} v(xarray.xcell_11_9.qb)=0
+ v(xarray.xcell_11_10.q)=0 v(xarray.xcell_11_10.qb)={vdd}
+ v(xarray.xcell_11_11.q)={vdd} v(xarray.xcell_11_11.qb)=0
+ v(xarray.xcell_11_12.q)=0 v(xarray.xcell_11_12.qb)={vdd}
+ v(xarray.xcell_11_13.q)={vdd} v(xarray.xcell_11_13.qb)=0
+ v(xarray.xcell_11_14.q)=0 v(xarray.xcell_11_14.qb)={vdd}
+ v(xarray.xcell_11_15.q)={vdd} v(xarray.xcell_11_15.qb)=0
.ic v(xarray.xcell_12_0.q)=0 v(xarray.xcell_12_0.qb)={vdd}
+ v(xarray.xcell_12_1.q)={vdd} v(xarray.xcell_12_1.qb)=0
+ v(xarray.xcell_12_2.q)=0 v(xarray.xcell_12_2.qb)={vdd}
+ v(xarray.xcell_12_3.q)={vdd} v(xarray.xcell_12_3.qb)=0
+ v(xarray.xcell_12_4.q)=0 v(xarray.xcell_12_4.qb)={vdd}
+ v(xarray.xcell_12_5.q)={vdd} v(xarray.xcell_12_5.qb)=0
+ v(xarray.xcell_12_6.q)=0 v(xarray.xcell_12_6.qb)={vdd}
+ v(xarray.xcell_12_7.q)={vdd} v(xarray.xcell_12_7.qb)=0
+ v(xarray.xcell_12_8.q)=0 v(xarray.xcell_12_8.qb)={vdd}
+ v(xarray.xcell_12_9.q)={vdd} v(xarray.xcell_12_9.qb)=0
+ v(xarray.xcell_12_10.q)=0 v(xarray.xcell_12_10.qb)={vdd}
+ v(xarray.xcell_12_11.q)={vdd} v(xarray.xcell_12_11.qb)=0
+ v(xarray.xcell_12_12.q)=0 v(xarray.xcell_12_12.qb)={vdd}
+ v(xarray.xcell_12_13.q)={vdd} v(xarray.xcell_12_13.qb)=0
+ v(xarray.xcell_12_14.q)=0 v(xarray.xcell_12_14.qb)={vdd}
+ v(xarray.xcell_12_15.q)={vdd} v(xarray.xcell_12_15.qb)=0
.ic v(xarray.xcell_13_0.q)=0 v(xarray.xcell_13_0.qb)={vdd}
+ v(xarray.xcell_13_1.q)={vdd} v(xarray.xcell_13_1.qb)=0
+ v(xarray.xcell_13_2.q)=0 v(xarray.xcell_13_2.qb)={vdd}
+ v(xarray.xcell_13_3.q)={vdd} v(xarray.xcell_13_3.qb)=0
+ v(xarray.xcell_13_4.q)=0 v(xarray.xcell_13_4.qb)={vdd}
+ v(xarray.xcell_13_5.q)={vdd} v(xarray.xcell_13_5.qb)=0
+ v(xarray.xcell_13_6.q)=0 v(xarray.xcell_13_6.qb)={vdd}
+ v(xarray.xcell_13_7.q)={vdd} v(xarray.xcell_13_7.qb)=0
+ v(xarray.xcell_13_8.q)=0 v(xarray.xcell_13_8.qb)={vdd}
+ v(xarray.xcell_13_9.q)={vdd} v(xarray.xcell_13_9.qb)=0
+ v(xarray.xcell_13_10.q)=0 v(xarray.xcell_13_10.qb)={vdd}
+ v(xarray.xcell_13_11.q)={vdd} v(xarray.xcell_13_11.qb)=0
+ v(xarray.xcell_13_12.q)=0 v(xarray.xcell_13_12.qb)={vdd}
+ v(xarray.xcell_13_13.q)={vdd} v(xarray.xcell_13_13.qb)=0
+ v(xarray.xcell_13_14.q)=0 v(xarray.xcell_13_14.qb)={vdd}
+ v(xarray.xcell_13_15.q)={vdd} v(xarray.xcell_13_15.qb)=0
.ic v(xarray.xcell_14_0.q)=0 v(xarray.xcell_14_0.qb)={vdd}
+ v(xarray.xcell_14_1.q)={vdd} v(xarray.xcell_14_1.qb)=0
+ v(xarray.xcell_14_2.q)=0 v(xarray.xcell_14_2.qb)={vdd}
+ v(xarray.xcell_14_3.q)={vdd} v(xarray.xcell_14_3.qb)=0
+ v(xarray.xcell_14_4.q)=0 v(xarray.xcell_14_4.qb)={vdd}
+ v(xarray.xcell_14_5.q)={vdd} v(xarray.xcell_14_5.qb)=0
+ v(xarray.xcell_14_6.q)=0 v(xarray.xcell_14_6.qb)={vdd}
+ v(xarray.xcell_14_7.q)={vdd} v(xarray.xcell_14_7.qb)=0
+ v(xarray.xcell_14_8.q)=0 v(xarray.xcell_14_8.qb)={vdd}
+ v(xarray.xcell_14_9.q)={vdd} v(xarray.xcell_14_9.qb)=0
+ v(xarray.xcell_14_10.q)=0 v(xarray.xcell_14_10.qb)={vdd}
+ v(xarray.xcell_14_11.q)={vdd} v(xarray.xcell_14_11.qb)=0
+ v(xarray.xcell_14_12.q)=0 v(xarray.xcell_14_12.qb)={vdd}
+ v(xarray.xcell_14_13.q)={vdd} v(xarray.xcell_14_13.qb)=0
+ v(xarray.xcell_14_14.q)=0 v(xarray.xcell_14_14.qb)={vdd}
+ v(xarray.xcell_14_15.q)={vdd} v(xarray.xcell_14_15.qb)=0
.ic v(xarray.xcell_15_0.q)=0 v(xarray.xcell_15_0.qb)={vdd}
+ v(xarray.xcell_15_1.q)={vdd} v(xarray.xcell_15_1.qb)=0
+ v(xarray.xcell_15_2.q)=0 v(xarray.xcell_15_2.qb)={vdd}
+ v(xarray.xcell_15_3.q)={vdd} v(xarray.xcell_15_3.qb)=0
+ v(xarray.xcell_15_4.q)=0 v(xarray.xcell_15_4.qb)={vdd}
+ v(xarray.xcell_15_5.q)={vdd} v(xarray.xcell_15_5.qb)=0
+ v(xarray.xcell_15_6.q)=0 v(xarray.xcell_15_6.qb)={vdd}
+ v(xarray.xcell_15_7.q)={vdd} v(xarray.xcell_15_7.qb)=0
+ v(xarray.xcell_15_8.q)=0 v(xarray.xcell_15_8.qb)={vdd}
+ v(xarray.xcell_15_9.q)={vdd} v(xarray.xcell_15_9.qb)=0
+ v(xarray.xcell_15_10.q)=0 v(xarray.xcell_15_10.qb)={vdd}
+ v(xarray.xcell_15_11.q)={vdd} v(xarray.xcell_15_11.qb)=0
+ v(xarray.xcell_15_12.q)=0 v(xarray.xcell_15_12.qb)={vdd}
+ v(xarray.xcell_15_13.q)={vdd} v(xarray.xcell_15_13.qb)=0
+ v(xarray.xcell_15_14.q)=0 v(xarray.xcell_15_14.qb)={vdd}
+ v(xarray.xcell_15_15.q)={vdd} v(xarray.xcell_15_15.qb)=0

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------

.tran 2p {tstop} 0 10p uic

.save v(VDD) v(CE) v(START) v(DONE) v(PCHB) v(WLE) v(WEN) v(SAE) v(LOAD) v(RWL) v(RBL)
+ v(BL0) v(BLB0) v(BL1) v(BLB1) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7)
+ v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
+ v(xtiming.rtrip_gate) v(xtiming.rbl_stop) v(xtiming.fired) v(Q0)

.control
run

let vd   = vecmax(v(VDD))
let half = 0.5*vd
let low  = 0.1*vd
let high = 0.9*vd

* read, row 5
meas tran ce1       when v(CE)=$&half rise=1
meas tran start1    when v(START)=$&half rise=1 td=$&ce1
meas tran pchb1     when v(PCHB)=$&half rise=1 td=$&ce1
meas tran wlr_up    when v(WL5)=$&half rise=1 td=$&ce1
meas tran wlr_down  when v(WL5)=$&half fall=1 td=$&ce1
meas tran rwl1_up   when v(RWL)=$&half rise=1 td=$&ce1
meas tran rwl1_down when v(RWL)=$&half fall=1 td=$&ce1
* a fast read trips on rbl_stop, the taps' own trip being held low
meas tran trip1     when v(xtiming.rbl_stop)=$&half rise=1 td=$&ce1
meas tran stop1     when v(xtiming.fired)=$&half rise=1 td=$&ce1
meas tran sae1      when v(SAE)=$&half rise=1 td=$&ce1
meas tran bl_sae    find v(BL0)  at=$&sae1
meas tran blb_sae   find v(BLB0) at=$&sae1
meas tran bl_wl     find v(BL0)  at=$&wlr_down
meas tran blb_wl    find v(BLB0) at=$&wlr_down
meas tran bl1_wl    find v(BL1)  at=$&wlr_down
meas tran blb1_wl   find v(BLB1) at=$&wlr_down
meas tran load1     when v(LOAD)=$&half rise=1 td=$&ce1
meas tran done1     when v(DONE)=$&half rise=1 td=$&ce1

* write, row 10
meas tran ce2       when v(CE)=$&half rise=2
meas tran wlw_up    when v(WL10)=$&half rise=1 td=$&ce2
meas tran wlw_down  when v(WL10)=$&half fall=1 td=$&ce2
meas tran rwl2_up   when v(RWL)=$&half rise=1 td=$&ce2
meas tran rwl2_down when v(RWL)=$&half fall=1 td=$&ce2
meas tran trip2     when v(xtiming.rtrip_gate)=$&half rise=1 td=$&ce2
meas tran stop2     when v(xtiming.fired)=$&half rise=1 td=$&ce2
meas tran ce3       when v(CE)=$&half rise=3
meas tran done_ce2  find v(DONE) at=$&ce2
meas tran done_ce3  find v(DONE) at=$&ce3

* order: any wordline up or WEN on while the precharge is not fully off
let wl_up = v(RWL) gt low
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_up = wl_up or (v(WL$row) gt low)
end
* from 1 ns before the first CE edge, after the power-up settling
let window = time gt (ce1 - 1e-9)
let bad = (wl_up or (v(WEN) gt low)) and (v(PCHB) lt high) and window
let points = length(bad)
let steps = bad[1,points-1] - bad[0,points-2]
let entries = (steps gt 0.5)
let order_errors = bad[0] + mean(entries)*length(entries)
let order_errors = order_errors + (done_ce2 gt half) + (done_ce3 gt half)

let wl_read_ns       = (wlr_down - wlr_up)*1e9
let wl_write_ns      = (wlw_down - wlw_up)*1e9
let skew_write_ps    = (rwl2_up - wlw_up)*1e12
let skew_read_ps     = (rwl1_up - wlr_up)*1e12
let skew_fall_ps     = (rwl1_down - wlr_down)*1e12
let wl_to_sae_ns     = (sae1 - wlr_up)*1e9
let split_mv         = abs(bl_sae - blb_sae)*1e3
let swing_mv         = (vd - (bl_wl + blb_wl - abs(bl_wl - blb_wl))/2)*1e3
let swing_other_mv   = (vd - (bl1_wl + blb1_wl - abs(bl1_wl - blb1_wl))/2)*1e3
let wl_after_sae_ps  = (wlr_down - sae1)*1e12
let start_to_pchb_ns = (pchb1 - start1)*1e9
let ce_to_start_ns   = (start1 - ce1)*1e9
let wl_to_trip_ns    = (trip1 - wlr_up)*1e9
let read_tap_ns      = (stop1 - trip1)*1e9
let write_tap_ns     = (stop2 - trip2)*1e9
let sae_to_load_ns   = (load1 - sae1)*1e9
let ce_to_done_ns    = (done1 - ce1)*1e9

print wl_read_ns wl_write_ns skew_read_ps skew_write_ps skew_fall_ps
print wl_to_sae_ns split_mv swing_mv swing_other_mv wl_after_sae_ps start_to_pchb_ns order_errors
print ce_to_start_ns wl_to_trip_ns read_tap_ns write_tap_ns sae_to_load_ns ce_to_done_ns
.endc

.end
