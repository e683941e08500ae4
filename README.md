# valor-stage

valor-stage is a hard-macro first stage for a 10-bit pipelined ADC on SKY130 at 1.8 V. It samples a 1.2 Vpp differential input at 2.5 MS/s, resolves a seven-level code with six comparators, and drives the residue, amplified by 4, into the next stage. It has an asynchronous power-down pin and a wake-up sequencer that raises READY eight PH1 edges after release. It serves the shared converter of a 16-electrode impedance-tomography patch.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, the wake-up sequencer is SystemVerilog synthesised to sky130_fd_sc_hd, and the benches are plain ngspice decks. The core of the multiplying DAC, vs_mdac, is drawn as one cell by Magic Tcl scripts: vs_mdac_array, vs_ota and vs_cmfb from the kit's device generators, and the routes between them in the assembled cell. Every bench that holds the whole MDAC simulates the extraction of that assembled cell.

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
          | +-|>| vs_subadc             |   +----------------------------+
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

The table gives the figures of the specification's rows and the project's own rows. Every figure comes from the `signoff run` of `.ci/run` on a clean clone of commit 6bce01a, which ended in SIGNOFF PASS for the stage (signoff/valor_stage.toml), for the assembled core (signoff/vs_mdac.toml) and for each drawn block, and the last column says which netlist each figure comes from. "Assembled core extracted" means that vs_mdac, the MDAC core drawn as one cell with its array, OTA, CMFB and the routes between them, was simulated from its extracted layout (capacitance only), and the other blocks of the bench from their schematics with junction areas and estimated wire loads. "Core blocks extracted" means that vs_mdac_array, vs_ota and vs_cmfb were simulated from their own extracted layouts, without the routes between them, because the loop bench must open the loop between the array and the OTA. "Schematic" means that the bench holds no drawn block, and "model" that the figure comes from the real-number model. signoff labels these rows "met on the schematic", because the stage configuration is of kind models and holds blocks that are not drawn; its run folders show the drawn cells taken from Magic's extraction. Later commits change only documents and the comments of the array netlist, which no simulation reads. The worst corner is taken over tt, ss_cold and ff_hot.

| Row | Limit | tt | Worst (corner) | Bench | Netlist |
|---|---|---|---|---|---|
| Code errors over 32 conversions, staircase from -600 to +600 mV | 0 | 0 | 0 (all) | stage | assembled core extracted |
| Residue error referred to input | ≤ 0.6 mV | 0.222 mV | 0.273 mV (ff_hot) | stage | assembled core extracted |
| Active power | ≤ 3 mW | 0.767 mW | (tt only) | stage | assembled core extracted |
| Wake-up time | ≤ 4 µs | 3.59 µs | 3.59 µs (all) | wake | assembled core extracted |
| Power-down current | ≤ 2 µA at ff_hot | 0.128 µA | 0.626 µA (ff_hot) | wake | assembled core extracted |
| Input-referred noise, estimate from .noise plus kT/C | ≤ 150 µV | 107 µV | 124 µV (ff_hot) | noise | assembled core extracted |
| Comparator offset sigma, 40 mismatch samples | ≤ 12 mV | 6.3 mV | (tt only) | offset | schematic |
| OTA phase margin, amplify phase | ≥ 60° | 84.4° | 83.6° (ff_hot) | loop | core blocks extracted |
| CMFB phase margin | ≥ 45° | 85.2° | 85.0° (ff_hot) | loop | core blocks extracted |
| Bias settling after power-down release | ≤ 1.5 µs | 0.415 µs | 0.437 µs (ss_cold) | bias | assembled core extracted |
| Model against transistors, residue error referred to input, 16 levels | ≤ 0.3 mV | 0.084 mV | 0.143 mV (ff_hot) | model | model and assembled core extracted |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | (one run) | sequencer | stage model with the RTL and with the gate netlist; reset test on both |
| Sequencer route violations | 0 | 0 | (one run) | sequencer_flow | routed gate netlist |
| Sequencer setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 316.0, 1.31, 318.5, 0.30 ns | (one run) | sequencer_flow | routed gate netlist |
| SNDR at 10 bits with an ideal back end (stretch) | ≥ 58 dB | 61.4 dB | 61.2 dB (ff_hot) | model | model |
| Residue error at 4 MS/s (stretch) | ≤ 0.6 mV | 0.206 mV | 0.276 mV (ff_hot) | stage | assembled core extracted |
| Summing-node step as P1E opens, each side (project row) | ≤ 1.0 mV | 0.058 mV | 0.480 mV (ff_hot) | pedestal | assembled core extracted |
| Difference of the two summing-node steps (project row) | ≤ 0.10 mV | 0.0006 mV | 0.024 mV (ss_cold) | pedestal | assembled core extracted |
| Sampled value of a full-scale 1.09 MHz sine against a delayed ideal sampler (project row) | ≤ 0.3 mV | 0.044 mV | 0.098 mV (ss_cold) | sampling | assembled core extracted |
| Comparator trip point against its taps, no mismatch (project row) | ±10 mV | -0.1 mV | +1.3 mV (ss_cold) | offset | schematic |
| Worst sub-ADC threshold against its place, no mismatch, within 1.5 mV (project row) | ≤ 10 mV | 4.5 mV | 4.5 mV (all) | model (sub-ADC search) | assembled core extracted |
| Tap pair of each comparator against its place, DC (project row) | ≤ 10 mV | 1.41 mV | 1.50 mV (ff_hot) | model (tracking and taps) | schematic sub-ADC |
| Residue error at ±0.6 V output, codes forced (project row) | ≤ 0.6 mV | 0.146 mV | 0.167 mV (ss_cold) | model (forced-code MDAC) | assembled core extracted |
| Model residue peak, 1.25 MHz full-scale sine, thresholds moved ±54 mV (project row, DR8) | ≤ 100 % of VREF | 93.3 % | 93.3 % (all) | model | model |
| Code errors on samples alternating between ±0.55 V (project row) | 0 | | 0 (ss_cold only) | subadc_dynamic | assembled core extracted |
| Sub-ADC against MDAC sampled input, 1.25 MHz full-scale sine (project row) | ≤ 20 mV | | 3.8 mV (ss_cold only) | subadc_dynamic | assembled core extracted |
| OTA gain at ±0.6 V output, 85 °C and 1.71 V (project row) | ≥ 70 dB | 72.7 dB | 72.3 dB (ss) | loop | core blocks extracted |
| OTA gain at ±0.6 V output, -20 °C and 1.71 V (project row) | ≥ 70 dB | 76.6 dB | 76.4 dB (ff) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, both injections (project row) | ≥ 57.1 dB | 63.2 dB | 62.5 dB (ff_hot) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, 85 °C and 1.71 V (project row) | ≥ 57.1 dB | 58.2 dB | 58.1 dB (ss) | loop | core blocks extracted |
| Loop gain at ±0.6 V output, -20 °C and 1.71 V (project row) | ≥ 57.1 dB | 62.2 dB | 61.8 dB (ff) | loop | core blocks extracted |

