valor-stage MDAC array summing-node parasitic capacitance, amplify phase
*------------------------------------------------------------------------------
* array_cp.sp  Summing-node capacitance of the array held in PH2
*------------------------------------------------------------------------------
* Two copies of the array sit in the amplify phase with DAC code MID. In the
* first, a 1 MHz current into each summing node gives its whole capacitance
* Ct. In the second, a 1 MHz voltage on VCM and on the outputs moves every
* bottom plate, and the fraction that reaches the summing node is Cs/Ct.
* What is left, Ct - Cs, is the parasitic Cp.
*
* Two more copies give the ratio of the three DAC units to the feedback
* unit for a differential signal, the residue's own mode: with code UP, equal
* and opposite voltages on VREFP and VREFN reach XP and XN through units 1-3,
* and equal and opposite voltages on the outputs through unit 4. A common
* drive would count the XP-XN coupling into unit 4.
*
* Five more copies give each unit on its own. The summing nodes are held at
* an AC ground by 0 V sources, as the OTA holds them, so a source's current is
* the charge that a unit moves per volt on its bottom plate, MIM and wiring
* together. Each DAC unit in turn takes code UP under opposite voltages on the
* references, and the copy with every unit on MID is taken away, because its
* current comes from the reference lines alone, which are quiet in use. The
* feedback unit is driven through opposite outputs, whose own lines do couple
* in use and so stay in.
*
* A tenth copy sits in the sampling state just after the P1E fall (P1 high,
* P1E and P2 low) with opposite voltages on the inputs, so its summing-node
* current is the charge that the whole side samples per volt, all four units
* with the input wiring. Against the feedback unit it gives the stage's gain.
*
* The summing nodes float in PH2. A 1 GOhm resistor to VCM sets each one's
* operating point and is 10^4 above the capacitive impedance at 1 MHz.

.param fmeas = 1meg
.param funit = 100k
.csparam fmeas = {fmeas}
.csparam funit = {funit}

*==============================================================================
* Supplies and references
*==============================================================================
vvdd   vdd    0 {vdd}
vvddl  vddl   0 {vdd}
vvrefp vrefps 0 1.2
vvrefn vrefns 0 0.6
vvcm   vcms   0 0.9
rrefp  vrefps vrefp 20
rrefn  vrefns vrefn 20
rcm    vcms   vcm   20

*==============================================================================
* Amplify-phase controls through kit inverters
*==============================================================================
* Each source drives the inverter whose output is named in the line.
vlo    lo   0 0
vhi    hi   0 {vdd}
xip1   hi   0 0 vddl vddl p1   sky130_fd_sc_hd__inv_4
xip1e  hi   0 0 vddl vddl p1e  sky130_fd_sc_hd__inv_4
xip2   lo   0 0 vddl vddl p2   sky130_fd_sc_hd__inv_4
xidlo  hi   0 0 vddl vddl dlo  sky130_fd_sc_hd__inv_4
xidmid lo   0 0 vddl vddl dmid sky130_fd_sc_hd__inv_4
xip1s  lo   0 0 vddl vddl p1s  sky130_fd_sc_hd__inv_4
xip2s  hi   0 0 vddl vddl p2s  sky130_fd_sc_hd__inv_4

*==============================================================================
* Copy 1: current into the summing nodes
*==============================================================================
vinp1  vin1s 0 0.9
rinp1  vin1s vinp1 50
rinn1  vin1s vinn1 50
vout1  vout1s 0 0.9
routp1 vout1s outp1 50
routn1 vout1s outn1 50
ixp    0 xp1 dc 0 ac 1u
ixn    0 xn1 dc 0 ac 1u
rbxp1  xp1 vcm 1g
rbxn1  xn1 vcm 1g

xarr1  vinp1 vinn1 vcm vrefp vrefn xp1 xn1 outp1 outn1 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

*==============================================================================
* Copy 2: voltage on every bottom plate
*==============================================================================
vvcm2  vcm2s  0 0.9 ac 1
rcm2   vcm2s  vcm2 20
vinp2  vin2s 0 0.9
rinp2  vin2s vinp2 50
rinn2  vin2s vinn2 50
routp2 vcm2s outp2 50
routn2 vcm2s outn2 50
rbxp2  xp2 vcm2 1g
rbxn2  xn2 vcm2 1g

