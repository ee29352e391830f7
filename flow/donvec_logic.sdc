create_clock -name clk -period 20 [get_ports clk]

# source edges
# Only the 100 ps edge is given, because OpenSTA ignores set_input_transition on a port
# that also has set_drive. The 100 ohm source into the clk net (about 60 fF) adds under 10 ps.
set_input_transition 0.1 [all_inputs]

# inputs
# They change 5 ns after the falling edge. rst_n is among them, so recovery and removal
# are checked at the flops.
set data_inputs [get_ports {sym[*] mode[*] squelch test_en test_q rst_n}]
set_input_delay -clock clk -max 15 $data_inputs
set_input_delay -clock clk -min 15 $data_inputs

# steering lines
# The heaviest line (steer14) carries 46.8 fF of drawn line in the extracted arrays, five
# switch gates of about 2 fF and about 10 fF of wire from the logic to the arrays' steering
# edge. The routed wire inside the logic comes on top. Each line must settle within 1.5 ns
# of the clock edge at clk, so the budget is 20 - 1.5 ns and counts the clock network too.
set_load 0.067 [all_outputs]
set_output_delay -clock clk -max 18.5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
