* ==============================================================================
*  veecap.spice   veecap macro with its access control
* ==============================================================================

.subckt veecap CE CSB WEB OEB MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ Q0 Q1 Q2 Q3 VDD VSS

* ------------------------------------------------------------------------------
*  Pin buffers
* ------------------------------------------------------------------------------

xbuf_ce   ce_b   CE   VDD VSS sg13g2_buf_1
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

* DONE reaches its bridge through a kit buffer too: straight from the timing
* block it rose slowly through the bridge threshold during the supply ramp,
* and ngspice stopped with too small a timestep
xbuf_done done_b DONE VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
*  Access control
* ------------------------------------------------------------------------------

* d_cosim vectors run from the most significant bit down. The control's
* output delay stands in for the clock buffer and register at ss_hot until
* the synthesized control runs in transistors. The adc_bridge loads each
* input with 1 pF unless told otherwise, so it is given a flop's 2 fF.
aadc [done_b d3_b d2_b d1_b d0_b a5_b a4_b a3_b a2_b a1_b a0_b mode_b oeb_b web_b csb_b ce_b]
+ [l_done l_d3 l_d2 l_d1 l_d0 l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_mode l_oeb l_web l_csb l_ce] pin_bridge
actrl [l_done l_d3 l_d2 l_d1 l_d0 l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_mode l_oeb l_web l_csb l_ce]
+ [l_oe l_wd3 l_wd2 l_wd1 l_wd0 l_ca1 l_ca0 l_ra3 l_ra2 l_ra1 l_ra0 l_mode_r l_we l_start] control
adac [l_oe l_wd3 l_wd2 l_wd1 l_wd0 l_ca1 l_ca0 l_ra3 l_ra2 l_ra1 l_ra0 l_mode_r l_we l_start]
+ [oe_d wd3_d wd2_d wd1_d wd0_d ca1_d ca0_d ra3_d ra2_d ra1_d ra0_d mode_r_d we_d start_d] net_bridge

.model pin_bridge adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p input_load=2f
.model control    d_cosim    simulation="$ROOT/build/cosim/veecap_ctrl.so" delay=1.0n
.model net_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
*  Control net buffers
* ------------------------------------------------------------------------------

xbuf_start  START  start_d  VDD VSS sg13g2_buf_1
xbuf_we     WE     we_d     VDD VSS sg13g2_buf_1
xbuf_mode_r MODE_R mode_r_d VDD VSS sg13g2_buf_1
xbuf_ra0    RA0    ra0_d    VDD VSS sg13g2_buf_1
xbuf_ra1    RA1    ra1_d    VDD VSS sg13g2_buf_1
xbuf_ra2    RA2    ra2_d    VDD VSS sg13g2_buf_1
xbuf_ra3    RA3    ra3_d    VDD VSS sg13g2_buf_1
xbuf_ca0    CA0    ca0_d    VDD VSS sg13g2_buf_1
xbuf_ca1    CA1    ca1_d    VDD VSS sg13g2_buf_1
xbuf_wd0    WD0    wd0_d    VDD VSS sg13g2_buf_1
xbuf_wd1    WD1    wd1_d    VDD VSS sg13g2_buf_1
xbuf_wd2    WD2    wd2_d    VDD VSS sg13g2_buf_1
xbuf_wd3    WD3    wd3_d    VDD VSS sg13g2_buf_1
xbuf_oe     OE     oe_d     VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
*  Analog core
* ------------------------------------------------------------------------------

* OEB reaches the output latches straight from its pin buffer, so Q is held
* at 0 in transistors whatever the control's state.
xcore START WE MODE_R RA0 RA1 RA2 RA3 CA0 CA1 WD0 WD1 WD2 WD3
+ OE oeb_b DONE Q0 Q1 Q2 Q3 VDD VSS veecap_core

.ends veecap
