current_design decimator

# CLOCK, 100 MHZ
create_clock -name clk -period 10.0 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BITSTREAM FROM THE MACRO
# The macro's dout moves 0.173 to 0.455 ns after the clk rise (clocks bench, fast at -20 C and
# slow). The decimator takes it on the clk fall, so the timer checks it against that edge.
set_input_delay -clock clk -min 0.173 [get_ports din]
set_input_delay -clock clk -max 0.455 [get_ports din]

# SOC SIDE
# The logic that drives rst_n and reads dout and valid is not placed yet, so each port gets a
# fifth of the period, as the flow's own designs do.
set_input_delay -clock clk 2.0 [get_ports rst_n]
set_output_delay -clock clk 2.0 [get_ports {dout[*] valid}]
