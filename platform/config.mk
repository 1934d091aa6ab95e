# OpenROAD-flow-scripts platform for the Plaxel cells on IHP SG13G2.
# Used with PLATFORM = ihp-sg13g2 and PLATFORM_DIR = <repo>/platform: the flow's GDS merge looks up the
# kit's LEF/DEF-to-GDS layer map by the PLATFORM name. Kit files are read in place, never copied here.
export PROCESS = ihp-sg13g2

PLAXEL_REPO ?= $(abspath $(PLATFORM_DIR)/..)
# The kit's own ORFS platform folder: technology LEF, KLayout technology, RC values, OpenRCX rules.
export PLAXEL_KIT_PLATFORM ?= $(FLOW_HOME)/platforms/ihp-sg13g2
# Views and cell GDS; plaxel.signoff.block passes fresh ones on the command line.
export PLAXEL_VIEWS ?= $(PLAXEL_REPO)/views
export PLAXEL_GDS ?= $(PLAXEL_REPO)/build/gds/plaxel.gds

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export TECH_LEF = $(PLAXEL_KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(PLAXEL_VIEWS)/plaxel.lef
export TYP_LIB_FILES = $(PLAXEL_VIEWS)/plaxel_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLAXEL_VIEWS)/plaxel_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(PLAXEL_GDS)

# Tap and fill cells are placed by tapcell and filler_placement only, never by the resizer.
export TAP_CELL_NAME = plx_tap
export FILL_CELLS = plx_fill_1
export DONT_USE_CELLS = plx_tap plx_fill_1

#-----------------------------------------------------
# Synthesis: the library has no NAND/NOR-type gate, so Yosys/ABC cannot map to it; blocks hand the flow a
# structural netlist (SYNTH_NETLIST_FILES), which skips synthesis.
#-----------------------------------------------------
export MIN_BUF_CELL_AND_PORTS = plx_buf_1 A X
export ABC_DRIVER_CELL = plx_buf_1

#-----------------------------------------------------
# Constants and buffers
#-----------------------------------------------------
# Constants of the netlist (1'b1, 1'b0) become tie cells before the floorplan (constants.tcl,
# insert_tiecells); the floorplan's repair_tie_fanout then gives every load a tie cell of its own. The same
# hook (pre_floorplan.tcl) keeps every switch instance from the floorplan's dead-logic removal, and the hook after
# the floorplan (post_floorplan.tcl) releases them for the power grid's global connections.
export TIEHI_CELL_AND_PORT = plx_tiehi HI
export TIELO_CELL_AND_PORT = plx_tielo LO
export PLAXEL_SWITCH_CELLS = plx_tgsw
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/post_floorplan.tcl
# Ports are buffered at global placement (buffer_ports) and the resize step runs repair_design with the
# library's buffers (slew, capacitance, fanout and wire length against the SDC and Liberty limits).

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = plx_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

#-----------------------------------------------------
# Place and route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

#-----------------------------------------------------
# Final: GDS merge, extraction
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLAXEL_KIT_PLATFORM)/sg13g2.lyt
export FILL_CONFIG = $(PLAXEL_KIT_PLATFORM)/fill.json
# OpenRCX rules of the kit (its one RC set, model 0); the final SPEF is extracted with them.
export RCX_RULES = $(PLAXEL_KIT_PLATFORM)/rcx_patterns.rules
# No IR-drop analysis in this flow.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
# Sign-off DRC and LVS run the kit's decks from plaxel.signoff (the flow's own targets are not used).
export KLAYOUT_DRC_FILE =

# Blocks of this platform build no clock tree: a clock is virtual or comes from a port through the block's
# own cells (no_cts.tcl).
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_cts.tcl
