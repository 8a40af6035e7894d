# ---------------------------------------------------------------------------
# sense_mim.tcl    MIM copies beside a multiplied sense amplifier
# ---------------------------------------------------------------------------

# ngspice multiplies the transistors of an instance with m=N but not the
# kit's cap_cmim inside it, so each amplifier instance with m=N needs N-1
# copies of its local reference MIM on its VREFL node. The size is read
# from the amplifier's own netlist.
proc mim_copies {path prefix node ground count} {
    set file [open $path]
    set text [read $file]
    close $file
    set found [regexp -all -inline -line {^x\S+\s+VREFL\s+VSS\s+cap_cmim\s+(w=\S+\s+l=\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "$path: expected one cap_cmim on VREFL, found [expr {[llength $found] / 2}]"
    }
    set size [lindex $found 1]
    set lines {}
    for {set k 1} {$k < $count} {incr k} {
        lappend lines "x$prefix$k $node $ground cap_cmim $size"
    }
    return [join $lines \n]
}
