..
   ----------------------------------------------------------------------------
   design_notes.rst  Design failures met and how each was mended
   ----------------------------------------------------------------------------

========================
valor-stage design notes
========================

Each note gives a failure met while building the stage, its cause and the
fix. Figures come from simulations at the corner named, on the schematic
unless the note says that a block was extracted. Where a note names a bench,
the figure is from that bench of the project; otherwise it is from a scratch
deck that is not kept in the project.

1. MDAC array
=============

1.1 Top-plate switch too weak at VCM
------------------------------------

A regular nfet_01v8 of 4 µm as the top-plate switch measured 42 kΩ at
ss_cold with its source at VCM (0.9 V) and a 1.71 V gate, because the body
effect of 0.9 V raises its threshold close to the overdrive. A pfet at the
same node is no better (32 kΩ). The switch is now an nfet_01v8_lvt of 16 µm
(840 Ω at ss_cold), and the bottom-plate switches are LVT transmission gates
(1.7 kΩ worst at mid-scale). The pfet_01v8_lvt needs a length of at least
0.35 µm, which the netlist keeps.

1.2 Pedestal without the dummy
------------------------------

Without its dummy the 16 µm top-plate switch leaves a step of -8.1 mV on
each summing node when P1E opens (tt, array alone with a 30 fF gate load).
With the half-size dummy driven one inverter after the switch gate the step
is below 0.03 mV. The dummy must turn on only after the switch is off.
Driven at the same instant, the charge it draws would come from VCM through
the switch that is still on, and nothing would cancel.

1.3 OTA drifting between phases
-------------------------------

The OTA outputs were first held at VCM only while P1 was high. Between the
P1 fall and the P2 rise the OTA ran open loop for 5 ns on the charge that the
opening input switches left on the summing nodes, and the differential output
had moved by up to 194 mV when P2 rose (stage bench, tt). The reset now
covers both non-overlap gaps (RST = OTARST or not P2). The output when P2
rises is still 50 to 116 mV over the corners (stage bench), because the OTA,
driven by the same charge, pulls against reset switches of about 2 kΩ.
Stronger reset switches are not made yet.

1.4 Tracking time constant that followed the input
--------------------------------------------------

On a full-scale 1.09 MHz sine with the codes forced, the MDAC's held value
missed an ideal sampler with the best-fit delay, gain and offset by 0.68 mV
at the input at ss_cold, against a sampling share of 0.3 mV (sampling bench,
core extracted). Of that, 0.59 mV grew with the input's slope. The LVT
bottom-plate gates of 4 and 8 µm rose to 1.7 kΩ at mid-scale at ss_cold, so
each side's time constant ran from 1.39 ns at 0.6 V to 1.97 ns at 0.9 V, and
the lag τ(v)·dv/dt held a part that no single delay removes. Each unit's
input switch is now two 16 µm LVT nfets and three 16 µm LVT pfets, 45 to
241 Ω over 0.6 to 1.2 V at ss_cold, so the 840 Ω top-plate switch sets the
time constant. The tracking deck of the model bench (array extracted) reads
0.74 to 0.79 ns over 0.6 to 1.2 V at ss_cold, against 1.08 to 1.57 ns with
the first gates, and 0.20 to 0.24 ns at ff_hot. In a scratch sweep on the
schematic, gates up to twelve times the first width still left some spread,
from the 50 Ω source against the nonlinear gate and junction capacitance. The input load of a side grew from 1.8 to 2.8 pF, 0.14 ns
on 50 Ω. The sampling bench now reads 0.044, 0.098 and 0.042 mV at tt,
ss_cold and ff_hot (assembled core extracted).

1.5 Slow P1 edges after the wider switches
------------------------------------------

The wider input gates put five times the gate load on P1B and P1T. The
first driver chain with two more stages sat at the far end of the driver
group, and its two new inner nets ran about 100 fF of track each to the
spine, so P1B came 1.9 ns after P1 at ss_cold (array extracted). The chain
now sits next to the spine and its first two stages are larger, for edges
of 0.35 ns (P1B) and 0.19 ns (P1T) at ss_cold, extracted.

1.6 Power-down leakage of the wider P1 drivers
----------------------------------------------

