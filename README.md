# valor-stage

valor-stage is a hard-macro first stage for a 10-bit pipelined ADC on SKY130 at 1.8 V. It samples a 1.2 Vpp differential input at 2.5 MS/s, resolves a seven-level code with six comparators, and drives the residue, amplified by 4, into the next stage. It has an asynchronous power-down pin and a wake-up sequencer that raises READY eight PH1 edges after release. It serves the shared converter of a 16-electrode impedance-tomography patch.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, the wake-up sequencer is SystemVerilog synthesised to sky130_fd_sc_hd, and the benches are plain ngspice decks. Every analog block is drawn by a Magic Tcl script from the kit's device generators. The core of the multiplying DAC, vs_mdac, is drawn as one cell from vs_mdac_array, vs_ota and vs_cmfb and the routes between them, and the comparator (one cell, used six times), the ladder and the bias generator are cells of their own with every port on the cell's edge. Every bench simulates the drawn blocks that it holds from their extractions, and the logic blocks (vs_clocks, vs_decode, vs_seq) from their gate netlists.

```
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
```

## Results

The table gives the figures of the specification's rows and the project's own rows. Every figure comes from the `signoff run` of `.ci/run` on a clean clone of commit 8cbe05a, which ended in SIGNOFF PASS for the stage (signoff/valor_stage.toml), for the assembled core (signoff/vs_mdac.toml) and for each drawn block, and the last column says which netlist each figure comes from. "Drawn blocks extracted" means that every drawn block of the bench was simulated from its extracted layout (capacitance only): vs_mdac, the MDAC core drawn as one cell with its array, OTA, CMFB and the routes between them, and the comparators, the ladder and the bias generator where the bench holds them. The logic blocks were simulated from their gate netlists. "Core blocks extracted" means that vs_mdac_array, vs_ota, vs_cmfb and vs_bias were simulated from their own extracted layouts, without the routes between them, because the loop bench must open the loop between the array and the OTA and the linearity bench holds the array alone. "Comparator schematic" means that the comparator was simulated from its schematic, as the specification states the offset row, with the ladder extracted. "Model" means that the figure comes from the real-number model. signoff labels these rows "met on the schematic", because the stage configuration is of kind models and holds blocks that are not drawn; its run folders show the drawn cells taken from Magic's extraction. Later commits change only documents, which no simulation reads. The worst corner is taken over tt, ss_cold and ff_hot.

