# Blocks of this platform have no clock net (a virtual clock at most), so there is no clock tree
# to build. This hook (PRE_CTS_TCL) fails on a clock with a source pin or port, and otherwise
# writes the placed design as the CTS result and ends the step.
foreach clk [all_clocks] {
  if { [llength [get_property $clk sources]] > 0 } {
    error "plaxel: clock [get_name $clk] has a source; this platform builds no clock tree (its blocks have no clock net)"
  }
}
puts "plaxel: clock tree synthesis not run: no clock net"
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