With the larger P1 chain of 1.5 the power-down current at ff_hot rose from
0.71 to 1.54 µA, all of it from VDD (wake bench, assembled core extracted).
P1 stays low in power-down, so the devices that make the P1 rise, 26 µm of
pfet and 7 µm of nfet at a length of 0.15 µm, were off and leaking at 85 °C.
Only the P1 fall is timed, so those devices are now narrow and 0.3 to
0.35 µm long. The power-down current at ff_hot is 0.73 µA (wake bench), and
P1B and P1T still come within 10 % of their rails 8 ns after the P1 rise at
ss_cold (scratch run on the assembled core, extracted).

2. OTA, CMFB and bias
=====================

2.1 High pfet threshold
-----------------------

The pfet_01v8 threshold is about 1.0 V at tt and 1.12 V at ss_cold, which
forces the p-cascode gate down to about 0.25 V at ss_cold. The p cascodes
are wide devices in weak inversion with a low-saturation PC sink. Low-Vt p
cascodes were rejected because they limit the gain near 67 dB.

2.2 Current sources in triode
-----------------------------

The p sources sat at a Vds of 0.21 V against a saturation voltage of 0.25 V
because PC was too high. A narrower PC diode lowers it.

2.3 Gain at ff_hot
------------------

The gain at ±0.6 V differential output was first 69.4 dB at ff_hot, because
the n cascode on the low output side was short of drain-source voltage.
Lowering NC with a wider NC diode brought it to 71.2 dB.

2.4 OTA noise over its share
----------------------------

The OTA noise referred to the input was 97 µV at ff_hot against a 75 µV
share (input pair 47 %, sinks 25 %, p sources 19 %). The CMFB capacitors,
which also load the OTA, were raised to 1 pF a side and every current by
1.5, for 71.5 µV.

2.5 Loop bench operating point
------------------------------

The summing nodes and the CMFB node float in the amplify phase, so the
operating point railed. The loop bench sets them through 1 GH inductors,
which are open at every analysed frequency. The CMFB replica source is
clamped at 0.3 V, because below ground it turned on the preset switch and
latched the operating point with NREF pulled down.

2.6 Gain at the slow hot crossing
---------------------------------

At ss, 85 °C and 1.71 V the OTA gain at ±0.6 V differential output was
60.9 dB against 74.1 dB at zero output. With the outputs at 1.18 V and
0.58 V the p cascode had 0.18 V across it against a saturation voltage of
0.14 V, because its source device (w=80 l=2, saturation voltage 0.27 V) and
the low PC held FP at 1.36 V, and the n cascode sat 0.1 V from triode above a
sink of 0.26 V saturation voltage. The p sources are now 22 units of w=10
l=2 and the sinks 3 units of w=5 l=2, each with a saturation voltage of
0.2 V or less, a wider PC diode raises FP to 1.44 V or more, and the cascode
branches carry 30 µA. The gain at ±0.6 V output is 72.3 dB at that crossing
(loop bench, extracted OTA).

With unit mirrors alone the gain there was only 64.3 dB, because PC still
held FP at 1.38 V. The wider PC diode gave the p cascode its headroom.

2.7 Noise after the headroom fix
--------------------------------

The lower saturation voltage raised the gm of the p sources, and the OTA
share of the noise reached 78.5 µV at ff_hot against its 75 µV share. The
tail was raised to 16 units and the cascode current cut to 30 µA, which
restored the ratio of folding-branch to input gm. The share is 74.0 µV
(noise bench, extracted OTA).

2.8 Output common mode 40 mV low
--------------------------------

The sky130 models change their parameters with device width, so a wide
single device does not copy a narrow reference. The sinks were one w=10
device copying a w=2.5 reference and carried 15 % more than four copies
would, and the CMFB pulled CMC 17 mV below NREF to absorb it. The loop bench
was right and the circuit wrong. Every mirror is now made of copies of its
reference unit (m) and drawn finger by finger, and the output common mode is
within +7 mV of VCM at every corner. The rest is channel-length modulation
of the tail, which has 0.22 to 0.30 V across it against 0.69 V on its
reference diode.

3. Sub-ADC
==========

3.1 Comparator offset from common-mode kick
-------------------------------------------

The first comparator had -25 to -30 mV of systematic offset. Forming the
input channels at the strobe kicked both floating gates down by about 80 mV,
and behind input plates at different voltages (1.09 V and 0.71 V on the
outer comparators) unequal switch impedances turned the kick into offset.
The plate switches now have pfets three times the nfet width, so their
resistance is nearly flat over 0.6 to 1.2 V, and a dummy copy of each input
device on STRB gives the charge back on the same edge. The offset without
mismatch is within ±3.3 mV at every corner and at input common modes of
0.85 V and 0.95 V.

