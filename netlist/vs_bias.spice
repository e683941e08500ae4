*------------------------------------------------------------------------------
* vs_bias.spice  Cascode bias generator gated by power-down
*------------------------------------------------------------------------------
* The 10 uA reference flows into XMR whatever PD is. Every branch below it is
* fed from NG, which is cut from the reference and grounded while PD is high,
* and each output is then clamped to the rail that turns its devices off.
* NREF is the reference gate seen through a poly resistor, for the CMFB.
* There is no loop to start: once NG is live, XMA turns on and the other
* branches follow from PB and NB.

.subckt vs_bias IBIAS PD NREF NB NC PB PC VDD VSS

*==============================================================================
* Reference device and its export
*==============================================================================
XMR   IBIAS IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=5   l=2        ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA reference unit, copied finger for finger by XMA and the OTA sinks
XRREF IBIAS NREF  VSS      sky130_fd_pr__res_high_po_0p35 l=20            ; about 20 k, separates the pin from the CMFB line

*==============================================================================
* Power-down gating of the mirror gate line
*==============================================================================
XMIA  PDB   PD    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; local complement
XMIB  PDB   PD    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load
XMGN  NG    PDB   IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG onto the gate line
XMGP  NG    PD    IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half
XMGZ  NG    PD    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; grounds NG in power-down

*==============================================================================
* PB: p source gate
*==============================================================================
XMA   PB    NG    VSS  VSS sky130_fd_pr__nfet_01v8 w=5   l=2   m=2  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2 x the reference unit, 20 uA
XMPB  PB    PB    VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=2   m=4  ad=2.9  as=2.9  pd=20.58 ps=20.58 ; PB unit w=10 l=2 at 5 uA, the OTA sources take 22 of them
XMPZ  PB    PDB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls PB to VDD in power-down

*==============================================================================
* NB: tail gate
*==============================================================================
XMB   NB    PB    VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=2   m=2  ad=2.9  as=2.9  pd=20.58 ps=20.58 ; 2 PB units, 10 uA
XMNB  NB    NB    VSS  VSS sky130_fd_pr__nfet_01v8 w=7   l=2   ad=2.03 as=2.03 pd=14.58 ps=14.58 ; tail unit, a sixteenth of XM0
XMNZ  NB    PD    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; grounds NB in power-down

*==============================================================================
* NC: n cascode gate
*==============================================================================
XMC   NC    PB    VDD  VDD sky130_fd_pr__pfet_01v8 w=10  l=2   m=2  ad=2.9  as=2.9  pd=20.58 ps=20.58 ; 2 PB units, 10 uA
XMCD  NC    NC    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6 l=4   ad=0.46 as=0.46 pd=3.78 ps=3.78 ; long diode, leaves the OTA sinks about 0.1 V above vdsat
XMCZ  NC    PD    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; grounds NC in power-down, cuts the OTA sink path

*==============================================================================
* PC: p cascode gate
*==============================================================================
XMD   PC    NB    VSS  VSS sky130_fd_pr__nfet_01v8 w=7   l=2   ad=2.03 as=2.03 pd=14.58 ps=14.58 ; tail unit, low vdsat because PC is near 0.25 V at ss_cold
XMDD  PC    PC    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1        ad=0.44 as=0.44 pd=3.58  ps=3.58 ; narrow diode, holds the OTA folding nodes 0.21 V or more below VDD
XMDZ  PC    PDB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls PC to VDD in power-down

.ends vs_bias
