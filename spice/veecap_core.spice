* ==============================================================================
*  veecap_core.spice   analog core of the veecap macro
* ==============================================================================

.subckt veecap_core START WE MODE_R RA0 RA1 RA2 RA3 CA0 CA1 WD0 WD1 WD2 WD3
+ OE OEB DONE Q0 Q1 Q2 Q3 VDD VSS

* ------------------------------------------------------------------------------
*  Array and replica column
* ------------------------------------------------------------------------------

xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RWL RBL VDD VSS array

* ------------------------------------------------------------------------------
*  Decoders and timing
* ------------------------------------------------------------------------------

xrowdec RA0 RA1 RA2 RA3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS rowdec
xcoldec CA0 CA1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS coldec
xtiming START WE MODE_R RBL RWL PCHB WLE WEN SAE LOAD DONE VDD VSS timing

* ------------------------------------------------------------------------------
*  Bit slices
* ------------------------------------------------------------------------------

xcolumn0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD0 WEN LOAD OE OEB Q0 VDD VSS column
xcolumn1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD1 WEN LOAD OE OEB Q1 VDD VSS column
xcolumn2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD2 WEN LOAD OE OEB Q2 VDD VSS column
xcolumn3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15
+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ SAE WD3 WEN LOAD OE OEB Q3 VDD VSS column

.ends veecap_core