3.2 Interference through shared taps
------------------------------------

With all six comparators on the ladder, c0 and c5 share taps T3 and T13, and
the kick of the one that decides with a large overdrive moves the threshold
of the other. The ±375 mV thresholds moved inward by 14.4 mV at first.
Segments of 1 kΩ instead of 1.5 kΩ and smaller tap switches bring this to
6.8 mV (tt, slow ramp through the whole sub-ADC), which is inside the 10 mV
allowance for fixed threshold errors but takes most of it.

3.3 Early inner thresholds at ss_cold
-------------------------------------

In the stage bench at ss_cold the ±75 mV and ±225 mV comparators tripped at
inputs 19 mV inside their thresholds. The track and tap switches were
standard-Vt gates of about 300 kΩ at 0.9 V there, so the plates were still
far from their taps when STRB rose 3.7 ns after the P1E fall, and the
gate-side reset switches (1.9 MΩ) left part of the previous sample on the
gates. All three are now LVT gates (2 kΩ and 7 kΩ worst at ss_cold), the
ladder cut switches are LVT and wide, and STRB rises with the P1 fall, 5 ns
after the P1E fall at every corner. The sub-ADC bench now finds every
threshold within 6 mV of its place at each corner (schematic).

3.4 Ladder too slow for twelve plates
-------------------------------------

With the LVT switches the first sub-ADC bench still found thresholds up to
15 mV from their places. When CS falls, the plates of all six comparators
move onto the taps at once, and the 16 kΩ string took several nanoseconds to
recover from the 1.2 pF of plates: the taps of the +375 mV comparator were
14 mV short 1 ns after the edge and 1.2 mV short at the strobe. The string is
now 4 kΩ (segments of 250 Ω in res_high_po_5p73), with cut switches of about
10 Ω each, so the squeeze that they cause stays under 2 mV. It draws
150 µA, which raises the active power by 0.2 mW.

3.5 Slow strobe edge
--------------------

The STRB line, a nor2 driving the tails and kickback dummies of six
comparators, rose in about 1 ns. With its gates 5 mV apart in favour of one
side, the +375 mV comparator started to discharge that side first and then
resolved to the other, because its gate common mode was still moving with the
taps. A buf_8 after a nor2_1 gives an edge of about 0.2 ns, and the
comparator resolves the same case correctly.

3.6 Kit cells that fail at a corner
-----------------------------------

sky130_fd_sc_hd__dlygate4sd3_1 stops the simulation at ss, because one of
its high-Vt pfet sizes fails the model's parameter check. The delay line uses
clkdlybuf4s50_1. An nfet_01v8 with 3 µm fingers at 0.15 µm length fails at
ff and 85 C with a negative mobility, so nfet fingers are kept at 1, 2 or
4 µm.

3.7 Tracking lag after the wider MDAC switches
----------------------------------------------

The wider input switches of 1.4 cut the MDAC's tracking delay at ss_cold
from about 1.75 to 1.35 ns, while the comparators' input plates track as
before, so the difference between the two sampled inputs on a full-scale
1.25 MHz sine rose from 1.6 to 3.8 mV (subadc_dynamic bench, assembled core
extracted). It stays within the 20 mV that the redundancy leaves after the
offsets and the fixed threshold errors, and the comparators' track switches
were not changed.

3.8 Track order of the drawn comparator
---------------------------------------

The first drawn comparator put its StrongARM nets on neighbouring tracks of
one channel, and its trip point against its taps read -3.8 mV at tt without
mismatch, and +2.2 mV after a first reordering, against -0.09 mV on the
schematic. Each of op, on, dp and dn coupled more to one neighbour of the
other side than to its twin's. Each pair now lies between VSS shields and
every column of one net runs on to its twin's track height, so the two
sides see the same neighbours. The drawn comparator reads -0.08, +0.49 and
+0.30 mV at tt, ss_cold and ff_hot (offset bench, comparator extracted, CI
run named in the README).

3.9 Offset sigma of the drawn comparator
----------------------------------------

