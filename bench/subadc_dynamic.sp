valor-stage sub-ADC memory and tracking lag
*------------------------------------------------------------------------------
* subadc_dynamic.sp  Alternating full-scale samples, then a 1.25 MHz sine
*------------------------------------------------------------------------------
.include netlist/vs_subadc.spice
.include netlist/vs_mdac.spice

* trtol 1 holds the error control of each step to reltol itself, as in the
* sub-ADC bench, whose thresholds scattered by up to 15 mV with the default.
.options trtol=1

*==============================================================================
* Timing and input
*==============================================================================
* Conversions 0 to 3 alternate between +0.55 and -0.55 V. The sine starts at
* zero and rising on the P1E fall of conversion 4, so the samples of
* conversions 5 to 8 fall on its zero crossings, where it is steepest.
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param vicm   = 0.9
.param vswing = 0.55
.param fsine  = 1.25meg
.param tsine  = {t0+4*period+period/2-2*tnov+0.4n}
.func tstep(j) {t0+(j-0.25)*period}
.csparam vhalf = {vdd/2}
.csparam tstop = {t0+8*period+period/2+100n}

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
* Input through 50 ohm
*==============================================================================
vinp  vinpa vinps pwl(0 {vicm+vswing/2}
+ {tstep(1)} {vicm+vswing/2} {tstep(1)+tedge} {vicm-vswing/2}
+ {tstep(2)} {vicm-vswing/2} {tstep(2)+tedge} {vicm+vswing/2}
+ {tstep(3)} {vicm+vswing/2} {tstep(3)+tedge} {vicm-vswing/2}
+ {tstep(4)} {vicm-vswing/2} {tstep(4)+tedge} {vicm})
vinn  vinna vinns pwl(0 {vicm-vswing/2}
+ {tstep(1)} {vicm-vswing/2} {tstep(1)+tedge} {vicm+vswing/2}
+ {tstep(2)} {vicm+vswing/2} {tstep(2)+tedge} {vicm-vswing/2}
+ {tstep(3)} {vicm-vswing/2} {tstep(3)+tedge} {vicm+vswing/2}
+ {tstep(4)} {vicm+vswing/2} {tstep(4)+tedge} {vicm})
vsinp vinps 0 sin(0 0.3 {fsine} {tsine})
vsinn vinns 0 sin(0 -0.3 {fsine} {tsine})
rinp  vinpa vinp 50
rinn  vinna vinn 50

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
* Run and measure
*==============================================================================
.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(p1e) v(p2) v(vinp) v(vinn)
+ v(xsub.xc0.gp) v(xsub.xc0.gn) v(xsub.xc5.gp) v(xsub.xc5.gn)
+ v(xsub.xc2.ap) v(xsub.xc2.an) v(xmdac.xarray.bpp1) v(xmdac.xarray.bpn1)
+ v(xmdac.xarray.g1e)
tran 0.2n $&tstop 0 10n
let half = vhalf

* Alternating samples: codes +3 and -3, gates reset before each sample
let code_errors = 0
let memory = 0
let k = 1
while k <= 4
  meas tran ts when v(p1e)=$&half fall=$&k
  meas tran te when v(p2)=$&half fall=$&k
  let tread = te - 2n
  let tgate = ts - 0.5n
  meas tran b0 find v(c0) at=$&tread
  meas tran b5 find v(c5) at=$&tread
  meas tran g0p find v(xsub.xc0.gp) at=$&tgate
  meas tran g0n find v(xsub.xc0.gn) at=$&tgate
  meas tran g5p find v(xsub.xc5.gp) at=$&tgate
  meas tran g5n find v(xsub.xc5.gn) at=$&tgate
  if (k - 1) % 2 < 0.5
    if b0 < half
      let code_errors = code_errors + 1
    end
    if b5 < half
      let code_errors = code_errors + 1
    end
  else
    if b0 > half
      let code_errors = code_errors + 1
    end
    if b5 > half
      let code_errors = code_errors + 1
    end
  end
  let held = 1e3 * abs(g0p - g0n)
  if held > memory
    let memory = held
  end
  let held = 1e3 * abs(g5p - g5n)
  if held > memory
    let memory = held
  end
  let k = k + 1
end
echo "alternating_code_errors = $&code_errors"
echo "gate_memory_mv = $&memory"

* Sine: sampled input of the middle comparator against the MDAC bottom plates
* Each is read at the fall of its own sampling gate, P1E for the comparator
* and G1E, a driver later, for the MDAC, so the aperture skew counts too.
let lag = 0
let k = 6
while k <= 9
  meas tran ts when v(p1e)=$&half fall=$&k
  meas tran tm when v(xmdac.xarray.g1e)=$&half fall=$&k
  meas tran vsub find v(xsub.xc2.ap) at=$&ts
  meas tran vsubn find v(xsub.xc2.an) at=$&ts
  meas tran vmd find v(xmdac.xarray.bpp1) at=$&tm
  meas tran vmdn find v(xmdac.xarray.bpn1) at=$&tm
  let skew = 1e3 * abs((vsub - vsubn) - (vmd - vmdn))
  if skew > lag
    let lag = skew
  end
  let k = k + 1
end
echo "tracking_lag_mv = $&lag"
.endc
.end
