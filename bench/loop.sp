valor-stage MDAC differential and common-mode loop gain, amplify phase
*------------------------------------------------------------------------------
* loop.sp  MDAC loop gain and OTA gain in the amplify phase
*------------------------------------------------------------------------------
* Loop gain by Middlebrook double injection (a voltage and a current injection
* at the same break, T = (Tv*Ti - 1)/(Tv + Ti + 2)). The differential loop is
* opened between the array summing nodes and the OTA inputs, the common-mode
* loop between the CMFB and the OTA sink gates (CMC). The MDAC is instanced as
* its three blocks, wired exactly as in vs_mdac, because a series injection
* source needs those internal nets split.
*
* DC operating point: a 1 GH inductor with a DC source from each output to its
* summing node sets the output level (the summing nodes float in PH2), and a
* 1 GH inductor from a DC replica of the CC charge (VCM - NREF) holds CMC.
* Both are open at every analysed frequency (100 Hz and up). The replica is
* clamped at 0.3 V because below ground it forward-biases the CMC preset switch
* and the operating point can latch with NREF pulled down.

*==============================================================================
* Supplies, references and bias
*==============================================================================
.param vsd = 0

vvdd   vdd    0 {vdd}
vvddb  vddb   0 {vdd}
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
ibias  vddl   ibias 10u

*==============================================================================
* Amplify phase held through kit inverters
*==============================================================================
* P2 and the three MID controls high, every other control low.
vlo    lo    0 0
vhi    hi    0 {vdd}
xip1   hi  0 0 vddl vddl p1   sky130_fd_sc_hd__inv_4
xip1e  hi  0 0 vddl vddl p1e  sky130_fd_sc_hd__inv_4
xip2   lo  0 0 vddl vddl p2   sky130_fd_sc_hd__inv_4
xirst  hi  0 0 vddl vddl rst  sky130_fd_sc_hd__inv_4
xipds  hi  0 0 vddl vddl pds  sky130_fd_sc_hd__inv_4
xipd   hi  0 0 vddl vddl pd   sky130_fd_sc_hd__inv_4
xidlo  hi  0 0 vddl vddl dlo  sky130_fd_sc_hd__inv_4
xidhi  lo  0 0 vddl vddl dhi  sky130_fd_sc_hd__inv_4

*==============================================================================
* Input at VCM through 50 ohm
*==============================================================================
rinp   vcms vinp 50
rinn   vcms vinn 50

*==============================================================================
* Bias and MDAC, opened for injection
*==============================================================================
xbias  ibias pd nref nb nc pb pc vddb 0 vs_bias

xarray vinp vinn vcm vrefp vrefn yp yn outp outn p1 p1e p2
+      dlo dlo dhi dlo dlo dhi dlo dlo dhi vdd 0 vs_mdac_array
xota   xn xp outp outn vcm rst cmco nb nc pb pc vdd 0 vs_ota
xcmfb  outp outn vcm nref cmcy p1 p2 pds vdd 0 vs_cmfb

vinjp  xp   yp   dc 0 ac 0
vinjn  xn   yn   dc 0 ac 0
vinjc  cmco cmcy dc 0 ac 0
iinjp  0    xp   dc 0 ac 0
iinjn  0    xn   dc 0 ac 0
iinjc  0    cmco dc 0 ac 0

*==============================================================================
* Loads
*==============================================================================
cloadp outp 0 0.5p
cloadn outn 0 0.5p

*==============================================================================
* DC operating point aids, open at the analysed frequencies
*==============================================================================
lfbp   outp hp 1e9
vfbp   hp   yp {vsd/2}
lfbn   outn hn 1e9
vfbn   hn   yn {-vsd/2}
ecmdc  cmdc 0  vol={max((v(outp)+v(outn))/2-v(vcm)+v(nref),0.3)}
lcmdc  cmdc cmcy 1e9

.nodeset v(outp)={0.9+vsd/2} v(outn)={0.9-vsd/2} v(cmcy)=0.8 v(cmco)=0.8 v(cmdc)=0.8 v(ibias)=0.8 v(nref)=0.8

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
set noaskquit

* Differential and common-mode loops at zero output
op
let pota  = -v(vdd)*i(vvdd)
let pbias = -v(vddb)*i(vvddb)
let vocm  = (v(outp)+v(outn))/2
let ota_mw  = pota*1e3
let bias_mw = pbias*1e3
let vocm_v  = vocm
echo "vocm_v = $&vocm_v"
echo "ota_cmfb_power_mw = $&ota_mw"
echo "bias_power_mw = $&bias_mw"

alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 100 10g
let tvd = -(v(yp)-v(yn))/(v(xp)-v(xn))
let aod = (v(outp)-v(outn))/(v(xn)-v(xp))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 100 10g
let tid = (i(vinjp)-i(vinjn))/(1-i(vinjp)+i(vinjn))
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 100 10g
let tvc = -v(cmcy)/v(cmco)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 100 10g
let tic = i(vinjc)/(1-i(vinjc))
alter @iinjc[acmag] = 0