Over the same 40 seeds the drawn comparator's offset sigma is 8.1 mV against
6.3 mV on the schematic, and over a second set of 40 seeds 7.7 against
6.9 mV (offset bench at tt, the ladder and phase blocks on their schematics).
Both are inside the 12 mV of the specification. The extraction gives every
drawn finger of the input pair and the kickback dummies as a transistor of
its own, each with its own mismatch draw, while the schematic gives each
device as one transistor of two fingers, so the draws of one seed fall on
other devices. Whether the kit's models also give two separate fingers more
mismatch than one transistor of the same area was not isolated. The
specification's row stays on the schematic, and the drawn comparator is held
to the same limit in its own configuration. In the stage's offset bench the
ladder is now extracted, and the schematic comparator reads 7.5 mV over the
same seeds, against 6.3 mV with the ladder's schematic. The extracted ladder
holds other transistors with draws of their own, which is the likely cause,
not checked further.

4. Simulation
=============

4.1 Comparator decisions at the default reltol
----------------------------------------------

In the first stage bench at the default reltol of 1e-3 two codes either side
of a threshold came out swapped, although each input was 19 mV from the
threshold. The cause was the comparator that had not settled at its strobe
(3.3), which reltol only hid. The stage and wake benches now run at reltol
1e-3 with trtol 1, which at tt gave the same codes as reltol 1e-4 and residue
errors within 0.02 mV of it. With the default trtol of 7 the residue error
grew to 0.84 mV, because the error control let the held input and the summing
nodes drift by about a millivolt over the quiet part of each phase. The
sub-ADC bench showed the same: with the default trtol its thresholds
scattered by up to 15 mV and changed sign between corners, and with trtol 1
they agree with reltol 1e-4 and lie within 6 mV of their places. The sub-ADC
and MDAC benches run with trtol 1 too. The offset and pedestal benches judge
differences of a fraction of a millivolt and keep reltol 1e-4.

The wake bench averages its power-down current over the simulator's own time
points, because the clocked logic draws its charge in spikes shorter than the
record's 0.5 ns step, and the tolerances do not move it.

4.2 Loose abstol on floating nodes
----------------------------------

A first attempt to speed up the stage bench with abstol 1e-10 and vntol
1e-5 raised the residue error from 0.2 to 0.42 mV. The summing nodes float
during PH2, and a current tolerance of 100 pA over 185 ns is a charge error
of some 20 fC on 1.2 pF. The default tolerances are kept.

4.3 Reference taken at the source
---------------------------------

The first stage runs showed a residue error of 0.78 mV at tt, growing with
the code D by about 0.26 mV a level. The ideal residue had been computed with
VREF at the bench sources, while the stage's own ladder current through the
20 Ω source resistors lowers the reference at its pins by about 1 mV. The
stage and wake benches now take VREF at the stage pins, which is what the
DAC subtracts, and the error fell to 0.16 mV.

4.4 Stage run over its CPU budget
---------------------------------

At reltol 1e-4 with 0.5 ns steps one stage run at tt took 35 CPU-minutes,
against a budget of 8. Steps of up to 10 ns in the quiet parts of each phase,
the tolerances of 4.1, one set of track and tap controls shared by the six
comparators instead of one in each, single-strength kit gates where the load
allows, and a stage that starts in power-down one period before the first
counted edge brought it to 9.5 CPU-minutes with the core extracted (the
extracted array alone costs about 15 %). Over 12 periods two thirds of the
time points fall in the 10 ns around the P1E fall and in the 5 ns around
each PH2 edge, where six comparators, their latches, the decode and the DAC
switch at once, and device evaluation takes three quarters of the time.
Three attempts to meet the budget are recorded as "Stage run CPU time",
attempts 1 to 3: looser error control, other tolerances and integration
methods, and device bypass. Every setting that met the budget moved the
residue error by 0.08 to 0.64 mV, so none was kept.

With the core drawn as one cell, the array redrawn with its wide input
switches and the P1 drivers of 1.6, one stage run at tt took 7.3 CPU-minutes
alone on commit c0af58d (`signoff sim` of the stage bench at tt and
2.5 MS/s, with its extraction), within the budget, at the same tolerances
and with a residue error of 0.222 mV. Which of these changes saved the time
was not isolated.

4.5 Control vectors named like nodes
------------------------------------

The first bisection benches stored their search window in vectors named lo,
hi and tap. After each transient those names meant the bench nodes hi and
tap, so the window never moved and every threshold came out at the edge of
its window. The vectors now have names that no node has. In the same benches
a threshold of vdd/2 read nothing, because a .param is no vector in the
control language, and != and a two-argument max are not control operators.
The benches now take vhalf from a .csparam and compare with plain if blocks.