The model bench simulates its block runs through the same netlists as the stage bench. Its agreement row compares the model with the whole stage on transistors, assembled core extracted, on the same 16 levels, and its SNDR and DR8 rows come from the model alone, with the parameters of the same corner. The model also prints the SNDR of a second tone near Nyquist (1.248 MHz), 61.5 dB at tt and 61.5 to 61.6 dB over the corners, with its tracking time constants taken as functions of each pin's voltage.

The sampling row holds the DAC's own error at each code as well. The same 16 samples taken from a slow tone read 0.025 to 0.031 mV, and the part of the error that grows with the input's slope is 0.028 to 0.105 mV, the largest at ss_cold.

All six planted faults of the stage, the assembled core and the array were caught in the same run. The array's dummies driven by the switch gate itself raised the pedestal to 13.1 to 23.2 mV. The +75 mV comparator wired to the tap pair of the +225 mV comparator put its taps 147.4 to 147.8 mV from their place, which the model bench reads before its threshold search (ladder tap row), so no model was made. A sequencer that counts seven edges failed 3399 of 11334 checks of the sequencer bench on the RTL, as many on the gate netlist, and 8 of 66 on transistors. P1E brought down beside the XP route of the assembled core, in place of its shield, put 0.68 to 1.46 mV between the summing-node steps of the two sides (row on the assembled core alone). Regular-threshold pfets in the input switches, in the netlist and the layout alike, gave a sampling error of 7.55 mV at ss_cold and 0.44 mV at ff_hot. The VSS roof left off the last column gap of the array put unit N1 0.105 to 0.134 % away from the feedback unit (row on the array alone).

The crossings (ss at 85 °C and 1.71 V, ff at -20 °C and 1.71 V) were run once outside CI with `make -k -j crossings`. Their figures are in the design review, section 4, and every row holds there. That run predates the model bench and the assembled core. The model bench was run at both crossings on commit 0c3e195: agreement 0.080 and 0.152 mV, SNDR 61.1 and 61.4 dB, and every row of its own holds. The pedestal, wake and sampling benches were run at both crossings once more on the circuits of commit c0af58d, which 6bce01a keeps, and the loop gain rows hold both crossings in CI.

## Set-up and use

Two commands do all the set-up:

    make stage CORNER=tt      # builds the sequencer netlist and the layouts, runs the stage bench at one corner
    make test                 # measurement tests, build from source, signoff run on every configuration

`make wake` runs the wake-up bench, `make corners` the stage bench at every corner, and `make -k -j crossings` every bench at both crossings. `make layout` draws the three core blocks and then the assembled core into build/layout, and `make extract` writes their extracted netlists into build/extracted.

`make model` runs the model bench at one corner (`CORNER=tt` by default) and prints its figures. The bench simulates the array, the amplify-phase loop, the input tracking at five input levels, the noise, the sub-ADC threshold search and a forced-code MDAC run through the netlists that signoff gives it (the assembled core extracted, or a core block alone where the run opens the loop or holds the array alone), turns their figures into the parameters of the real-number model (model/model_params.tcl), runs the transistor stage and the model on the same 16 staircase levels and prints their agreement, then runs the model alone with an ideal back end for the SNDR of two tones and for DR8. Its files stay in build/model/sim-CORNER. The model itself, model/vs_stage_model.sv, has the stage's pins and is described in the datasheet, section 6.

