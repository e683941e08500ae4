..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings and the runs that cover them
   ----------------------------------------------------------------------------

=========================
valor-stage design review
=========================

1. Plan review
==============

Figures are from schematic simulations in the signoff run of the
continuous-integration script, unless a row says otherwise.

The stage architecture ("valor-stage architecture", all sections) was
reviewed against the stage requirements before any circuit work. Each finding
below names a failing case that was worked through the architecture, the fix
taken into the design, and the test or run that covers it. "Not yet run"
means that no run covers the finding so far.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Power-down at ff_hot with the phases running: switch drivers,
       comparators, decode and counter keep toggling, about 175 µA against
       2 µA.
     - PD is synchronised, PD_SYNC gates every phase in vs_clocks and the
       counter is clock-gated, so only the two synchroniser flops toggle.
     - wake bench, pd_current_ua with all three phases running at 2.5 MHz:
       0.71 µA at ff_hot (schematic)
   * - DR2
     - high
     - Four-input StrongARM at ss_cold with the input common mode at 0.85 V:
       the +375 mV threshold moves by up to 94 mV.
     - Each comparator samples the input on two 100 fF capacitors at the P1E
       fall, so a two-input StrongARM sees one common mode.
     - offset bench without mismatch, run once outside CI at input common
       modes 0.85 V and 0.95 V: -3.3 and -0.3 mV at ss_cold, +1.8 and +1.3 mV
       at ff_hot (schematic)
   * - DR3
     - high
     - The OTA is open loop during PH1, so any offset drives it to a rail and
       PH2 starts with a 1.8 V step.
     - OTA outputs shorted to VCM while P1 or OTARST is high (RST).
     - stage bench, ph2_start_mv at every corner: 50 to 116 mV (schematic),
       far from a rail. The OTA, driven by the charge that the
       opening input switches leave on the summing nodes, pulls its outputs
       apart against reset switches of about 2 kΩ.
   * - DR4
     - high
     - Settling at ff_hot: gm falls by about 0.7 at 85 C and the response
       rings at 60° phase margin.
     - GBW of at least 45 MHz at 85 C, phase margin designed for 65°.
     - loop bench: GBW 70.0 MHz and phase margin 86° at ff_hot (schematic);
       stage bench at ff_hot
   * - DR5
     - medium
     - 68 dB of OTA gain leaves 0.26 mV at full scale against a 0.25 mV share.
     - Gain of at least 70 dB over ±0.3 V a side at every corner.
     - loop bench, DC gain at ±0.6 V differential output: 72.7 dB at tt,
       71.2 dB at ff_hot (schematic)
   * - DR6
     - medium
     - Noise at ff_hot with low MIM: 147 µV against 150 µV, over the limit if
       the summing-node parasitic exceeds 160 fF.
     - OTA share held to 75 µV; kT/C taken from the Cs and Cp of the netlist
       at the corner.
     - noise bench at ff_hot: 124 µV with Cs = 1052 fF and Cp = 95 fF
       (schematic, estimate from .noise plus kT/C)
   * - DR7
     - medium
     - Outer comparators of a four-input StrongARM have unequal pair gm, so
       the offset sigma is 9.7 to 11.4 mV against 12 mV.
     - Two-input StrongARM after the switched-capacitor input, input pair
       W·L of at least 1 µm².
     - offset bench, 40 mismatch samples of the +375 mV comparator: sigma
       7.6 mV at tt (schematic)
   * - DR8
     - low
     - The MDAC tracks with τ up to 5 ns while the comparators saw the pins
       directly: 23.6 mV of skew at a full-scale 1.25 MHz input.
     - Comparators sample at the P1E fall like the MDAC; LVT transmission
       gates and an LVT top-plate switch give τ of about 1.5 ns at ss_cold.
     - not yet run (the model run of a 1.25 MHz sine needs the model)
   * - DR9
     - low
     - Power-up with PD low leaves the sequencer flops in arbitrary states,
       and READY can rise before the bias settles.
     - PD must be high while VDD ramps (datasheet), and PD sets the
       synchroniser asynchronously.
     - bias bench supply ramp with PD high (start-up in 0.25 µs at every
       corner); sequencer bench, READY low until the eighth PH1 edge
   * - DR10
     - medium
     - CI time: 15 whole-stage transients fit 30 minutes on 8 cores only
       while one run stays under about 12 CPU-minutes.
     - Stage run held under 8 CPU-minutes with 32 levels; circuit faults
       aimed at short benches.
     - README: 35 CPU-minutes for one stage run at tt (reltol 1e-4) and
       48 minutes of CI wall time, both over budget and listed as open

