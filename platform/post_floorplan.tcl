# Hook after the floorplan (POST_FLOORPLAN_TCL): the switch instances kept from eliminate_dead_logic
# (pre_floorplan.tcl) are released again, so that the power grid's global connections reach their supply and
# well pins (OpenROAD skips an instance marked do-not-touch there, ODB-0383).
foreach inst [get_cells *] {
  if { [lsearch -exact $::env(PLAXEL_SWITCH_CELLS) [get_name [get_lib_cells -of_objects $inst]]] >= 0 } {
    unset_dont_touch $inst
  }
}