4.6 Full-swing bench without a power-down start
-----------------------------------------------

At ss, 85 °C and 1.71 V the first MDAC full-swing bench read 4.7 mV of
residue error, with the output common mode at 1.18 V. The bench started with
PD low, so the operating point left CMC floating with no preset charge on
the CMFB capacitors, and four periods were too few for the loop to pull the
common mode back. The stage has no power-on reset and must start in
power-down, so the bench now does too, and reads 0.18 mV there.

4.7 Tracking lag read at one edge
---------------------------------

The first subadc_dynamic bench read the comparator plates and the MDAC bottom
plates both at the P1E fall. The MDAC samples when G1E falls, a driver stage
later (0.49 ns at ss_cold with the array extracted), so the aperture skew
between the two samplers was left out. Each is now read at its own edge.

4.8 Control-language traps of the new benches
---------------------------------------------

In a control-section `let`, `>` and `<` redirect the output to a file, so the
first sampling bench wrote its codes away and compared nothing. The benches
use `gt` and `lt`. Each `tran` or `ac` also makes a new plot, and a vector
made with `let` lives in the plot that was current, so the loop bench's swing
runs read the voltage injection's vectors through the plot name that
`$curplot` gave after that run, written `{$vplot}.tvdx`. The form
`$vplot.tvdx` reads as one variable name and fails.

5. Sequencer
============

5.1 Power-down missed without phases
------------------------------------

With a plain two-flop synchroniser, PD acted only after two PH1 edges, so a stage
powered up with the phases stopped, or raised into power-down with the
phases stopped, was never gated, and a 200 ns PD pulse collapsed the bias
without restarting the count. PD now sets both synchroniser flops at once,
and PD_SYNC clears the counter and READY at once.

5.2 Kit cells that the synthesis must avoid
-------------------------------------------

Yosys first mapped to an lpflow isolation cell, which the stage has no
supply for. The synthesis excludes the lpflow and probe cells, as the stock
flow does, and splits buses so that the CDL has no bracketed net names.

5.3 Sequencer benches that judged no netlist
--------------------------------------------

The first sequencer and flow benches ran the RTL and synthesised it again
inside the flow, so their figures were not those of the netlist that the
stage simulates, and signoff refused them. The sequencer bench now also runs
the vs_seq netlist on transistors in ngspice (release, eighth-edge READY and
a 200 ns PD pulse), and the flow bench checks that netlist against the
synthesised Verilog and places and routes that same netlist.

5.4 Removal check at the counter reset
--------------------------------------

The flow found removal misses of up to -0.114 ns at the counter's reset pins
at the fast corner. The post-CTS repair adds hold buffers, and the hold
margin was raised to 0.25 ns.

6. Layout
=========

6.1 Via enclosures and small metal
----------------------------------

The first drawn blocks failed m2.5, via.5a, via2.5, m4.3 and m1.6 in both
DRC decks. Magic's via shapes carry only the minimum metal around the cut,
while the kit wants 0.085 µm on two adjacent edges, and the generator's
unused gate contact is under the minimum metal1 area. Every via now gets a
metal square of its own, source and drain metal is widened, and the unused
gate contacts are widened to 0.4 µm. Magic judges the top cell's own metal1
at a via1, not the generator's strip under it, so the top-cell metal1 around
those vias is extended too.

6.2 Latch-up spacing of the top-plate switches
----------------------------------------------

The 16 µm top-plate switches had diffusion more than 15 µm from a substrate
tap (LU.2). Full-height taps now sit beside them.

6.3 Pedestal of the drawn array
-------------------------------

The first drawn array placed the top-plate switches at the ends of a 270 µm
block, so G1E and G1ED were long and G1E fell about 1 ns later than on the
schematic. XP and XN were still moving 3 ns after the P1E fall, for a
pedestal of 0.47 mV and 0.92 mV between the sides at tt. The switch pairs and
their driver chain now sit in the middle, with the array centred on them.
The chain's tracks then crossed the XP riser but not the XN riser (0.76 fF to
P1EB), and XP stepped +0.61 mV against +0.17 mV on XN. The risers of the
chain now sit between the two switch pairs, ordered by edge direction, and
XP and XN see G1E and G1ED within 0.02 fF. The step between the sides is
0.004 mV at tt (pedestal bench, extracted array). On the extracted array XP
settles about 2.4 ns after the P1E edge at ss_cold, so the pedestal bench
now reads the floating level at 2.3 ns and steps the input at 2.5 ns.

