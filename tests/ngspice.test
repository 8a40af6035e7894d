# ---------------------------------------------------------------------------
# ngspice.test    failure lines of ngspice output, and the command benches'
#                 environment and decks
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/ngspice.tcl

test clean_run {figures and notes alone are no failure} -body {
    ngspice_error "Note: run starting\nerrors = 0\ndroop_error_mv = 1.3\nread_errors = 0\n"
} -result ""

test time_step {a stopped transient is found by its line} -body {
    ngspice_error "No. of Data Rows : 21\ndoAnalyses: TRAN:  Timestep too small; time = 3.6e-09\nrwl = 1\n"
} -result "doAnalyses: TRAN:  Timestep too small; time = 3.6e-09"

test first_of_two {the first failing line is given} -body {
    ngspice_error "Error: unknown subckt andret_column\nrun simulation(s) aborted\n"
} -result "Error: unknown subckt andret_column"

test measure_failed {a failed measure is a failure} -body {
    ngspice_error "meas tran zero_down when v(wwl1)=0.16 fall=1 failed!\n"
} -result "meas tran zero_down when v(wwl1)=0.16 fall=1 failed!"

test missing_variable {an unset SIGNOFF variable stops the bench} -setup {
    array unset ::env SIGNOFF_NOKIT_NAME
} -body {
    signoff_env {NOKIT_NAME}
} -returnCodes error -result "SIGNOFF_NOKIT_NAME is not set"

test variable_read {each SIGNOFF variable becomes a lower-case global} -setup {
    set ::env(SIGNOFF_CORNER) ff_hot
} -body {
    signoff_env {CORNER}
    set ::corner
} -cleanup {
    unset ::env(SIGNOFF_CORNER)
} -result ff_hot

test deck_body {a bench deck loses its title and .end, and finds the cells} -body {
    set body [deck_body window]
    list [regexp -line {^\.end\s*$} $body] [string match "*.include $root/cells/andret_slice.spice*" $body] \
        [string match "* window.sp:*" [lindex [split $body \n] 0]]
} -result {0 1 0}

test missing_deck {a deck that is not there fails} -body {
    deck_body nokit_deck
} -returnCodes error -match glob -result "*nokit_deck.sp*"

# A stand-in simulate: each deck body names the outcome of its run.
proc fake_simulate {name body} {
    lappend ::runs $name
    switch -glob -- $body {
        *stall* { error "$name: doTask: Timestep too small; time = 1e-08" }
        *broken* { error "$name: Error: unknown subckt andret_nokit" }
        default { return "ran $body" }
    }
}
proc fake_body {step} { return [dict get {0.2u stall 0.05u fine 0.1u broken 0.3u stall2} $step] }

test retry_once {a stalled step is rerun at the second limit} -setup {
    rename simulate real_simulate
    rename fake_simulate simulate
    set ::runs {}
} -body {
    list [simulate_retry column fake_body 0.2u 0.05u] $::runs
} -cleanup {
    rename simulate fake_simulate
    rename real_simulate simulate
} -output "note: column stopped with a time step too small at a 0.2u step limit, rerun at 0.05u\n" \
  -result {{ran fine} {column column_retry}}

test no_retry_when_clean {a clean run is not repeated} -setup {
    rename simulate real_simulate
    rename fake_simulate simulate
    set ::runs {}
} -body {
    list [simulate_retry column fake_body 0.05u 0.2u] $::runs
} -cleanup {
    rename simulate fake_simulate
    rename real_simulate simulate
} -result {{ran fine} column}

test other_failure_stops {a failure other than a stalled step is not retried} -setup {
    rename simulate real_simulate
    rename fake_simulate simulate
    set ::runs {}
} -body {
    simulate_retry column fake_body 0.1u 0.05u
} -cleanup {
    rename simulate fake_simulate
    rename real_simulate simulate
} -returnCodes error -match glob -result "*unknown subckt*"

test second_stall_stops {a retry that stalls again stops the bench} -setup {
    rename simulate real_simulate
    rename fake_simulate simulate
    set ::runs {}
} -body {
    simulate_retry column fake_body 0.2u 0.3u
} -cleanup {
    rename simulate fake_simulate
    rename real_simulate simulate
} -returnCodes error -match glob -result "*Timestep too small*"

cleanupTests
