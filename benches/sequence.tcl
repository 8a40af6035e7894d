# ---------------------------------------------------------------------------
# sequence.tcl    cycle sequences and their input events
# ---------------------------------------------------------------------------

# A cycle is {op address data hold timed}: op is I (idle), W (write), R
# (read) or B (WE and RE together, which writes); hold 1 stops the clock low
# for hold_us before the cycle; timed 1 sets SELF_TIMED for the cycle.

proc cycle {op {address 0} {data 0} {hold 0} {timed 0}} {
    return [list $op $address $data $hold $timed]
}

# The same cycles with SELF_TIMED set.
proc timed {cycles} {
    return [lmap entry $cycles {lreplace $entry 4 4 1}]
}

# Whether any cycle sets SELF_TIMED.
proc has_timed {sequence} {
    foreach entry $sequence {
        if {[lindex $entry 4]} { return 1 }
    }
    return 0
}

proc checkerboard {word} {
    return [expr {$word % 2 ? 0xAAAA : 0x5555}]
}

# ---------------------------------------------------------------------------
# sequences
# ---------------------------------------------------------------------------

# Walking ones are written half by WE and half by WE with RE, and two idle
# cycles follow, so Q is judged through every kind of cycle that must hold it.
# A word of ones and a word of zeros end the pattern, read with every
# address bit and every Q switching.
proc pattern_sequence {} {
    set cycles [list [cycle I]]
    foreach invert {0 1} {
        for {set w 0} {$w < 16} {incr w} {
            lappend cycles [cycle W $w [expr {[checkerboard $w] ^ ($invert ? 0xFFFF : 0)}]]
        }
        for {set w 0} {$w < 16} {incr w} { lappend cycles [cycle R $w] }
    }
    for {set w 0} {$w < 16} {incr w} {
        lappend cycles [cycle [expr {$w < 8 ? "W" : "B"}] $w [expr {1 << $w}]]
    }
    lappend cycles [cycle I] [cycle I]
    for {set w 0} {$w < 16} {incr w} { lappend cycles [cycle R $w] }
    lappend cycles [cycle W 15 0xFFFF] [cycle W 0 0] [cycle R 15] [cycle R 0]
    lappend cycles [cycle I]
    return $cycles
}

# Writes go to word 0 and reads to word 15, so every address register and
# both predecoders switch every cycle. Word 15 holds ones, the read that
# discharges every RBL, and the written data is inverted on each write, so
# every WBL and every written cell swings. The bench averages cycles 5 to
# 12, and cycle 13 is still a write because its inputs change 10 ns before
# its rise, inside cycle 12.
# The same 11 cycles then run in the self-timed mode, averaged over cycles
# 16 to 23, and cycle 24 is the edge cycle of that window.
proc power_sequence {} {
    set alternating {}
    for {set k 0} {$k < 22} {incr k} {
        if {$k % 2} {
            lappend alternating [cycle R 15]
        } else {
            lappend alternating [cycle W 0 [expr {$k % 4 ? 0xAAAA : 0x5555}]]
        }
    }
    set cycles [concat [list [cycle I] [cycle W 15 0xFFFF]] [lrange $alternating 0 10] [timed [lrange $alternating 11 end]]]

    # two idle cycles with the clock running, for the power between refreshes
    lappend cycles [cycle I] [cycle I]
    return $cycles
}

# Words 1 to 15 are written with ones first, so the cell under test shares
# its bitline with 15 leaking ones. Each hold parks WBL at the opposite level
# by a write to another word: a one to word 1, which holds a one already, or
# a zero to word 15 for the one's hold, which the next hold writes back.
proc retention_sequence {} {
    set cycles [list [cycle I]]
    for {set w 1} {$w < 16} {incr w} { lappend cycles [cycle W $w 1] }
    foreach {data park word} {0 1 1 1 0 15 0 1 15} {
        lappend cycles [cycle W 0 [expr {1 - $data}]] [cycle R 0] [cycle W 0 $data] [cycle W $word $park] [cycle R 0 0 1]
    }
    lappend cycles [cycle I]
    return $cycles
}

