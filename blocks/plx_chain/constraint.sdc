# plx_chain timing constraints (units of the plaxel Liberty files: ns, pF).
# The chains: a virtual clock times every port-to-port path through the inverter chains, each input
# launched input_delay after the clock edge and each output captured output_delay before the next one.
set clk_period 4.0
set io_delay 0.8
create_clock -name vclk -period $clk_period
set_input_delay $io_delay -clock vclk [get_ports {a0 a1 a2 a3}]
set_output_delay $io_delay -clock vclk [get_ports {y0 y1 y2 y3 k0 k1 k2 k3}]
# The configuration bit: its write enable is the clock we on port we, high for we_high of each period
# (plx_cfgbit is transparent while WE is high and holds from WE's falling edge), its buffer's delay
# propagated to the latch. The data d change io_delay after WE falls (the write before has ended), so
# OpenSTA checks them against the next write: setup and hold at WE's falling edge. q and qb are wanted
# io_delay before WE rises again.
set we_high 1.0
create_clock -name we -period $clk_period -waveform [list 0 $we_high] [get_ports we]
set_propagated_clock [get_clocks we]
set_input_delay $io_delay -clock we -clock_fall [get_ports d]
set_output_delay $io_delay -clock we [get_ports {q qb}]
# Environment: input edges of 0.1 ns, 5 fF on every output.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# Design limits.
set_max_transition 0.5 [current_design]
set_max_capacitance 0.1 [current_design]
set_max_fanout 8 [current_design]
