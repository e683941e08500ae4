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

Every figure below is from a schematic simulation with junction areas and
estimated wire loads, in the signoff run of the continuous-integration script
on a clean clone of commit 6732cba, whose circuits and benches later commits
leave unchanged. No figure comes from an extracted layout
yet, and the real-number model is not built yet. The corners are tt (1.8 V,
27 °C), ss_cold (ss, 1.71 V, -20 °C, high resistors and capacitors) and
ff_hot (ff, 1.89 V, 85 °C, low resistors and capacitors).

4.1 Conversion
--------------

The stage bench releases power-down, waits for READY and converts a 32-level
full-scale staircase through 50 Ω, with the residue loaded by 0.5 pF a side.
The residue error is the largest magnitude of (VRES − (4·VIN − D·VREF))/4 over the
conversions after READY, with D read from the code and VREF at the stage pins.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Code errors (code more than one level off, or residue beyond ±VREF)
     - 0
     - 0
     - 0
     - 0
   * - Residue error referred to input (mV)
     - 0.6
     - 0.159
     - 0.091
     - 0.201
   * - Active power, VDD and references (mW)
     - 3
     - 0.550
     - 0.519
     - 0.581
   * - Differential output when PH2 rises (mV)
     -
     - 82
     - 116
     - 50

At ss_cold four codes of the staircase are one level high in magnitude, at
inputs 19 mV inside the ±75 mV and ±225 mV thresholds. The redundancy takes
them and the residue stays within ±VREF, but the cause is not found yet.

4.2 Amplifier
-------------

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
     - 87.0
     - 92.1
     - 86.0
   * - Common-mode loop phase margin (°)
     - ≥ 45
     - 86.7
     - 89.4
     - 86.2
   * - Gain-bandwidth (MHz)
     -
     - 71.3
     - 71.8
     - 70.0
   * - OTA gain at ±0.6 V differential output (dB)
     -
     - 72.7
     - 72.1
     - 71.2
   * - Input-referred noise, estimate from .noise plus kT/C (µV)
     - ≤ 150
     - 106
     - 94
     - 124
   * - Sampling capacitance Cs and summing-node parasitic Cp (fF)
     -
     - 1201, 97
     - 1359, 98
     - 1052, 95
   * - Summing-node step as P1E opens, each side, at the input (mV)
     - ≤ 1.0
     - 0.123
     - 0.068
     - 0.670

4.3 Comparators
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trip point of the +375 mV comparator against its taps, no mismatch (mV)
     - ±10
     - +2.0
     - -1.8
     - +1.3
   * - Offset sigma, 40 mismatch samples (mV)
     - ≤ 12
     - 7.6
     -
     -

4.4 Power-down and wake-up
--------------------------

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
     - 0.107
     - 0.169
     - 0.714
   * - Wake-up, release to a residue within 0.6 mV (µs)
     - ≤ 4
     - 3.59
     - 3.59
     - 3.59
   * - Bias settled after release (µs)
     - ≤ 1.5
     - 0.243
     - 0.252
     - 0.236
