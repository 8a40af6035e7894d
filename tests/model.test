# ---------------------------------------------------------------------------
# model.test    model bench figures, table file and table reader
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/model_figures.tcl

# ---------------------------------------------------------------------------
# refresh period
# ---------------------------------------------------------------------------

test period_known_answer {480 cycles of 20 ns are 9.6 us} -body {
    set path [makeFile "module andret_refresh;\n    parameter int PERIOD = 480;\nendmodule" refresh_good.sv]
    refresh_period_us $path
} -result 9.6

test period_other_value {250 cycles are 5 us, not a fixed figure} -body {
    set path [makeFile "    parameter int PERIOD = 250;" refresh_other.sv]
    refresh_period_us $path
} -result 5.0

test period_missing_file {a missing RTL file fails} -body {
    refresh_period_us [file join [temporaryDirectory] no_such_refresh.sv]
} -returnCodes error -match glob -result {refresh period: * is missing}

test period_missing_line {a file without the PERIOD line fails} -body {
    set path [makeFile "module andret_refresh;\nendmodule" refresh_none.sv]
    refresh_period_us $path
} -returnCodes error -match glob -result {refresh period: no 'parameter int PERIOD = N;' line*}

test period_garbled {a PERIOD that is no integer fails} -body {
    set path [makeFile "    parameter int PERIOD = 4.8e2;" refresh_garbled.sv]
    refresh_period_us $path
} -returnCodes error -match glob -result {refresh period: no 'parameter int PERIOD = N;' line*}

test period_twice {two PERIOD lines fail} -body {
    set path [makeFile "parameter int PERIOD = 480;\nparameter int PERIOD = 240;" refresh_twice.sv]
    refresh_period_us $path
} -returnCodes error -match glob -result {refresh period: more than one PERIOD line*}

# ---------------------------------------------------------------------------
# refresh margin
# ---------------------------------------------------------------------------

test margin_hold_bound {200 us of retention is bounded by the 10 us hold: 0.4 us at P = 9.6 us} -body {
    format %.3f [refresh_margin_us 200.0 9.6]
} -result 0.400

test margin_retention_bound {16 us of retention halves to 8 us, below the hold} -body {
    format %.3f [refresh_margin_us 16.0 9.6]
} -result -1.600

test margin_period_past_hold {512 cycles, 10.24 us, miss the hold} -body {
    expr {[refresh_margin_us 200.0 10.24] < 0}
} -result 1

test margin_garbled {a retention with a unit typed into it fails} -body {
    refresh_margin_us 200us 9.6
} -returnCodes error -result {refresh margin: retention '200us' is not a positive number of us}

test margin_missing {an empty period fails} -body {
    refresh_margin_us 200.0 {}
} -returnCodes error -result {refresh margin: period '' is not a positive number of us}

# ---------------------------------------------------------------------------
# read thresholds
# ---------------------------------------------------------------------------

test spread_ends {levels from 0 to 1.2 V with both ends} -body {
    lmap level [spread 0 1.2 4] {format %.3f $level}
} -result {0.000 0.400 0.800 1.200}

test spread_inner {three levels strictly inside 0.4 to 0.8 V} -body {
    lmap level [spread 0.4 0.8 3 1] {format %.3f $level}
} -result {0.500 0.600 0.700}

test read_bit_levels {70% and 30% of VDD bound a one and a zero} -body {
    list [read_bit 0.85 1.2] [read_bit 0.35 1.2] [read_bit 0.6 1.2]
} -result {1 0 x}

test split_known_answer {the edge between the last zero and the first one} -body {
    split_levels {0.1 0.3 0.5 0.7} {0 0 1 1}
} -result {0.3 0.5}

test split_either_order {levels given high to low give the same edge} -body {
    list [split_levels {0.1 0.3 0.5 0.7} {0 0 1 1}] [split_levels {0.7 0.5 0.3 0.1} {1 1 0 0}]
} -result {{0.3 0.5} {0.3 0.5}}

