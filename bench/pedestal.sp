valor-stage summing-node pedestal at the early sampling edge
*------------------------------------------------------------------------------
* pedestal.sp  Top-plate switch charge left on the summing nodes
*------------------------------------------------------------------------------
* Period 1 gives the step on XP and XN as P1E opens. In period 2 the input
* moves by 20 mV between the P1E and P1 falls, while the top plates float, so
* the step it leaves on XP is 20 mV x Cs/(Cs+Cp). That ratio refers the
* pedestal to the input.
.include netlist/vs_mdac.spice

* The step is a few hundred microvolts on a floating node, and at the default
* reltol it moved with the time step from 5 uV to 190 uV. At 1e-4 it no
* longer depends on the step.
.options reltol=1e-4

*==============================================================================
* Timing and levels
*==============================================================================
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param vicm   = 0.9
.param vin    = 0.4
.param dvin   = 20m
.param tfall1 = {t0+period+period/2-2*tnov}
.param tfall2 = {tfall1+period}
.csparam tstop   = {tfall2+20n}
.csparam tbefore = {tfall1-2n}
.csparam tafter  = {tfall1+3n}
.csparam tfloat  = {tfall2+2.3n}
.csparam tmoved  = {tfall2+4.8n}
.csparam dvin    = {dvin}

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
* Phases and static controls through kit inverters
*==============================================================================
vph1   ph1n  0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-tnov-tedge}   {period})
vph1e  ph1en 0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2n  0 pulse({vdd} 0 {t0+period/2}  {tedge} {tedge} {period/2-tnov-tedge}   {period})
vhigh  high  0 {vdd}
xiph1  ph1n  0 0 vddb vddb ph1    sky130_fd_sc_hd__inv_4
xiph1e ph1en 0 0 vddb vddb ph1e   sky130_fd_sc_hd__inv_4
xiph2  ph2n  0 0 vddb vddb ph2    sky130_fd_sc_hd__inv_4
xipds  high  0 0 vddb vddb pds    sky130_fd_sc_hd__inv_4
xirst  high  0 0 vddb vddb otarst sky130_fd_sc_hd__inv_4
xipd   high  0 0 vddb vddb pd     sky130_fd_sc_hd__inv_4

* Code for +0.4 V: c0 to c4 high, c5 low
xic0   pds   0 0 vddb vddb c0 sky130_fd_sc_hd__inv_1
xic1   pds   0 0 vddb vddb c1 sky130_fd_sc_hd__inv_1
xic2   pds   0 0 vddb vddb c2 sky130_fd_sc_hd__inv_1
xic3   pds   0 0 vddb vddb c3 sky130_fd_sc_hd__inv_1
xic4   pds   0 0 vddb vddb c4 sky130_fd_sc_hd__inv_1
xic5   high  0 0 vddb vddb c5 sky130_fd_sc_hd__inv_1

*==============================================================================
* Input through 50 ohm, 20 mV step on VINP in period 2
*==============================================================================
vinp vinps 0 pwl(0 {vicm+vin/2} {tfall2+2.5n} {vicm+vin/2} {tfall2+2.5n+tedge} {vicm+vin/2+dvin})
vinn vinns 0 {vicm-vin/2}
rinp vinps vinp 50
rinn vinns vinn 50

*==============================================================================
* MDAC with its bias, phases and decode
*==============================================================================
xclk   ph1 ph1e ph2 pds otarst p1 p1e p1eb p2 rst trk trkb tap tapb strb
+      vdd 0 vs_clocks
xdec   c0 c1 c2 c3 c4 c5 p2 up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 vdd 0 vs_decode
xmdac  vinp vinn vcm vrefp vrefn resp resn p1 p1e p2 rst pds
+      up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3 nref nb nc pb pc vdd 0 vs_mdac
xbias  ibias pd nref nb nc pb pc vdd 0 vs_bias

cresp  resp 0 0.5p
cresn  resn 0 0.5p

* Gates of the six comparators on the shared controls
cl_p1e  p1e  0 18f
cl_p1eb p1eb 0 72f
cl_trk  trk  0 30f
cl_trkb trkb 0 290f
cl_tap  tap  0 30f
cl_tapb tapb 0 290f
cl_strb strb 0 140f

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
save v(xmdac.xp) v(xmdac.xn)
* Steps of up to 2 ns away from the edges: against 0.2 ns steps the step read
* the same at ff_hot and ss_cold and 0.015 mV higher at tt.
tran 0.2n $&tstop 0 2n

meas tran xp_before find v(xmdac.xp) at=$&tbefore
meas tran xp_after  find v(xmdac.xp) at=$&tafter
meas tran xn_before find v(xmdac.xn) at=$&tbefore
meas tran xn_after  find v(xmdac.xn) at=$&tafter
meas tran xp_float  find v(xmdac.xp) at=$&tfloat
meas tran xp_moved  find v(xmdac.xp) at=$&tmoved

* The larger of the two side steps, as (a + b + |a - b|)/2
let ratio = (xp_moved-xp_float)/dvin
let step_p = abs(xp_after-xp_before)
let step_n = abs(xn_after-xn_before)
let pedestal_mv = 1e3*(step_p+step_n+abs(step_p-step_n))/2/ratio
let pedestal_diff_mv = 1e3*abs((xp_after-xp_before)-(xn_after-xn_before))/ratio
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "cs_ratio = $&ratio"
.endc
.end
