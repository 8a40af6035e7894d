#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# refresh.tcl    reset test and self-checking bench in Icarus
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/leak_scale.tcl

proc slurp {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs a command, echoes what it printed, and stops the bench if it fails.
proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts stderr "$what failed"
        exit 1
    }
    if {$output ne ""} {
        puts $output
    }
    return $output
}

# the one line "name = count" that a testbench printed
proc figure {output name} {
    set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $output]
    if {[llength $found] != 2} {
        puts stderr "no single result line $name"
        exit 1
    }
    return [lindex $found 1]
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build refresh]
}
file mkdir $work

set rtl    $root/rtl/andret_refresh.sv
set model  $root/model/andret_macro.sv
set tables $root/model/tables_tt.txt

# ---------------------------------------------------------------------------
# leakage scale
# ---------------------------------------------------------------------------

# The write transistor's leakage is scaled until the model at tt, with the
# bitline opposite, loses the first level 1.75 P after a write. A row
# refreshed every P then reads correctly, and a row left for 2 P loses that
# level. At tt the tables give MW no leakage out of a one over part of its
# range, so the zero goes first and a one is lost only by gate current,
# long after the soak.
if {![regexp -line {^\s*parameter int PERIOD = ([0-9]+);} [slurp $rtl] -> period]} {
    puts stderr "no PERIOD line in $rtl"
    exit 1
}
set period_us [expr {$period * 0.02}]
if {[catch {
    set levels [read_tables [slurp $tables]]
    set scale  [leak_scale $levels [expr {1.75 * $period_us}]]
    set one    [hold_us $levels 1 $scale]
    set zero   [hold_us $levels 0 $scale]
} message]} {
    puts stderr "leakage scale: $message"
    exit 1
}
puts [format "leakage scale %.4g: a one lasts %.2f us and a zero %.2f us at tt, against P = %.2f us" \
          $scale $one $zero $period_us]

# ---------------------------------------------------------------------------
# reset test
# ---------------------------------------------------------------------------

run "reset test compile" iverilog -g2012 -o $work/reset.vvp $rtl $here/reset_tb.sv
set output [run "reset test" vvp -n $work/reset.vvp]
figure $output reset_unknowns

# ---------------------------------------------------------------------------
# bench around the model
# ---------------------------------------------------------------------------

run "bench compile" iverilog -g2012 -o $work/refresh.vvp $rtl $model $here/refresh_tb.sv
set output [run "bench" vvp -n $work/refresh.vvp +andret_tables=$tables +andret_leak_scale=$scale +seed=1]
figure $output failures
