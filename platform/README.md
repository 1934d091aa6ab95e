# OpenROAD-flow-scripts platform for plaxel

Used with `PLATFORM=ihp-sg13g2 PLATFORM_DIR=<repo>/platform` (the flow's GDS merge finds the kit's layer map by
the platform name); `python -m plaxel.signoff.block [BLOCK_DIR]` runs it on a block folder (default
blocks/plx_route, the library's block; any folder whose config.mk states `DESIGN_NAME`).

| file | what the flow does with it |
|---|---|
| config.mk | the platform's variables: views/plaxel.lef, views/plaxel_*.lib, the cell GDS, site `plx_site`, tap and fill cells, tie cells (`plx_tiehi HI`, `plx_tielo LO`), the buffer for synthesis (`plx_buf_1 A X`) |
| make_tracks.tcl | routing tracks: Metal1 horizontal at 0.42 um, Metal2 vertical at 0.48 um, offset 0 (the template's) |
| pre_floorplan.tcl | hook before the floorplan: sources constants.tcl, then keeps every switch instance (`PLAXEL_SWITCH_CELLS`, `set_dont_touch`) from the floorplan's `eliminate_dead_logic`, which removed one of two switches driving one net (and the buffer only it loaded) in a run of blocks/plx_route |
| post_floorplan.tcl | hook after the floorplan: releases the switch instances again (`unset_dont_touch`), so that the power grid's global connections reach their supply and well pins (OpenROAD skips a do-not-touch instance there, ODB-0383) |
| constants.tcl | constants of the structural netlist (1'b1, 1'b0) become tie cells (`insert_tiecells`); the floorplan's `repair_tie_fanout` then gives each load its own |
| tapcell.tcl | `plx_tap` every 2 x 7.68 um along each row (SG13G2 Layout Rules 7.2, LU.a/LU.b: 20 um) |
| pdn.tcl | Metal1 followpins 0.30 um wide on the rails, extended to a Metal3/Metal4 ring around the core (its Metal4 sides are the VDD/VSS pins; the rails meet it through via stacks outside the rows); global connections join VDD, VSS and a tapless cell's well pins (VNW to VDD, VPW to VSS) |
| setRC.tcl | layer RC for placement and routing: sources the kit platform's setRC.tcl |
| fastroute.tcl | global-routing layers Metal2 to Metal4 |
| no_cts.tcl | hook before CTS: no clock tree (a clock of these blocks is virtual, or comes from a port and reaches its few sinks through the block's own cells; a clock on any other source fails the step) |

Buffers: the flow's defaults apply. Global placement buffers every port (`buffer_ports`) and the resize step
runs `repair_design` (slew, capacitance, fanout, wire length) with the library's buffers; tap and fill cells
are the only ones kept from the resizer (DONT_USE_CELLS). No setting of the flow's buffer steps is changed here.

Well pins: the tapless cells (inverters, buffers, tie cells) carry VNW and VPW as LEF pins without geometry
(USE POWER / USE GROUND), as tapless libraries do; pdn.tcl joins them to the rails, so the CDL that OpenROAD
writes (`write_cdl`) connects each instance's wells to VDD and VSS and the routed block matches the kit's LVS
hierarchically as well as flattened. Detailed placement prints one ODB-0034 warning per well pin (no
geometry to locate); nothing else changes.

Read in place from the kit's ORFS platform ($FLOW_HOME/platforms/ihp-sg13g2), never copied here: the technology
LEF, the KLayout technology (sg13g2.lyt with its sg13g2.lyp) and layer map used by the GDS merge, setRC.tcl,
the OpenRCX rules (rcx_patterns.rules, one model) and fill.json.