2. Second review
================

A second reading of the architecture found three more cases. Each was checked
on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - PD acts only after two PH1 edges. PD falling before two edges after
       power-up leaves READY in a random state, PD raised with the phases
       stopped never gates the stage, and a 200 ns PD pulse collapses the
       bias without restarting the count.
     - PD sets both synchroniser flops asynchronously and PD_SYNC clears the
       counter and READY asynchronously.
     - sequencer bench, one case each
   * - R2-2
     - high
     - The gate parasitic Cp of a comparator charges to the tap voltage while
       the gate-side plates hold the taps, so the trip point becomes
       VTAP·(1 + Cp/Cs) and the ±375 mV thresholds move outward by about
       37 mV.
     - The gate-side plates are held at VCM while P1E is high and the
       input-side plates move from the input to the taps, so the trip point
       is VTAP for any Cp.
     - offset bench, project row comparator_threshold: trip point against the
       taps without mismatch, +2.0 mV at tt (schematic)
   * - R2-3
     - medium
     - A power-down current taken from VDD alone misses a ladder or OTA path
       fed from VREFP, VREFN or VCM.
     - pd_current_ua is the sum of the current magnitudes at VDD, VREFP,
       VREFN and VCM, leaving out only IBIAS.
     - wake bench; measurement test pd-current-reference

3. Review of the first cut
==========================

