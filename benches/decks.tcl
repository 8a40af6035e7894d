#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# decks.tcl    writes the macro and slice testbench decks
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/sequence.tcl

# power-up ramp of every supply and source
set ramp 2n

# ---------------------------------------------------------------------------
# common deck parts
# ---------------------------------------------------------------------------

proc header {out file text} {
    puts $out "* $file: $text"
    puts $out "* Written by benches/decks.tcl; edit the script, not this file."
    puts $out ""
}

# Supplies of the device under test and of the bench's own drivers are
# separate, so the power bench sees only the macro.
# The registers have no reset, so the operating point is not unique and
# Newton finds none. Every deck powers up from zero instead (uic), and the
# first cycle is idle.
proc supplies {out} {
    global ramp
    puts $out "* supplies"
    puts $out ".param vpp=3.3 tsae=3n"
    puts $out "vvdd  vdd  0 pwl(0 0 $ramp {vdd})"
    puts $out "vvpp  vpp  0 pwl(0 0 $ramp {vpp})"
    puts $out "vdrv  vdrv 0 pwl(0 0 $ramp {vdd})"
    puts $out ""
    puts $out "* reference through its source resistance, up with the supply"
    puts $out "vref  vrefs 0 pwl(0 0 $ramp {vdd-0.15})"
    puts $out "rref  vrefs vref 1k"
    puts $out ""
}

# Every input is a PWL source behind a kit inverter, so the macro sees real
# edges and a real source impedance. The source carries the inverse level.
proc drivers {out names sequence} {
    puts $out "* inputs through kit inverters"
    foreach name $names {
        set cell [expr {$name eq "clk" ? "sg13g2_inv_4" : "sg13g2_inv_1"}]
        puts $out "x$name $name ${name}_s vdrv 0 $cell"
        puts $out "v$name ${name}_s 0 pwl([pwl [events $sequence $name]])"
    }
    puts $out ""
}

proc outputs {out names} {
    puts $out "* outputs into a kit buffer and 10 fF"
    foreach name $names {
        puts $out "xb$name ${name}_o $name vdrv 0 sg13g2_buf_1"
        puts $out "cb$name ${name}_o 0 10f"
    }
    puts $out ""
}

proc includes {out files} {
    foreach file $files { puts $out ".include ../cells/$file" }
    puts $out ""
}

# Time of a cycle event as an ngspice expression; holds scale with hold_us.
proc at {time} {
    lassign $time ns holds sae
    set text "${ns}e-9"
    if {$holds} { append text "+$holds*hold_us*1e-6" }
    if {$sae} { append text "+tsae" }
    return "{$text}"
}

# Sources rise with the supplies, so no input stands above a rail that is
# still powering up.
proc pwl {events} {
    global ramp
    set points [list 0 0 $ramp "{vdd}"]
    foreach event $events {
        lassign $event time level
        set source [expr {$level ? 0 : "{vdd}"}]
        lassign $time ns holds sae
        lappend points [at $time] [lindex $points end] [at [list [expr {$ns + 0.1}] $holds $sae]] $source
    }
    return [join $points]
}

# The control block finds each cycle by counting clock rises, so the checks
# hold for any hold length.
proc find_cycles {out} {
    puts $out "meas tran vdd_level find v(vdd) at=5n"
    puts $out "let half = vdd_level/2"
    puts $out "set half = \"\$&half\""
}

proc cycle_time {out name cycle offset} {
    puts $out "meas tran ${name}_clk when v(clk)=\$half rise=$cycle"
    puts $out "let $name = ${name}_clk + $offset"
    puts $out "set $name = \"\$&$name\""
}

# ---------------------------------------------------------------------------
# measurement pieces
# ---------------------------------------------------------------------------

