*------------------------------------------------------------------------------
* vs_ladder.spice  Reference ladder for the six comparators
*------------------------------------------------------------------------------

.subckt vs_ladder VREFP VREFN PDS T3 T5 T7 T9 T11 T13 VDD VSS

* Reference cut switches
* Both ends open in power-down, so neither reference carries current. Their
* resistance in series with the 16 kohm string shrinks every tap difference,
* so they are LVT and wide: about 80 ohm together at ss and 85 C, which moves
* the +/-375 mV thresholds inward by under 2 mV.
xtop  top  pdst VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=202.9 ps=223.2 ; 41 ohm at ss and 85 C with Vsg of 1.2 V
xbot  bot  pdsb VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=50  l=0.15 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96 ; 42 ohm at ss and 85 C with Vgs of 1.1 V
xinv  PDS  VSS  VSS   VDD VDD pdsb sky130_fd_sc_hd__inv_2
xbuf  PDS  VSS  VSS   VDD VDD pdst sky130_fd_sc_hd__buf_2

* Sixteen segments of 1 kohm
* 16 kohm draws 37 uA (44 uW from VREFP, 22 uW net at tt). It leaves at most
* 4 kohm behind a tap, a time constant near 0.3 ns for the charge that the
* plates of two comparators take from it when CS falls.
xr1   bot  n1   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; 1 kohm, 1.41 um wide for tap matching
xr2   n1   n2   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr3   n2   T3   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr4   T3   n4   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr5   n4   T5   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr6   T5   n6   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr7   n6   T7   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr8   T7   n8   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr9   n8   T9   VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr10  T9   n10  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr11  n10  T11  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr12  T11  n12  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr13  n12  T13  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr14  T13  n14  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr15  n14  n15  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1
xr16  n15  top  VSS sky130_fd_pr__res_high_po_1p41 l=3.1 ; as xr1

* Wire estimates
cw_top  top  VSS 5f
cw_bot  bot  VSS 5f
cw_t3   T3   VSS 8f
cw_t5   T5   VSS 8f
cw_t7   T7   VSS 8f
cw_t9   T9   VSS 8f
cw_t11  T11  VSS 8f
cw_t13  T13  VSS 8f

.ends vs_ladder
