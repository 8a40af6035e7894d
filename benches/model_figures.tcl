# ---------------------------------------------------------------------------
# model_figures.tcl    table file, thresholds and figures of the model bench
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# refresh period
# ---------------------------------------------------------------------------

# P in us from the controller's one PERIOD line, in 20 ns clock cycles.
proc refresh_period_us {path} {
    if {![file readable $path]} {
        error "refresh period: $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set found [regexp -all -line -inline {^\s*parameter\s+int\s+PERIOD\s*=\s*(\d+)\s*;} $text]
    if {[llength $found] == 0} {
        error "refresh period: no 'parameter int PERIOD = N;' line in $path"
    }
    if {[llength $found] > 2} {
        error "refresh period: more than one PERIOD line in $path"
    }
    set cycles [scan [lindex $found 1] %d]
    if {$cycles <= 0} {
        error "refresh period: PERIOD = $cycles in $path"
    }
    return [expr {$cycles * 0.02}]
}

# The margin is taken against the 10 us hold that the transistor rows show
# as well as half the model's retention. The retention search stops at
# 200 us at the hot corners, which alone would pass any period up to 100 us.
proc refresh_margin_us {retention_us period_us {hold_us 10.0}} {
    foreach {name value} [list retention $retention_us period $period_us hold $hold_us] {
        if {![string is double -strict $value] || $value <= 0} {
            error "refresh margin: $name '$value' is not a positive number of us"
        }
    }
    return [expr {min($retention_us / 2.0, $hold_us) - $period_us}]
}

# ---------------------------------------------------------------------------
# read thresholds
# ---------------------------------------------------------------------------

# count levels from low to high. With inner set, both ends are left out.
proc spread {low high count {inner 0}} {
    set levels {}
    if {$inner} {
        for {set k 1} {$k <= $count} {incr k} {
            lappend levels [expr {$low + ($high - $low) * $k / double($count + 1)}]
        }
    } else {
        for {set k 0} {$k < $count} {incr k} {
            lappend levels [expr {$low + ($high - $low) * $k / double($count - 1)}]
        }
    }
    return $levels
}

# Q against VDD: 1 above 70%, 0 below 30%, x between.
proc read_bit {q vdd} {
    if {$q > 0.7 * $vdd} { return 1 }
    if {$q < 0.3 * $vdd} { return 0 }
    return x
}

# The highest level below which every level read zero and the lowest above
# which every level read one, so a band of mixed or undecided reads lies
# between them. Levels may come in any order.
proc split_levels {levels bits} {
    if {[llength $levels] != [llength $bits]} {
        error "[llength $levels] levels against [llength $bits] reads"
    }
    set reads [lsort -real -index 0 [lmap level $levels bit $bits {list $level $bit}]]
    set zero_max {}
    foreach read $reads {
        if {[lindex $read 1] ne "0"} { break }
        set zero_max [lindex $read 0]
    }
    set one_min {}
    foreach read [lreverse $reads] {
        if {[lindex $read 1] ne "1"} { break }
        set one_min [lindex $read 0]
    }
    if {$zero_max eq ""} { error "the lowest level did not read zero" }
    if {$one_min eq ""} { error "the highest level did not read one" }
    return [list $zero_max $one_min]
}

# ---------------------------------------------------------------------------
# leakage at 3 sigma
# ---------------------------------------------------------------------------

# MW's channel current against WWL, as pairs {Vg I} in steps of shift from
# the hold bias up. A threshold lower by shift multiplies the current as
# one step up WWL does, and this is taken at the first point where the
# channel carries at least floor, the hold bias itself where it can be
# resolved.
proc leak_factor {currents floor shift} {
    set previous {}
    foreach pair $currents {
        lassign $pair gate current
        if {$previous ne ""} {
            lassign $previous gate0 current0
            if {abs($gate - $gate0 - $shift) > 0.01 * $shift} {
                error "WWL steps of [expr {$gate - $gate0}] V against a shift of $shift V"
            }
            if {$current0 >= $floor} {
                set factor [expr {$current / $current0}]
                set swing [expr {$shift / log10($factor)}]
                if {$factor <= 1 || $swing < 0.055 || $swing > 0.3} {
                    error "MW's current rises [format %.3g $factor] times in $shift V, no subthreshold slope"
                }
                return $factor
            }
        }
        set previous $pair
    }
    error "MW carries under $floor A over the whole WWL sweep"
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# The worse of the one and the zero, |model droop - column droop| in mV.
proc droop_error_mv {column model} {
    set worst {}
    foreach level {one zero} {
        set droop_column [expr {[dict get $column ${level}_after] - [dict get $column ${level}_start]}]
        set droop_model  [expr {[dict get $model ${level}_after]  - [dict get $model ${level}_start]}]
        set error [expr {abs($droop_model - $droop_column) * 1000}]
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    return $worst
}

# C_SN at an SN level, linear between the points of the table deck and
# held beyond its ends
proc cap_at {points level} {
    set previous {}
    foreach row $points {
        if {[lindex $row 0] >= $level} {
            if {$previous eq ""} { return [lindex $row 4] }
            lassign $previous sn0 - - - cap0
            lassign $row sn1 - - - cap1
            return [expr {$cap0 + ($cap1 - $cap0) * ($level - $sn0) / ($sn1 - $sn0)}]
        }
        set previous $row
    }
    return [lindex $points end 4]
}

# ---------------------------------------------------------------------------
# table file
# ---------------------------------------------------------------------------

set table_keys {corner vdd vpp temp level_one level_zero step_one_mv step_zero_mv charge_one_fc
                charge_zero_fc wbl_rise_mv wbl_fall_mv pair_coupling across_coupling read_one_min
                read_zero_max clk_to_q_ns}

# The text of a corner's table file. values holds every key of table_keys,
# and each of points is {SN I_gate I_low I_high C}, the currents at SN with
# WBL at SN, low and high.
proc format_tables {values points header} {
    global table_keys
    set lines {}
    foreach line $header { lappend lines "# $line" }
    lappend lines ""
    foreach key $table_keys {
        if {![dict exists $values $key]} {
            error "table value $key is missing"
        }
        set value [dict get $values $key]
        if {$key ne "corner" && ![string is double -strict $value]} {
            error "table value $key is not a number: $value"
        }
        lappend lines [format "%-15s %s" $key $value]
    }
    lappend lines "" "# point  SN (V)  I_MW WBL low (A)  I_MW WBL high (A)  I_G (A)  C_SN (F)"
    foreach row $points {
        lassign $row sn gate low high cap
        lappend lines [format "point %7.3f %12.4e %12.4e %12.4e %12.4e" \
            $sn [expr {$low - $gate}] [expr {$high - $gate}] $gate $cap]
    }
    return "[join $lines \n]\n"
}