# Q is judged at the end of every cycle from the first read on, so a Q that
# changes on a write, idle or WE-and-RE cycle counts as an error too. A level
# between 30% and 70% of VDD counts as an error in either case.
proc checks {out sequence} {
    set times {}
    set words {}
    set cycle 0
    foreach expected [expected_q $sequence] {
        incr cycle
        if {$expected < 0} continue
        lappend times [expr {$cycle * 20 + 19}]n
        lappend words $expected
    }
    puts $out "compose check_time values [join $times]"
    for {set b 0} {$b < 16} {incr b} {
        puts $out "compose expect$b values [join [lmap word $words {expr {($word >> $b) & 1}}]]"
    }
    puts $out "let bit_errors = 0"
    puts $out "let index = 0"
    puts $out "while index lt length(check_time)"
    puts $out "  let now = check_time\[index\]"
    puts $out "  set now = \"\$&now\""
    for {set b 0} {$b < 16} {incr b} {
        puts $out "  meas tran level find v(q$b) at=\$now"
        puts $out "  let high = level gt 0.7*vdd_level"
        puts $out "  let low = level lt 0.3*vdd_level"
        puts $out "  let bit_errors = bit_errors + 1 - (high and expect$b\[index\]) - (low and (expect$b\[index\] eq 0))"
    }
    puts $out "  let index = index + 1"
    puts $out "end"
    puts $out "let checked_bits = 16*length(check_time)"
    puts $out "echo \"bit_errors = \$&bit_errors\""
    puts $out "echo \"checked_bits = \$&checked_bits\""
}

proc glitches {out} {
    puts $out "let rwl_unselected_mv = 0"
    puts $out "let wwl_unselected_mv = 0"
    for {set r 0} {$r < 16} {incr r} {
        puts $out "let peak = vecmax(v(xdut.rwl$r)*v(mr$r))*1000"
        puts $out "if peak gt rwl_unselected_mv"
        puts $out "  let rwl_unselected_mv = peak"
        puts $out "end"
        puts $out "let peak = vecmax(v(xdut.wwl$r)*v(mw$r))*1000"
        puts $out "if peak gt wwl_unselected_mv"
        puts $out "  let wwl_unselected_mv = peak"
        puts $out "end"
    }
    puts $out "echo \"rwl_unselected_mv = \$&rwl_unselected_mv\""
    puts $out "echo \"wwl_unselected_mv = \$&wwl_unselected_mv\""
}

proc vref_sag {out sequence} {
    set first [lsearch -exact [lmap cycle $sequence {lindex $cycle 0}] R]
    set rest [expr {($first + 1) * 20 + 2}]
    puts $out "meas tran vref_rest find v(vref) at=${rest}n"
    puts $out "meas tran vref_low min v(vref) from=${rest}n to=[expr {([llength $sequence] + 1) * 20}]n"
    puts $out "let vref_sag_mv = (vref_rest - vref_low)*1000"
    puts $out "echo \"vref_sag_mv = \$&vref_sag_mv\""
}

# Storage level at the end of the parking cycle and just before the read.
proc hold_levels {out name cycle} {
    global sn
    cycle_time $out ${name}_park [expr {$cycle - 1}] 19n
    cycle_time $out ${name}_start $cycle 0
    puts $out "let ${name}_end = ${name}_start - 0.5n"
    puts $out "set ${name}_end = \"\$&${name}_end\""
    puts $out "meas tran ${name}_before find $sn at=\$${name}_park"
    puts $out "meas tran ${name}_after find $sn at=\$${name}_end"
}

proc read_check {out name cycle expected} {
    global sn
    puts $out "let ${name}_judge = ${name}_start + 19n"
    puts $out "set ${name}_judge = \"\$&${name}_judge\""
    puts $out "meas tran ${name}_q find v(q0) at=\$${name}_judge"
    if {$expected} {
        puts $out "let read_errors = read_errors + (${name}_q lt 0.7*vdd_level)"
    } else {
        puts $out "let read_errors = read_errors + (${name}_q gt 0.3*vdd_level)"
        puts $out "meas tran ${name}_peak max $sn from=\$${name}_start to=\$${name}_judge"
        puts $out "let ${name}_peak_mv = ${name}_peak*1000"
    }
    margin $out $name
}

# Sense margin at the gated sense-enable's 50% point, positive when the
# bitline is on the correct side of VREF.
proc margin {out name} {
    global rbl
    puts $out "meas tran ${name}_sense when v(xdut.saeg)=\$half rise=1 td=\$${name}_start"
    puts $out "let ${name}_sense_at = ${name}_sense"
    puts $out "set ${name}_sense_at = \"\$&${name}_sense_at\""
    puts $out "meas tran ${name}_rbl find $rbl at=\$${name}_sense_at"
    puts $out "meas tran ${name}_vref find v(vref) at=\$${name}_sense_at"
    if {[string match one* $name]} {
        puts $out "let ${name}_margin_mv = (${name}_vref - ${name}_rbl)*1000"
    } else {
        puts $out "let ${name}_margin_mv = (${name}_rbl - ${name}_vref)*1000"
    }
}

