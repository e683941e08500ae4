valor-stage MDAC input-referred noise estimate, amplify phase plus sampled kT/C
*------------------------------------------------------------------------------
* noise.sp  OTA noise from .noise and sampled kT/C from the array
*------------------------------------------------------------------------------
* noise_uv is an estimate: ngspice has no periodic noise analysis, so the
* amplify-phase output noise from .noise (OTA, CMFB, bias, DAC and feedback
* switches, reference resistors), divided by the gain of 4, is added in
* root-sum-square to the sampled kT/C noise sqrt(2kT(Cs+Cp))/Cs. Cs and Cp are
* measured on the netlist at this corner with the top plates just opened
* (P1 high, P1E low): a 1 MHz current into XP gives Cs + Cp, and a 1 MHz
* voltage on VINP gives the fraction Cs/(Cs + Cp) at XP.
*
* The summing nodes float in PH2, so each output reaches its summing node
* through a 1 GH inductor for the operating point, and CMC is held by a DC
* replica of the CC charge through another. Both are noiseless and open above
* a few hertz. The output noise is integrated from 1 kHz to 10 GHz.

*==============================================================================
* Supplies, references and bias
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
ibias  vddl   ibias 10u

*==============================================================================
* Phases through kit inverters
*==============================================================================
* Each source drives the inverter whose output is named in the line.
vnp1   np1  0 0
vnp1e  np1e 0 {vdd}
vnp2   np2  0 {vdd}
vnrst  nrst 0 0
vnmid  nmid 0 {vdd}
vlo    lo   0 0
vhi    hi   0 {vdd}
xip1   np1  0 0 vddl vddl p1   sky130_fd_sc_hd__inv_4
xip1e  np1e 0 0 vddl vddl p1e  sky130_fd_sc_hd__inv_4
xip2   np2  0 0 vddl vddl p2   sky130_fd_sc_hd__inv_4
xirst  nrst 0 0 vddl vddl rst  sky130_fd_sc_hd__inv_4
xipds  hi   0 0 vddl vddl pds  sky130_fd_sc_hd__inv_4
xipd   hi   0 0 vddl vddl pd   sky130_fd_sc_hd__inv_4
xidlo  hi   0 0 vddl vddl dlo  sky130_fd_sc_hd__inv_4
xidmid nmid 0 0 vddl vddl dmid sky130_fd_sc_hd__inv_4

*==============================================================================
* Input at VCM through 50 ohm
*==============================================================================
vinps  vinps 0 0.9 ac 0
rinp   vinps vinp 50
rinn   vcms  vinn 50

*==============================================================================
* Bias, MDAC and loads
*==============================================================================
.include netlist/vs_mdac.spice

xbias  ibias pd nref nb nc pb pc vdd 0 vs_bias
xmdac  vinp vinn vcm vrefp vrefn outp outn p1 p1e p2 rst pds
+      dlo dlo dmid dlo dlo dmid dlo dlo dmid nref nb nc pb pc vdd 0 vs_mdac

cloadp outp 0 0.5p
cloadn outn 0 0.5p

*==============================================================================
* Measurement and DC operating point aids
*==============================================================================
iinjx  0 xmdac.xp dc 0 ac 0

lfbp   outp xmdac.xp 1e9
lfbn   outn xmdac.xn 1e9
ecmdc  cmdc 0  vol={max((v(outp)+v(outn))/2-v(vcm)+v(nref),0.3)}
lcmdc  cmdc xmdac.cmc 1e9

btk    tkelvin 0 v=temper+273.15
.csparam vddc = {vdd}

.nodeset v(outp)=0.9 v(outn)=0.9 v(xmdac.cmc)=0.8 v(cmdc)=0.8 v(ibias)=0.8 v(nref)=0.8

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
set noaskquit

* Cs + Cp and Cs at 1 MHz, top plates open, bottom plates on the input
op
let tk = v(tkelvin)
set tk_s = "$&tk"
alter @iinjx[acmag] = 1
ac lin 1 1meg 1meg
let ctot = 1/(2*pi*1e6*abs(v(xmdac.xp)))
set ctot_s = "$&ctot"
alter @iinjx[acmag] = 0
alter @vinps[acmag] = 1
ac lin 1 1meg 1meg
let frac = abs(v(xmdac.xp)/v(vinp))
alter @vinps[acmag] = 0
let ctot = $ctot_s
let tk   = $tk_s
let cs = ctot*frac
let cp = ctot-cs
let cs_ff = cs*1e15
let cp_ff = cp*1e15
let ktc_uv = 1e6*sqrt(2*1.380649e-23*tk*ctot)/cs
set ktc_s = "$&ktc_uv"
echo "cs_ff = $&cs_ff"
echo "cp_ff = $&cp_ff"
echo "ktc_uv = $&ktc_uv"

* Amplify phase with every DAC unit on VCM
alter vnp1   dc = $&vddc
alter vnp2   dc = 0
alter vnrst  dc = $&vddc
alter vnmid  dc = 0
op
let vocm = (v(outp)+v(outn))/2
echo "vocm_v = $&vocm"
noise v(outp,outn) vinps dec 20 1k 10g
let vout_uv = onoise_total*1e6
let ota_uv  = vout_uv/4
let ktc_uv  = $ktc_s
let noise_uv = sqrt(ota_uv^2+ktc_uv^2)
echo "ota_out_uv = $&vout_uv"
echo "ota_in_uv = $&ota_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
