# plx_chain timing constraints (units of the plaxel Liberty files: ns, pF).
# The block has no clock pin: a virtual clock times every port-to-port path through the inverter
# chains, each input launched input_delay after the clock edge and each output captured
# output_delay before the next one.
set clk_period 4.0
set io_delay 0.8
create_clock -name vclk -period $clk_period
set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
# Environment: input edges of 0.1 ns, 5 fF on every output.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# Design limits.
set_max_transition 0.5 [current_design]
set_max_capacitance 0.1 [current_design]
set_max_fanout 8 [current_design]
