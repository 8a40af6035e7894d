# ---------------------------------------------------------------------------
# rules.test    latch-up and wide-metal script on small layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $scratch

# The kit's numbers are written here on purpose, so the script's own
# lookup in the kit layer table is checked against them.
set gds_layer {
    Activ     {1 0}
    pSD       {14 0}
    NWell     {31 0}
    Metal1    {8 0}
    Metal2    {10 0}
    Metal3    {30 0}
    Metal4    {50 0}
    Metal5    {67 0}
    TopMetal2 {134 0}
}

# ---------------------------------------------------------------------------
# GDS writer
# ---------------------------------------------------------------------------

proc record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

# rectangles in um on a 1 nm grid, in one cell named case
proc write_gds {path boxes} {
    global gds_layer
    set stamp [binary format S12 {126 12 25 0 0 0 126 12 25 0 0 0}]
    set gds [record 0002 [binary format S 600]]
    append gds [record 0102 $stamp]
    append gds [record 0206 [gds_string case.db]]
    append gds [record 0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    append gds [record 0502 $stamp]
    append gds [record 0606 [gds_string case]]
    foreach box $boxes {
        lassign $box name x1 y1 x2 y2
        lassign [dict get $gds_layer $name] layer datatype
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {int(round($x * 1000))}] [expr {int(round($y * 1000))}]
        }
        append gds [record 0800 {}]
        append gds [record 0D02 [binary format S $layer]]
        append gds [record 0E02 [binary format S $datatype]]
        append gds [record 1003 [binary format I10 $xy]]
        append gds [record 1100 {}]
    }
    append gds [record 0700 {}]
    append gds [record 0400 {}]
    set file [open $path wb]
    puts -nonewline $file $gds
    close $file
}

proc case_gds {name} {
    global root scratch
    set file [open $root/tests/cases/$name.txt]
    set boxes {}
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend boxes $line
    }
    close $file
    write_gds $scratch/$name.gds $boxes
    return $scratch/$name.gds
}

# ---------------------------------------------------------------------------
# running the script
# ---------------------------------------------------------------------------

proc rules {args} {
    global root python
    return [exec $python $root/layout/rules.py {*}$args 2>/dev/null]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "figure $name is missing"
    }
    return $value
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

test latchup_pass {a diagonal 15 um, a well tie ignored} -body {
    within [figure [rules [case_gds rules_latchup_pass]] latchup_worst_um] 15.0 0.002
} -result 1

test latchup_fail {20.05 um is over the 20 um limit} -body {
    set worst [figure [rules [case_gds rules_latchup_fail]] latchup_worst_um]
    list [within $worst 20.05 0.002] [expr {$worst > 20.0}]
} -result {1 1}

test latchup_limit {worst point mid-edge between two ties, exactly 20 um} -body {
    figure [rules [case_gds rules_latchup_limit]] latchup_worst_um
} -result 20.000

# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------

test metal_pass {wide lines with room to spare} -body {
    figure [rules [case_gds rules_metal_pass]] wide_metal_violations
} -result 0

test metal_fail {one marker per close pair on Metal1, Metal3, Metal4, TopMetal2} -body {
    figure [rules [case_gds rules_metal_fail]] wide_metal_violations
} -result 4

test metal_limit {space, width and run each exactly at the limit} -body {
    figure [rules [case_gds rules_metal_limit]] wide_metal_violations
} -result 0

test two_files {figures for each file, in order} -body {
    set output [rules [case_gds rules_latchup_fail] [case_gds rules_metal_fail]]
    regexp -all -inline -line {^\S+ = \S+$} $output
} -result {{latchup_worst_um = 20.050} {wide_metal_violations = 0} {latchup_worst_um = 0.000} {wide_metal_violations = 4}}

test netlist_match {a top cell found in the netlist is measured} -body {
    set output [rules --netlist $root/tests/cases/rules_netlist.spice [case_gds rules_metal_fail]]
    figure $output wide_metal_violations
} -result 4

test netlist_mismatch {a top cell missing from the netlist fails with no figure} -body {
    set path $scratch/other.spice
    set file [open $path w]
    puts $file ".subckt andret_row PA PB RDEN WREN RWL WWL VDD VPP VSS\n.ends"
    close $file
    catch {exec $python $root/layout/rules.py --netlist $path [case_gds rules_metal_fail] 2>@1} output options
    list [dict get $options -code] [regexp { = } $output]
} -result {1 0}

# ---------------------------------------------------------------------------
# unreadable input
# ---------------------------------------------------------------------------

test missing_file {a missing file fails with no figure} -body {
    catch {exec $python $root/layout/rules.py $scratch/absent.gds 2>@1} output options
    list [dict get $options -code] [regexp { = } $output]
} -result {1 0}

test garbled_file {a file that is no GDS fails with no figure} -body {
    set path $scratch/garbled.gds
    set file [open $path wb]
    puts -nonewline $file "GDSII? no, a text file\n"
    close $file
    catch {exec $python $root/layout/rules.py $path 2>@1} output options
    list [dict get $options -code] [regexp { = } $output]
} -result {1 0}

test truncated_file {a GDS cut short fails with no figure} -body {
    set file [open [case_gds rules_metal_fail] rb]
    set gds [read $file]
    close $file
    set path $scratch/truncated.gds
    set file [open $path wb]
    puts -nonewline $file [string range $gds 0 [expr {[string length $gds] / 2}]]
    close $file
    catch {exec $python $root/layout/rules.py $path 2>@1} output options
    list [dict get $options -code] [regexp { = } $output]
} -result {1 0}

file delete -force $scratch
cleanupTests
