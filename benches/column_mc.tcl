#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# column_mc.tcl    column reads from post-hold levels, one sample
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/readout.tcl
source $here/ngspice.tcl

signoff_env {DIR HEADER NETLIST VDD VPP}

# ---------------------------------------------------------------------------
# post-hold levels and sense window
# ---------------------------------------------------------------------------

set levels [read_values [simulate hold [deck_body hold]] {one_after zero_after}]
set window [read_values [simulate window [deck_body window]] {rwl_delay_ns window_ns}]
foreach name {one_after zero_after} { set $name [dict get $levels $name] }
foreach name {rwl_delay_ns window_ns} { set $name [dict get $window $name] }

# ---------------------------------------------------------------------------
# column reads
# ---------------------------------------------------------------------------

# Reads follow the slice's timing: RWL rises rwl_delay_ns after each cycle
# start and the sense enable window_ns after RWL, so the column sees the
# same sense window as the macro at this corner and sample.
proc drive {name cell rises falls} {
    set points [list 0 {{vdd}}]
    foreach rise $rises fall $falls {
        lappend points ${rise}n {{vdd}} [expr {$rise + 0.1}]n 0 ${fall}n 0 [expr {$fall + 0.1}]n {{vdd}}
    }
    return "x$name $name ${name}_s vdrv 0 $cell\nv$name ${name}_s 0 pwl([join $points])"
}

proc column_deck {invert} {
    global one_after zero_after rwl_delay_ns window_ns
    set lines {}
    lappend lines "vvdd vdd 0 {vdd}" "vdrv vdrv 0 {vdd}" "vref vrefs 0 {vdd-0.15}" "rref vrefs vref 1k"
    lappend lines "xlo lo vdd 0 sg13g2_tielo"
    set starts {}
    for {set k 0} {$k < 16} {incr k} { lappend starts [expr {20 + 20 * $k}] }
    set rwl {}
    for {set k 0} {$k < 16} {incr k} {
        set start [lindex $starts $k]
        lappend lines [drive rwl$k sg13g2_inv_1 [expr {$start + $rwl_delay_ns}] [expr {$start + 10 + $rwl_delay_ns}]]
        lappend rwl rwl$k
    }
    lappend lines [drive pchb sg13g2_inv_1 [lmap s $starts {expr {$s - 0.2}}] [lmap s $starts {expr {$s + 10.5 + $rwl_delay_ns}}]]
    lappend lines [drive sae sg13g2_inv_1 [lmap s $starts {expr {$s + $rwl_delay_ns + $window_ns}}] [lmap s $starts {expr {$s + 10}}]]
    lappend lines "xdut [lrepeat 16 lo] [join $rwl] pchb lo sae lo vref q vdd 0 andret_column"
    lappend lines "xbq qo q vdrv 0 sg13g2_buf_1" "cbq qo 0 10f"
    set expected {}
    for {set k 0} {$k < 16} {incr k} {
        set bit [expr {(($k % 2) == 0) ^ $invert}]
        lappend expected $bit
        lappend lines ".ic v(xdut.sn$k)=[expr {$bit ? $one_after : $zero_after}]"
    }
    lappend lines ".option method=trap klu"
    lappend lines ".save v(vdd) v(q) v(sae) v(vref) v(xdut.rbl) v(xdut.vrefl) v(xdut.xsa_outa) v(xdut.xsa_outb)"
    lappend lines ".tran 0.1n [expr {20 + 20 * 16}]n 0 0.5n"
    lappend lines ".control" "run" "meas tran vdd_level find v(vdd) at=5n" "let half = vdd_level/2" "set half = \"\$&half\""
    lappend lines "let tenth = vdd_level/10" "set tenth = \"\$&tenth\""
    lappend lines "let latch_split = abs(v(xdut.xsa_outa) - v(xdut.xsa_outb))"
    for {set k 0} {$k < 16} {incr k} {
        set start [lindex $starts $k]
        lappend lines "meas tran q_$k find v(q) at=[expr {$start + 19}]n"
        lappend lines "meas tran sense_$k when v(sae)=\$half rise=1 td=${start}n"
        lappend lines "set sense = \"\$&sense_$k\""
        lappend lines "meas tran rbl_$k find v(xdut.rbl) at=\$sense"
        lappend lines "meas tran vref_$k find v(vref) at=\$sense"
        lappend lines "meas tran part_$k when latch_split=\$tenth rise=1 td=\$sense"
        lappend lines "set part = \"\$&part_$k\""
        lappend lines "meas tran input_rbl_$k find v(xdut.rbl) at=\$part"
        lappend lines "meas tran input_ref_$k find v(xdut.vrefl) at=\$part"
    }
    lappend lines ".endc"
    return [list [join $lines \n] $expected]
}

set errors 0
set worst {}
set worst_input {}
foreach invert {0 1} {
    lassign [column_deck $invert] body expected
    set values [read_values [simulate column$invert $body] [concat [read_names 16] [input_names 16]]]
    lassign [judge_reads $values $expected $vdd] count margin
    set input [lindex [judge_reads [at_inputs $values 16] $expected $vdd] 1]
    incr errors $count
    if {$worst eq "" || $margin < $worst} { set worst $margin }
    if {$worst_input eq "" || $input < $worst_input} { set worst_input $input }
}

puts "read_errors = $errors"
puts "margin_mv = [format %.1f $worst]"
puts "input_mv = [format %.1f $worst_input]"
puts "one_level_mv = [format %.1f [expr {$one_after * 1000}]]"
puts "zero_level_mv = [format %.1f [expr {$zero_after * 1000}]]"
puts "window_ns = [format %.3f $window_ns]"
