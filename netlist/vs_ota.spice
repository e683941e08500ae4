*------------------------------------------------------------------------------
* vs_ota.spice  Folded-cascode OTA with output reset
*------------------------------------------------------------------------------
* INP raises OUTP. The sinks take their gate from CMC, which the CMFB drives
* around the IBIAS reference gate voltage, so they are scaled copies of the
* reference device in vs_bias (w=2.5 l=2 for 10 uA).
* Currents at tt: tail 120 uA, each p source 100 uA, each cascode branch 40 uA.

.subckt vs_ota INP INN OUTP OUTN VCM RST CMC NB NC PB PC VDD VSS

*==============================================================================
* Input pair and tail
*==============================================================================
XM0  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=84   l=2    ad=24.36  as=24.36  pd=168.58  ps=168.58  ; 12 x the NB unit (w=7 l=2), vdsat near 0.15 V for input CM down to 0.85 V
XM1  FN   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.5  ad=5.65   as=5.65   pd=39.58   ps=39.58   ; 60 uA at gm/id 15, LVT keeps the tail above 0.15 V at ss_cold, 45 fF of gate on the summing node
XM2  FP   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.5  ad=5.65   as=5.65   pd=39.58   ps=39.58    ; matched to XM1

*==============================================================================
* Folding sources and p cascodes
*==============================================================================
XM3  FN   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=80   l=2    ad=23.2   as=23.2   pd=160.58  ps=160.58  ; 100 uA at gm/id near 7, long and low gm so its noise stays under the input pair
XM4  FP   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=80   l=2    ad=23.2   as=23.2   pd=160.58  ps=160.58  ; matched to XM3
XM5  OUTN PC   FN   VDD sky130_fd_pr__pfet_01v8     w=80   l=1    ad=23.2   as=23.2   pd=160.58  ps=160.58  ; 40 uA in weak inversion, gm*ro above 200 for the 70 dB gain, wide to keep PC off ground at ss_cold
XM6  OUTP PC   FP   VDD sky130_fd_pr__pfet_01v8     w=80   l=1    ad=23.2   as=23.2   pd=160.58  ps=160.58  ; matched to XM5

*==============================================================================
* n cascodes and CMFB-controlled sinks
*==============================================================================
XM7  OUTN NC   SN   VSS sky130_fd_pr__nfet_01v8     w=20   l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58   ; 40 uA, cut off with NC low in power-down so the live CMC bias draws nothing from VCM
XM8  OUTP NC   SP   VSS sky130_fd_pr__nfet_01v8     w=20   l=1    ad=5.8    as=5.8    pd=40.58   ps=40.58    ; matched to XM7
XM9  SN   CMC  VSS  VSS sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58   ps=20.58   ; 4 x the reference device, gm/id near 8
XM10 SP   CMC  VSS  VSS sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58   ps=20.58    ; matched to XM9

*==============================================================================
* Output reset to VCM
*==============================================================================
XMRI RSTB RST  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; local complement for the TGs
XMRJ RSTB RST  VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load
XMRA OUTP RST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 k with the p half, reset in a few ns
XMRB OUTP RSTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT pfet needs l >= 0.35
XMRC OUTN RST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMRA
XMRD OUTN RSTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMRB

*==============================================================================
* Wire estimates
*==============================================================================
CWINP INP  VSS 4f
CWINN INN  VSS 4f
CWTL  TAIL VSS 5f
CWFN  FN   VSS 6f
CWFP  FP   VSS 6f
CWSN  SN   VSS 3f
CWSP  SP   VSS 3f
CWON  OUTN VSS 10f
CWOP  OUTP VSS 10f
CWCM  CMC  VSS 5f

.ends vs_ota
