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

test input_before_rise {an input changes 10 ns before the rise that registers it} -body {
    events [list [cycle I] [cycle W 0 0]] we
} -result {{{30 0 0} 1}}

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

test pattern_length {the pattern holds 104 cycles and reads each word three times, words 0 and 15 four} -body {
    set sequence [pattern_sequence]
    list [llength $sequence] [llength [lsearch -all -index 0 $sequence R]]
} -result {104 50}

test pattern_full_words {the pattern ends by reading a word of ones and a word of zeros} -body {
    lrange [expected_q [pattern_sequence]] end-2 end
} -result {0xFFFF 0 0}

test read_neighbours {the first read takes a zero beside ones, the timed one a word of ones, the timed zero a word of zeros} -body {
    set sequence [read_sequence]
    set expected [expected_q $sequence]
    list [llength $sequence] [lindex $expected 3] [lindex $expected 5] [lindex $expected 7] \
        [level [lindex $sequence 2] d0] [level [lindex $sequence 2] d15] \
        [lindex $expected 9] [lindex $expected 11] [lindex $expected 13]
} -result {14 0xFFFE 0xFFFF 0 0 1 0xFFFE 0xFFFF 0}

test selected_windows {a row is selected from the rise of each of its accesses for one cycle} -body {
    set sequence [list [cycle I] [cycle W 3 1] [cycle R 3] [cycle R 2] [cycle B 3 0]]
    list [selected $sequence 3 W] [selected $sequence 3 R] [selected $sequence 2 W]
} -result {{{40 60} {100 120}} {{60 80}} {}}

test selected_holds {a sequence with a hold has no selection windows} -body {
    selected [list [cycle I] [cycle R 0 0 1]] 0 R
} -returnCodes error -result {selected: sequence has holds}

test powerup_order {the power-up sequence carries its ramps as the first hold, then writes and reads each value} -body {
    set sequence [powerup_sequence]
    list [lindex $sequence 0 3] [lrange [expected_q $sequence] 2 4]
} -result {1 {1 1 0}}

test retention_holds {three holds read a zero, a one and a zero, each after a park at the opposite data} -body {
    set sequence [retention_sequence]
    set expected [expected_q $sequence]
    set found {}
    foreach cycle {21 26 31} {
        set index [expr {$cycle - 1}]
        lappend found [lindex $sequence $index 3] [lindex $expected $index] [lindex $sequence [expr {$index - 1}] 2]
    }
    set found
} -result {1 0 1 1 1 0 1 0 1}

test retention_neighbours {words 1 to 15 hold ones again after the last hold} -body {
    set memory [dict create]
    foreach entry [retention_sequence] {
        lassign $entry op address data
        if {$op in {W B}} { dict set memory $address $data }
    }
    lmap word {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { dict get $memory $word }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test power_complementary {from the first access to the idle tail, each cycle flips all four address bits} -body {
    set cycles [lrange [power_sequence] 1 end-2]
    set steady 0
    foreach previous [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        if {([lindex $previous 1] ^ [lindex $next 1]) != 15} { incr steady }
    }
    list [llength $cycles] $steady
} -result {23 0}

test power_data {writes go to word 0 with 0x5555 and 0xAAAA in turn, and reads to word 15 of ones} -body {
    lmap cycle [lrange [power_sequence] 1 5] {
        lassign $cycle op address data
        format "%s %d %04X" $op $address $data
    }
} -result {{W 15 FFFF} {W 0 5555} {R 15 0000} {W 0 AAAA} {R 15 0000}}

test read_deck_reads {the read deck's three reads in each mode find bit 0 a zero, a one and a zero} -body {
    set expected [expected_q [read_sequence]]
    list {*}[lmap cycle {3 5 7 9 11 13} {expr {[lindex $expected $cycle] & 1}}] [lsearch -all -index 0 [read_sequence] R]
} -result {0 1 0 0 1 0 {3 5 7 9 11 13}}

test read_deck_modes {the second three reads and the writes before them are self-timed} -body {
    list [lmap entry [read_sequence] {lindex $entry 4}] [has_timed [read_sequence]] [has_timed [pattern_sequence]]
} -result {{0 0 0 0 0 0 0 0 1 1 1 1 1 1} 1 0}

test power_modes {the power deck's second eleven accesses are self-timed and the idle tail is not} -body {
    lmap entry [power_sequence] {lindex $entry 4}
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0}

test timed_driver {SELF_TIMED changes at the clock fall before the first timed cycle} -body {
    events [list [cycle I] [cycle R 0] [cycle R 0 0 0 1] [cycle I]] self_timed
} -result {{{50 0 0} 1} {{70 0 0} 0}}

cleanupTests
