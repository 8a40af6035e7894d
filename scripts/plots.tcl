#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl    datasheet waveforms from signoff run folders
# ---------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build plots]
set runs  [file join $root build signoff]

proc slurp {path} {
    if {![file readable $path]} { error "$path is missing" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# ---------------------------------------------------------------------------
# reruns
# ---------------------------------------------------------------------------

# Reruns a signoff run folder's deck in a work folder of its own, with more
# nodes saved and wrdata of the vectors before .endc. The folder's
# .spiceinit is needed, or the PSP models are unknown.
proc rerun {config bench run name saves vectors} {
    global build runs
    set folder [file join $runs $config.sim.$bench]
    set source [file join $folder spec $bench $run]
    if {![file exists [file join $source run.sp]]} {
        error "no run folder $source: run signoff sim signoff/andret.toml $bench first"
    }
    set work [file join $build $name]
    file delete -force $work
    file mkdir $work
    file copy [file join $source cells.spice] [file join $folder spice .spiceinit] $work

    set deck [slurp [file join $source run.sp]]
    set tran [string first "\n.tran" $deck]
    set end [string last "\n.endc" $deck]
    if {$tran < 0 || $end < 0} { error "$source/run.sp has no .tran or no .endc" }
    set deck [string cat [string range $deck 0 $end] "set wr_singlescale\nset wr_vecnames\n" \
                  "wrdata $name.dat [join $vectors]" [string range $deck $end end]]
    set deck [string cat [string range $deck 0 $tran] ".save [join $saves]" [string range $deck $tran end]]
    spit [file join $work run.sp] $deck

    set log [file join $work run.log]
    if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed in $work: $message"
    }
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {^\s*error\y|timestep too small|aborted} $line]} {
            error "$work: $line"
        }
    }
    set data [file join $work $name.dat]
    if {![file exists $data] || [file size $data] == 0} { error "$work wrote no $name.dat" }
    return $work
}

# A figure printed as "name = value" in a log.
proc figure {path name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" [slurp $path] -> value] || ![string is double -strict $value]} {
        error "$path has no figure $name"
    }
    return $value
}

proc gnuplot {work script} {
    spit [file join $work plot.gp] $script
    if {[catch {exec sh -c "cd '$work' && gnuplot plot.gp"} message]} {
        error "gnuplot failed in $work: $message"
    }
}

set style {
set terminal pngcairo size 720,520 font "sans,9" linewidth 1.2 noenhanced
set grid lc rgb "#dddddd"
set key top right box opaque
set xlabel "time (ns)"
}

# ---------------------------------------------------------------------------
# write settle, ss_cold, extracted column and row
# ---------------------------------------------------------------------------

proc plot_write {} {
    global root style
    set work [rerun andret write ss_cold write_settle {v(vdd) v(xdut.wwl0) v(xdut.xcol.sn0)} \
                  {v(vdd) v(xdut.wwl0) v(xdut.xcol.sn0)}]
    set rise [expr {[figure $work/run.log wwl_rise] * 1e9}]
    set judge [expr {$rise + 3}]
    set from [expr {$rise - 3}]
    set to [expr {$rise + 14}]
    gnuplot $work [string cat $style [subst -nocommands {
set output "$root/doc/write_settle.png"
set multiplot layout 2,1 title "Write of a one over a zero, ss_cold (-40 C, VDD 1.08 V, VPP 3.0 V), extracted column and row"
set xrange [$from:$to]
set ylabel "WWL (V)"
set key bottom center
set arrow 1 from $judge, graph 0 to $judge, graph 1 nohead dt 2 lc rgb "#888888"
plot "write_settle.dat" using (\$1*1e9):3 with lines lc rgb "#c0392b" title "WWL0"
set ylabel "V"
set yrange [-0.15:1.25]
set key right center
set label 1 "WWL 50% + 3 ns" at $judge, graph 0.5 offset 0.5,0
plot "write_settle.dat" using (\$1*1e9):4 with lines lc rgb "#2471a3" title "SN0", \
     "" using (\$1*1e9):2 with lines dt 3 lc rgb "#000000" title "VDD"
unset multiplot
}]]
}

