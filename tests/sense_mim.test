# ---------------------------------------------------------------------------
# sense_mim.test    MIM copies beside a multiplied sense amplifier
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/sense_mim.tcl

test copies_count {m=15 takes 14 copies of the amplifier's own MIM} -body {
    set lines [split [mim_copies $root/cells/andret_sense_amp.spice lcr lvrefl 0 15] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {14 {xlcr1 lvrefl 0 cap_cmim w=3.0u l=3.0u} {xlcr14 lvrefl 0 cap_cmim w=3.0u l=3.0u}}

test copies_one {a single instance takes no copy} -body {
    mim_copies $root/cells/andret_sense_amp.spice lcr lvrefl 0 1
} -result {}

test copies_missing {a netlist without the MIM fails} -body {
    mim_copies $root/cells/andret_precharge.spice lcr lvrefl 0 15
} -returnCodes error -match glob -result {*expected one cap_cmim on VREFL, found 0}

test copies_no_file {a missing netlist fails} -body {
    mim_copies $root/cells/nothing.spice lcr lvrefl 0 15
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
