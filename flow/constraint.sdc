# KEVCO counter constraints

create_clock -name clk -period 1000 [get_ports clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Budget a fifth of the period on each side
# The earliest input is a clock-to-Q delay (0.2 ns), because SD comes from a flip-flop on
# the same clock. RST_N is asynchronous but gets the same budget, so that its recovery and
# removal checks are timed.
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
