# ---------------------------------------------------------------------------
# setup.test    data setup and hold sweep
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/setup_parts.tcl

# Figures of a sweep whose master latch takes D at least 0.1 ns before CLK
# and lets it go 0.2 ns after, CLK crossing at the rise plus 0.05 ns.
proc sweep_values {setup hold vdd} {
    set values [dict create]
    foreach rise {40 60 80 100} kind {setup setup hold hold} wanted {1 0 0 1} {
        set clock [expr {($rise + 0.05) * 1e-9}]
        dict set values clk_$rise $clock
        foreach offset [sweep_offsets] k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            if {$kind eq "setup"} {
                set edge [expr {$clock - $offset * 1e-9}]
                set pass [expr {$offset >= $setup}]
            } else {
                set edge [expr {$clock + $offset * 1e-9}]
                set pass [expr {$offset >= $hold}]
            }
            dict set values d${k}_$rise $edge
            dict set values data${k}_$rise [expr {$pass == $wanted ? $vdd : 0.0}]
        }
    }
    return $values
}

test offsets {16 offsets 50 ps apart from -0.4 ns} -body {
    set offsets [sweep_offsets]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets 8] [lindex $offsets end]
} -result {16 -0.40 0.00 0.35}

test threshold_known {the first pass above the last failure} -body {
    threshold {{-0.10 0} {-0.05 0} {0.00 1} {0.05 1}}
} -result 0.00

test threshold_either_order {the order of the points does not matter} -body {
    list [threshold {{0.05 1} {-0.05 0} {0.00 1} {-0.10 0}}] [threshold {{0.00 1} {0.05 1} {-0.10 0} {-0.05 0}}]
} -result {0.00 0.00}

test threshold_late_failure {a failure above a pass moves the threshold above it} -body {
    threshold {{-0.10 0} {-0.05 1} {0.00 0} {0.05 1}}
} -result 0.05

test threshold_all_pass {a sweep with no failure does not bracket the edge} -body {
    threshold {{-0.10 1} {0.05 1}}
} -returnCodes error -result {every offset passed, so the sweep does not bracket the edge}

test threshold_all_fail {a sweep with no pass above the failures does not bracket the edge} -body {
    threshold {{-0.10 1} {0.05 0}}
} -returnCodes error -result {no offset above 0.05 passed, so the sweep does not bracket the edge}

test threshold_garbled {a garbled point fails} -body {
    threshold {{-0.10 0} {x 1}}
} -returnCodes error -result {sweep point is garbled: x 1}

test setup_hold_known {a latch with 0.1 ns setup and 0.2 ns hold} -body {
    setup_hold [sweep_values 0.1 0.2 1.2] 1.2
} -result {0.1000 0.2000}

test setup_hold_swapped {setup and hold are not swapped} -body {
    setup_hold [sweep_values 0.25 -0.15 1.2] 1.2
} -result {0.2500 -0.1500}

test setup_hold_missing {a missing figure fails} -body {
    setup_hold [dict remove [sweep_values 0.1 0.2 1.2] data3_60] 1.2
} -returnCodes error -result {key "data3_60" not known in dictionary}

test setup_deck_edges {bit 0 rises 0.4 ns after the rise at 40 ns and falls 0.4 ns before the rise at 100 ns} -body {
    set deck [setup_deck]
    list [regexp {vd0 \S+ 0 pwl\(0 0 10n \{vdd\} 40.400n \{vdd\} 40.500n 0 } $deck] \
        [regexp {vd0 [^\n]* 99.600n 0 99.700n \{vdd\}\)} $deck] [regexp -all {andret_control} $deck]
} -result {1 1 1}

cleanupTests
