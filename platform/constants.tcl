# Constants of the block's netlist (1'b1, 1'b0) become tie cells: the flow hands a structural netlist
# (SYNTH_NETLIST_FILES) straight to OpenROAD, so Yosys's hilomap never runs. This hook (PRE_FLOORPLAN_TCL)
# inserts one tie cell per constant net; the floorplan's repair_tie_fanout then gives every load its own.
insert_tiecells [join $::env(TIEHI_CELL_AND_PORT) /]
insert_tiecells [join $::env(TIELO_CELL_AND_PORT) /]