test split_mixed_band {a zero above a one widens the band to both} -body {
    split_levels {0.1 0.2 0.3 0.4 0.5 0.6} {0 0 1 0 1 1}
} -result {0.2 0.5}

test split_undecided {an undecided read stays inside the band} -body {
    split_levels {0.1 0.2 0.3 0.4} {0 x 1 1}
} -result {0.1 0.3}

test split_no_zero {reads without a zero at the bottom fail} -body {
    split_levels {0.1 0.2} {1 1}
} -returnCodes error -result {the lowest level did not read zero}

test split_no_one {reads without a one at the top fail} -body {
    split_levels {0.1 0.2} {0 x}
} -returnCodes error -result {the highest level did not read one}

test split_count {levels and reads of unequal length fail} -body {
    split_levels {0.1 0.2 0.3} {0 1}
} -returnCodes error -result {3 levels against 2 reads}

# ---------------------------------------------------------------------------
# leakage factor
# ---------------------------------------------------------------------------

# 100 mV a decade in steps of 49.5 mV: each step is a factor of 10^0.495
test leak_known_answer {the factor at the hold bias, 100 mV a decade} -body {
    set currents {{0.0 1e-12} {0.0495 3.126e-12} {0.099 9.772e-12}}
    format %.3f [leak_factor $currents 1e-15 0.0495]
} -result 3.126

test leak_hold_bias {the first step from the hold bias is taken, not a steeper one above} -body {
    set currents {{0.0 1e-12} {0.0495 2.5e-12} {0.099 1e-11}}
    format %.3f [leak_factor $currents 1e-15 0.0495]
} -result 2.500

test leak_floor {points below the floor are left out} -body {
    set currents {{0.0 3e-16} {0.0495 1e-13} {0.099 4e-13}}
    format %.3f [leak_factor $currents 1e-14 0.0495]
} -result 4.000

test leak_no_current {a channel under the floor everywhere fails} -body {
    leak_factor {{0.0 1e-18} {0.0495 1e-17}} 1e-15 0.0495
} -returnCodes error -match glob -result {MW carries under * A over the whole WWL sweep}

