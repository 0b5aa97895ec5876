* ==============================================================================
*  rowdec.spice   row decoder with replica wordline path
* ==============================================================================

.subckt rowdec RA0 RA1 RA2 RA3 EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* ------------------------------------------------------------------------------
*  Predecoders
* ------------------------------------------------------------------------------

xpredec_low  RA1 RA0 EN PA0 PA1 PA2 PA3 VDD VSS predec
xpredec_high RA3 RA2 EN PB0 PB1 PB2 PB3 VDD VSS predec

* Predecoded lines: about 80 um along the rows at 0.15 fF/um
Xwire_pa0 PA0 VSS cparasitic C=12f
Xwire_pa1 PA1 VSS cparasitic C=12f
Xwire_pa2 PA2 VSS cparasitic C=12f
Xwire_pa3 PA3 VSS cparasitic C=12f
Xwire_pb0 PB0 VSS cparasitic C=12f
Xwire_pb1 PB1 VSS cparasitic C=12f
Xwire_pb2 PB2 VSS cparasitic C=12f
Xwire_pb3 PB3 VSS cparasitic C=12f

* ------------------------------------------------------------------------------
*  Row drivers, row 4*b + a on lines PB(b) and PA(a)
* ------------------------------------------------------------------------------

xrow0   PB0 PA0 WL0   VDD VSS rowdrv
xrow1   PB0 PA1 WL1   VDD VSS rowdrv
xrow2   PB0 PA2 WL2   VDD VSS rowdrv
xrow3   PB0 PA3 WL3   VDD VSS rowdrv
xrow4   PB1 PA0 WL4   VDD VSS rowdrv
xrow5   PB1 PA1 WL5   VDD VSS rowdrv
xrow6   PB1 PA2 WL6   VDD VSS rowdrv
xrow7   PB1 PA3 WL7   VDD VSS rowdrv
xrow8   PB2 PA0 WL8   VDD VSS rowdrv
xrow9   PB2 PA1 WL9   VDD VSS rowdrv
xrow10  PB2 PA2 WL10  VDD VSS rowdrv
xrow11  PB2 PA3 WL11  VDD VSS rowdrv
xrow12  PB3 PA0 WL12  VDD VSS rowdrv
xrow13  PB3 PA1 WL13  VDD VSS rowdrv
xrow14  PB3 PA2 WL14  VDD VSS rowdrv
xrow15  PB3 PA3 WL15  VDD VSS rowdrv

* ------------------------------------------------------------------------------
*  Replica wordline path
* ------------------------------------------------------------------------------

* A copy of one predecoder with its address held at 3, so that PR3 follows EN
* through the same gates as a selected line
xpredec_replica VDD VDD EN PR0 PR1 PR2 PR3 VDD VSS predec
Xwire_pr3 PR3 VSS cparasitic C=12f

* Both NAND inputs switch together, as in a selected row. The two dummy drivers
* bring PR3 to the four NAND inputs of a real line.
xrow_replica PR3 PR3 RWL        VDD VSS rowdrv
xrow_dummy0  PR3 VSS dummy_wl0  VDD VSS rowdrv
xrow_dummy1  PR3 VSS dummy_wl1  VDD VSS rowdrv

* Matched wordline load. The array puts 4 pass gates and 3 fF of wire on RWL,
* and a real row has 32 pass gates and 9 fF. The other 28 pass gates are
* gates alone, since dummy cells with their bitlines held at VDD drew about
* 1 mA through their pass gates while RWL was up.
xload0   RWL VSS wl_load
xload1   RWL VSS wl_load
xload2   RWL VSS wl_load
xload3   RWL VSS wl_load
xload4   RWL VSS wl_load
xload5   RWL VSS wl_load
xload6   RWL VSS wl_load
xload7   RWL VSS wl_load
xload8   RWL VSS wl_load
xload9   RWL VSS wl_load
xload10  RWL VSS wl_load
xload11  RWL VSS wl_load
xload12  RWL VSS wl_load
xload13  RWL VSS wl_load
Xwire_rwl RWL VSS cparasitic C=6f

.ends rowdec
