*------------------------------------------------------------------------------
* vs_ladder.spice  Reference ladder for the six comparators
*------------------------------------------------------------------------------

.subckt vs_ladder VREFP VREFN PDS T3 T5 T7 T9 T11 T13 VDD VSS

* Reference cut switches
* Both ends open in power-down, so neither reference carries current. Their
* resistance in series with the 4 kohm string shrinks every tap difference,
* so they are LVT and wide: about 20 ohm together at ss and 85 C, which moves
* the +/-375 mV thresholds inward by under 2 mV. In power-down each gate sits
* beyond its rail-side reference, so both are cut hard.
xtop  top  pdst VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=20 ad=116 as=127.6  pd=805.8 ps=886.38 ; 10 ohm at ss and 85 C with Vsg of 1.2 V
xbot  bot  pdsb VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=10 ad=29  as=34.8   pd=202.9 ps=243.48 ; 10 ohm at ss and 85 C with Vgs of 1.1 V
xinv  PDS  VSS  VSS   VDD VDD pdsb sky130_fd_sc_hd__inv_4
xbuf  PDS  VSS  VSS   VDD VDD pdst sky130_fd_sc_hd__buf_4

* Sixteen segments of 250 ohm
* All six comparators move their plates onto the taps at the same edge. The
* slowest mode of the string, about 4 kohm over the 1.2 pF of twelve plates,
* must decay within the 4 ns before the strobe, so the string is 4 kohm. It
* draws 150 uA, 0.27 mW counted at both references.
xr1   bot  n1   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; 250 ohm, 5.73 um wide for tap matching
xr2   n1   n2   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr3   n2   T3   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr4   T3   n4   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr5   n4   T5   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr6   T5   n6   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr7   n6   T7   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr8   T7   n8   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr9   n8   T9   VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr10  T9   n10  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr11  n10  T11  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr12  T11  n12  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr13  n12  T13  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr14  T13  n14  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr15  n14  n15  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1
xr16  n15  top  VSS sky130_fd_pr__res_high_po_5p73 l=3.1 ; as xr1

.ends vs_ladder
