valor-stage bias generator mirror accuracy at the OTA's operating point
*------------------------------------------------------------------------------
* bias_mirror.sp  PB and NB units copied at the OTA's drain voltages
*------------------------------------------------------------------------------
* One PB unit and one NB tail unit copy the generator's outputs, with their
* drains held where the OTA's p sources and tail sit at the corner (corner
* parameters vsd_source and vds_tail, read from the OTA's operating point with
* the schematic bias). Their currents are compared with the design values of
* 5 uA and 10 uA per unit. sink_share_ua is what each side of the OTA leaves
* for its CMFB sink, 22 p units less half of the 16 tail units, against the
* sink's own 30 uA.

*==============================================================================
* Supplies and bench reference
*==============================================================================
vvdd   vdd   0 {vdd}
vvddl  vddl  0 {vdd}
ibias  vddl  ibias 10u

*==============================================================================
* PD held low through a kit inverter
*==============================================================================
vpdn   pdn   0 {vdd}
xipd   pdn   0 0 vddl vddl pd sky130_fd_sc_hd__inv_4

*==============================================================================
* Bias generator
*==============================================================================
xdut   ibias pd nref nb nc pb pc vdd 0 vs_bias

*==============================================================================
* Copied units at the OTA's drain voltages
*==============================================================================
vsource sources 0 {vdd-vsd_source}
vtail   tails   0 {vds_tail}
rsource sources dsource 20
rtail   tails   dtail   20
xsource dsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
xtail   dtail   nb 0   0   sky130_fd_pr__nfet_01v8 w=7  l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
set noaskquit
op

let isource  = i(vsource)*1e6
let itail    = -i(vtail)*1e6
let pb_error = 100*(isource/5-1)
let nb_error = 100*(itail/10-1)
let worst    = abs(pb_error)
if abs(nb_error) > worst
  let worst = abs(nb_error)
end
let share    = 22*isource-8*itail
let vpb      = v(pb)
let vnb      = v(nb)
let vnc      = v(nc)
let vpc      = v(pc)
let vnref    = v(nref)
echo "pb_unit_ua = $&isource"
echo "nb_unit_ua = $&itail"
echo "pb_error_pct = $&pb_error"
echo "nb_error_pct = $&nb_error"
echo "mirror_error_pct = $&worst"
echo "sink_share_ua = $&share"
echo "pb_v = $&vpb"
echo "nb_v = $&vnb"
echo "nc_v = $&vnc"
echo "pc_v = $&vpc"
echo "nref_v = $&vnref"
.endc
.end
