#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# results.tcl    prints a sign-off run's rows as an RST table
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

proc slurp {path} {
    if {![file readable $path]} { error "$path is missing" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# One CSV line into fields; quoted fields may hold commas and doubled quotes.
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "unterminated quote in: $line" }
    lappend fields $field
    return $fields
}

# signoff's spec/values.csv: a list of {row where value unit netlist}
proc read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a signoff values.csv (header [lindex $lines 0])"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {$line eq ""} continue
        set fields [csv_fields $line]
        if {[llength $fields] != 5} { error "$path: expected 5 fields in: $line" }
        if {![string is double -strict [lindex $fields 2]]} {
            error "$path: value of [lindex $fields 0] is not a number: [lindex $fields 2]"
        }
        lappend values $fields
    }
    if {[llength $values] == 0} { error "$path: no values" }
    return $values
}

# The [[spec]] tables of a configuration and the files it includes, as a
# dict name -> dict of min max unit stretch. Only one-line keys are read.
proc read_rows {path {rows {}}} {
    set text [slurp $path]
    set table ""
    set row {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?} $line -> name]} {
            if {$table eq "spec"} { set rows [add_row $path $rows $row] }
            set table $name
            set row {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        set value [string trim [regsub {\s+#.*$} $value ""]]
        if {[regexp {^"(.*)"$} $value -> inner]} { set value $inner }
        if {$table eq ""} {
            if {$key eq "include"} {
                set rows [read_rows [file join [file dirname [file dirname $path]] $value] $rows]
            }
        } elseif {$table eq "spec"} {
            dict set row $key $value
        }
    }
    if {$table eq "spec"} { set rows [add_row $path $rows $row] }
    return $rows
}

# The model bench's figures come from the real-number model, whose tables
# it measures on the circuit it simulates.
set model_benches {model}

# How each bench's circuit is simulated: "extracted" where its deck, or a
# file the deck includes, or its command's cell list names a drawn block,
# else "schematic"; a command bench says "command" first, and a model
# bench "model, tables from" the circuit.
proc bench_sources {path} {
    global model_benches
    set root [file dirname [file dirname $path]]
    set drawn {}
    set benches [dict create]
    set table ""
    set entry {}
    foreach line [concat [split [slurp $path] \n] {[[end]]}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?} $line -> name]} {
            if {$table eq "cell" && [dict exists $entry layout]} { lappend drawn [dict get $entry name] }
            if {$table eq "bench"} { dict set benches [dict get $entry name] $entry }
            set table $name
            set entry {}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim [regsub {\s+#.*$} $value ""]]
            if {[regexp {^"(.*)"$} $value -> inner]} { set value $inner }
            dict set entry $key $value
        } elseif {$table eq "bench" && [dict exists $entry cell]} {
            dict append entry cell " $line"
        }
    }
    set sources [dict create]
    dict for {name entry} $benches {
        if {[dict exists $entry deck]} {
            set deck [file join $root [dict get $entry deck]]
            set text [slurp $deck]
            foreach {-> include} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)} $text] {
                set file [file join [file dirname $deck] $include]
                if {[file readable $file]} { append text [slurp $file] }
            }
            set kind ""
        } else {
            set text [expr {[dict exists $entry cell] ? [dict get $entry cell] : ""}]
            set kind "command, "
        }
        set found schematic
        foreach cell $drawn {
            if {[regexp "\\m$cell\\M" $text]} { set found extracted }
        }
        if {$kind ne "" && ![dict exists $entry cell]} { set found "no circuit" }
        if {$name in $model_benches} { set kind "model, tables from " }
        dict set sources $name "$kind$found"
    }
    return $sources
}

proc add_row {path rows row} {
    if {![dict exists $row name]} { error "$path: a \[\[spec\]\] row has no name" }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            error "$path: $key of [dict get $row name] is not a number"
        }
    }
    dict set rows [dict get $row name] $row
    return $rows
}

