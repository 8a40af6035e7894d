# ---------------------------------------------------------------------------
# results.test    sign-off values into the datasheet's results table
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/results.tcl

set cases $root/tests/cases

test quoted_field {a quoted field keeps its comma} -body {
    csv_fields {offset,"tt, 3sigma of 30 samples",-56.7,mV,schematic}
} -result {offset {tt, 3sigma of 30 samples} -56.7 mV schematic}

test rows_with_include {rows of the included limits come first, with their limits} -body {
    set rows [read_rows $cases/results_config.toml]
    list [dict keys $rows] [dict get $rows access max] [dict get $rows offset max] [dict get $rows band min]
} -result {{access window offset band} 4.0 29 1.0}

test margin_max {a max row's margin is the limit less the value} -body {
    margin [dict create name access max 4.0] 2.35
} -result 1.65

test margin_min {a min row's margin is the value less the limit} -body {
    margin [dict create name window min 1.5] 1.2
} -result -0.30000000000000004

# band 1.0 to 1.2: 1.15 is 0.05 from the top, 1.05 is 0.05 from the bottom
test margin_nearer_limit {the nearer of two limits counts, from either side} -body {
    set row [dict create name band min 1.0 max 1.2]
    list [format %.2f [margin $row 1.15]] [format %.2f [margin $row 1.05]] [format %.2f [margin $row 0.9]]
} -result {0.05 0.05 -0.10}

test table_known {every value of every row, missed ones marked} -body {
    results_table [read_values $cases/results_values.csv] [read_rows $cases/results_config.toml] {window}
} -result [string trim {
======  ========================  ========  ===============  ========  ================  ==========
Row     Condition                 Value     Limit            Margin    Status            Netlist
======  ========================  ========  ===============  ========  ================  ==========
access  ss_cold temp=-40          2.35 ns   at most 4.0 ns   1.65 ns   met               schematic
access  ss_cold temp=125          2.34 ns   at most 4.0 ns   1.66 ns   met               schematic
window  tt                        1.2 ns    at least 1.5 ns  -0.3 ns   missed (pending)  configured
offset  tt, 3sigma of 30 samples  -56.7 mV  at most 29 mV    85.7 mV   met               schematic
offset  tt, 3sigma of 30 samples  54.2 mV   at most 29 mV    -25.2 mV  missed            schematic
band    tt                        0.9 V     1.0 to 1.2 V     -0.1 V    missed (stretch)  configured
band    ff_hot                    1.15 V    1.0 to 1.2 V     0.05 V    met (stretch)     configured
======  ========================  ========  ===============  ========  ================  ==========
}]

test bench_sources {drawn blocks found through includes and cell lists, not by prefix} -body {
    bench_sources $cases/results_sources.toml
} -result {through_include extracted plain schematic search {command, extracted} model {model, tables from extracted} logic {command, no circuit}}

test step_table_known {a corner's levels, steps and charges in order} -body {
    lindex [split [step_table [list $cases/results_tables_hot.txt]] \n] 3
} -result {ff_hot  1.31950  -98.40     -0.812       0.00010   -61.20     -0.455}

test step_table_missing {a table file without the zero's step fails} -body {
    step_table [list $cases/results_tables_hot.txt $cases/results_tables_broken.txt]
} -returnCodes error -match glob -result {*has no step_zero_mv}

test garbled_value {a value that is no number fails} -body {
    read_values $cases/results_garbled.csv
} -returnCodes error -match glob -result {*value of access is not a number: fast}

test unknown_row {a value of a row the configuration lacks fails} -body {
    results_table [read_values $cases/results_unknown.csv] [read_rows $cases/results_config.toml] {}
} -returnCodes error -result {row latency is not in the configuration}

test missing_values {a missing values file fails} -body {
    read_values $cases/absent.csv
} -returnCodes error -match glob -result {*absent.csv is missing}

test not_values {a file of another kind fails} -body {
    read_values $cases/results_limits.toml
} -returnCodes error -match glob -result {*not a signoff values.csv*}

cleanupTests
