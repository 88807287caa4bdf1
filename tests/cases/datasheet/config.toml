# ==============================================================================
# config.toml -- configuration for the datasheet tests
# ==============================================================================
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["amp"]   # one cell

[spice]
init = ["set num_threads=1",
        "set noaskquit"]

[[bench]]
name = "amp"
deck = "amp.sp"

[[spec]]
name   = "amp_ratio"
figure = "amp.ratio"
min    = 1.8
max    = 2.2

[[spec]]
name      = "amp_offset"
figure    = "amp.offset_mv"
stretch   = true
samples   = 8
statistic = "3sigma"
unit      = "mV"
