..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings and the runs that cover them
   ----------------------------------------------------------------------------

=========================
valor-stage design review
=========================

1. Plan review
==============

Figures are from the signoff run named in the README's results, with every
drawn block extracted (the MDAC core, the comparators, the ladder and the
bias generator) and the logic blocks on their gate netlists, unless a row
says otherwise.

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
       0.73 µA at ff_hot
   * - DR2
     - high
     - Four-input StrongARM at ss_cold with the input common mode at 0.85 V:
       the +375 mV threshold moves by up to 94 mV.
     - Each comparator samples the input on two 100 fF capacitors at the P1E
       fall, so a two-input StrongARM sees one common mode.
     - offset bench without mismatch, run once outside CI on the first cut
       at input common modes 0.85 V and 0.95 V: -3.3 and -0.3 mV at ss_cold,
       +1.8 and +1.3 mV at ff_hot (schematic); not rerun on the present
       comparator
   * - DR3
     - high
     - The OTA is open loop during PH1, so any offset drives it to a rail and
       PH2 starts with a 1.8 V step.
     - OTA outputs shorted to VCM while P1 or OTARST is high (RST).
     - stage bench, ph2_start_mv at every corner: 70 to 113 mV, far from a
       rail. The OTA, driven by the charge that the opening input switches
       leave on the summing nodes, pulls its outputs apart against reset
       switches of about 2 kΩ.
   * - DR4
     - high
     - Settling at ff_hot: gm falls by about 0.7 at 85 C and the response
       rings at 60° phase margin.
     - GBW of at least 45 MHz at 85 C, phase margin designed for 65°.
     - loop bench: GBW 68.4 MHz and phase margin 83.6° at ff_hot; stage bench
       at ff_hot
   * - DR5
     - medium
     - 68 dB of OTA gain leaves 0.26 mV at full scale against a 0.25 mV share.
     - Gain of at least 70 dB over ±0.3 V a side at every corner.
     - loop bench, DC gain at ±0.6 V differential output: 77.6 dB at tt,
       77.3 dB at ff_hot, and the crossing rows of FC6
   * - DR6
     - medium
     - Noise at ff_hot with low MIM: 147 µV against 150 µV, over the limit if
       the summing-node parasitic exceeds 160 fF.
     - OTA share held to 75 µV; kT/C taken from the Cs and Cp of the netlist
       at the corner.
     - noise bench at ff_hot: 124 µV with Cs = 1109 fF and Cp = 178 fF
       (estimate from .noise plus kT/C)
   * - DR7
     - medium
     - Outer comparators of a four-input StrongARM have unequal pair gm, so
       the offset sigma is 9.7 to 11.4 mV against 12 mV.
     - Two-input StrongARM after the switched-capacitor input, input pair
       W·L of at least 1 µm².
     - offset bench, 40 mismatch samples of the +375 mV comparator: sigma
       7.5 mV at tt (comparator schematic, ladder extracted), and 8.1 mV
       for the drawn comparator over the same seeds in its own configuration
   * - DR8
     - low
     - The MDAC tracks with τ up to 5 ns while the comparators saw the pins
       directly: 23.6 mV of skew at a full-scale 1.25 MHz input.
     - Comparators sample at the P1E fall like the MDAC; LVT transmission
       gates and an LVT top-plate switch give τ of 0.74 to 0.79 ns at
       ss_cold (tracking deck of the model bench).
     - subadc_dynamic bench on transistors at ss_cold (FC3): 4.1 mV between
       the sampled inputs of the sub-ADC and the MDAC. DR8 on the model
       (project row dr8_model, every corner): a full-scale sine near
       1.25 MHz with every threshold moved by +54 mV and by -54 mV keeps the
       residue within 93.3 % of VREF.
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
     - README: with the sub-ADC and bias extracted one stage run at tt
       takes 8.6 CPU-minutes alone, over its budget of 8 after three more
       recorded attempts, and stands in signoff/pending; the model bench
       compares on 16 levels; CI of commit 8cbe05a took 997 s of wall time
       and 93.1 CPU-minutes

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
       taps without mismatch, -0.1 mV at tt (schematic)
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
signoff run named in the README's results, with every drawn block
extracted and the logic blocks on their gate netlists.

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
     - sub-ADC threshold search of the model bench, project row
       subadc_threshold (worst of six thresholds, found to 1.5 mV by
       bisection, at most 10 mV) at every corner: 4.5 mV within 1.5 mV at
       tt, ss_cold and ff_hot
   * - FC2
     - high
     - The gate-side reset switches measure 1.9 MΩ at ss_cold, so a
       previous sample of +0.3 V leaves 73 mV on the gates at the next
       P1E fall.
     - LVT gate-side transmission gates of 7 kΩ worst at ss_cold, a 1 ns
       reset.
     - subadc_dynamic bench at ss_cold, samples alternating between +0.55
       and -0.55 V: project row alternating_codes (no code error), and the
       gate memory printed (0.0004 mV)
   * - FC3
     - high
     - Standard-Vt track and tap gates of about 300 kΩ at ss_cold lag a
       full-scale 1.25 MHz sine by about 72 mV while the MDAC lags by 2 mV.
     - LVT track and tap gates, τ of 0.25 ns on the plate.
     - subadc_dynamic bench at ss_cold, project row tracking_lag: the
       difference between the sampled input of the middle comparator and of
       the MDAC at the zero crossings of a full-scale 1.25 MHz sine, at most
       20 mV (4.1 mV), each sampler read at its own gate edge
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
     - stage bench at every corner; forced-code MDAC run of the model bench,
       project row residue_error_full_swing (at most 0.6 mV): 0.15, 0.17 and 0.15 mV at tt, ss_cold and ff_hot
   * - FC6
     - high
     - OTA gain at ±0.6 V output of 60.9 dB at ss, 85 °C, 1.71 V.
     - Unit-built sources and sinks with saturation voltages of 0.2 V or
       less, a higher PC and 30 µA cascode branches.
     - loop bench, project rows ota_gain_swing_hot and ota_gain_swing_cold at
       85 °C and -20 °C, 1.71 V, at every corner's process: 72.3 dB worst at 85 °C (ss) and 76.4 dB at -20 °C (ff)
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
       904 to 906 mV in the loop bench, and 4.6, 6.0 and 2.7 mV from VCM at the end of PH2 in the stage bench at tt, ss_cold and ff_hot

