*------------------------------------------------------------------------------
* vs_stage.spice  First pipeline stage, every block
*------------------------------------------------------------------------------
.include netlist/vs_mdac.spice
.include netlist/vs_subadc.spice

.subckt vs_stage VINP VINN VREFP VREFN VCM IBIAS PD PH1 PH1E PH2 RESP RESN
+ C0 C1 C2 C3 C4 C5 READY VDD VSS

* Sequencer and phases
xseq   PH1 PD PDS OTARST READY VDD VSS vs_seq
xclk   PH1 PH1E PH2 PDS OTARST P1 P1E P1EB P2 RST TRK TRKB TAP TAPB STRB
+      VDD VSS vs_clocks

* Sub-ADC and decode
xsub   VINP VINN VREFP VREFN VCM P1E P1EB TRK TRKB TAP TAPB STRB PDS
+      C0 C1 C2 C3 C4 C5 VDD VSS vs_subadc
xdec   C0 C1 C2 C3 C4 C5 P2 UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS vs_decode

* MDAC and bias
xmdac  VINP VINN VCM VREFP VREFN RESP RESN P1 P1E P2 RST PDS
+      UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 NREF NB NC PB PC VDD VSS vs_mdac
xbias  IBIAS PD NREF NB NC PB PC VDD VSS vs_bias

.ends vs_stage
