# write_sdc of the flow bench's slow-corner session on the routed controller, cut to its clock and derates
# Created by write_sdc
# Wed Dec 23 07:26:35 2026
###############################################################################
current_design march_bist
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {din}]
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {pass}]
set_load -pin_load 0.0100 [get_ports {we}]
set_load -pin_load 0.0100 [get_ports {ca[3]}]
set_load -pin_load 0.0100 [get_ports {ca[2]}]
set_load -pin_load 0.0100 [get_ports {ca[1]}]
set_load -pin_load 0.0100 [get_ports {ca[0]}]
set_load -pin_load 0.0100 [get_ports {ra[3]}]
set_load -pin_load 0.0100 [get_ports {ra[2]}]
set_load -pin_load 0.0100 [get_ports {ra[1]}]
set_load -pin_load 0.0100 [get_ports {ra[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {dout}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
