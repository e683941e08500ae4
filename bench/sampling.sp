valor-stage MDAC sampling of a full-scale sine near Nyquist
*------------------------------------------------------------------------------
* sampling.sp  Sampled values of a sine against a delayed ideal sampler
*------------------------------------------------------------------------------
.include netlist/vs_mdac.spice

* KLU and trtol 1 as in the stage bench. With steps of up to 10 ns every
* figure at tt came within 0.003 mV of a run with 1 ns steps.
.options klu trtol=1

*==============================================================================
* Timing, tone and codes
*==============================================================================
* The tone makes cycles periods in 16 conversions, so with an odd count its
* 16 samples fall on 16 distinct phases, half a phase step off the peaks and
* zero crossings. Seven cycles put it at 1.09 MHz. A second run at one cycle
* (156 kHz) takes the same 16 input values with the same codes, so that the
* static error of each sample can be told from the part that grows with the
* input's slope.
.param pi      = 3.141592653589793
.param period  = 400n
.param t0      = 2n
.param tedge   = 0.5n
.param tnov    = 5n
.param vicm    = 0.9
.param amp     = 0.6
.param cycles  = 7
.param nstart  = 2
.param tmax    = 10n
.param fin     = {cycles/(16*period)}
.param tsample = {t0+nstart*period+period/2-2*tnov+tedge/2}
.param theta0  = {2*pi/32-2*pi*fin*tsample}

* Ideal code of conversion k from the tone at its nominal sampling instant,
* rounded, so the residue stays within VREF/2 up to code 2 and within VREF at
* code 3. Each source drives the inverter of its bit, so it is high for a 0.
.func vsample(k) {amp*sin(2*pi*(cycles*k/16+1/32))}
.func dcode(k)   {max(-3, min(3, nint(4*vsample(k)/0.6)))}
.func bitn(i,k)  {dcode(k)+3 > i ? 0 : vdd}
.func tcode(k)   {t0+(nstart+k)*period+50n}

.csparam tstop  = {t0+(nstart+16)*period}
.csparam tmax   = {tmax}
.csparam nstart = {nstart}
.csparam vhalf  = {vdd/2}
.csparam fin    = {fin}
.csparam theta0 = {theta0}
.csparam amp    = {amp}
.csparam tone   = {cycles}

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

* The MDAC starts in power-down, as the stage does, and PD falls 2 ns after
* the first PH1 rise.
vpd    pdn   0 pwl(0 0 {t0+2n} 0 {t0+2n+tedge} {vdd})

