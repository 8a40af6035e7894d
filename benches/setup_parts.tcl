# ---------------------------------------------------------------------------
# setup_parts.tcl    data setup and hold sweep of the control block
# ---------------------------------------------------------------------------

# Offsets of the 16 data bits in a sweep, in ns, 50 ps apart.
proc sweep_offsets {} {
    return [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format %.2f [expr {-0.4 + 0.05 * $k}]}]
}

# The smallest passing offset above every failing one. Pairs are
# {offset pass}. A sweep with no failing offset, or no passing offset above
# the last failing one, does not bracket the edge and fails.
proc threshold {pairs} {
    set failing {}
    foreach pair $pairs {
        lassign $pair offset pass
        if {![string is double -strict $offset] || ![string is boolean -strict $pass]} {
            error "sweep point is garbled: $pair"
        }
        if {!$pass && ($failing eq "" || $offset > $failing)} { set failing $offset }
    }
    if {$failing eq ""} {
        error "every offset passed, so the sweep does not bracket the edge"
    }
    set found {}
    foreach pair $pairs {
        lassign $pair offset pass
        if {$pass && $offset > $failing && ($found eq "" || $offset < $found)} { set found $offset }
    }
    if {$found eq ""} {
        error "no offset above $failing passed, so the sweep does not bracket the edge"
    }
    return $found
}

# The control block alone, its 16 data inputs stepped at the sweep's
# offsets around four CLK rises: D rising and falling before the rises at
# 40 and 60 ns (setup), then rising and falling after the rises at 80 and
# 100 ns (hold). Each master latch output is printed 5 ns after its rise,
# with the crossing times of CLK and of each D.
proc setup_deck {} {
    set offsets [sweep_offsets]
    set lines {}
    lappend lines "vvdd vdd 0 pwl(0 0 10n {vdd})" "vdrv vdrv 0 pwl(0 0 10n {vdd})"
    lappend lines "xlo lo vdd 0 sg13g2_tielo"

    # clock
    set points [list 0 0 10n {{vdd}}]
    foreach rise {20 40 60 80 100} {
        lappend points ${rise}n {{vdd}} [expr {$rise + 0.1}]n 0 [expr {$rise + 10}]n 0 [expr {$rise + 10.1}]n {{vdd}}
    }
    lappend lines "xclk clk clk_s vdrv 0 sg13g2_inv_4" "vclk clk_s 0 pwl([join $points])"

    # data
    set data {}
    for {set k 0} {$k < 16} {incr k} {
        set offset [lindex $offsets $k]
        set steps {}
        foreach {time level} [list [expr {40 - $offset}] 1 [expr {60 - $offset}] 0 \
                                   [expr {80 + $offset}] 1 [expr {100 + $offset}] 0] {
            lappend steps $time $level
        }
        set points [list 0 0 10n {{vdd}}]
        foreach {time level} $steps {
            set from [expr {$level ? {{vdd}} : 0}]
            set to [expr {$level ? 0 : {{vdd}}}]
            lappend points [format %.3fn $time] $from [format %.3fn [expr {$time + 0.1}]] $to
        }
        lappend lines "xd$k d$k d${k}_s vdrv 0 sg13g2_inv_1" "vd$k d${k}_s 0 pwl([join $points])"
        lappend data d$k
    }

    set outputs {}
    for {set k 0} {$k < 16} {incr k} { lappend outputs dq$k }
    lappend lines "xdut clk lo lo lo lo [join $data] lo lo lo lo aq0 aq1 aq2 aq3 [join $outputs]\
        rden wren pchb wden saeg timed lo vdd 0 andret_control"
    lappend lines "cwden wden 0 70f" "csaeg saeg 0 140f"
    lappend lines ".tran 0.01n 110n 0 0.1n uic"
    lappend lines ".control" "run" "meas tran vdd_level find v(vdd) at=15n" "let half = vdd_level/2"
    lappend lines "set half = \"\$&half\""
    foreach rise {40 60 80 100} index {2 3 4 5} {
        lappend lines "meas tran clk_$rise when v(clk)=\$half rise=$index"
    }
    for {set k 0} {$k < 16} {incr k} {
        foreach rise {40 60 80 100} edge {rise fall rise fall} {
            set from [expr {$rise - 2}]
            lappend lines "meas tran d${k}_$rise when v(d$k)=\$half $edge=1 td=${from}n"
            lappend lines "meas tran data${k}_$rise find v(xdut.data$k) at=[expr {$rise + 5}]n"
        }
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Setup and hold in ns from the deck's figures, the worse of a rising and a
# falling D for each.
proc setup_hold {values vdd} {
    foreach rise {40 60 80 100} kind {setup setup hold hold} wanted {1 0 0 1} {
        set pairs {}
        for {set k 0} {$k < 16} {incr k} {
            set clock [dict get $values clk_$rise]
            set edge [dict get $values d${k}_$rise]
            set level [dict get $values data${k}_$rise]
            set offset [expr {$kind eq "setup" ? $clock - $edge : $edge - $clock}]
            set pass [expr {$wanted ? $level > 0.7 * $vdd : $level < 0.3 * $vdd}]
            lappend pairs [list [format %.4f [expr {$offset * 1e9}]] $pass]
        }
        lappend found($kind) [threshold $pairs]
    }
    return [list [tcl::mathfunc::max {*}$found(setup)] [tcl::mathfunc::max {*}$found(hold)]]
}

# names that setup_hold reads
proc setup_names {} {
    set names {}
    foreach rise {40 60 80 100} {
        lappend names clk_$rise
        for {set k 0} {$k < 16} {incr k} { lappend names d${k}_$rise data${k}_$rise }
    }
    return $names
}