| Row | Limit | tt | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|---|
| Code errors over 32 conversions, staircase from -600 to +600 mV | 0 | 0 | 0 (all) | stage | drawn blocks extracted |
| Residue error referred to input | ≤ 0.6 mV | 0.231 mV | 0.283 mV (ff_hot) | stage | drawn blocks extracted |
| Active power | ≤ 3 mW | 0.774 mW | (tt only) | stage | drawn blocks extracted |
| Wake-up time | ≤ 4 µs | 3.59 µs | 3.59 µs (all) | wake | drawn blocks extracted |
| Power-down current | ≤ 2 µA at ff_hot | 0.090 µA | 0.734 µA (ff_hot) | wake | drawn blocks extracted |
| Input-referred noise, estimate from .noise plus kT/C | ≤ 150 µV | 107 µV | 124 µV (ff_hot) | noise | drawn blocks extracted |
| Comparator offset sigma, 40 mismatch samples | ≤ 12 mV | 7.5 mV | (tt only) | offset | comparator schematic |
| OTA phase margin, amplify phase | ≥ 60° | 84.4° | 83.6° (ff_hot) | loop | core blocks extracted |
| CMFB phase margin | ≥ 45° | 85.1° | 84.9° (ff_hot) | loop | core blocks extracted |
| Bias settling after power-down release | ≤ 1.5 µs | 0.419 µs | 0.441 µs (ss_cold) | bias | drawn blocks extracted |
| Model against transistors, residue error referred to input, 16 levels | ≤ 0.3 mV | 0.097 mV | 0.148 mV (ff_hot) | model | model and drawn blocks extracted |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | (one run) | sequencer | stage model with the RTL and with the gate netlist; reset test on both |
| Sequencer route violations | 0 | 0 | (one run) | sequencer_flow | routed gate netlist |
| Sequencer setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 316.0, 1.31, 318.5, 0.30 ns | (one run) | sequencer_flow | routed gate netlist |
| SNDR at 10 bits with an ideal back end (stretch) | ≥ 58 dB | 61.4 dB | 61.2 dB (ff_hot) | model | model |
| Residue error at 4 MS/s (stretch) | ≤ 0.6 mV | 0.223 mV | 0.284 mV (ff_hot) | stage | drawn blocks extracted |
| Summing-node step as P1E opens, each side (project row) | ≤ 1.0 mV | 0.070 mV | 0.483 mV (ff_hot) | pedestal | drawn blocks extracted |
| Difference of the two summing-node steps (project row) | ≤ 0.10 mV | 0.003 mV | 0.024 mV (ss_cold) | pedestal | drawn blocks extracted |
| Sampled value of a full-scale 1.09 MHz sine against a delayed ideal sampler (project row) | ≤ 0.3 mV | 0.044 mV | 0.098 mV (ss_cold) | sampling | drawn blocks extracted |
| Comparator trip point against its taps, no mismatch (project row) | ±10 mV | -0.1 mV | +1.2 mV (ss_cold) | offset | comparator schematic |
| Worst sub-ADC threshold against its place, no mismatch, within 1.5 mV (project row) | ≤ 10 mV | 4.5 mV | 4.5 mV (all) | model (sub-ADC search) | drawn blocks extracted |
| Tap pair of each comparator against its place, DC (project row) | ≤ 10 mV | 1.42 mV | 1.54 mV (ff_hot) | model (tracking and taps) | drawn blocks extracted |
| Residue error at ±0.6 V output, codes forced (project row) | ≤ 0.6 mV | 0.146 mV | 0.167 mV (ss_cold) | model (forced-code MDAC) | drawn blocks extracted |
| Model residue peak, 1.25 MHz full-scale sine, thresholds moved ±54 mV (project row, DR8) | ≤ 100 % of VREF | 93.3 % | 93.3 % (all) | model | model |
| Code errors on samples alternating between ±0.55 V (project row) | 0 | | 0 (ss_cold only) | subadc_dynamic | drawn blocks extracted |
| Sub-ADC against MDAC sampled input, 1.25 MHz full-scale sine (project row) | ≤ 20 mV | | 4.1 mV (ss_cold only) | subadc_dynamic | drawn blocks extracted |
| OTA gain at ±0.6 V output, 85 °C and 1.71 V (project row) | ≥ 70 dB | 72.7 dB | 72.3 dB (ss) | loop | core blocks extracted |
| OTA gain at ±0.6 V output, -20 °C and 1.71 V (project row) | ≥ 70 dB | 76.6 dB | 76.4 dB (ff) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, both injections (project row) | ≥ 57.1 dB | 63.2 dB | 62.5 dB (ff_hot) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, 85 °C and 1.71 V (project row) | ≥ 57.1 dB | 58.2 dB | 58.1 dB (ss) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, -20 °C and 1.71 V (project row) | ≥ 57.1 dB | 62.2 dB | 61.8 dB (ff) | loop | core blocks extracted |
| Worst DNL at 10 bits over MIM mismatch, each of 40 samples (stretch) | ≤ 0.5 LSB | mean 0.067 LSB | 0.129 LSB (sample 1) | linearity | core blocks extracted |
| Sigma of that worst DNL over the samples (stretch) | ≤ 0.25 LSB | 0.030 LSB | (tt only) | linearity | core blocks extracted |
| Worst INL at 10 bits over MIM mismatch, each of 40 samples (stretch) | ≤ 1 LSB | mean 0.064 LSB | 0.143 LSB (sample 8) | linearity | core blocks extracted |
| Sigma of that worst INL over the samples (stretch) | ≤ 0.5 LSB | 0.030 LSB | (tt only) | linearity | core blocks extracted |
| Missing codes at 10 bits over MIM mismatch, each of 40 samples (stretch) | 0 | 0 | 0 (every sample) | linearity | core blocks extracted |

