# The library has one inverter and no buffer cell, so the resizer's repair_design (buffer insertion)
# cannot run; this hook (PRE_RESIZE_TCL) replaces the flow's helper with a logged no-op.
proc repair_design_helper { } {
  puts "plaxel: repair_design not run: the library has no buffer cell"
}
