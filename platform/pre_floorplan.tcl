# Hook before the floorplan (PRE_FLOORPLAN_TCL). The netlist's constants become tie cells (constants.tcl). Every
# instance of a switch cell (PLAXEL_SWITCH_CELLS: the library's cells whose output is not driven while they are
# off) is kept from the floorplan's eliminate_dead_logic: several switches drive one net, and in a run of
# blocks/plx_route that step removed one of the two switches on such a net and the buffer that only it loaded.
source $::env(PLATFORM_DIR)/constants.tcl
foreach inst [get_cells *] {
  if { [lsearch -exact $::env(PLAXEL_SWITCH_CELLS) [get_name [get_lib_cells -of_objects $inst]]] >= 0 } {
    set_dont_touch $inst
  }
}