4. Crossings
============

Every bench of the stage was run once outside CI at the two crossings that
the specification's ranges allow, with `make -k -j crossings` on the circuits
of commit 29cfd42: `signoff sim` on the ss_cold corner at 85 °C (ss, 1.71 V, high
passives) and on the ff_hot corner at -20 °C and 1.71 V (ff, low passives),
without mismatch. The figures below are with vs_mdac_array, vs_ota and
vs_cmfb extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Figure
     - Target
     - ss, 85 °C, 1.71 V
     - ff, -20 °C, 1.71 V
   * - Code errors over 32 conversions (stage)
     - 0
     - 0
     - 0
   * - Residue error referred to input (mV, stage)
     - ≤ 0.6
     - 0.174
     - 0.277
   * - Output common mode against VCM (mV, stage)
     -
     - 6.9
     - 2.5
   * - Residue error at ±0.6 V output, codes forced (mV, mdac)
     - ≤ 0.6
     - 0.177
     - 0.169
   * - Wake-up (µs) and power-down current (µA, averaged on the 0.5 ns
       record), wake
     - ≤ 4, ≤ 2
     - 3.59, 0.10
     - 3.59, 0.07
   * - Worst sub-ADC threshold against its place (mV, subadc)
     - ≤ 10
     - 4.3
     - 5.1
   * - +375 mV trip point against its taps (mV, offset)
     - ±10
     - +0.7
     - -0.5
   * - Phase margin and CMFB phase margin (°, loop)
     - ≥ 60, ≥ 45
     - 86.7, 86.1
     - 83.5, 83.8
   * - GBW (MHz, loop)
     - ≥ 45
     - 58.3
     - 84.2
   * - OTA gain at ±0.6 V differential output (dB, loop)
     - ≥ 70
     - 72.3
     - 76.4
   * - Noise, estimate (µV, noise)
     - ≤ 150
     - 112
     - 103
   * - Bias settling (µs, bias)
     - ≤ 1.5
     - 0.42
     - 0.42
   * - Pedestal, each side (mV, pedestal)
     - ≤ 1.0
     - 0.034
     - 0.063

