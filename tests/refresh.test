# ---------------------------------------------------------------------------
# refresh.test    leakage scale of the refresh bench
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tb/leak_scale.tcl

proc case {name} {
    global root
    set file [open $root/tests/cases/$name]
    set text [read $file]
    close $file
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# ---------------------------------------------------------------------------
# holds
# ---------------------------------------------------------------------------

# 1 fA on 10 fF at a scale of 1e6 moves SN by 0.1 V/us: a one falls from
# 1.0 to 0.5 V in 5 us and a zero rises from 0.0 to 0.4 V in 4 us
test hold_known_answer {each level against its own threshold and bitline} -body {
    set tables [read_tables [case leak_constant.txt]]
    list [near [hold_us $tables 1 1e6] 5.0] [near [hold_us $tables 0 1e6] 4.0]
} -result {1 1}

test retention_zero_first {the zero is the worst here} -body {
    near [retention_us [read_tables [case leak_constant.txt]] 1e6] 4.0
} -result 1

test retention_one_first {the one is the worst here} -body {
    near [retention_us [read_tables [case leak_one_first.txt]] 1e6] 2.0
} -result 1

test hold_stall {a zero held down by gate current never fails, a one still does} -body {
    set tables [read_tables [case leak_stall.txt]]
    list [hold_us $tables 0 1e6] [near [hold_us $tables 1 1e6] 5e6]
} -result {1e30 1}

# ---------------------------------------------------------------------------
# scale
# ---------------------------------------------------------------------------

test scale_known_answer {8 us is reached at half the scale that gives 4 us} -body {
    near [leak_scale [read_tables [case leak_constant.txt]] 8.0] 5e5
} -result 1

test scale_out_of_reach {no scale reaches a target that gate current alone sets} -body {
    leak_scale [read_tables [case leak_stall.txt]] 8.0
} -returnCodes error -result {no level is lost within 8.0 us at any leakage scale}

test scale_too_short {a target shorter than the loss by gate current alone fails} -body {
    leak_scale [read_tables [case leak_stall.txt]] 1e7
} -returnCodes error -result {a level is lost within 1e7 us with the write transistor's leakage removed}

# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------

test tables_garbled {a value with a unit typed into it fails} -body {
    read_tables [case leak_garbled.txt]
} -returnCodes error -match glob -result {value 0.4V in the tables is not a number*}

test tables_missing {a missing threshold fails} -body {
    read_tables [case leak_missing.txt]
} -returnCodes error -result {the tables give no read_one_min}

test tables_one_point {a single point fails} -body {
    read_tables [join [lrange [split [case leak_constant.txt] \n] 0 end-2] \n]
} -returnCodes error -result {the tables hold fewer than two points}

cleanupTests
