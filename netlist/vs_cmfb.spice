*------------------------------------------------------------------------------
* vs_cmfb.spice  Switched-capacitor CMFB with power-down preset
*------------------------------------------------------------------------------
* CC holds VCM - NREF between each output and CMC. CR is charged to the same
* difference while P1 is high and shares it with CC while P2 is high.
* In power-down CMC is held at NREF and both CR are charged, so CC carries its
* nominal charge at release. The OTA's n cascodes are off then, so the live
* NREF on the sinks draws no current from VCM through the reset switches.

.subckt vs_cmfb OUTP OUTN VCM NREF CMC P1 P2 PDS VDD VSS

*==============================================================================
* Capacitors
*==============================================================================
XCCP  CMC  OUTP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, also the OTA load that holds its noise down, bottom plate on the driven output
XCCN  CMC  OUTN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; matched to XCCP
XCRP  RCP  RPP  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 250 fF, a fifth of the CC error removed each cycle
XCRN  RCN  RPN  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; matched to XCRP

*==============================================================================
* Phase logic
*==============================================================================
* REF = P1 or PDS, so CR is refreshed in P1 and preset in power-down
XMGA  REFB P1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; NOR pull-down
XMGB  REFB PDS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; NOR pull-down
XMGC  REFB P1   NORM VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the width
XMGD  NORM PDS  VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
XMGE  REF  REFB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; inverter
XMGF  REF  REFB VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
XMGG  P2B  P2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; inverter
XMGH  P2B  P2   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
XMGI  PDSB PDS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; inverter
XMGJ  PDSB PDS  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter

*==============================================================================
* Refresh switches
*==============================================================================
XMSA  RPP  REF  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG, 100 fF settles in well under a phase
XMSB  RPP  REFB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half
XMSC  RCP  REF  NREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG
XMSD  RCP  REFB NREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half
XMSE  RPN  REF  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSA
XMSF  RPN  REFB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSB
XMSG  RCN  REF  NREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSC
XMSH  RCN  REFB NREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMSD

*==============================================================================
* Share switches
*==============================================================================
XMTA  RPP  P2   OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG, output swings 0.6-1.2 V
XMTB  RPP  P2B  OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half
XMTC  RCP  P2   CMC  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG
XMTD  RCP  P2B  CMC  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half
XMTE  RPN  P2   OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMTA
XMTF  RPN  P2B  OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMTB
XMTG  RCN  P2   CMC  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMTC
XMTH  RCN  P2B  CMC  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMTD

*==============================================================================
* Power-down preset of CMC
*==============================================================================
XMPA  CMC  PDS  NREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TG, holds the sinks at the reference gate voltage
XMPB  CMC  PDSB NREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; p half

.ends vs_cmfb
