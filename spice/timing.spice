* ==============================================================================
*  timing.spice   self-timing with replica bitline and taps
* ==============================================================================

.subckt timing START WE MODE_R RBL RWL PCHB EN WEN SAE LOAD DONE VDD VSS

* ------------------------------------------------------------------------------
*  Input buffers
* ------------------------------------------------------------------------------

xstart_inv  START      startb     VDD VSS inverter
xactive     startb     active     VDD VSS inverter
xwe_inv     WE         web        VDD VSS inverter
xwe_buf     web        we_int     VDD VSS inverter
xmode_inv   MODE_R     modeb      VDD VSS inverter
xmode_buf   modeb      mode_int   VDD VSS inverter

* ------------------------------------------------------------------------------
*  Precharge release
* ------------------------------------------------------------------------------

xpchb_pre   active     pchb_pre   VDD VSS driver

* Two drivers for about 70 fF of precharge gates and wire
xpchb_drv0  pchb_pre   PCHB       VDD VSS driver
xpchb_drv1  pchb_pre   PCHB       VDD VSS driver
xrbl_pre    RBL        PCHB       VDD     replica_precharge

* PCHB across the macro: about 61 um at 0.15 fF/um
Xwire_pchb  PCHB       VSS        cparasitic C=9f

* Sensed on the driven net, so that no wordline or write driver starts before
* the precharge devices are off
xpchb_sense PCHB       pchb_offb  VDD VSS inverter
xpchb_off   pchb_offb  pchb_off   VDD VSS inverter

* ------------------------------------------------------------------------------
*  Wordline enable
* ------------------------------------------------------------------------------

xstop_inv   stop       stopb      VDD VSS inverter
xen_nand    active     pchb_off   stopb   enb VDD VSS nand3
xen_drv     enb        EN         VDD VSS driver

* ------------------------------------------------------------------------------
*  Replica trip and read tap
* ------------------------------------------------------------------------------

* RBL stays low until the precharge returns, so every stop below holds
* without a latch and the block has no state to clear at power-up
xtrip       RBL        rtrip      VDD VSS inverter
xtrip_gate  RBL        rtrip_gate VDD VSS inverter

* The delayed taps are gated with a second trip inverter as well, so that every
* stop falls as soon as RBL recovers and DONE does not wait for the delay
* lines to clear
* Margin mode waits 1 more stage
xread_delay1  rtrip      read_late  VDD VSS delay_stage

xread_fast  rtrip      modeb      read_fastb VDD VSS nand2
xread_late  read_late  mode_int   rtrip_gate read_lateb VDD VSS nand3
xread_stop  read_fastb read_lateb read_stop  VDD VSS nand2

* ------------------------------------------------------------------------------
*  Write tap
* ------------------------------------------------------------------------------

* The write chain starts only in a write, since its eight loaded stages
* toggling in every read cost about half a picojoule
xwrite_gate    rtrip      we_int       write_gateb VDD VSS nand2
xwrite_go      write_gateb write_go    VDD VSS inverter

* Fast write pulse
xwrite_delay1  write_go   write_delay1 VDD VSS delay_stage
xwrite_delay2  write_delay1 write_delay2 VDD VSS delay_stage
xwrite_delay3  write_delay2 write_delay3 VDD VSS delay_stage
xwrite_delay4  write_delay3 write_fast VDD VSS delay_stage

* Margin write pulse
xwrite_extra1  write_fast write_extra1 VDD VSS delay_stage
xwrite_extra2  write_extra1 write_extra2 VDD VSS delay_stage
xwrite_extra3  write_extra2 write_extra3 VDD VSS delay_stage
xwrite_extra4  write_extra3 write_late VDD VSS delay_stage

xwrite_fast  write_fast  modeb      rtrip_gate write_fastb VDD VSS nand3
xwrite_late  write_late  mode_int   rtrip_gate write_lateb VDD VSS nand3
xwrite_stop  write_fastb write_lateb write_stop VDD VSS nand2

* ------------------------------------------------------------------------------
*  Stop select
* ------------------------------------------------------------------------------

xstop_read  read_stop  web        stop_readb  VDD VSS nand2
xstop_write write_stop we_int     stop_writeb VDD VSS nand2
xstop       stop_readb stop_writeb stop       VDD VSS nand2

* ------------------------------------------------------------------------------
*  Sense enable and output latch load
* ------------------------------------------------------------------------------

xsae_nand   web        read_stop  active  saeb VDD VSS nand3
xsae_drv    saeb       SAE        VDD VSS driver
Xwire_sae   SAE        VSS        cparasitic C=9f

* LOAD opens once the sense amplifiers have resolved and closes at DONE
xload_delay1  SAE        sae_late   VDD VSS delay_stage

xload_nand  sae_late   doneb      loadb   VDD VSS nand2
xload_drv   loadb      LOAD       VDD VSS driver
Xwire_load  LOAD       VSS        cparasitic C=9f

* ------------------------------------------------------------------------------
*  Write enable
* ------------------------------------------------------------------------------

* WEN holds until the replica wordline is down, so the write drivers release
* the bitlines only after the cells are closed
xready_nand active     pchb_off   readyb  VDD VSS nand2
xready      readyb     ready      VDD VSS inverter
xrwl_low    RWL        rwl_low    VDD VSS inverter
xend_nand   stop       rwl_low    endb    VDD VSS nand2
xwen_nand   we_int     ready      endb    wenb VDD VSS nand3
xwen_drv    wenb       WEN        VDD VSS driver
Xwire_wen   WEN        VSS        cparasitic C=9f
xwen_off    WEN        wen_off    VDD VSS inverter

* ------------------------------------------------------------------------------
*  Done
* ------------------------------------------------------------------------------

* The done delay keeps LOAD open long enough for the output latches
xdone_delay1  stop       done_delay1 VDD VSS delay_stage
xdone_delay2  done_delay1 done_delay2 VDD VSS delay_stage
xdone_delay3  done_delay2 stop_late  VDD VSS delay_stage

xend        endb       end        VDD VSS inverter
xdone_nand  stop_late  end        wen_off doneb VDD VSS nand3
xdone       doneb      DONE       VDD VSS inverter

.ends timing
