# ---------------------------------------------------------------------------
# macro_clock.tcl    OpenSTA timing of the macro's input clock path
# ---------------------------------------------------------------------------

# The control block's clock path is typed out as a netlist of the kit's
# cells with the loads of cells/andret_control.spice. The buf_8 on CLK
# drives the six input registers, the strobe replica's register and
# inverter, the precharge NOR, the inv_4 of the sixteen master latches and
# 30 fF of spine. CLK comes through an inv_4, as in the macro benches.

set work $env(ANDRET_CLOCK_WORK)
set netlist [file join $work macro_clock.v]

set lines {
    "module macro_clock (CLK, A, D, R);"
    "  input CLK, R;"
    "  input [6:0] A;"
    "  input [15:0] D;"
    "  wire clock, data_clock_n, clock_n, precharge_n;"
    "  wire [6:0] q;"
    "  wire [15:0] data;"
    "  sg13g2_buf_8 xclock (.A(CLK), .X(clock));"
    "  sg13g2_inv_4 xdataclk (.A(clock), .Y(data_clock_n));"
    "  sg13g2_inv_1 xclockinv (.A(clock), .Y(clock_n));"
    "  sg13g2_nor2_1 xprechn (.A(clock), .B(R), .Y(precharge_n));"
}
for {set i 0} {$i < 16} {incr i} {
    lappend lines "  sg13g2_dlhq_1 xdatam$i (.D(D\[$i\]), .GATE(data_clock_n), .Q(data\[$i\]));"
}
for {set i 0} {$i < 7} {incr i} {
    lappend lines "  sg13g2_dfrbpq_1 xregister$i (.D(A\[$i\]), .CLK(clock), .RESET_B(1'b1), .Q(q\[$i\]));"
}
lappend lines "endmodule"
set file [open $netlist w]
puts $file [join $lines \n]
close $file

read_liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog $netlist
link_design macro_clock
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports CLK]
set_load 0.030 [get_nets clock]

# latest arrival at a latch gate or a register clock, either edge
set latest 0.0
foreach end {xdatam0/GATE xregister0/CLK} {
    set path [lindex [find_timing_paths -unconstrained -path_delay max -from [get_ports CLK] -to [get_pins $end]] 0]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    puts [format "CLK to %s %.3f ns" $end $arrival]
    set latest [expr {max($latest, $arrival)}]
}
puts [format "macro_clock_ns = %.3f" $latest]