# Rows named in signoff/pending as NAME:spec:ROW
proc pending_rows {path} {
    set rows {}
    if {![file exists $path]} { return $rows }
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\S+:spec:(\S+)} $line -> row]} { lappend rows $row }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# margin and table
# ---------------------------------------------------------------------------

# Distance inside the limit, negative when missed; the nearer limit counts.
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[llength $margins] == 0} { error "row [dict get $row name] has no limit" }
    return [tcl::mathfunc::min {*}$margins]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} { return "at least [dict get $row min]$unit" }
    return "at most [dict get $row max]$unit"
}

proc number {value} {
    return [format %.4g $value]
}

proc rst_table {header lines} {
    set widths [lmap cell $header {string length $cell}]
    foreach line $lines {
        set k 0
        foreach cell $line {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set out [list $rule [format_line $header $widths] $rule]
    foreach line $lines { lappend out [format_line $line $widths] }
    lappend out $rule
    return [join $out \n]
}

proc format_line {cells widths} {
    return [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]]
}

# One line for each value, in the order of the configuration's rows.
proc results_table {values rows pending {sources {}}} {
    set lines {}
    dict for {name row} $rows {
        foreach entry $values {
            lassign $entry row_name where value unit netlist
            if {$row_name ne $name} continue
            set state [expr {[margin $row $value] >= 0 ? "met" : "missed"}]
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                append state " (stretch)"
            } elseif {$state eq "missed" && $name in $pending} {
                append state " (pending)"
            }
            set bench [lindex [split [dict get $row figure] .] 0]
            if {[dict exists $sources $bench]} { set netlist [dict get $sources $bench] }
            lappend lines [list $name $where "[number $value] $unit" [limit_text $row] \
                               "[number [margin $row $value]] $unit" $state $netlist]
        }
    }
    foreach entry $values {
        if {![dict exists $rows [lindex $entry 0]]} {
            error "row [lindex $entry 0] is not in the configuration"
        }
    }
    return [rst_table {Row Condition Value Limit Margin Status Netlist} $lines]
}

# The WWL-fall step of each corner's model tables, one line a file.
proc step_table {files} {
    set lines {}
    foreach path $files {
        set values [dict create]
        foreach line [split [slurp $path] \n] {
            if {[regexp {^(\w+)\s+(\S+)\s*$} $line -> key value]} { dict set values $key $value }
        }
        set line [list]
        foreach key {corner level_one step_one_mv charge_one_fc level_zero step_zero_mv charge_zero_fc} {
            if {![dict exists $values $key]} { error "$path has no $key" }
            set value [dict get $values $key]
            if {$key ne "corner" && ![string is double -strict $value]} { error "$path: $key is not a number: $value" }
            lappend line $value
        }
        lappend lines $line
    }
    if {[llength $lines] == 0} { error "no table files" }
    return [rst_table {Corner "One (V)" "Step (mV)" "Charge (fC)" "Zero (V)" "Step (mV)" "Charge (fC)"} $lines]
}

proc main {arguments} {
    global root
    if {[lindex $arguments 0] eq "-steps"} {
        puts [step_table [lrange $arguments 1 end]]
        return
    }
    set config [file join $root signoff andret.toml]
    if {[lindex $arguments 0] eq "-config"} {
        set config [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        error "usage: tclsh scripts/results.tcl \[-config CONFIG.toml\] VALUES.CSV|RUN_FOLDER ..., or -steps TABLES.txt ..."
    }
    set values {}
    foreach source $arguments {
        if {[file isdirectory $source]} { set source [file join $source spec values.csv] }
        lappend values {*}[read_values $source]
    }
    set rows [read_rows $config]
    set pending [pending_rows [file join [file dirname $config] pending]]
    puts [results_table $values $rows $pending [bench_sources $config]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "results.tcl: $message"
        exit 1
    }
}