The model bench was run once at both crossings on commit 0c3e195, outside
CI, with `make -k -j2 crossing-model-hot crossing-model-cold` (core extracted for the
transistor runs, model rows from the model):

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Figure
     - Target
     - ss, 85 °C, 1.71 V
     - ff, -20 °C, 1.71 V
   * - Model against transistors (mV)
     - ≤ 0.3
     - 0.080
     - 0.152
   * - SNDR at 10 bits, ideal back end (dB)
     - ≥ 58
     - 61.1
     - 61.4
   * - Residue peak with thresholds moved 54 mV (% of VREF)
     - ≤ 100
     - 93.2
     - 93.2
   * - Sub-ADC threshold, worst, within 1.5 mV (mV)
     - ≤ 10
     - 4.5
     - 4.5
   * - Tap pair of each comparator, DC (mV)
     - ≤ 10
     - 1.68
     - 1.39
   * - Residue error at ±0.6 V output, codes forced (mV)
     - ≤ 0.6
     - 0.177
     - 0.169

The first run of the MDAC full-swing bench at the hot crossing read 4.7 mV,
because the bench then started with PD low and left the CMFB without its
preset charge. The bench now starts in power-down like the stage, and the
figure above is from that version, run once more at both crossings. The OTA
gain rows at both crossings also run in CI at every corner's process.

The assembled core, the balanced array and the wide input switches changed
the benches that hold the MDAC, so the pedestal, wake and sampling benches
were run once more at both crossings on the circuits of commit c0af58d,
outside CI, with `make -k -j6` on their crossing targets. The figures below
are with vs_mdac extracted as one cell and the other blocks on the
schematic. The loop gain at ±0.6 V output is held at both crossings in CI
(section 5, RV3).

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Figure
     - Target
     - ss, 85 °C, 1.71 V
     - ff, -20 °C, 1.71 V
   * - Pedestal, each side (mV, pedestal)
     - ≤ 1.0
     - 0.048
     - 0.003
   * - Pedestal, difference of the sides (mV, pedestal)
     - ≤ 0.10
     - 0.022
     - 0.006
   * - Sampling error, 1.09 MHz full-scale sine (mV, sampling)
     - ≤ 0.3
     - 0.062
     - 0.036
   * - Wake-up (µs) and power-down current (µA, averaged on the 0.5 ns
       record), wake
     - ≤ 4, ≤ 2
     - 3.59, 0.10
     - 3.59, 0.07

The comparator, the ladder and the bias generator were drawn after that, and
the shortest bench of each was run once at both crossings on the circuits of
commit 5971a68, outside CI, with `signoff sim` of its own configuration, the
block extracted and the blocks around it on their schematics. Every row holds
there.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 20

   * - Figure
     - Target
     - ss, 85 °C, 1.71 V
     - ff, -20 °C, 1.71 V
   * - +375 mV trip point against its taps, no mismatch (mV, offset)
     - ±10
     - -0.08
     - -0.53
   * - Tap pair of each comparator against its place at the ladder's pins
       (mV, ladder_taps)
     - ≤ 3
     - 1.64
     - 1.30
   * - Copied PB and NB units against 5 and 10 µA (%, bias_mirror)
     - ≤ 10
     - 6.79
     - 6.17

5. Review of the drawn core
===========================

