# Blocks of this platform build no clock tree: a clock is virtual, or comes from a port and reaches its few
# sinks through the block's own cells (blocks/plx_route: the write enable of plx_cfgbit through a buffer of
# the netlist). This hook (PRE_CTS_TCL) fails on a clock with a source that is not a port, and otherwise
# writes the placed design as the CTS result and ends the step.
foreach clk [all_clocks] {
  foreach src [get_property $clk sources] {
    if { ![get_property $src is_port] } {
      error "plaxel: clock [get_name $clk] has source [get_full_name $src], not a port; this platform builds no clock tree"
    }
  }
}
puts "plaxel: clock tree synthesis not run: no clock tree to build"
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
