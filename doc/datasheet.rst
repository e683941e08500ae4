..
   ----------------------------------------------------------------------------
   datasheet.rst  valor-stage first pipeline stage datasheet
   ----------------------------------------------------------------------------

=====================
valor-stage datasheet
=====================

1. Description
==============

valor-stage is the first stage of a 10-bit pipelined ADC on SKY130 at 1.8 V.
It samples a 1.2 Vpp differential input at 2.5 MS/s, resolves a seven-level
code with six comparators and amplifies the residue by 4 for the next stage.
It has an active-high power-down pin and a wake-up sequencer that raises
READY eight PH1 edges after power-down is released.

The multiplying DAC samples on the bottom plates of four 300 fF MIM units a
side. The top-plate switches open 5 ns before the input switches, and each
carries a half-size dummy on its capacitor side. The dummy is driven by the
complement of the switch gate, made in the same local driver one inverter
later, so it forms its channel only after the summing node is isolated and
takes back the half of the channel charge that the switch released.

The stage contains the blocks below, one hand-written subcircuit each. The
multiplying DAC core, vs_mdac, is drawn as one cell from vs_mdac_array,
vs_ota and vs_cmfb and the routes between them. The comparator, used six
times, the ladder and the bias generator are drawn as cells of their own,
and the wake-up sequencer is SystemVerilog synthesised to sky130_fd_sc_hd.

::

               PH1 PH1E PH2          PD
                 |   |   |            |
                 v   v   v            v
             +------------+    +------------+
             | vs_clocks  |<---|   vs_seq   |---> READY
             +------------+    +------------+
      P1 P1E P2 RST | P1EB TRK TAP STRB   PD_SYNC, OTARST
                 |  |                                +---------+
   VINP  ------+-|--|----------------------------+   | vs_bias |<-- IBIAS
   VINN  ----+-|-|--|--------------------------+ |   +---------+
             | | |  v                          | |        | NREF NB NC PB PC
             | | | +-----------------------+   v v        v
             | +-|>| vs_subadc     (drawn) |   +----------------------------+
             +---|>|  vs_ladder (VREFP,    |   | vs_mdac          (drawn)   |
                 | |   VREFN, 4 kohm)      |   |  vs_mdac_array 2 x 4 units |---> RESP
                 | |  6 x vs_comparator    |   |  vs_ota  folded cascode    |---> RESN
                 | +-----------------------+   |  vs_cmfb switched-cap      |
                 |     | C0..C5 (also out)     +----------------------------+
                 |     v                             ^ UP/DN/MID x 3
                 |   +-----------+                   |
                 +-->| vs_decode |-------------------+
                     +-----------+

2. Pins
=======

The stage has the pins below. Voltages are for the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V (1.71 to 1.89 V)
   * - VINP, VINN
     - input
     - 1.2 Vpp differential, common mode 0.9 V ± 50 mV
   * - VREFP, VREFN
     - input
     - References, 1.2 V and 0.6 V (VREF = 0.6 V)
   * - VCM
     - input
     - Common mode, 0.9 V
   * - IBIAS
     - input
     - 10 µA reference current into the stage
   * - PD
     - input
     - Power-down, active high, asynchronous. Must be high while VDD ramps.
   * - PH1, PH1E, PH2
     - input
     - Sampling, early sampling and amplify phases
   * - RESP, RESN
     - output
     - Residue, VRES = 4·VIN − D·VREF, for a load of 0.5 pF each
   * - C0 to C5
     - output
     - Thermometer code, D = (number of ones) − 3
   * - READY
     - output
     - High once residues are valid after power-down

3. Operating conditions
=======================

3.1 Supply, signals and loads
-----------------------------

The stage is specified for the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - −20
     - 27
     - 85
     - °C
   * - Sample rate
     -
     - 2.5
     -
     - MS/s
   * - Input, differential
     -
     - 1.2
     -
     - Vpp
   * - Input common mode
     - 0.85
     - 0.9
     - 0.95
     - V
   * - Input source resistance (test condition)
     -
     - 50
     -
     - Ω
   * - Residue load, each output
     -
     - 0.5
     -
     - pF

3.2 Corners
-----------

The figures of section 4 are taken at the corners below, and at the supply
and temperature in their conditions where those are given. Every bench was
also run at the crossings at 1.71 V (ss at 85 °C, ff at −20 °C), and those
figures are in the design review, section 4.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - −20
     - high
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

3.3 Clock phases
----------------

The phases below are given for 2.5 MS/s (T = 400 ns).

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Phase
     - High
     - Function
   * - PH1
     - 0 to T/2 − 5 ns
     - Bottom plates track the input, OTA outputs held at VCM
   * - PH1E
     - 0 to T/2 − 10 ns
     - Summing nodes and comparator gate plates held at VCM. Its fall is the
       sampling instant.
   * - PH2
     - T/2 to T − 5 ns
     - Unit 4 flips onto the output, units 1 to 3 take VREFP, VREFN or VCM

The comparators sample at the PH1E fall together with the MDAC. About 1 ns
later their input-side plates move from the input to their ladder taps, and
the strobe rises with the PH1 fall, 5 ns after the PH1E fall, so the code is
resolved and held about 3 ns before PH2 rises. The ladder is 4 kΩ between
VREFP and VREFN, so its taps settle from the charge of twelve plates before
the strobe. The OTA outputs are held at VCM whenever PH2 is low, so every
amplify phase starts from zero differential output.

4. Electrical characteristics
=============================

The tables of this section are written by `make datasheet` from the last
signoff run, and the netlist column of each row says whether its figure
comes from the model, the schematic or the extracted blocks.

.. include:: datasheet_tables.rst

The benches also print figures that the tables above do not hold, and
those are given at each corner in sections 4.1, 4.2 and 5. They are from
the signoff run of commit 8cbe05a. The stage, wake, noise and pedestal
benches simulate the assembled core vs_mdac and the comparators, ladder and
bias generator that they hold from their extracted layouts (capacitance
only), the loop bench simulates vs_mdac_array, vs_ota, vs_cmfb and vs_bias
from their own extracted layouts, because it opens the loop between the
array and the OTA, and the logic blocks are simulated from their gate
netlists with estimated wire loads.

4.1 Conversion
--------------

The stage bench releases power-down, waits for READY and converts a 32-level
staircase from -600 to +600 mV through 50 Ω, with the residue loaded by
0.5 pF a side. The residue error is the largest magnitude of
(VRES − (4·VIN − D·VREF))/4 over the conversions after READY, with D read
from the code and VREF at the stage pins. A code error is a code more than
one level off, or a residue beyond ±VREF and its allowance. The forced-code
MDAC run of the model bench puts the residue at ±0.6 V. The stage bench also
prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Differential output when PH2 rises (mV)
     - 92
     - 113
     - 70
   * - Output common mode against VCM, end of PH2 (mV)
     - 4.6
     - 6.0
     - 2.7
   * - Active power, VDD and references (mW)
     - 0.774
     - 0.711
     - 0.854

4.2 Amplifier
-------------

The loop bench opens the differential and common-mode loops in the amplify
phase, the noise bench runs .noise in the same phase and adds sampled kT/C,
and the pedestal bench measures the summing-node step as P1E opens. The loop
bench also prints the figures below, with the OTA gain and the loop gain at
±0.6 V output taken at the nominal supply of each corner. The loop gain is
read with both injections, and its rows at 85 °C and -20 °C at 1.71 V are in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain-bandwidth (MHz)
     - 68.2
     - 67.5
     - 68.4
   * - OTA gain at zero output (dB)
     - 79.5
     - 79.2
     - 79.3
   * - OTA gain at ±0.6 V differential output (dB)
     - 77.6
     - 76.8
     - 77.3
   * - Loop gain at ±0.6 V differential output, lower side (dB)
     - 63.2
     - 62.6
     - 62.5
   * - Feedback factor at zero output
     - 0.190
     - 0.197
     - 0.183
   * - Output common mode, loop bench (mV)
     - 905.3
     - 906.4
     - 904.0
   * - Sampling capacitance Cs (fF)
     - 1257
     - 1416
     - 1109
   * - Summing-node parasitic Cp (fF)
     - 181
     - 183
     - 178

4.3 Comparators
---------------

The sub-ADC run of the model bench finds each of the six thresholds by
bisection to 1.5 mV in the stage timing, with the MDAC as the input load.
The offset bench finds the trip point of the +375 mV comparator against its
own taps, and its mismatch run takes 40 samples of the same comparator at
tt. The specification states that run on the schematic, so the stage's
offset bench takes the comparator's schematic with the ladder extracted
(7.5 mV). The drawn comparator runs the same bench with the same seeds in
its own configuration and reads 8.1 mV, inside the same 12 mV, and its trip
point without mismatch lies within -0.08 to +0.49 mV of its taps over the
corners. The subadc_dynamic bench runs at ss_cold alone, where 0.0004 mV of
the previous sample is left on the comparator gates.

4.4 Linearity over capacitor mismatch
-------------------------------------

The linearity bench runs the array bench over 40 mismatch samples at tt and
prints, for each sample, the ratio of every DAC unit and of each side's whole
sampling capacitance to the feedback unit. meas/linearity.tcl turns each
sample's ratios into the stage's DAC weights and gain, converts a ramp of 256
points a code over the full scale through ideal comparators and an ideal
8-bit back end, and reads the DNL from the code density and the INL as its
sum, both at 10 bits. Their rows, marked stretch in section 4, gate nothing.
In the signoff run named in section 4 the worst DNL of a sample ranged from
0.008 to 0.129 LSB (mean 0.067, sigma 0.030), the worst INL from 0.011 to
0.143 LSB (sigma 0.030), and no sample missed a code. Each DAC unit's
weight varied with a sigma of 0.040 to 0.043 % and the gain within
-0.05 to +0.09 %.

These figures hold for the MIM mismatch of the models that signoff loads,
0.47 % µm. The kit's ngspice library gives 2.8 % µm for the same device, for
which the DNL at each code transition would have a sigma of about 0.30 LSB
and about one part in 900 would miss codes, by calculation (design notes,
section 8).

5. Power-down and wake-up timing
================================

PD sets both synchroniser flops at once, so the stage is gated even when the
phases are stopped. While PD_SYNC is high the input and DAC switches are open,
the top-plate switches are closed, the comparators are held in reset, the
ladder is cut from both references and every current mirrored from IBIAS is
off. The phases may keep running, because the synchroniser needs them to
release. After PD falls, the two synchroniser edges and six gated edges are
counted, and READY rises on the eighth PH1 rising edge. The sample taken in
that PH1 gives the first valid residue.

The wake bench holds power-down for eight periods with the phases running,
then releases it 2 ns after a PH1 rise. The power-down current is the sum of
the average currents of VDD, the references and VCM over the last five
periods before release, and the wake-up time runs from the release to the
end of the first conversion from which every residue stays within 0.6 mV at
the input. Their rows are in section 4, and the wake bench gives the
power-down current below at every corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Power-down current, VDD and references, phases running (µA)
     - 0.090
     - 0.077
     - 0.734

The figures include the current that the sequencer and the phase gates draw
from VDD while the phases run.

.. figure:: wake_up.png

   Wake-up at tt: PD, READY and the differential residue (input 0.2 V).
   Wake bench of the signoff run named in section 4, with the drawn blocks
   simulated from their extracted layouts and the logic blocks from their
   gate netlists.

6. Real-number model
====================

6.1 Use
-------

vs_stage_model (model/vs_stage_model.sv) is a real-number SystemVerilog
model of the stage with the pins of section 2. Analog pins are ``real``
voltages in volts, and IBIAS, VDD and VSS are kept for the pin list but are
not read. The model instantiates vs_seq for the wake-up count, so it is
compiled with either the sequencer RTL or the synthesised netlist, and with
the kit's cell models in both cases, because the RTL uses the kit's clock
gate. bench/model_tb.sv is the example testbench:

::

   KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
   iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o model_tb.vvp \
       $KIT/primitives.v $KIT/sky130_fd_sc_hd.v \
       model/vs_stage_model.sv rtl/vs_seq.sv bench/model_tb.sv
   vvp -n model_tb.vvp

The synthesised netlist build/seq/vs_seq.v (written by `make seq`) can
replace rtl/vs_seq.sv. The testbench drives a full-scale staircase by
default, or a coherent sine with ``-Pmodel_tb.MODE=\"SINE\"``, and writes one
record a conversion after READY (sample time, input, code, residue and
reference) to the file that RECORDS names. With TABLE set it also writes a
waveform table in the stage bench's columns, which the stage bench's
measurement reads. Its parameters are listed at the top of the file.

6.2 Parameters
--------------

The model is set by the ``parameter real`` values below, together with the
integer SEED of its noise. The values in the source are round defaults for
a quick start. The model bench (model/model_bench.tcl, `make model`) takes
the values of a corner from block simulations of that corner, through the
netlists that signoff gives it (the drawn blocks extracted, with the
assembled core, or one core block where the run holds it alone), and writes them as an include file that bench/model_tb.sv reads
through the MODEL_PARAMS macro.

.. list-table::
   :header-rows: 1
   :widths: 28 12 36 24

   * - Parameter
     - Default
     - Meaning
     - Block run of the model bench
   * - CS_FF, CF_FF, CD_FF
     - 1200, 300, 300
     - Sampling (four units), feedback and mean DAC unit capacitance of one
       side (fF)
     - Array AC run: whole and parasitic capacitance, DAC to feedback ratio
   * - CP_FF
     - 380
     - Summing-node capacitance of one side besides the units, OTA input
       included (fF)
     - Amplify-phase loop: feedback factor
   * - DAC_ERR_M3_MV to DAC_ERR_P3_MV
     - 0
     - Residue error of each code at the output beyond the charge equation
       (mV)
     - Forced-code MDAC run, input at D·VREF/4
   * - GAIN_ZERO_DB, GAIN_SWING_DB
     - 79, 77
     - OTA gain at zero output and at ±0.6 V output (dB)
     - Amplify-phase loop
   * - GBW_MHZ
     - 70
     - OTA gain-bandwidth in the amplify phase
     - Amplify-phase loop
   * - SLEW_V_US
     - 100
     - Largest rate of the differential output (V/µs)
     - Forced-code MDAC run, full-scale step
   * - TAU_P0_NS to TAU_P4_NS, TAU_N0_NS to TAU_N4_NS
     - 0.5
     - Tracking time constant of each MDAC side with its pin at 0.6, 0.75,
       0.9, 1.05 and 1.2 V, interpolated between the levels
     - Tracking AC run through 50 Ω at five levels
   * - TAU_COMP_NS
     - 0.5
     - Tracking time constant of the comparator inputs
     - Tracking AC run through 50 Ω
   * - NOISE_UV
     - 0
     - Input-referred noise added to each sample (µVrms); the model bench
       sets it only for the SNDR run
     - Noise bench estimate (.noise plus sampled kT/C)
   * - TH0_MV to TH5_MV
     - −375 to 375
     - Comparator thresholds at the pins
     - Sub-ADC threshold search in the stage timing
   * - OS0_MV to OS5_MV
     - 0
     - Offsets added to the thresholds (the DR8 runs move them by ±54 mV)
     - none
   * - T_CODE_NS
     - 2
     - Delay from the PH1 fall to a new code
     - none

