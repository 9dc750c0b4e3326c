current_design ganfll_phasegen

# VCO clock at its highest frequency
create_clock -name vco -period 40 [get_ports {in[0]}]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# EN and RANGE, and the outputs to the drivers, get a fifth of the period outside the block.
set_input_delay -clock vco 8 [get_ports {in[1] in[2]}]
set_output_delay -clock vco 8 [all_outputs]
