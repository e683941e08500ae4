valor-stage tracking time constants and comparator taps
*------------------------------------------------------------------------------
* track.sp  Input tracking time constants and the taps each comparator sees
*------------------------------------------------------------------------------
* The MDAC array and a sub-ADC are held in the tracking state and driven
* differentially through 50 ohm. The charge that a first-order track holds
* follows the source as C/(1 + j*w*tau), so the current through the 50 ohm
* leads the source by 90 degrees less atan(w*tau), and tau is read from that
* phase. Every capacitance that the input charges counts, as it does in the
* stage.
*
* A second sub-ADC is held in the compare state, where each comparator's
* input plates sit on its own tap pair. Their difference is the trip point
* that the ladder gives that comparator before any dynamic error.
.include netlist/vs_subadc.spice

.param fmeas = 20meg
.csparam fmeas = {fmeas}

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
crefp  vrefp  0 100p
crefn  vrefn  0 100p
ccm    vcm    0 100p

*==============================================================================
* Sampling-phase controls through kit inverters
*==============================================================================
* Each source drives the inverter whose output is named in the line.
vlo    lo   0 0
vhi    hi   0 {vdd}
xip1   lo   0 0 vddl vddl p1   sky130_fd_sc_hd__inv_4
xip1e  lo   0 0 vddl vddl p1e  sky130_fd_sc_hd__inv_4
xip1eb hi   0 0 vddl vddl p1eb sky130_fd_sc_hd__inv_4
xip2   hi   0 0 vddl vddl p2   sky130_fd_sc_hd__inv_4
xidlo  hi   0 0 vddl vddl dlo  sky130_fd_sc_hd__inv_4
xitrk  lo   0 0 vddl vddl trk  sky130_fd_sc_hd__inv_4
xitrkb hi   0 0 vddl vddl trkb sky130_fd_sc_hd__inv_4
xitap  hi   0 0 vddl vddl tap  sky130_fd_sc_hd__inv_4
xitapb lo   0 0 vddl vddl tapb sky130_fd_sc_hd__inv_4
xistrb hi   0 0 vddl vddl strb sky130_fd_sc_hd__inv_4
xipds  hi   0 0 vddl vddl pds  sky130_fd_sc_hd__inv_4

* Compare state: taps on, track off, gate-side plates floating
xip1ec hi   0 0 vddl vddl p1ec  sky130_fd_sc_hd__inv_4
xip1bc lo   0 0 vddl vddl p1ebc sky130_fd_sc_hd__inv_4
xitrc  hi   0 0 vddl vddl trkc  sky130_fd_sc_hd__inv_4
xitrbc lo   0 0 vddl vddl trkbc sky130_fd_sc_hd__inv_4
xitapc lo   0 0 vddl vddl tapc  sky130_fd_sc_hd__inv_4
xitbc  hi   0 0 vddl vddl tapbc sky130_fd_sc_hd__inv_4

*==============================================================================
* MDAC array tracking, outputs held at VCM as in the OTA reset
*==============================================================================
vinpm  vinpms 0 0.9 ac 0.5
vinnm  vinnms 0 0.9 ac 0.5 180
rinpm  vinpms vinpm 50
rinnm  vinnms vinnm 50
routpm vcm    outpm 50
routnm vcm    outnm 50

xarr   vinpm vinnm vcm vrefp vrefn xpm xnm outpm outnm p1 p1e p2
+      dlo dlo dlo dlo dlo dlo dlo dlo dlo vdd 0 vs_mdac_array

*==============================================================================
* Sub-ADC tracking
*==============================================================================
vinps  vinpss 0 0.9 ac 0.5
vinns  vinnss 0 0.9 ac 0.5 180
rinps  vinpss vinps 50
rinns  vinnss vinns 50

xsub   vinps vinns vrefp vrefn vcm p1e p1eb trk trkb tap tapb strb pds
+      c0 c1 c2 c3 c4 c5 vdd 0 vs_subadc

*==============================================================================
* Sub-ADC in the compare state, on its own references
*==============================================================================
vvrefpc vrefpcs 0 1.2
vvrefnc vrefncs 0 0.6
rrefpc  vrefpcs vrefpc 20
rrefnc  vrefncs vrefnc 20
vinc    vincs   0 0.9
rinpc   vincs   vinpc 50
rinnc   vincs   vinnc 50

