valor-stage sub-ADC thresholds in the stage timing
*------------------------------------------------------------------------------
* subadc.sp  Six comparator thresholds found by bisection
*------------------------------------------------------------------------------
.include netlist/vs_subadc.spice
.include netlist/vs_mdac.spice

* trtol 1 holds the error control of each step to reltol itself. With the
* default the thresholds of a corner scattered by up to 15 mV.
.options trtol=1

*==============================================================================
* Timing and search
*==============================================================================
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param vicm   = 0.9
.param lev0   = -0.375
.param lev1   = -0.225
.param lev2   = -0.075
.param lev3   = 0.075
.param lev4   = 0.225
.param lev5   = 0.375
.func tstep(j) {t0+(j-0.25)*period}
.csparam vhalf = {vdd/2}
.csparam tstop  = {t0+5*period+310n}
.csparam tread0 = {t0+300n}
.csparam tread1 = {t0+period+300n}
.csparam tread2 = {t0+2*period+300n}
.csparam tread3 = {t0+3*period+300n}
.csparam tread4 = {t0+4*period+300n}
.csparam tread5 = {t0+5*period+300n}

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
* Phases through kit inverters, power-down and OTA reset released
*==============================================================================
vph1   ph1n  0 pulse({vdd} 0 {t0}          {tedge} {tedge} {period/2-tnov-tedge}   {period})
vph1e  ph1en 0 pulse({vdd} 0 {t0}          {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2n  0 pulse({vdd} 0 {t0+period/2} {tedge} {tedge} {period/2-tnov-tedge}   {period})
vhi    hi    0 {vdd}
xiph1  ph1n  0 0 vddb vddb ph1    sky130_fd_sc_hd__inv_4
xiph1e ph1en 0 0 vddb vddb ph1e   sky130_fd_sc_hd__inv_4
xiph2  ph2n  0 0 vddb vddb ph2    sky130_fd_sc_hd__inv_4
xipds  hi    0 0 vddb vddb pds    sky130_fd_sc_hd__inv_1
xirst  hi    0 0 vddb vddb otarst sky130_fd_sc_hd__inv_1

*==============================================================================
* One search level a conversion through 50 ohm
*==============================================================================
vinp vinps 0 pwl(0 {vicm+lev0/2}
+ {tstep(1)} {vicm+lev0/2} {tstep(1)+tedge} {vicm+lev1/2}
+ {tstep(2)} {vicm+lev1/2} {tstep(2)+tedge} {vicm+lev2/2}
+ {tstep(3)} {vicm+lev2/2} {tstep(3)+tedge} {vicm+lev3/2}
+ {tstep(4)} {vicm+lev3/2} {tstep(4)+tedge} {vicm+lev4/2}
+ {tstep(5)} {vicm+lev4/2} {tstep(5)+tedge} {vicm+lev5/2})
vinn vinns 0 pwl(0 {vicm-lev0/2}
+ {tstep(1)} {vicm-lev0/2} {tstep(1)+tedge} {vicm-lev1/2}
+ {tstep(2)} {vicm-lev1/2} {tstep(2)+tedge} {vicm-lev2/2}
+ {tstep(3)} {vicm-lev2/2} {tstep(3)+tedge} {vicm-lev3/2}
+ {tstep(4)} {vicm-lev3/2} {tstep(4)+tedge} {vicm-lev4/2}
+ {tstep(5)} {vicm-lev4/2} {tstep(5)+tedge} {vicm-lev5/2})
rinp vinps vinp 50
rinn vinns vinn 50

*==============================================================================
* Sub-ADC with its clocks, decode and the MDAC as its load
*==============================================================================
xclk  ph1 ph1e ph2 pds otarst p1 p1e p1eb p2 rst trk trkb tap tapb strb
+      vdd 0 vs_clocks
xsub  vinp vinn vrefp vrefn vcm p1e p1eb trk trkb tap tapb strb pds
+      c0 c1 c2 c3 c4 c5 vdd 0 vs_subadc
xdec  c0 c1 c2 c3 c4 c5 p2 up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 vdd 0 vs_decode
xmdac vinp vinn vcm vrefp vrefn resp resn p1 p1e p2 rst pds
+     up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 nref nb nc pb pc vdd 0 vs_mdac
xbias ibias pds nref nb nc pb pc vddb 0 vs_bias
cresp resp 0 0.5p
cresn resn 0 0.5p

*==============================================================================
* Bisection
*==============================================================================
* Conversion k carries the present midpoint of threshold k and is read from
* comparator k, which is high when the input lies above its threshold. Three
* halvings of a +/-12 mV window leave 3 mV, and each threshold is read at the
* middle of what is left, within 1.5 mV. A threshold outside the window
* fails the row, which holds 10 mV, whatever its exact place.
.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(vrefp) v(vrefn)
let ideal = vector(6)
let ideal[0] = -0.375
let ideal[1] = -0.225
let ideal[2] = -0.075
let ideal[3] = 0.075
let ideal[4] = 0.225
let ideal[5] = 0.375
let vref = 0.6
let centre = ideal

* The ladder current lowers the reference at the pins, so the window is
* centred on the ideal places at the pins' reference of the operating point.
op
let vref = v(vrefp) - v(vrefn)
let centre = ideal * vref / 0.6
destroy
echo "search_vref_v = $&vref"
let window = 0.012
let lower = centre - window
let upper = centre + window
let decision = vector(6)
let pass = 0
while pass < 3
  let mid = (lower + upper) / 2
  let m = mid[0]
  alterparam lev0 = $&m
  let m = mid[1]
  alterparam lev1 = $&m
  let m = mid[2]
  alterparam lev2 = $&m
  let m = mid[3]
  alterparam lev3 = $&m
  let m = mid[4]
  alterparam lev4 = $&m
  let m = mid[5]
  alterparam lev5 = $&m
  reset
  tran 0.2n $&tstop 0 10n
  meas tran d0 find v(c0) at=$&tread0
  meas tran d1 find v(c1) at=$&tread1
  meas tran d2 find v(c2) at=$&tread2
  meas tran d3 find v(c3) at=$&tread3
  meas tran d4 find v(c4) at=$&tread4
  meas tran d5 find v(c5) at=$&tread5
  meas tran vrefp_end find v(vrefp) at=$&tstop
  meas tran vrefn_end find v(vrefn) at=$&tstop
  let decision[0] = d0
  let decision[1] = d1
  let decision[2] = d2
  let decision[3] = d3
  let decision[4] = d4
  let decision[5] = d5
  let vref = vrefp_end - vrefn_end
  let k = 0
  while k < 6
    if decision[k] > vhalf
      let upper[k] = mid[k]
    else
      let lower[k] = mid[k]
    end
    let k = k + 1
  end
  destroy
  let pass = pass + 1
end

* Ideal places scale with the reference at the pins
let found = (lower + upper) / 2
let error = 1e3 * (found - ideal * vref / 0.6)
let clipped = 0
let k = 0
while k < 6
  if upper[k] >= centre[k] + window - 1e-6
    let clipped = clipped + 1
  end
  if lower[k] <= centre[k] - window + 1e-6
    let clipped = clipped + 1
  end
  let k = k + 1
end
let e = error[0]
echo "threshold_err0_mv = $&e"
let e = error[1]
echo "threshold_err1_mv = $&e"
let e = error[2]
echo "threshold_err2_mv = $&e"
let e = error[3]
echo "threshold_err3_mv = $&e"
let e = error[4]
echo "threshold_err4_mv = $&e"
let e = error[5]
echo "threshold_err5_mv = $&e"
echo "thresholds_clipped = $&clipped"
let worst = vecmax(abs(error))
if clipped > 0
  echo "error: a threshold lies outside the +/-12 mV search window"
  let worst = 1e3 * window
end
echo "threshold_error_mv = $&worst"
echo "vref_v = $&vref"
.endc
.end
