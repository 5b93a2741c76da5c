# dalyx_block constraints

current_design dalyx_block

# Clock the block at 100 MHz
# The DET stages move data on both edges, so each stage has half of this period.
create_clock -name clk -period 10.0 [get_ports clk]

# Constrain the ports
set_input_delay 2.0 -clock clk [get_ports reset_n]
set_output_delay 2.0 -clock clk [get_ports q]
