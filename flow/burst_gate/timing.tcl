# ----------------------------------------------------------------------------
# timing.tcl  worst setup and hold slack at one Liberty corner
# ----------------------------------------------------------------------------
read_liberty $::env(COUNTER_LIBERTY)
read_verilog $::env(COUNTER_RESULTS)/6_final.v
link_design burst_gate

set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
read_spef $::env(COUNTER_RESULTS)/6_final.spef

# The figures must carry the 5% derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "worst setup [format %.4f [sta::worst_slack -max]]"
puts "worst hold [format %.4f [sta::worst_slack -min]]"