xsubc  vinpc vinnc vrefpc vrefnc vcm p1ec p1ebc trkc trkbc tapc tapbc strb pds
+      cc0 cc1 cc2 cc3 cc4 cc5 vdd 0 vs_subadc

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
save vinpm vinnm vinpms vinnms vinps vinns vinpss vrefpc vrefnc
+ xsubc.xc0.ap xsubc.xc0.an xsubc.xc1.ap xsubc.xc1.an xsubc.xc2.ap xsubc.xc2.an
+ xsubc.xc3.ap xsubc.xc3.an xsubc.xc4.ap xsubc.xc4.an xsubc.xc5.ap xsubc.xc5.an
op

* Tap pair of each comparator against its ideal place at the pins' reference
let vref = v(vrefpc) - v(vrefnc)
let ideal = vector(6)
let ideal[0] = -0.375
let ideal[1] = -0.225
let ideal[2] = -0.075
let ideal[3] = 0.075
let ideal[4] = 0.225
let ideal[5] = 0.375
let tap = vector(6)
let tap[0] = v(xsubc.xc0.ap) - v(xsubc.xc0.an)
let tap[1] = v(xsubc.xc1.ap) - v(xsubc.xc1.an)
let tap[2] = v(xsubc.xc2.ap) - v(xsubc.xc2.an)
let tap[3] = v(xsubc.xc3.ap) - v(xsubc.xc3.an)
let tap[4] = v(xsubc.xc4.ap) - v(xsubc.xc4.an)
let tap[5] = v(xsubc.xc5.ap) - v(xsubc.xc5.an)
let tap_error = 1e3 * (tap - ideal * vref / 0.6)
let tap_error_mv = vecmax(abs(tap_error))
let e = tap_error[0]
echo "tap_err0_mv = $&e"
let e = tap_error[1]
echo "tap_err1_mv = $&e"
let e = tap_error[2]
echo "tap_err2_mv = $&e"
let e = tap_error[3]
echo "tap_err3_mv = $&e"
let e = tap_error[4]
echo "tap_err4_mv = $&e"
let e = tap_error[5]
echo "tap_err5_mv = $&e"
echo "tap_error_mv = $&tap_error_mv"

ac lin 1 $&fmeas $&fmeas
let omega = 2*pi*$&fmeas

* Current into each input pin, relative to the source
let im = (v(vinpms) - v(vinpm)) / 50
let is = (v(vinpss) - v(vinps)) / 50
let lead_m = ph(im) - ph(v(vinpms))
let lead_s = ph(is) - ph(v(vinpss))
let tau_track_ns = 1e9 * tan(pi/2 - lead_m) / omega
let tau_comp_ns  = 1e9 * tan(pi/2 - lead_s) / omega
let cin_mdac_ff  = 1e15 * mag(im) * sqrt(1 + (omega*1e-9*tau_track_ns)^2) / (omega * mag(v(vinpms)))
let cin_sub_ff   = 1e15 * mag(is) * sqrt(1 + (omega*1e-9*tau_comp_ns)^2) / (omega * mag(v(vinpss)))
echo "tau_track_ns = $&tau_track_ns"
echo "tau_comp_ns = $&tau_comp_ns"
echo "cin_mdac_ff = $&cin_mdac_ff"
echo "cin_subadc_ff = $&cin_sub_ff"

* Time constant of each MDAC side with both pins at one level, 0.6 to 1.2 V
* in 150 mV steps. The resistance of the input switches changes with the
* pin's voltage, so tau follows the pin, and the model interpolates between
* these levels.
* Each ac run makes a new plot, so the loop's vectors live in const.
setplot const
let levels = vector(5) * 0.15 + 0.6
let k = 0
while k < 5
  let level = levels[k]
  alter @vinpm[dc] = $&level
  alter @vinnm[dc] = $&level
  ac lin 1 $&fmeas $&fmeas
  let ip = (v(vinpms) - v(vinpm)) / 50
  let in = (v(vinnms) - v(vinnm)) / 50
  let lead_p = ph(ip) - ph(v(vinpms))
  let lead_n = ph(in) - ph(v(vinnms))
  let tau_p = 1e9 * tan(pi/2 - lead_p) / (2 * pi * fmeas)
  let tau_n = 1e9 * tan(pi/2 - lead_n) / (2 * pi * fmeas)
  let mv = 1e3 * level
  echo "tau_p{$&mv}_ns = $&tau_p"
  echo "tau_n{$&mv}_ns = $&tau_n"
  let k = k + 1
end
.endc
.end
