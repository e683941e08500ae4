*------------------------------------------------------------------------------
* vs_clocks.spice  Phase gating and comparator controls
*------------------------------------------------------------------------------

.subckt vs_clocks PH1 PH1E PH2 PDS OTARST P1 P1E P1EB P2 RST TRK TRKB TAP TAPB
+ STRB VDD VSS

*------------------------------------------------------------------------------
* Gated phases
*------------------------------------------------------------------------------

* Each bench phase enters one gate input whose other input is held by PDS, so
* only that gate's input stage moves in power-down.
xp1     PDS   PH1    VSS VSS VDD VDD P1    sky130_fd_sc_hd__and2b_1
xp1e    PH1E  PDS    VSS VSS VDD VDD P1E   sky130_fd_sc_hd__or2_4
xp2     PDS   PH2    VSS VSS VDD VDD P2    sky130_fd_sc_hd__and2b_2
* The OTA reset covers the non-overlap gaps as well as P1, so the open-loop
* OTA has no time to drift before the feedback switch closes.
xrst    OTARST P2    VSS VSS VDD VDD RST   sky130_fd_sc_hd__nand2b_2

*------------------------------------------------------------------------------
* Comparator controls, shared by the six comparators
*------------------------------------------------------------------------------
xp1eb   P1E   VSS VSS VDD VDD P1EB  sky130_fd_sc_hd__inv_2

* CS rises with P1E and falls two delay cells after it, once the gate-side
* plates float
xd1     P1E   VSS VSS VDD VDD d1    sky130_fd_sc_hd__clkdlybuf4s50_1
xd2     d1    VSS VSS VDD VDD d2    sky130_fd_sc_hd__clkdlybuf4s50_1
xcs     P1E   d2     VSS VSS VDD VDD cs    sky130_fd_sc_hd__or2_1

* Track and tap enables
* A cross-coupled NOR pair keeps the track and tap gates of every input plate
* from overlapping on either CS edge. Each NOR waits for the far end of the
* other enable's inverter pair, so the pfet half is open as well.
xcsb    cs    VSS VSS VDD VDD csb   sky130_fd_sc_hd__inv_1
xtrk    csb   tapd  VSS VSS VDD VDD TRK  sky130_fd_sc_hd__nor2_2
xtap    cs    trkd  VSS VSS VDD VDD TAP  sky130_fd_sc_hd__nor2_2
xtrkb   TRK   VSS VSS VDD VDD TRKB  sky130_fd_sc_hd__inv_4
xtrkd   TRKB  VSS VSS VDD VDD trkd  sky130_fd_sc_hd__inv_1
xtapb   TAP   VSS VSS VDD VDD TAPB  sky130_fd_sc_hd__inv_4
xtapd   TAPB  VSS VSS VDD VDD tapd  sky130_fd_sc_hd__inv_1

* Strobe
* STRB rises as P1 falls, 5 ns after the P1E fall, and drops with the P1E
* rise. By then the plates have settled onto their taps at every corner, and
* the code is ready about 3 ns before P2 rises. The edge must be sharp: with
* a 1 ns edge the StrongARM resolved against 5 mV at its gates while its
* common mode was still moving.
xstrb   P1E   P1     VSS VSS VDD VDD strbi sky130_fd_sc_hd__nor2_1
xstrbd  strbi VSS VSS VDD VDD STRB  sky130_fd_sc_hd__buf_8

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
cw_p1   P1    VSS 10f
cw_p1e  P1E   VSS 10f
cw_p1eb P1EB  VSS 20f
cw_p2   P2    VSS 10f
cw_rst  RST   VSS 10f
cw_trk  TRK   VSS 20f
cw_trkb TRKB  VSS 20f
cw_tap  TAP   VSS 20f
cw_tapb TAPB  VSS 20f
cw_strb STRB  VSS 20f

.ends vs_clocks
