* ==============================================================================
*  veecap_gates.spice   veecap macro with its routed control in transistors
* ==============================================================================

* The control is the flow's routed netlist, built by make gates into
* build/gates/veecap_ctrl.spice, which the deck includes. Its own clock
* buffer on CE, which is also CE's pin buffer, and START's buffer come
* with it.

.subckt veecap CE CSB WEB OEB MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ Q0 Q1 Q2 Q3 VDD VSS

* ------------------------------------------------------------------------------
*  Pin buffers
* ------------------------------------------------------------------------------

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

* CE has no pin buffer of its own. The control's clock root, an
* sg13g2_buf_4, sits at the pin and takes its place, since a second buf_4
* in front of it cost about 40 fJ a read and one buffer delay of CE to
* START. An sg13g2_buf_1 or sg13g2_buf_2 on CE in front of the root had
* stopped the tt and ff_cold access runs with too small a timestep.
Xwire_ce  CE     VSS  cparasitic C=6f

* DONE runs back from the timing block along START's route
xbuf_done done_b DONE VDD VSS sg13g2_buf_1
Xwire_done DONE  VSS  cparasitic C=20f

* ------------------------------------------------------------------------------
*  Access control
* ------------------------------------------------------------------------------

xctrl CE csb_b web_b oeb_b mode_b a5_b a4_b a3_b a2_b a1_b a0_b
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
