# ---------------------------------------------------------------------------
# ngspice.tcl    runs the command benches' decks in ngspice
# ---------------------------------------------------------------------------

# Sourced by column_mc.tcl and model.tcl. Each bench reads signoff's
# SIGNOFF_* variables with signoff_env, then runs its decks with simulate.

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Sets a lower-case global for each SIGNOFF_NAME, which must be set.
proc signoff_env {names} {
    global env
    foreach name $names {
        if {![info exists env(SIGNOFF_$name)]} {
            error "SIGNOFF_$name is not set"
        }
        set ::[string tolower $name] $env(SIGNOFF_$name)
    }
    set ::stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# The first line of ngspice's output that says a run failed, or "".
proc ngspice_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!?\s*$|aborted} $line]} {
            return $line
        }
    }
    return ""
}

# Any error line, or an ngspice exit code, stops the bench. The notes that
# ngspice writes to stderr go to their own file, because interleaved with
# stdout they broke printed figures in two; both files are searched.
proc simulate {name body} {
    global dir header netlist stdcells vdd vpp
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "* $name"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include $stdcells"
    puts $out $body
    puts $out ".param vdd=$vdd vpp=$vpp"
    puts $out ".end"
    close $out
    set log [file join $dir $name.log]
    set notes [file join $dir $name.err]
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice failed on $name: $message"
    }
    set text [slurp $log]
    set failure [ngspice_error "$text\n[slurp $notes]"]
    if {$failure ne ""} {
        error "$name: $failure"
    }
    return $text
}

# Runs a deck and, where it stops with a time step too small, once more with
# a shorter step limit. A stalled step is a failure of the integration, not
# a figure of the circuit. make_body takes a step limit and returns the
# deck's body. Every other failure, and a second stall, stops the bench.
proc simulate_retry {name make_body first second} {
    if {![catch {simulate $name [{*}$make_body $first]} text]} {
        return $text
    }
    if {![string match -nocase "*timestep too small*" $text]} {
        error $text $::errorInfo
    }
    puts "note: $name stopped with a time step too small at a $first step limit, rerun at $second"
    return [simulate ${name}_retry [{*}$make_body $second]]
}

# A deck of benches/ without its title line and .end, the slice's include
# pointing at the project's cells.
proc deck_body {name} {
    set body [slurp $::benches/$name.sp]
    set body [string map [list ../cells/ [file dirname $::benches]/cells/] $body]
    set body [join [lrange [split $body \n] 1 end] \n]
    return [regsub -line {^\.end\s*$} $body ""]
}

set benches [file dirname [file normalize [info script]]]
