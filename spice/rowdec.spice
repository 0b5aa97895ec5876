* ==============================================================================
*  rowdec.spice   row decoder with replica wordline path
* ==============================================================================

.subckt rowdec RA0 RA1 RA2 RA3 WLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* ------------------------------------------------------------------------------
*  Predecoders
* ------------------------------------------------------------------------------

* The predecoders are static. The address settles ahead of START, so the row
* select is ready long before the precharge is off and WLE rises.
xpredec_low  RA1 RA0 PA0 PA1 PA2 PA3 VDD VSS predec
xpredec_high RA3 RA2 PB0 PB1 PB2 PB3 VDD VSS predec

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

xrow0   PB0 PA0 WLE WL0   VDD VSS rowdrv
xrow1   PB0 PA1 WLE WL1   VDD VSS rowdrv
xrow2   PB0 PA2 WLE WL2   VDD VSS rowdrv
xrow3   PB0 PA3 WLE WL3   VDD VSS rowdrv
xrow4   PB1 PA0 WLE WL4   VDD VSS rowdrv
xrow5   PB1 PA1 WLE WL5   VDD VSS rowdrv
xrow6   PB1 PA2 WLE WL6   VDD VSS rowdrv
xrow7   PB1 PA3 WLE WL7   VDD VSS rowdrv
xrow8   PB2 PA0 WLE WL8   VDD VSS rowdrv
xrow9   PB2 PA1 WLE WL9   VDD VSS rowdrv
xrow10  PB2 PA2 WLE WL10  VDD VSS rowdrv
xrow11  PB2 PA3 WLE WL11  VDD VSS rowdrv
xrow12  PB3 PA0 WLE WL12  VDD VSS rowdrv
xrow13  PB3 PA1 WLE WL13  VDD VSS rowdrv
xrow14  PB3 PA2 WLE WL14  VDD VSS rowdrv
xrow15  PB3 PA3 WLE WL15  VDD VSS rowdrv

* WLE along the 16 row drivers and the replica driver, about 80 um
Xwire_wleb WLE VSS cparasitic C=12f

* ------------------------------------------------------------------------------
*  Replica wordline path
* ------------------------------------------------------------------------------

* A row driver with its select held on, so RWL follows WLE through the same
* NAND and driver as a selected wordline.
xrow_replica VDD VDD WLE RWL VDD VSS rowdrv

* Matched wordline load. The array puts 8 pass gates and 6 fF of wire on RWL,
* and a real row has 32 pass gates and 9 fF. The other 24 pass gates are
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
Xwire_rwl RWL VSS cparasitic C=3f

.ends rowdec
