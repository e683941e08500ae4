# Hand-written configuration with a spec row that can't be read
[[spec]]
name = "residue_error"
figure = "stage.residue_error_mv"
max = 0.6 mV
unit = "mV"
about = "Residue error referred to input"
