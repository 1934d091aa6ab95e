# plx_route timing constraints (units of the plaxel Liberty files: ns, pF); README.md states each one's reason.
# The data paths: a virtual clock times every path from a data input through its stage, a multiplexer or a
# switch and the output stage to its output, each input launched io_delay after the clock edge and each
# output captured io_delay before the next one.
set clk_period 4.0
set io_delay 0.8
create_clock -name vclk -period $clk_period
set_input_delay $io_delay -clock vclk [get_ports {a0 a1 a2 a3 b0 b1 e0 e1}]
set_output_delay $io_delay -clock vclk [get_ports {y0 y1 y2 k0 k1}]
# The configuration bits: their write enable is the clock we on port we, high for we_high of each period
# (plx_cfgbit is transparent while WE is high and holds from WE's falling edge), its buffer's delay
# propagated to the latches. The configuration data c0..c3 change io_delay after WE falls (the write before
# has ended), so OpenSTA checks them against the next write: setup and hold at WE's falling edge.
set we_high 1.0
create_clock -name we -period $clk_period -waveform [list 0 $we_high] [get_ports we]
set_propagated_clock [get_clocks we]
set_input_delay $io_delay -clock we -clock_fall [get_ports {c0 c1 c2 c3}]
# The configuration is written before the data paths are used and held while they are: no path from the
# write (the configuration inputs, the bits' outputs on the selects) to a data output is a timing path.
set_false_path -from [get_clocks we] -to [get_clocks vclk]
# Environment: input edges of 0.1 ns, 5 fF on every output.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# Design limits.
set_max_transition 0.5 [current_design]
set_max_capacitance 0.1 [current_design]
set_max_fanout 8 [current_design]
