include = "cases/results_limits.toml"

[library]
cells = ["one", "two",
         "three"]

[[spec]]
name    = "window"
figure  = "read.window_ns"
min     = 1.5
unit    = "ns"

[[spec]]
name      = "offset"
figure    = "sa.offset_mv"
max       = 29     # at 3 sigma
unit      = "mV"
samples   = 30
statistic = "3sigma"

[[spec]]
name    = "band"
figure  = "bias.level"
min     = 1.0
max     = 1.2
unit    = "V"
stretch = true

[[bench]]
name = "read"
