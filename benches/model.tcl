#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl    corner tables, model holds and refresh margin
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/readout.tcl
source $here/model_figures.tcl
source $here/ngspice.tcl

signoff_env {DIR HEADER NETLIST VDD VPP CORNER TEMP}

# MW's threshold mismatch from the kit's 7.0 mV um for sg13_hv_nmos
set mw_width   0.3
set mw_length  0.6
set sigma_vt   [expr {7.0e-3 / sqrt($mw_width * $mw_length)}]

# Retention is searched up to this hold. P is at most 10 us, so a longer
# retention changes no verdict, and it is printed as the cap itself.
set retention_cap_us 200

proc number {values name} {
    return [dict get $values $name]
}

# ---------------------------------------------------------------------------
# write and hold on the column
# ---------------------------------------------------------------------------

# The hold deck writes a zero to row 1 and a one to row 0, holds the one
# with WBL low and then the zero with WBL high. Each write's level is read
# as its WWL starts to fall and its step 2 ns after the WWL is down.
# A WBL edge also moves every SN of its column, by 13 to 24 mV on the
# extracted column at tt and ff_hot (this bench), so the one's step as WBL
# falls and the zero's as it rises are measured as well.
# The search for the end of a WWL fall starts 0.5 ns before the fall.
# Started inside the edge, ngspice 45 returned a crossing from before it.
set measures {
meas tran vpp_level max v(vpp)
let wwl_high = 0.95*vpp_level
set wwl_high = "$&wwl_high"
let wwl_low = 0.05*vpp_level
set wwl_low = "$&wwl_low"

meas tran zero_fall when v(wwl1)=$wwl_high fall=1
let zero_fall_at = zero_fall
set zero_fall_at = "$&zero_fall_at"
let zero_high_at = zero_fall - 0.5n
set zero_high_at = "$&zero_high_at"
meas tran zero_down when v(wwl1)=$wwl_low fall=1 td=$zero_high_at
let zero_end = zero_down + 2n
set zero_end = "$&zero_end"
meas tran zero_level find v(xcol.sn1) at=$zero_fall_at
meas tran zero_settled find v(xcol.sn1) at=$zero_end

meas tran one_fall when v(wwl0)=$wwl_high fall=1
let one_fall_at = one_fall
set one_fall_at = "$&one_fall_at"
let one_high_at = one_fall - 0.5n
set one_high_at = "$&one_high_at"
meas tran one_down when v(wwl0)=$wwl_low fall=1 td=$one_high_at
let one_end = one_down + 2n
set one_end = "$&one_end"
meas tran one_level find v(xcol.sn0) at=$one_fall_at
meas tran one_start find v(xcol.sn0) at=$one_end

meas tran data_fall when v(d)=$half fall=1 td=$one_end
let one_before = data_fall - 1n
set one_before = "$&one_before"
let one_after_edge = data_fall + 4n
set one_after_edge = "$&one_after_edge"
meas tran one_uncoupled find v(xcol.sn0) at=$one_before
meas tran one_coupled find v(xcol.sn0) at=$one_after_edge

let zero_before = first_end - 1n
set zero_before = "$&zero_before"
let zero_from = first_end + 2n
set zero_from = "$&zero_from"
meas tran zero_coupled find v(xcol.sn1) at=$zero_before
meas tran zero_start find v(xcol.sn1) at=$zero_from
}
set body [deck_body hold]
if {![regexp -line {^\.param hold_us=(\S+)\s*$} $body -> hold_us] || ![string is double -strict $hold_us]} {
    error "the hold deck has no .param hold_us line"
}
if {![regexp -line {^\.save } $body]} {
    error "the hold deck has no .save line"
}
set body [regsub -line {^\.save .*$} $body {& v(vpp) v(wwl0) v(wwl1)}]
set end [string first "\n.endc" $body]
if {$end < 0} {
    error "the hold deck has no .endc"
}
set body "[string range $body 0 $end][string trim $measures][string range $body $end end]"
set column [read_values [simulate hold $body] \
    {one_level zero_level one_start zero_settled one_after zero_start zero_after zero_coupled
     one_uncoupled one_coupled}]
