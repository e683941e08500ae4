# Hand-written configuration of a made-up stage for the table tests
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["vs_mdac_array", "vs_ota",
         "vs_cmfb"]

[[bench]]
name = "stage"
deck = "bench/stage.sp"

[[bench]]
name = "sequencer"
command = "tclsh flow/sequencer_bench.tcl"
cell = "vs_seq"

[[spec]]
name = "comparator_threshold"
figure = "offset.offset_mv"
min = -10
max = 10
unit = "mV"
about = "Trip point of the +375 mV comparator against its taps"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "gain_hot"
figure = "loop.dc_gain_swing_db"
min = 70
unit = "dB"
about = "OTA gain at +/-0.6 V output, 85 C and 1.71 V"
at = {temp = 85, vdd = 1.71}

[[fault]]
name = "dummy_same_phase"
fails = "spec:pedestal"
