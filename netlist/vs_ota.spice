*------------------------------------------------------------------------------
* vs_ota.spice  Folded-cascode OTA with output reset
*------------------------------------------------------------------------------
* INP raises OUTP. Every mirror is built from copies of its reference unit in
* vs_bias, finger for finger, because the kit's models are binned by width and
* a wider single device runs up to 15 % off its reference at the same gate
* voltage. The sinks take their gate from CMC, which the CMFB holds near NREF.
* Currents at tt: tail 150 uA, each p source 106 uA, each cascode branch 30 uA.
* The figures below hold at the three corners and at both 1.71 V crossings,
* and the worst of them is ss at 85 C with the outputs at 0.6 and 1.2 V.

.subckt vs_ota INP INN OUTP OUTN VCM RST CMC NB NC PB PC VDD VSS

*==============================================================================
* Input pair and tail
*==============================================================================
XM0  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=7    l=2   m=16 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 16 x the NB unit, vdsat at most 0.17 V with 0.22 V or more across it
XM1  FN   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4.88 l=0.5   m=4  ad=1.42 as=1.42 pd=10.34 ps=10.34 ; gm/id 13 or more, LVT keeps the tail in saturation, 47 fF of gate on the summing node
XM2  FP   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4.88 l=0.5   m=4  ad=1.42 as=1.42 pd=10.34 ps=10.34 ; matched to XM1, fingers AABBBBAA between dummies

*==============================================================================
* Folding sources and p cascodes
*==============================================================================
XM3  FN   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=10   l=2   m=22 ad=2.9  as=2.9  pd=20.58 ps=20.58 ; 22 x the PB unit, vdsat at most 0.18 V with 0.21 V or more across it
XM4  FP   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=10   l=2   m=22 ad=2.9  as=2.9  pd=20.58 ps=20.58 ; matched to XM3
XM5  OUTN PC   FN   VDD sky130_fd_pr__pfet_01v8     w=10   l=1   m=8  ad=2.9  as=2.9  pd=20.58 ps=20.58 ; near weak inversion, vdsat at most 0.13 V, gm*ro 65 or more at a 1.2 V output
XM6  OUTP PC   FP   VDD sky130_fd_pr__pfet_01v8     w=10   l=1   m=8  ad=2.9  as=2.9  pd=20.58 ps=20.58 ; matched to XM5

*==============================================================================
* n cascodes and CMFB-controlled sinks
*==============================================================================
XM7  OUTN NC   SN   VSS sky130_fd_pr__nfet_01v8     w=5    l=1   m=4  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; vdsat at most 0.14 V, gm*ro 65 or more at a 0.6 V output, off with NC low in power-down
XM8  OUTP NC   SP   VSS sky130_fd_pr__nfet_01v8     w=5    l=1   m=4  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to XM7
XM9  SN   CMC  VSS  VSS sky130_fd_pr__nfet_01v8     w=5    l=2   m=3  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 3 x the reference unit, vdsat at most 0.20 V with 0.24 V or more across it
XM10 SP   CMC  VSS  VSS sky130_fd_pr__nfet_01v8     w=5    l=2   m=3  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to XM9

*==============================================================================
* Output reset to VCM
*==============================================================================
XMRI RSTB RST  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.15 as=0.15 pd=1.58  ps=1.58  ; local complement for the TGs
XMRJ RSTB RST  VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  ; light load
XMRA OUTP RST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  ; about 2 k with the p half, reset in a few ns
XMRB OUTP RSTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35      ad=1.16 as=1.16 pd=8.58  ps=8.58  ; LVT pfet needs l >= 0.35
XMRC OUTN RST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  ; as XMRA
XMRD OUTN RSTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35      ad=1.16 as=1.16 pd=8.58  ps=8.58  ; as XMRB

.ends vs_ota