foreach name {one_level zero_level one_start zero_settled} {
    set $name [number $column $name]
}
set step_one [expr {$one_start - $one_level}]
set step_zero [expr {$zero_settled - $zero_level}]
set wbl_rise [expr {[number $column zero_start] - [number $column zero_coupled]}]
set wbl_fall [expr {[number $column one_coupled] - [number $column one_uncoupled]}]

# ---------------------------------------------------------------------------
# device tables
# ---------------------------------------------------------------------------

# SN of row 0 and the write bitline are held by sources with the write
# driver off. A DC point with WBL at SN leaves MW without channel current,
# so it gives the gate current of MR with the junctions at SN. C_SN is the
# imaginary part of SN's admittance at 1 MHz.
# The other cells' SN and the read bitline are held too, because left
# floating they stopped the operating point and the transient fallback
# added a conductance of about 2 pS at SN.
# The grid is 10 mV because MW's current changes 2.4 times in 50 mV at
# ff_hot, and linear steps of 50 mV put the model's zero 6 mV off the
# column after 10 us.
set grid {}
for {set k 0} {-0.3 + 0.01 * $k <= $vdd + 0.15} {incr k} {
    lappend grid [format %.2f [expr {-0.3 + 0.01 * $k}]]
}
set lines {}
lappend lines "vvdd vdd 0 {vdd}" "xlo lo vdd 0 sg13g2_tielo"
lappend lines "vwwl wwl 0 0" "vsn xcol.sn0 0 dc 0 ac 1" "vwbl xcol.wbl 0 dc 0 ac 0"
for {set k 1} {$k < 16} {incr k} { lappend lines "vsn$k xcol.sn$k 0 dc 0 ac 0" }
lappend lines "xcol wwl [lrepeat 31 lo] lo lo lo lo vdd q vdd 0 andret_column"
lappend lines ".control"
set k 0
foreach level $grid {
    lappend lines "alter vsn dc=$level" "alter vwbl dc=$level" "op" "let gate_$k = -i(vsn)" "print gate_$k"
    lappend lines "alter vwbl dc=0" "op" "let low_$k = -i(vsn)" "print low_$k"
    lappend lines "alter vwbl dc=$vdd" "op" "let high_$k = -i(vsn)" "print high_$k"
    lappend lines "alter vwbl dc=0" "ac lin 1 1meg 1meg" "let cap_$k = -imag(i(vsn))/(2*pi*1e6)" "print cap_$k"
    incr k
}

# Coupling between the SN of neighbouring rows, within a mirrored pair
# (rows 0 and 1) and across the pair boundary (rows 1 and 2), as a share of
# C_SN. A one written next to a zero lifts it by about 40 mV at ff_hot.
lappend lines "alter vsn dc=0" "alter vwbl dc=0" "ac lin 1 1meg 1meg" \
    "let pair_coupling = imag(i(vsn1))/(2*pi*1e6)" "print pair_coupling"
lappend lines "alter vsn ac=0" "alter vsn1 ac=1" "ac lin 1 1meg 1meg" \
    "let row_cap = -imag(i(vsn1))/(2*pi*1e6)" "print row_cap" \
    "let across_coupling = imag(i(vsn2))/(2*pi*1e6)" "print across_coupling"

# WWL sweep of row 0 holding a one against WBL low, in steps of 3 sigma
set gates {}
for {set k 0} {$k * 3 * $sigma_vt <= 0.8} {incr k} { lappend gates [format %.5f [expr {$k * 3 * $sigma_vt}]] }
lappend lines "alter vsn dc=$one_start" "alter vwbl dc=$one_start" "alter vwwl dc=0" "op" \
    "let gate_current = -i(vsn)" "print gate_current"
lappend lines "alter vwbl dc=0"
set k 0
foreach gate $gates {
    lappend lines "alter vwwl dc=$gate" "op" "let sweep_$k = -i(vsn)" "print sweep_$k"
    incr k
}
lappend lines ".endc"