* Code of each conversion, thermometer c0 to c5, changed during PH1
vc0n   c0n   0 pwl(0 {bitn(0,0)}
+ {tcode(1)} {bitn(0,0)} {tcode(1)+tedge} {bitn(0,1)}
+ {tcode(2)} {bitn(0,1)} {tcode(2)+tedge} {bitn(0,2)}
+ {tcode(3)} {bitn(0,2)} {tcode(3)+tedge} {bitn(0,3)}
+ {tcode(4)} {bitn(0,3)} {tcode(4)+tedge} {bitn(0,4)}
+ {tcode(5)} {bitn(0,4)} {tcode(5)+tedge} {bitn(0,5)}
+ {tcode(6)} {bitn(0,5)} {tcode(6)+tedge} {bitn(0,6)}
+ {tcode(7)} {bitn(0,6)} {tcode(7)+tedge} {bitn(0,7)}
+ {tcode(8)} {bitn(0,7)} {tcode(8)+tedge} {bitn(0,8)}
+ {tcode(9)} {bitn(0,8)} {tcode(9)+tedge} {bitn(0,9)}
+ {tcode(10)} {bitn(0,9)} {tcode(10)+tedge} {bitn(0,10)}
+ {tcode(11)} {bitn(0,10)} {tcode(11)+tedge} {bitn(0,11)}
+ {tcode(12)} {bitn(0,11)} {tcode(12)+tedge} {bitn(0,12)}
+ {tcode(13)} {bitn(0,12)} {tcode(13)+tedge} {bitn(0,13)}
+ {tcode(14)} {bitn(0,13)} {tcode(14)+tedge} {bitn(0,14)}
+ {tcode(15)} {bitn(0,14)} {tcode(15)+tedge} {bitn(0,15)})
vc1n   c1n   0 pwl(0 {bitn(1,0)}
+ {tcode(1)} {bitn(1,0)} {tcode(1)+tedge} {bitn(1,1)}
+ {tcode(2)} {bitn(1,1)} {tcode(2)+tedge} {bitn(1,2)}
+ {tcode(3)} {bitn(1,2)} {tcode(3)+tedge} {bitn(1,3)}
+ {tcode(4)} {bitn(1,3)} {tcode(4)+tedge} {bitn(1,4)}
+ {tcode(5)} {bitn(1,4)} {tcode(5)+tedge} {bitn(1,5)}
+ {tcode(6)} {bitn(1,5)} {tcode(6)+tedge} {bitn(1,6)}
+ {tcode(7)} {bitn(1,6)} {tcode(7)+tedge} {bitn(1,7)}
+ {tcode(8)} {bitn(1,7)} {tcode(8)+tedge} {bitn(1,8)}
+ {tcode(9)} {bitn(1,8)} {tcode(9)+tedge} {bitn(1,9)}
+ {tcode(10)} {bitn(1,9)} {tcode(10)+tedge} {bitn(1,10)}
+ {tcode(11)} {bitn(1,10)} {tcode(11)+tedge} {bitn(1,11)}
+ {tcode(12)} {bitn(1,11)} {tcode(12)+tedge} {bitn(1,12)}
+ {tcode(13)} {bitn(1,12)} {tcode(13)+tedge} {bitn(1,13)}
+ {tcode(14)} {bitn(1,13)} {tcode(14)+tedge} {bitn(1,14)}
+ {tcode(15)} {bitn(1,14)} {tcode(15)+tedge} {bitn(1,15)})
vc2n   c2n   0 pwl(0 {bitn(2,0)}
+ {tcode(1)} {bitn(2,0)} {tcode(1)+tedge} {bitn(2,1)}
+ {tcode(2)} {bitn(2,1)} {tcode(2)+tedge} {bitn(2,2)}
+ {tcode(3)} {bitn(2,2)} {tcode(3)+tedge} {bitn(2,3)}
+ {tcode(4)} {bitn(2,3)} {tcode(4)+tedge} {bitn(2,4)}
+ {tcode(5)} {bitn(2,4)} {tcode(5)+tedge} {bitn(2,5)}
+ {tcode(6)} {bitn(2,5)} {tcode(6)+tedge} {bitn(2,6)}
+ {tcode(7)} {bitn(2,6)} {tcode(7)+tedge} {bitn(2,7)}
+ {tcode(8)} {bitn(2,7)} {tcode(8)+tedge} {bitn(2,8)}
+ {tcode(9)} {bitn(2,8)} {tcode(9)+tedge} {bitn(2,9)}
+ {tcode(10)} {bitn(2,9)} {tcode(10)+tedge} {bitn(2,10)}
+ {tcode(11)} {bitn(2,10)} {tcode(11)+tedge} {bitn(2,11)}
+ {tcode(12)} {bitn(2,11)} {tcode(12)+tedge} {bitn(2,12)}
+ {tcode(13)} {bitn(2,12)} {tcode(13)+tedge} {bitn(2,13)}
+ {tcode(14)} {bitn(2,13)} {tcode(14)+tedge} {bitn(2,14)}
+ {tcode(15)} {bitn(2,14)} {tcode(15)+tedge} {bitn(2,15)})
vc3n   c3n   0 pwl(0 {bitn(3,0)}
+ {tcode(1)} {bitn(3,0)} {tcode(1)+tedge} {bitn(3,1)}
+ {tcode(2)} {bitn(3,1)} {tcode(2)+tedge} {bitn(3,2)}
+ {tcode(3)} {bitn(3,2)} {tcode(3)+tedge} {bitn(3,3)}
+ {tcode(4)} {bitn(3,3)} {tcode(4)+tedge} {bitn(3,4)}
+ {tcode(5)} {bitn(3,4)} {tcode(5)+tedge} {bitn(3,5)}
+ {tcode(6)} {bitn(3,5)} {tcode(6)+tedge} {bitn(3,6)}
+ {tcode(7)} {bitn(3,6)} {tcode(7)+tedge} {bitn(3,7)}
+ {tcode(8)} {bitn(3,7)} {tcode(8)+tedge} {bitn(3,8)}
+ {tcode(9)} {bitn(3,8)} {tcode(9)+tedge} {bitn(3,9)}
+ {tcode(10)} {bitn(3,9)} {tcode(10)+tedge} {bitn(3,10)}
+ {tcode(11)} {bitn(3,10)} {tcode(11)+tedge} {bitn(3,11)}
+ {tcode(12)} {bitn(3,11)} {tcode(12)+tedge} {bitn(3,12)}
+ {tcode(13)} {bitn(3,12)} {tcode(13)+tedge} {bitn(3,13)}
+ {tcode(14)} {bitn(3,13)} {tcode(14)+tedge} {bitn(3,14)}
+ {tcode(15)} {bitn(3,14)} {tcode(15)+tedge} {bitn(3,15)})
vc4n   c4n   0 pwl(0 {bitn(4,0)}
+ {tcode(1)} {bitn(4,0)} {tcode(1)+tedge} {bitn(4,1)}
+ {tcode(2)} {bitn(4,1)} {tcode(2)+tedge} {bitn(4,2)}
+ {tcode(3)} {bitn(4,2)} {tcode(3)+tedge} {bitn(4,3)}
+ {tcode(4)} {bitn(4,3)} {tcode(4)+tedge} {bitn(4,4)}
+ {tcode(5)} {bitn(4,4)} {tcode(5)+tedge} {bitn(4,5)}
+ {tcode(6)} {bitn(4,5)} {tcode(6)+tedge} {bitn(4,6)}
+ {tcode(7)} {bitn(4,6)} {tcode(7)+tedge} {bitn(4,7)}
+ {tcode(8)} {bitn(4,7)} {tcode(8)+tedge} {bitn(4,8)}
+ {tcode(9)} {bitn(4,8)} {tcode(9)+tedge} {bitn(4,9)}
+ {tcode(10)} {bitn(4,9)} {tcode(10)+tedge} {bitn(4,10)}
+ {tcode(11)} {bitn(4,10)} {tcode(11)+tedge} {bitn(4,11)}
+ {tcode(12)} {bitn(4,11)} {tcode(12)+tedge} {bitn(4,12)}
+ {tcode(13)} {bitn(4,12)} {tcode(13)+tedge} {bitn(4,13)}
+ {tcode(14)} {bitn(4,13)} {tcode(14)+tedge} {bitn(4,14)}
+ {tcode(15)} {bitn(4,14)} {tcode(15)+tedge} {bitn(4,15)})
vc5n   c5n   0 pwl(0 {bitn(5,0)}
+ {tcode(1)} {bitn(5,0)} {tcode(1)+tedge} {bitn(5,1)}
+ {tcode(2)} {bitn(5,1)} {tcode(2)+tedge} {bitn(5,2)}
+ {tcode(3)} {bitn(5,2)} {tcode(3)+tedge} {bitn(5,3)}
+ {tcode(4)} {bitn(5,3)} {tcode(4)+tedge} {bitn(5,4)}
+ {tcode(5)} {bitn(5,4)} {tcode(5)+tedge} {bitn(5,5)}
+ {tcode(6)} {bitn(5,5)} {tcode(6)+tedge} {bitn(5,6)}
+ {tcode(7)} {bitn(5,6)} {tcode(7)+tedge} {bitn(5,7)}
+ {tcode(8)} {bitn(5,7)} {tcode(8)+tedge} {bitn(5,8)}
+ {tcode(9)} {bitn(5,8)} {tcode(9)+tedge} {bitn(5,9)}
+ {tcode(10)} {bitn(5,9)} {tcode(10)+tedge} {bitn(5,10)}
+ {tcode(11)} {bitn(5,10)} {tcode(11)+tedge} {bitn(5,11)}
+ {tcode(12)} {bitn(5,11)} {tcode(12)+tedge} {bitn(5,12)}
+ {tcode(13)} {bitn(5,12)} {tcode(13)+tedge} {bitn(5,13)}
+ {tcode(14)} {bitn(5,13)} {tcode(14)+tedge} {bitn(5,14)}
+ {tcode(15)} {bitn(5,14)} {tcode(15)+tedge} {bitn(5,15)})
xic0   c0n   0 0 vddb vddb c0 sky130_fd_sc_hd__inv_1
xic1   c1n   0 0 vddb vddb c1 sky130_fd_sc_hd__inv_1
xic2   c2n   0 0 vddb vddb c2 sky130_fd_sc_hd__inv_1
xic3   c3n   0 0 vddb vddb c3 sky130_fd_sc_hd__inv_1
xic4   c4n   0 0 vddb vddb c4 sky130_fd_sc_hd__inv_1
xic5   c5n   0 0 vddb vddb c5 sky130_fd_sc_hd__inv_1

