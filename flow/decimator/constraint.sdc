current_design sinc3_decimator

# CLOCK
create_clock -name clk -period 7812.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# INPUTS
# din leaves the comparator's SR latch after the decision at the end of phase 1, which
# ends near the falling clock edge, and holds until the next decision.
set_input_delay -clock clk -max 4006.25 [get_ports din]
set_input_delay -clock clk -min 3906.25 [get_ports din]

# rst comes from a register on clk in the digital core
set_input_delay -clock clk -max 2.0 [get_ports rst]
set_input_delay -clock clk -min 0.2 [get_ports rst]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {din rst}]

# OUTPUTS
# word and valid are read by registers on clk in the digital core
set_output_delay -clock clk -max 2.0 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {word[*] valid}]
set_load 0.01 [get_ports {word[*] valid}]
