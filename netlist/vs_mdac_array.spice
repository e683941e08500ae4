*------------------------------------------------------------------------------
* vs_mdac_array.spice  MDAC capacitor array, switches and local drivers
*------------------------------------------------------------------------------
* Unit k of each side: MIM top plate on the summing node, bottom plate BPxk.
* Units 1-3 take the DAC levels in PH2, unit 4 flips onto the output.
* The top-plate switch opens first (P1E) and sets the sampling instant, so its
* channel charge is signal independent. Its half-size dummy on the capacitor
* side is driven by the complement of the switch gate, made in the same driver
* one inverter after it, so the dummy only forms its channel once the switch is
* off and the summing node is isolated.
* The resistance of an input switch peaks near mid-scale, so the input
* switches are made wide enough that the top-plate switch, which always sits
* at VCM, sets the tracking time constant. Over 0.6 to 1.2 V a side, tau runs
* from 0.74 to 0.79 ns at ss_cold and from 0.20 to 0.24 ns at ff_hot (tracking
* deck, array extracted), against 1.08 to 1.57 ns at ss_cold with 4/8 um gates.

.subckt vs_mdac_array VINP VINN VCM VREFP VREFN XP XN OUTP OUTN P1 P1E P2
+ UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS

*==============================================================================
* Capacitor units
*==============================================================================
XCP1   XP  BPP1  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 300 fF unit, 4C/C sets the gain of 4
XCP2   XP  BPP2  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; own instance, so mismatch is drawn per unit
XCP3   XP  BPP3  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; as unit 2
XCP4   XP  BPP4  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; feedback unit
XCN1   XN  BPN1  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; mirror of XCP1
XCN2   XN  BPN2  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; mirror of XCP2
XCN3   XN  BPN3  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; mirror of XCP3
XCN4   XN  BPN4  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; feedback unit

*==============================================================================
* Early top-plate switches and dummies
*==============================================================================
XMTP   XP  G1E   VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 840 ohm at ss_cold with VCM at 0.9 V, tau 1.3-1.4 ns with the input TGs
XMDP   XP  G1ED  XP   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half of XMTP, takes the half of its charge that goes to XP
XMTN   XN  G1E   VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as XMTP
XMDN   XN  G1ED  XN   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMDP

*==============================================================================
* Bottom-plate input switches
*==============================================================================
XMIP1N VINP P1T BPP1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 2 x 16 um, TG 240 ohm worst (ss_cold, 1.05 V), far below the top-plate switch
XMIP1P VINP P1B BPP1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 3 x 16 um, l >= 0.35 for LVT; TG 107 ohm worst at ff_hot (1.2 V)
XMIP2N VINP P1T BPP2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIP2P VINP P1B BPP2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIP3N VINP P1T BPP3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIP3P VINP P1B BPP3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIP4N VINP P1T BPP4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIP4P VINP P1B BPP4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as unit 1
XMIN1N VINN P1T BPN1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN1P VINN P1B BPN1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN2N VINN P1T BPN2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN2P VINN P1B BPN2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN3N VINN P1T BPN3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN3P VINN P1B BPN3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN4N VINN P1T BPN4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side
XMIN4P VINN P1B BPN4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror of P side

*==============================================================================
* Feedback switches, unit 4
*==============================================================================
XMFPN  OUTP P2T BPP4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; output swings 0.6-1.2 V, same TG as the input
XMFPP  OUTP P2B BPP4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.7 k x 300 fF, far above the loop bandwidth
XMFNN  OUTN P2T BPN4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  ; mirror
XMFNP  OUTN P2B BPN4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror

*==============================================================================
* DAC switches, units 1-3
*==============================================================================
* UPi: P side to VREFP, N side to VREFN. DNi: the reverse. MIDi: both to VCM.
XMU1PP BPP1 U1B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 V source, full overdrive, R x C well under 2 ns
XMU1NN BPN1 U1T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.6 V source, 1.1 V overdrive
XMD1PN BPP1 D1T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMU1NN
XMD1NP BPN1 D1B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMU1PP
XMM1PN BPP1 M1T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VCM needs the LVT TG, 3.4 k worst
XMM1PP BPP1 M1B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; p half of the VCM TG
XMM1NN BPN1 M1T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror
XMM1NP BPN1 M1B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror

