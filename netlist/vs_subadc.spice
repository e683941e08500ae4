*------------------------------------------------------------------------------
* vs_subadc.spice  Ladder and six comparators of the sub-ADC
*------------------------------------------------------------------------------

.subckt vs_subadc INP INN VREFP VREFN VCM P1E P1EB TRK TRKB TAP TAPB STRB PDS
+ C0 C1 C2 C3 C4 C5 VDD VSS

xladder VREFP VREFN PDS T3 T5 T7 T9 T11 T13 VDD VSS vs_ladder

*       INP INN TAPP TAPN VCM P1E P1EB TRK TRKB TAP TAPB STRB OUT
xc0     INP INN T3   T13  VCM P1E P1EB TRK TRKB TAP TAPB STRB C0  VDD VSS vs_comparator
xc1     INP INN T5   T11  VCM P1E P1EB TRK TRKB TAP TAPB STRB C1  VDD VSS vs_comparator
xc2     INP INN T7   T9   VCM P1E P1EB TRK TRKB TAP TAPB STRB C2  VDD VSS vs_comparator
xc3     INP INN T9   T7   VCM P1E P1EB TRK TRKB TAP TAPB STRB C3  VDD VSS vs_comparator
xc4     INP INN T11  T5   VCM P1E P1EB TRK TRKB TAP TAPB STRB C4  VDD VSS vs_comparator
xc5     INP INN T13  T3   VCM P1E P1EB TRK TRKB TAP TAPB STRB C5  VDD VSS vs_comparator

.ends vs_subadc