The first cut on transistors was reviewed against its own netlists and
stage records. Each finding below is a failing case on that cut, with the
fix now in the design and the run that covers it. Figures are from the
signoff run named in the README's results, with vs_mdac_array, vs_ota and
vs_cmfb extracted and the rest on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC1
     - high
     - Sub-ADC at ss_cold with the input 19 mV under the +75 mV threshold:
       the comparator decides high, because its plates are far from their
       taps when STRB rises 3.7 ns after the P1E fall, and the strobe's kick
       then flips the gates.
     - LVT track and tap gates (2 kΩ worst at ss_cold), a 4 kΩ ladder whose
       slowest mode decays before the strobe, STRB on the P1 fall 5 ns after
       P1E at every corner, and a sharp strobe edge from a buf_8.
     - subadc bench, project row subadc_threshold (worst of six thresholds,
       found to 1 mV by bisection, at most 10 mV) at every corner: FIG_SUBADC
   * - FC2
     - high
     - The gate-side reset switches measure 1.9 MΩ at ss_cold, so a
       previous sample of +0.3 V leaves 73 mV on the gates at the next
       P1E fall.
     - LVT gate-side transmission gates of 7 kΩ worst at ss_cold, a 1 ns
       reset.
     - subadc_dynamic bench at ss_cold, samples alternating between +0.55
       and -0.55 V: project row alternating_codes (no code error), and the
       gate memory printed (FIG_MEMORY)
   * - FC3
     - high
     - Standard-Vt track and tap gates of about 300 kΩ at ss_cold lag a
       full-scale 1.25 MHz sine by about 72 mV while the MDAC lags by 2 mV.
     - LVT track and tap gates, τ of 0.25 ns on the plate.
     - subadc_dynamic bench at ss_cold, project row tracking_lag: the
       difference between the sampled input of the middle comparator and of
       the MDAC at the zero crossings of a full-scale 1.25 MHz sine, at most
       20 mV (FIG_LAG)
   * - FC4
     - medium
     - The ladder's top cut switch drops 10.4 mV at ss_cold, so the ±375 mV
       thresholds sit 10.3 mV inside their places.
     - LVT cut switches of about 10 Ω each (w=800 pfet, w=200 nfet), under
       0.5 % of the 4 kΩ string.
     - subadc_threshold row, which judges absolute thresholds against VREF at
       the pins
   * - FC5
     - high
     - The staircase stops 18.75 mV short of full scale, so a gain that falls
       only at ±0.6 V output is never seen.
     - The staircase runs from -600 to +600 mV. A code error now allows an
       input beyond the sagged VREF to carry the residue beyond VREF by four
       times its excess. A forced-code MDAC bench puts the residue at ±0.6 V.
     - stage bench at every corner; mdac bench, project row
       residue_error_full_swing (at most 0.6 mV): FIG_FULLSWING
   * - FC6
     - high
     - OTA gain at ±0.6 V output of 60.9 dB at ss, 85 °C, 1.71 V.
     - Unit-built sources and sinks with saturation voltages of 0.2 V or
       less, a higher PC and 30 µA cascode branches.
     - loop bench, project rows ota_gain_swing_hot and ota_gain_swing_cold at
       85 °C and -20 °C, 1.71 V, at every corner's process: FIG_SWING
   * - FC7
     - high
     - One stage run took 35 CPU-minutes and CI 48 minutes on 8 cores, so a
       2-core machine could not land in 120 minutes.
     - The comparators settle before the strobe (FC1), so the stage and wake
       benches run at reltol 1e-3 with trtol 1 and steps up to 10 ns, checked
       once against reltol 1e-4; one set of comparator controls for all six
       comparators; single-strength kit gates where the load allows.
     - README: CPU time of one stage run at tt, and the CPU and wall time
       of the whole CI run
   * - FC8
     - low
     - The output common mode sits about 40 mV under VCM in the loop bench.
     - Mirrors built from copies of their reference unit, which the width
       dependence of the models had put 15 % off.
     - loop bench vocm_v and stage bench output_cm_mv at every corner:
       FIG_CM

4. Crossings
============

The short benches were run once outside CI at the two crossings that the
specification's ranges allow, with `signoff sim` on the ss_cold corner at
85 °C (ss, 1.71 V, high passives) and on the ff_hot corner at -20 °C and
1.71 V (ff, low passives). The figures below are from the schematic. The
stage and wake benches, which take over 15 CPU-minutes each, were not run at
the crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Figure
     - Target
     - ss, 85 °C, 1.71 V
     - ff, -20 °C, 1.71 V
   * - Phase margin (°)
     - ≥ 60
     - 89.5
     - 86.5
   * - CMFB phase margin (°)
     - ≥ 45
     - 88.7
     - 85.8
   * - GBW (MHz)
     - ≥ 45
     - 58.4
     - 84.0
   * - OTA gain at ±0.6 V differential output (dB)
     - ≥ 70
     - 60.9 (missed)
     - 71.4
   * - Noise, estimate (µV)
     - ≤ 150
     - 111
     - 104
   * - Bias settling (µs)
     - ≤ 1.5
     - 0.25
     - 0.25
   * - Pedestal, each side (mV)
     - ≤ 1.0
     - 0.028
     - 0.039
   * - +375 mV trip point against taps (mV)
     - ±10
     - -3.6
     - +0.6

At ss, 85 °C and 1.71 V the OTA gain at full-scale output falls to 60.9 dB,
against 74.1 dB at zero output, so a device of the output branch leaves
saturation at full swing. Which one was not checked yet. The loop gain there is 48.5 dB, which would leave about 0.57 mV
of residue error at the input against the 0.6 mV limit. The stage bench was
not run at this crossing, so that figure is an estimate. The case stands in
the pending list.