test leak_falling {a current that falls with WWL fails} -body {
    leak_factor {{0.0 2e-12} {0.0495 1e-12}} 1e-15 0.0495
} -returnCodes error -match glob -result {MW's current rises 0.5 times*}

test leak_steps {WWL steps unequal to the shift fail} -body {
    leak_factor {{0.0 1e-12} {0.1 1e-11}} 1e-15 0.0495
} -returnCodes error -match glob -result {WWL steps of 0.1 V*}

# ---------------------------------------------------------------------------
# droop error
# ---------------------------------------------------------------------------

# the one: column -20 mV, model -12 mV; the zero: column +3 mV, model +1 mV
test droop_known_answer {the worse of the one and the zero, in mV} -body {
    set column [dict create one_start 1.100 one_after 1.080 zero_start -0.030 zero_after -0.027]
    set model  [dict create one_start 1.100 one_after 1.088 zero_start -0.030 zero_after -0.029]
    format %.1f [droop_error_mv $column $model]
} -result 8.0

test droop_either_worst {the zero's error is found when it is the larger} -body {
    set column [dict create one_start 1.100 one_after 1.080 zero_start -0.030 zero_after 0.000]
    set model  [dict create one_start 1.100 one_after 1.081 zero_start -0.030 zero_after -0.020]
    format %.1f [droop_error_mv $column $model]
} -result 20.0

test droop_sign {a model that rises where the column droops counts both} -body {
    set column [dict create one_start 1.1 one_after 1.09 zero_start 0.0 zero_after 0.0]
    set model  [dict create one_start 1.1 one_after 1.11 zero_start 0.0 zero_after 0.0]
    format %.1f [droop_error_mv $column $model]
} -result 20.0

test droop_missing {a missing level fails} -body {
    set column [dict create one_start 1.1 one_after 1.09 zero_start 0.0]
    set model  [dict create one_start 1.1 one_after 1.09 zero_start 0.0 zero_after 0.0]
    droop_error_mv $column $model
} -returnCodes error -match glob -result {key "zero_after" not known in dictionary}

# ---------------------------------------------------------------------------
# table file
# ---------------------------------------------------------------------------

proc table_values {} {
    return [dict create corner tt vdd 1.2 vpp 3.3 temp 25 level_one 1.19 level_zero -0.005 \
        step_one_mv -85 step_zero_mv -80 charge_one_fc -0.81 charge_zero_fc -0.74 \
        wbl_rise_mv 14 wbl_fall_mv -13 pair_coupling 0.03 across_coupling 0.02 read_one_min 0.46 read_zero_max 0.45 clk_to_q_ns 3.6]
}

proc table_points {} {
    return {{0.0 0.0 1e-15 -2e-15 9e-15} {0.5 2e-14 3e-14 1e-14 9.4e-15}}
}

test cap_between {C_SN a quarter of the way from 0.0 to 0.5 V} -body {
    format %.3e [cap_at [table_points] 0.125]
} -result 9.100e-15

test cap_beyond {C_SN is held beyond the last point} -body {
    list [cap_at [table_points] 1.3] [cap_at [table_points] -0.2]
} -result {9.4e-15 9e-15}

test table_point_line {MW's currents are the totals less the gate current} -body {
    set text [format_tables [table_values] [table_points] {title}]
    lindex [regexp -all -inline -line {^point.*$} $text] 1
} -result {point   0.500   1.0000e-14  -1.0000e-14   2.0000e-14   9.4000e-15}

test table_missing_value {a missing CLK-to-Q time fails} -body {
    format_tables [dict remove [table_values] clk_to_q_ns] [table_points] {title}
} -returnCodes error -result {table value clk_to_q_ns is missing}

test table_garbled_value {a level that is no number fails} -body {
    format_tables [dict replace [table_values] level_one 1.19V] [table_points] {title}
} -returnCodes error -result {table value level_one is not a number: 1.19V}

# The model's own reader in Icarus: a good file loads, and a file with a
# missing entry or a garbled line stops the run.
proc model_reads {name text} {
    global root
    set tables [makeFile $text $name]
    set binary [file join [temporaryDirectory] $name.vvp]
    set top [makeFile "module top;\n    logic \[15:0\] q;\n    andret_macro dut (.CLK(1'b0), .A(4'd0), .D(16'd0), .WE(1'b0), .RE(1'b0), .SAE(1'b0), .VREF(1.05), .VDD(1.2), .VPP(3.3), .Q(q));\n    initial #5 \$finish;\nendmodule" $name.sv]
    exec iverilog -g2012 -o $binary $root/model/andret_macro.sv $top
    set failed [catch {exec vvp -n $binary +andret_tables=$tables 2>@1} text]
    file delete $binary
    if {$failed} { error $text }
    return $text
}

test model_reads_table {the model loads a table file written here} -body {
    model_reads good.txt [format_tables [table_values] [table_points] {title}]
} -match glob -result {andret_macro: corner tt from *, CLK to Q 3.600 ns, leakage scale 1.000*}

test model_missing_entry {the model stops on a table without its CLK-to-Q time} -body {
    set text [format_tables [table_values] [table_points] {title}]
    model_reads missing.txt [regsub -line {^clk_to_q_ns.*$} $text ""]
} -returnCodes error -match glob -result {*lacks entries*}

test model_garbled_line {the model stops on a garbled point} -body {
    set text [format_tables [table_values] [table_points] {title}]
    model_reads garbled.txt "${text}point 0.6 1e-15 x\n"
} -returnCodes error -match glob -result {*garbled line*}

cleanupTests
