#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# column_mc.tcl    two columns written, held and read, one sample
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/readout.tcl
source $here/ngspice.tcl

signoff_env {DIR HEADER NETLIST VDD VPP TEMP}

# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------

# The reads take SAEG at an edge of the macro's sense window, not at the
# window of the sample. The shortest window is the 1.5 ns that the
# sense_window row holds at ss_cold, and the longest is the 2.6 ns that the
# sense_window_long row holds at the other corners. A one read short and a
# zero read long are the hard cases. Cold, the zero's bitline does not leak,
# so every read is taken at the short edge. Hot, a one's bitline is down
# within 0.5 ns, so every read is taken at the long edge.
# The pin leads SAEG by the sense gate's delay, up to 0.28 ns at ss_cold.
# The deck's own RWL-to-SAEG windows, 1.34 to 1.44 ns at ss_cold and 2.68
# to 2.80 ns at ff_hot over 30 samples, are checked against their edge.
set short_ns 1.5
set long_ns  2.6
set cold     [expr {$temp < 25}]
set rwl_ns   1.0
set pin      [expr {$rwl_ns + ($cold ? $short_ns - 0.35 : $long_ns + 0.05)}]
set sense    [expr {$rwl_ns + ($cold ? $short_ns : $long_ns + 0.2)}]

# The cycle is shorter than the macro's 20 ns. SAE and RWL fall 3 ns after
# the sense edge, and the precharge and the amplifier's reset then get at
# least 4.5 ns, several times what a bitline and the local reference need.
set hold_ns  10000
set period   [expr {ceil($sense + 8.0)}]
set release  [expr {$sense + 3.0}]

# ---------------------------------------------------------------------------
# sense gate
# ---------------------------------------------------------------------------

