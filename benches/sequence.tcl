# ---------------------------------------------------------------------------
# sequence.tcl    cycle sequences and their input events
# ---------------------------------------------------------------------------

# A cycle is {op address data hold}: op is I (idle), W (write), R (read) or
# B (WE and RE together, which writes); hold 1 stops the clock low for
# hold_us before the cycle.

proc cycle {op {address 0} {data 0} {hold 0}} {
    return [list $op $address $data $hold]
}

proc checkerboard {word} {
    return [expr {$word % 2 ? 0xAAAA : 0x5555}]
}

# ---------------------------------------------------------------------------
# sequences
# ---------------------------------------------------------------------------

# Walking ones are written half by WE and half by WE with RE, and two idle
# cycles follow, so Q is judged through every kind of cycle that must hold it.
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
    lappend cycles [cycle I]
    return $cycles
}

proc power_sequence {} {
    set cycles [list [cycle I]]
    for {set k 0} {$k < 21} {incr k} {
        set word [expr {($k / 2) % 16}]
        if {$k % 2} {
            lappend cycles [cycle R $word]
        } else {
            lappend cycles [cycle W $word [expr {[checkerboard $k] ^ ($k % 4 ? 0xFFFF : 0)}]]
        }
    }
    return $cycles
}

# Each hold parks WBL at the opposite level by writing word 1, whose
# wordlines reach no cell of the slice's column.
proc retention_sequence {} {
    set cycles [list [cycle I]]
    foreach {data park} {0 1 1 0 0 1} {
        lappend cycles [cycle W 0 [expr {1 - $data}]] [cycle R 0] [cycle W 0 $data] [cycle W 1 $park] [cycle R 0 0 1]
    }
    lappend cycles [cycle I]
    return $cycles
}

proc levels_sequence {} {
    return [list [cycle I] [cycle W 0 1] [cycle W 1 0] [cycle R 0 0 1] [cycle W 0 0] [cycle W 1 1] [cycle R 0 0 1] [cycle I]]
}

proc read_sequence {} {
    return [list [cycle I] [cycle W 0 0] [cycle R 0] [cycle W 0 1] [cycle R 0] [cycle W 0 0] [cycle R 0] [cycle I]]
}

proc write_sequence {} {
    return [list [cycle I] [cycle W 0 0] [cycle W 0 1] [cycle I]]
}

# ---------------------------------------------------------------------------
# events
# ---------------------------------------------------------------------------

# Rise time of each cycle as {ns holds}.
proc rises {sequence} {
    set times {}
    set holds 0
    set k 0
    foreach entry $sequence {
        incr holds [lindex $entry 3]
        lappend times [list [expr {20 + 20 * $k}] $holds]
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
    }
    error "no input named $name"
}

# Events {time level}, time being {ns holds sae}. Inputs change 8 ns before
# the rise that registers them.
proc events {sequence name} {
    set found {}
    set last 0
    foreach entry $sequence rise [rises $sequence] {
        lassign $rise ns holds
        switch $name {
            clk {
                lappend found [list [list $ns $holds 0] 1] [list [list [expr {$ns + 10}] $holds 0] 0]
            }
            sae {
                lappend found [list [list $ns $holds 1] 1] [list [list [expr {$ns + 10}] $holds 0] 0]
            }
            default {
                set value [level $entry $name]
                if {$value != $last} {
                    lappend found [list [list [expr {$ns - 8}] $holds 0] $value]
                    set last $value
                }
            }
        }
    }
    return $found
}

# Mask that is 1 while row is not selected for the access kind (R reads, W
# writes), from the second rise on. Sequences with holds have no mask.
proc mask {sequence row kind} {
    set points [list 0 0]
    set level 0
    foreach entry $sequence rise [rises $sequence] {
        lassign $entry op address
        set ns [lindex $rise 0]
        set selected [expr {$address == $row && ($kind eq "R" ? $op eq "R" : $op in {W B})}]
        set wanted [expr {$ns > 20 && !$selected}]
        if {$wanted != $level} {
            lappend points ${ns}n $level [expr {$ns + 0.001}]n $wanted
            set level $wanted
        }
    }
    return [join $points]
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
