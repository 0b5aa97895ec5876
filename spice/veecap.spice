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
* output delay is the routed control's CE to START at ss_hot (0.952 ns on
* the access bench), less the 0.133 ns of the pin buffer, bridges and net
* buffer.
*
* Both bridges work on levels scaled by the supply, as a CMOS gate on VDD
* does, so that no control net is driven above its buffer's ramping supply.

* Pin levels as fractions of VDD
bscale_done  s_done  0 v = v(done_b)/max(v(VDD), 0.2)
bscale_d3    s_d3    0 v = v(d3_b)/max(v(VDD), 0.2)
bscale_d2    s_d2    0 v = v(d2_b)/max(v(VDD), 0.2)
bscale_d1    s_d1    0 v = v(d1_b)/max(v(VDD), 0.2)
bscale_d0    s_d0    0 v = v(d0_b)/max(v(VDD), 0.2)
bscale_a5    s_a5    0 v = v(a5_b)/max(v(VDD), 0.2)
bscale_a4    s_a4    0 v = v(a4_b)/max(v(VDD), 0.2)
bscale_a3    s_a3    0 v = v(a3_b)/max(v(VDD), 0.2)
bscale_a2    s_a2    0 v = v(a2_b)/max(v(VDD), 0.2)
bscale_a1    s_a1    0 v = v(a1_b)/max(v(VDD), 0.2)
bscale_a0    s_a0    0 v = v(a0_b)/max(v(VDD), 0.2)
bscale_mode  s_mode  0 v = v(mode_b)/max(v(VDD), 0.2)
bscale_oeb   s_oeb   0 v = v(oeb_b)/max(v(VDD), 0.2)
bscale_web   s_web   0 v = v(web_b)/max(v(VDD), 0.2)
bscale_csb   s_csb   0 v = v(csb_b)/max(v(VDD), 0.2)
bscale_ce    s_ce    0 v = v(ce_b)/max(v(VDD), 0.2)

aadc [s_done s_d3 s_d2 s_d1 s_d0 s_a5 s_a4 s_a3 s_a2 s_a1 s_a0 s_mode s_oeb s_web s_csb s_ce]
+ [l_done l_d3 l_d2 l_d1 l_d0 l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_mode l_oeb l_web l_csb l_ce] pin_bridge
actrl [l_done l_d3 l_d2 l_d1 l_d0 l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_mode l_oeb l_web l_csb l_ce]
+ [l_oe l_wd3 l_wd2 l_wd1 l_wd0 l_ca1 l_ca0 l_ra3 l_ra2 l_ra1 l_ra0 l_mode_r l_we l_start] control
adac [l_oe l_wd3 l_wd2 l_wd1 l_wd0 l_ca1 l_ca0 l_ra3 l_ra2 l_ra1 l_ra0 l_mode_r l_we l_start]
+ [u_oe u_wd3 u_wd2 u_wd1 u_wd0 u_ca1 u_ca0 u_ra3 u_ra2 u_ra1 u_ra0 u_mode_r u_we u_start] net_bridge

* Control levels back to VDD
bscale_oe     oe_d     0 v = v(u_oe)*v(VDD)
bscale_wd3    wd3_d    0 v = v(u_wd3)*v(VDD)
bscale_wd2    wd2_d    0 v = v(u_wd2)*v(VDD)
bscale_wd1    wd1_d    0 v = v(u_wd1)*v(VDD)
bscale_wd0    wd0_d    0 v = v(u_wd0)*v(VDD)
bscale_ca1    ca1_d    0 v = v(u_ca1)*v(VDD)
bscale_ca0    ca0_d    0 v = v(u_ca0)*v(VDD)
bscale_ra3    ra3_d    0 v = v(u_ra3)*v(VDD)
bscale_ra2    ra2_d    0 v = v(u_ra2)*v(VDD)
bscale_ra1    ra1_d    0 v = v(u_ra1)*v(VDD)
bscale_ra0    ra0_d    0 v = v(u_ra0)*v(VDD)
bscale_mode_r mode_r_d 0 v = v(u_mode_r)*v(VDD)
bscale_we     we_d     0 v = v(u_we)*v(VDD)
bscale_start  start_d  0 v = v(u_start)*v(VDD)

.model pin_bridge adc_bridge in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p
.model control    d_cosim    simulation="$ROOT/build/cosim/veecap_ctrl.so" delay=0.82n
.model net_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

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