proc powerup_sequence {} {
    return [list [cycle I 0 0 1] [cycle W 0 1] [cycle R 0] [cycle W 0 0] [cycle R 0]]
}

proc window_sequence {} {
    return [list [cycle I] [cycle R 0]]
}

# The write to word 15 and back to word 0 swings every address bit, for the
# strobe's ratio to the address path. The first read takes a zero beside 15
# ones, the largest kick of the other amplifiers on VREF. Each timed read
# follows a write of the same data, so the write driver lets go of a driven
# bitline at its rise. The timed one is read in a word of ones and the timed
# zero in a word of zeros, the worst neighbours of each. The three reads
# then run again in the self-timed mode.
proc read_sequence {} {
    set reads [list [cycle W 0 0xFFFE] [cycle R 0] [cycle W 0 0xFFFF] [cycle R 0] [cycle W 0 0] [cycle R 0]]
    return [concat [list [cycle I] [cycle W 15 0]] $reads [timed $reads]]
}

proc write_sequence {} {
    return [list [cycle I] [cycle W 0 0] [cycle W 0 1] [cycle I]]
}

# ---------------------------------------------------------------------------
# events
# ---------------------------------------------------------------------------

# Clock period in ns. The clock falls half a period after each rise, and the
# inputs change with that fall.
set period 20

# Rise time of each cycle as {ns holds}.
proc rises {sequence} {
    global period
    set times {}
    set holds 0
    set k 0
    foreach entry $sequence {
        incr holds [lindex $entry 3]
        lappend times [list [expr {$period + $period * $k}] $holds]
        incr k
    }
    return $times
}

proc level {entry name} {
    lassign $entry op address data
    switch -regexp -matchvar match -- $name {
        {^we$} { return [expr {$op in {W B}}] }
        {^re$} { return [expr {$op in {R B}}] }
        {^a(\d+)$} { return [expr {($address >> [lindex $match 1]) & 1}] }
        {^d(\d+)$} { return [expr {($data >> [lindex $match 1]) & 1}] }
        {^self_timed$} { return [lindex $entry 4] }
    }
    error "no input named $name"
}

# Events {time level}, time being {ns holds sae}. Inputs change at the clock's
# fall, 10 ns before the rise that registers them, so their edges share the
# clock's time points; a separate change 2 ns later cost the pattern bench
# 9% of its Newton iterations.
proc events {sequence name} {
    global period
    set half [expr {$period / 2}]
    set lead $half
    set found {}
    set last 0
    foreach entry $sequence rise [rises $sequence] {
        lassign $rise ns holds
        switch $name {
            clk {
                lappend found [list [list $ns $holds 0] 1] [list [list [expr {$ns + $half}] $holds 0] 0]
            }
            sae {
                lappend found [list [list $ns $holds 1] 1] [list [list [expr {$ns + $half}] $holds 0] 0]
            }
            default {
                set value [level $entry $name]
                if {$value != $last} {
                    lappend found [list [list [expr {$ns - $lead}] $holds 0] $value]
                    set last $value
                }
            }
        }
    }
    return $found
}

# Windows {from to} in ns in which a row is selected for the access kind (R
# reads, W writes). Sequences with holds are not supported.
proc selected {sequence row kind} {
    set windows {}
    foreach entry $sequence rise [rises $sequence] {
        lassign $entry op address
        if {[lindex $rise 1]} { error "selected: sequence has holds" }
        set ns [lindex $rise 0]
        if {$address == $row && ($kind eq "R" ? $op eq "R" : $op in {W B})} {
            lappend windows [list $ns [expr {$ns + 20}]]
        }
    }
    return $windows
}

# Expected Q at the end of every cycle, -1 until the first read.
proc expected_q {sequence} {
    set memory [dict create]
    set q -1
    set found {}
    foreach entry $sequence {
        lassign $entry op address data
        switch $op {
            W - B { dict set memory $address $data }
            R { set q [dict get $memory $address] }
        }
        lappend found $q
    }
    return $found
}
