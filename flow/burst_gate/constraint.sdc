# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the burst-gating counter
# ----------------------------------------------------------------------------
current_design burst_gate

set clock_period 5.0
set io_delay     [expr {0.2 * $clock_period}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set synchronous_inputs [get_ports {rst_n period* lead* listen* reset_length* miss_limit*}]
set_input_delay  $io_delay -clock clk $synchronous_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# OUT of the macro is asynchronous and enters the synchroniser. Its path
# keeps a bound of half a period and has no hold check.
set_input_delay 0.0 -clock clk [get_ports macro_out]
set_max_delay [expr {0.5 * $clock_period}] -from [get_ports macro_out]
set_false_path -hold -from [get_ports macro_out]
