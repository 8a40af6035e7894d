#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# decks.tcl    writes the macro and slice testbench decks
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/sequence.tcl

# Supply rise as the PWL points before the full level. Every supply and
# source comes up in 10 ns, except in the power-up deck. With the drawn column
# and row extracted, faster rises stopped the slice and the macro with a time
# step too small while their latches resolved.
set core_rise  {0 0 10n}
set boost_rise {0 0 10n}

# ---------------------------------------------------------------------------
# common deck parts
# ---------------------------------------------------------------------------

proc header {out file text} {
    set rule "* [string repeat - 75]"
    puts $out "* $file: $text"
    puts $out $rule
    puts $out [format "* %-17s %s" $file $text]
    puts $out $rule
    puts $out "* Written by benches/decks.tcl; edit the script, not this file."
    puts $out ""
}

# Supplies of the device under test and of the bench's own drivers are
# separate, so the power bench sees only the macro.
# The registers have no reset, so the operating point is not unique and
# Newton finds none. Every deck powers up from zero instead (uic), and the
# first cycle is idle.
proc supplies {out} {
    global core_rise boost_rise
    puts $out "* supplies, brought up at reltol 1e-4 (see the run below)"
    puts $out ".option reltol=1e-4"
    puts $out ".param vpp=3.3 tsae=3n"
    puts $out "vvdd  vdd  0 pwl($core_rise {vdd})"
    puts $out "vvpp  vpp  0 pwl($boost_rise {vpp})"
    puts $out "vdrv  vdrv 0 pwl($core_rise {vdd})"
    puts $out ""
    puts $out "* reference through its source resistance, up with the supply"
    puts $out "vref  vrefs 0 pwl($core_rise {vdd-0.15})"
    puts $out "rref  vrefs vref 1k"
    puts $out ""
}