`make datasheet` rewrites the tables and plots of the datasheet in doc/ from the last signoff run in build/signoff/valor_stage, which `make test` writes, and redraws the layout pictures from build/layout with `$PYTHON_EXE layout/plot_layout.py`. It fails and names the input when a record, a column or a layout is missing.

The assembled core and each drawn block have a configuration of kind analog of their own (signoff/vs_mdac.toml, signoff/vs_mdac_array.toml, signoff/vs_ota.toml, signoff/vs_cmfb.toml), with DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction and rows on that cell alone. The configuration of the assembled core takes the three blocks' schematics for LVS and leaves their own layouts to their own configurations. Each passed in the same CI run:

| Cell | Size | Row on the cell alone | Worst (corner) | DRC, LVS |
|---|---|---|---|---|
| vs_mdac | 326 × 346 µm | Difference of the two summing-node steps ≤ 0.10 mV | 0.024 mV (ss_cold) | clean, match |
| vs_mdac_array | 326 × 203 µm | Summing-node parasitic ≤ 150 fF | 99.1 fF (ss_cold) | clean, match |
| vs_mdac_array | | Every DAC unit against the feedback unit, each side, ≤ 0.05 % | 0.030 % (ff_hot) | |
| vs_ota | 85 × 131 µm | DC gain at zero output ≥ 70 dB | 79.2 dB (ss_cold) | clean, match |
| vs_cmfb | 80 × 47 µm | Mismatch of the two CC ≤ 0.5 % | 0.018 % (ff_hot) | clean, match |

In the assembled core the summing routes add 13.6 fF to XP and to XN and no coupling from a phase or DAC line to either, by the capacitance of the assembled extraction against the three blocks' own. Inside the array, P1E couples 0.057 fF to XP and nothing to XN. The planted layout fault of the CMFB, one CC drawn 21.2 µm long, was caught by LVS.

The project needs these tools on the PATH, as the machine image provides them: `signoff` (the project's sign-off, whose last line SIGNOFF PASS is the only sign-off), ngspice 45, Magic, netgen, KLayout, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Icarus Verilog, tclsh 8.6 with tcllib, and ImageMagick's `convert` with the DejaVu fonts for the datasheet's plots. The SKY130A kit must be in `$PDK_ROOT`, and `$PYTHON_EXE` must have the klayout module for the layout pictures. `.ci/run` installs make, tcl, tcllib, rsync, ImageMagick and the DejaVu fonts from the distribution, checks for the rest, prints `signoff/pending`, calls `make test` and then `make datasheet`.

## Run time

The stage and wake benches run at reltol 1e-3 with trtol 1 and steps of up to 10 ns. In a one-time comparison at tt, on the schematic before the core was drawn, this gave the same 33 codes as reltol 1e-4 with 0.5 ns steps, and residue errors within 0.018 mV of it. The wake bench, compared once at tt with the core extracted, gave the same wake-up time, but its power-down current reads about 0.1 µA high at these settings (0.128 against 0.020 µA), so the power-down figures in the table are pessimistic (design notes, 4.1).

In the `.ci/run` on a clean clone of commit 6bce01a (8 cores) the whole run took 1578 s of wall time and 139.6 CPU-minutes (user and system of every child, as `.ci/run` prints them), against an aim of 30 minutes and a budget of 150 CPU-minutes, so a machine with 2 cores needs at least 70 of its 120 minutes. The six stage runs took about 54 minutes of it, the three model bench runs about 32, the three sampling runs about 11 and the planted faults of the stage about 11, most of it the three sampling runs of the input-switch fault (from the times of their run folders, 8 runs side by side). One stage run at tt, run alone with `signoff sim` at 2.5 MS/s on commit c0af58d, whose circuits 6bce01a keeps, took 7.3 CPU-minutes against a budget of 8, so the budget that three recorded attempts had missed at 9.5 CPU-minutes is now met (design notes, 4.4).

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: leaf blocks and the wrappers vs_mdac, vs_subadc, vs_stage |
| layout/ | Magic Tcl scripts of the three core blocks and of the assembled core, and the script of the layout pictures |
| rtl/ | vs_seq.sv, the wake-up sequencer |
| bench/ | ngspice decks of the benches and of the model bench's block runs, the model testbench and the sequencer's Icarus testbenches |
| model/ | vs_stage_model.sv, the real-number model of the stage, its parameter script and the model bench |
| meas/ | Tcl measurement scripts run after the stage and wake benches, the model's agreement, back end and SNDR, and the spectrum of the datasheet |
| flow/ | Sequencer synthesis, CDL netlist and the stock OpenROAD flow |
| signoff/ | The stage configuration, one configuration for the assembled core and one a drawn block, the locked limits and the pending list |
| tests/ | tcltest files, with their cases and the planted faults |
| doc/ | Datasheet with its generated tables and plots and the Tcl scripts that make them, design review table, design notes, layout pictures, and the records of the earlier attempts at the stage run's CPU budget (doc/attempts) |
