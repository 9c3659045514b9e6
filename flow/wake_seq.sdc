# ---------------------------------------------------------------------------
# wake_seq.sdc   wake_seq timing constraints
# ---------------------------------------------------------------------------

current_design wake_seq

# Clock
# 20 MHz in use, constrained at 25 MHz for margin
set clk_period 40.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Asynchronous clear
# rst_n, en and vdd_ok reach the clear pins through clear_n, and rst_n and en
# also reach bias_en and amp_en through one gate. They are asynchronous in
# use, and the budget below times recovery and removal at every flop so that
# the clear net is buffered within a cycle, and the path to the enables
# within half a cycle with the output delay. A release that misses
# it is still safe, because at release only sync[0] holds D different from Q,
# and sync[1] resynchronises it.
set clear_ports [get_ports {rst_n en vdd_ok}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $clear_ports
set_input_delay -min 0.0                         -clock clk $clear_ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X   $clear_ports

# Enables to the level shifters
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# Propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
