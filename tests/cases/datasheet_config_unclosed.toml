# Written for tests/datasheet.test: an array that never closes
[[bench]]
name = "model"
cell = ["vs_mdac_array",
        "vs_ota"