# ---------------------------------------------------------------------------
# pattern and power: whole macro
# ---------------------------------------------------------------------------

proc macro_deck {file text sequence body} {
    global here
    set out [open $here/$file w]
    header $out $file $text
    includes $out {andret_macro.spice}
    supplies $out
    set inputs [list clk a0 a1 a2 a3]
    for {set b 0} {$b < 16} {incr b} { lappend inputs d$b }
    lappend inputs we re sae
    drivers $out $inputs $sequence
    set q {}
    for {set b 0} {$b < 16} {incr b} { lappend q q$b }
    puts $out "xdut [lrange $inputs 0 end-3] we re sae vref [join $q] vdd vpp 0 andret_macro"
    puts $out ""
    outputs $out $q
    eval $body
    close $out
}

set pattern [pattern_sequence]
macro_deck pattern.sp "checkerboard, inverse and walking ones on the macro" $pattern {
    set stop [expr {([llength $sequence] + 1) * 20}]
    puts $out "* unselected-row masks for the wordline glitch check"
    for {set r 0} {$r < 16} {incr r} {
        puts $out "vmr$r mr$r 0 pwl([mask $sequence $r R])"
        puts $out "vmw$r mw$r 0 pwl([mask $sequence $r W])"
    }
    puts $out ""
    puts $out ".save v(clk) v(vdd) v(vref) [join [lmap b $q {string cat v($b)}]]"
    puts $out ".save [join [lmap r [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 end] {string cat v(xdut.rwl$r) " " v(xdut.wwl$r) " " v(mr$r) " " v(mw$r)}]]"
    puts $out ".tran 0.1n ${stop}n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    puts $out "run"
    find_cycles $out
    checks $out $sequence
    glitches $out
    vref_sag $out $sequence
    puts $out ".endc"
    puts $out ".end"
}

set power [power_sequence]
macro_deck power.sp "macro power at 50 MHz, alternating write and read" $power {
    set stop [expr {([llength $sequence] + 1) * 20}]
    puts $out ".save v(clk) v(vdd) i(vvdd) i(vvpp)"
    puts $out ".tran 0.1n ${stop}n 0 0.5n uic"
    puts $out ""
    puts $out "* whole cycles after the first four"
    set from [expr {(4 + 1) * 20}]
    set to [expr {$from + 16 * 20}]
    puts $out ".meas tran vdd_current avg i(vvdd) from=${from}n to=${to}n"
    puts $out ".meas tran vpp_current avg i(vvpp) from=${from}n to=${to}n"
    puts $out ".meas tran vdd_uw param='-vdd_current*vdd*1e6'"
    puts $out ".meas tran vpp_uw param='-vpp_current*vpp*1e6'"
    puts $out ".meas tran total_uw param='vdd_uw+vpp_uw'"
    puts $out ".end"
}

# ---------------------------------------------------------------------------
# retention, read and write: critical slice
# ---------------------------------------------------------------------------

proc slice_deck {file text sequence body} {
    global here sn rbl
    set out [open $here/$file w]
    header $out $file $text
    includes $out {andret_slice.spice}
    supplies $out
    drivers $out {clk a0 a1 a2 a3 d0 we re sae} $sequence
    puts $out "xdut clk a0 a1 a2 a3 d0 we re sae vref q0 vdd vpp 0 andret_slice"
    puts $out ""
    outputs $out q0
    eval $body
    close $out
}

set sn  "v(xdut.xcol.xcell0.sn)"
set rbl "v(xdut.xcol.rbl)"

