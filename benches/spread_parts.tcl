# ---------------------------------------------------------------------------
# spread_parts.tcl    mismatch header, statistics and the early column read
# ---------------------------------------------------------------------------

# A corner header with each MOS library section swapped for its mismatch
# section and the simulator seed set, so one sample's draw is fixed.
proc mismatch_header {text seed} {
    set count [regsub -all -line {^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+mos_[a-z]+)\s*$} $text {\1_mismatch} text]
    if {$count != 2} {
        error "header has $count MOS library sections, expected 2"
    }
    if {[regsub -line {^(\.option.*\m)seed=\d+} $text "\\1seed=$seed" text]} {
        return $text
    }
    return "$text\n.option seed=$seed"
}

# Mean, sample standard deviation and mean less three of them.
proc spread {values} {
    if {[llength $values] < 2} {
        error "spread needs at least two samples, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample is not a number: $value"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
    return [list $mean $sigma [expr {$mean - 3 * $sigma}]]
}

# A time in ns for a PWL point, free of rounding tails.
proc ns {value} {
    return [format %.5g $value]n
}

# The earliest of a deck's RWL-to-SAEG windows, which must all fall at the
# early edge or at most 20 ps before it.
proc windows_at_edge {windows edge_ns} {
    if {[llength $windows] == 0} {
        error "no column windows"
    }
    foreach window $windows {
        if {![string is double -strict $window] || [string match -nocase *nan* $window]} {
            error "window is not a number: $window"
        }
    }
    set earliest [tcl::mathfunc::min {*}$windows]
    set latest [tcl::mathfunc::max {*}$windows]
    if {$latest > $edge_ns || $earliest < $edge_ns - 0.02} {
        error "column windows $earliest to $latest ns miss the early edge of $edge_ns ns"
    }
    return $earliest
}

# The column reads a one from row 0, a zero from row 1, a one from row 2
# and a zero from row 3, with RWL delay_ns after each cycle start and the
# SAE pin pin_ns after RWL, every cell started at its level. The other rows
# hold a checkerboard. The other 15 columns are loaded as in the macro:
# their amplifiers on VREF and SAEG, which comes from the control block's
# sense gate, and two cells each on their own bitlines, reading ones in the
# first two reads and zeros in the last two.
proc column_reads {delay_ns pin_ns one zero} {
    if {$pin_ns <= 0} {
        error "SAE pin at $pin_ns ns is not after RWL"
    }
    set starts {20 40 60 80}
    set lines {}
    lappend lines "vvdd vdd 0 {vdd}" "vdrv vdrv 0 {vdd}" "vref vrefs 0 {vdd-0.15}" "rref vrefs vref 1k"
    lappend lines "xhi hi vdd 0 sg13g2_tiehi" "xlo lo vdd 0 sg13g2_tielo"

    # read wordlines
    set rwl {}
    foreach row {0 1 2 3} start $starts {
        set rise [expr {$start + $delay_ns}]
        lappend lines "xrwl$row rwl$row rwl${row}_s vdrv 0 sg13g2_inv_1"
        lappend lines "vrwl$row rwl${row}_s 0 pwl(0 {vdd} [ns $rise] {vdd} [ns [expr {$rise + 0.1}]] 0\
            [ns [expr {$rise + 10}]] 0 [ns [expr {$rise + 10.1}]] {vdd})"
        lappend rwl rwl$row
    }
    for {set row 4} {$row < 16} {incr row} { lappend rwl lo }
    foreach group {a b} pair {{20 40} {60 80}} {
        set points [list 0 {{vdd}}]
        foreach start $pair {
            set rise [expr {$start + $delay_ns}]
            lappend points [ns $rise] {{vdd}} [ns [expr {$rise + 0.1}]] 0 [ns [expr {$rise + 10}]] 0 \
                [ns [expr {$rise + 10.1}]] {{vdd}}
        }
        lappend lines "xrwl$group rwl$group rwl${group}_s vdrv 0 sg13g2_inv_4" "vrwl$group rwl${group}_s 0 pwl([join $points])"
    }

    # precharge and SAE pin
    set points [list 0 {{vdd}}]
    foreach start $starts {
        set off [expr {$start - 0.2}]
        set on [expr {$start + 10.5 + $delay_ns}]
        lappend points [ns $off] {{vdd}} [ns [expr {$off + 0.1}]] 0 [ns $on] 0 [ns [expr {$on + 0.1}]] {{vdd}}
    }
    lappend lines "xpchb pchb pchb_s vdrv 0 sg13g2_inv_4" "vpchb pchb_s 0 pwl([join $points])" "cpchb pchb 0 23f"
    set points [list 0 {{vdd}}]
    foreach start $starts {
        set sense [expr {$start + $delay_ns + $pin_ns}]
        set reset [expr {$start + 10}]
        lappend points [ns $sense] {{vdd}} [ns [expr {$sense + 0.1}]] 0 [ns $reset] 0 [ns [expr {$reset + 0.1}]] {{vdd}}
    }
    lappend lines "xsae sae sae_s vdrv 0 sg13g2_inv_1" "vsae sae_s 0 pwl([join $points])"
    lappend lines "xsense sae hi lo lo saeg vdd 0 andret_sense_gate" "csaeg saeg 0 23f"

    # column under test
    lappend lines "xdut [lrepeat 16 lo] [join $rwl] pchb lo saeg lo vref q vdd 0 andret_column"
    lappend lines "xbq qo q vdrv 0 sg13g2_buf_1" "cbq qo 0 10f"
    for {set row 0} {$row < 16} {incr row} {
        lappend lines ".ic v(xdut.sn$row)=[expr {$row % 2 ? $zero : $one}]"
    }

    # the other 15 columns, each on its own bitline with its wire
    for {set c 1} {$c < 16} {incr c} {
        lappend lines "xlda$c lo rwla lo lrbl$c lsna$c 0 andret_bitcell" "xldb$c lo rwlb lo lrbl$c lsnb$c 0 andret_bitcell"
        lappend lines "xlpc$c pchb lrbl$c vdd andret_precharge"
        lappend lines "xlsa$c saeg lrbl$c vref lvrefl$c lq$c vdd 0 andret_sense_amp" "clrbl$c lrbl$c 0 12f"
        lappend lines ".ic v(lsna$c)=$one v(lsnb$c)=$zero"
    }

    lappend lines ".option method=trap klu"
    lappend lines ".save v(vdd) v(q) v(saeg) v(vref) v(xdut.rbl) v(xdut.vrefl) v(xdut.xsa_outa) v(xdut.xsa_outb)\
        [join [lmap row {0 1 2 3} {string cat v(rwl$row)}]]"
    lappend lines ".tran 0.1n 100n 0 0.5n"
    lappend lines ".control" "run" "meas tran vdd_level find v(vdd) at=5n" "let half = vdd_level/2" "set half = \"\$&half\""
    lappend lines "let tenth = vdd_level/10" "set tenth = \"\$&tenth\""
    lappend lines "let latch_split = abs(v(xdut.xsa_outa) - v(xdut.xsa_outb))"
    foreach k {0 1 2 3} start $starts {
        lappend lines "meas tran q_$k find v(q) at=[expr {$start + 19}]n"
        lappend lines "meas tran rise_$k when v(rwl$k)=\$half rise=1 td=${start}n"
        lappend lines "meas tran sense_$k when v(saeg)=\$half rise=1 td=${start}n"
        lappend lines "let window_$k = (sense_$k - rise_$k)*1e9" "echo \"window_$k = \$&window_$k\""
        lappend lines "set sense = \"\$&sense_$k\""
        lappend lines "meas tran rbl_$k find v(xdut.rbl) at=\$sense"
        lappend lines "meas tran vref_$k find v(vref) at=\$sense"
        lappend lines "meas tran part_$k when latch_split=\$tenth rise=1 td=\$sense"
        lappend lines "set part = \"\$&part_$k\""
        lappend lines "meas tran input_rbl_$k find v(xdut.rbl) at=\$part"
        lappend lines "meas tran input_ref_$k find v(xdut.vrefl) at=\$part"
    }
    lappend lines ".endc"
    return [join $lines \n]
}