# ---------------------------------------------------------------------------
# read access, ss_cold at -40 C, extracted column and row
# ---------------------------------------------------------------------------

proc plot_read {} {
    global root style
    set vectors {v(xdut.rwl0) v(xdut.xcol.rbl) v(vref) v(xdut.xcol.vrefl) v(sae) v(xdut.saeg) v(q0) v(clk)}
    set work [rerun andret read ss_cold_temp_-40 read_access [concat v(sae) $vectors] $vectors]
    set one [expr {[figure $work/run.log one_start_clk] * 1e9}]
    set zero [expr {[figure $work/run.log zero_start_clk] * 1e9}]
    set panels ""
    foreach start [list $one $zero] what {"one" "zero"} {
        set from [expr {$start - 0.5}]
        set to [expr {$start + 6}]
        append panels [subst -nocommands {
set title "read of a $what"
set xrange [$from:$to]
plot "read_access.dat" using (\$1*1e9):9 with lines lc rgb "#999999" title "CLK", \
     "" using (\$1*1e9):2 with lines lc rgb "#c0392b" title "RWL0", \
     "" using (\$1*1e9):6 with lines dt 2 lc rgb "#7d3c98" title "SAE", \
     "" using (\$1*1e9):7 with lines lc rgb "#7d3c98" title "SAEG", \
     "" using (\$1*1e9):3 with lines lw 2 lc rgb "#2471a3" title "RBL", \
     "" using (\$1*1e9):4 with lines dt 3 lc rgb "#1e8449" title "VREF", \
     "" using (\$1*1e9):5 with lines lc rgb "#1e8449" title "VREFL", \
     "" using (\$1*1e9):8 with lines lw 2 lc rgb "#000000" title "Q0"
}]
    }
    gnuplot $work [string cat $style [subst -nocommands {
set output "$root/doc/read_access.png"
set multiplot layout 2,1 title "Reads at ss_cold (-40 C, VDD 1.08 V), extracted column and row"
set ylabel "V"
set yrange [-0.05:1.25]
set key outside right
$panels
unset multiplot
}]]
}

# ---------------------------------------------------------------------------
# retention droop, ff_hot, model against the extracted column
# ---------------------------------------------------------------------------

# Rows {time one zero wbl}: the times at which the one's hold and the
# zero's hold start, as WBL falls after the one is written and then rises.
proc hold_starts {rows} {
    set state start
    foreach row $rows {
        lassign $row time one zero wbl
        switch $state {
            start { if {$wbl eq "1"} { set state high } }
            high  { if {$wbl eq "0"} { set one_start $time; set state low } }
            low   { if {$wbl eq "1"} { return [list $one_start $time] } }
        }
    }
    error "no fall and rise of WBL after the one is written"
}

# Both holds from their own start, in us: {time one} and {time zero} lines.
proc shifted {rows scale} {
    lassign [hold_starts $rows] one_start zero_start
    set one ""
    set zero ""
    foreach row $rows {
        lassign $row time one_level zero_level
        if {$time >= $one_start && $time <= $zero_start} {
            append one "[expr {($time - $one_start) * $scale}] $one_level\n"
        }
        if {$time >= $zero_start} {
            append zero "[expr {($time - $zero_start) * $scale}] $zero_level\n"
        }
    }
    return [list $one $zero]
}

