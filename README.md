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
          | +>| vs_subadc             |   +--------------------------+
          +-->|  vs_ladder (VREFP,    |   | vs_mdac                  |
              |   VREFN, 16 segments) |   |  vs_mdac_array  4 x 300 fF|---> RESP
              |  6 x vs_comparator    |   |  vs_ota  folded cascode  |---> RESN
              +-----------------------+   |  vs_cmfb switched-cap    |
                  | C0..C5                +--------------------------+
                  v                             ^ UP/DN/MID x 3
              +-----------+                     |
              | vs_decode |---------------------+
              +-----------+
```

## Results

The table gives the figures of the specification's rows at the typical corner. Each comes from a schematic simulation (junction areas and estimated wire loads, no extracted layout) by the bench named, run as `signoff sim signoff/valor_stage.toml BENCH --corner tt`. The real-number model, the layout and the planted faults are not built yet, and their rows stand in `signoff/pending`.

| Row | Limit | tt | Bench |
|---|---|---|---|
| Code errors over 32 conversions | 0 | 0 | stage |
| Residue error referred to input | ≤ 0.6 mV | 0.16 mV | stage |
| Active power | ≤ 3 mW | 0.55 mW | stage |
| Wake-up time | ≤ 4 µs | 3.59 µs | wake |
| Power-down current (ff_hot row) | ≤ 2 µA | 0.11 µA | wake |
| Input-referred noise (estimate, .noise plus kT/C) | ≤ 150 µV | 106 µV | noise |
| Comparator offset sigma, 40 samples | ≤ 12 mV | 7.6 mV | offset |
| OTA phase margin | ≥ 60° | 87° | loop |
| CMFB phase margin | ≥ 45° | 87° | loop |
| Bias settling after power-down | ≤ 1.5 µs | 0.24 µs | bias |
| Summing-node pedestal, each side (project row) | ≤ 1.0 mV | 0.12 mV | pedestal |
| Comparator trip point, no mismatch (project row) | ±10 mV | +2.0 mV | offset |
| Residue error at 4 MS/s (stretch) | ≤ 0.6 mV | 0.16 mV | stage |

## Set-up and use

Two commands do all the set-up:

    make stage CORNER=tt      # builds the sequencer netlist, runs the stage bench at one corner
    make test                 # measurement tests, build from source, signoff run on every configuration

`make wake` runs the wake-up bench and `make corners` the stage bench at every corner. `make layout`, `make extract`, `make model` and `make datasheet` are not built yet and fail with a message.

The project needs these tools on the PATH, as the machine image provides them: `signoff` (the project's sign-off, whose last line SIGNOFF PASS is the only sign-off), ngspice 45, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Icarus Verilog, and tclsh 8.6 with tcllib. The SKY130A kit must be in `$PDK_ROOT`. `.ci/run` installs make, tcl, tcllib and rsync from the distribution, checks for the rest, prints `signoff/pending` and calls `make test`.

## Run time

At reltol 1e-4 one stage run at 2.5 MS/s takes over 30 CPU-minutes at tt, against the 8 CPU-minute budget, and the 4 MS/s run about 24. A whole `signoff run` takes about an hour on 8 cores. Both are open items in `signoff/pending`.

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
