valor-stage power-down and wake-up bench
*------------------------------------------------------------------------------
* wake.sp  Power-down current with running phases, then wake-up
*------------------------------------------------------------------------------
.include netlist/vs_stage.spice

* KLU gives the same results as the default solver, faster. trtol 1 holds
* the error control of each step to reltol itself. With it, and with steps of
* up to 10 ns in the quiet part of each phase, the stage bench at tt gave the
* same codes as reltol 1e-4 with 0.5 ns steps, and residue errors within
* 0.02 mV of it.
.options klu trtol=1

*==============================================================================
* Timing and levels
*==============================================================================
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param vicm   = 0.9
.param vin    = 0.2
.param tpd    = {t0+8*period+2n}
.param tstop  = {t0+21*period}
.csparam tstop = {tstop}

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
* Phases and power-down through kit inverters
*==============================================================================
* The phases run through the whole power-down, because the synchroniser
* needs them, and PD falls 2 ns after a PH1 rise.
vph1   ph1n  0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-tnov-tedge}   {period})
vph1e  ph1en 0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2n  0 pulse({vdd} 0 {t0+period/2}  {tedge} {tedge} {period/2-tnov-tedge}   {period})
vpd    pdn   0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xiph1  ph1n  0 0 vddb vddb ph1  sky130_fd_sc_hd__inv_4
xiph1e ph1en 0 0 vddb vddb ph1e sky130_fd_sc_hd__inv_4
xiph2  ph2n  0 0 vddb vddb ph2  sky130_fd_sc_hd__inv_4
xipd   pdn   0 0 vddb vddb pd   sky130_fd_sc_hd__inv_4

*==============================================================================
* Input through 50 ohm
*==============================================================================
vinp vinps 0 {vicm+vin/2}
vinn vinns 0 {vicm-vin/2}
rinp vinps vinp 50
rinn vinns vinn 50

*==============================================================================
* Stage and its loads
*==============================================================================
xstage vinp vinn vrefp vrefn vcm ibias pd ph1 ph1e ph2 resp resn
+ c0 c1 c2 c3 c4 c5 ready vdd 0 vs_stage

cresp resp 0 0.5p
cresn resn 0 0.5p
xlc0  c0    0 0 vddb vddb lc0  sky130_fd_sc_hd__inv_1
xlc1  c1    0 0 vddb vddb lc1  sky130_fd_sc_hd__inv_1
xlc2  c2    0 0 vddb vddb lc2  sky130_fd_sc_hd__inv_1
xlc3  c3    0 0 vddb vddb lc3  sky130_fd_sc_hd__inv_1
xlc4  c4    0 0 vddb vddb lc4  sky130_fd_sc_hd__inv_1
xlc5  c5    0 0 vddb vddb lc5  sky130_fd_sc_hd__inv_1
xlrdy ready 0 0 vddb vddb lrdy sky130_fd_sc_hd__inv_1

*==============================================================================
* Run and record
*==============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(resp) v(resn) v(vrefp) v(vrefn) v(vdd) v(pd)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(ph1e) v(ph2) v(ready)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
tran 0.5n $&tstop 0 10n
let vin    = v(vinp)-v(vinn)
let res    = v(resp)-v(resn)
let vref   = v(vrefp)-v(vrefn)
let c0     = v(c0)
let c1     = v(c1)
let c2     = v(c2)
let c3     = v(c3)
let c4     = v(c4)
let c5     = v(c5)
let ph1e   = v(ph1e)
let ph2    = v(ph2)
let ready  = v(ready)
let vdd    = v(vdd)
let pd     = v(pd)
let ivdd   = i(vvdd)
let ivrefp = i(vvrefp)
let ivrefn = i(vvrefn)
let ivcm   = i(vvcm)
* The clocked logic draws its charge from VDD in spikes shorter than the
* 0.5 ns step of the resampled record, so the supply currents, with the
* phase and PD that place the power-down window, are written on the
* simulator's own time points before linearize.
wrdata wake_supply.txt ph2 pd vdd ivdd ivrefp ivrefn ivcm
linearize vin res vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pd
wrdata wake.txt vin res vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pd
.endc
.end