# The supplies come up at reltol 1e-4, and the run goes on at the 1e-3 of
# the sign-off options once they have settled. At 1e-3 the slice and the
# macro stopped with a time step too small while their latches resolved on
# a rising supply, at corners that changed with the rise time; 1e-4 for the
# whole run costs about twice the time points.
proc power_up {out settled {options ""}} {
    puts $out "stop when time > $settled"
    puts $out "run"
    puts $out "option reltol=1e-3 $options"
    puts $out "delete all"
    puts $out "resume"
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

# SELF_TIMED follows the sequence where a cycle sets it. Otherwise it is
# static for a run, low unless the parameter self_timed is 1.
proc mode_driver {out sequence} {
    global core_rise
    if {[has_timed $sequence]} {
        set source [pwl [events $sequence self_timed]]
    } else {
        puts $out ".param self_timed=0"
        set source "$core_rise {vdd*(1-self_timed)}"
    }
    puts $out "xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1"
    puts $out "vself_timed self_timed_s 0 pwl($source)"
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
    global core_rise
    set points [list $core_rise "{vdd}"]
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
    puts $out "meas tran vdd_level max v(vdd)"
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

# Highest level on a wordline while its row is not selected, from the
# second clock rise on. The wordlines are nets of the instance at path.
proc glitches {out sequence path} {
    puts $out "let started = time ge 40e-9"
    foreach kind {R W} line {rwl wwl} {
        puts $out "let ${line}_unselected_mv = 0"
        for {set r 0} {$r < 16} {incr r} {
            puts $out "let chosen = 0*time"
            foreach window [selected $sequence $r $kind] {
                lassign $window from to
                puts $out "let chosen = chosen + (time ge ${from}e-9)*(time lt ${to}e-9)"
            }
            puts $out "let peak = vecmax(v($path.$line$r)*(1 - chosen)*started)*1000"
            puts $out "if peak gt ${line}_unselected_mv"
            puts $out "  let ${line}_unselected_mv = peak"
            puts $out "end"
        }
        puts $out "echo \"${line}_unselected_mv = \$&${line}_unselected_mv\""
    }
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
# bitline is on the correct side of VREF, then the same at the amplifier's
# own inputs.
proc margin {out name} {
    puts $out "meas tran ${name}_sense when v(xdut.saeg)=\$half rise=1 td=\$${name}_start"
    puts $out "let ${name}_sense_at = ${name}_sense"
    puts $out "set ${name}_sense_at = \"\$&${name}_sense_at\""
    difference $out $name margin ${name}_sense_at v(vref)
    input_margin $out $name
}

# Differential at the amplifier's own inputs, RBL against its local
# reference, when the latch outputs have parted by 10% of VDD. It includes
# the kickback of SAE, which the margin at SAEG's 50% point leaves out.
proc input_margin {out name} {
    global vrefl latch_a latch_b
    puts $out "let latch_split = abs($latch_a - $latch_b)"
    puts $out "let tenth = vdd_level/10"
    puts $out "set tenth = \"\$&tenth\""
    puts $out "meas tran ${name}_part when latch_split=\$tenth rise=1 td=\$${name}_sense_at"
    puts $out "let ${name}_part_at = ${name}_part"
    puts $out "set ${name}_part_at = \"\$&${name}_part_at\""
    difference $out $name input ${name}_part_at $vrefl
}

# RBL against a reference at a time, in mV, positive on the correct side for
# a read of one or zero, as ${name}_${kind}_mv.
proc difference {out name kind at reference} {
    global rbl
    puts $out "meas tran ${name}_${kind}_rbl find $rbl at=\$$at"
    puts $out "meas tran ${name}_${kind}_ref find $reference at=\$$at"
    set low ${name}_${kind}_rbl
    set high ${name}_${kind}_ref
    if {![string match one* $name]} { lassign [list $high $low] low high }
    puts $out "let ${name}_${kind}_mv = ($high - $low)*1000"
}

# The replica wordline's peak in the SAE-pin mode's one read, which stays
# near VSS, and in the self-timed one read the replica's skew behind the
# data wordline and its delay from RWL to DONE.
proc replica {out} {
    puts $out "let one_end = one_start + 10n"
    puts $out "set one_end = \"\$&one_end\""
    puts $out "meas tran replica_peak max v(xdut.xrep.rrwl) from=\$one_start to=\$one_end"
    puts $out "let replica_rwl_mv = replica_peak*1000"
    puts $out "meas tran replica_rise when v(xdut.xrep.rrwl)=\$half rise=1 td=\$one_timed_start"
    puts $out "meas tran replica_done when v(xdut.done)=\$half rise=1 td=\$one_timed_start"
    puts $out "let replica_skew_ns_timed = (replica_rise - one_timed_rwl)*1e9"
    puts $out "let replica_delay_ns_timed = (replica_done - one_timed_rwl)*1e9"
}

# Worst of several figures, by max or min.
proc worst {out name order args} {
    set compare [expr {$order eq "max" ? "gt" : "lt"}]
    puts $out "let $name = [lindex $args 0]"
    foreach other [lrange $args 1 end] {
        puts $out "if $other $compare $name"
        puts $out "  let $name = $other"
        puts $out "end"
    }
}

# Replica strobe delay over the address path delay, both from CLK 50%, at a
# cycle whose address swings from word 15 to word 0.
proc strobe_ratio {out cycle} {
    cycle_time $out ratio_start $cycle 0
    puts $out "meas tran ratio_strobe when v(xdut.wren)=\$half rise=1 td=\$ratio_start"
    foreach {line edge} {pa0 rise pa3 fall pb0 rise pb3 fall} {
        puts $out "meas tran ratio_$line when v(xdut.$line)=\$half $edge=1 td=\$ratio_start"
    }
    worst $out ratio_address max ratio_pa0 ratio_pa3 ratio_pb0 ratio_pb3
    puts $out "let strobe_ratio = (ratio_strobe - ratio_start)/(ratio_address - ratio_start)"
}

# How far WBL moves, in mV, in the 10 ns after the write driver lets go of
# it at the rise of the following read.
proc release {out name} {
    puts $out "let ${name}_held_at = ${name}_start - 0.2n"
    puts $out "set ${name}_held_at = \"\$&${name}_held_at\""
    puts $out "let ${name}_release_end = ${name}_start + 10n"
    puts $out "set ${name}_release_end = \"\$&${name}_release_end\""
    puts $out "meas tran ${name}_wbl_held find v(xdut.xcol.wbl) at=\$${name}_held_at"
    if {[string match one* $name]} {
        puts $out "meas tran ${name}_wbl_far min v(xdut.xcol.wbl) from=\$${name}_start to=\$${name}_release_end"
        puts $out "let ${name}_release_mv = (${name}_wbl_held - ${name}_wbl_far)*1000"
    } else {
        puts $out "meas tran ${name}_wbl_far max v(xdut.xcol.wbl) from=\$${name}_start to=\$${name}_release_end"
        puts $out "let ${name}_release_mv = (${name}_wbl_far - ${name}_wbl_held)*1000"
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
    puts $out "* The run stays on gear with a 0.5 ns step limit. The trapezoidal rule,"
    puts $out "* damped or not, and a 2 ns limit, each faster, stopped the pattern bench"
    puts $out "* at one corner or another with a time step too small once the column"
    puts $out "* and row were extracted. KLU takes the same time points as Sparse on"
    puts $out "* the macro's 12,000 equations and factors them in a fifth of the time."
    puts $out ".option klu"
    puts $out ""
    supplies $out
    set inputs [list clk a0 a1 a2 a3]
    for {set b 0} {$b < 16} {incr b} { lappend inputs d$b }
    lappend inputs we re sae
    drivers $out $inputs $sequence
    mode_driver $out $sequence
    set q {}
    for {set b 0} {$b < 16} {incr b} { lappend q q$b }
    puts $out "xdut [join $inputs] self_timed vref [join $q] vdd vpp 0 andret_macro"
    puts $out ""
    outputs $out $q
    eval $body
    close $out
}

set pattern [pattern_sequence]
macro_deck pattern.sp "checkerboard, inverse and walking ones on the macro" $pattern {
    set stop [expr {([llength $sequence] + 1) * 20}]
    puts $out ".save v(clk) v(vdd) v(vref) [join [lmap b $q {string cat v($b)}]]"
    puts $out ".save [join [lmap r {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat v(xdut.xarr.rwl$r) " " v(xdut.xarr.wwl$r)}]]"
    puts $out ".tran 0.1n ${stop}n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 15n
    find_cycles $out
    checks $out $sequence
    glitches $out $sequence xdut.xarr
    vref_sag $out $sequence
    puts $out ".endc"
    puts $out ".end"
}

# Average current and power of each supply over a window in ns, as
# PREFIXvdd_uw and so on. VREF's source sits behind its 1 kOhm, so its power
# is taken at the source and kept out of the row's total of VDD and VPP.
# ngspice averages a window past the end of the run to zero without a
# word, so the window is checked against the run here.
proc supply_power {out prefix from to stop} {
    if {!(0 <= $from && $from < $to && $to <= $stop)} {
        error "power window $from to $to ns is not inside the $stop ns run"
    }
    foreach {supply source level} {vdd vvdd vdd_level vpp vvpp vpp_level vref vref vref_level} {
        puts $out "meas tran ${prefix}${supply}_current avg i($source) from=${from}n to=${to}n"
        puts $out "let ${prefix}${supply}_ua = -${prefix}${supply}_current*1e6"
        puts $out "let ${prefix}${supply}_uw = ${prefix}${supply}_ua*$level"
    }
    puts $out "let ${prefix}total_uw = ${prefix}vdd_uw + ${prefix}vpp_uw"
}

set power [power_sequence]
macro_deck power.sp "macro power at 50 MHz, alternating write and read" $power {
    set stop [expr {([llength $sequence] + 1) * 20}]
    puts $out ".save v(clk) v(vdd) v(vpp) v(vrefs) i(vvdd) i(vvpp) i(vref)"
    puts $out ".tran 0.1n ${stop}n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 15n
    set from [expr {(4 + 1) * 20}]
    puts $out "meas tran vdd_level find v(vdd) at=${from}n"
    puts $out "meas tran vpp_level find v(vpp) at=${from}n"
    puts $out "meas tran vref_level find v(vrefs) at=${from}n"
    puts $out ""
    puts $out "* two whole periods of the pattern after the first four cycles"
    supply_power $out "" $from [expr {$from + 8 * 20}] $stop
    puts $out ""
    puts $out "* the same in the self-timed mode, after its first two cycles"
    set timed_from [expr {(15 + 1) * 20}]
    supply_power $out timed_ $timed_from [expr {$timed_from + 8 * 20}] $stop
    puts $out ""
    puts $out "* the second of the two idle cycles, clock running"
    supply_power $out idle_ [expr {$stop - 20}] $stop $stop
    puts $out "let idle_uw = idle_total_uw"
    puts $out ""
    puts $out "* Refresh alone: one read and one write-back every 30 cycles, taken as"
    puts $out "* two cycles of the alternating pattern, and 28 idle cycles."
    puts $out "let refresh_only_uw = (2*total_uw + 28*idle_uw)/30"
    foreach name {vdd_uw vpp_uw total_uw vdd_ua vpp_ua vref_ua vref_uw idle_uw idle_vref_ua refresh_only_uw} {
        puts $out "echo \"$name = \$&$name\""
    }
    foreach name {vdd_uw vpp_uw total_uw vref_ua} {
        puts $out "echo \"${name}_timed = \$&timed_$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}

# ---------------------------------------------------------------------------
# retention, read and write: critical slice
# ---------------------------------------------------------------------------

proc slice_deck {file text sequence body} {
    global here sn rbl vrefl latch
    set out [open $here/$file w]
    header $out $file $text
    includes $out {andret_slice.spice}
    puts $out "* KLU factors the extracted slice faster than Sparse, with the same"
    puts $out "* printed values (design runs of read and retention)."
    puts $out ".option klu"
    puts $out ""
    supplies $out
    set data {}
    for {set b 0} {$b < 16} {incr b} { lappend data d$b }
    drivers $out [list clk a0 a1 a2 a3 {*}$data we re sae] $sequence
    mode_driver $out $sequence
    puts $out "xdut clk a0 a1 a2 a3 [join $data] we re sae self_timed vref q0 vdd vpp 0 andret_slice"
    puts $out ""
    outputs $out q0
    eval $body
    close $out
}

set sn      "v(xdut.xcol.sn0)"
set rbl     "v(xdut.xcol.rbl)"
set vrefl   "v(xdut.xcol.vrefl)"
# the column is simulated extracted, flat, with its children's nets as
# xsa_outa and so on
set latch_a "v(xdut.xcol.xsa_outa)"
set latch_b "v(xdut.xcol.xsa_outb)"
set latch   "$latch_a $latch_b"

set retention [retention_sequence]
slice_deck retention.sp "three holds of hold_us with the clock stopped" $retention {
    puts $out ".param hold_us=10"
    puts $out ""
    puts $out "* copy of MR for its threshold, 100 nA times W/L at VDS = VDD"
    puts $out "vmrt  vdd  mrt_d 0"
    puts $out "vmrg  mrt_g 0 pwl(0 0 20n 0 220n 1)"
    puts $out "xmrt  mrt_d mrt_g 0 0 sg13_lv_nmos w=0.4u l=0.13u"
    puts $out ""
    puts $out ".save v(clk) v(vdd) v(vref) v(q0) $sn $rbl $vrefl $latch v(xdut.saeg) v(xdut.rwl0) v(mrt_g) i(vmrt)"
    puts $out ".tran 0.1n [at [list [expr {([llength $sequence] + 1) * 20}] 3 0]] 0 100n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 15n
    find_cycles $out
    puts $out "let read_errors = 0"
    foreach {name cycle expected} {zero_among_ones 21 0 one 26 1 zero 31 0} {
        hold_levels $out $name $cycle
        read_check $out $name $cycle $expected
    }
    puts $out "let one_droop_mv = (one_before - one_after)*1000"
    puts $out "let zero_rise_mv = (zero_after - zero_before)*1000"
    puts $out "let zero_among_ones_rise_mv = (zero_among_ones_after - zero_among_ones_before)*1000"
    worst $out input_mv min one_input_mv zero_input_mv zero_among_ones_input_mv
    puts $out "meas tran mr_on when i(vmrt)=[expr {100e-9 * 0.4 / 0.13}] rise=1"
    puts $out "set mr_on = \"\$&mr_on\""
    puts $out "meas tran mr_threshold find v(mrt_g) at=\$mr_on"
    puts $out "let mr_threshold_mv = mr_threshold*1000"
    worst $out zero_peak_worst_mv max zero_peak_mv zero_among_ones_peak_mv
    puts $out "let kick_margin_mv = mr_threshold_mv - 51 - zero_peak_worst_mv"
    foreach name {read_errors one_droop_mv zero_rise_mv zero_among_ones_rise_mv one_after zero_after zero_among_ones_after
                  zero_peak_mv zero_among_ones_peak_mv mr_threshold_mv kick_margin_mv one_margin_mv zero_margin_mv
                  zero_among_ones_margin_mv one_input_mv zero_input_mv zero_among_ones_input_mv input_mv} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}

set read [read_sequence]
slice_deck read.sp "read access in both sense-enable modes and WBL release" $read {
    puts $out ".save v(clk) v(vdd) v(vref) v(sae) v(q0) $sn $rbl $vrefl $latch v(xdut.saeg) v(xdut.rwl0)"
    puts $out ".save v(xdut.xcol.wbl) v(xdut.wren) v(xdut.pa0) v(xdut.pa3) v(xdut.pb0) v(xdut.pb3)"
    puts $out ".save v(xdut.xrep.rrwl) v(xdut.xrep.rrbl) v(xdut.done)"
    puts $out ".save v(xdut.lrbl1) v(xdut.lq1)"
    puts $out ".tran 0.1n [expr {([llength $sequence] + 1) * 20}]n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 15n
    find_cycles $out
    strobe_ratio $out 3

    # the SAE-pin reads, then the same in the self-timed mode
    foreach mode {"" _timed} shift {0 6} {
        puts $out ""
        puts $out "let read_errors$mode = 0"
        foreach {name cycle} {first 4 one 6 zero 8} {
            set cycle [expr {$cycle + $shift}]
            set expected [expr {[lindex [expected_q $sequence] $cycle-1] & 1}]
            cycle_time $out ${name}${mode}_judge $cycle 19n
            puts $out "meas tran ${name}${mode}_level find v(q0) at=\$${name}${mode}_judge"
            set wrong [expr {$expected ? "lt 0.7" : "gt 0.3"}]
            puts $out "let read_errors$mode = read_errors$mode + (${name}${mode}_level $wrong*vdd_level)"
        }

        foreach {name cycle edge} {one 6 rise zero 8 fall} {
            set name $name$mode
            cycle_time $out ${name}_start [expr {$cycle + $shift}] 0
            puts $out "meas tran ${name}_rwl when v(xdut.rwl0)=\$half rise=1 td=\$${name}_start"
            puts $out "meas tran ${name}_q when v(q0)=\$half $edge=1 td=\$${name}_start"
            puts $out "let ${name}_access_ns = (${name}_q - ${name}_rwl)*1e9"
            puts $out "let ${name}_clk_to_q_ns = (${name}_q - ${name}_start)*1e9"
            margin $out $name
            release $out $name
        }

        # zero beside ones, judged for margin only
        cycle_time $out zero_beside_ones${mode}_start [expr {4 + $shift}] 0
        margin $out zero_beside_ones$mode

        worst $out access_ns$mode max one${mode}_access_ns zero${mode}_access_ns
        worst $out clk_to_q_ns$mode max one${mode}_clk_to_q_ns zero${mode}_clk_to_q_ns
        worst $out input_mv$mode min one${mode}_input_mv zero${mode}_input_mv zero_beside_ones${mode}_input_mv
        worst $out wbl_excursion_mv$mode max one${mode}_release_mv zero${mode}_release_mv
        puts $out "let window_ns$mode = (one${mode}_sense - one${mode}_rwl)*1e9"
    }
    replica $out
    puts $out ""
    foreach name {read_errors access_ns one_access_ns zero_access_ns clk_to_q_ns one_margin_mv zero_margin_mv
                  zero_beside_ones_margin_mv one_input_mv zero_input_mv zero_beside_ones_input_mv
                  input_mv window_ns strobe_ratio wbl_excursion_mv replica_rwl_mv} {
        puts $out "echo \"$name = \$&$name\""
    }
    foreach {name variable} {read_errors read_errors_timed access_ns access_ns_timed clk_to_q_ns clk_to_q_ns_timed
                              one_input_mv one_timed_input_mv zero_input_mv zero_timed_input_mv
                              zero_beside_ones_input_mv zero_beside_ones_timed_input_mv input_mv input_mv_timed
                              window_ns window_ns_timed wbl_excursion_mv wbl_excursion_mv_timed
                              replica_skew_ns replica_skew_ns_timed replica_delay_ns replica_delay_ns_timed} {
        puts $out "echo \"${name}_timed = \$&$variable\""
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
    power_up $out 15n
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
    puts $out "let settle_error_mv = abs(vdd_level - sn_settled)*1000"
    puts $out "echo \"settle_error_mv = \$&settle_error_mv\""
    puts $out ".endc"
    puts $out ".end"
}

# Either supply first, each rising in 20 ns and the second 200 ns after the
# first, with every input idle, then a write and a read of each value. The
# first cycle carries the ramps as its hold. Rises of 0.1 and 1 us stopped at
# ss_cold with a time step too small in the subthreshold part of the ramp.
set core_rise  {0 0 {tvdd} 0 {tvdd+20n}}
set boost_rise {0 0 {tvpp} 0 {tvpp+20n}}
set powerup [powerup_sequence]
macro_deck powerup.sp "power-up in either supply order" $powerup {
    puts $out ".param vdd_first=1 hold_us=0.3"
    puts $out ".param tvdd={(1-vdd_first)*200n} tvpp={vdd_first*200n}"
    puts $out ".save v(clk) v(vdd) v(vpp) v(q0) [join [lmap r {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat v(xdut.xarr.wwl$r)}]]"
    puts $out ".tran 0.1n [at [list [expr {([llength $sequence] + 1) * 20}] 1 0]] 0 2n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 250n
    puts $out "meas tran vdd_level max v(vdd)"
    puts $out "let half = vdd_level/2"
    puts $out "set half = \"\$&half\""
    cycle_time $out settled 1 10n
    cycle_time $out write_one 2 0
    cycle_time $out finish [llength $sequence] 19n
    puts $out "meas tran row0_peak max v(xdut.xarr.wwl0) from=\$settled to=\$write_one"
    puts $out "let wwl_peak_mv = row0_peak*1000"
    for {set r 1} {$r < 16} {incr r} {
        puts $out "meas tran row${r}_peak max v(xdut.xarr.wwl$r) from=\$settled to=\$finish"
    }
    worst $out wwl_others max {*}[lmap r {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat row${r}_peak}]
    puts $out "if wwl_others*1000 gt wwl_peak_mv"
    puts $out "  let wwl_peak_mv = wwl_others*1000"
    puts $out "end"
    puts $out "let read_errors = 0"
    foreach {name cycle expected} {one 3 1 zero 5 0} {
        cycle_time $out ${name}_judge $cycle 19n
        puts $out "meas tran ${name}_q find v(q0) at=\$${name}_judge"
        if {$expected} {
            puts $out "let read_errors = read_errors + (${name}_q lt 0.7*vdd_level)"
        } else {
            puts $out "let read_errors = read_errors + (${name}_q gt 0.3*vdd_level)"
        }
    }
    foreach name {wwl_peak_mv read_errors} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}
set core_rise  {0 0 10n}
set boost_rise {0 0 10n}

# ---------------------------------------------------------------------------
# column mismatch bench parts
# ---------------------------------------------------------------------------

# The slice's RWL delay from CLK and its sense window, on a read after one
# idle cycle that settles the strobe replica. It runs once for every mismatch
# sample, so its clock runs at 12 ns, since the window follows CLK rise alone,
# and it returns to reltol 1e-3 at 11 ns, once the supplies are flat.
set period 12
set window [window_sequence]
slice_deck window.sp "RWL delay and sense window of the slice" $window {
    global period
    puts $out ".option method=trap"
    puts $out ".save v(clk) v(vdd) v(sae) v(xdut.saeg) v(xdut.rwl0)"
    puts $out ".tran 0.1n [expr {[llength $sequence] * $period + 6}]n 0 0.5n uic"
    puts $out ""
    puts $out ".control"
    power_up $out 11n
    find_cycles $out
    cycle_time $out read_start [llength $sequence] 0
    puts $out "meas tran read_rwl when v(xdut.rwl0)=\$half rise=1 td=\$read_start"
    puts $out "meas tran read_sense when v(xdut.saeg)=\$half rise=1 td=\$read_start"
    puts $out "meas tran read_pin when v(sae)=\$half rise=1 td=\$read_start"
    puts $out "let rwl_delay_ns = (read_rwl - read_start)*1e9"
    puts $out "let window_ns = (read_sense - read_rwl)*1e9"
    puts $out "let sae_gate_ns = (read_sense - read_pin)*1e9"
    foreach name {rwl_delay_ns window_ns sae_gate_ns} {
        puts $out "echo \"$name = \$&$name\""
    }
    puts $out ".endc"
    puts $out ".end"
}
set period 20

# Storage levels after a hold, on the column alone. Rows 0 and 1 are written
# through their own row drivers, a one in cell 0 and then a zero in cell 1,
# and the clock is taken as stopped low: precharge on, every wordline low and
# the write driver holding WBL. WBL sits opposite the one for the first hold
# and opposite the zero for the second.
proc column_hold_deck {file} {
    global here core_rise
    set out [open $here/$file w]
    header $out $file "storage levels after hold_us on the column alone"
    supplies $out
    puts $out ".param hold_us=10"
    puts $out "xhi  hi vdd 0 sg13g2_tiehi"
    puts $out "xlo  lo vdd 0 sg13g2_tielo"
    puts $out ""

    # steps {time level}, times in seconds as ngspice expressions
    set release 70e-9+hold_us*1e-6
    set drives [list \
        d     [list 40e-9 1 70e-9 0 $release 1] \
        wden  [list 10e-9 1] \
        wren1 [list 20e-9 1 30e-9 0] \
        wren0 [list 50e-9 1 60e-9 0]]
    puts $out "* inputs through kit inverters"
    foreach {name steps} $drives {
        set points [list $core_rise "{vdd}"]
        set level 0
        foreach {time value} $steps {
            lappend points "{$time} [expr {$level ? 0 : {{vdd}}}] {$time+0.1e-9} [expr {$value ? 0 : {{vdd}}}]"
            set level $value
        }
        puts $out "x$name $name ${name}_s vdrv 0 sg13g2_inv_1"
        puts $out "v$name ${name}_s 0 pwl([join $points])"
    }
    puts $out ""

    puts $out "* rows 0 and 1 drive their wordlines, the rest are held low"
    puts $out "xrow0 hi hi lo wren0 rwl0 wwl0 vdd vpp 0 andret_row"
    puts $out "xrow1 hi hi lo wren1 rwl1 wwl1 vdd vpp 0 andret_row"
    set wwl [list wwl0 wwl1]
    set rwl [list rwl0 rwl1]
    for {set r 2} {$r < 16} {incr r} {
        lappend wwl lo
        lappend rwl lo
    }
    puts $out "xcol [join $wwl] [join $rwl] lo wden lo d vref q vdd 0 andret_column"
    puts $out ""
    puts $out ".save v(vdd) v(d) v(xcol.sn0) v(xcol.sn1)"
    puts $out ".tran 0.1n {70e-9+2*hold_us*1e-6} 0 100n uic"
    puts $out ""
    puts $out "* the first hold ends as D rises, the second with the run"
    puts $out ".control"
    power_up $out 15n
    puts $out "meas tran vdd_level max v(vdd)"
    puts $out "let half = vdd_level/2"
    puts $out "set half = \"\$&half\""
    puts $out "meas tran first_end when v(d)=\$half rise=2"
    puts $out "let one_at = first_end - 0.5n"
    puts $out "set one_at = \"\$&one_at\""
    puts $out "meas tran one_after find v(xcol.sn0) at=\$one_at"
    puts $out "let zero_at = length(time) - 1"
    puts $out "let zero_after = v(xcol.sn1)\[zero_at\]"
    puts $out "echo \"zero_after = \$&zero_after\""
    puts $out ".endc"
    puts $out ".end"
    close $out
}
column_hold_deck hold.sp