XMU2PP BPP2 U2B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMU2NN BPN2 U2T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as unit 1
XMD2PN BPP2 D2T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as unit 1
XMD2NP BPN2 D2B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM2PN BPP2 M2T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM2PP BPP2 M2B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as unit 1
XMM2NN BPN2 M2T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM2NP BPN2 M2B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as unit 1

XMU3PP BPP3 U3B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMU3NN BPN3 U3T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as unit 1
XMD3PN BPP3 D3T VREFN VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as unit 1
XMD3NP BPN3 D3B VREFP VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM3PN BPP3 M3T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM3PP BPP3 M3B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as unit 1
XMM3NN BPN3 M3T VCM   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as unit 1
XMM3NP BPN3 M3B VCM   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as unit 1

*==============================================================================
* Local drivers
*==============================================================================
* P1 to the eight input TGs: two light stages keep the load on P1 small, and
* the last two drive about 1.3 pF of pfet gate on P1B and 0.45 pF on P1T.
* Only the P1 fall is timed, where the switches open. P1 stays low in
* power-down, so the devices that make the P1 rise are off there and leak
* from VDD. They are narrow and long, and P1B and P1T still come within 10 %
* of their rails 8 ns after the P1 rise at ss_cold, early in a 190 ns track.
XMP1CN P1X P1  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; P1 rise, off in power-down
XMP1CP P1X P1  VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; P1 sees 4 um of gate, as before
XMP1DN P1D P1X VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; fanout about 4 on the timed edge
XMP1DP P1D P1X VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; P1 rise, off and long against leakage in power-down
XMP1AN P1B P1D VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; turns the pfets on, untimed, off in power-down
XMP1AP P1B P1D VDD VDD sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=2 ; P1B rises in about 0.35 ns at ss_cold and turns the pfets off
XMP1BN P1T P1B VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 ; P1T falls in about 0.2 ns at ss_cold and turns the nfets off
XMP1BP P1T P1B VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; turns the nfets on, untimed, off and long in power-down

* P1E to the top-plate switches, and its complement to the dummies
XMEAN  P1EB P1E  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; first stage, light load
XMEAP  P1EB P1E  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; first stage
XMEBN  G1E  P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; 32 um of switch gate, sharp fall sets the instant
XMEBP  G1E  P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 ; balanced with XMEBN
XMECN  G1ED G1E  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; 16 um of dummy gate
XMECP  G1ED G1E  VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; dummy rises one stage after the switch falls

* P2 to the feedback TGs
XMP2AN P2B P2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 um of pfet gate
XMP2AP P2B P2  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; light load
XMP2BN P2T P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 8 um of nfet gate
XMP2BP P2T P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; light load

* DAC controls, a true and a complement each
XMU1AN U1B UP1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, 4 um of gate
XMU1AP U1B UP1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the n
XMU1BN U1T U1B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMU1BP U1T U1B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the n
XMD1AN D1B DN1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD1AP D1B DN1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMD1BN D1T D1B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD1BP D1T D1B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM1AN M1B MID1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM1AP M1B MID1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM1BN M1T M1B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM1BP M1T M1B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1

XMU2AN U2B UP2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMU2AP U2B UP2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMU2BN U2T U2B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMU2BP U2T U2B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMD2AN D2B DN2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD2AP D2B DN2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMD2BN D2T D2B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD2BP D2T D2B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM2AN M2B MID2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM2AP M2B MID2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM2BN M2T M2B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM2BP M2T M2B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1

XMU3AN U3B UP3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMU3AP U3B UP3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMU3BN U3T U3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMU3BP U3T U3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMD3AN D3B DN3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD3AP D3B DN3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMD3BN D3T D3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMD3BP D3T D3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM3AN M3B MID3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM3AP M3B MID3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1
XMM3BN M3T M3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as UP1
XMM3BP M3T M3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as UP1

.ends vs_mdac_array
