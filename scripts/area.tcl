#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# area.tcl    drawn, estimated and reference areas of the macro
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# Standard cells and own transistors are placed at this density when a
# block is estimated from its schematic.
set density 0.7

# free corner of the drawn array above the predecoders and left of the
# sense tier's straps, from layout/array_layout.py
set corner_width  46.8
set corner_height 48.4

# ---------------------------------------------------------------------------
# GDS bounding box
# ---------------------------------------------------------------------------

# GDS eight-byte real, excess-64 base-16
proc gds_real {bytes} {
    if {[binary scan $bytes cu first] != 1 || [string length $bytes] != 8} {
        error "a GDS real needs 8 bytes"
    }
    binary scan "\0[string range $bytes 1 7]" Wu rest
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {double($rest) / 2.0**56}]
    return [expr {$sign * $mantissa * 16.0**$exponent}]
}

proc box_add {box x y} {
    if {$box eq ""} { return [list $x $y $x $y] }
    lassign $box x0 y0 x1 y1
    return [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
}

# Child box placed by a reference: mirror about x, magnify, rotate, move.
proc box_place {box origin reflect magnification angle} {
    lassign $origin ox oy
    set radians [expr {$angle * acos(-1) / 180.0}]
    set placed {}
    lassign $box x0 y0 x1 y1
    foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        if {$reflect} { set y [expr {-$y}] }
        set x [expr {$x * $magnification}]
        set y [expr {$y * $magnification}]
        set rx [expr {$x * cos($radians) - $y * sin($radians)}]
        set ry [expr {$x * sin($radians) + $y * cos($radians)}]
        set placed [box_add $placed [expr {round($rx + $ox)}] [expr {round($ry + $oy)}]]
    }
    return $placed
}

# Reads every structure's shapes and references. Returns the database unit
# in um and a dict of structure -> {shapes box, references list}.
proc gds_read {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set size [string length $data]
    set position 0
    set structures [dict create]
    set unit ""
    set name ""
    set element ""
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $position + $length > $size} {
            error "$path: broken GDS record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 {
                # UNITS: user unit, database unit in metres
                set unit [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            5 { set name "" }
            6 {
                set name [string trimright $body "\0"]
                dict set structures $name [dict create box {} references {}]
            }
            8 - 9 - 45 { set element [dict create kind shape width 0] }
            10 - 11 {
                set element [dict create kind reference reflect 0 magnification 1.0 angle 0.0 columns 1 rows 1]
            }
            12 { set element [dict create kind text] }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width)}]
            }
            18 { dict set element child [string trimright $body "\0"] }
            19 {
                binary scan $body SuSu columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 { dict set element magnification [gds_real $body] }
            28 { dict set element angle [gds_real $body] }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            17 {
                if {$name eq ""} { error "$path: element outside a structure" }
                set kind [dict get $element kind]
                if {$kind eq "shape"} {
                    set box [dict get $structures $name box]
                    set half [expr {[dict get $element width] / 2}]
                    foreach {x y} [dict get $element points] {
                        set box [box_add $box [expr {$x - $half}] [expr {$y - $half}]]
                        set box [box_add $box [expr {$x + $half}] [expr {$y + $half}]]
                    }
                    dict set structures $name box $box
                } elseif {$kind eq "reference"} {
                    dict with structures $name { lappend references $element }
                }
                set element ""
            }
            4 {
                set ended 1
                break
            }
        }
    }
    if {!$ended} { error "$path: truncated, no ENDLIB record" }
    if {$unit eq ""} { error "$path: no UNITS record" }
    if {[dict size $structures] == 0} { error "$path: no structure" }
    return [list $unit $structures]
}

