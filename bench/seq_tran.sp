valor-stage sequencer transistor bench
*------------------------------------------------------------------------------
* seq_tran.sp  Transistor-level wake-up and PD pulse of vs_seq
*------------------------------------------------------------------------------
* flow/sequencer_bench.tcl puts the models, the vs_seq netlist under test and
* the kit cells of the drivers and loads ahead of this text.

*==============================================================================
* Timing
*==============================================================================
.param period = 400n
.param t0     = 100n
.param tedge  = 0.5n
.param tnov   = 5n
.param tpd    = {t0+period+2n}
.param tpulse = {t0+9*period+150n}
.param tstop  = {t0+17*period+100n}
.csparam tstop = {tstop}

*==============================================================================
* Supplies
*==============================================================================
vvdd   vdd  0 {vdd}
vbench vddb 0 {vdd}

*==============================================================================
* PH1 and PD through kit inverters
*==============================================================================
* PD falls 2 ns after the second PH1 rise. The 200 ns pulse comes 150 ns after
* the edge that should raise READY, so that it falls 50 ns before the next one.
vph1  ph1n 0 pulse({vdd} 0 {t0} {tedge} {tedge} {period/2-tnov-tedge} {period})
vpd   pdn  0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd}
+              {tpulse} {vdd} {tpulse+tedge} 0
+              {tpulse+200n} 0 {tpulse+200n+tedge} {vdd})
xiph1 ph1n 0 0 vddb vddb ph1 sky130_fd_sc_hd__inv_4
xipd  pdn  0 0 vddb vddb pd  sky130_fd_sc_hd__inv_4

*==============================================================================
* Sequencer
*==============================================================================
xseq ph1 pd pd_sync otarst ready vdd 0 vs_seq

*==============================================================================
* Next-stage loads
*==============================================================================
* Phase gates of vs_clocks that take PH1, PD_SYNC and OTARST, with PH1E and
* PH2 held low
xlp1   pd_sync ph1     0 0 vdd vdd lp1  sky130_fd_sc_hd__and2b_1
xlp1e  0       pd_sync 0 0 vdd vdd lp1e sky130_fd_sc_hd__or2_4
xlp2   pd_sync 0       0 0 vdd vdd lp2  sky130_fd_sc_hd__and2b_2
xlrst  otarst  0       0 0 vdd vdd lrst sky130_fd_sc_hd__nand2b_2

* Ladder cut-switch drivers
xlbuf  pd_sync 0 0 vdd vdd lpdst sky130_fd_sc_hd__buf_4
xlinv  pd_sync 0 0 vdd vdd lpdsb sky130_fd_sc_hd__inv_4

* CMFB power-down gates, widths summed by type
xlcmn  0   pd_sync 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three n devices
xlcmp  vdd pd_sync vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two p devices

* READY leaves the stage to a logic input
xlrdy  ready 0 0 vddb vddb lrdy sky130_fd_sc_hd__inv_1

*==============================================================================
* Wire estimates
*==============================================================================
cw_ph1    ph1     0 10f
cw_pd     pd      0 10f
cw_pdsync pd_sync 0 50f
cw_otarst otarst  0 10f
cw_ready  ready   0 20f

*==============================================================================
* Run and record
*==============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ph1) v(pd) v(pd_sync) v(ready) v(otarst)
tran 1n $&tstop
wrdata seq_tran.txt v(ph1) v(pd) v(pd_sync) v(ready) v(otarst)
.endc
.end
