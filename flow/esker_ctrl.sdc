current_design esker_ctrl

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The neighbours are the converter's own analog cells, clocked by clk at this block's port, so
# the delays count from the port's edge and not from the tree. The comparator's decision on cmp
# is valid 10 ns after the rising edge and is taken on the falling edge. Every output must be
# settled 20 ns ahead of the next rising edge, for the DAC and the trim banks.
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# bg_en, trim_ld and trim_in are quasi-static levels from DVDD registers of the host, launched
# on the rising edge. Only falling-edge flops take them, so half a cycle is left to the capture.
set_input_delay -clock clk -max 10.0 [get_ports {bg_en trim_ld trim_in*}]
set_input_delay -clock clk -min 0.5 [get_ports {bg_en trim_ld trim_in*}]

# rst_n is asynchronous and has no input delay. Its release is retimed by the two-flop
# synchroniser, so only a bound of half a cycle is kept to the synchroniser, with no hold check.
set_max_delay 31.25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
