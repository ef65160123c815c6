current_design march_bist

# CLOCK
# The macro takes the same clock at its CLK pin, so its edges are those of
# the clk port; the half-period budgets below leave room for the skew between
# the controller's tree and the macro's pin.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# MACRO DATA OUT
# A read's DOUT settles within the specification's access time of 8 ns after
# the rising edge that took the read (3.63 ns at ss on transistors), and the
# controller samples it at the next rising edge. DOUT then holds until the
# next read changes it, which is never sooner than that read's own edge, so
# the minimum is taken as 0 ns.
set_input_delay -clock clk -max 8.0 [get_ports dout]
set_input_delay -clock clk -min 0.0 [get_ports dout]

# MACRO ADDRESS, WRITE ENABLE AND DATA IN
# The macro closes its input latches at the rising edge. Its setup bench
# (schematic control, five corners, 2026-12-23) gives a setup of -0.08 ns at
# most and a hold of 0.21 ns at most at its pins. The controller launches these
# from the falling edge and is held to half of each half period on either side
# of the rising edge, 2.5 ns of setup and 2.5 ns of hold, far beyond both.
set macro_inputs [get_ports {ra[*] ca[*] we din}]
set_output_delay -clock clk -max 2.5 $macro_inputs
set_output_delay -clock clk -min -2.5 $macro_inputs

# SYSTEM PORTS
# start, mode and the release of rst_n come from registers on the same clock,
# and done and pass go to registers on the same clock, with 2 ns kept for each
# path outside. The release of rst_n also reaches the falling-edge
# registers, where it has 3 ns left.
set system_inputs [get_ports {start mode rst_n}]
set_input_delay -clock clk -max 2.0 $system_inputs
set_input_delay -clock clk -min 0.0 $system_inputs
set system_outputs [get_ports {done pass}]
set_output_delay -clock clk -max 2.0 $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs
