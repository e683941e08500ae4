valor-stage reference ladder taps at DC
*------------------------------------------------------------------------------
* ladder_taps.sp  Tap pair of each comparator against its ideal place
*------------------------------------------------------------------------------
* The ladder alone, on the stage's references and with PDS driven low by a
* kit inverter. Each comparator's tap pair is judged against its ideal
* fraction of VREFP - VREFN taken at the ladder's own pins, so the source
* impedance of the references drops out and the cut switches and the string
* are what the figure holds. The comparators' tap switches draw no DC
* current, so the taps are left unloaded at the operating point.

*==============================================================================
* Supplies and references
*==============================================================================
vvdd   vdd    0 {vdd}
vvddl  vddl   0 {vdd}
vvrefp vrefps 0 1.2
vvrefn vrefns 0 0.6
rrefp  vrefps vrefp 20
rrefn  vrefns vrefn 20
crefp  vrefp  0 100p
crefn  vrefn  0 100p

*==============================================================================
* Power-down released through a kit inverter
*==============================================================================
vhi    hi  0 {vdd}
xipds  hi  0 0 vddl vddl pds sky130_fd_sc_hd__inv_4

*==============================================================================
* Ladder
*==============================================================================
xlad   vrefp vrefn pds t3 t5 t7 t9 t11 t13 vdd 0 vs_ladder

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
save vrefp vrefn t3 t5 t7 t9 t11 t13 vvrefp#branch
op

* Comparators c0 to c5 read T3 - T13, T5 - T11, T7 - T9 and their inverses
let vref  = v(vrefp) - v(vrefn)
let ideal = vector(6)
let ideal[0] = -10/16
let ideal[1] = -6/16
let ideal[2] = -2/16
let ideal[3] = 2/16
let ideal[4] = 6/16
let ideal[5] = 10/16
let tap = vector(6)
let tap[0] = v(t3)  - v(t13)
let tap[1] = v(t5)  - v(t11)
let tap[2] = v(t7)  - v(t9)
let tap[3] = v(t9)  - v(t7)
let tap[4] = v(t11) - v(t5)
let tap[5] = v(t13) - v(t3)
let tap_error = 1e3 * (tap - ideal * vref)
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

* String current and the resistance that the pins see
let ladder_ua  = -1e6 * i(vvrefp)
let ladder_ohm = vref / (-i(vvrefp))
echo "ladder_ua = $&ladder_ua"
echo "ladder_ohm = $&ladder_ohm"
.endc
.end
