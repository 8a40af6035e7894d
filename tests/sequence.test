# ---------------------------------------------------------------------------
# sequence.test    cycle sequences, input events and expected Q
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/sequence.tcl

test expected_known {Q follows reads and holds through other cycles} -body {
    expected_q [list [cycle I] [cycle W 3 0x1234] [cycle R 3] [cycle I] [cycle B 3 1] [cycle R 3]]
} -result [list -1 -1 0x1234 0x1234 0x1234 1]

test input_before_rise {an input changes 8 ns before the rise that registers it} -body {
    events [list [cycle I] [cycle W 0 0]] we
} -result {{{32 0 0} 1}}

test clock_edges {the clock rises on each cycle and falls 10 ns later} -body {
    events [list [cycle I] [cycle I 0 0 1]] clk
} -result {{{20 0 0} 1} {{30 0 0} 0} {{40 1 0} 1} {{50 1 0} 0}}

test sense_delay {only the sense-enable rise carries the sense delay} -body {
    events [list [cycle I]] sae
} -result {{{20 0 1} 1} {{30 0 0} 0}}

test address_bits {address bits are taken least significant first} -body {
    list [level [cycle R 6] a0] [level [cycle R 6] a1] [level [cycle R 6] a2] [level [cycle R 6] a3]
} -result {0 1 1 0}

test both_enables {WE and RE together write} -body {
    list [level [cycle B] we] [level [cycle B] re] [lindex [expected_q [list [cycle B 1 5] [cycle R 1]]] end]
} -result {1 1 5}

test unknown_input {an input the macro does not have fails} -body {
    level [cycle I] x7
} -returnCodes error -result {no input named x7}

test pattern_length {the pattern holds 100 cycles and reads each word three times} -body {
    set sequence [pattern_sequence]
    list [llength $sequence] [llength [lsearch -all -index 0 $sequence R]]
} -result {100 48}

cleanupTests
