valor-stage OTA open-loop DC gain and GBW, amplify-phase load
*------------------------------------------------------------------------------
* ota_gain.sp  OTA alone with its bias generator
*------------------------------------------------------------------------------
* Each output reaches the opposite input through a 1 GH inductor, and CMC is
* held by a DC replica of the CMFB charge (VCM - NREF) through another, so the
* operating point sits at zero differential output with the output common
* mode where the CMFB would put it. Each input is then driven through a 1 F
* capacitor, and all three aids are transparent or open from 100 Hz up. The
* load is the CMFB capacitor, the bench load and the feedback unit.

*==============================================================================
* Supplies, bias and the OTA
*==============================================================================
vvdd   vdd  0 {vdd}
vvcm   vcm  0 0.9
vpd    pd   0 0
vrst   rst  0 0
ibias  vdd  ibias 10u

.include netlist/vs_bias.spice

xbias  ibias pd nref nb nc pb pc vdd 0 vs_bias
xota   inp inn outp outn vcm rst cmc nb nc pb pc vdd 0 vs_ota

cloadp outp 0 1.8p
cloadn outn 0 1.8p

*==============================================================================
* DC operating point aids
*==============================================================================
lfbp   outp inn 1e9
lfbn   outn inp 1e9
cinp   inp  acp 1
cinn   inn  acn 1
vacp   acp  0 dc 0 ac 0.5
vacn   acn  0 dc 0 ac 0.5 180
ecmdc  cmdc 0 vol={max((v(outp)+v(outn))/2-v(vcm)+v(nref),0.3)}
lcmdc  cmdc cmc 1e9

.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.75 v(cmdc)=0.75 v(ibias)=0.75 v(nref)=0.75

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
set noaskquit

op
let vocm = (v(outp)+v(outn))/2
echo "vocm_v = $&vocm"

ac dec 20 100 1g
let gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = 20*log10(gain[0])
echo "dc_gain_db = $&gain_db"
meas ac unity_hz when gain=1 fall=1
let gbw_mhz = unity_hz/1e6
echo "unity_mhz = $&gbw_mhz"
.endc
.end
