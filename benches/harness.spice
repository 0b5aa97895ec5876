* ==============================================================================
*  harness.spice   whole macro with its supply, pin drivers and loads
* ==============================================================================

.include ../spice/veecap_core.spice
.include ../spice/array.spice
.include ../spice/column.spice
.include ../spice/rowdec.spice
.include ../spice/timing.spice

* ------------------------------------------------------------------------------
*  Macro
* ------------------------------------------------------------------------------

* Supply and pins come with the bench's stimulus
xdut CE CSB WEB OEB MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD 0 veecap

* ------------------------------------------------------------------------------
*  Output loads
* ------------------------------------------------------------------------------

xload0 sink0 Q0 VDD 0 sg13g2_buf_1
xload1 sink1 Q1 VDD 0 sg13g2_buf_1
xload2 sink2 Q2 VDD 0 sg13g2_buf_1
xload3 sink3 Q3 VDD 0 sg13g2_buf_1
xwire0 Q0 0 cparasitic C=20f
xwire1 Q1 0 cparasitic C=20f
xwire2 Q2 0 cparasitic C=20f
xwire3 Q3 0 cparasitic C=20f

* ------------------------------------------------------------------------------
*  Bench constants for the measurement scripts
* ------------------------------------------------------------------------------

vconst_tcyc   TCYC   0 {tcyc}
vconst_tstart TSTART 0 {tstart}