The model bench simulates its block runs through the same netlists as the stage bench. Its agreement row compares the model with the whole stage on transistors, drawn blocks extracted, on the same 16 levels, and its SNDR and DR8 rows come from the model alone, with the parameters of the same corner. The model also prints the SNDR of a second tone near Nyquist (1.248 MHz), 61.5 dB at tt and 61.5 to 61.6 dB over the corners, with its tracking time constants taken as functions of each pin's voltage.

The sampling row holds the DAC's own error at each code as well. The same 16 samples taken from a slow tone read 0.026 to 0.029 mV, and the part of the error that grows with the input's slope is 0.029 to 0.106 mV, the largest at ss_cold.

The linearity rows run the array bench over 40 mismatch samples at tt, with the kit's mismatch as the models that signoff loads give it, and turn each sample's ratio of every DAC unit and of each side's whole sampling capacitance to the feedback unit into the DNL and INL of a 10-bit converter with an ideal back end, from a ramp of 256 points a code (meas/linearity.tcl). Each DAC unit's weight varied with a sigma of 0.040 to 0.043 %. Those models give a MIM unit 0.47 % µm of area mismatch, while the kit's ngspice library gives 2.8 % µm for the same device, six times more, for which the DNL at a code transition would have a sigma of about 0.30 LSB by calculation. The design notes, section 8, work out what a quarter LSB would take. No row judges these figures yet, because neither a calibration mode nor a larger unit is in the design.

All seven planted faults of the stage, the assembled core and the drawn blocks were caught in the same run. The array's dummies driven by the switch gate itself raised the pedestal to 13.1 to 23.2 mV. The +75 mV comparator wired to the tap pair of the +225 mV comparator put its taps 147.4 to 147.8 mV from their place, which the model bench reads before its threshold search (ladder tap row), so no model was made. A sequencer that counts seven edges failed 6806 checks of the sequencer bench, on the RTL, the gate netlist and transistors. P1E brought down beside the XP route of the assembled core, in place of its shield, put 0.68 to 1.46 mV between the summing-node steps of the two sides (row on the assembled core alone). Regular-threshold pfets in the input switches, in the netlist and the layout alike, gave a sampling error of 7.55 mV at ss_cold. The VSS roof left off the last column gap of the array put unit N1 0.105 to 0.134 % away from the feedback unit (row on the array alone). One ladder unit drawn 3.3 µm long in place of 3.1 µm was caught by LVS of the ladder, which found the three units from T13 to the top switch, merged in series, 0.2 µm longer than the schematic's.

The crossings (ss at 85 °C and 1.71 V, ff at -20 °C and 1.71 V) were run once outside CI with `make -k -j crossings`. Their figures are in the design review, section 4, and every row holds there. That run predates the model bench and the assembled core. The model bench was run at both crossings on commit 0c3e195: agreement 0.080 and 0.152 mV, SNDR 61.1 and 61.4 dB, and every row of its own holds. The pedestal, wake and sampling benches were run at both crossings once more on the circuits of commit c0af58d, and the loop gain rows hold both crossings in CI. The stage-level benches have not been run at the crossings with the sub-ADC and bias extracted. The shortest bench of each newly drawn block was run at both crossings on commit 5971a68 with the block extracted, and every row of its own holds there (design review, section 4).

## Set-up and use

Two commands do all the set-up:

    make stage CORNER=tt      # builds the sequencer netlist and the layouts, runs the stage bench at one corner
    make test                 # measurement tests, build from source, signoff run on every configuration

