# ---------------------------------------------------------------------------
# readout.tcl    reads ngspice figures and judges column reads
# ---------------------------------------------------------------------------

# Figures printed as "name = number". Every wanted name must be present and
# numeric; a repeated name keeps its last value, as ngspice prints it.
proc read_values {text wanted} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "figure $name is missing"
        }
        if {![string is double -strict [dict get $values $name]]} {
            error "figure $name is not a number: [dict get $values $name]"
        }
    }
    return $values
}

# Each read k is judged from q_k, rbl_k and vref_k. A one needs Q above 70%
# of VDD, a zero below 30%. The margin is the bitline's distance from VREF
# on the correct side at the sense edge, in mV, and the worst is returned.
proc judge_reads {values expected vdd} {
    set errors 0
    set worst {}
    set k 0
    foreach bit $expected {
        foreach part {q rbl vref} {
            set $part [dict get $values ${part}_$k]
        }
        if {$bit} {
            if {!($q > 0.7 * $vdd)} { incr errors }
            set margin [expr {($vref - $rbl) * 1000}]
        } else {
            if {!($q < 0.3 * $vdd)} { incr errors }
            set margin [expr {($rbl - $vref) * 1000}]
        }
        if {$worst eq "" || $margin < $worst} { set worst $margin }
        incr k
    }
    return [list $errors [format %.1f $worst]]
}

proc read_names {count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names q_$k rbl_$k vref_$k
    }
    return $names
}

proc input_names {count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names input_rbl_$k input_ref_$k
    }
    return $names
}

# The same reads judged at the amplifier's own inputs: the bitline and the
# local reference as the latch parts take the place of RBL and VREF at the
# sense edge.
proc at_inputs {values count} {
    set moved $values
    for {set k 0} {$k < $count} {incr k} {
        dict set moved rbl_$k [dict get $values input_rbl_$k]
        dict set moved vref_$k [dict get $values input_ref_$k]
    }
    return $moved
}

proc level_names {count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} { lappend names level_$k }
    return $names
}

# Storage levels at the start of the reads: the lowest of the ones and the
# highest of the zeros, in volts. Both kinds must be present.
proc start_levels {values expected} {
    set one {}
    set zero {}
    set k 0
    foreach bit $expected {
        set level [dict get $values level_$k]
        if {$bit} {
            if {$one eq "" || $level < $one} { set one $level }
        } else {
            if {$zero eq "" || $level > $zero} { set zero $level }
        }
        incr k
    }
    if {$one eq "" || $zero eq ""} {
        error "start_levels: reads of both a one and a zero are needed"
    }
    return [list $one $zero]
}
