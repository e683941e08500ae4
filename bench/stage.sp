valor-stage whole-stage conversion bench
*------------------------------------------------------------------------------
* stage.sp  Power-down release, wake-up and 32 staircase conversions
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
.param fs_mhz = 2.5
.param period  = {1u/fs_mhz}
.param t0      = 2n
.param tedge   = 0.5n
.param tnov    = 5n
.param vicm    = 0.9
.param nwake   = 8
.param levels  = 32
.param tpd     = {t0+2n}
.param tstop   = {t0+(nwake+levels)*period}
.csparam tstop = {tstop}

* The stage starts in power-down and PD falls 2 ns after the first PH1 rise,
* so the eighth edge after it is edge 8, whose sample is the first valid one.
* The staircase runs from -600 to +600 mV in levels-1 steps, and the run ends
* 5 ns after the PH2 fall of the last level. The source lists 32 levels; with
* fewer, the rest lie after the end of the run.
.func lev(j)   {-0.6+1.2*j/(levels-1)}
.func tstep(j) {t0+(nwake+j-0.25)*period}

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
vph1   ph1n  0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-tnov-tedge}   {period})
vph1e  ph1en 0 pulse({vdd} 0 {t0}           {tedge} {tedge} {period/2-2*tnov-tedge} {period})
vph2   ph2n  0 pulse({vdd} 0 {t0+period/2}  {tedge} {tedge} {period/2-tnov-tedge}   {period})
vpd    pdn   0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xiph1  ph1n  0 0 vddb vddb ph1  sky130_fd_sc_hd__inv_4
xiph1e ph1en 0 0 vddb vddb ph1e sky130_fd_sc_hd__inv_4
xiph2  ph2n  0 0 vddb vddb ph2  sky130_fd_sc_hd__inv_4
xipd   pdn   0 0 vddb vddb pd   sky130_fd_sc_hd__inv_4

