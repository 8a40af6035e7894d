#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlists.tcl    writes the macro and slice top-level netlists
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# Wire loads of the schematic parts are estimated at 0.2 fF/um from the
# drawn pitches: a column 7.2 um wide and 16 cells of 3.28 um high. The drawn
# column carries its own bitlines and its share of every wordline, so a
# wordline load stands only for columns that are not drawn.
set fF_per_um 0.2
set wire_um {
    wordline 7.2
    predec   60
    strobe   60
    colctl   115
    dq       30
    bitline  60
}

proc load {name {count 1}} {
    global fF_per_um wire_um
    return [format "%.1ff" [expr {$count * [dict get $wire_um $name] * $fF_per_um}]]
}

proc range {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} { lappend names $prefix$i }
    return [join $names]
}

proc banner {out file text} {
    puts $out "* [string repeat - 75]"
    puts $out "* [format %-26s $file] $text"
    puts $out "* [string repeat - 75]"
    puts $out "* Written by scripts/netlists.tcl; edit the script, not this file."
    puts $out ""
}

# Row r's wordlines run across undrawn[r] columns that carry no wire of
# their own.
proc rows {out undrawn} {
    puts $out "* rows"
    for {set r 0} {$r < 16} {incr r} {
        puts $out "xrow$r pa[expr {$r % 4}] pb[expr {$r / 4}] rden wren rwl$r wwl$r VDD VPP VSS andret_row"
    }
    puts $out ""
    if {[tcl::mathfunc::max {*}$undrawn] == 0} return
    puts $out "* estimated wordline wires over undrawn columns"
    for {set r 0} {$r < 16} {incr r} {
        set count [lindex $undrawn $r]
        puts $out "crwl$r rwl$r VSS [load wordline $count]"
        puts $out "cwwl$r wwl$r VSS [load wordline $count]"
    }
    puts $out ""
}

proc predecoders {out} {
    puts $out "* predecoders"
    puts $out "xpda aq0 aq1 pa0 pa1 pa2 pa3 VDD VSS andret_predecoder"
    puts $out "xpdb aq2 aq3 pb0 pb1 pb2 pb3 VDD VSS andret_predecoder"
    puts $out ""
    puts $out "* estimated predecode and strobe wires"
    foreach net {pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3} { puts $out "c$net $net VSS [load predec]" }
    foreach net {rden wren} { puts $out "c$net $net VSS [load strobe]" }
    foreach net {pchb wden saeg} { puts $out "c$net $net VSS [load colctl]" }
    puts $out ""
}

# The replica stands at the far end of the wordlines, so TIMED and DONE run
# the width of the array between it and the control block.
proc replica {out} {
    puts $out "* replica bitline for the self-timed mode"
    puts $out "xrep rden timed pchb done VDD VSS andret_replica"
    foreach net {timed done} { puts $out "c$net $net VSS [load colctl]" }
    puts $out ""
}

# ---------------------------------------------------------------------------
# andret_macro
# ---------------------------------------------------------------------------

set out [open $root/cells/andret_macro.spice w]
banner $out andret_macro.spice "16 x 16 gain-cell macro"
puts $out ".subckt andret_macro CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED VREF [range Q 16] VDD VPP VSS"
puts $out ""
puts $out "* control"
puts $out "xctl CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED [range aq 4] [range dq 16] rden wren pchb wden saeg timed done VDD VSS andret_control"
puts $out ""
predecoders $out
replica $out
rows $out [lrepeat 16 0]
puts $out "* columns"
for {set c 0} {$c < 16} {incr c} {
    puts $out "xcol$c [range wwl 16] [range rwl 16] pchb wden saeg dq$c VREF Q$c VDD VSS andret_column"
}
puts $out ""
puts $out "* estimated data wires"
for {set c 0} {$c < 16} {incr c} { puts $out "cdq$c dq$c VSS [load dq]" }
puts $out ""
puts $out ".ends andret_macro"
close $out

# ---------------------------------------------------------------------------
# andret_slice
# ---------------------------------------------------------------------------

# Column 0 is whole on all 16 rows, so every cell of it is written and read
# through its own row. The 15 other columns appear as their row-0 cell and
# their periphery on the column control lines and VREF, so the strobes and
# VREF see the macro's loads and the sense window matches the macro's. The
# other rows' wordlines carry the wire of those 15 columns but not their
# cells.
set out [open $root/cells/andret_slice.spice w]
banner $out andret_slice.spice "critical slice: column 0 and the rows"
puts $out ".subckt andret_slice CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED VREF Q0 VDD VPP VSS"
puts $out ""
puts $out "* control"
puts $out "xctl CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED [range aq 4] [range dq 16] rden wren pchb wden saeg timed done VDD VSS andret_control"
puts $out ""
predecoders $out
replica $out
rows $out [lrepeat 16 15]
puts $out "* column 0 on all 16 wordlines"
puts $out "xcol [range wwl 16] [range rwl 16] pchb wden saeg dq0 VREF Q0 VDD VSS andret_column"
puts $out "cdq0 dq0 VSS [load dq]"
puts $out ""
puts $out "* columns 1 to 15: the row-0 cell and the periphery of each, on its own"
puts $out "* bitlines as in the macro, each bitline with its wire load, and each"
puts $out "* written from its own registered data bit"
for {set c 1} {$c < 16} {incr c} {
    puts $out "xload$c wwl0 rwl0 lwbl$c lrbl$c lsn$c VSS andret_bitcell"
    puts $out "xlpc$c pchb lrbl$c VDD andret_precharge"
    puts $out "xlsa$c saeg lrbl$c VREF lvrefl$c lq$c VDD VSS andret_sense_amp"
    puts $out "xlwd$c dq$c wden lwbl$c VDD VSS andret_write_driver"
    puts $out "clwbl$c lwbl$c VSS [load bitline]"
    puts $out "clrbl$c lrbl$c VSS [load bitline]"
    puts $out "cdq$c dq$c VSS [load dq]"
}
puts $out ""
puts $out ".ends andret_slice"
close $out
