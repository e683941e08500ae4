valor-stage offset of the +375 mV comparator
*------------------------------------------------------------------------------
* offset.sp  Trip point of comparator c5 on its ladder
*------------------------------------------------------------------------------

* The decision turns on a few millivolts at the gates. With the default
* reltol of 1e-3 the transient mis-resolves such decisions, so it is tightened.
.option reltol=1e-4

.param vicm   = 0.9
.param vstart = 0.300
.param vstep  = 0.010

*------------------------------------------------------------------------------
* Supplies and references
*------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vrefp   refp_s 0      1.2
vrefn   refn_s 0      0.6
vvcm    vcm_s  0      0.9
rrefp   refp_s vrefp  10
rrefn   refn_s vrefn  10
rvcm    vcm_s  vcm    10

*------------------------------------------------------------------------------
* Comparator phases at 2.5 MS/s through kit inverters
*------------------------------------------------------------------------------

* P1E falls at 190 ns, CS 1 ns later and STRB rises 3 ns after P1E, as in
* the stage. Each source is the inverse of its phase.
vp1eb   p1eb   0      pulse(0 {vdd} 190n 0.2n 0.2n 209.8n 400n)
vcsb    csb    0      pulse(0 {vdd} 191n 0.2n 0.2n 208.8n 400n)
vstrbb  strbb  0      pulse({vdd} 0 193n 0.2n 0.2n 206.8n 400n)
vpdb    pdb    0      {vdd}
xip1e   p1eb   0 0 vdd vdd p1e    sky130_fd_sc_hd__inv_4
xics    csb    0 0 vdd vdd cs     sky130_fd_sc_hd__inv_4
xistrb  strbb  0 0 vdd vdd strb   sky130_fd_sc_hd__inv_4
xipd    pdb    0 0 vdd vdd pds    sky130_fd_sc_hd__inv_1

* Five more comparators on each line
cl_p1e  p1e    0      40f
cl_cs   cs     0      40f
cl_strb strb   0      45f

*------------------------------------------------------------------------------
* Input ramp through 50 ohm
*------------------------------------------------------------------------------

* The ramp reaches vstart + n*vstep at the P1E fall of period n (190 ns + nT)
vinp    inp_s  0      pwl(190n {vicm+0.5*vstart} 16.19u {vicm+0.5*(vstart+40*vstep)})
vinn    inn_s  0      pwl(190n {vicm-0.5*vstart} 16.19u {vicm-0.5*(vstart+40*vstep)})
rinp    inp_s  inp    50
rinn    inn_s  inn    50

* Other five comparators on the input pins
cl_inp  inp    0      150f
cl_inn  inn    0      150f

*------------------------------------------------------------------------------
* Ladder, comparator c5 and its decode gates
*------------------------------------------------------------------------------
xlad    vrefp vrefn pds t3 t5 t7 t9 t11 t13 vdd 0 vs_ladder
xc5     inp inn t13 t3 vcm p1e cs strb c5 vdd 0 vs_comparator

* C5 enters three gates of the decode, held idle here
xup3    0   c5  0 0 vdd vdd up3   sky130_fd_sc_hd__and2_2
xdn3    vdd c5  0 0 0 vdd vdd dn3 sky130_fd_sc_hd__nor3b_2
xmid3   c5  vdd 0 0 0 vdd vdd mid3 sky130_fd_sc_hd__and3b_2

.control
set num_threads=1

*------------------------------------------------------------------------------
* Coarse pass, 16 periods from 75 mV below the nominal threshold
*------------------------------------------------------------------------------

* One decision a period. 10 mV a period finds the step that flips, and the
* fine pass then moves 0.5 mV a period, which places the trip point within
* 0.25 mV.

* Each measure that can fail gets a sentinel first, because a failed measure
* leaves the vector as it was.
tran 5n 6.4u
let vhalf = 0.5*v(vdd)[0]
let ok = 1
let coarse_rise = -1
let coarse_last = -1

* The SR latch starts from an operating point, so it is read only after the
* first decision. Exactly one crossing after that means a clean flip.
meas tran coarse_out0 find v(c5) at=300n
meas tran coarse_rise when v(c5)=vhalf rise=1 from=300n
meas tran coarse_last when v(c5)=vhalf cross=last

if coarse_out0 > vhalf
  echo offset bench: the coarse ramp starts above the trip point
  let ok = 0
end
if coarse_rise < 0
  echo offset bench: the coarse ramp never reaches the trip point
  let ok = 0
end
if coarse_last > coarse_rise
  echo offset bench: the coarse pass flipped more than once
  let ok = 0
end
let ncoarse = floor(coarse_rise/400e-9)
if ncoarse < 1
  let ok = 0
end

*------------------------------------------------------------------------------
* Fine pass, 24 periods from 1.5 mV below the last low step
*------------------------------------------------------------------------------
let vfine = 0.300 + (ncoarse - 1)*0.010 - 0.0015
let nfine = -1
if ok > 0

* Vectors stay with the plot of their own run, so the flag and the ramp start
* are carried across as variables.
  set okflag = $&ok
  set rampstart = $&vfine
  alterparam vstart = $&vfine
  alterparam vstep = 0.0005
  reset
  tran 5n 9.6u
  let vhalf = 0.5*v(vdd)[0]
  let ok = $okflag
  let vfine = $rampstart
  let fine_rise = -1
  let fine_last = -1
  let strb_rise = -1
  let on_fall = -1

  meas tran fine_out0 find v(c5) at=300n
  meas tran fine_rise when v(c5)=vhalf rise=1 from=300n
  meas tran fine_last when v(c5)=vhalf cross=last
  meas tran tap_hi find v(t13) at=100n
  meas tran tap_lo find v(t3) at=100n

  if fine_out0 > vhalf
    echo offset bench: the fine ramp starts above the trip point
    let ok = 0
  end
  if fine_rise < 0
    echo offset bench: the fine ramp never reaches the trip point
    let ok = 0
  end
  if fine_last > fine_rise
    echo offset bench: the fine pass flipped more than once
    let ok = 0
  end
  let nfine = floor(fine_rise/400e-9)
  if nfine < 1
    let ok = 0
  end

* Decision time two fine steps past the trip, about 1 mV of overdrive
  let tdec0 = (nfine + 2)*400e-9
  if nfine < 22
    meas tran strb_rise when v(strb)=vhalf rise=1 from=$&tdec0
    meas tran on_fall when v(xc5.on)=vhalf fall=1 from=$&tdec0
  end
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
if ok > 0
  let trip_mv = 1000*(vfine + (nfine - 0.5)*0.0005)
  let tap_mv = 1000*(tap_hi - tap_lo)
  let offset_mv = trip_mv - tap_mv
  echo trip_mv = $&trip_mv
  echo tap_mv = $&tap_mv
  echo offset_mv = $&offset_mv
  if on_fall > strb_rise
    if strb_rise > 0
      let decision_ns = 1e9*(on_fall - strb_rise)
      echo decision_ns = $&decision_ns
    end
  end
else
  echo offset bench: no valid trip point, no figure printed
end
.endc

.end
