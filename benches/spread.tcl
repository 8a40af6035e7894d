#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# spread.tcl    column read at the replica's earliest sense enable
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/readout.tcl
source $here/ngspice.tcl
source $here/spread_parts.tcl

signoff_env {DIR HEADER NETLIST VDD VPP}

set samples 30

# ---------------------------------------------------------------------------
# self-timed window of the slice
# ---------------------------------------------------------------------------

set body [deck_body window]
if {![regsub -line {^\.param self_timed=0$} $body ".param self_timed=1" body]} {
    error "window deck has no self_timed parameter"
}
set window [read_values [simulate window $body] {rwl_delay_ns window_ns}]
foreach name {rwl_delay_ns window_ns} { set $name [dict get $window $name] }

# ---------------------------------------------------------------------------
# replica and detector alone
# ---------------------------------------------------------------------------

# RDEN comes from the control block's inv_4 and carries the 16 rows' read
# NAND3 gates, about 60 fF with its line. DONE carries the sense gate.
# The run powers up from zero, since some samples found no operating point.
proc replica_deck {} {
    set half [expr {$::vdd / 2}]
    set lines {}
    lappend lines "vvdd vdd 0 pwl(0 0 1n {vdd})" "vdrv vdrv 0 pwl(0 0 1n {vdd})"
    lappend lines "xhi timed vdd 0 sg13g2_tiehi" "xlo lo vdd 0 sg13g2_tielo"
    lappend lines "xrden rden rden_s vdrv 0 sg13g2_inv_4" "vrden rden_s 0 pwl(0 0 1n {vdd} 4n {vdd} 4.1n 0)"
    lappend lines "crden rden 0 60f"
    lappend lines "xpchb pchb pchb_s vdrv 0 sg13g2_inv_4" "vpchb pchb_s 0 pwl(0 0 1n {vdd} 3.8n {vdd} 3.9n 0)"
    lappend lines "xdut rden timed pchb done vdd 0 andret_replica" "cdone done 0 23f"
    lappend lines "xgate lo lo done vdd saeg vdd 0 andret_sense_gate"
    lappend lines ".tran 5p 8n uic" ".control" "run"
    lappend lines "meas tran rden_at when v(rden)=$half rise=1 td=3n" "meas tran done_at when v(done)=$half rise=1 td=3n"
    lappend lines "let replica_delay_ns = (done_at - rden_at)*1e9" "echo \"replica_delay_ns = \$&replica_delay_ns\""
    lappend lines ".endc"
    return [join $lines \n]
}

set nominal [dict get [read_values [simulate replica [replica_deck]] replica_delay_ns] replica_delay_ns]

# Each sample runs under the corner's mismatch sections with its own fixed
# seed. The header is swapped for the run and restored after it.
set plain $header
set text [slurp $plain]
set delays {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set header [file join $dir mismatch_$seed.lib]
    set out [open $header w]
    puts $out [mismatch_header $text $seed]
    close $out
    set values [read_values [simulate replica_$seed [replica_deck]] replica_delay_ns]
    lappend delays [dict get $values replica_delay_ns]
}
set header $plain
lassign [spread $delays] mean sigma earliest

# The sense edge is never taken later than the nominal replica's.
set lead_ns [expr {max(0.0, $nominal - $earliest)}]

# ---------------------------------------------------------------------------
# column read at the earliest edge
# ---------------------------------------------------------------------------

# The SAE pin leads SAEG by the sense gate's delay. A first run with the
# pin 0.25 ns ahead measures that delay under the deck's own loads, and the
# second run moves the pin so that SAEG comes at the early edge or at most
# 20 ps before it, the earlier side being the harder for the ones.
set levels [read_values [simulate hold [deck_body hold]] {one_after zero_after}]
set early_window_ns [expr {$window_ns - $lead_ns}]
set names [concat [read_names 4] [input_names 4] {window_0 window_1 window_2 window_3}]
proc column_run {pass pin_ns} {
    global rwl_delay_ns levels names
    set values [read_values [simulate column_$pass [column_reads $rwl_delay_ns $pin_ns \
        [dict get $levels one_after] [dict get $levels zero_after]]] $names]
    return [list $values [lmap k {0 1 2 3} {dict get $values window_$k}]]
}

set pin_ns [expr {$early_window_ns - 0.25}]
lassign [column_run first $pin_ns] values windows
set pin_ns [expr {$pin_ns + $early_window_ns - [tcl::mathfunc::max {*}$windows] - 0.01}]
lassign [column_run second $pin_ns] values windows
set earliest_window [windows_at_edge $windows $early_window_ns]
lassign [judge_reads $values {1 0 1 0} $vdd] errors margin
set input [lindex [judge_reads [at_inputs $values 4] {1 0 1 0} $vdd] 1]

puts "read_errors = $errors"
puts "input_mv = $input"
puts "margin_mv = $margin"
puts "replica_delay_ns = [format %.4f $nominal]"
puts "replica_mean_ns = [format %.4f $mean]"
puts "replica_sigma_ps = [format %.2f [expr {$sigma * 1000}]]"
puts "lead_ns = [format %.4f $lead_ns]"
puts "window_ns = [format %.4f $window_ns]"
puts "early_window_ns = [format %.4f $early_window_ns]"
puts "column_window_ns = [format %.4f $earliest_window]"
