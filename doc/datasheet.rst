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

2. Ports
========

The stage has the ports below. Voltages are for the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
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

3. Operation
============

3.1 Conversion
--------------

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

3.2 Power-down and wake-up
--------------------------

PD sets both synchroniser flops at once, so the stage is gated even when the
phases are stopped. While PD_SYNC is high the input and DAC switches are open,
the top-plate switches are closed, the comparators are held in reset, the
ladder is cut from both references and every current mirrored from IBIAS is
off. The phases may keep running, because the synchroniser needs them to
release. After PD falls, the two synchroniser edges and six gated edges are
counted, and READY rises on the eighth PH1 rising edge. The sample taken in
that PH1 gives the first valid residue.

4. Characteristics
==================

Every figure below is from the signoff run of the continuous-integration
script on a clean clone of commit a4fa853, with vs_mdac_array, vs_ota and
vs_cmfb simulated from their extracted layouts (capacitance only) and the
other blocks from their schematics with junction areas and estimated wire
loads. The real-number model is not built yet. The corners are tt (1.8 V,
27 °C), ss_cold (ss, 1.71 V, -20 °C, high resistors and capacitors) and
ff_hot (ff, 1.89 V, 85 °C, low resistors and capacitors). The crossings at
1.71 V (ss at 85 °C, ff at -20 °C) are in the design review.

4.1 Conversion
--------------

The stage bench releases power-down, waits for READY and converts a 32-level
staircase from -600 to +600 mV through 50 Ω, with the residue loaded by
0.5 pF a side. The residue error is the largest magnitude of
(VRES − (4·VIN − D·VREF))/4 over the conversions after READY, with D read
from the code and VREF at the stage pins. The mdac bench forces the codes and
puts the residue at ±0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Code errors (code more than one level off, or residue beyond ±VREF and its allowance)
     - 0
     - 0
     - 0
     - 0
   * - Residue error referred to input (mV)
     - ≤ 0.6
     - 0.241
     - 0.145
     - 0.370
   * - Residue error at 4 MS/s, stretch (mV)
     - ≤ 0.6
     - 0.254
     - 0.140
     - 0.361
   * - Residue error at ±0.6 V output, codes forced (mV)
     - ≤ 0.6
     - 0.163
     - 0.155
     - 0.191
   * - Active power, VDD and references (mW)
     - ≤ 3 at tt
     - 0.761
     - 0.701
     - 0.835
   * - Differential output when PH2 rises (mV)
     - 
     - 54
     - 72
     - 28
   * - Output common mode against VCM, end of PH2 (mV)
     - 
     - 4.5
     - 6.2
     - 2.6

4.2 Amplifier
-------------

The loop bench opens the differential and common-mode loops in the amplify
phase, the noise bench runs .noise in the same phase and adds sampled kT/C,
and the pedestal bench measures the summing-node step as P1E opens.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, amplify phase (°)
     - ≥ 60
     - 84.4
     - 88.4
     - 83.4
   * - Common-mode loop phase margin (°)
     - ≥ 45
     - 84.4
     - 86.7
     - 84.3
   * - Gain-bandwidth (MHz)
     - 
     - 71.0
     - 70.1
     - 71.3
   * - OTA gain at zero output (dB)
     - 
     - 79.5
     - 79.2
     - 79.3
   * - OTA gain at ±0.6 V differential output (dB)
     - ≥ 70
     - 77.6
     - 76.8
     - 77.3
   * - Output common mode, loop bench (mV)
     - 
     - 905.3
     - 906.4
     - 904.0
   * - Input-referred noise, estimate from .noise plus kT/C (µV)
     - ≤ 150
     - 107
     - 94
     - 124
   * - Sampling capacitance Cs (fF)
     - 
     - 1258
     - 1417
     - 1109
   * - Summing-node parasitic Cp (fF)
     - 
     - 155
     - 157
     - 152
   * - Summing-node step as P1E opens, each side, at the input (mV)
     - ≤ 1.0
     - 0.161
     - 0.090
     - 0.765

4.3 Comparators
---------------

The subadc bench finds each of the six thresholds by bisection to 1 mV in
the stage timing, with the MDAC as the input load. The offset bench finds
the trip point of the +375 mV comparator against its own taps. The
subadc_dynamic bench runs at ss_cold alone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Worst threshold against its place, no mismatch (mV)
     - ≤ 10
     - 4.8
     - 4.2
     - 5.3
   * - Trip point of the +375 mV comparator against its taps, no mismatch (mV)
     - ±10
     - -0.1
     - +1.3
     - -0.5
   * - Code errors on samples alternating between ±0.55 V
     - 0
     - 
     - 0
     - 
   * - Previous sample left on the gates (mV)
     - 
     - 
     - 0.0005
     - 
   * - Sampled input against the MDAC, 1.25 MHz full-scale sine (mV)
     - ≤ 20
     - 
     - 1.56
     -

4.4 Power-down and wake-up
--------------------------

The wake bench holds power-down for eight periods with the phases running,
then releases it 2 ns after a PH1 rise.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Power-down current, VDD and references, phases running (µA)
     - ≤ 2 at ff_hot
     - 0.128
     - 0.130
     - 0.705
   * - Wake-up, release to a residue within 0.6 mV (µs)
     - ≤ 4
     - 3.59
     - 3.59
     - 3.59
   * - Bias settled after release (µs)
     - ≤ 1.5
     - 0.416
     - 0.439
     - 0.395

The offset sigma of the comparators is 6.3 mV over 40 mismatch samples of
the +375 mV comparator at tt (limit 12 mV).

5. Drawn core
=============

The multiplying DAC core is drawn by one Magic Tcl script a block from the
kit's device generators (layout/). Each block has its own sign-off
configuration with DRC in the kit's KLayout deck and in Magic's full rules,
LVS against its netlist, and one row on the block alone. The figures below
are from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 18 16 40 26

   * - Block
     - Size (µm)
     - Arrangement
     - Row on the block alone, worst corner
   * - vs_mdac_array
     - 287 × 189
     - Eight 300 fF units in common centroid (P1 N2 N3 P4 over N4 P3 P2
       N1) inside a ring of 16 dummy units, summing nodes on metal5 routed
       alike, switches and drivers centred below
     - Summing-node parasitic 85.3 fF at ss_cold (≤ 150 fF)
   * - vs_ota
     - 85 × 131
     - Input pair AABBBBAA with end dummies, mirrors built of unit fingers
       and interdigitated, cascodes ABBA
     - DC gain at zero output 79.2 dB at ss_cold (≥ 70 dB)
   * - vs_cmfb
     - 80 × 47
     - CCP CRP CRN CCN in one row, mirrored about the centre line
     - Mismatch of the two CC 0.018 % at ff_hot (≤ 0.5 %)

.. image:: vs_mdac_array_layout.png
.. image:: vs_ota_layout.png
.. image:: vs_cmfb_layout.png

The pictures are made by layout/plot_layout.py from the GDS that `make
layout` writes.