The model samples at the PH1E fall, the MDAC and the comparators each
following the pins with its own time constant, the MDAC's taken at the
present voltage of each pin. The comparators decide on
their sample at the PH1 fall. In PH2 the residue is::

   vout = (CS·vs − CD·D·VREF + CF·err(D)) / (CF + (CS + CP)/A(vout))

with 1/A growing with vout² from its value at zero output to its value at
±0.6 V, reached by slewing and then a single pole at β·GBW. The output is
held at VCM while OTARST is high and outside PH2.

6.3 Agreement and spectrum
--------------------------

The model bench runs the transistor stage and the model on the same 16
levels of the full-scale staircase from −600 to +600 mV (80 mV apart), each
from power-down, and compares their residue errors referred to the input,
level by level. It then runs the model alone with an ideal 8-bit back end on
a coherent full-scale sine (251 cycles in 1024 samples, 0.59 V) for the
SNDR at 10 bits, and again near Nyquist (511 cycles, 1.248 MHz), where the
tracking of both samplers matters most. It then runs DR8 on the model: the
same tone near Nyquist with every threshold moved by +54 mV and then by
−54 mV, whose residue must stay within VREF. The figures are in section 4
(rows model_agreement, sndr and dr8_model), and the second tone's SNDR is
printed as sndr_nyquist_db.

In the CI run named in section 4 the model agrees with the transistors within
0.097 mV at tt, 0.039 mV at ss_cold and 0.148 mV at ff_hot, against a limit
of 0.3 mV. With the noise of the noise bench added to each sample (94 to
124 µV), its SNDR with an ideal back end is 61.2 to 61.5 dB, and 61.5 to
61.6 dB for the tone near Nyquist. With every threshold moved by 54 mV
either way, the residue on the 1.25 MHz sine peaks at 93.3 % of VREF at
every corner. The largest differences come at codes other than zero, where
the stage reads more than the forced-code MDAC run from which the model
takes its DAC errors, and at the outer codes at ff_hot, where the stage's
error grows with the output swing somewhat faster than the loop's gain at
±0.6 V predicts (design notes, 7.1).

.. figure:: residue_transfer.png

   Residue transfer at tt: transistor stage on 16 levels (drawn blocks extracted)
   and the model on a 241-level ramp, model bench of the CI run named in
   section 4.

.. figure:: model_spectrum.png

   Output spectrum of the model with an ideal back end at tt, model bench of
   the CI run named in section 4.

7. Layout
=========

