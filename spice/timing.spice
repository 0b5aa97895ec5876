* ==============================================================================
*  timing.spice   self-timing with replica bitline and taps
* ==============================================================================

.subckt timing START WE MODE_R RBL RWL PCHB WLE WEN SAE LOAD DONE VDD VSS

* ------------------------------------------------------------------------------
*  Input buffers
* ------------------------------------------------------------------------------

* START drives the precharge driver through one stage of its own, small to
* keep START's load on the control light
xstart_inv  START      startb     VDD VSS inverter
xactive     startb     active     VDD VSS inverter
xwe_inv     WE         web        VDD VSS inverter
xwe_buf     web        we_int     VDD VSS inverter
xmode_inv   MODE_R     modeb      VDD VSS inverter
xmode_buf   modeb      mode_int   VDD VSS inverter

* Low through a fast read, held for the whole cycle
xfast_nand  web        modeb      not_fast   VDD VSS nand2
xfast_inv   not_fast   fast       VDD VSS inverter

* ------------------------------------------------------------------------------
*  Precharge release
* ------------------------------------------------------------------------------

* One driver for about 65 fF of precharge gates and wire. The release then
* takes 0.17 ns from START at tt, against 0.12 ns with two drivers behind a
* driver, which the access can spare.
xpchb_drv0  startb     PCHB       VDD VSS driver
xrbl_pre    RBL        PCHB       VDD     replica_precharge

* PCHB across the macro: about 61 um at 0.15 fF/um
Xwire_pchb  PCHB       VSS        cparasitic C=9f

* Sensed on the driven net, so that no wordline or write driver starts before
* the precharge devices are off
xpchb_sense PCHB       pchb_offb  VDD VSS inverter
xpchb_off   pchb_offb  pchb_off   VDD VSS inverter

* ------------------------------------------------------------------------------
*  Replica trip
* ------------------------------------------------------------------------------

* RBL stays low until the precharge returns, so every stop below holds
* without a latch and the block has no state to clear at power-up

* A fast read ends here, one stage from RBL, on WLE and SAE together
xrbl_stop   not_fast   RBL        rbl_stop   VDD VSS trip_nor2
xrbl_ok     rbl_stop   rbl_ok     VDD VSS inverter

* The taps start from a trip of their own. It is held low in a fast read,
* which uses none of the taps, so its four gate loads stay still.
xtrip_gate  fast       RBL        rtrip_gate VDD VSS nor2

* ------------------------------------------------------------------------------
*  Margin read tap
* ------------------------------------------------------------------------------

* Gated by the mode, so its delay stage stays still in fast reads
xmargin_gate  rtrip_gate mode_int   margin_gateb VDD VSS nand2
xmargin_go    margin_gateb margin_go VDD VSS inverter
xmargin_delay margin_go  read_late  VDD VSS delay_stage
xmargin_ok    read_late  web        margin_ok  VDD VSS nand2
xmargin_stop  margin_ok  margin_stop VDD VSS inverter

* ------------------------------------------------------------------------------
*  Write tap
* ------------------------------------------------------------------------------

* The write chain starts only in a write, since its eight loaded stages
* toggling in every read cost about half a picojoule
xwrite_gate    rtrip_gate we_int       write_gateb VDD VSS nand2
xwrite_go      write_gateb write_go    VDD VSS inverter

* Fast write pulse
xwrite_delay1  write_go   write_delay1 VDD VSS delay_stage
xwrite_delay2  write_delay1 write_delay2 VDD VSS delay_stage
xwrite_delay3  write_delay2 write_delay3 VDD VSS delay_stage
xwrite_delay4  write_delay3 write_fast VDD VSS delay_stage

* Margin write pulse, gated by the mode so that its four stages stay still
* in fast writes
xextra_gate    write_fast mode_int     extra_gateb VDD VSS nand2
xextra_go      extra_gateb extra_go    VDD VSS inverter
xwrite_extra1  extra_go   write_extra1 VDD VSS delay_stage
xwrite_extra2  write_extra1 write_extra2 VDD VSS delay_stage
xwrite_extra3  write_extra2 write_extra3 VDD VSS delay_stage
xwrite_extra4  write_extra3 write_late VDD VSS delay_stage

* Gated with the trip as well, so that the stop falls as soon as RBL
* recovers and DONE does not wait for the delay lines to clear
xwrite_fast  write_fast  modeb      rtrip_gate write_fastb VDD VSS nand3
xwrite_late  write_late  mode_int   rtrip_gate write_lateb VDD VSS nand3
xwrite_stop  write_fastb write_lateb write_stop VDD VSS nand2
xwrite_ok    write_stop  write_ok   VDD VSS inverter

* ------------------------------------------------------------------------------
*  Wordline enable
* ------------------------------------------------------------------------------

* WLE reaches every row driver directly. It rises once the precharge is off
* and falls on the first stop, so a fast read wordline ends three stages
* after RBL trips instead of going back through the predecoders.
xwl_hold    pchb_off   margin_ok  write_ok   wl_hold VDD VSS nand3_wide
xwle        wl_hold    rbl_stop   WLE        VDD VSS nor2_wide

* ------------------------------------------------------------------------------
*  Sense enable and output latch load
* ------------------------------------------------------------------------------

* Both read stops fire in reads only. SAE falls once RBL is precharged again,
* after the sense amplifiers have long resolved.
xsae_nor    rbl_stop   margin_stop saeb      VDD VSS nor2
xsae_drv    saeb       SAE        VDD VSS driver
Xwire_sae   SAE        VSS        cparasitic C=9f

* LOAD opens two stages after SAE and closes with it. The output latch takes
* no value while both sense outputs are still high, so LOAD need not wait for
* the sense amplifiers to resolve.
xload_inv   SAE        loadb      VDD VSS inverter
xload_drv   loadb      LOAD       VDD VSS inverter
Xwire_load  LOAD       VSS        cparasitic C=9f

* ------------------------------------------------------------------------------
*  Write enable
* ------------------------------------------------------------------------------

* WEN holds until the replica wordline is down, so the write drivers release
* the bitlines only after the cells are closed
xready_nand active     pchb_off   readyb  VDD VSS nand2
xready      readyb     ready      VDD VSS inverter
xfired      rbl_ok     margin_ok  write_ok   fired VDD VSS nand3
xrwl_low    RWL        rwl_low    VDD VSS inverter
xend_nand   fired      rwl_low    endb    VDD VSS nand2
xwen_nand   we_int     ready      endb    wenb VDD VSS nand3
xwen_drv    wenb       WEN        VDD VSS driver
Xwire_wen   WEN        VSS        cparasitic C=9f
xwen_off    WEN        wen_off    VDD VSS inverter

* ------------------------------------------------------------------------------
*  Done
* ------------------------------------------------------------------------------

* A read is done once LOAD is open, a write once its driver is off
xend        endb       end        VDD VSS inverter
xread_done  loadb      web        read_done VDD VSS nand2
xdone_nand  end        wen_off    read_done doneb VDD VSS nand3
xdone       doneb      DONE       VDD VSS inverter

.ends timing
