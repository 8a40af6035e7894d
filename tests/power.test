# ---------------------------------------------------------------------------
# power.test    supply power lines of the power deck, on resistor loads
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# The deck script writes every deck when sourced, so only its supply_power
# procedure is taken from it.
set file [open $root/benches/decks.tcl]
set text [read $file]
close $file
set start [string first "\nproc supply_power " $text]
if {$start < 0} {
    error "no supply_power procedure in benches/decks.tcl"
}
set definition ""
foreach line [split [string range $text [incr start] end] \n] {
    append definition $line \n
    if {[info complete $definition]} break
}
eval $definition

# Runs the power lines on fixed loads and returns the echoed figures: VDD
# 1.2 V into 12 kohm (100 uA), VPP 3.3 V into 330 kohm (10 uA) and VREF
# 1.05 V through its 1 kohm into 104 kohm (10 uA). The loads can be swapped
# to check that each figure follows its own supply.
proc run_power {vdd_load vpp_load} {
    set deck [makeFile {} power_case.sp]
    set out [open $deck w]
    puts $out "* power lines on resistor loads"
    puts $out "vvdd vdd 0 1.2"
    puts $out "vvpp vpp 0 3.3"
    puts $out "vref vrefs 0 1.05"
    puts $out "rref vrefs vref 1k"
    puts $out "rvdd vdd 0 $vdd_load"
    puts $out "rvpp vpp 0 $vpp_load"
    puts $out "rload vref 0 104k"
    puts $out ".tran 1n 100n"
    puts $out ".control"
    puts $out "run"
    puts $out "meas tran vdd_level find v(vdd) at=50n"
    puts $out "meas tran vpp_level find v(vpp) at=50n"
    puts $out "meas tran vref_level find v(vrefs) at=50n"
    supply_power $out "" 20 80 100
    foreach name {vdd_ua vpp_ua vref_ua vdd_uw vpp_uw vref_uw total_uw} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
    close $out
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+_u[aw]) = (\S+)$} $output] {
        lappend figures $name [format %.2f $value]
    }
    return $figures
}

test power_known {each supply's current and power, VREF kept out of the total} -body {
    run_power 12k 330k
} -result {vdd_ua 100.00 vpp_ua 10.00 vref_ua 10.00 vdd_uw 120.00 vpp_uw 33.00 vref_uw 10.50 total_uw 153.00}

test power_swapped {swapped loads move the power with them} -body {
    run_power 120k 33k
} -result {vdd_ua 10.00 vpp_ua 100.00 vref_ua 10.00 vdd_uw 12.00 vpp_uw 330.00 vref_uw 10.50 total_uw 342.00}

test power_window_late {a window past the end of the run fails} -body {
    supply_power stdout "" 200 300 100
} -returnCodes error -result {power window 200 to 300 ns is not inside the 100 ns run}

test power_window_reversed {a window that ends before it starts fails} -body {
    supply_power stdout "" 80 20 100
} -returnCodes error -result {power window 80 to 20 ns is not inside the 100 ns run}

cleanupTests
