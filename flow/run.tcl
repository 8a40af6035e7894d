#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    stock ORFS flow of the refresh controller on IHP SG13G2
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/report.tcl

proc slurp {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME does not point at OpenROAD-flow-scripts"
    exit 1
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------------------
# macro clock path
# ---------------------------------------------------------------------------

# The hold at the macro's inputs in constraint.sdc takes this delay.
set env(ANDRET_CLOCK_WORK) $work
set clock "OpenSTA stopped"
if {[catch {exec sta -no_init -exit $here/macro_clock.tcl 2>@1} output]
        || [catch {macro_clock_ns $output} clock]} {
    puts stderr "the macro clock timing failed: $clock\n$output"
    exit 1
}
set env(ANDRET_MACRO_CLOCK_NS) $clock
puts [format "macro clock path %.3f ns at the slow library" $clock]

# ---------------------------------------------------------------------------
# stock flow
# ---------------------------------------------------------------------------

# The environment names another kit in PDK, and the config sets its own
# platform, so PDK is dropped.
unset -nocomplain env(PDK)
set env(NUM_CORES) 1
set log [file join $work make.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$here/config.mk WORK_HOME=$work >& $log}]} {
    puts stderr "the flow failed, last lines of $log:"
    puts stderr [join [lrange [split [slurp $log] \n] end-20 end] \n]
    exit 1
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

set design ihp-sg13g2/andret_refresh/base
if {[catch {
    set slacks [corner_slacks [slurp $work/reports/$design/6_corner_slack.rpt]]
    check_slacks $slacks [slurp $work/logs/$design/6_report.json]
    set slow   [worst_slack $slacks slow]
    set fast   [worst_slack $slacks fast]
    set errors [route_violations [slurp $work/logs/$design/5_2_route.json]]
} message]} {
    puts stderr $message
    exit 1
}

foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s %s slack %.3f ns" $corner $check [dict get $slacks $corner $check]]
    }
}
puts [format "slack_slow_ns = %.3f" $slow]
puts [format "slack_fast_ns = %.3f" $fast]
puts "route_violations = $errors"
