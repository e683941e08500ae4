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
about 3 ns later the strobe resolves the code, which is held until the next
decision. The OTA outputs are held at VCM whenever PH2 is low, so every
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

Every figure below is from a schematic simulation at the typical corner (tt,
1.8 V, 27 °C) with junction areas and estimated wire loads, run by
`signoff sim signoff/valor_stage.toml BENCH --corner tt`. No figure comes from
an extracted layout yet, and the real-number model is not built yet.

.. include:: results.rst
