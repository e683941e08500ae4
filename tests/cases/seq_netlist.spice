* Kit cells and a cut-down vs_seq
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__clkinv_1

.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB
+ VPWR Q
.ends sky130_fd_sc_hd__dfstp_1

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends sky130_fd_sc_hd__conb_1

.subckt vs_seq PH1 PD PD_SYNC OTARST READY VDD VSS
X_10_ READY VSS VSS VDD VDD OTARST sky130_fd_sc_hd__clkinv_1
X_12_ PD VSS VSS VDD VDD _01_ sky130_fd_sc_hd__clkinv_1
X_25_ PH1 sync_first _01_ VSS VSS VDD VDD PD_SYNC sky130_fd_sc_hd__dfstp_1
X_26_ PH1 _09_ _01_ VSS VSS VDD VDD
+ sync_first sky130_fd_sc_hd__dfstp_1
X_27_ VSS VSS VDD VDD _unconnected_0 _09_ sky130_fd_sc_hd__conb_1
.ends vs_seq
