#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlists.tcl    writes the macro and slice top-level netlists
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# Wire loads that no drawn block carries are estimated at 0.2 fF/um from
# the drawn array: columns 3.24 um wide, cores 76 um tall, the row buses 65 um
# long, and the control block in the corner above the predecoders. In the
# slice a wordline load stands only for columns that are not drawn.
set fF_per_um 0.2
set wire_um {
    wordline     3.24
    predec       75
    strobe       85
    colctl       75
    wden         165
    replica      140
    dq           110
    bitline      70
    link_near    20
    link_far     110
    link_replica 140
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
    foreach net {pchb saeg} { puts $out "c$net $net VSS [load colctl]" }
    puts $out "cwden wden VSS [load wden]"
    puts $out ""
}

# The replica stands at the far end of the wordlines, so TIMED and DONE run
# the width of the array between it and the control block.
proc replica {out} {
    puts $out "* replica bitline for the self-timed mode"
    puts $out "xrep rden timed pchb done VDD VSS andret_replica"
    foreach net {timed done} { puts $out "c$net $net VSS [load replica]" }
    puts $out ""
}

# ---------------------------------------------------------------------------
# andret_array
# ---------------------------------------------------------------------------

# Everything below the control block is drawn, so the array carries no
# estimated wire. The replica sits beyond column 15.
set out [open $root/cells/andret_array.spice w]
banner $out andret_array.spice "drawn core: columns, rows, replica, predecoders"
puts $out ".subckt andret_array [range AQ 4] RDEN WREN PCHB WDEN SAEG TIMED DONE [range D 16] VREF [range Q 16] VDD VPP VSS"
puts $out ""
puts $out "* predecoders"
puts $out "xpda AQ0 AQ1 pa0 pa1 pa2 pa3 VDD VSS andret_predecoder"
puts $out "xpdb AQ2 AQ3 pb0 pb1 pb2 pb3 VDD VSS andret_predecoder"
puts $out ""
puts $out "* rows"
for {set r 0} {$r < 16} {incr r} {
    puts $out "xrow$r pa[expr {$r % 4}] pb[expr {$r / 4}] RDEN WREN rwl$r wwl$r VDD VPP VSS andret_row"
}
puts $out ""
puts $out "* columns"
for {set c 0} {$c < 16} {incr c} {
    puts $out "xcol$c [range wwl 16] [range rwl 16] PCHB WDEN SAEG D$c VREF Q$c VDD VSS andret_column"
}
puts $out ""
puts $out "* replica column"
puts $out "xrep RDEN TIMED PCHB DONE VDD VSS andret_replica"
puts $out ""
puts $out ".ends andret_array"
close $out

# ---------------------------------------------------------------------------
# andret_macro
# ---------------------------------------------------------------------------

# The control block stays schematic beside the array's lower edge, so only
# the wires between the two are estimated.
set out [open $root/cells/andret_macro.spice w]
banner $out andret_macro.spice "16 x 16 gain-cell macro"
puts $out ".subckt andret_macro CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED VREF [range Q 16] VDD VPP VSS"
puts $out ""
puts $out "* control"
puts $out "xctl CLK [range A 4] [range D 16] WE RE SAE SELF_TIMED [range aq 4] [range dq 16] rden wren pchb wden saeg timed done VDD VSS andret_control"
puts $out ""
puts $out "* array"
puts $out "xarr [range aq 4] rden wren pchb wden saeg timed done [range dq 16] VREF [range Q 16] VDD VPP VSS andret_array"
puts $out ""
puts $out "* estimated wires from the control block to the array's edge"
foreach net [concat [range aq 4] rden wren pchb saeg] { puts $out "c$net $net VSS [load link_near]" }
foreach net [concat wden [range dq 16]] { puts $out "c$net $net VSS [load link_far]" }
foreach net {timed done} { puts $out "c$net $net VSS [load link_replica]" }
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