*==============================================================================
* Sine through 50 ohm
*==============================================================================
vinp vinps 0 sin({vicm} {amp/2}  {fin} 0 0 {theta0*180/pi})
vinn vinns 0 sin({vicm} {-amp/2} {fin} 0 0 {theta0*180/pi})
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
* Runs and record
*==============================================================================
* Each conversion gives the P1E fall, the tone's phase and amplitude there,
* the code, and the residue and reference at the pins 2 ns before PH2 falls.
* Both runs go into sampling.txt, one line a conversion, for
* meas/sampling.tcl.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let runs = vector(2)
let runs[0] = tone
let runs[1] = 1
let count = 16
let total = 2 * count
let cycles_all = vector(total)
let time_all = vector(total)
let phase_all = vector(total)
let code_all = vector(total)
let residue_all = vector(total)
let vref_all = vector(total)

let r = 0
while r < 2
  if r > 0
    let c = runs[r]
    alterparam cycles = $&c
    reset
  end
  save v(resp) v(resn) v(vrefp) v(vrefn) v(p1e) v(p2) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
  tran 0.2n $&tstop 0 $&tmax
  let k = 0
  while k < count
    let n = k + 1 + nstart
    let j = r * count + k
    meas tran ts when v(p1e)=$&vhalf fall=$&n
    meas tran te when v(p2)=$&vhalf fall=$&n
    let tend = te - 2n
    meas tran rp find v(resp) at=$&tend
    meas tran rn find v(resn) at=$&tend
    meas tran vp find v(vrefp) at=$&tend
    meas tran vn find v(vrefn) at=$&tend
    meas tran b0 find v(c0) at=$&tend
    meas tran b1 find v(c1) at=$&tend
    meas tran b2 find v(c2) at=$&tend
    meas tran b3 find v(c3) at=$&tend
    meas tran b4 find v(c4) at=$&tend
    meas tran b5 find v(c5) at=$&tend
    let ones = (b0 gt vhalf) + (b1 gt vhalf) + (b2 gt vhalf) + (b3 gt vhalf) + (b4 gt vhalf) + (b5 gt vhalf)
    let cycles_all[j] = runs[r]
    let time_all[j] = ts
    let phase_all[j] = 2 * pi * fin * ts + theta0
    let code_all[j] = ones - 3
    let residue_all[j] = rp - rn
    let vref_all[j] = vp - vn
    let k = k + 1
  end
  let r = r + 1
end

setplot new
let conversion = vector(total)
let cycles = const.cycles_all
let time_s = const.time_all
let phase_rad = const.phase_all
let amplitude_v = vector(total) * 0 + amp
let code = const.code_all
let residue_v = const.residue_all
let vref_v = const.vref_all
wrdata sampling.txt cycles time_s phase_rad amplitude_v code residue_v vref_v
.endc
.end