6.4 Capacitor ratio of the drawn array
--------------------------------------

The wiring between each unit's top plate and its own bottom plate first
ranged from 13.9 to 19.7 fF, a ratio error of 0.34 % between the sides. The
summing trunks ran along a bottom-plate line, one bottom-plate riser ran
beside the XN riser for 100 µm, the outer bottom-plate lines sat 1.8 µm from
the next column's top plates, and metal4 bottom-plate lines crossed under
the metal5 summing lines unevenly. The trunks now run over the dummy
columns, every gap has a VSS shield, and the bottom-plate lines are metal3.
The ratio error is 0.075 % at tt (array bench, extracted). The plan's residue
budget has no line of its own for the capacitor ratio, and 0.075 % can take up
to 0.13 mV at the input against the 0.08 mV margin by estimate. The residue
error row held at 0.37 mV worst with the core extracted, so no further pass
was made then. The review of the drawn core later showed that the units of
one side still differed by up to 0.34 % from the feedback unit, which the
ratio of the whole side had averaged away, and the array was redrawn (6.7).

6.5 Dummies that LVS kept
-------------------------

OTA dummies whose gate sat on NB, CMC, PB or VSS with source and drain
shorted were not dropped by LVS. Each dummy's gate is now tied to its own
shorted strip.

6.6 Stale layout after a script error
-------------------------------------

Magic exits 0 after a Tcl error, so a failing layout script left the previous
GDS in place and the build went on. The Makefile removes the GDS before Magic
runs and fails when none is written.

6.7 Unequal DAC units
---------------------

The forced-code DAC errors (0.15, 0.06 and 0.12 mV at the input for D = 1,
2 and 3 at tt) came from the array's wiring, not from the switching. The
array bench now gives the ratio of each DAC unit to the feedback unit, each
side, and read 0.344 % worst at tt (P2 -0.205 %, N3 +0.344 %). The bottom-plate
lines of the upper row crossed two more summing-node lines on metal5 than
those of the lower row, lines that passed under the XP and XN jogs or beside
a metal4 summing-node riser coupled only some units, and the OUTP track in
channel C was crossed by three XP and three XN stubs (0.5 fF to each node)
while OUTN was crossed by none, which moved each side's feedback unit by
about 0.16 % in opposite directions. A VSS metal4 roof now covers every
column gap, both lines of a gap run up to the upper unit so every unit
crosses the same lines, the summing nodes stay on metal5 over a VSS shield
through the jog and across channel F, lines beside a riser step 6 µm away,
and OUTP and OUTN take the lowest channel C tracks. The worst unit is
0.027 % at tt, 0.023 % at ss_cold and 0.030 % at ff_hot (array bench,
extracted). The rest, about 0.07 fF between the middle and edge columns,
follows where the metal4-to-metal5 vias sit, and dummy tabs did not remove
it.

The forced-code DAC errors at tt are now 0.025, 0.008 and 0.017 mV at the
input for D = 1, 2 and 3, and 0.051, 0.031 and 0.039 mV for D = -1, -2 and
-3 (model bench, forced-code run, drawn blocks extracted, CI run named in
the README).

The first unit ratios were taken at 1 MHz, where a DAC switch of a few kΩ
against about 0.4 pF took 0.01 % off a unit's current at ss_cold. They are
now taken at 100 kHz.

6.8 Wells of the wide input switches
------------------------------------

Three 16 µm LVT pfets side by side left their wells 1.6 µm apart (nwell.2a,
hvi.5), and the VSS roof over the column gaps was wider than 3 µm next to
other metal4 (m4.5ab). The row's well now reaches over their gate contacts,
and the roof keeps 0.4 µm from other metal4.

6.9 Assembled core
------------------

The first assembly of vs_mdac left the CMFB's wells and the sources of its
VDD pfets on a net of their own. Magic turned a via3 into metal3 when metal3
was painted over it afterwards, so the connection down to the rail lost its
cut. Every cut is now painted after all metal. The crossing area then
failed the wide-metal3 spacing rule, because a 3.1 µm shield plate brought
in the 0.4 µm spacing against the legs' via pads, and lone via pads of
0.16 µm² were under the 0.24 µm² minimum. The plate is 2.3 µm wide and the
via pads are 0.5 µm square. The CMFB's CMC and P2 pins lie 0.69 µm apart, so
their metal4 runs are 0.3 µm wide and the script stops when two nets' runs
come closer than 0.65 µm.

