# ---------------------------------------------------------------------------
# readout.test    column read judging and figure parsing
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/readout.tcl

proc case {name} {
    global root
    set file [open $root/tests/cases/$name]
    set text [read $file]
    close $file
    return $text
}

# four reads at VDD 1.2 V: ones at 0 and 2, zeros at 1 and 3; read 2 fails
test known_answer {one error and the worst margin, in mV} -body {
    set values [read_values [case column_reads.log] [read_names 4]]
    judge_reads $values {1 0 1 0} 1.2
} -result {1 -20.0}

test swapped_expectation {every read fails when the data is inverted} -body {
    set values [read_values [case column_reads.log] [read_names 4]]
    lindex [judge_reads $values {0 1 0 1} 1.2] 0
} -result 3

test worst_either_order {the worst margin is found in both orders} -body {
    set first  [dict create q_0 1.2 rbl_0 0.90 vref_0 1.05 q_1 1.2 rbl_1 1.00 vref_1 1.05]
    set second [dict create q_0 1.2 rbl_0 1.00 vref_0 1.05 q_1 1.2 rbl_1 0.90 vref_1 1.05]
    list [lindex [judge_reads $first {1 1} 1.2] 1] [lindex [judge_reads $second {1 1} 1.2] 1]
} -result {50.0 50.0}

test undecided_level {a Q at half VDD is an error for either data} -body {
    set values [dict create q_0 0.6 rbl_0 0.9 vref_0 1.05 q_1 0.6 rbl_1 1.2 vref_1 1.05]
    lindex [judge_reads $values {1 0} 1.2] 0
} -result 2

test missing_figure {a missing read fails} -body {
    read_values [case column_reads.log] [read_names 5]
} -returnCodes error -result {figure q_4 is missing}

test garbled_figure {a value that is no number fails} -body {
    read_values [case column_garbled.log] [read_names 2]
} -returnCodes error -match glob -result {figure rbl_1 is not a number*}

# two reads at VDD 1.08 V: a one with 80 mV at the sense edge and 180 mV at
# the inputs, a zero with 150 mV at the edge and 40 mV at the inputs
test input_known_answer {margins at the amplifier's inputs replace those at the sense edge} -body {
    set values [read_values [case column_inputs.log] [concat [read_names 2] [input_names 2]]]
    list [judge_reads $values {1 0} 1.08] [judge_reads [at_inputs $values 2] {1 0} 1.08]
} -result {{0 80.0} {0 40.0}}

test input_missing {a read with no input figures fails} -body {
    read_values [case column_reads.log] [concat [read_names 1] [input_names 1]]
} -returnCodes error -result {figure input_rbl_0 is missing}

# start levels: ones at 1.10 and 1.05 V, zeros at 0.02 and 0.08 V
test levels_known_answer {the lowest one and the highest zero} -body {
    start_levels [dict create level_0 1.10 level_1 0.02 level_2 1.05 level_3 0.08] {1 0 1 0}
} -result {1.05 0.08}

test levels_either_order {the worst levels are found in both orders} -body {
    list [start_levels [dict create level_0 1.05 level_1 0.08 level_2 1.10 level_3 0.02] {1 0 1 0}] \
         [start_levels [dict create level_0 0.02 level_1 1.10 level_2 0.08 level_3 1.05] {0 1 0 1}]
} -result {{1.05 0.08} {1.05 0.08}}

test levels_one_kind {levels of ones alone fail} -body {
    start_levels [dict create level_0 1.10 level_1 1.05] {1 1}
} -returnCodes error -result {start_levels: reads of both a one and a zero are needed}

test levels_missing {a read with no start level fails} -body {
    read_values [case column_reads.log] [concat [read_names 1] [level_names 1]]
} -returnCodes error -result {figure level_0 is missing}

cleanupTests