set wanted {gate_current pair_coupling row_cap across_coupling}
for {set k 0} {$k < [llength $grid]} {incr k} { lappend wanted gate_$k low_$k high_$k cap_$k }
for {set k 0} {$k < [llength $gates]} {incr k} { lappend wanted sweep_$k }
set currents [read_values [simulate tables [join $lines \n]] $wanted]
set points {}
set k 0
foreach level $grid {
    lappend points [list $level [number $currents gate_$k] [number $currents low_$k] \
        [number $currents high_$k] [number $currents cap_$k]]
    incr k
}
set gate_current [number $currents gate_current]
set pair_coupling [expr {[number $currents pair_coupling] / [cap_at $points 0.0]}]
set across_coupling [expr {[number $currents across_coupling] / [number $currents row_cap]}]
foreach share [list $pair_coupling $across_coupling] {
    if {$share < 0 || $share > 0.2} {
        error "SN coupling of [format %.4f $share] is outside 0 to 0.2 of C_SN"
    }
}
set sweep {}
set k 0
foreach gate $gates {
    lappend sweep [list $gate [expr {[number $currents sweep_$k] - $gate_current}]]
    incr k
}
set leak_factor [leak_factor $sweep [expr {0.01 * abs($gate_current) + 1e-15}] [expr {3 * $sigma_vt}]]

# ---------------------------------------------------------------------------
# sense window and column reads
# ---------------------------------------------------------------------------

set window [read_values [simulate window [deck_body window]] {rwl_delay_ns window_ns}]
set rwl_delay_ns [number $window rwl_delay_ns]
set window_ns [number $window window_ns]

proc drive {name cell rises falls} {
    set points [list 0 {{vdd}}]
    foreach rise $rises fall $falls {
        lappend points ${rise}n {{vdd}} [expr {$rise + 0.1}]n 0 ${fall}n 0 [expr {$fall + 0.1}]n {{vdd}}
    }
    return "x$name $name ${name}_s vdrv 0 $cell\nv$name ${name}_s 0 pwl([join $points])"
}

# Row k is read in the cycle starting at 20 + 20 k ns from SN set to level
# k, with RWL and SAE timed as the slice times them at this corner.
proc read_deck {levels timed} {
    global rwl_delay_ns window_ns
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
    for {set k 0} {$k < 16} {incr k} {
        lappend lines ".ic v(xdut.sn$k)=[lindex $levels $k]"
    }
    lappend lines ".option method=trap klu"
    lappend lines ".save v(vdd) v(q)"
    lappend lines ".tran 0.1n [expr {20 + 20 * 16}]n 0 0.5n"
    lappend lines ".control" "run" "meas tran vdd_level find v(vdd) at=5n" "let half = vdd_level/2" "set half = \"\$&half\""
    for {set k 0} {$k < 16} {incr k} {
        set start [lindex $starts $k]
        lappend lines "meas tran q_$k find v(q) at=[expr {$start + 19}]n"
    }
    for {set k 1} {$timed && $k < 5} {incr k} {
        set start [lindex $starts $k]
        lappend lines "meas tran cross_$k when v(q)=\$half cross=1 td=${start}n"
        lappend lines "let access_$k = (cross_$k - ${start}n)*1e9" "echo \"access_$k = \$&access_$k\""
    }
    lappend lines ".endc"
    return [join $lines \n]
}

proc read_levels {name levels {extra {}}} {
    global vdd
    set names $extra
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set values [read_values [simulate $name [read_deck $levels [llength $extra]]] $names]
    set bits {}
    for {set k 0} {$k < 16} {incr k} { lappend bits [read_bit [number $values q_$k] $vdd] }
    return [list $values $bits]
}

# The first run reads zero, one, zero, one, zero from the held levels for
# the access time, then 11 levels from 0 to VDD. Two runs of 16 levels each
# close in on the edge between zero and one.
set levels [concat [lrepeat 2 $zero_settled $one_start] $zero_settled [spread 0 $vdd 11]]
lassign [read_levels reads0 $levels {access_1 access_2 access_3 access_4}] values bits
if {[lrange $bits 0 4] ne {0 1 0 1 0}} {
    error "the column read the held levels as [lrange $bits 0 4]"
}
set clk_to_q_ns {}
for {set k 1} {$k < 5} {incr k} {
    set access [number $values access_$k]
    if {$access <= 0 || $access >= 20} {
        error "read $k changed Q $access ns after its cycle start"
    }
    if {$clk_to_q_ns eq "" || $access > $clk_to_q_ns} { set clk_to_q_ns $access }
}
lassign [split_levels [lrange $levels 5 end] [lrange $bits 5 end]] zero_max one_min
foreach run {1 2} {
    set levels [spread $zero_max $one_min 16 1]
    lassign [read_levels reads$run $levels] values bits
    lassign [split_levels [concat $zero_max $levels $one_min] [concat 0 $bits 1]] zero_max one_min
}

