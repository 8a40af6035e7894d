#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# column_mc.tcl    column written, held and read, one sample
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/readout.tcl
source $here/ngspice.tcl

signoff_env {DIR HEADER NETLIST VDD VPP}

# ---------------------------------------------------------------------------
# sense window
# ---------------------------------------------------------------------------

set window [read_values [simulate window [deck_body window]] {rwl_delay_ns window_ns sae_gate_ns}]
foreach name {rwl_delay_ns window_ns sae_gate_ns} { set $name [dict get $window $name] }

# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------

# Each read starts a cycle: RWL rises rwl_delay_ns after the start and SAEG
# window_ns after RWL, as in the slice at this corner and sample. The SAE pin
# leads SAEG by the sense gate's delay in the slice.
# The cycle is shorter than the macro's 20 ns. SAE and RWL fall 3 ns after
# the sense edge, and the precharge and the amplifier's reset then get at
# least 4.5 ns, several times what a bitline and the local reference need.
set hold_ns  10000
set sense    [expr {$rwl_delay_ns + $window_ns}]
set period   [expr {ceil($sense + 8.0)}]
set pin      [expr {$sense - $sae_gate_ns}]
set release  [expr {$sense + 3.0}]

# ---------------------------------------------------------------------------
# sense gate
# ---------------------------------------------------------------------------

# Copy of the control block's SAE stage (xsensen and xsensebuf of
# andret_control) with its column-control wire. read_sel is high in a read.
proc sense_gate {} {
    return [join {
        "xsensen   sense_n sae     read_sel vdd 0 sg13g2_nand2_2"
        "xsensebuf saeg    sense_n vdd      0     sg13g2_inv_8"
        "csaeg     saeg    0       23f"
    } \n]
}

# ---------------------------------------------------------------------------
# deck parts
# ---------------------------------------------------------------------------

# Steps {time level} of a driven net, in ns, through a kit inverter whose
# source carries the inverse level and rises with the supplies.
proc drive {name cell steps} {
    set points [list 0 0 10n {{vdd}}]
    set level 0
    foreach {time value} $steps {
        if {$value == $level} continue
        lappend points ${time}n [expr {$level ? 0 : {{vdd}}}] [expr {$time + 0.1}]n [expr {$value ? 0 : {{vdd}}}]
        set level $value
    }
    return "x$name $name ${name}_s vdrv 0 $cell\nv$name ${name}_s 0 pwl([join $points])"
}

proc pulses {starts from to} {
    set steps {}
    foreach start $starts {
        lappend steps [expr {$start + $from}] 1 [expr {$start + $to}] 0
    }
    return $steps
}

# ---------------------------------------------------------------------------
# column deck
# ---------------------------------------------------------------------------