`make wake` runs the wake-up bench, `make corners` the stage bench at every corner, and `make -k -j crossings` every bench at both crossings. `make layout` draws the six blocks and then the assembled core into build/layout, and `make extract` writes their extracted netlists into build/extracted.

`make model` runs the model bench at one corner (`CORNER=tt` by default) and prints its figures. The bench simulates the array, the amplify-phase loop, the input tracking at five input levels, the noise, the sub-ADC threshold search and a forced-code MDAC run through the netlists that signoff gives it (the drawn blocks extracted, with the assembled core, or a core block alone where the run opens the loop or holds the array alone), turns their figures into the parameters of the real-number model (model/model_params.tcl), runs the transistor stage and the model on the same 16 staircase levels and prints their agreement, then runs the model alone with an ideal back end for the SNDR of two tones and for DR8. Its files stay in build/model/sim-CORNER. The model itself, model/vs_stage_model.sv, has the stage's pins and is described in the datasheet, section 6.

`make datasheet` rewrites the tables and plots of the datasheet in doc/ from the last signoff run in build/signoff/valor_stage, which `make test` writes, and redraws the layout pictures from build/layout with `$PYTHON_EXE layout/plot_layout.py`. It fails and names the input when a record, a column or a layout is missing.

The assembled core and each drawn block have a configuration of kind analog of their own (signoff/vs_mdac.toml and one a block), with DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction and rows on that cell alone. The configuration of the assembled core takes the three blocks' schematics for LVS and leaves their own layouts to their own configurations. The scripts of the comparator, the ladder and the bias generator stop with an error when a port label does not lie on the cell's edge. The scripts of the three core blocks and of the assembled core make no such check yet, and the assembled core's ports are labelled inside it (datasheet, section 7). Each configuration passed in the same CI run:

| Cell | Size | Row on the cell alone | Worst (corner) | DRC, LVS |
|---|---|---|---|---|
| vs_mdac | 326 × 346 µm | Difference of the two summing-node steps ≤ 0.10 mV | 0.025 mV (ss_cold) | clean, match |
| vs_mdac_array | 326 × 203 µm | Summing-node parasitic ≤ 150 fF | 99.1 fF (ss_cold) | clean, match |
| vs_mdac_array | | Every DAC unit against the feedback unit, each side, ≤ 0.05 % | 0.030 % (ff_hot) | |
| vs_ota | 85 × 131 µm | DC gain at zero output ≥ 70 dB | 79.2 dB (ss_cold) | clean, match |
| vs_cmfb | 80 × 47 µm | Mismatch of the two CC ≤ 0.5 % | 0.018 % (ff_hot) | clean, match |
| vs_comparator | 27 × 57 µm | Trip point against its taps, no mismatch, within ±10 mV | +0.49 mV (ss_cold) | clean, match |
| vs_comparator | | Offset sigma over the 40 seeds of the specification's row ≤ 12 mV | 8.1 mV (tt) | |
| vs_ladder | 190 × 18 µm | Tap pair of each comparator against its place at the ladder's pins, DC, ≤ 3 mV | 1.47 mV (ff_hot) | clean, match |
| vs_bias | 65 × 32 µm | Copied PB and NB units against 5 and 10 µA at the OTA's drain voltages ≤ 10 % | 8.3 % (ss_cold) | clean, match |

In the assembled core the summing routes add 13.6 fF to XP and to XN and no coupling from a phase or DAC line to either, by the capacitance of the assembled extraction against the three blocks' own. Inside the array, P1E couples 0.057 fF to XP and nothing to XN. The comparator's input pair and kickback dummies are a common-centroid quad of single fingers, its latch and reset devices and its two sampling capacitors are mirror images about the cell's axis, and its gate nodes gp and gn read 12.2 and 12.3 fF of wiring with 0.28 fF each to STRB. Its shared lines run from edge to edge at fixed heights so that copies abut into a row; three copies side by side were checked clean in both DRC decks once, outside CI, and no LVS of an abutted row has been run. The ladder's sixteen units are identical, with a dummy at each end, and every tap leaves through the same contact and track. The bias generator builds every mirror from its reference unit, in common-centroid or interdigitated groups with end dummies. The drawn comparator's offset sigma is higher than the schematic's over the same seeds (design notes, 3.9), and the bias copies read low at the OTA's low drain voltages, by channel-length modulation that the schematic shows too. The planted layout fault of the CMFB, one CC drawn 21.2 µm long, was caught by LVS.

