current_design iceslope_ctrl

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Inputs come from the level shifters and the host through buffers of about this strength. Outputs
# see a level shifter or a host input with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# HOST INPUTS
# START and TEST are launched by the host on CLK with up to 6 ns of clock-to-output and wire.
set_input_delay -clock clk -max 6.0 [get_ports {START TEST}]
set_input_delay -clock clk -min 0.5 [get_ports {START TEST}]

# COMPARATOR
# CMP is asynchronous and enters a two-flop synchroniser, so any arrival is legal. It is timed
# as a host input anyway to keep its wire short.
set_input_delay -clock clk -max 6.0 [get_ports CMP]
set_input_delay -clock clk -min 0.0 [get_ports CMP]

# ASYNCHRONOUS CLEARS
# PD and RST_N only reach the asynchronous clears. A release near a clock edge delays IDLE by one
# cycle at most, as every other flop already holds its reset value, so no recovery check applies.
set_false_path -from [get_ports {PD RST_N}]

# OUTPUTS
# The control lines cross lvlup (5 ns) into the analog, and the host samples CODE, READY and
# OVERFLOW on the next CLK edge. Both get 6 ns of the cycle.
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
