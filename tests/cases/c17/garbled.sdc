# CLOCK
create_clock -name clk -period 5 [get_ports clk]
set_propagated_clock [all_clocks]

# The clock ramp is set on the port because set_clock_transition acts on
# ideal clocks only.
set_input_transition 0.1 [get_ports clk]

# INPUTS
set_input_delay 1.0 -clok clk [all_inputs -no_clocks]
set_input_transition 0.1 [all_inputs -no_clocks]

# OUTPUTS
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
