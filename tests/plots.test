# ---------------------------------------------------------------------------
# plots.test    hold starts found in the droop plot's traces
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/plots.tcl

# WBL unknown, low for the zero's write, high for the one's, low for the
# one's hold from 30, high for the zero's hold from 60
set trace {
    {0 0.0 0.0 x} {10 0.0 0.0 0} {20 1.2 0.0 1} {30 1.2 0.0 0} {40 1.1 0.0 0}
    {50 1.0 0.0 0} {60 1.0 0.02 1} {70 1.0 0.04 1} {80 0.9 0.05 1}
}

test hold_starts_known {the one's hold starts as WBL falls, the zero's as it rises} -body {
    hold_starts $trace
} -result {30 60}

test shifted_known {each hold from its own start, scaled} -body {
    shifted $trace 0.5
} -result [list "0.0 1.2\n5.0 1.1\n10.0 1.0\n15.0 1.0\n" "0.0 0.02\n5.0 0.04\n10.0 0.05\n"]

test hold_without_zero {a trace whose WBL never rises again fails} -body {
    hold_starts [lrange $trace 0 5]
} -returnCodes error -result {no fall and rise of WBL after the one is written}

cleanupTests