proc structure_box {structures name {depth 0}} {
    if {$depth > 64} { error "references nest deeper than 64 at $name" }
    if {![dict exists $structures $name]} { error "structure $name is referenced but not defined" }
    set box [dict get $structures $name box]
    foreach reference [dict get $structures $name references] {
        set child [structure_box $structures [dict get $reference child] [expr {$depth + 1}]]
        if {$child eq ""} continue
        set points [dict get $reference points]
        set origin [lrange $points 0 1]
        set steps [list [list 0 0]]
        if {[dict get $reference columns] > 1 || [dict get $reference rows] > 1 || [llength $points] == 6} {
            # AREF: the far corners of the array are given as points 2 and 3
            lassign $points x0 y0 xc yc xr yr
            set columns [dict get $reference columns]
            set rows [dict get $reference rows]
            set column_step [list [expr {($xc - $x0) / $columns}] [expr {($yc - $y0) / $columns}]]
            set row_step [list [expr {($xr - $x0) / $rows}] [expr {($yr - $y0) / $rows}]]
            set steps {}
            foreach c [list 0 [expr {$columns - 1}]] {
                foreach r [list 0 [expr {$rows - 1}]] {
                    lappend steps [list \
                        [expr {$c * [lindex $column_step 0] + $r * [lindex $row_step 0]}] \
                        [expr {$c * [lindex $column_step 1] + $r * [lindex $row_step 1]}]]
                }
            }
        }
        foreach step $steps {
            set at [list [expr {[lindex $origin 0] + [lindex $step 0]}] [expr {[lindex $origin 1] + [lindex $step 1]}]]
            lassign [box_place $child $at [dict get $reference reflect] \
                         [dict get $reference magnification] [dict get $reference angle]] x0 y0 x1 y1
            set box [box_add $box $x0 $y0]
            set box [box_add $box $x1 $y1]
        }
    }
    return $box
}

# Width and height in um of the named top structure.
proc gds_size {path top} {
    lassign [gds_read $path] unit structures
    set box [structure_box $structures $top]
    if {$box eq ""} { error "$path: $top is empty" }
    lassign $box x0 y0 x1 y1
    return [list [expr {($x1 - $x0) * $unit}] [expr {($y1 - $y0) * $unit}]]
}

# ---------------------------------------------------------------------------
# LEF sizes and schematic device counts
# ---------------------------------------------------------------------------

# dict macro -> {width height} in um
proc lef_sizes {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set sizes [dict create]
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {[regexp {^\s*SIZE\s} $line]} {
            if {![regexp {^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;} $line -> width height]
                || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "$path: unreadable SIZE line: [string trim $line]"
            }
            if {$macro eq ""} { error "$path: SIZE outside a MACRO" }
            dict set sizes $macro [list $width $height]
        }
    }
    if {[dict size $sizes] == 0} { error "$path: no MACRO with a SIZE" }
    return $sizes
}

# Instances of one subcircuit: kit cells by name, own transistors counted.
proc subckt_devices {path subckt} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set inside 0
    set found 0
    set counts [dict create]
    foreach line [split $text \n] {
        set line [regsub {\s+\$.*} $line ""]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || [string index $first 0] ne "x"} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            dict incr counts transistor
        } elseif {[string match sg13g2_* $model]} {
            dict incr counts $model
        } elseif {[file exists [file join [file dirname $path] $model.spice]]} {
            set inner [subckt_devices [file join [file dirname $path] $model.spice] $model]
            dict for {name count} $inner { dict incr counts $name $count }
        } else {
            dict incr counts other:$model
        }
    }
    if {!$found} { error "$path: no subcircuit $subckt" }
    return $counts
}

# Area in um^2 of kit cells and own transistors, the latter at the kit's
# NAND2 area per transistor, over the placement density.
proc estimate {counts cells density} {
    set nand [dict get $cells sg13g2_nand2_1]
    set per_transistor [expr {[lindex $nand 0] * [lindex $nand 1] / 4.0}]
    set area 0.0
    dict for {name count} $counts {
        if {$name eq "transistor"} {
            set area [expr {$area + $count * $per_transistor}]
        } elseif {[dict exists $cells $name]} {
            lassign [dict get $cells $name] width height
            set area [expr {$area + $count * $width * $height}]
        } else {
            error "no area for $name"
        }
    }
    return [expr {$area / $density}]
}

