# limits included by results_config.toml
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name    = "access"
figure  = "read.access_ns"
max     = 4.0
unit    = "ns"
corners = ["ss_cold"]
at      = {temp = [-40, 125]}
