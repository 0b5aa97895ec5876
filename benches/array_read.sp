* ==============================================================================
*  array_read.sp   read current of one cell into its bitline
* ==============================================================================

.option reltol=1e-4 chgtol=1e-14

.include spice/array.spice

* ------------------------------------------------------------------------------
*  Supplies and bitlines
* ------------------------------------------------------------------------------

Vdd     VDD    0      {vdd}
Vbl     VBL    0      {vdd}
Vsense  VSENSE 0      {vdd}
Rsense  VSENSE BL3    50

Rpre_bl0   VBL  BL0   2k
Rpre_blb0  VBL  BLB0  2k
Rpre_bl1   VBL  BL1   2k
Rpre_blb1  VBL  BLB1  2k
Rpre_bl2   VBL  BL2   2k
Rpre_blb2  VBL  BLB2  2k
Rpre_blb3  VBL  BLB3  2k
Rpre_bl4   VBL  BL4   2k
Rpre_blb4  VBL  BLB4  2k
Rpre_bl5   VBL  BL5   2k
Rpre_blb5  VBL  BLB5  2k
Rpre_bl6   VBL  BL6   2k
Rpre_blb6  VBL  BLB6  2k
Rpre_bl7   VBL  BL7   2k
Rpre_blb7  VBL  BLB7  2k
Rpre_bl8   VBL  BL8   2k
Rpre_blb8  VBL  BLB8  2k
Rpre_bl9   VBL  BL9   2k
Rpre_blb9  VBL  BLB9  2k
Rpre_bl10  VBL  BL10  2k
Rpre_blb10 VBL  BLB10 2k
Rpre_bl11  VBL  BL11  2k
Rpre_blb11 VBL  BLB11 2k
Rpre_bl12  VBL  BL12  2k
Rpre_blb12 VBL  BLB12 2k
Rpre_bl13  VBL  BL13  2k
Rpre_blb13 VBL  BLB13 2k
Rpre_bl14  VBL  BL14  2k
Rpre_blb14 VBL  BLB14 2k
Rpre_bl15  VBL  BL15  2k
Rpre_blb15 VBL  BLB15 2k
Rpre_rbl   VBL  RBL   2k

* ------------------------------------------------------------------------------
*  Wordlines: row 0 rises, the rest and the replica stay low
* ------------------------------------------------------------------------------

Vwl     VWL    0      pwl(0 0 0.2n 0 0.25n {vdd})
Rwl0    VWL    WL0    200
Rwl1    WL1    0      2k
Rwl2    WL2    0      2k
Rwl3    WL3    0      2k
Rwl4    WL4    0      2k
Rwl5    WL5    0      2k
Rwl6    WL6    0      2k
Rwl7    WL7    0      2k
Rwl8    WL8    0      2k
Rwl9    WL9    0      2k
Rwl10   WL10   0      2k
Rwl11   WL11   0      2k
Rwl12   WL12   0      2k
Rwl13   WL13   0      2k
Rwl14   WL14   0      2k
Rwl15   WL15   0      2k
Rrwl    RWL    0      2k

* ------------------------------------------------------------------------------
*  Array in a checkerboard, so cell 0,3 holds 0 on its BL side
* ------------------------------------------------------------------------------

Xarray
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RWL RBL VDD 0 array