xarr2  vinp2 vinn2 vcm2 vrefp vrefn xp2 xn2 outp2 outn2 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

*==============================================================================
* Copy 3: code UP, opposite voltages on the references
*==============================================================================
* These copies have their own VCM, inputs and outputs, so that the current
* of copy 1 does not reach them.
vvcm3  vcm3s  0 0.9
rcm3   vcm3s  vcm3 20
vin3   vin3s  0 0.9
rinp3  vin3s  vinp3 50
rinn3  vin3s  vinn3 50
vout3  vout3s 0 0.9
routp3 vout3s outp3 50
routn3 vout3s outn3 50
vrefp3 vrefp3s 0 1.2 ac 1
rrefp3 vrefp3s vrefp3 20
vrefn3 vrefn3s 0 0.6 ac 1 180
rrefn3 vrefn3s vrefn3 20
rbxp3  xp3 vcm3 1g
rbxn3  xn3 vcm3 1g

xarr3  vinp3 vinn3 vcm3 vrefp3 vrefn3 xp3 xn3 outp3 outn3 p1 p1e p2
+      dmid dlo dlo dmid dlo dlo dmid dlo dlo vdd 0 vs_mdac_array

*==============================================================================
* Copy 4: opposite voltages on the outputs
*==============================================================================
voutp4 voutp4s 0 0.9 ac 1
voutn4 voutn4s 0 0.9 ac 1 180
routp4 voutp4s outp4 50
routn4 voutn4s outn4 50
rbxp4  xp4 vcm3 1g
rbxn4  xn4 vcm3 1g

xarr4  vinp3 vinn3 vcm3 vrefp vrefn xp4 xn4 outp4 outn4 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

*==============================================================================
* Copies 5-9: each unit alone, summing nodes held
*==============================================================================
* Ideal sources, so that no series resistance divides a unit's current
vsum   sum    0 0.9
vcm5   vcm5   0 0.9
vin5   vin5   0 0.9
vout5  vout5  0 0.9
vrefp5 vrefp5 0 1.2 ac 1
vrefn5 vrefn5 0 0.6 ac 1 180
voutp9 outp9  0 0.9 ac 1
voutn9 outn9  0 0.9 ac 1 180

* Copy 5: every unit on VCM
vxp5   xp5 sum 0
vxn5   xn5 sum 0
xarr5  vin5 vin5 vcm5 vrefp5 vrefn5 xp5 xn5 vout5 vout5 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

* Copies 6-8: unit 1, 2 or 3 on UP
vxp6   xp6 sum 0
vxn6   xn6 sum 0
xarr6  vin5 vin5 vcm5 vrefp5 vrefn5 xp6 xn6 vout5 vout5 p1 p1e p2
+      dmid dlo dlo dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

vxp7   xp7 sum 0
vxn7   xn7 sum 0
xarr7  vin5 vin5 vcm5 vrefp5 vrefn5 xp7 xn7 vout5 vout5 p1 p1e p2
+      dlo dlo dmid dmid dlo dlo dlo dlo dmid vdd 0 vs_mdac_array

vxp8   xp8 sum 0
vxn8   xn8 sum 0
xarr8  vin5 vin5 vcm5 vrefp5 vrefn5 xp8 xn8 vout5 vout5 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dmid dlo dlo vdd 0 vs_mdac_array

* Copy 9: feedback unit, every DAC unit on VCM
vxp9   xp9 sum 0
vxn9   xn9 sum 0
xarr9  vin5 vin5 vcm5 vrefp vrefn xp9 xn9 outp9 outn9 p1 p1e p2
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid vdd 0 vs_mdac_array