# Smallest macro by area: {name width height bits}
proc smallest_sram {folder} {
    set best {}
    foreach path [lsort [glob -nocomplain -directory $folder *.lef]] {
        dict for {macro size} [lef_sizes $path] {
            if {![regexp {_(\d+)x(\d+)_} $macro -> words bits]} continue
            lassign $size width height
            if {$best eq "" || $width * $height < [lindex $best 1] * [lindex $best 2]} {
                set best [list $macro $width $height [expr {$words * $bits}]]
            }
        }
    }
    if {$best eq ""} { error "no SRAM LEF in $folder" }
    return $best
}

# drawn figure from a signoff report, or ""
proc report_area {path cell} {
    if {![file exists $path]} { return "" }
    set file [open $path]
    set text [read $file]
    close $file
    if {[regexp "\"$cell\\.area_um2\":\\s*(\[0-9.eE+-\]+)" $text -> value]} { return $value }
    return ""
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

proc line {name value unit source} {
    puts [format "%-28s %12s %-8s %s" $name $value $unit $source]
}

proc main {} {
    global root density env corner_width corner_height
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref
    set cells [lef_sizes $kit/sg13g2_stdcell/lef/sg13g2_stdcell.lef]

    # drawn blocks
    foreach {block config} {andret_array array andret_column slice andret_row slice} {
        set gds $root/build/layout/$block.gds
        if {![file exists $gds]} { error "$gds is missing: run make all" }
        lassign [gds_size $gds $block] block_width($block) block_height($block)
        set area($block) [expr {$block_width($block) * $block_height($block)}]
        line $block [format "%.2f" $area($block)] um^2 \
            "drawn, bounding box of build/layout/$block.gds ([format %.2f $block_width($block)] x [format %.2f $block_height($block)] um)"
        set reported [report_area $root/build/signoff/$config/report.json $block]
        if {$reported ne ""} {
            line $block [format "%.2f" $reported] um^2 "drawn, signoff $block.area_um2 in build/signoff/$config/report.json"
        }
    }

    # control block from its schematic
    set control [estimate [subckt_devices $root/cells/andret_control.spice andret_control] $cells $density]
    line andret_control [format "%.0f" $control] um^2 \
        "estimate, kit cells at LEF size plus own transistors at NAND2 area each, density $density"

    # macro: the drawn array, with the control block in its free corner
    # above the predecoders where the corner holds it, else beside it
    set corner [expr {$corner_width * $corner_height}]
    if {$control <= $corner && min($corner_width, $corner_height) >= 20.0} {
        set macro $area(andret_array)
        set source "drawn array, control block in its [format %.1f $corner_width] x [format %.1f $corner_height] um corner"
    } else {
        set macro [expr {$area(andret_array) + $control}]
        set source "drawn array plus the control block's estimate beside it"
    }
    line "macro" [format "%.0f" $macro] um^2 $source
    line "macro per bit" [format "%.1f" [expr {$macro / 256.0}]] um^2 "256 bits"

    # kit SRAM
    lassign [smallest_sram $kit/sg13g2_sram/lef] name width height bits
    set sram [expr {$width * $height}]
    line "kit SRAM" [format "%.0f" $sram] um^2 "$name, LEF SIZE $width x $height um, $bits bits"
    line "kit SRAM per bit" [format "%.1f" [expr {$sram / $bits}]] um^2 "$name"

    # latch array: the kit's smallest latch a bit, a 16:1 read mux of five
    # MUX4 a bit of Q, an AND2 word enable a word
    set latches [estimate [dict create sg13g2_dlhrq_1 256 sg13g2_mux4_1 80 sg13g2_and2_1 16] $cells $density]
    line "latch array" [format "%.0f" $latches] um^2 \
        "estimate, 256 dlhrq_1, 80 mux4_1 read mux, 16 and2_1 word enables, density $density"
    line "latch array per bit" [format "%.1f" [expr {$latches / 256.0}]] um^2 "estimate, 256 bits"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "area.tcl: $message"
        exit 1
    }
}
