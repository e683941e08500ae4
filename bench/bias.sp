valor-stage bias generator start-up from power-down and from a supply ramp
*------------------------------------------------------------------------------
* bias.sp  Bias settling after PD release and supply-ramp start-up
*------------------------------------------------------------------------------
* Two copies of the bias generator, each driving the MDAC core it serves held
* in reset (RST high, P1E following PDS), run side by side. Copy A has VDD up
* from the start and PD high. Copy B ramps VDD from 0 in 2 us with PD high.
* PD falls at 4 us for both. A line has settled when it stays within 1 % of
* its final value. settle_us is the worst of NB, NC, PB, PC and NREF for
* copy A, counted from the PD fall at the stage pins. startup_ok is 1 when
* copy B settles within 1.5 us and ends within 1 % of copy A on every line.
* pd_share_ua is copy A's current from VDD, VCM, VREFP and VREFN over the
* 0.5 us before release. It covers the bias generator and the whole vs_mdac
* (array drivers included), not the bench inverters.

*==============================================================================
* Timing
*==============================================================================
.param tramp  = 2u
.param trel   = 4u
.param tstop  = 7u
.param tedge  = 0.5n
.csparam trel  = {trel}
.csparam tstop = {tstop}

*==============================================================================
* Supplies, references and bench reference currents
*==============================================================================
vvdda  vdda   0 {vdd}
vvddb  vddb   0 pwl(0 0 {tramp} {vdd})
vvddla vddla  0 {vdd}
vvddlb vddlb  0 pwl(0 0 {tramp} {vdd})
vvrefpa vrefpsa 0 1.2
vvrefna vrefnsa 0 0.6
vvcma  vcmsa  0 0.9
vvrefpb vrefpsb 0 1.2
vvrefnb vrefnsb 0 0.6
vvcmb  vcmsb  0 0.9
rrefpa vrefpsa vrefpa 20
rrefna vrefnsa vrefna 20
rcma   vcmsa   vcma   20
rrefpb vrefpsb vrefpb 20
rrefnb vrefnsb vrefnb 20
rcmb   vcmsb   vcmb   20
crefpa vrefpa 0 100p
crefna vrefna 0 100p
ccma   vcma   0 100p
crefpb vrefpb 0 100p
crefnb vrefnb 0 100p
ccmb   vcmb   0 100p
vbench vbench 0 1.8
ibiasa vbench ibiasa 10u
ibiasb vbench ibiasb 10u

*==============================================================================
* PD and controls through kit inverters, on supplies of their own
*==============================================================================
vpdn   pdn  0 pwl(0 0 {trel} 0 {trel+tedge} 1.8)
vlo    lo   0 0
vhi    hi   0 1.8
xipda  pdn  0 0 vddla vddla pda   sky130_fd_sc_hd__inv_4
xipdsa pdn  0 0 vddla vddla pdsa  sky130_fd_sc_hd__inv_4
xip1ea pdn  0 0 vddla vddla p1ea  sky130_fd_sc_hd__inv_4
xip1a  hi   0 0 vddla vddla p1a   sky130_fd_sc_hd__inv_4
xip2a  hi   0 0 vddla vddla p2a   sky130_fd_sc_hd__inv_4
xirsta lo   0 0 vddla vddla rsta  sky130_fd_sc_hd__inv_4
xidloa hi   0 0 vddla vddla dloa  sky130_fd_sc_hd__inv_4
xipdb  pdn  0 0 vddlb vddlb pdb   sky130_fd_sc_hd__inv_4
xipdsb pdn  0 0 vddlb vddlb pdsb  sky130_fd_sc_hd__inv_4
xip1eb pdn  0 0 vddlb vddlb p1eb  sky130_fd_sc_hd__inv_4
xip1b  hi   0 0 vddlb vddlb p1b   sky130_fd_sc_hd__inv_4
xip2b  hi   0 0 vddlb vddlb p2b   sky130_fd_sc_hd__inv_4
xirstb lo   0 0 vddlb vddlb rstb  sky130_fd_sc_hd__inv_4
xidlob hi   0 0 vddlb vddlb dlob  sky130_fd_sc_hd__inv_4