# The column's hold deck of the model bench is rerun with its storage nodes
# written out. The model's hold bench is rerun with a trace module beside it
# that prints the same two storage nodes and WBL every 50 ns.
proc plot_droop {{corner ff_hot} {output ""}} {
    global root build runs style
    if {$output eq ""} { set output [file join $root doc retention_droop.png] }
    set folder [file join $runs andret.sim.model spec model $corner]
    set tables [file join $folder tables_$corner.txt]
    foreach file [list [file join $folder hold.sp] $tables] {
        if {![file exists $file]} {
            error "no $file: run signoff sim signoff/andret.toml model --corner $corner first"
        }
    }
    set work [file join $build droop]
    file delete -force $work
    file mkdir $work
    file copy [file join $runs andret.sim.model spice .spiceinit] $work

    set conditions [slurp $tables]
    foreach name {vdd vpp temp} {
        if {![regexp -line "^$name\\s+(\\S+)" $conditions -> $name]} { error "$tables gives no $name" }
    }

    # column
    set deck [slurp [file join $folder hold.sp]]
    if {![regexp -line {^\.param hold_us=(\S+)} $deck -> hold_us]} { error "$folder/hold.sp sets no hold_us" }
    set end [string last "\n.endc" $deck]
    if {$end < 0} { error "$folder/hold.sp has no .endc" }
    spit [file join $work hold.sp] [string cat [string range $deck 0 $end] \
        "set wr_singlescale\nwrdata column.dat v(xcol.sn0) v(xcol.sn1) v(d) v(vdd)" [string range $deck $end end]]
    if {[catch {exec sh -c "cd '$work' && ngspice -b hold.sp > hold.log 2>&1"} message]} {
        error "ngspice failed in $work: $message"
    }
    # D follows the supply ramp for a moment at power-up, so it is read
    # only once VDD is up.
    set rows {}
    set up 0
    foreach line [split [slurp [file join $work column.dat]] \n] {
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 0]]} continue
        lassign $line time one zero data level
        if {!$up && $level < 0.99 * $vdd} continue
        set up 1
        lappend rows [list $time $one $zero [expr {$data > $vdd / 2 ? 1 : 0}]]
    }
    lassign [shifted $rows 1e6] one zero
    spit [file join $work column_one.dat] $one
    spit [file join $work column_zero.dat] $zero

    # model
    set binary [file join $work model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary $root/model/andret_macro.sv $root/model/andret_hold_tb.sv \
                    $root/scripts/plot_trace.sv 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +andret_tables=$tables +vdd=$vdd +vpp=$vpp +mode=droop +hold_us=$hold_us \
                    > [file join $work model.log] 2>@1} message]} {
        error "vvp failed: $message"
    }
    set rows {}
    foreach line [split [slurp [file join $work model.log]] \n] {
        if {[regexp {^trace\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> time one zero wbl]} {
            lappend rows [list $time $one $zero $wbl]
        }
    }
    lassign [shifted $rows 1e-3] one zero
    spit [file join $work model_one.dat] $one
    spit [file join $work model_zero.dat] $zero

    gnuplot $work [string cat $style [subst -nocommands {
set output "$output"
set multiplot layout 2,1 title "$hold_us us holds at $corner ($temp C, VDD $vdd V, VPP $vpp V), model against extracted column"
set xlabel "time from the start of the hold (us)"
set ylabel "SN (V)"
set xrange [0:$hold_us]
set key bottom left
set title "stored one, WBL low"
plot "column_one.dat" using 1:2 with lines lw 2 lc rgb "#2471a3" title "extracted column", \
     "model_one.dat" using 1:2 with lines dt 2 lw 2 lc rgb "#c0392b" title "model"
set key top left
set title "stored zero, WBL high"
plot "column_zero.dat" using 1:2 with lines lw 2 lc rgb "#2471a3" title "extracted column", \
     "model_zero.dat" using 1:2 with lines dt 2 lw 2 lc rgb "#c0392b" title "model"
unset multiplot
}]]
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

proc main {plots} {
    set failed {}
    foreach plot $plots {
        if {[catch {plot_$plot} message]} {
            puts stderr "plots.tcl: $plot: $message"
            lappend failed $plot
        } else {
            puts "plots.tcl: $plot done"
        }
    }
    return [llength $failed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[main [expr {[llength $argv] ? $argv : {write read droop}}]] > 0}]
}
