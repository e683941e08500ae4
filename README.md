# valor-stage

valor-stage is a hard-macro first stage for a 10-bit pipelined ADC on SKY130 at 1.8 V. It samples a 1.2 Vpp differential input at 2.5 MS/s, resolves a seven-level code with six comparators, and drives the residue, amplified by 4, into the next stage. It has an asynchronous power-down pin and a wake-up sequencer that raises READY eight PH1 edges after release. It serves the shared converter of a 16-electrode impedance-tomography patch.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, the wake-up sequencer is SystemVerilog synthesised to sky130_fd_sc_hd, and the benches are plain ngspice decks.

```
            PH1 PH1E PH2          PD
              |   |   |            |
              v   v   v            v
          +------------+    +------------+
          | vs_clocks  |<---|   vs_seq   |---> READY
          +------------+    +------------+
           P1 P1E P2 RST CS STRB   PD_SYNC, OTARST
              |          |                        +---------+
VINP  ------+-|----------|--------------------+   | vs_bias |<-- IBIAS
VINN  ----+-|-|----------|------------------+ |   +---------+
          | | v          v                  | |        | NREF NB NC PB PC
          | | +-----------------------+     v v        v
          | +>| vs_subadc             |   +----------------------------+
          +-->|  vs_ladder (VREFP,    |   | vs_mdac                    |
              |   VREFN, 16 segments) |   |  vs_mdac_array 2 x 4 units |---> RESP
              |  6 x vs_comparator    |   |  vs_ota  folded cascode    |---> RESN
              +-----------------------+   |  vs_cmfb switched-cap      |
                  | C0..C5 (also out)     +----------------------------+
                  v                             ^ UP/DN/MID x 3
              +-----------+                     |
              | vs_decode |---------------------+
              +-----------+
```

## Results

The table gives the figures of the specification's rows and the project's own rows. Every figure comes from a schematic simulation (junction areas and estimated wire loads, no extracted layout) in the `signoff run signoff/valor_stage.toml` of `.ci/run` on a clean clone of commit 6732cba. Later commits change only documents, the pending list, comments in two netlists, and one bench setting that declares the pedestal figure as printed in mV. The worst corner is taken over tt, ss_cold and ff_hot. The real-number model, the layout and the planted faults are not built yet, and their rows stand in `signoff/pending`.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| Code errors over 32 conversions | 0 | 0 | 0 (all) | stage |
| Residue error referred to input | ≤ 0.6 mV | 0.159 mV | 0.201 mV (ff_hot) | stage |
| Active power | ≤ 3 mW | 0.550 mW | (tt only) | stage |
| Wake-up time | ≤ 4 µs | 3.59 µs | 3.59 µs (all) | wake |
| Power-down current | ≤ 2 µA at ff_hot | 0.107 µA | 0.714 µA (ff_hot) | wake |
| Input-referred noise, estimate from .noise plus kT/C | ≤ 150 µV | 106 µV | 124 µV (ff_hot) | noise |
| Comparator offset sigma, 40 mismatch samples | ≤ 12 mV | 7.6 mV | (tt only) | offset |
| OTA phase margin, amplify phase | ≥ 60° | 87.0° | 86.0° (ff_hot) | loop |
| CMFB phase margin | ≥ 45° | 86.7° | 86.2° (ff_hot) | loop |
| Bias settling after power-down release | ≤ 1.5 µs | 0.243 µs | 0.252 µs (ss_cold) | bias |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | (one run) | sequencer |
| Sequencer route violations | 0 | 0 | (one run) | sequencer_flow |
| Sequencer setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 316.0, 1.31, 318.5, 0.30 ns | (one run) | sequencer_flow |
| Summing-node step as P1E opens, each side (project row) | ≤ 1.0 mV | 0.123 mV | 0.670 mV (ff_hot) | pedestal |
| Comparator trip point against its taps, no mismatch (project row) | ±10 mV | +2.0 mV | -1.8 mV (ss_cold) | offset |
| Residue error at 4 MS/s (stretch) | ≤ 0.6 mV | 0.159 mV | 0.198 mV (ff_hot) | stage |
| Model agreement | ≤ 0.3 mV | not built | | model |
| SNDR at 10 bits (stretch) | ≥ 58 dB | not built | | model |

## Set-up and use

Two commands do all the set-up:

    make stage CORNER=tt      # builds the sequencer netlist, runs the stage bench at one corner
    make test                 # measurement tests, build from source, signoff run on every configuration

`make wake` runs the wake-up bench and `make corners` the stage bench at every corner. `make layout`, `make extract`, `make model` and `make datasheet` are not built yet and fail with a message.

The project needs these tools on the PATH, as the machine image provides them: `signoff` (the project's sign-off, whose last line SIGNOFF PASS is the only sign-off), ngspice 45, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Icarus Verilog, and tclsh 8.6 with tcllib. The SKY130A kit must be in `$PDK_ROOT`. `.ci/run` installs make, tcl, tcllib and rsync from the distribution, checks for the rest, prints `signoff/pending` and calls `make test`.

## Run time

The stage and wake benches run at reltol 1e-4, because at the default 1e-3 the comparators decided wrongly with 19 mV of overdrive. In the run of `.ci/run` on a clean clone of commit 6732cba (8 cores), one stage run at tt took 35 minutes of a single core at 2.5 MS/s and 30 minutes at 4 MS/s, against a budget of 8 CPU-minutes, and `.ci/run` took 2880 s of wall time, against an aim of 30 minutes. Both stand in `signoff/pending` as ci_time.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: leaf blocks and the wrappers vs_mdac, vs_subadc, vs_stage |
| rtl/ | vs_seq.sv, the wake-up sequencer |
| bench/ | ngspice decks of the benches, and the sequencer's Icarus testbenches |
| meas/ | Tcl measurement scripts run after the stage and wake benches |
| flow/ | Sequencer synthesis, CDL netlist and the stock OpenROAD flow |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | tcltest files, with their cases |
| doc/ | Datasheet, design review table and design notes |
