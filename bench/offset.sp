valor-stage offset of the +375 mV comparator
*------------------------------------------------------------------------------
* offset.sp  Trip point of comparator c5 on its ladder
*------------------------------------------------------------------------------

* The decision turns on a few millivolts at the gates. With the default
* reltol of 1e-3 the transient mis-resolves such decisions, so it is tightened.
.option reltol=1e-4

.param vicm   = 0.9
.csparam vcommon = {vicm}
.csparam vhalf = {vdd/2}
.param vtest  = 0.375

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
* Phases at 2.5 MS/s through kit inverters and the stage's clock block
*------------------------------------------------------------------------------
* Each run starts in the sampling phase, whose operating point has the plates
* settled and the StrongARM in reset, so P1E can fall after 20 ns. STRB rises
* with the P1 fall, and the latch is read 40 ns later.
.param period = 400n
.param tedge  = 0.5n
.param tfall  = 20n
.param tnov   = 5n
vph1    ph1n   0      pulse(0 {vdd} {tfall+tnov}   {tedge} {tedge} {period/2+tnov-tedge}   {period})
vph1e   ph1en  0      pulse(0 {vdd} {tfall}        {tedge} {tedge} {period/2+2*tnov-tedge} {period})
vph2    ph2n   0      pulse({vdd} 0 {tfall+2*tnov} {tedge} {tedge} {period/2-tnov-tedge}   {period})
vhi     hi     0      {vdd}
xiph1   ph1n   0 0 vdd vdd ph1    sky130_fd_sc_hd__inv_4
xiph1e  ph1en  0 0 vdd vdd ph1e   sky130_fd_sc_hd__inv_4
xiph2   ph2n   0 0 vdd vdd ph2    sky130_fd_sc_hd__inv_4
xipds   hi     0 0 vdd vdd pds    sky130_fd_sc_hd__inv_1
xirst   hi     0 0 vdd vdd otarst sky130_fd_sc_hd__inv_1
xclk    ph1 ph1e ph2 pds otarst p1 p1e p1eb p2 rst trk trkb tap tapb strb
+       vdd 0 vs_clocks

* Gates of the other five comparators on each control
cl_p1e  p1e    0      15f
cl_p1eb p1eb   0      60f
cl_trk  trk    0      25f
cl_trkb trkb   0      240f
cl_tap  tap    0      25f
cl_tapb tapb   0      240f
cl_strb strb   0      115f

*------------------------------------------------------------------------------
* Input through 50 ohm
*------------------------------------------------------------------------------
vinp    inp_s  0      {vicm+0.5*vtest}
vinn    inn_s  0      {vicm-0.5*vtest}
rinp    inp_s  inp    50
rinn    inn_s  inn    50

* Other five comparators on the input pins
cl_inp  inp    0      150f
cl_inn  inn    0      150f

*------------------------------------------------------------------------------
* Ladder, comparator c5 and its decode gates
*------------------------------------------------------------------------------
xlad    vrefp vrefn pds t3 t5 t7 t9 t11 t13 vdd 0 vs_ladder
xc5     inp inn t13 t3 vcm p1e p1eb trk trkb tap tapb strb c5 vdd 0 vs_comparator

* C5 enters three gates of the decode, held idle here
xup3    0   c5  0 0 vdd vdd up3   sky130_fd_sc_hd__and2_1
xdn3    vdd c5  0 0 0 vdd vdd dn3 sky130_fd_sc_hd__nor3b_1
xmid3   c5  vdd 0 0 0 vdd vdd mid3 sky130_fd_sc_hd__and3b_1

*------------------------------------------------------------------------------
* Bisection
*------------------------------------------------------------------------------
* One decision a run, from the input held at the midpoint of the window. The
* input sources are altered in place, because a reset costs more than the
* run. Seven
* halvings of +/-48 mV (six sigma of the design) place the trip point within
* 0.4 mV. A trip point outside the window gives no figure, so it fails.
.control
set num_threads=1
save v(c5) v(t13) v(t3)
let window = 0.048
let nominal = 0.375
let lower = nominal - window
let upper = nominal + window
let tapdiff = 0
let pass = 0
while pass < 7
  let mid = (lower + upper) / 2
  let vplus = vcommon + mid / 2
  let vminus = vcommon - mid / 2
  alter vinp dc = $&vplus
  alter vinn dc = $&vminus
  tran 0.2n 65n 0 5n
  meas tran out find v(c5) at=65n
  meas tran tap_hi find v(t13) at=15n
  meas tran tap_lo find v(t3) at=15n
  let tapdiff = tap_hi - tap_lo
  if out > vhalf
    let upper = mid
  else
    let lower = mid
  end
  destroy
  let pass = pass + 1
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
if (upper < nominal + window) & (lower > nominal - window)
  let trip_mv = 500 * (lower + upper)
  let tap_mv = 1000 * tapdiff
  let offset_mv = trip_mv - tap_mv
  echo trip_mv = $&trip_mv
  echo tap_mv = $&tap_mv
  echo offset_mv = $&offset_mv
else
  echo offset bench: the trip point lies outside the +/-48 mV window, no figure printed
end
.endc

.end