# Row k holds bit k of the checkerboard (inverted when invert is 1). The
# zeros are written, then the ones, and the ones are held hold_ns with WBL
# low and read. The zeros are then written again, held with WBL high and
# read. So every cell starts its read from its own level after the hold, in
# this sample's draw. The 15 other columns read ones when invert is 0 and
# zeros when it is 1.
proc column_deck {invert} {
    global hold_ns period pin release rwl_delay_ns
    set bits {}
    for {set k 0} {$k < 16} {incr k} { lappend bits [expr {(($k % 2) == 0) ^ $invert}] }
    set ones  [lsearch -all -exact $bits 1]
    set zeros [lsearch -all -exact $bits 0]

    # write and hold the ones
    set first_hold 60
    set first_reads [expr {$first_hold + $hold_ns}]
    set starts {}
    for {set i 0} {$i < 8} {incr i} { lappend starts [expr {$first_reads + $i * $period}] }

    # rewrite and hold the zeros
    set rewrite [expr {[lindex $starts end] + $period + 5}]
    set second_hold [expr {$rewrite + 15}]
    set second_reads [expr {$second_hold + $hold_ns}]
    for {set i 0} {$i < 8} {incr i} { lappend starts [expr {$second_reads + $i * $period}] }
    set stop [expr {[lindex $starts end] + $period}]
    set order [concat $ones $zeros]

    set lines {}
    lappend lines ".option reltol=1e-4 klu"
    lappend lines "vvdd vdd 0 pwl(0 0 10n {vdd})" "vvpp vpp 0 pwl(0 0 10n {vpp})" "vdrv vdrv 0 pwl(0 0 10n {vdd})"
    lappend lines "vref vrefs 0 pwl(0 0 10n {vdd-0.15})" "rref vrefs vref 1k"
    lappend lines "xhi hi vdd 0 sg13g2_tiehi" "xlo lo vdd 0 sg13g2_tielo"

    # write path
    lappend lines [drive wden sg13g2_inv_1 {12 1}]
    lappend lines [drive d sg13g2_inv_1 [list 35 1 $first_hold 0 [expr {$rewrite + 15}] 1]]
    lappend lines [drive wrenz sg13g2_inv_1 [list 20 1 30 0 $rewrite 1 [expr {$rewrite + 10}] 0]]
    lappend lines [drive wreno sg13g2_inv_1 {40 1 50 0}]
    lappend lines "xrowz hi hi lo wrenz rwlz wwlz vdd vpp 0 andret_row"
    lappend lines "xrowo hi hi lo wreno rwlo wwlo vdd vpp 0 andret_row"

    # reads
    set rwl {}
    set wwl {}
    foreach bit $bits k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set start [lindex $starts [lsearch -exact $order $k]]
        lappend lines [drive rwl$k sg13g2_inv_1 [pulses [list $start] $rwl_delay_ns $release]]
        lappend rwl rwl$k
        lappend wwl [expr {$bit ? "wwlo" : "wwlz"}]
    }
    lappend lines [drive nrwl sg13g2_inv_4 [pulses $starts $rwl_delay_ns $release]]
    lappend lines [drive pchb sg13g2_inv_4 [pulses $starts -0.2 [expr {$release + 0.5}]]]
    lappend lines "cpchb pchb 0 23f"
    lappend lines [drive sae sg13g2_inv_1 [pulses $starts $pin $release]]
    lappend lines "xread read_sel vdd 0 sg13g2_tiehi"
    lappend lines [sense_gate]

    # column under test
    lappend lines "xdut [join $wwl] [join $rwl] pchb wden saeg d vref q vdd 0 andret_column"
    lappend lines "xbq qo q vdrv 0 sg13g2_buf_1" "cbq qo 0 10f"

    # The other columns' periphery, each with a cell on a common read
    # wordline whose write bitline is tied to the data it holds. Half are
    # written with each row driver, so both carry about 16 cells.
    set level [expr {$invert ? "lo" : "hi"}]
    for {set c 1} {$c < 16} {incr c} {
        set line [expr {$c < 8 ? "wwlo" : "wwlz"}]
        lappend lines "xload$c $line nrwl $level lrbl$c lsn$c 0 andret_bitcell"
        lappend lines "xlpc$c pchb lrbl$c vdd andret_precharge"
        lappend lines "xlsa$c saeg lrbl$c vref lvrefl$c lq$c vdd 0 andret_sense_amp"
        lappend lines "clrbl$c lrbl$c 0 12f"
    }

    # The holds are quiet, so the step limit is long. The reads are held
    # to their edges by the sources' breakpoints and the truncation error.
    lappend lines ".save v(vdd) v(q) v(saeg) v(vref) v(xdut.rbl) v(xdut.vrefl) v(xdut.xsa_outa) v(xdut.xsa_outb) [join [lmap k $order {string cat v(xdut.sn$k) " " v(rwl$k)}]]"
    lappend lines ".tran 0.1n ${stop}n 0 50n uic"
    lappend lines ".control" "stop when time > 15n" "run" "option reltol=1e-3" "delete all" "resume"
    lappend lines "meas tran vdd_level max v(vdd)" "let half = vdd_level/2" "set half = \"\$&half\""
    lappend lines "let tenth = vdd_level/10" "set tenth = \"\$&tenth\""
    lappend lines "let latch_split = abs(v(xdut.xsa_outa) - v(xdut.xsa_outb))"
    set expected {}
    foreach k $order start $starts i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend expected [lindex $bits $k]
        lappend lines "meas tran level_$i find v(xdut.sn$k) at=${start}n"
        lappend lines "meas tran q_$i find v(q) at=[expr {$start + $period - 0.3}]n"
        lappend lines "meas tran rise_$i when v(rwl$k)=\$half rise=1 td=${start}n"
        lappend lines "meas tran sense_$i when v(saeg)=\$half rise=1 td=${start}n"
        lappend lines "let window_$i = (sense_$i - rise_$i)*1e9"
        lappend lines "set sense = \"\$&sense_$i\""
        lappend lines "meas tran rbl_$i find v(xdut.rbl) at=\$sense"
        lappend lines "meas tran vref_$i find v(vref) at=\$sense"
        lappend lines "meas tran part_$i when latch_split=\$tenth rise=1 td=\$sense"
        lappend lines "set part = \"\$&part_$i\""
        lappend lines "meas tran input_rbl_$i find v(xdut.rbl) at=\$part"
        lappend lines "meas tran input_ref_$i find v(xdut.vrefl) at=\$part"
        lappend lines "echo \"window_$i = \$&window_$i\""
    }
    lappend lines ".endc"
    return [list [join $lines \n] $expected]
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

set errors 0
set worst {}
set worst_input {}
set levels {}
set windows {}
foreach invert {0 1} {
    lassign [column_deck $invert] body expected
    set names [concat [read_names 16] [input_names 16] [level_names 16]]
    for {set i 0} {$i < 16} {incr i} { lappend names window_$i }
    set values [read_values [simulate column$invert $body] $names]
    lassign [judge_reads $values $expected $vdd] count margin
    set input [lindex [judge_reads [at_inputs $values 16] $expected $vdd] 1]
    incr errors $count
    if {$worst eq "" || $margin < $worst} { set worst $margin }
    if {$worst_input eq "" || $input < $worst_input} { set worst_input $input }
    lassign [start_levels $values $expected] one zero
    if {$levels eq ""} {
        set levels [list $one $zero]
    } else {
        set levels [list [expr {min($one, [lindex $levels 0])}] [expr {max($zero, [lindex $levels 1])}]]
    }
    for {set i 0} {$i < 16} {incr i} { lappend windows [dict get $values window_$i] }
}
lassign $levels one_level zero_level

puts "read_errors = $errors"
puts "margin_mv = [format %.1f $worst]"
puts "input_mv = [format %.1f $worst_input]"
puts "one_level_mv = [format %.1f [expr {$one_level * 1000}]]"
puts "zero_level_mv = [format %.1f [expr {$zero_level * 1000}]]"
puts "window_ns = [format %.3f $window_ns]"
puts "column_window_ns = [format %.3f [tcl::mathfunc::min {*}$windows]]"
