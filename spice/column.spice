* ==============================================================================
*  column.spice   one bit slice of the column periphery
* ==============================================================================

.subckt column BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCHB
+ SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 SAE WD WEN LOAD OE OEB Q VDD VSS

* ------------------------------------------------------------------------------
*  Bitline precharge
* ------------------------------------------------------------------------------

xpre0  BL0  BLB0  PCHB  VDD  precharge
xpre1  BL1  BLB1  PCHB  VDD  precharge
xpre2  BL2  BLB2  PCHB  VDD  precharge
xpre3  BL3  BLB3  PCHB  VDD  precharge

* ------------------------------------------------------------------------------
*  Column mux
* ------------------------------------------------------------------------------

xmux0  BL0  BLB0  DL  DLB  SEL0  SELB0  VDD  VSS  colmux
xmux1  BL1  BLB1  DL  DLB  SEL1  SELB1  VDD  VSS  colmux
xmux2  BL2  BLB2  DL  DLB  SEL2  SELB2  VDD  VSS  colmux
xmux3  BL3  BLB3  DL  DLB  SEL3  SELB3  VDD  VSS  colmux

* ------------------------------------------------------------------------------
*  Data lines
* ------------------------------------------------------------------------------

* The data lines get a precharge of their own, because they float while the
* column selects change and a write leaves one of them at ground.
xpred  DL   DLB   PCHB  VDD  precharge

* wire over four column pitches and into the sense amplifier, about 30 um
xwdl   DL   VSS  cparasitic  C=4f
xwdlb  DLB  VSS  cparasitic  C=4f

* ------------------------------------------------------------------------------
*  Read and write
* ------------------------------------------------------------------------------

xsa    DL   DLB   SAE   OUT   OUTB  VDD  VSS  sense_amp
xwd    DL   DLB   WD    WEN   VDD   VSS  write_driver
xol    OUT  OUTB  LOAD  OE    OEB   Q    VDD  VSS  out_latch

.ends
