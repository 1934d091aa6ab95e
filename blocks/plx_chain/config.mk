# plx_chain: a small block of plaxel cells only (inverter chains, tap and fill cells), placed and
# routed by OpenROAD-flow-scripts with PLATFORM_DIR = <repo>/platform (see plaxel/signoff/block.py).
export DESIGN_NAME = plx_chain
export PLATFORM = ihp-sg13g2
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/plx_chain.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl

# Die 38.40 x 40.32 um; core 28.80 x 26.88 um (60 sites by 8 rows), its corner at (4.80, 6.72):
# multiples of the 0.48 um site, of the 3.36 um row and of the 0.42 um Metal1 track, so rows are
# not moved by the floorplan and cell pins sit on the routing tracks.
export DIE_AREA = 0 0 38.40 40.32
export CORE_AREA = 4.80 6.72 33.60 33.60
export PLACE_DENSITY = 0.50

# Fixed router seed; no timing repair (the library has one inverter and no buffer).
export OR_SEED = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export REMOVE_ABC_BUFFERS = 1