*==============================================================================
* Bias generators and the cores they load
*==============================================================================
.include netlist/vs_mdac.spice

rinpa  vcmsa vinpa 50
rinna  vcmsa vinna 50
xbiasa ibiasa pda nrefa nba nca pba pca vdda 0 vs_bias
xmdaca vinpa vinna vcma vrefpa vrefna outpa outna p1a p1ea p2a rsta pdsa
+      dloa dloa dloa dloa dloa dloa dloa dloa dloa nrefa nba nca pba pca vdda 0 vs_mdac
cloadpa outpa 0 0.5p
cloadna outna 0 0.5p

rinpb  vcmsb vinpb 50
rinnb  vcmsb vinnb 50
xbiasb ibiasb pdb nrefb nbb ncb pbb pcb vddb 0 vs_bias
xmdacb vinpb vinnb vcmb vrefpb vrefnb outpb outnb p1b p1eb p2b rstb pdsb
+      dlob dlob dlob dlob dlob dlob dlob dlob dlob nrefb nbb ncb pbb pcb vddb 0 vs_mdac
cloadpb outpb 0 0.5p
cloadnb outnb 0 0.5p

*==============================================================================
* Run and measure
*==============================================================================
.control
set num_threads=1
set noaskquit
save v(nba) v(nca) v(pba) v(pca) v(nrefa) v(nbb) v(ncb) v(pbb) v(pcb) v(nrefb)
+ i(vvdda) i(vvcma) i(vvrefpa) i(vvrefna)
* Steps of up to 5 ns: at tt every figure read the same as with 1 ns steps.
tran 1n $&tstop 0 5n
linearize v(nba) v(nca) v(pba) v(pca) v(nrefa) v(nbb) v(ncb) v(pbb) v(pcb) v(nrefb) i(vvdda) i(vvcma) i(vvrefpa) i(vvrefna)
let tt = time
let n  = length(tt)
let worsta = 0
let worstb = 0
let ok = 1

let fav = vector(5)
let j = 0
foreach line nba nca pba pca nrefa
  let x  = v($line)
  let xf = x[n-1]
  let k  = n-1
  let tout = trel
  while k > 0
    if abs(x[k]-xf) > 0.01*abs(xf)
      let tout = tt[k]
      let k = 0
    end
    let k = k-1
  end
  let ts = (tout-trel)*1e6
  if ts > worsta
    let worsta = ts
  end
  let fav[j] = xf
  let j = j+1
end

let j = 0
foreach line nbb ncb pbb pcb nrefb
  let x  = v($line)
  let xf = x[n-1]
  let k  = n-1
  let tout = trel
  while k > 0
    if abs(x[k]-xf) > 0.01*abs(xf)
      let tout = tt[k]
      let k = 0
    end
    let k = k-1
  end
  let ts = (tout-trel)*1e6
  if ts > worstb
    let worstb = ts
  end
  let fa = fav[j]
  if abs(xf-fa) > 0.01*abs(fa)
    let ok = 0
  end
  let j = j+1
end
if worstb > 1.5
  let ok = 0
end

* Power-down current of copy A over the 0.5 us before release
let k0 = 0
let k1 = 0
let k = 0
while k < n
  if tt[k] < trel-0.5u
    let k0 = k
  end
  if tt[k] < trel-2n
    let k1 = k
  end
  let k = k+1
end
let ipd  = -(i(vvdda)+i(vvcma)+i(vvrefpa)+i(vvrefna))*1e6
let ipdm = mean(ipd[k0,k1])
let iact = ipd[n-1]

echo "settle_us = $&worsta"
echo "startup_settle_us = $&worstb"
echo "startup_ok = $&ok"
echo "pd_share_ua = $&ipdm"
echo "core_supply_ua = $&iact"
.endc
.end
