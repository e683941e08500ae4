*------------------------------------------------------------------------------
* vs_clocks.spice  Phase gating and comparator strobe generation
*------------------------------------------------------------------------------

.subckt vs_clocks PH1 PH1E PH2 PDS OTARST P1 P1E P2 RST CS STRB VDD VSS

*------------------------------------------------------------------------------
* Gated phases
*------------------------------------------------------------------------------

* Each bench phase enters one gate input whose other input is held by PDS, so
* only that gate's input stage moves in power-down.
xp1     PDS   PH1    VSS VSS VDD VDD P1    sky130_fd_sc_hd__and2b_4
xp1e    PH1E  PDS    VSS VSS VDD VDD P1E   sky130_fd_sc_hd__or2_4
xp2     PDS   PH2    VSS VSS VDD VDD P2    sky130_fd_sc_hd__and2b_4
* The OTA reset covers the non-overlap gaps as well as P1, so the open-loop
* OTA has no time to drift before the feedback switch closes.
xrst    OTARST P2    VSS VSS VDD VDD RST   sky130_fd_sc_hd__nand2b_4

*------------------------------------------------------------------------------
* Comparator track and strobe
*------------------------------------------------------------------------------

* Delay line from the P1E output
* About 0.37 ns a stage at tt (0.5 ns at ss_cold, 0.3 ns at ff_hot). The line
* starts at P1E itself, so it is static in power-down.
xd1     P1E   VSS VSS VDD VDD d1    sky130_fd_sc_hd__clkdlybuf4s50_1
xd2     d1    VSS VSS VDD VDD d2    sky130_fd_sc_hd__clkdlybuf4s50_1
xd3     d2    VSS VSS VDD VDD d3    sky130_fd_sc_hd__clkdlybuf4s50_1
xd4     d3    VSS VSS VDD VDD d4    sky130_fd_sc_hd__clkdlybuf4s50_1
xd5     d4    VSS VSS VDD VDD d5    sky130_fd_sc_hd__clkdlybuf4s50_1
xd6     d5    VSS VSS VDD VDD d6    sky130_fd_sc_hd__clkdlybuf4s50_1
xd7     d6    VSS VSS VDD VDD d7    sky130_fd_sc_hd__clkdlybuf4s50_1
xd8     d7    VSS VSS VDD VDD d8    sky130_fd_sc_hd__clkdlybuf4s50_1
xd9     d8    VSS VSS VDD VDD d9    sky130_fd_sc_hd__clkdlybuf4s50_1
xd10    d9    VSS VSS VDD VDD d10   sky130_fd_sc_hd__clkdlybuf4s50_1
xd11    d10   VSS VSS VDD VDD d11   sky130_fd_sc_hd__clkdlybuf4s50_1
xd12    d11   VSS VSS VDD VDD d12   sky130_fd_sc_hd__clkdlybuf4s50_1

* CS rises with P1E and falls about 1 ns after it
xcs     P1E   d2     VSS VSS VDD VDD CS    sky130_fd_sc_hd__or2_4

* STRB rises about 4.5 ns after the P1E fall and drops with the P1E rise
* The comparator plates need the time to settle onto their taps, and the
* decision still lands about 2 ns before P2 rises at ss_cold.
xstrb   P1E   d12    VSS VSS VDD VDD STRB  sky130_fd_sc_hd__nor2_4

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
cw_p1   P1    VSS 10f
cw_p1e  P1E   VSS 10f
cw_p2   P2    VSS 10f
cw_rst  RST   VSS 10f
cw_cs   CS    VSS 20f
cw_strb STRB  VSS 20f

.ends vs_clocks
