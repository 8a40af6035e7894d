# ---------------------------------------------------------------------------
# area.test    GDS boxes, LEF sizes and area estimates
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/area.tcl

# ---------------------------------------------------------------------------
# small GDS files written here
# ---------------------------------------------------------------------------

proc record {type datatype {body ""}} {
    return [binary format Sucuc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc name_record {type name} {
    if {[string length $name] % 2} { append name "\0" }
    return [record $type 6 $name]
}

proc rectangle {x0 y0 x1 y1} {
    return [record 8 0][record 13 2 [binary format S 1]][record 14 2 [binary format S 0]][record 16 3 \
        [binary format I* [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]][record 17 0]
}

# 1e-3 user unit and 1e-9 m database unit, as every GDS written by KLayout
set units [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]

proc gds_file {name structures} {
    global units
    set data [record 0 2 [binary format S 600]][record 1 2 [string repeat "\0" 24]][name_record 2 lib][record 3 5 $units]
    foreach {structure body} $structures {
        append data [record 5 2 [string repeat "\0" 24]][name_record 6 $structure]$body[record 7 0]
    }
    append data [record 4 0]
    set path [makeFile "" $name]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
    return $path
}

# leaf 1 x 2 um, placed turned by 90 degrees at (5, 0) beside a 0.1 um square
set leaf [rectangle 0 0 1000 2000]
set turned [record 10 0][name_record 18 leaf][record 26 1 [binary format S 0]][record 28 5 \
    [binary format H* 425A000000000000]][record 16 3 [binary format I* {5000 0}]][record 17 0]
set arrayed [record 11 0][name_record 18 leaf][record 19 2 [binary format SS 3 2]][record 16 3 \
    [binary format I* {0 0 4500 0 0 5000}]][record 17 0]

test gds_real_unit {the database unit of a KLayout file is 1e-9 m} -body {
    format %.3e [gds_real [string range $units 8 15]]
} -result 1.000e-09

test turned_reference {a reference turned by 90 degrees counter-clockwise} -body {
    set path [gds_file turned.gds [list leaf $leaf top "[rectangle 0 0 100 100]$turned"]]
    lmap value [gds_size $path top] {format %.3f $value}
} -result {5.000 1.000}

test arrayed_reference {an array of 3 columns and 2 rows} -body {
    set path [gds_file arrayed.gds [list leaf $leaf top $arrayed]]
    lmap value [gds_size $path top] {format %.3f $value}
} -result {4.000 4.500}

proc cut_gds {name bytes} {
    global leaf
    set file [open [gds_file whole.gds [list leaf $leaf]] rb]
    set data [read $file]
    close $file
    set path [makeFile "" $name]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 end-$bytes]
    close $file
    return $path
}

test broken_gds {a file cut inside a record fails} -body {
    gds_size [cut_gds inside.gds 30] leaf
} -returnCodes error -match glob -result {*broken GDS record*}

test truncated_gds {a file cut between records fails} -body {
    gds_size [cut_gds between.gds 12] leaf
} -returnCodes error -match glob -result {*truncated, no ENDLIB record}

test missing_structure {a top structure that is not in the file fails} -body {
    gds_size [gds_file plain.gds [list leaf $leaf]] top
} -returnCodes error -result {structure top is referenced but not defined}

# ---------------------------------------------------------------------------
# LEF sizes and estimates
# ---------------------------------------------------------------------------

test lef_sizes {both macros with their sizes} -body {
    lef_sizes $root/tests/cases/area_small.lef
} -result {RM_TEST_1P_64x4_c1 {40.0 10.0} RM_TEST_1P_32x4_c1 {30.0 10.0}}

test lef_garbled {a SIZE line without BY fails} -body {
    lef_sizes $root/tests/cases/area_garbled.lef
} -returnCodes error -match glob -result {*unreadable SIZE line*}

test smallest_either_order {the smallest macro is found whichever file comes first} -setup {
    set first [makeDirectory first]
    set second [makeDirectory second]
    file copy -force $root/tests/cases/area_small.lef $first/a.lef
    file copy -force $root/tests/cases/area_large.lef $first/b.lef
    file copy -force $root/tests/cases/area_large.lef $second/a.lef
    file copy -force $root/tests/cases/area_small.lef $second/b.lef
} -body {
    list [smallest_sram $first] [smallest_sram $second]
} -cleanup {
    removeDirectory first
    removeDirectory second
} -result {{RM_TEST_1P_32x4_c1 30.0 10.0 128} {RM_TEST_1P_32x4_c1 30.0 10.0 128}}

test device_counts {kit cells by name and own transistors of one subcircuit} -body {
    lsort -stride 2 [subckt_devices $root/tests/cases/area_devices.spice part]
} -result {sg13g2_inv_1 1 sg13g2_nand2_1 1 transistor 3}

test device_counts_nested {an own block in its own file is counted into its parent, each instance} -body {
    lsort -stride 2 [subckt_devices $root/tests/cases/area_parent.spice area_parent]
} -result {other:unknown_block 1 sg13g2_inv_1 1 sg13g2_nand2_1 2 transistor 4}

test device_missing_subckt {a subcircuit that is not in the file fails} -body {
    subckt_devices $root/tests/cases/area_devices.spice absent
} -returnCodes error -match glob -result {*no subcircuit absent}

# NAND2 1.92 x 3.78 um: two of them and four transistors, over 0.7
test estimate_known {kit cells at their size, own transistors at a quarter NAND2} -body {
    set cells [dict create sg13g2_nand2_1 {1.92 3.78}]
    format %.3f [estimate [dict create sg13g2_nand2_1 2 transistor 4] $cells 0.7]
} -result 31.104

test estimate_unknown_cell {a cell with no LEF size fails} -body {
    estimate [dict create sg13g2_absent_1 1] [dict create sg13g2_nand2_1 {1.92 3.78}] 0.7
} -returnCodes error -result {no area for sg13g2_absent_1}

cleanupTests