The design with its three core blocks drawn one by one was reviewed against
its netlists, benches, layout scripts and extracted array. Each finding
below is a failing case on that design, with the fix now in it and the run
that covers it. Figures are from the CI run named in the README's results,
with the assembled core vs_mdac extracted in every bench that holds the
whole MDAC, and the comparators, ladder and bias generator extracted where
a bench holds them, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - high
     - vs_mdac joined the three extracted blocks with ideal nets, so the
       summing-node, output, CMC and control routes between them were
       neither drawn nor extracted. One-sided coupling of 0.1 fF from a line
       that switches after the top plates open puts 0.15 mV on one summing
       node, and 1 fF of unmatched OUTP to XP coupling moves one side's
       feedback by 0.33 %.
     - The core is drawn as one cell (layout/vs_mdac.tcl) from the three
       blocks: the OTA under the array's centre, XP and XN as a mirrored
       pair shielded by VSS on metal3 and metal4, OUTP and OUTN routed alike
       and crossing both summing routes under a VSS plate, and no control
       line beside either route. The routes add 13.6 fF to XP and to XN, and
       nothing from a control line.
     - signoff/vs_mdac.toml: DRC in both decks, LVS, extraction and the
       pedestal difference on the core alone; every bench of the stage
       configuration that holds vs_mdac simulates its extraction (README,
       netlist column); planted fault p1e_beside_xp
   * - RV2
     - medium
     - The pedestal row judged the larger one-sided step, not the difference
       between the sides that reaches the residue, so an asymmetry of 0.44 mV
       would pass.
     - Rows on the difference, at most 0.10 mV (the plan's charge-injection
       share), in the stage configuration and on the assembled core alone.
     - pedestal bench, rows pedestal_diff at every corner:
       0.003, 0.024 and 0.013 mV at tt, ss_cold and ff_hot
   * - RV3
     - medium
     - The OTA gain rows at ±0.6 V output assumed a feedback factor of
       0.225, where the extracted core gives 0.19, and the swing loop gain
       took the voltage injection alone. At the 70 dB floor the finite-gain
       error would be 0.25 mV against the 0.21 mV share.
     - The loop bench reads the loop gain at ±0.6 V output with both
       injections and prints it with its feedback factor. Rows hold it at
       57.1 dB (0.6 V over 4 × 0.21 mV) at every corner and at both
       crossings. The 70 dB OTA rows stay as the OTA's own floor, and the
       comments that assumed 0.225 now give 0.19.
     - loop bench, rows loop_gain_swing, loop_gain_swing_hot and
       loop_gain_swing_cold: 58.06 dB worst, at ss, 85 °C and 1.71 V
   * - RV4
     - medium
     - The array's routing gave its units unequal coupling to their own
       summing node, up to 0.34 % between a DAC unit and the feedback unit
       at tt, which the forced-code DAC errors showed (0.15, 0.06 and
       0.12 mV for D = 1, 2, 3) and the row on the whole side averaged away.
     - Identical wiring for every unit under a VSS roof, summing nodes on
       metal5 over a VSS shield through the jog, and outputs off the
       summing-node stubs (design notes, 6.7). The worst unit is within
       0.030 % of the feedback unit, and the forced-code DAC errors are
       at most 0.051 mV at tt.
     - array bench, project row unit_ratio (every DAC unit within 0.05 % of
       the feedback unit, each side) in signoff/vs_mdac_array.toml; planted
       fault roof_gap_missing
   * - RV5
     - medium
     - The bottom-plate gates made the tracking time constant follow the
       input (1.39 to 1.97 ns a side at ss, -20 °C, 1.71 V), about 1 mV peak
       at the input on a full-scale 1.25 MHz sine, where no bench looked.
     - Input switches of 2 × 16 µm LVT nfet and 3 × 16 µm LVT pfet a unit,
       so the top-plate switch sets τ (0.74 to 0.79 ns at ss_cold in the
       tracking deck of the model bench, against 1.08 to 1.57 ns before). The
       devices of the untimed P1 rise are narrow and long, so the wider
       drivers add no power-down leakage (design notes, 1.6). The model takes
       τ(VINP) and τ(VINN) from the tracking deck at five levels, and the
       model bench prints the SNDR of a second tone near Nyquist.
     - sampling bench, project row sampling_error (16 samples of a
       full-scale 1.09 MHz sine, codes forced, against a delayed ideal
       sampler, at most 0.3 mV): 0.044, 0.098 and 0.042 mV at tt,
       ss_cold and ff_hot; planted fault input_pfet_regular_vt; model
       bench, sndr_nyquist_db
   * - RV6
     - medium
     - The wake bench averaged its power-down current on the 0.5 ns
       resampled record, which caught or missed the logic's shorter charge
       spikes: 0.626 against 0.734 µA at ff_hot.
     - Averaged over the simulator's own time points.
     - measurement test pd-current-spikes
