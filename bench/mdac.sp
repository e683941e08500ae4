valor-stage MDAC residue at full output swing, codes forced
*------------------------------------------------------------------------------
* mdac.sp  Residue at full output swing and DAC error of each code
*------------------------------------------------------------------------------
.include netlist/vs_mdac.spice

* trtol 1 holds the error control of each step to reltol itself, as in the
* stage bench, where the default added 0.6 mV of residue error.
.options trtol=1

*==============================================================================
* Timing and cases
*==============================================================================
* Conversions nstart to nstart+3 put the residue at +0.6 or -0.6 V: full-scale
* inputs with the outer codes, then half-scale inputs with codes +1 and -1.
* Conversions nstart+4 to nstart+10 take each code from -3 to +3 with the
* input at D*VREF/4, where the residue is near zero and the OTA gain drops
* out, and give the DAC's own error for each code.
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param vicm   = 0.9
.param lev0   = 0.6
.param lev1   = -0.6
.param lev2   = 0.3
.param lev3   = -0.3
.param lev4   = -0.45
.param lev5   = -0.3
.param lev6   = -0.15
.param lev7   = 0
.param lev8   = 0.15
.param lev9   = 0.3
.param lev10  = 0.45
.param nstart = 2
.func tstep(j) {t0+(nstart+j-0.25)*period}
.func tcode(j) {t0+(nstart+j)*period+50n}
.csparam tstop  = {t0+(nstart+11)*period}
.csparam nstart = {nstart}
.csparam vhalf  = {vdd/2}

*==============================================================================
* Supplies, references and bias
*==============================================================================
vvdd   vdd    0 {vdd}
vbench vddb   0 {vdd}
vvrefp vrefps 0 1.2
vvrefn vrefns 0 0.6
vvcm   vcms   0 0.9
rrefp  vrefps vrefp 20
rrefn  vrefns vrefn 20
rcm    vcms   vcm   20
crefp  vrefp  0 100p
crefn  vrefn  0 100p
ccm    vcm    0 100p
ibias  vddb   ibias 10u

*==============================================================================
* Phases and codes through kit inverters
*==============================================================================
vph1   ph1n  0 pulse({vdd} 0 {t0}          {tedge} {tedge} {period/2-tnov-tedge}   {period})
vph1e  ph1en 0 pulse({vdd} 0 {t0}          {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2n  0 pulse({vdd} 0 {t0+period/2} {tedge} {tedge} {period/2-tnov-tedge}   {period})
vhi    hi    0 {vdd}
xiph1  ph1n  0 0 vddb vddb ph1    sky130_fd_sc_hd__inv_4
xiph1e ph1en 0 0 vddb vddb ph1e   sky130_fd_sc_hd__inv_4
xiph2  ph2n  0 0 vddb vddb ph2    sky130_fd_sc_hd__inv_4
xipds  pdn   0 0 vddb vddb pds    sky130_fd_sc_hd__inv_1
xirst  hi    0 0 vddb vddb otarst sky130_fd_sc_hd__inv_1

* The MDAC starts in power-down, as the stage does, so the CMFB capacitors
* hold their preset charge. PD falls 2 ns after the first PH1 rise, and the
* bias has settled well before conversion nstart.
vpd    pdn   0 pwl(0 0 {t0+2n} 0 {t0+2n+tedge} {vdd})

* Codes of the conversions above, thermometer c0 to c5, changed during PH1.
* Each source drives the inverter of its bit, so it is high for a 0.
vc0n   c0n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(2)} {vdd} {tcode(2)+tedge} 0
+                 {tcode(4)} 0 {tcode(4)+tedge} {vdd}
+                 {tcode(5)} {vdd} {tcode(5)+tedge} 0)
vc1n   c1n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(2)} {vdd} {tcode(2)+tedge} 0
+                 {tcode(4)} 0 {tcode(4)+tedge} {vdd}
+                 {tcode(6)} {vdd} {tcode(6)+tedge} 0)
vc2n   c2n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(2)} {vdd} {tcode(2)+tedge} 0
+                 {tcode(3)} 0 {tcode(3)+tedge} {vdd}
+                 {tcode(7)} {vdd} {tcode(7)+tedge} 0)
vc3n   c3n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(2)} {vdd} {tcode(2)+tedge} 0
+                 {tcode(3)} 0 {tcode(3)+tedge} {vdd}
+                 {tcode(8)} {vdd} {tcode(8)+tedge} 0)
vc4n   c4n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(9)} {vdd} {tcode(9)+tedge} 0)
vc5n   c5n   0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd}
+                 {tcode(10)} {vdd} {tcode(10)+tedge} 0)
xic0   c0n   0 0 vddb vddb c0 sky130_fd_sc_hd__inv_1
xic1   c1n   0 0 vddb vddb c1 sky130_fd_sc_hd__inv_1
xic2   c2n   0 0 vddb vddb c2 sky130_fd_sc_hd__inv_1
xic3   c3n   0 0 vddb vddb c3 sky130_fd_sc_hd__inv_1
xic4   c4n   0 0 vddb vddb c4 sky130_fd_sc_hd__inv_1
xic5   c5n   0 0 vddb vddb c5 sky130_fd_sc_hd__inv_1

