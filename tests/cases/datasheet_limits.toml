# Hand-written limits of a made-up stage for the table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "residue_error"
figure = "stage.residue_error_mv"
max = 0.6
unit = "mV"
about = "Residue error referred to input, full-scale ramp"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 150   # estimate
unit = "uV"
about = "Input-referred noise, estimate from .noise plus sampled kT/C"

[[spec]]
name = "comparator_offset"
figure = "offset.offset_mv"
max = 12
unit = "mV"
samples = 40
statistic = "sigma"
about = "Comparator offset sigma before trim"

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 0.3
unit = "mV"
about = "Model against transistors, residue error referred to input"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
about = "SNDR at 10 bits with an ideal back end, from the model"
stretch = true