# ---------------------------------------------------------------------------
# table file
# ---------------------------------------------------------------------------

set values [dict create corner $corner vdd $vdd vpp $vpp temp $temp]
dict set values level_one     [format %.5f $one_level]
dict set values level_zero    [format %.5f $zero_level]
dict set values step_one_mv   [format %.2f [expr {$step_one * 1000}]]
dict set values step_zero_mv  [format %.2f [expr {$step_zero * 1000}]]
dict set values charge_one_fc [format %.3f [expr {$step_one * [cap_at $points $one_start] * 1e15}]]
dict set values charge_zero_fc [format %.3f [expr {$step_zero * [cap_at $points $zero_settled] * 1e15}]]
dict set values wbl_rise_mv   [format %.2f [expr {$wbl_rise * 1000}]]
dict set values wbl_fall_mv   [format %.2f [expr {$wbl_fall * 1000}]]
dict set values pair_coupling [format %.5f $pair_coupling]
dict set values across_coupling [format %.5f $across_coupling]
dict set values read_one_min  [format %.5f $one_min]
dict set values read_zero_max [format %.5f $zero_max]
dict set values clk_to_q_ns   [format %.3f $clk_to_q_ns]
set header [list \
    "tables_$corner.txt    corner tables of the Andret model" \
    "Written by benches/model.tcl at $corner from the extracted column; do not edit by hand." \
    "make tables rewrites model/tables_tt.txt from the bench's tt run."]
set tables [file join $dir tables_$corner.txt]
set out [open $tables w]
puts -nonewline $out [format_tables $values $points $header]
close $out

# ---------------------------------------------------------------------------
# model holds
# ---------------------------------------------------------------------------

# Any line from Icarus that is not a figure, the start-up line or $finish
# is taken as a failure.
proc run_model {name step arguments wanted} {
    global root dir vdd vpp tables
    set binary [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -P andret_hold_tb.STEP_NS=$step -o $binary \
                    $root/model/andret_macro.sv $root/model/andret_hold_tb.sv 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $binary +andret_tables=$tables +vdd=$vdd +vpp=$vpp {*}$arguments \
                    > [file join $dir $name.log] 2>@1} message]} {
        error "vvp failed on $name: $message"
    }
    set text [slurp [file join $dir $name.log]]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^\s*[A-Za-z_]\w*\s+=\s+\S+\s*$} $line]} { continue }
        if {[regexp {^andret_macro: corner } $line]} { continue }
        if {[regexp {\$finish called at} $line]} { continue }
        error "$name: $line"
    }
    return [read_values $text $wanted]
}

set model [run_model droop 10 [list +mode=droop +hold_us=$hold_us] {one_start one_after zero_start zero_after}]
set droop_error [droop_error_mv $column $model]

# Steps of 50 ns keep the 200 us search to seconds. SN moves under 1 mV a
# step at the hot corners with the leakage at 3 sigma.
set held [run_model retention 50 [list +mode=retention +limit_us=$retention_cap_us +andret_leak_scale=$leak_factor] \
    {retained retention_us}]
set retention_us [number $held retention_us]

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

foreach {name value} [list \
        droop_error_mv       $droop_error \
        retention_us         $retention_us \
        leak_factor          $leak_factor \
        column_one_droop_mv  [expr {([number $column one_after] - [number $column one_start]) * 1000}] \
        column_zero_droop_mv [expr {([number $column zero_after] - [number $column zero_start]) * 1000}] \
        model_one_droop_mv   [expr {([number $model one_after] - [number $model one_start]) * 1000}] \
        model_zero_droop_mv  [expr {([number $model zero_after] - [number $model zero_start]) * 1000}] \
        clk_to_q_ns          $clk_to_q_ns \
        read_one_min_mv      [expr {$one_min * 1000}] \
        read_zero_max_mv     [expr {$zero_max * 1000}]] {
    puts "$name = [format %.3f $value]"
}

# The refresh margin comes last, so the figures above are printed while
# the controller's RTL is missing.
set period_us [refresh_period_us $root/rtl/andret_refresh.sv]
puts "period_us = [format %.3f $period_us]"
puts "refresh_margin_us = [format %.3f [refresh_margin_us $retention_us $period_us]]"
