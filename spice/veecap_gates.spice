* ==============================================================================
*  veecap_gates.spice   veecap macro with its routed control in transistors
* ==============================================================================

* The control is the flow's routed netlist, built by make gates into
* build/gates/veecap_ctrl.spice, which the deck includes. Its own clock
* buffer on CE and START's buffer come with it.

.subckt veecap CE CSB WEB OEB MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ Q0 Q1 Q2 Q3 VDD VSS

* ------------------------------------------------------------------------------
*  Pin buffers
* ------------------------------------------------------------------------------

xbuf_ce   ce_b   CE   VDD VSS sg13g2_buf_4
xbuf_csb  csb_b  CSB  VDD VSS sg13g2_buf_1
xbuf_web  web_b  WEB  VDD VSS sg13g2_buf_1
xbuf_oeb  oeb_b  OEB  VDD VSS sg13g2_buf_1
xbuf_mode mode_b MODE VDD VSS sg13g2_buf_1
xbuf_a0   a0_b   A0   VDD VSS sg13g2_buf_1
xbuf_a1   a1_b   A1   VDD VSS sg13g2_buf_1
xbuf_a2   a2_b   A2   VDD VSS sg13g2_buf_1
xbuf_a3   a3_b   A3   VDD VSS sg13g2_buf_1
xbuf_a4   a4_b   A4   VDD VSS sg13g2_buf_1
xbuf_a5   a5_b   A5   VDD VSS sg13g2_buf_1
xbuf_d0   d0_b   D0   VDD VSS sg13g2_buf_1
xbuf_d1   d1_b   D1   VDD VSS sg13g2_buf_1
xbuf_d2   d2_b   D2   VDD VSS sg13g2_buf_1
xbuf_d3   d3_b   D3   VDD VSS sg13g2_buf_1

* CE's pin buffer drives the control's clock root, one sg13g2_buf_4, and
* about 40 um of wire. With sg13g2_buf_1 here the tt access run stopped with
* too small a timestep on ce_b at a CE fall, and with sg13g2_buf_2 the
* ff_cold access run stopped the same way on CSB's pin buffer at a CE edge.
Xwire_ce  ce_b   VSS  cparasitic C=6f

* DONE runs back from the timing block along START's route
xbuf_done done_b DONE VDD VSS sg13g2_buf_1
Xwire_done DONE  VSS  cparasitic C=20f

* ------------------------------------------------------------------------------
*  Access control
* ------------------------------------------------------------------------------

xctrl ce_b csb_b web_b oeb_b mode_b a5_b a4_b a3_b a2_b a1_b a0_b
+ d3_b d2_b d1_b d0_b done_b START WE MODE_R RA3 RA2 RA1 RA0
+ CA1 CA0 WD3 WD2 WD1 WD0 OE VDD VSS veecap_ctrl

* ------------------------------------------------------------------------------
*  Control net wires
* ------------------------------------------------------------------------------

* The control's registers and START's buffer, sized by the flow for these
* wires, drive the analog core, so no second buffer adds to CE to START.

* START and WE cross to the timing block, about 130 um at 0.15 fF/um
Xwire_start  START  VSS cparasitic C=20f
Xwire_we     WE     VSS cparasitic C=20f
Xwire_mode_r MODE_R VSS cparasitic C=20f

* Row address to the predecoders beside the array, about 100 um
Xwire_ra0    RA0    VSS cparasitic C=15f
Xwire_ra1    RA1    VSS cparasitic C=15f
Xwire_ra2    RA2    VSS cparasitic C=15f
Xwire_ra3    RA3    VSS cparasitic C=15f

* Column address to the column decoder, about 100 um
Xwire_ca0    CA0    VSS cparasitic C=15f
Xwire_ca1    CA1    VSS cparasitic C=15f

* Data to its bit slice, up to 160 um to the far slice
Xwire_wd0    WD0    VSS cparasitic C=15f
Xwire_wd1    WD1    VSS cparasitic C=18f
Xwire_wd2    WD2    VSS cparasitic C=21f
Xwire_wd3    WD3    VSS cparasitic C=24f

* OE runs past all four output latches, about 160 um
Xwire_oe     OE     VSS cparasitic C=24f

* ------------------------------------------------------------------------------
*  Analog core
* ------------------------------------------------------------------------------

* OEB reaches the output latches straight from its pin buffer, so Q is held
* at 0 in transistors whatever the control's state.
xcore START WE MODE_R RA0 RA1 RA2 RA3 CA0 CA1 WD0 WD1 WD2 WD3
+ OE oeb_b DONE Q0 Q1 Q2 Q3 VDD VSS veecap_core

.ends veecap
