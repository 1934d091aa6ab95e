# plx_route: the library's block, a configurable routing block of every plaxel cell (multiplexers and switches
# selected by configuration bits, inverters and buffers of both drives, tie cells, tap and fill cells), placed
# and routed by OpenROAD-flow-scripts with PLATFORM_DIR = <repo>/platform (see plaxel/signoff/block.py and
# README.md here).
export DESIGN_NAME = plx_route
export PLATFORM = ihp-sg13g2
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/plx_route.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl

# Die 41.28 x 47.04 um; core 31.68 x 33.60 um (66 sites by 10 rows), its corner at (4.80, 6.72):
# multiples of the 0.48 um site, of the 3.36 um row and of the 0.42 um Metal1 track, so rows are
# not moved by the floorplan and cell pins sit on the routing tracks.
export DIE_AREA = 0 0 41.28 47.04
export CORE_AREA = 4.80 6.72 36.48 40.32
export PLACE_DENSITY = 0.50

# Fixed router seed. The netlist's buffers stay (no remove_buffers); the flow adds port buffers
# (buffer_ports) and runs repair_design, but no timing repair after placement: the block meets its
# constraints by far.
export OR_SEED = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# The gate-level check (plaxel.signoff.gate_level): the write enable port and the configuration data ports,
# one a configuration bit in the order of the behavioural model's configuration (plx_route_model.v).
export PLAXEL_WRITE_ENABLE = we
export PLAXEL_CONFIG_PORTS = c0 c1 c2 c3
export PLAXEL_MODEL = $(BLOCK_DIR)/plx_route_model.v
