*------------------------------------------------------------------------------
* vs_decode.spice  Thermometer code to DAC switch controls
*------------------------------------------------------------------------------

.subckt vs_decode C0 C1 C2 C3 C4 C5 P2 UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS

* Every output is one gate from P2 and from the code alone, never from another
* output, so all three controls of a unit move on the same P2 edge. MIDi is
* written as P2 & C(3-i) & !C(2+i), which equals P2 & !UPi & !DNi for any code
* and cannot glitch high while UPi or DNi rises.

* Unit 1
xup1    P2    C3    VSS VSS VDD VDD UP1   sky130_fd_sc_hd__and2_1
xdn1    C2    C3    P2  VSS VSS VDD VDD DN1  sky130_fd_sc_hd__nor3b_1
xmid1   C3    C2    P2  VSS VSS VDD VDD MID1 sky130_fd_sc_hd__and3b_1

* Unit 2
xup2    P2    C4    VSS VSS VDD VDD UP2   sky130_fd_sc_hd__and2_1
xdn2    C1    C4    P2  VSS VSS VDD VDD DN2  sky130_fd_sc_hd__nor3b_1
xmid2   C4    C1    P2  VSS VSS VDD VDD MID2 sky130_fd_sc_hd__and3b_1

* Unit 3
xup3    P2    C5    VSS VSS VDD VDD UP3   sky130_fd_sc_hd__and2_1
xdn3    C0    C5    P2  VSS VSS VDD VDD DN3  sky130_fd_sc_hd__nor3b_1
xmid3   C5    C0    P2  VSS VSS VDD VDD MID3 sky130_fd_sc_hd__and3b_1

* Wire estimates
cw_up1  UP1   VSS 5f
cw_dn1  DN1   VSS 5f
cw_mid1 MID1  VSS 5f
cw_up2  UP2   VSS 5f
cw_dn2  DN2   VSS 5f
cw_mid2 MID2  VSS 5f
cw_up3  UP3   VSS 5f
cw_dn3  DN3   VSS 5f
cw_mid3 MID3  VSS 5f
cw_p2   P2    VSS 5f

.ends vs_decode
