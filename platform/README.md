# OpenROAD-flow-scripts platform for plaxel

Used with `PLATFORM=ihp-sg13g2 PLATFORM_DIR=<repo>/platform` (the flow's GDS merge finds the kit's layer map by
the platform name); `python -m plaxel.signoff.block` runs it on blocks/plx_chain.

| file | what the flow does with it |
|---|---|
| config.mk | the platform's variables: views/plaxel.lef, views/plaxel_*.lib, the cell GDS, site `plx_site`, tap and fill cells |
| make_tracks.tcl | routing tracks: Metal1 horizontal at 0.42 um, Metal2 vertical at 0.48 um, offset 0 (the template's) |
| tapcell.tcl | `plx_tap` every 2 x 7.68 um along each row (SG13G2 Layout Rules 7.2, LU.a/LU.b: 20 um) |
| pdn.tcl | Metal1 followpins 0.30 um wide on the rails, Metal4 straps (the VDD/VSS pins) |
| setRC.tcl | layer RC for placement and routing: sources the kit platform's setRC.tcl |
| fastroute.tcl | global-routing layers Metal2 to Metal4 |
| no_buffer.tcl | hook before the resize step: no repair_design (the library has no buffer) |
| no_cts.tcl | hook before CTS: no clock tree (no buffer; blocks have a virtual clock at most) |

Read in place from the kit's ORFS platform ($FLOW_HOME/platforms/ihp-sg13g2), never copied here: the technology
LEF, the KLayout technology (sg13g2.lyt with its sg13g2.lyp) and layer map used by the GDS merge, setRC.tcl,
the OpenRCX rules (rcx_patterns.rules, one model) and fill.json.