set retention [retention_sequence]
slice_deck retention.sp "three holds of hold_us with the clock stopped" $retention {
    puts $out ".param hold_us=10"
    puts $out ""
    puts $out "* cells 1 to 15 of the column start as freshly written ones"
    for {set r 1} {$r < 16} {incr r} { puts $out ".ic v(xdut.xcol.xcell$r.sn)={vdd}" }
    puts $out ""
    puts $out ".save v(clk) v(vdd) v(vref) v(q0) $sn $rbl v(xdut.saeg) v(xdut.rwl0)"
    puts $out ".tran 0.1n [at [list [expr {([llength $sequence] + 1) * 20}] 3 0]] 0 20n uic"
    puts $out ""
    puts $out ".control"
    puts $out "run"
    find_cycles $out
    puts $out "let read_errors = 0"
    foreach {name cycle expected} {zero_among_ones 6 0 one 11 1 zero 16 0} {
        hold_levels $out $name $cycle
        read_check $out $name $cycle $expected
    }
    puts $out "let one_droop_mv = (one_before - one_after)*1000"
    puts $out "let zero_rise_mv = (zero_after - zero_before)*1000"
    puts $out "let zero_among_ones_rise_mv = (zero_among_ones_after - zero_among_ones_before)*1000"
    foreach name {read_errors one_droop_mv zero_rise_mv zero_among_ones_rise_mv one_after zero_after zero_among_ones_after
                  zero_peak_mv zero_among_ones_peak_mv one_margin_mv zero_margin_mv zero_among_ones_margin_mv} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}

set read [read_sequence]
slice_deck read.sp "read access after a read of the opposite data" $read {
    puts $out ".save v(clk) v(vdd) v(vref) v(q0) $sn $rbl v(xdut.saeg) v(xdut.rwl0)"
    puts $out ".tran 0.1n [expr {([llength $sequence] + 1) * 20}]n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    puts $out "run"
    find_cycles $out
    foreach {name cycle edge} {one 5 rise zero 7 fall} {
        cycle_time $out ${name}_start $cycle 0
        puts $out "meas tran ${name}_rwl when v(xdut.rwl0)=\$half rise=1 td=\$${name}_start"
        puts $out "meas tran ${name}_q when v(q0)=\$half $edge=1 td=\$${name}_start"
        puts $out "let ${name}_access_ns = (${name}_q - ${name}_rwl)*1e9"
        margin $out $name
    }
    puts $out "let access_ns = one_access_ns"
    puts $out "if zero_access_ns gt access_ns"
    puts $out "  let access_ns = zero_access_ns"
    puts $out "end"
    puts $out "let window_ns = (one_sense - one_rwl)*1e9"
    foreach name {access_ns one_access_ns zero_access_ns one_margin_mv zero_margin_mv window_ns} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}

set write [write_sequence]
slice_deck write.sp "a one written over a zero" $write {
    puts $out ".save v(clk) v(vdd) v(xdut.wwl0) $sn"
    puts $out ".tran 0.1n [expr {([llength $sequence] + 1) * 20}]n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    puts $out "run"
    find_cycles $out
    cycle_time $out start 3 0
    puts $out "let high_end = start + 9n"
    puts $out "set high_end = \"\$&high_end\""
    puts $out "meas tran wwl_peak max v(xdut.wwl0) from=\$start to=\$high_end"
    puts $out "let wwl_half = wwl_peak/2"
    puts $out "set wwl_half = \"\$&wwl_half\""
    puts $out "meas tran wwl_rise when v(xdut.wwl0)=\$wwl_half rise=1 td=\$start"
    puts $out "let settle = wwl_rise + 3n"
    puts $out "set settle = \"\$&settle\""
    puts $out "meas tran sn_settled find $sn at=\$settle"
    puts $out "let settle_error_mv = (vdd_level - sn_settled)*1000"
    puts $out "echo \"settle_error_mv = \$&settle_error_mv\""
    puts $out ".endc"
    puts $out ".end"
}

# Post-hold levels and the slice's own sense window, for the column
# mismatch bench.
set levels [levels_sequence]
slice_deck levels.sp "post-hold storage levels and sense window" $levels {
    puts $out ".param hold_us=10"
    puts $out ".save v(clk) v(vdd) v(vref) v(q0) $sn $rbl v(xdut.saeg) v(xdut.rwl0)"
    puts $out ".tran 0.1n [at [list [expr {([llength $sequence] + 1) * 20}] 2 0]] 0 20n uic"
    puts $out ""
    puts $out ".control"
    puts $out "run"
    find_cycles $out
    foreach {name cycle} {one 4 zero 7} {
        hold_levels $out $name $cycle
    }
    puts $out "meas tran one_rwl when v(xdut.rwl0)=\$half rise=1 td=\$one_start"
    margin $out one
    puts $out "let rwl_delay_ns = (one_rwl - one_start)*1e9"
    puts $out "let window_ns = (one_sense - one_rwl)*1e9"
    foreach name {one_after zero_after rwl_delay_ns window_ns one_margin_mv} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}
