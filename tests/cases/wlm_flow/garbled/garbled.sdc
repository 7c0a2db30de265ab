# garbled constraints

current_design garbled

# Define the clock
create_clock -name clk -period 10 [get_ports clk]

# Budget 20 % of the period to the logic outside
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