The multiplying DAC core is drawn as one cell, vs_mdac, by layout/vs_mdac.tcl,
which places the three blocks below as subcells and wires them. The OTA sits
below the array with its inputs on the axis between XP and XN, and the CMFB
beside it. XP and XN run from the
array to the OTA inputs as a mirrored pair with VSS shields on metal3 and
metal4, OUTP and OUTN run on neighbouring tracks and cross both summing
routes under a VSS plate, and no phase or DAC line runs beside a summing
route. The comparator, the ladder and the bias generator are cells of their
own, which the stage's top level will place beside the core. Each block is
drawn by a Magic Tcl script of its own from the kit's device generators
(layout/). The core and each block have their own sign-off configuration
with DRC in the kit's KLayout deck and in Magic's full rules, LVS against
the netlist, and one row on the cell alone (two for the comparator). The
cells and the figures of the signoff run named in section 4 are given
below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 40 26

   * - Cell
     - Size (µm)
     - Arrangement
     - Row on the cell alone, worst corner
   * - vs_mdac
     - 326 × 346
     - The three blocks below with the routes between them; the summing
       routes add 13.6 fF to each side and nothing from a control line
     - Difference of the summing-node steps 0.025 mV at ss_cold (≤ 0.10 mV)
   * - vs_mdac_array
     - 326 × 203
     - Eight 300 fF units in common centroid (P1 N2 N3 P4 over N4 P3 P2
       N1) inside a ring of 16 dummy units, summing nodes on metal5 over VSS
       shields, a VSS roof over every bottom-plate line, switches and
       drivers centred below
     - Summing-node parasitic 99.1 fF at ss_cold (≤ 150 fF); every DAC unit within
       0.030 % of the feedback unit at ff_hot (≤ 0.05 %)
   * - vs_ota
     - 85 × 131
     - Input pair AABBBBAA with end dummies, mirrors built of unit fingers
       and interdigitated, cascodes ABBA
     - DC gain at zero output 79.2 dB at ss_cold (≥ 70 dB)
   * - vs_cmfb
     - 80 × 47
     - CCP CRP CRN CCN in one row, mirrored about the centre line
     - Mismatch of the two CC 0.018 % at ff_hot (≤ 0.5 %)
   * - vs_comparator
     - 27 × 57
     - Input pair and kickback dummies as a common-centroid quad of single
       fingers, latch, reset devices and sampling capacitors mirrored about
       the axis, gate nodes routed alike away from STRB and the outputs, the
       SR latch in kit cells in a row at the bottom
     - Trip point against its taps +0.49 mV at ss_cold (±10 mV); offset
       sigma 8.1 mV over 40 samples at tt (≤ 12 mV)
   * - vs_ladder
     - 190 × 18
     - Sixteen identical units in a row with a dummy at each end, every tap
       through the same contact and track, the cut switches at both ends in
       fingers along the string
     - Tap pair of each comparator 1.47 mV from its place at ff_hot (≤ 3 mV)
   * - vs_bias
     - 65 × 32
     - Every mirror built from its reference unit in common-centroid or
       interdigitated groups with end dummies, n devices below and p devices
       above a channel
     - Copied PB and NB units 8.3 % under 5 and 10 µA at ss_cold (≤ 10 %)

The ports of vs_mdac whose nets are joined in its channel (VCM, OUTP, OUTN,
VDD, VSS, P1 and P2) are labelled on their channel tracks. The other ports,
among them the inputs, the references, P1E, RST, PDS, the DAC controls and
the bias lines, are labelled on the pins of the block that uses them, inside
the cell, and are reached from above at the stage's top level. The VDD track of the channel is
about 200 µm of 1.6 µm metal2, roughly 16 Ω, which the capacitance-only
extraction leaves out, so the top level straps the supplies.

Every port of the comparator, the ladder and the bias generator lies on its
cell's edge, and each script stops with an error when one does not. The
comparator's shared lines (INP, INN, VCM, P1E, P1EB, TRK, TRKB, TAP, TAPB,
STRB, VDD and VSS) cross the cell from edge to edge at fixed heights, so
copies abut into a row, with TAPP and TAPN on the top edge and OUT on the
bottom edge. Three copies side by side were checked clean in both DRC decks
once, outside CI; an abutted row has not been through LVS. The ladder has T3 to T13 on its bottom edge in that order, above
the comparators, VREFN and VREFP on its left and right edges and PDS on its
top edge. The bias generator has NREF, NB, NC, PB and PC on its east edge,
which faces the core, and IBIAS and PD on its west edge. Nothing may be
routed over or beside the comparator's gate nodes, which run in the middle
of the cell between its two sampling capacitors.

The pictures below are drawn by layout/plot_layout.py from the GDS that
`make layout` writes, and `make datasheet` redraws them.

.. figure:: vs_mdac_layout.png

   vs_mdac as drawn, the assembled core.

.. figure:: vs_mdac_array_layout.png

   vs_mdac_array as drawn.

.. figure:: vs_ota_layout.png

   vs_ota as drawn.

.. figure:: vs_cmfb_layout.png

   vs_cmfb as drawn.

.. figure:: vs_comparator_layout.png

   vs_comparator as drawn.

.. figure:: vs_ladder_layout.png

   vs_ladder as drawn.

.. figure:: vs_bias_layout.png

   vs_bias as drawn.