# The control block's sense gate in the SAE-pin mode, with its
# column-control wire. read_sel is high in a read.
proc sense_gate {} {
    return [join {
        "xsense sae read_sel lo lo saeg vdd 0 andret_sense_gate"
        "csaeg  saeg 0 23f"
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

# Two whole columns are read in every cycle, column a holding the
# checkerboard (ones in the even rows) and column b its inverse. The even
# rows are held hold_ns, each write bitline at the level opposite its
# column's even cells, and read. The odd rows are then written again, held
# with both write bitlines turned over and read. So every cell is read once,
# from its own level after the hold in this sample's draw, and every read of
# a zero has 8 ones on its bitline. The 14 other columns read ones in the
# even rows and zeros in the odd rows, so the reads cover a one and a zero
# each beside ones and beside zeros.
proc column_deck {{step_limit 0.2u}} {
    global hold_ns period pin release rwl_ns

    # write, hold and read the even rows
    set first_reads [expr {60 + $hold_ns}]
    set starts {}
    for {set i 0} {$i < 8} {incr i} { lappend starts [expr {$first_reads + $i * $period}] }

    # write the odd rows again, hold and read them
    set rewrite [expr {[lindex $starts end] + $period + 5}]
    set second_hold [expr {$rewrite + 15}]
    set second_reads [expr {$second_hold + $hold_ns}]
    for {set i 0} {$i < 8} {incr i} { lappend starts [expr {$second_reads + $i * $period}] }
    set stop [expr {[lindex $starts end] + $period}]
    set order {0 2 4 6 8 10 12 14 1 3 5 7 9 11 13 15}

    set lines {}
    lappend lines ".option reltol=1e-4 klu"
    lappend lines "vvdd vdd 0 pwl(0 0 10n {vdd})" "vvpp vpp 0 pwl(0 0 10n {vpp})" "vdrv vdrv 0 pwl(0 0 10n {vdd})"
    lappend lines "vref vrefs 0 pwl(0 0 10n {vdd-0.15})" "rref vrefs vref 1k"
    lappend lines "xhi hi vdd 0 sg13g2_tiehi" "xlo lo vdd 0 sg13g2_tielo"

    # write path
    lappend lines [drive wden sg13g2_inv_1 {12 1}]
    lappend lines [drive da sg13g2_inv_1 [list 15 1 35 0 $second_hold 1]]
    lappend lines [drive db sg13g2_inv_1 [list 35 1 $second_hold 0]]
    lappend lines [drive dl sg13g2_inv_1 [list 35 1 [expr {$rewrite - 5}] 0]]
    lappend lines [drive wrene sg13g2_inv_1 {20 1 30 0}]
    lappend lines [drive wreno sg13g2_inv_1 [list 40 1 50 0 $rewrite 1 [expr {$rewrite + 10}] 0]]
    lappend lines "xrowe hi hi lo wrene rwle wwle vdd vpp 0 andret_row"
    lappend lines "xrowo hi hi lo wreno rwlo wwlo vdd vpp 0 andret_row"

    # reads
    foreach row $order start $starts {
        lappend lines [drive rwl$row sg13g2_inv_1 [pulses [list $start] $rwl_ns $release]]
    }
    set rwl {}
    set wwl {}
    for {set row 0} {$row < 16} {incr row} {
        lappend rwl rwl$row
        lappend wwl [expr {$row % 2 ? "wwlo" : "wwle"}]
    }
    lappend lines [drive nrwl sg13g2_inv_4 [pulses $starts $rwl_ns $release]]
    lappend lines [drive pchb sg13g2_inv_4 [pulses $starts -0.2 [expr {$release + 0.5}]]]
    lappend lines "cpchb pchb 0 23f"
    lappend lines [drive sae sg13g2_inv_1 [pulses $starts $pin $release]]
    lappend lines "xread read_sel vdd 0 sg13g2_tiehi"
    lappend lines [sense_gate]

    # columns under test
    foreach column {a b} {
        lappend lines "x$column [join $wwl] [join $rwl] pchb wden saeg d$column vref q$column vdd 0 andret_column"
        lappend lines "xb$column q${column}o q$column vdrv 0 sg13g2_buf_1" "cb$column q${column}o 0 10f"
    }

    # The other 14 columns' periphery, each on its own bitline with its
    # wire and a cell on a common read wordline written with the odd rows,
    # so each amplifier has its own mismatch draw.
    for {set c 2} {$c < 16} {incr c} {
        lappend lines "xload$c wwlo nrwl dl lrbl$c lsn$c 0 andret_bitcell"
        lappend lines "xlpc$c pchb lrbl$c vdd andret_precharge"
        lappend lines "xlsa$c saeg lrbl$c vref lvrefl$c lq$c vdd 0 andret_sense_amp"
        lappend lines "clrbl$c lrbl$c 0 12f"
    }

    # The holds are quiet, so the step limit is long. The reads are held
    # to their edges by the sources' breakpoints and the truncation error.
    # With a 0.1 ns first step, ss_cold sample 8 stopped in the supply ramp
    # with a time step too small on VREF. 0.01 ns took all 60 samples through.
    # With a 1 us step limit, ff_hot sample 21 of an earlier form of this
    # deck stopped the same way in its fourth read, and 0.5 us took it
    # through. With every amplifier its own instance, ff_hot samples 21 and
    # 24 stopped the same way at 0.5 us as the second reads began, and
    # 0.2 us took them through. A stall is rerun once at 0.05 us.
    set probes {}
    foreach column {a b} {
        lappend probes v(q$column) v(x$column.rbl) v(x$column.vrefl) v(x$column.xsa_outa) v(x$column.xsa_outb)
        foreach row $order { lappend probes v(x$column.sn$row) }
    }
    lappend lines ".save v(vdd) v(saeg) v(vref) [join $probes] [join [lmap row $order {string cat v(rwl$row)}]]"
    lappend lines ".tran 0.01n ${stop}n 0 $step_limit uic"

    # supplies up at reltol 1e-4, as in the slice decks
    lappend lines ".control" "stop when time > 11n" "run" "option reltol=1e-3" "delete all" "resume"
    lappend lines "meas tran vdd_level max v(vdd)" "let half = vdd_level/2" "set half = \"\$&half\""
    lappend lines "let tenth = vdd_level/10" "set tenth = \"\$&tenth\""
    foreach column {a b} {
        lappend lines "let split_$column = abs(v(x$column.xsa_outa) - v(x$column.xsa_outb))"
    }
    set expected {}
    foreach first {1 0} {
        foreach row $order start $starts i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            lappend expected [expr {$i < 8 ? $first : 1 - $first}]
        }
    }
    foreach row $order start $starts i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend lines "meas tran rise_$i when v(rwl$row)=\$half rise=1 td=${start}n"
        lappend lines "meas tran sense_$i when v(saeg)=\$half rise=1 td=${start}n"
        lappend lines "let window_$i = (sense_$i - rise_$i)*1e9"
        lappend lines "echo \"window_$i = \$&window_$i\""
        lappend lines "set sense = \"\$&sense_$i\""
        foreach column {a b} offset {0 16} {
            set k [expr {$i + $offset}]
            lappend lines "meas tran level_$k find v(x$column.sn$row) at=${start}n"
            lappend lines "meas tran q_$k find v(q$column) at=[expr {$start + $period - 0.3}]n"
            lappend lines "meas tran rbl_$k find v(x$column.rbl) at=\$sense"
            lappend lines "meas tran vref_$k find v(vref) at=\$sense"
            lappend lines "meas tran part_$k when split_$column=\$tenth rise=1 td=\$sense"
            lappend lines "set part = \"\$&part_$k\""
            lappend lines "meas tran input_rbl_$k find v(x$column.rbl) at=\$part"
            lappend lines "meas tran input_ref_$k find v(x$column.vrefl) at=\$part"
        }
    }
    lappend lines ".endc"
    return [list [join $lines \n] $expected]
}

proc column_body {step_limit} {
    return [lindex [column_deck $step_limit] 0]
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

set expected [lindex [column_deck] 1]
set names [concat [read_names 32] [input_names 32] [level_names 32]]
for {set i 0} {$i < 16} {incr i} { lappend names window_$i }
set values [read_values [simulate_retry column column_body 0.2u 0.05u] $names]
lassign [judge_reads $values $expected $vdd] errors margin
set input [lindex [judge_reads [at_inputs $values 32] $expected $vdd] 1]
lassign [start_levels $values $expected] one_level zero_level
set windows [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {dict get $values window_$i}]

puts "read_errors = $errors"
puts "margin_mv = [format %.1f $margin]"
puts "input_mv = [format %.1f $input]"
puts "one_level_mv = [format %.1f [expr {$one_level * 1000}]]"
puts "zero_level_mv = [format %.1f [expr {$zero_level * 1000}]]"
set shortest [tcl::mathfunc::min {*}$windows]
set longest  [tcl::mathfunc::max {*}$windows]
if {$cold && $longest > $short_ns} { error "a cold read's window is $longest ns, above $short_ns ns" }
if {!$cold && $shortest < $long_ns} { error "a hot read's window is $shortest ns, below $long_ns ns" }
puts "window_ns = [format %.3f [expr {$cold ? $longest : $shortest}]]"