*==============================================================================
* Input through 50 ohm
*==============================================================================
vinp vinps 0 pwl(0 {vicm+lev0/2}
+ {tstep(1)} {vicm+lev0/2} {tstep(1)+tedge} {vicm+lev1/2}
+ {tstep(2)} {vicm+lev1/2} {tstep(2)+tedge} {vicm+lev2/2}
+ {tstep(3)} {vicm+lev2/2} {tstep(3)+tedge} {vicm+lev3/2}
+ {tstep(4)} {vicm+lev3/2} {tstep(4)+tedge} {vicm+lev4/2}
+ {tstep(5)} {vicm+lev4/2} {tstep(5)+tedge} {vicm+lev5/2}
+ {tstep(6)} {vicm+lev5/2} {tstep(6)+tedge} {vicm+lev6/2}
+ {tstep(7)} {vicm+lev6/2} {tstep(7)+tedge} {vicm+lev7/2}
+ {tstep(8)} {vicm+lev7/2} {tstep(8)+tedge} {vicm+lev8/2}
+ {tstep(9)} {vicm+lev8/2} {tstep(9)+tedge} {vicm+lev9/2}
+ {tstep(10)} {vicm+lev9/2} {tstep(10)+tedge} {vicm+lev10/2})
vinn vinns 0 pwl(0 {vicm-lev0/2}
+ {tstep(1)} {vicm-lev0/2} {tstep(1)+tedge} {vicm-lev1/2}
+ {tstep(2)} {vicm-lev1/2} {tstep(2)+tedge} {vicm-lev2/2}
+ {tstep(3)} {vicm-lev2/2} {tstep(3)+tedge} {vicm-lev3/2}
+ {tstep(4)} {vicm-lev3/2} {tstep(4)+tedge} {vicm-lev4/2}
+ {tstep(5)} {vicm-lev4/2} {tstep(5)+tedge} {vicm-lev5/2}
+ {tstep(6)} {vicm-lev5/2} {tstep(6)+tedge} {vicm-lev6/2}
+ {tstep(7)} {vicm-lev6/2} {tstep(7)+tedge} {vicm-lev7/2}
+ {tstep(8)} {vicm-lev7/2} {tstep(8)+tedge} {vicm-lev8/2}
+ {tstep(9)} {vicm-lev8/2} {tstep(9)+tedge} {vicm-lev9/2}
+ {tstep(10)} {vicm-lev9/2} {tstep(10)+tedge} {vicm-lev10/2})
rinp vinps vinp 50
rinn vinns vinn 50

*==============================================================================
* MDAC with its clocks, decode and bias
*==============================================================================
xclk  ph1 ph1e ph2 pds otarst p1 p1e p1eb p2 rst trk trkb tap tapb strb
+      vdd 0 vs_clocks
xdec  c0 c1 c2 c3 c4 c5 p2 up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 vdd 0 vs_decode
xmdac vinp vinn vcm vrefp vrefn resp resn p1 p1e p2 rst pds
+     up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 nref nb nc pb pc vdd 0 vs_mdac
xbias ibias pds nref nb nc pb pc vddb 0 vs_bias
cresp resp 0 0.5p
cresn resn 0 0.5p

*==============================================================================
* Run and measure
*==============================================================================
* Residue just before each PH2 fall against 4*VIN - D*VREF, with the input
* at the P1E fall and the reference at the pins.
.control
set num_threads=1
save v(vinp) v(vinn) v(resp) v(resn) v(vrefp) v(vrefn) v(p1e) v(p2)
tran 0.2n $&tstop 0 10n
let vin  = v(vinp) - v(vinn)
let res  = v(resp) - v(resn)
let vref = v(vrefp) - v(vrefn)
let code = vector(11)
let code[0] = 3
let code[1] = -3
let code[2] = 1
let code[3] = -1
let code[4] = -3
let code[5] = -2
let code[6] = -1
let code[7] = 0
let code[8] = 1
let code[9] = 2
let code[10] = 3
let error = vector(11)
let residue = vector(11)
let k = 0
while k < 11
  let n = k + 1 + nstart
  meas tran ts when v(p1e)=$&vhalf fall=$&n
  meas tran te when v(p2)=$&vhalf fall=$&n
  let tend = te - 2n
  meas tran vs find vin at=$&ts
  meas tran rs find res at=$&tend
  meas tran vr find vref at=$&tend
  let residue[k] = rs
  let error[k] = 1e3 * (rs - (4 * vs - code[k] * vr)) / 4
  let k = k + 1
end
let e = abs(error[0])
echo "error_pos_fs_mv = $&e"
let e = abs(error[1])
echo "error_neg_fs_mv = $&e"
let e = abs(error[2])
echo "error_pos_half_mv = $&e"
let e = abs(error[3])
echo "error_neg_half_mv = $&e"
let r = vecmin(residue[0,3])
echo "residue_low_v = $&r"
let r = vecmax(residue[0,3])
echo "residue_high_v = $&r"
let worst = vecmax(abs(error[0,3]))
echo "full_swing_error_mv = $&worst"

* Signed error of each code near zero residue, referred to the input
let e = error[4]
echo "dac_error_m3_mv = $&e"
let e = error[5]
echo "dac_error_m2_mv = $&e"
let e = error[6]
echo "dac_error_m1_mv = $&e"
let e = error[7]
echo "dac_error_0_mv = $&e"
let e = error[8]
echo "dac_error_p1_mv = $&e"
let e = error[9]
echo "dac_error_p2_mv = $&e"
let e = error[10]
echo "dac_error_p3_mv = $&e"

* Fastest edge of the first full-scale residue in its first 30 ns, for the
* stage model's slewing
let n = nstart + 1
meas tran t2 when v(p2)=$&vhalf rise=$&n
let t2end = t2 + 30n
let slope = abs(deriv(res))
meas tran slope_peak max slope from=$&t2 to=$&t2end
let slew_v_us = 1e-6 * slope_peak
echo "slew_v_us = $&slew_v_us"
.endc
.end
