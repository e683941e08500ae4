# Written for tests/datasheet.test: a bench whose cell list runs over lines
[[bench]]
name = "model"
command = "tclsh model/model_bench.tcl"
cell = ["vs_mdac_array", "vs_ota",
        "vs_cmfb"]
minutes = 40
