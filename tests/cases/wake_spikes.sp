valor-stage known-answer case of the wake bench's power-down current
*------------------------------------------------------------------------------
* wake_spikes.sp  Sources of known average in place of the stage
*------------------------------------------------------------------------------
* Written for tests/wake_meas.test, which appends the .options line and the
* .control block of bench/wake.sp, so that this case goes through the wake
* bench's own record path and measurement. The nodes and source names are the
* wake bench's; every signal is an ideal source with the bench's timing.
*
* Known power-down current over the last five PH2 periods before release
* (1202.25 to 3202.25 ns), 0.56 uA in all:
*   VDD    0.10 uA steady, and a pulse of 200 uA with 0.1 ns edges and
*          0.1 ns flat top (40 fC) every 100 ns, from 52.1 ns on: 20 pulses
*          in the window, 0.40 uA. Each pulse starts 0.1 ns after a point of
*          the 0.5 ns record grid and ends 0.1 ns before the next, as the
*          logic's charge spikes can.
*   VREFP  0.03 uA drawn, VREFN 0.02 uA returned, VCM 0.01 uA drawn.
* Known wake-up: the residue is 0.1 V wrong (25 mV at the input) until
* 4000 ns, so the first conversion within limit after the release at
* 3204.25 ns ends at 4397.25 ns: 1.193 us. READY rises at 6404.25 ns, 3.2 us
* after release.

.param vdd    = 1.8
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param tpd    = {t0+8*period+2n}
.param tstop  = {t0+21*period}
.csparam tstop = {tstop}

* Supplies and references with their known loads
vvdd   vdd   0 {vdd}
vvrefp vrefp 0 1.2
vvrefn vrefn 0 0.6
vvcm   vcm   0 0.9
ivdd   vdd   0 100n
ispike vdd   0 pulse(0 200u 52.1n 0.1n 0.1n 0.1n 100n)
ivrefp vrefp 0 30n
ivrefn 0 vrefn 20n
ivcm   vcm   0 10n

* Phases and PD as the wake bench's inverters give them, without their delay
vph1e  ph1e  0 pulse(0 {vdd} {t0}          {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2   0 pulse(0 {vdd} {t0+period/2} {tedge} {tedge} {period/2-tnov-tedge}   {period})
vpd    pd    0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
vready ready 0 pwl(0 0 {tpd+8*period} 0 {tpd+8*period+tedge} {vdd})

* Input 0.2 V, code +1 (c0..c3 high), residue 0.2 V once right
vinp   vinp  0 1.0
vinn   vinn  0 0.8
vresp  resp  0 pwl(0 0.9 4000n 0.9 {4000n+tedge} 1.0)
vresn  resn  0 0.8
vc0    c0    0 {vdd}
vc1    c1    0 {vdd}
vc2    c2    0 {vdd}
vc3    c3    0 {vdd}
vc4    c4    0 0
vc5    c5    0 0
