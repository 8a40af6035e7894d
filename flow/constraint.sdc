# ---------------------------------------------------------------------------
# constraint.sdc    timing of the refresh controller beside the macro
# ---------------------------------------------------------------------------

current_design andret_refresh

# ---------------------------------------------------------------------------
# clock
# ---------------------------------------------------------------------------

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# macro side
# ---------------------------------------------------------------------------

# Q is latched at SAE, 3 ns after CLK rise, and is valid at the latest 4 ns
# after CLK rise plus the read access time, which the specification holds
# to 4 ns. The write-back path runs from here through the multiplexer to D.
set macro_q_max 8.0
set macro_q_min 3.0

# The macro's inputs land in kit dfrbpq_1 registers and dlhq_1 latches
# behind its own buf_8 and inv_4 on the clock. Setup is the worst entry of
# the slow library's setup tables (0.83 ns) rounded up. Hold is the worst
# hold entry (0.31 ns) plus the clock's path through that buffer and
# inverter, rounded up to 0.1 ns. flow/run.tcl times the path with OpenSTA
# at the slow library (flow/macro_clock.tcl) before each run and passes it
# in ANDRET_MACRO_CLOCK_NS. The slow library is the larger at either corner.
set macro_setup 1.0
set macro_clock $::env(ANDRET_MACRO_CLOCK_NS)
set macro_hold  [expr {ceil((0.31 + $macro_clock) * 10) / 10.0}]

# one register input and its wire at the macro's edge
set macro_load 0.015

set macro_inputs [get_ports {mem_a[*] mem_d[*] mem_we mem_re}]
set_input_delay  -max $macro_q_max -clock clk [get_ports {mem_q[*]}]
set_input_delay  -min $macro_q_min -clock clk [get_ports {mem_q[*]}]
set_output_delay -max $macro_setup -clock clk $macro_inputs
set_output_delay -min [expr {-$macro_hold}] -clock clk $macro_inputs
set_load $macro_load $macro_inputs

# ---------------------------------------------------------------------------
# user side
# ---------------------------------------------------------------------------

# The user's logic is on the same clock and is given 30% of the cycle on
# either side of the controller.
set user_budget [expr {0.3 * $clk_period}]

set user_inputs  [get_ports {user_a[*] user_d[*] user_we user_re}]
set user_outputs [get_ports {ready user_q[*]}]
set_input_delay  -max $user_budget -clock clk $user_inputs
set_input_delay  -min 0.0          -clock clk $user_inputs
set_output_delay -max $user_budget -clock clk $user_outputs
set_output_delay -min 0.0          -clock clk $user_outputs
set_input_delay  0.0 -clock clk [get_ports {por_n rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
