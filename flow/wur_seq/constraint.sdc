create_clock -name clk -period 1000 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and rail_good reach only the set and reset pins, through the and2 of
# clear_n. the clock gate holds clk until at least 20 ns after the release,
# so the release is placed 20 ns from the edges on either side, and the flow
# times recovery and removal at every flop against clk.
set clear_inputs [get_ports {en rail_good}]
set_input_delay -clock clk -max 980 $clear_inputs
set_input_delay -clock clk -min 20 $clear_inputs

# no output delays, because wur_aon reads the outputs as static levels
