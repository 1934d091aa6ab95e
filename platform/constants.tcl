# Constants of the block's netlist (1'b1, 1'b0) become tie cells: the flow hands a structural netlist
# (SYNTH_NETLIST_FILES) straight to OpenROAD, so Yosys's hilomap never runs. The hook before the floorplan
# (PRE_FLOORPLAN_TCL, pre_floorplan.tcl) sources this file, which inserts one tie cell per constant net; the
# floorplan's repair_tie_fanout then gives every load its own.
insert_tiecells [join $::env(TIEHI_CELL_AND_PORT) /]
insert_tiecells [join $::env(TIELO_CELL_AND_PORT) /]