*==============================================================================
* Copy 10: sampling state, opposite voltages on the inputs
*==============================================================================
vinp10 vinp10 0 0.9 ac 1
vinn10 vinn10 0 0.9 ac 1 180
vxp10  xp10 sum 0
vxn10  xn10 sum 0
xarr10 vinp10 vinn10 vcm5 vrefp vrefn xp10 xn10 vout5 vout5 p1s p1e p2s
+      dlo dlo dlo dlo dlo dlo dlo dlo dlo vdd 0 vs_mdac_array

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
save xp1 xn1 xp2 xn2 xp3 xn3 xp4 xn4
save vxp5#branch vxn5#branch vxp6#branch vxn6#branch vxp7#branch vxn7#branch
save vxp8#branch vxn8#branch vxp9#branch vxn9#branch vxp10#branch vxn10#branch
ac lin 1 $&fmeas $&fmeas

let omega = 2*pi*$&fmeas
let ct_p = 1u/(omega*mag(v(xp1)))
let ct_n = 1u/(omega*mag(v(xn1)))
let cp_p = ct_p*(1-mag(v(xp2)))
let cp_n = ct_n*(1-mag(v(xn2)))
let ct_p_ff = 1e15*ct_p
let ct_n_ff = 1e15*ct_n
let cp_p_ff = 1e15*cp_p
let cp_n_ff = 1e15*cp_n
let cp_ff = (cp_p_ff+cp_n_ff+abs(cp_p_ff-cp_n_ff))/2
echo "ct_p_ff = $&ct_p_ff"
echo "ct_n_ff = $&ct_n_ff"
echo "cp_p_ff = $&cp_p_ff"
echo "cp_n_ff = $&cp_n_ff"
echo "cp_ff = $&cp_ff"

* Ratio of the mean DAC unit to the feedback unit, less one, in percent
let ratio = mag(v(xp3)-v(xn3))/3/mag(v(xp4)-v(xn4))
let ratio_error_pct = 100*(ratio-1)
echo "ratio_error_pct = $&ratio_error_pct"

* Each DAC unit against the feedback unit, each side, less one, in percent.
* These run at a lower frequency: at 1 MHz a DAC switch of some kOhm at
* ss_cold took 0.01 % off its unit's current.
ac lin 1 $&funit $&funit
let unit_ratio_p1_pct = 100*(mag(vxp6#branch-vxp5#branch)/mag(vxp9#branch)-1)
let unit_ratio_p2_pct = 100*(mag(vxp7#branch-vxp5#branch)/mag(vxp9#branch)-1)
let unit_ratio_p3_pct = 100*(mag(vxp8#branch-vxp5#branch)/mag(vxp9#branch)-1)
let unit_ratio_n1_pct = 100*(mag(vxn6#branch-vxn5#branch)/mag(vxn9#branch)-1)
let unit_ratio_n2_pct = 100*(mag(vxn7#branch-vxn5#branch)/mag(vxn9#branch)-1)
let unit_ratio_n3_pct = 100*(mag(vxn8#branch-vxn5#branch)/mag(vxn9#branch)-1)
echo "unit_ratio_p1_pct = $&unit_ratio_p1_pct"
echo "unit_ratio_p2_pct = $&unit_ratio_p2_pct"
echo "unit_ratio_p3_pct = $&unit_ratio_p3_pct"
echo "unit_ratio_n1_pct = $&unit_ratio_n1_pct"
echo "unit_ratio_n2_pct = $&unit_ratio_n2_pct"
echo "unit_ratio_n3_pct = $&unit_ratio_n3_pct"

* Worst of the six
let unit_ratio_error_pct = abs(unit_ratio_p1_pct)
foreach name unit_ratio_p2_pct unit_ratio_p3_pct unit_ratio_n1_pct unit_ratio_n2_pct unit_ratio_n3_pct
  if abs($name) > unit_ratio_error_pct
    let unit_ratio_error_pct = abs($name)
  end
end
echo "unit_ratio_error_pct = $&unit_ratio_error_pct"

* Whole sampling capacitance of each side against its feedback unit
let sample_ratio_p = mag(vxp10#branch)/mag(vxp9#branch)
let sample_ratio_n = mag(vxn10#branch)/mag(vxn9#branch)
echo "sample_ratio_p = $&sample_ratio_p"
echo "sample_ratio_n = $&sample_ratio_n"
.endc
.end
