*------------------------------------------------------------------------------
* vs_comparator.spice  Switched-capacitor StrongARM comparator with SR latch
*------------------------------------------------------------------------------

.subckt vs_comparator INP INN TAPP TAPN VCM P1E P1EB TRK TRKB TAP TAPB STRB OUT
+ VDD VSS

*------------------------------------------------------------------------------
* Sampling network
*------------------------------------------------------------------------------

* Input-side plates
* LVT transmission gates, because standard-Vt gates measured 300 kohm at
* 0.9 V at ss_cold. The pfet is four times the nfet, so the track and tap
* resistance stays within 1.0 to 2.0 kohm over 0.7 to 1.1 V at ss_cold and the
* two plates of an outer comparator see nearly equal impedance at the strobe.
xtnp    INP   TRK   ap   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; track, 2 kohm worst at ss_cold, 0.25 ns on the plate
xtpp    INP   TRKB  ap   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; LVT pfet needs l >= 0.35, carries the upper half
xtnn    INN   TRK   an   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; as xtnp
xtpn    INN   TRKB  an   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xtpp
xsnp    TAPP  TAP   ap   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; tap, plate settled within 2 ns at ss_cold
xspp    TAPP  TAPB  ap   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xtpp
xsnn    TAPN  TAP   an   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; as xsnp
xspn    TAPN  TAPB  an   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xtpp

* Sampling capacitors, 100 fF each
xcp     ap    gp   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, kT/C of 0.2 mV
xcn     an    gn   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matched to xcp

* Gate-side plates to VCM
* LVT as well: the minimum standard-Vt pair measured 1.9 Mohm at ss_cold, a
* 220 ns reset that left the previous sample on the gates. Their channel
* charge at the sampling edge lands on both gates alike.
xgnp    VCM   P1E   gp   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 7 kohm with the p half at ss_cold, 1 ns on 120 fF
xgpp    VCM   P1EB  gp   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opposite channel charge to the nfet
xgnn    VCM   P1E   gn   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xgnp
xgpn    VCM   P1EB  gn   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xgpp

*------------------------------------------------------------------------------
* StrongARM
*------------------------------------------------------------------------------

* A gate that is higher pulls its own side low first. The gate-side plates
* move by the tap minus the input, so the N side falls when INP - INN is
* above TAPP - TAPN.
xtail   tail  STRB  VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; decision 0.3 ns at tt, 0.5 ns at ss_cold, 1 mV overdrive
xinp    dp    gp    tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.25 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16 ; W*L 1 um2, sigma(dVt) 3.4 mV
xinn    dn    gn    tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.25 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16 ; W*L 1 um2, sigma(dVt) 3.4 mV
xlnp    op    on    dp   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; offset divided by input-pair gain
xlnn    on    op    dn   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; offset divided by input-pair gain
xlpp    op    on    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the winner up fast
xlpn    on    op    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the winner up fast

* Kickback cancellation
* Forming the input channels at the STRB edge pulls both floating gates down
* by about 80 mV. Behind plates at different voltages this common-mode kick
* turns into an offset that moves with the corner (near 9 mV at ss_cold). Each
* dummy, a copy of the input device with its channel on STRB, gives the charge
* back on the same edge.
xkcp    STRB  gp    STRB VSS sky130_fd_pr__nfet_01v8 w=4   l=0.25 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16 ; matches xinp
xkcn    STRB  gn    STRB VSS sky130_fd_pr__nfet_01v8 w=4   l=0.25 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16 ; matches xinn

* Reset to VDD while STRB is low
xrop    op    STRB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 10 fF within P1E
xron    on    STRB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 10 fF within P1E
xrdp    dp    STRB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; clears memory of the last decision
xrdn    dn    STRB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; clears memory of the last decision

*------------------------------------------------------------------------------
* SR latch and output
*------------------------------------------------------------------------------

* Equal inverters isolate the StrongARM outputs. A NAND or NOR input loads
* its driver by an amount that depends on the latch state, which would add a
* few millivolts of offset that follows the last decision.
xbufp   op    VSS VSS VDD VDD opb   sky130_fd_sc_hd__inv_1
xbufn   on    VSS VSS VDD VDD onb   sky130_fd_sc_hd__inv_1
xlatchp opb   qb    VSS VSS VDD VDD q     sky130_fd_sc_hd__nor2_1
xlatchn onb   q     VSS VSS VDD VDD qb    sky130_fd_sc_hd__nor2_1
xout    qb    VSS VSS VDD VDD OUT   sky130_fd_sc_hd__inv_1
xdummy  q     VSS VSS VDD VDD qdum  sky130_fd_sc_hd__inv_1

.ends vs_comparator
