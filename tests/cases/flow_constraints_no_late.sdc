###############################################################################
# Created by write_sdc
###############################################################################
current_design isocan_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 25.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {pd}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {pd}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {en}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fc}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fc}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0500 [get_ports {en}]
set_load -pin_load 0.0500 [get_ports {fc}]
set_load -pin_load 0.0500 [get_ports {ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pd}]
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################