*==============================================================================
* Input staircase through 50 ohm
*==============================================================================
vinp vinps 0 pwl(0 {vicm+lev(0)/2}
+ {tstep(1)} {vicm+lev(0)/2} {tstep(1)+tedge} {vicm+lev(1)/2}
+ {tstep(2)} {vicm+lev(1)/2} {tstep(2)+tedge} {vicm+lev(2)/2}
+ {tstep(3)} {vicm+lev(2)/2} {tstep(3)+tedge} {vicm+lev(3)/2}
+ {tstep(4)} {vicm+lev(3)/2} {tstep(4)+tedge} {vicm+lev(4)/2}
+ {tstep(5)} {vicm+lev(4)/2} {tstep(5)+tedge} {vicm+lev(5)/2}
+ {tstep(6)} {vicm+lev(5)/2} {tstep(6)+tedge} {vicm+lev(6)/2}
+ {tstep(7)} {vicm+lev(6)/2} {tstep(7)+tedge} {vicm+lev(7)/2}
+ {tstep(8)} {vicm+lev(7)/2} {tstep(8)+tedge} {vicm+lev(8)/2}
+ {tstep(9)} {vicm+lev(8)/2} {tstep(9)+tedge} {vicm+lev(9)/2}
+ {tstep(10)} {vicm+lev(9)/2} {tstep(10)+tedge} {vicm+lev(10)/2}
+ {tstep(11)} {vicm+lev(10)/2} {tstep(11)+tedge} {vicm+lev(11)/2}
+ {tstep(12)} {vicm+lev(11)/2} {tstep(12)+tedge} {vicm+lev(12)/2}
+ {tstep(13)} {vicm+lev(12)/2} {tstep(13)+tedge} {vicm+lev(13)/2}
+ {tstep(14)} {vicm+lev(13)/2} {tstep(14)+tedge} {vicm+lev(14)/2}
+ {tstep(15)} {vicm+lev(14)/2} {tstep(15)+tedge} {vicm+lev(15)/2}
+ {tstep(16)} {vicm+lev(15)/2} {tstep(16)+tedge} {vicm+lev(16)/2}
+ {tstep(17)} {vicm+lev(16)/2} {tstep(17)+tedge} {vicm+lev(17)/2}
+ {tstep(18)} {vicm+lev(17)/2} {tstep(18)+tedge} {vicm+lev(18)/2}
+ {tstep(19)} {vicm+lev(18)/2} {tstep(19)+tedge} {vicm+lev(19)/2}
+ {tstep(20)} {vicm+lev(19)/2} {tstep(20)+tedge} {vicm+lev(20)/2}
+ {tstep(21)} {vicm+lev(20)/2} {tstep(21)+tedge} {vicm+lev(21)/2}
+ {tstep(22)} {vicm+lev(21)/2} {tstep(22)+tedge} {vicm+lev(22)/2}
+ {tstep(23)} {vicm+lev(22)/2} {tstep(23)+tedge} {vicm+lev(23)/2}
+ {tstep(24)} {vicm+lev(23)/2} {tstep(24)+tedge} {vicm+lev(24)/2}
+ {tstep(25)} {vicm+lev(24)/2} {tstep(25)+tedge} {vicm+lev(25)/2}
+ {tstep(26)} {vicm+lev(25)/2} {tstep(26)+tedge} {vicm+lev(26)/2}
+ {tstep(27)} {vicm+lev(26)/2} {tstep(27)+tedge} {vicm+lev(27)/2}
+ {tstep(28)} {vicm+lev(27)/2} {tstep(28)+tedge} {vicm+lev(28)/2}
+ {tstep(29)} {vicm+lev(28)/2} {tstep(29)+tedge} {vicm+lev(29)/2}
+ {tstep(30)} {vicm+lev(29)/2} {tstep(30)+tedge} {vicm+lev(30)/2}
+ {tstep(31)} {vicm+lev(30)/2} {tstep(31)+tedge} {vicm+lev(31)/2}
+ )
vinn vinns 0 pwl(0 {vicm-lev(0)/2}
+ {tstep(1)} {vicm-lev(0)/2} {tstep(1)+tedge} {vicm-lev(1)/2}
+ {tstep(2)} {vicm-lev(1)/2} {tstep(2)+tedge} {vicm-lev(2)/2}
+ {tstep(3)} {vicm-lev(2)/2} {tstep(3)+tedge} {vicm-lev(3)/2}
+ {tstep(4)} {vicm-lev(3)/2} {tstep(4)+tedge} {vicm-lev(4)/2}
+ {tstep(5)} {vicm-lev(4)/2} {tstep(5)+tedge} {vicm-lev(5)/2}
+ {tstep(6)} {vicm-lev(5)/2} {tstep(6)+tedge} {vicm-lev(6)/2}
+ {tstep(7)} {vicm-lev(6)/2} {tstep(7)+tedge} {vicm-lev(7)/2}
+ {tstep(8)} {vicm-lev(7)/2} {tstep(8)+tedge} {vicm-lev(8)/2}
+ {tstep(9)} {vicm-lev(8)/2} {tstep(9)+tedge} {vicm-lev(9)/2}
+ {tstep(10)} {vicm-lev(9)/2} {tstep(10)+tedge} {vicm-lev(10)/2}
+ {tstep(11)} {vicm-lev(10)/2} {tstep(11)+tedge} {vicm-lev(11)/2}
+ {tstep(12)} {vicm-lev(11)/2} {tstep(12)+tedge} {vicm-lev(12)/2}
+ {tstep(13)} {vicm-lev(12)/2} {tstep(13)+tedge} {vicm-lev(13)/2}
+ {tstep(14)} {vicm-lev(13)/2} {tstep(14)+tedge} {vicm-lev(14)/2}
+ {tstep(15)} {vicm-lev(14)/2} {tstep(15)+tedge} {vicm-lev(15)/2}
+ {tstep(16)} {vicm-lev(15)/2} {tstep(16)+tedge} {vicm-lev(16)/2}
+ {tstep(17)} {vicm-lev(16)/2} {tstep(17)+tedge} {vicm-lev(17)/2}
+ {tstep(18)} {vicm-lev(17)/2} {tstep(18)+tedge} {vicm-lev(18)/2}
+ {tstep(19)} {vicm-lev(18)/2} {tstep(19)+tedge} {vicm-lev(19)/2}
+ {tstep(20)} {vicm-lev(19)/2} {tstep(20)+tedge} {vicm-lev(20)/2}
+ {tstep(21)} {vicm-lev(20)/2} {tstep(21)+tedge} {vicm-lev(21)/2}
+ {tstep(22)} {vicm-lev(21)/2} {tstep(22)+tedge} {vicm-lev(22)/2}
+ {tstep(23)} {vicm-lev(22)/2} {tstep(23)+tedge} {vicm-lev(23)/2}
+ {tstep(24)} {vicm-lev(23)/2} {tstep(24)+tedge} {vicm-lev(24)/2}
+ {tstep(25)} {vicm-lev(24)/2} {tstep(25)+tedge} {vicm-lev(25)/2}
+ {tstep(26)} {vicm-lev(25)/2} {tstep(26)+tedge} {vicm-lev(26)/2}
+ {tstep(27)} {vicm-lev(26)/2} {tstep(27)+tedge} {vicm-lev(27)/2}
+ {tstep(28)} {vicm-lev(27)/2} {tstep(28)+tedge} {vicm-lev(28)/2}
+ {tstep(29)} {vicm-lev(28)/2} {tstep(29)+tedge} {vicm-lev(29)/2}
+ {tstep(30)} {vicm-lev(29)/2} {tstep(30)+tedge} {vicm-lev(30)/2}
+ {tstep(31)} {vicm-lev(30)/2} {tstep(31)+tedge} {vicm-lev(31)/2}
+ )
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
save v(vinp) v(vinn) v(resp) v(resn) v(vrefp) v(vrefn) v(vrefps) v(vrefns) v(vcms) v(vcm) v(vdd)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(ph1e) v(ph2) v(ready)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
tran 0.5n $&tstop 0 10n
let vin    = v(vinp)-v(vinn)
let res    = v(resp)-v(resn)
let cm     = (v(resp)+v(resn))/2-v(vcm)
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
let pvdd   = -v(vdd)*i(vvdd)
let pvrefp = -v(vrefps)*i(vvrefp)
let pvrefn = -v(vrefns)*i(vvrefn)
let pvcm   = -v(vcms)*i(vvcm)
linearize vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pvdd pvrefp pvrefn pvcm
wrdata stage.txt vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pvdd pvrefp pvrefn pvcm
.endc
.end