.ic v(xarray.xcell_0_0.Q)={vdd} v(xarray.xcell_0_0.QB)={0}
+ v(xarray.xcell_0_1.Q)={0} v(xarray.xcell_0_1.QB)={vdd}
+ v(xarray.xcell_0_2.Q)={vdd} v(xarray.xcell_0_2.QB)={0}
+ v(xarray.xcell_0_3.Q)={0} v(xarray.xcell_0_3.QB)={vdd}
+ v(xarray.xcell_0_4.Q)={vdd} v(xarray.xcell_0_4.QB)={0}
+ v(xarray.xcell_0_5.Q)={0} v(xarray.xcell_0_5.QB)={vdd}
+ v(xarray.xcell_0_6.Q)={vdd} v(xarray.xcell_0_6.QB)={0}
+ v(xarray.xcell_0_7.Q)={0} v(xarray.xcell_0_7.QB)={vdd}
+ v(xarray.xcell_0_8.Q)={vdd} v(xarray.xcell_0_8.QB)={0}
+ v(xarray.xcell_0_9.Q)={0} v(xarray.xcell_0_9.QB)={vdd}
+ v(xarray.xcell_0_10.Q)={vdd} v(xarray.xcell_0_10.QB)={0}
+ v(xarray.xcell_0_11.Q)={0} v(xarray.xcell_0_11.QB)={vdd}
+ v(xarray.xcell_0_12.Q)={vdd} v(xarray.xcell_0_12.QB)={0}
+ v(xarray.xcell_0_13.Q)={0} v(xarray.xcell_0_13.QB)={vdd}
+ v(xarray.xcell_0_14.Q)={vdd} v(xarray.xcell_0_14.QB)={0}
+ v(xarray.xcell_0_15.Q)={0} v(xarray.xcell_0_15.QB)={vdd}
.ic v(xarray.xcell_1_0.Q)={0} v(xarray.xcell_1_0.QB)={vdd}
+ v(xarray.xcell_1_1.Q)={vdd} v(xarray.xcell_1_1.QB)={0}
+ v(xarray.xcell_1_2.Q)={0} v(xarray.xcell_1_2.QB)={vdd}
+ v(xarray.xcell_1_3.Q)={vdd} v(xarray.xcell_1_3.QB)={0}
+ v(xarray.xcell_1_4.Q)={0} v(xarray.xcell_1_4.QB)={vdd}
+ v(xarray.xcell_1_5.Q)={vdd} v(xarray.xcell_1_5.QB)={0}
+ v(xarray.xcell_1_6.Q)={0} v(xarray.xcell_1_6.QB)={vdd}
+ v(xarray.xcell_1_7.Q)={vdd} v(xarray.xcell_1_7.QB)={0}
+ v(xarray.xcell_1_8.Q)={0} v(xarray.xcell_1_8.QB)={vdd}
+ v(xarray.xcell_1_9.Q)={vdd} v(xarray.xcell_1_9.QB)={0}
+ v(xarray.xcell_1_10.Q)={0} v(xarray.xcell_1_10.QB)={vdd}
+ v(xarray.xcell_1_11.Q)={vdd} v(xarray.xcell_1_11.QB)={0}
+ v(xarray.xcell_1_12.Q)={0} v(xarray.xcell_1_12.QB)={vdd}
+ v(xarray.xcell_1_13.Q)={vdd} v(xarray.xcell_1_13.QB)={0}
+ v(xarray.xcell_1_14.Q)={0} v(xarray.xcell_1_14.QB)={vdd}
+ v(xarray.xcell_1_15.Q)={vdd} v(xarray.xcell_1_15.QB)={0}
.ic v(xarray.xcell_2_0.Q)={vdd} v(xarray.xcell_2_0.QB)={0}
+ v(xarray.xcell_2_1.Q)={0} v(xarray.xcell_2_1.QB)={vdd}
+ v(xarray.xcell_2_2.Q)={vdd} v(xarray.xcell_2_2.QB)={0}
+ v(xarray.xcell_2_3.Q)={0} v(xarray.xcell_2_3.QB)={vdd}
+ v(xarray.xcell_2_4.Q)={vdd} v(xarray.xcell_2_4.QB)={0}
+ v(xarray.xcell_2_5.Q)={0} v(xarray.xcell_2_5.QB)={vdd}
+ v(xarray.xcell_2_6.Q)={vdd} v(xarray.xcell_2_6.QB)={0}
+ v(xarray.xcell_2_7.Q)={0} v(xarray.xcell_2_7.QB)={vdd}
+ v(xarray.xcell_2_8.Q)={vdd} v(xarray.xcell_2_8.QB)={0}
+ v(xarray.xcell_2_9.Q)={0} v(xarray.xcell_2_9.QB)={vdd}
+ v(xarray.xcell_2_10.Q)={vdd} v(xarray.xcell_2_10.QB)={0}
+ v(xarray.xcell_2_11.Q)={0} v(xarray.xcell_2_11.QB)={vdd}
+ v(xarray.xcell_2_12.Q)={vdd} v(xarray.xcell_2_12.QB)={0}
+ v(xarray.xcell_2_13.Q)={0} v(xarray.xcell_2_13.QB)={vdd}
+ v(xarray.xcell_2_14.Q)={vdd} v(xarray.xcell_2_14.QB)={0}
+ v(xarray.xcell_2_15.Q)={0} v(xarray.xcell_2_15.QB)={vdd}
.ic v(xarray.xcell_3_0.Q)={0} v(xarray.xcell_3_0.QB)={vdd}
+ v(xarray.xcell_3_1.Q)={vdd} v(xarray.xcell_3_1.QB)={0}
+ v(xarray.xcell_3_2.Q)={0} v(xarray.xcell_3_2.QB)={vdd}
+ v(xarray.xcell_3_3.Q)={vdd} v(xarray.xcell_3_3.QB)={0}
+ v(xarray.xcell_3_4.Q)={0} v(xarray.xcell_3_4.QB)={vdd}
+ v(xarray.xcell_3_5.Q)={vdd} v(xarray.xcell_3_5.QB)={0}
+ v(xarray.xcell_3_6.Q)={0} v(xarray.xcell_3_6.QB)={vdd}
+ v(xarray.xcell_3_7.Q)={vdd} v(xarray.xcell_3_7.QB)={0}
+ v(xarray.xcell_3_8.Q)={0} v(xarray.xcell_3_8.QB)={vdd}
+ v(xarray.xcell_3_9.Q)={vdd} v(xarray.xcell_3_9.QB)={0}
+ v(xarray.xcell_3_10.Q)={0} v(xarray.xcell_3_10.QB)={vdd}
+ v(xarray.xcell_3_11.Q)={vdd} v(xarray.xcell_3_11.QB)={0}
+ v(xarray.xcell_3_12.Q)={0} v(xarray.xcell_3_12.QB)={vdd}
+ v(xarray.xcell_3_13.Q)={vdd} v(xarray.xcell_3_13.QB)={0}
+ v(xarray.xcell_3_14.Q)={0} v(xarray.xcell_3_14.QB)={vdd}
+ v(xarray.xcell_3_15.Q)={vdd} v(xarray.xcell_3_15.QB)={0}
.ic v(xarray.xcell_4_0.Q)={vdd} v(xarray.xcell_4_0.QB)={0}
+ v(xarray.xcell_4_1.Q)={0} v(xarray.xcell_4_1.QB)={vdd}
+ v(xarray.xcell_4_2.Q)={vdd} v(xarray.xcell_4_2.QB)={0}
+ v(xarray.xcell_4_3.Q)={0} v(xarray.xcell_4_3.QB)={vdd}
+ v(xarray.xcell_4_4.Q)={vdd} v(xarray.xcell_4_4.QB)={0}
+ v(xarray.xcell_4_5.Q)={0} v(xarray.xcell_4_5.QB)={vdd}
+ v(xarray.xcell_4_6.Q)={vdd} v(xarray.xcell_4_6.QB)={0}
+ v(xarray.xcell_4_7.Q)={0} v(xarray.xcell_4_7.QB)={vdd}
+ v(xarray.xcell_4_8.Q)={vdd} v(xarray.xcell_4_8.QB)={0}
+ v(xarray.xcell_4_9.Q)={0} v(xarray.xcell_4_9.QB)={vdd}
+ v(xarray.xcell_4_10.Q)={vdd} v(xarray.xcell_4_10.QB)={0}
+ v(xarray.xcell_4_11.Q)={0} v(xarray.xcell_4_11.QB)={vdd}
+ v(xarray.xcell_4_12.Q)={vdd} v(xarray.xcell_4_12.QB)={0}
+ v(xarray.xcell_4_13.Q)={0} v(xarray.xcell_4_13.QB)={vdd}
+ v(xarray.xcell_4_14.Q)={vdd} v(xarray.xcell_4_14.QB)={0}
+ v(xarray.xcell_4_15.Q)={0} v(xarray.xcell_4_15.QB)={vdd}
.ic v(xarray.xcell_5_0.Q)={0} v(xarray.xcell_5_0.QB)={vdd}
+ v(xarray.xcell_5_1.Q)={vdd} v(xarray.xcell_5_1.QB)={0}
+ v(xarray.xcell_5_2.Q)={0} v(xarray.xcell_5_2.QB)={vdd}
+ v(xarray.xcell_5_3.Q)={vdd} v(xarray.xcell_5_3.QB)={0}
+ v(xarray.xcell_5_4.Q)={0} v(xarray.xcell_5_4.QB)={vdd}
+ v(xarray.xcell_5_5.Q)={vdd} v(xarray.xcell_5_5.QB)={0}
+ v(xarray.xcell_5_6.Q)={0} v(xarray.xcell_5_6.QB)={vdd}
+ v(xarray.xcell_5_7.Q)={vdd} v(xarray.xcell_5_7.QB)={0}
+ v(xarray.xcell_5_8.Q)={0} v(xarray.xcell_5_8.QB)={vdd}
+ v(xarray.xcell_5_9.Q)={vdd} v(xarray.xcell_5_9.QB)={0}
+ v(xarray.xcell_5_10.Q)={0} v(xarray.xcell_5_10.QB)={vdd}
+ v(xarray.xcell_5_11.Q)={vdd} v(xarray.xcell_5_11.QB)={0}
+ v(xarray.xcell_5_12.Q)={0} v(xarray.xcell_5_12.QB)={vdd}
+ v(xarray.xcell_5_13.Q)={vdd} v(xarray.xcell_5_13.QB)={0}
+ v(xarray.xcell_5_14.Q)={0} v(xarray.xcell_5_14.QB)={vdd}
+ v(xarray.xcell_5_15.Q)={vdd} v(xarray.xcell_5_15.QB)={0}
.ic v(xarray.xcell_6_0.Q)={vdd} v(xarray.xcell_6_0.QB)={0}
+ v(xarray.xcell_6_1.Q)={0} v(xarray.xcell_6_1.QB)={vdd}
+ v(xarray.xcell_6_2.Q)={vdd} v(xarray.xcell_6_2.QB)={0}
+ v(xarray.xcell_6_3.Q)={0} v(xarray.xcell_6_3.QB)={vdd}
+ v(xarray.xcell_6_4.Q)={vdd} v(xarray.xcell_6_4.QB)={0}
+ v(xarray.xcell_6_5.Q)={0} v(xarray.xcell_6_5.QB)={vdd}
+ v(xarray.xcell_6_6.Q)={vdd} v(xarray.xcell_6_6.QB)={0}
+ v(xarray.xcell_6_7.Q)={0} v(xarray.xcell_6_7.QB)={vdd}
+ v(xarray.xcell_6_8.Q)={vdd} v(xarray.xcell_6_8.QB)={0}
+ v(xarray.xcell_6_9.Q)={0} v(xarray.xcell_6_9.QB)={vdd}
+ v(xarray.xcell_6_10.Q)={vdd} v(xarray.xcell_6_10.QB)={0}
+ v(xarray.xcell_6_11.Q)={0} v(xarray.xcell_6_11.QB)={vdd}
+ v(xarray.xcell_6_12.Q)={vdd} v(xarray.xcell_6_12.QB)={0}
+ v(xarray.xcell_6_13.Q)={0} v(xarray.xcell_6_13.QB)={vdd}
+ v(xarray.xcell_6_14.Q)={vdd} v(xarray.xcell_6_14.QB)={0}
+ v(xarray.xcell_6_15.Q)={0} v(xarray.xcell_6_15.QB)={vdd}
.ic v(xarray.xcell_7_0.Q)={0} v(xarray.xcell_7_0.QB)={vdd}
+ v(xarray.xcell_7_1.Q)={vdd} v(xarray.xcell_7_1.QB)={0}
+ v(xarray.xcell_7_2.Q)={0} v(xarray.xcell_7_2.QB)={vdd}
+ v(xarray.xcell_7_3.Q)={vdd} v(xarray.xcell_7_3.QB)={0}
+ v(xarray.xcell_7_4.Q)={0} v(xarray.xcell_7_4.QB)={vdd}
+ v(xarray.xcell_7_5.Q)={vdd} v(xarray.xcell_7_5.QB)={0}
+ v(xarray.xcell_7_6.Q)={0} v(xarray.xcell_7_6.QB)={vdd}
+ v(xarray.xcell_7_7.Q)={vdd} v(xarray.xcell_7_7.QB)={0}
+ v(xarray.xcell_7_8.Q)={0} v(xarray.xcell_7_8.QB)={vdd}
+ v(xarray.xcell_7_9.Q)={vdd} v(xarray.xcell_7_9.QB)={0}
+ v(xarray.xcell_7_10.Q)={0} v(xarray.xcell_7_10.QB)={vdd}
+ v(xarray.xcell_7_11.Q)={vdd} v(xarray.xcell_7_11.QB)={0}
+ v(xarray.xcell_7_12.Q)={0} v(xarray.xcell_7_12.QB)={vdd}
+ v(xarray.xcell_7_13.Q)={vdd} v(xarray.xcell_7_13.QB)={0}
+ v(xarray.xcell_7_14.Q)={0} v(xarray.xcell_7_14.QB)={vdd}
+ v(xarray.xcell_7_15.Q)={vdd} v(xarray.xcell_7_15.QB)={0}
.ic v(xarray.xcell_8_0.Q)={vdd} v(xarray.xcell_8_0.QB)={0}
+ v(xarray.xcell_8_1.Q)={0} v(xarray.xcell_8_1.QB)={vdd}
+ v(xarray.xcell_8_2.Q)={vdd} v(xarray.xcell_8_2.QB)={0}
+ v(xarray.xcell_8_3.Q)={0} v(xarray.xcell_8_3.QB)={vdd}
+ v(xarray.xcell_8_4.Q)={vdd} v(xarray.xcell_8_4.QB)={0}
+ v(xarray.xcell_8_5.Q)={0} v(xarray.xcell_8_5.QB)={vdd}
+ v(xarray.xcell_8_6.Q)={vdd} v(xarray.xcell_8_6.QB)={0}
+ v(xarray.xcell_8_7.Q)={0} v(xarray.xcell_8_7.QB)={vdd}
+ v(xarray.xcell_8_8.Q)={vdd} v(xarray.xcell_8_8.QB)={0}
+ v(xarray.xcell_8_9.Q)={0} v(xarray.xcell_8_9.QB)={vdd}
+ v(xarray.xcell_8_10.Q)={vdd} v(xarray.xcell_8_10.QB)={0}
+ v(xarray.xcell_8_11.Q)={0} v(xarray.xcell_8_11.QB)={vdd}
+ v(xarray.xcell_8_12.Q)={vdd} v(xarray.xcell_8_12.QB)={0}
+ v(xarray.xcell_8_13.Q)={0} v(xarray.xcell_8_13.QB)={vdd}
+ v(xarray.xcell_8_14.Q)={vdd} v(xarray.xcell_8_14.QB)={0}
+ v(xarray.xcell_8_15.Q)={0} v(xarray.xcell_8_15.QB)={vdd}
.ic v(xarray.xcell_9_0.Q)={0} v(xarray.xcell_9_0.QB)={vdd}
+ v(xarray.xcell_9_1.Q)={vdd} v(xarray.xcell_9_1.QB)={0}
+ v(xarray.xcell_9_2.Q)={0} v(xarray.xcell_9_2.QB)={vdd}
+ v(xarray.xcell_9_3.Q)={vdd} v(xarray.xcell_9_3.QB)={0}
+ v(xarray.xcell_9_4.Q)={0} v(xarray.xcell_9_4.QB)={vdd}
+ v(xarray.xcell_9_5.Q)={vdd} v(xarray.xcell_9_5.QB)={0}
+ v(xarray.xcell_9_6.Q)={0} v(xarray.xcell_9_6.QB)={vdd}
+ v(xarray.xcell_9_7.Q)={vdd} v(xarray.xcell_9_7.QB)={0}
+ v(xarray.xcell_9_8.Q)={0} v(xarray.xcell_9_8.QB)={vdd}
+ v(xarray.xcell_9_9.Q)={vdd} v(xarray.xcell_9_9.QB)={0}
+ v(xarray.xcell_9_10.Q)={0} v(xarray.xcell_9_10.QB)={vdd}
+ v(xarray.xcell_9_11.Q)={vdd} v(xarray.xcell_9_11.QB)={0}
+ v(xarray.xcell_9_12.Q)={0} v(xarray.xcell_9_12.QB)={vdd}
+ v(xarray.xcell_9_13.Q)={vdd} v(xarray.xcell_9_13.QB)={0}
+ v(xarray.xcell_9_14.Q)={0} v(xarray.xcell_9_14.QB)={vdd}
+ v(xarray.xcell_9_15.Q)={vdd} v(xarray.xcell_9_15.QB)={0}
.ic v(xarray.xcell_10_0.Q)={vdd} v(xarray.xcell_10_0.QB)={0}
+ v(xarray.xcell_10_1.Q)={0} v(xarray.xcell_10_1.QB)={vdd}
+ v(xarray.xcell_10_2.Q)={vdd} v(xarray.xcell_10_2.QB)={0}
+ v(xarray.xcell_10_3.Q)={0} v(xarray.xcell_10_3.QB)={vdd}
+ v(xarray.xcell_10_4.Q)={vdd} v(xarray.xcell_10_4.QB)={0}
+ v(xarray.xcell_10_5.Q)={0} v(xarray.xcell_10_5.QB)={vdd}
+ v(xarray.xcell_10_6.Q)={vdd} v(xarray.xcell_10_6.QB)={0}
+ v(xarray.xcell_10_7.Q)={0} v(xarray.xcell_10_7.QB)={vdd}
+ v(xarray.xcell_10_8.Q)={vdd} v(xarray.xcell_10_8.QB)={0}
+ v(xarray.xcell_10_9.Q)={0} v(xarray.xcell_10_9.QB)={vdd}
+ v(xarray.xcell_10_10.Q)={vdd} v(xarray.xcell_10_10.QB)={0}
+ v(xarray.xcell_10_11.Q)={0} v(xarray.xcell_10_11.QB)={vdd}
+ v(xarray.xcell_10_12.Q)={vdd} v(xarray.xcell_10_12.QB)={0}
+ v(xarray.xcell_10_13.Q)={0} v(xarray.xcell_10_13.QB)={vdd}
+ v(xarray.xcell_10_14.Q)={vdd} v(xarray.xcell_10_14.QB)={0}
+ v(xarray.xcell_10_15.Q)={0} v(xarray.xcell_10_15.QB)={vdd}
.ic v(xarray.xcell_11_0.Q)={0} v(xarray.xcell_11_0.QB)={vdd}
+ v(xarray.xcell_11_1.Q)={vdd} v(xarray.xcell_11_1.QB)={0}
+ v(xarray.xcell_11_2.Q)={0} v(xarray.xcell_11_2.QB)={vdd}
+ v(xarray.xcell_11_3.Q)={vdd} v(xarray.xcell_11_3.QB)={0}
+ v(xarray.xcell_11_4.Q)={0} v(xarray.xcell_11_4.QB)={vdd}
+ v(xarray.xcell_11_5.Q)={vdd} v(xarray.xcell_11_5.QB)={0}
+ v(xarray.xcell_11_6.Q)={0} v(xarray.xcell_11_6.QB)={vdd}
+ v(xarray.xcell_11_7.Q)={vdd} v(xarray.xcell_11_7.QB)={0}
+ v(xarray.xcell_11_8.Q)={0} v(xarray.xcell_11_8.QB)={vdd}
+ v(xarray.xcell_11_9.Q)={vdd} v(xarray.xcell_11_9.QB)={0}
+ v(xarray.xcell_11_10.Q)={0} v(xarray.xcell_11_10.QB)={vdd}
+ v(xarray.xcell_11_11.Q)={vdd} v(xarray.xcell_11_11.QB)={0}
+ v(xarray.xcell_11_12.Q)={0} v(xarray.xcell_11_12.QB)={vdd}
+ v(xarray.xcell_11_13.Q)={vdd} v(xarray.xcell_11_13.QB)={0}
+ v(xarray.xcell_11_14.Q)={0} v(xarray.xcell_11_14.QB)={vdd}
+ v(xarray.xcell_11_15.Q)={vdd} v(xarray.xcell_11_15.QB)={0}
.ic v(xarray.xcell_12_0.Q)={vdd} v(xarray.xcell_12_0.QB)={0}
+ v(xarray.xcell_12_1.Q)={0} v(xarray.xcell_12_1.QB)={vdd}
+ v(xarray.xcell_12_2.Q)={vdd} v(xarray.xcell_12_2.QB)={0}
+ v(xarray.xcell_12_3.Q)={0} v(xarray.xcell_12_3.QB)={vdd}
+ v(xarray.xcell_12_4.Q)={vdd} v(xarray.xcell_12_4.QB)={0}
+ v(xarray.xcell_12_5.Q)={0} v(xarray.xcell_12_5.QB)={vdd}
+ v(xarray.xcell_12_6.Q)={vdd} v(xarray.xcell_12_6.QB)={0}
+ v(xarray.xcell_12_7.Q)={0} v(xarray.xcell_12_7.QB)={vdd}
+ v(xarray.xcell_12_8.Q)={vdd} v(xarray.xcell_12_8.QB)={0}
+ v(xarray.xcell_12_9.Q)={0} v(xarray.xcell_12_9.QB)={vdd}
+ v(xarray.xcell_12_10.Q)={vdd} v(xarray.xcell_12_10.QB)={0}
+ v(xarray.xcell_12_11.Q)={0} v(xarray.xcell_12_11.QB)={vdd}
+ v(xarray.xcell_12_12.Q)={vdd} v(xarray.xcell_12_12.QB)={0}
+ v(xarray.xcell_12_13.Q)={0} v(xarray.xcell_12_13.QB)={vdd}
+ v(xarray.xcell_12_14.Q)={vdd} v(xarray.xcell_12_14.QB)={0}
+ v(xarray.xcell_12_15.Q)={0} v(xarray.xcell_12_15.QB)={vdd}
.ic v(xarray.xcell_13_0.Q)={0} v(xarray.xcell_13_0.QB)={vdd}
+ v(xarray.xcell_13_1.Q)={vdd} v(xarray.xcell_13_1.QB)={0}
+ v(xarray.xcell_13_2.Q)={0} v(xarray.xcell_13_2.QB)={vdd}
+ v(xarray.xcell_13_3.Q)={vdd} v(xarray.xcell_13_3.QB)={0}
+ v(xarray.xcell_13_4.Q)={0} v(xarray.xcell_13_4.QB)={vdd}
+ v(xarray.xcell_13_5.Q)={vdd} v(xarray.xcell_13_5.QB)={0}
+ v(xarray.xcell_13_6.Q)={0} v(xarray.xcell_13_6.QB)={vdd}
+ v(xarray.xcell_13_7.Q)={vdd} v(xarray.xcell_13_7.QB)={0}
+ v(xarray.xcell_13_8.Q)={0} v(xarray.xcell_13_8.QB)={vdd}
+ v(xarray.xcell_13_9.Q)={vdd} v(xarray.xcell_13_9.QB)={0}
+ v(xarray.xcell_13_10.Q)={0} v(xarray.xcell_13_10.QB)={vdd}
+ v(xarray.xcell_13_11.Q)={vdd} v(xarray.xcell_13_11.QB)={0}
+ v(xarray.xcell_13_12.Q)={0} v(xarray.xcell_13_12.QB)={vdd}
+ v(xarray.xcell_13_13.Q)={vdd} v(xarray.xcell_13_13.QB)={0}
+ v(xarray.xcell_13_14.Q)={0} v(xarray.xcell_13_14.QB)={vdd}
+ v(xarray.xcell_13_15.Q)={vdd} v(xarray.xcell_13_15.QB)={0}
.ic v(xarray.xcell_14_0.Q)={vdd} v(xarray.xcell_14_0.QB)={0}
+ v(xarray.xcell_14_1.Q)={0} v(xarray.xcell_14_1.QB)={vdd}
+ v(xarray.xcell_14_2.Q)={vdd} v(xarray.xcell_14_2.QB)={0}
+ v(xarray.xcell_14_3.Q)={0} v(xarray.xcell_14_3.QB)={vdd}
+ v(xarray.xcell_14_4.Q)={vdd} v(xarray.xcell_14_4.QB)={0}
+ v(xarray.xcell_14_5.Q)={0} v(xarray.xcell_14_5.QB)={vdd}
+ v(xarray.xcell_14_6.Q)={vdd} v(xarray.xcell_14_6.QB)={0}
+ v(xarray.xcell_14_7.Q)={0} v(xarray.xcell_14_7.QB)={vdd}
+ v(xarray.xcell_14_8.Q)={vdd} v(xarray.xcell_14_8.QB)={0}
+ v(xarray.xcell_14_9.Q)={0} v(xarray.xcell_14_9.QB)={vdd}
+ v(xarray.xcell_14_10.Q)={vdd} v(xarray.xcell_14_10.QB)={0}
+ v(xarray.xcell_14_11.Q)={0} v(xarray.xcell_14_11.QB)={vdd}
+ v(xarray.xcell_14_12.Q)={vdd} v(xarray.xcell_14_12.QB)={0}
+ v(xarray.xcell_14_13.Q)={0} v(xarray.xcell_14_13.QB)={vdd}
+ v(xarray.xcell_14_14.Q)={vdd} v(xarray.xcell_14_14.QB)={0}
+ v(xarray.xcell_14_15.Q)={0} v(xarray.xcell_14_15.QB)={vdd}
.ic v(xarray.xcell_15_0.Q)={0} v(xarray.xcell_15_0.QB)={vdd}
+ v(xarray.xcell_15_1.Q)={vdd} v(xarray.xcell_15_1.QB)={0}
+ v(xarray.xcell_15_2.Q)={0} v(xarray.xcell_15_2.QB)={vdd}
+ v(xarray.xcell_15_3.Q)={vdd} v(xarray.xcell_15_3.QB)={0}
+ v(xarray.xcell_15_4.Q)={0} v(xarray.xcell_15_4.QB)={vdd}
+ v(xarray.xcell_15_5.Q)={vdd} v(xarray.xcell_15_5.QB)={0}
+ v(xarray.xcell_15_6.Q)={0} v(xarray.xcell_15_6.QB)={vdd}
+ v(xarray.xcell_15_7.Q)={vdd} v(xarray.xcell_15_7.QB)={0}
+ v(xarray.xcell_15_8.Q)={0} v(xarray.xcell_15_8.QB)={vdd}
+ v(xarray.xcell_15_9.Q)={vdd} v(xarray.xcell_15_9.QB)={0}
+ v(xarray.xcell_15_10.Q)={0} v(xarray.xcell_15_10.QB)={vdd}
+ v(xarray.xcell_15_11.Q)={vdd} v(xarray.xcell_15_11.QB)={0}
+ v(xarray.xcell_15_12.Q)={0} v(xarray.xcell_15_12.QB)={vdd}
+ v(xarray.xcell_15_13.Q)={vdd} v(xarray.xcell_15_13.QB)={0}
+ v(xarray.xcell_15_14.Q)={0} v(xarray.xcell_15_14.QB)={vdd}
+ v(xarray.xcell_15_15.Q)={vdd} v(xarray.xcell_15_15.QB)={0}

.tran 5p 1.2n

* The bitline is held, so the current settles within the wordline's rise
.control
save i(Vsense)
run
meas tran read_current avg i(Vsense) from=0.9n to=1.2n
let read_ua = -read_current * 1e6
print read_ua
.endc