The project needs these tools on the PATH, as the machine image provides them: `signoff` (the project's sign-off, whose last line SIGNOFF PASS is the only sign-off), ngspice 45, Magic, netgen, KLayout, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Icarus Verilog, tclsh 8.6 with tcllib, and ImageMagick's `convert` with the DejaVu fonts for the datasheet's plots. The SKY130A kit must be in `$PDK_ROOT`, and `$PYTHON_EXE` must have the klayout module for the layout pictures. `.ci/run` installs make, tcl, tcllib, rsync, ImageMagick and the DejaVu fonts from the distribution, checks for the rest, prints `signoff/pending`, calls `make test` and then `make datasheet`.

## Run time

The stage and wake benches run at reltol 1e-3 with trtol 1 and steps of up to 10 ns. In a one-time comparison at tt, on the schematic before the core was drawn, this gave the same 33 codes as reltol 1e-4 with 0.5 ns steps, and residue errors within 0.018 mV of it. The wake bench, compared once at tt with the core extracted, gave the same wake-up time.

In the `.ci/run` on a clean clone of commit 8cbe05a (8 cores, empty HOME) the whole run took 997 s of wall time and 93.1 CPU-minutes (user and system of every child, as `.ci/run` prints them), against an aim of 30 minutes and a budget of 150 CPU-minutes, so a machine with 2 cores needs at least 47 of its 120 minutes. From the times of the run folders of the run of 8cbe05a (8 runs side by side), the six stage runs took about 34 minutes, the three model bench runs about 20, the three wake runs 7, the 43 offset runs 5, the three sampling runs 4.5 and the 40 linearity runs 3, and the planted faults of the stage 160 s of wall time.

One stage run at tt, run alone with `signoff sim` at 2.5 MS/s on the circuits of commit 5971a68, took 8.6 CPU-minutes against a budget of 8, where the same run with the comparators, ladder and bias on their schematics took 6.5 CPU-minutes. The extracted comparators take most of the difference, and three recorded attempts (Stage run CPU time, attempts 4 to 6, in doc/attempts) did not bring it under the budget, so it stands in signoff/pending with 8.6 CPU-minutes as its best figure.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: leaf blocks and the wrappers vs_mdac, vs_subadc, vs_stage |
| layout/ | Magic Tcl scripts of the six drawn blocks and of the assembled core, and the script of the layout pictures |
| rtl/ | vs_seq.sv, the wake-up sequencer |
| bench/ | ngspice decks of the benches and of the model bench's block runs, the offset bench's command on the comparator's schematic, the model testbench and the sequencer's Icarus testbenches |
| model/ | vs_stage_model.sv, the real-number model of the stage, its parameter script and the model bench |
| meas/ | Tcl measurement scripts run after the stage, wake, sampling and linearity benches, the model's agreement, back end and SNDR, the spectrum of the datasheet, and the deck runner of the command benches |
| flow/ | Sequencer synthesis, CDL netlist and the stock OpenROAD flow |
| signoff/ | The stage configuration, one configuration for the assembled core and one a drawn block, the locked limits and the pending list |
| tests/ | tcltest files, with their cases, the planted faults and the list of misses |
| doc/ | Datasheet with its generated tables and plots and the Tcl scripts that make them, design review table, design notes, layout pictures, and the records of the attempts at the stage run's CPU budget (doc/attempts) |
