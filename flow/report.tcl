# ---------------------------------------------------------------------------
# report.tcl    slack and routing figures from the flow's reports
# ---------------------------------------------------------------------------

# corner -> {setup slack, hold slack} from the corner slack report
proc corner_slacks {text} {
    set slacks [dict create]
    foreach line [split [string trim $text] \n] {
        set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^(\\S+)\\s+(setup|hold)\\s+($number)\\s*\$" [string trim $line] -> corner check slack]} {
            error "unparsed line in the slack report: $line"
        }
        if {[dict exists $slacks $corner $check]} {
            error "corner $corner has two $check slacks"
        }
        dict set slacks $corner $check $slack
    }
    if {[dict size $slacks] == 0} {
        error "the slack report is empty"
    }
    return $slacks
}

# worst of setup and hold at one corner
proc worst_slack {slacks corner} {
    foreach check {setup hold} {
        if {![dict exists $slacks $corner $check]} {
            error "no $check slack for corner $corner"
        }
    }
    return [expr {min([dict get $slacks $corner setup], [dict get $slacks $corner hold])}]
}

# one number of a flow metrics file, given once under its exact key
proc metric {json key} {
    set found [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $json]
    if {[llength $found] == 0} {
        error "metric $key is missing"
    }
    if {[llength $found] > 2} {
        error "metric $key is given more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "metric $key is not a number: $value"
    }
    return $value
}

# violations left by the detailed router, from the route step's metrics
proc route_violations {json} {
    set count [metric $json detailedroute__route__drc_errors]
    if {![string is digit -strict $count]} {
        error "metric detailedroute__route__drc_errors is not a count: $count"
    }
    return [scan $count %d]
}

# The flow's own worst slacks over both corners must match the corner
# report, so that the report cannot drift from what the flow timed.
proc check_slacks {slacks json} {
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set worst {}
        dict for {corner checks} $slacks {
            if {![dict exists $checks $check]} {
                error "no $check slack for corner $corner"
            }
            set slack [dict get $checks $check]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        set flow [metric $json $key]
        if {abs($flow - $worst) > 1e-3} {
            error "worst $check slack $worst of the corner report differs from the flow's $flow"
        }
    }
}

# The macro's clock path in ns, from the one result line of
# flow/macro_clock.tcl. A delay outside 0 to 2 ns is a broken run.
proc macro_clock_ns {text} {
    set found [regexp -all -line -inline {^macro_clock_ns = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "no single macro_clock_ns line in the timing run"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0 || $value >= 2} {
        error "macro_clock_ns is not a delay in ns: $value"
    }
    return $value
}
