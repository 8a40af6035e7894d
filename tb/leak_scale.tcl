# ---------------------------------------------------------------------------
# leak_scale.tcl    write-transistor leakage scale for the refresh bench
# ---------------------------------------------------------------------------

# Reads the model's corner table into a dict of its keys and a list of
# points {sn low high gate cap}.
proc read_tables {text} {
    set number {^-?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    set tables [dict create points {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {$key eq "corner"} {
            dict set tables corner [lindex $values 0]
            continue
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "value $value in the tables is not a number: $line"
            }
        }
        if {$key eq "point"} {
            if {[llength $values] != 5} {
                error "a point needs five values: $line"
            }
            dict lappend tables points $values
        } elseif {[llength $values] == 1} {
            dict set tables $key [lindex $values 0]
        } else {
            error "unparsed line in the tables: $line"
        }
    }
    foreach key {level_one level_zero step_one_mv step_zero_mv read_one_min read_zero_max} {
        if {![dict exists $tables $key]} {
            error "the tables give no $key"
        }
    }
    if {[llength [dict get $tables points]] < 2} {
        error "the tables hold fewer than two points"
    }
    return $tables
}

# one table column at sn, linear between points and flat beyond the ends
proc table_value {points column sn} {
    set first [lindex $points 0]
    if {$sn <= [lindex $first 0]} {
        return [lindex $first $column]
    }
    foreach point [lrange $points 1 end] {
        if {$sn <= [lindex $point 0]} {
            set fraction [expr {($sn - [lindex $first 0]) / ([lindex $point 0] - [lindex $first 0])}]
            return [expr {[lindex $first $column] + $fraction * ([lindex $point $column] - [lindex $first $column])}]
        }
        set first $point
    }
    return [lindex $first $column]
}

# -----------------------------------------------------------------------------
# retention
# -----------------------------------------------------------------------------

# Time in us for a stored level to reach its read threshold, with the write
# bitline opposite and the write transistor's leakage multiplied by scale.
# A cell whose storage node stalls or moves away never fails: 1e30.
proc hold_us {tables value scale} {
    set points [dict get $tables points]
    if {$value == 1} {
        set start [expr {[dict get $tables level_one] + 1e-3 * [dict get $tables step_one_mv]}]
        set end   [dict get $tables read_one_min]
        set leak  1
    } else {
        set start [expr {[dict get $tables level_zero] + 1e-3 * [dict get $tables step_zero_mv]}]
        set end   [dict get $tables read_zero_max]
        set leak  2
    }
    set steps 1000
    set delta [expr {($end - $start) / $steps}]
    if {$delta == 0} {
        return 0.0
    }
    set seconds 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set sn [expr {$start + ($i + 0.5) * $delta}]
        set current [expr {$scale * [table_value $points $leak $sn] + [table_value $points 3 $sn]}]
        set slope [expr {-$current / [table_value $points 4 $sn]}]
        if {$slope * $delta <= 0} {
            return 1e30
        }
        set seconds [expr {$seconds + $delta / $slope}]
    }
    return [expr {$seconds * 1e6}]
}

# the shorter of the two holds
proc retention_us {tables scale} {
    return [expr {min([hold_us $tables 1 $scale], [hold_us $tables 0 $scale])}]
}

# Scale at which the first level is lost after target_us, by bisection on
# its logarithm between 1e-6 and 1e12. The holds shorten as it grows.
proc leak_scale {tables target_us} {
    set low -6.0
    set high 12.0
    if {[retention_us $tables 1e-6] < $target_us} {
        error "a level is lost within $target_us us with the write transistor's leakage removed"
    }
    if {[retention_us $tables 1e12] > $target_us} {
        error "no level is lost within $target_us us at any leakage scale"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[retention_us $tables [expr {10 ** $middle}]] > $target_us} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {10 ** (0.5 * ($low + $high))}]
}
