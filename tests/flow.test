# ---------------------------------------------------------------------------
# flow.test    slack and routing figures from the flow's reports
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/report.tcl

proc case {name} {
    global root
    set file [open $root/tests/cases/$name]
    set text [read $file]
    close $file
    return $text
}

# ---------------------------------------------------------------------------
# slack
# ---------------------------------------------------------------------------

test slack_known_answer {hold is the worst check at both corners} -body {
    set slacks [corner_slacks [case flow_slack.rpt]]
    list [worst_slack $slacks slow] [worst_slack $slacks fast]
} -result {0.4419 0.1172}

# setup is worst at slow and hold at fast, and fast lists hold first
test slack_negative_either_order {a negative slack stays negative, whichever check is worse} -body {
    set slacks [corner_slacks [case flow_slack_negative.rpt]]
    list [worst_slack $slacks slow] [worst_slack $slacks fast]
} -result {-0.25 -0.05}

test slack_missing_check {a corner without its hold slack fails} -body {
    worst_slack [corner_slacks [case flow_slack_missing.rpt]] fast
} -returnCodes error -result {no hold slack for corner fast}

test slack_missing_corner {a corner the report does not name fails} -body {
    worst_slack [corner_slacks [case flow_slack.rpt]] typical
} -returnCodes error -result {no setup slack for corner typical}

test slack_garbled {a slack with a unit typed into it fails} -body {
    corner_slacks [case flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {unparsed line in the slack report: slow   hold       0.44ns}

test slack_twice {a check given twice fails} -body {
    corner_slacks "slow setup 1.0\nslow hold 0.5\nslow setup 0.2"
} -returnCodes error -result {corner slow has two setup slacks}

test slack_empty {an empty report fails} -body {
    worst_slack [corner_slacks ""] slow
} -returnCodes error -result {the slack report is empty}

# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------

test route_known_answer {the final count, not an iteration's} -body {
    route_violations [case flow_route.json]
} -result 3

test route_missing {metrics with iterations only fail} -body {
    route_violations [case flow_route_missing.json]
} -returnCodes error -result {metric detailedroute__route__drc_errors is missing}

test route_garbled {a count that is no number fails} -body {
    route_violations [case flow_route_garbled.json]
} -returnCodes error -result {metric detailedroute__route__drc_errors is not a number: "N/A"}

test route_fraction {a count with a fraction fails} -body {
    route_violations {"detailedroute__route__drc_errors": 2.5}
} -returnCodes error -result {metric detailedroute__route__drc_errors is not a count: 2.5}

# ---------------------------------------------------------------------------
# agreement with the flow's metrics
# ---------------------------------------------------------------------------

test agree_known_answer {worst setup at slow and worst hold at fast match the flow} -body {
    check_slacks [corner_slacks [case flow_slack.rpt]] [case flow_finish.json]
} -result {}

test agree_differs {a corner report that misses the flow's worst hold fails} -body {
    check_slacks [corner_slacks [case flow_slack_negative.rpt]] [case flow_finish.json]
} -returnCodes error -result {worst setup slack -0.2500 of the corner report differs from the flow's 9.1315}

test agree_missing {finish metrics without the hold slack fail} -body {
    check_slacks [corner_slacks [case flow_slack.rpt]] {"finish__timing__setup__ws": 9.1315}
} -returnCodes error -result {metric finish__timing__hold__ws is missing}

# ---------------------------------------------------------------------------
# macro clock path
# ---------------------------------------------------------------------------

test clock_known_answer {the result line of the timing run, not the path lines} -body {
    macro_clock_ns "CLK to xdatam0/GATE 0.224 ns\nCLK to xregister0/CLK 0.137 ns\nmacro_clock_ns = 0.224"
} -result 0.224

test clock_missing {a run that printed no result fails} -body {
    macro_clock_ns "CLK to xdatam0/GATE 0.224 ns"
} -returnCodes error -result {no single macro_clock_ns line in the timing run}

test clock_twice {two result lines fail} -body {
    macro_clock_ns "macro_clock_ns = 0.224\nmacro_clock_ns = 0.137"
} -returnCodes error -result {no single macro_clock_ns line in the timing run}

test clock_garbled {a delay with its unit typed in fails} -body {
    macro_clock_ns "macro_clock_ns = 0.224ns"
} -returnCodes error -result {macro_clock_ns is not a delay in ns: 0.224ns}

test clock_picoseconds {224, a delay in ps, fails} -body {
    macro_clock_ns "macro_clock_ns = 224"
} -returnCodes error -result {macro_clock_ns is not a delay in ns: 224}

cleanupTests
