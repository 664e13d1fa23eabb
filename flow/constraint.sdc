current_design hompipe_correct

# CLOCK
create_clock -name clk_dig -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk_dig]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Odd stages and the flash latch at the fall of p1e, at least 16 ns before clk_dig rises, and
# even stages at the fall of p2e, at least 10 ns after it. With a few ns for the comparator and
# its SR latch, every raw bit has settled 85 ns after one clk_dig edge and holds until 10 ns
# after the next. rst_n and test change far more slowly and get the same window.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $data_inputs
set_input_delay -clock clk_dig -max 85 $data_inputs
set_input_delay -clock clk_dig -min 10 $data_inputs

# OUTPUTS
# The readout takes code and valid on the next clk_dig edge through a short route, so we keep
# 20 ns of that period for it and ask for no hold beyond the edge.
set_load 0.02 [all_outputs]
set_output_delay -clock clk_dig -max 20 [all_outputs]
set_output_delay -clock clk_dig -min 0 [all_outputs]