6.10 Fault patch on a redrawn file
----------------------------------

After the array was redrawn, the planted fault that drives the dummies from
G1E no longer applied, because the comment of the top-plate switch beside
its lines had changed, and the first CI run of the new array stopped at the
fault check. The patch was made again from the present netlist and layout
script, with the same two changes.

6.11 Wire estimates that LVS refuses
------------------------------------

The comparator, ladder and bias netlists carried estimated wire loads as
ideal capacitors, and LVS refuses a schematic with ideal elements. The
estimates are taken out of each block once it is drawn, as they were from
the core blocks, because every bench of the stage configuration now
simulates its extraction. Where another configuration takes one of these
blocks as a plain netlist (the bias generator in the MDAC core's benches,
the ladder in the comparator's), it is simulated without wire loads.

6.12 Ladder switch fingers and simulation time
----------------------------------------------

The first drawn ladder had its cut switches as 40 and 80 fingers of 5 and
10 µm, and Magic extracts every finger as a transistor of its own. With the
sub-ADC and bias extracted the stage held about 1190 transistors against
1010 before, and a short stage run of 11 periods took 135 s against 108 s,
in the same number of time points and iterations, because device evaluation
takes three quarters of the time. Merging the switch fingers alone took 6 %
off. The switches only change state at power-down, so they are now drawn as
10 and 20 fingers of 20 and 40 µm, turned along the string. The ladder
holds 48 transistors instead of 138, and its worst tap pair moved 0.12 to
0.15 mV closer to its place, because the drains reach the end units over
shorter, wider metal.

7. Model
========

7.1 DAC error of each code
--------------------------

The first model took the capacitor ratio from the array's AC run, the gain
from the loop and the thresholds from the sub-ADC search, and agreed with
the transistors within 0.20 mV at tt and 0.26 mV at ff_hot. Its residue
errors grew with the code D as the ratio predicts, by 0.03 mV a level at
tt, while the transistors' held about 0.2 mV for every code but zero, of
the sign of -D. The forced-code MDAC run, with the input at D*VREF/4 where
the OTA gain drops out, shows the same pattern on the MDAC alone (0.15 mV
for D = 1, 0.06 mV for D = 2 and 0.12 mV for D = 3 at tt), so it comes from
the switching of the DAC units in PH2 and not from the ratio. That run now
gives the model one DAC error for each code, and the model agrees within
0.11 mV at tt, 0.07 mV at ss_cold and 0.20 mV at ff_hot (model bench, core
extracted). The rest, up to 0.1 mV at tt, comes with the sub-ADC: the
forced-code run with the sub-ADC on the same input and references, run once
at tt outside CI, read 0.27 mV at D = 3 and 0.24 mV at D = 1 against 0.12
and 0.15 mV for the MDAC alone. At ff_hot the stage's error also grows with
the output swing faster than the loop's gain at ±0.6 V predicts: at D = -3
the difference is 0.10 mV near zero residue and 0.20 mV at -619 mV. Both
are left to the agreement margin.

7.2 Error lines that were figures
---------------------------------

The model bench first stopped on its forced-code MDAC run, because it took
every log line starting with "error" for an ngspice error, and the run
prints error_pos_fs_mv and its kin. An error line must now read "error" and
a colon.

7.3 Wrappers included from the run folder
-----------------------------------------

The wrappers include one another by paths from the project's root, so the
model bench's whole-stage deck, run in its own folder, could not find
vs_mdac.spice. The bench links the project's netlist folder into its run
folder.

7.4 Model testbench run time
----------------------------

The first model testbench recomputed the whole staircase at every input
update and updated the input every 0.5 ns through the run, so a ramp of 241
levels took minutes. The level is now found from the time directly, and the
input is updated every 0.5 ns only in the 25 ns before each PH1E fall, where
both tracks take their sample. The records were the same and the sine run
fell from 14 s to 4 s.

7.5 Threshold search window off centre
--------------------------------------

To save CPU time the threshold search went from four halvings of its window
to three, and in the next CI run it reported the -375 mV threshold of
ff_hot as clipped. The window was centred on the ideal places at a 0.6 V
reference, while the ladder current lowers the reference at the pins to
0.593 V and the thresholds with it, by 4.4 mV at ±375 mV. With a 5.5 mV
threshold error on top, the threshold lay 10 mV from the centre, in the last
3 mV cell of the ±12 mV window. The search now takes the reference from an
operating point first and centres each window on the ideal place at that
reference, and it finds the same threshold 4.5 mV from its place (ff_hot,
within 1.5 mV).

7.6 Tracking that follows the pins
----------------------------------

The model tracked the pins with one MDAC time constant, so it could not show
the sampling error at a Nyquist tone that the transistors made (1.4). The
tracking deck now reads the MDAC's time constant of each side at five pin
levels from 0.6 to 1.2 V, and the model interpolates τ(VINP) and τ(VINN)
between them. With the time constants of the first input switches at
ss_cold, a scratch run of the model on the sampling bench's 16 samples gave
0.45 mV where the transistors gave 0.59 mV of slope error, so the model
holds about three quarters of it.

8. Linearity over capacitor mismatch
====================================

8.1 Two mismatch figures in the kit
-----------------------------------

The linearity bench runs the array bench over 40 mismatch samples at tt and
turns each sample's ratios into the DNL and INL of a 10-bit converter with an
ideal back end. Each DAC unit's weight against the feedback unit, averaged
over the two sides, varied with a sigma of 0.040 to 0.043 %, and the worst
DNL of a sample was 0.13 LSB (signoff run named in the README). The models
that signoff loads give a MIM unit a random area error of 0.47 % µm over the
square root of its area (0.039 % for the 12.1 µm unit), so the figures agree
with those models. The kit's other model set, the one of its ngspice
library, gives 2.8 % µm for the same device (0.23 % for the unit), six times
more, and the plan's noise and matching budgets took that figure. The
linearity bench cannot tell which is true of the silicon. Its figures are
those of the models that signoff loads, and the numbers below are worked
for both.

8.2 What a quarter LSB takes
----------------------------

At 10 bits one LSB is VREF/512, and the back end's LSB at the residue is
VREF/128. The DNL at the transition into code D = ±k is 128 times the error
of unit k's weight, because that unit's charge moves every code above the
transition. The weight is the mean of the two sides' ratios, each the ratio
of two units, so its sigma equals that of one unit, and the DNL at a
transition has a sigma of 128 times the unit's. A gain error of Cs against
Cf scales the whole transfer and gives no DNL (linearity measurement tests).

With 0.47 % µm the 300 fF unit gives 0.050 LSB a transition, a fifth of a
quarter LSB, and a unit of 3 µm would still meet a quarter LSB, where kT/C
sets the size instead. With 2.8 % µm it gives 0.30 LSB a transition. A
unit whose weight is 0.78 % low leaves a missing code at both of its
transitions, which is 3.4 sigma, so about one part in 900 would miss codes
(three units, one-sided). A quarter LSB needs a unit sigma of 0.195 %, so a
unit of 14.4 µm a side, about 420 fF, 1.4 times the present unit. Its costs
are estimates from the present design, not simulated:

- Area: the capacitor field of 24 units at an 18 µm pitch grows from 108 × 72
  µm to about 122 × 81 µm. The input, top-plate and DAC switches and their
  drivers must be 1.4 times wider to keep the tracking time constant and the
  DAC settling, and they set the array's width of 326 µm, which would grow
  to about 450 µm, about a third more area for the array.
- Noise: sampled kT/C at ff_hot falls from 102 to 85 µV with the same
  summing-node parasitic, and the noise estimate from 124 to about 111 µV
  with the OTA's share unchanged.
- OTA power: none more. The feedback factor rises from 0.19 to about 0.23,
  because the summing-node parasitic stays, and the load grows by about
  5 %, so the amplify phase settles about 12 % faster at the same current.
  The switch drivers take about 0.04 mW more.

The other way is a forced-code calibration by the back end: a mode in which
the inputs are held at VCM and the DAC controls come from a register, so
the back end measures the step of each unit, and the digital correction
uses those weights. It costs no analog area, noise or power, and it removes
the gain error as well, but it needs a calibration input to the decode (a
code register and a multiplexer in front of vs_decode), about 400
conversions at power-up (six steps, 64 conversions each, 160 µs at
2.5 MS/s), and a back end that resolves each step to a twentieth of its
LSB, which an 8-bit back end alone can do only with dither. Neither is made
here, and no unit size is changed. With the figure of the models that
signoff loads the present unit meets a quarter LSB five times over, so the
choice between larger units and a calibration mode waits for the kit's
matching to be settled on silicon or by the foundry's data.