let f   = real(ac1.frequency)
let td  = (ac1.tvd*ac2.tid-1)/(ac1.tvd+ac2.tid+2)
let tc  = (ac3.tvc*ac4.tic-1)/(ac3.tvc+ac4.tic+2)
let tdm = abs(td)
let tcm = abs(tc)
let tdp = 180/pi*cph(td)
let tcp = 180/pi*cph(tc)
let aom = abs(ac1.aod)
let n   = length(f)

* Unity crossing of the differential loop, interpolated on log frequency
let pm = -999
let fc = -1
let k = 1
while k < n
  if tdm[k-1] >= 1
    if tdm[k] < 1
      let w  = ln(tdm[k-1])/(ln(tdm[k-1])-ln(tdm[k]))
      let fc = exp(ln(f[k-1])+w*(ln(f[k])-ln(f[k-1])))
      let pm = 180+tdp[k-1]+w*(tdp[k]-tdp[k-1])
    end
  end
  let k = k+1
end

* Unity crossing of the common-mode loop
let cmpm = -999
let fcc  = -1
let k = 1
while k < n
  if tcm[k-1] >= 1
    if tcm[k] < 1
      let w   = ln(tcm[k-1])/(ln(tcm[k-1])-ln(tcm[k]))
      let fcc = exp(ln(f[k-1])+w*(ln(f[k])-ln(f[k-1])))
      let cmpm = 180+tcp[k-1]+w*(tcp[k]-tcp[k-1])
    end
  end
  let k = k+1
end

* OTA gain-bandwidth product in its -20 dB/decade region (1 MHz)
let k = 0
let k1 = -1
while k < n
  if f[k] <= 1.0001e6
    let k1 = k
  end
  let k = k+1
end
let gbw = aom[k1]*f[k1]/1e6
let a0  = 20*log10(aom[0])
let t0  = 20*log10(tdm[0])
let beta = tdm[0]/aom[0]

if fc > 0
  if pm > -999
    echo "pm_deg = $&pm"
    let fcm = fc/1e6
    echo "loop_fc_mhz = $&fcm"
  end
else
  echo "error: differential loop gain never crosses unity"
end
if fcc > 0
  echo "cm_pm_deg = $&cmpm"
  let fccm = fcc/1e6
  echo "cm_fc_mhz = $&fccm"
else
  echo "error: common-mode loop gain never crosses unity"
end
echo "gbw_mhz = $&gbw"
echo "beta = $&beta"
echo "dc_gain_db = $&a0"
echo "dc_loop_gain_db = $&t0"

* OTA gain and loop gain at +0.6 V and -0.6 V differential output
* The loop gain takes both injections, as at zero output, because with the
* voltage injection alone it reads the OTA's input loading as loop gain.
foreach vs 0.6 -0.6
  alterparam vsd = $vs
  reset
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = 180
  ac dec 10 100 1k
  let aodx = abs((v(outp)-v(outn))/(v(xn)-v(xp)))
  let tvdx = -(v(yp)-v(yn))/(v(xp)-v(xn))
  set vplot = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = 180
  ac dec 10 100 1k
  let tidx = (i(vinjp)-i(vinjn))/(1-i(vinjp)+i(vinjn))
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  let tvx = {$vplot}.tvdx
  let tdx = abs((tvx*tidx-1)/(tvx+tidx+2))
  let gdb = 20*log10({$vplot}.aodx[0])
  let ldb = 20*log10(tdx[0])
  let bx  = tdx[0]/{$vplot}.aodx[0]
  if $vs > 0
    echo "dc_gain_pos_db = $&gdb"
    echo "loop_gain_pos_db = $&ldb"
    echo "beta_pos = $&bx"
    set gain_pos = "$&gdb"
    set loop_pos = "$&ldb"
  else
    echo "dc_gain_neg_db = $&gdb"
    echo "loop_gain_neg_db = $&ldb"
    echo "beta_neg = $&bx"
    set gain_neg = "$&gdb"
    set loop_neg = "$&ldb"
  end
  op
  let vod = v(outp)-v(outn)
  if $vs > 0
    echo "vod_pos_v = $&vod"
  else
    echo "vod_neg_v = $&vod"
  end
end

* Lower of the two swing gains, and of the two swing loop gains
let gsw = $gain_pos
let gneg = $gain_neg
if gneg < gsw
  let gsw = gneg
end
echo "dc_gain_swing_db = $&gsw"
let lsw = $loop_pos
let lneg = $loop_neg
if lneg < lsw
  let lsw = lneg
end
echo "loop_gain_swing_db = $&lsw"
.endc
.end
