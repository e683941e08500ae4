valor-stage CMFB sense capacitor matching
*------------------------------------------------------------------------------
* cmfb_match.sp  CC mismatch seen from the outputs at CMC
*------------------------------------------------------------------------------
* CMC floats while P1 is high. A differential output step then moves it by
* (CCP - CCN)/Ctot x Vd/2 and a common-mode step by (CCP + CCN)/Ctot x Vc, so
* the ratio of the two gives the mismatch free of the load on CMC.

*==============================================================================
* Timing and levels
*==============================================================================
.param period = 400n
.param t0     = 2n
.param tedge  = 0.5n
.param tnov   = 5n
.param tpd    = 300n
.param vcm    = 0.9
.param vnref  = 0.8
.param vd     = 0.6
.param vc     = 0.1
.param tdiff  = {t0+4*period+40n}
.param tcm    = {tdiff+60n}
.csparam tstop    = {tcm+40n}
.csparam tdiff_a  = {tdiff-2n}
.csparam tdiff_b  = {tdiff+30n}
.csparam tcm_a    = {tcm-2n}
.csparam tcm_b    = {tcm+30n}
.csparam vd       = {vd}
.csparam vc       = {vc}

*==============================================================================
* Supplies and references
*==============================================================================
vvdd   vdd   0 {vdd}
vvcm   vcms  0 {vcm}
vnref  nrefs 0 {vnref}
rcm    vcms  vcm  20
rnref  nrefs nref 20k
ccm    vcm   0 100p

*==============================================================================
* Phases through kit inverters
*==============================================================================
* PDS presets CMC for the first 300 ns, then four refresh cycles run before
* the steps, which fall in the fifth P1 phase.
vp1    p1n  0 pulse({vdd} 0 {t0}          {tedge} {tedge} {period/2-tnov-tedge} {period})
vp2    p2n  0 pulse({vdd} 0 {t0+period/2} {tedge} {tedge} {period/2-tnov-tedge} {period})
vpds   pdsn 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xip1   p1n  0 0 vdd vdd p1  sky130_fd_sc_hd__inv_4
xip2   p2n  0 0 vdd vdd p2  sky130_fd_sc_hd__inv_4
xipds  pdsn 0 0 vdd vdd pds sky130_fd_sc_hd__inv_4

*==============================================================================
* Outputs through the OTA's output resistance
*==============================================================================
voutp outps 0 pwl(0 {vcm} {tdiff} {vcm} {tdiff+tedge} {vcm+vd/2} {tcm} {vcm+vd/2} {tcm+tedge} {vcm+vd/2+vc})
voutn outns 0 pwl(0 {vcm} {tdiff} {vcm} {tdiff+tedge} {vcm-vd/2} {tcm} {vcm-vd/2} {tcm+tedge} {vcm-vd/2+vc})
routp outps outp 200
routn outns outn 200

*==============================================================================
* CMFB, loaded by the gates of the OTA's two sinks
*==============================================================================
xdut   outp outn vcm nref cmc p1 p2 pds vdd 0 vs_cmfb
ccmc   cmc 0 350f

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
save v(outp) v(outn) v(cmc)
tran 0.5n $&tstop

meas tran cmc_da  find v(cmc)  at=$&tdiff_a
meas tran cmc_db  find v(cmc)  at=$&tdiff_b
meas tran cmc_ca  find v(cmc)  at=$&tcm_a
meas tran cmc_cb  find v(cmc)  at=$&tcm_b
meas tran outp_da find v(outp) at=$&tdiff_a
meas tran outn_da find v(outn) at=$&tdiff_a
meas tran outp_db find v(outp) at=$&tdiff_b
meas tran outn_db find v(outn) at=$&tdiff_b
meas tran outp_cb find v(outp) at=$&tcm_b
meas tran outn_cb find v(outn) at=$&tcm_b

* Mismatch = 2 (CCP - CCN)/(CCP + CCN) = 4 (dCMC_d/dVd)/(dCMC_c/dVc)
let step_d   = (outp_db-outn_db)-(outp_da-outn_da)
let step_c   = (outp_cb+outn_cb)/2-(outp_db+outn_db)/2
let gain_d   = (cmc_db-cmc_da)/step_d
let gain_c   = (cmc_cb-cmc_ca)/step_c
let mismatch = 400*gain_d/gain_c
let cc_mismatch_pct = abs(mismatch)
echo "cc_mismatch_pct = $&cc_mismatch_pct"
echo "cc_mismatch_signed_pct = $&mismatch"
echo "cmc_sense_gain = $&gain_c"
.endc
.end
