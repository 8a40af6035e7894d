[[cell]]
name   = "drawn_block"
layout = "build/layout/drawn_block.gds"

[[bench]]
name = "through_include"
deck = "cases/results_include.sp"

[[bench]]
name = "plain"
deck = "cases/results_plain.sp"

[[bench]]
name    = "search"
command = "tclsh search.tcl"
cell    = ["leaf",
           "drawn_block"]

[[bench]]
name    = "model"
command = "tclsh model.tcl"
cell    = ["drawn_block"]

[[bench]]
name     = "logic"
command  = "tclsh logic.tcl"
