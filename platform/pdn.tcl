# Power grid: Metal1 followpins on the cell rails (0.30 um wide, as drawn in the cells), extended
# past the core to a ring of Metal3 (horizontal) and Metal4 (vertical) around it; each rail meets
# the ring's vertical sides through a via stack there, outside the rows. The ring's Metal4 sides
# are the block's VDD/VSS pins. (Metal4 straps across the core put their via stacks on the rails
# among the cells' pins: with the library's buffers the detailed router was left with Metal2
# spacing violations against them that no iteration removed.)
# Global connections: a tapless cell's well pins (VNW: NWell, VPW: substrate; LEF pins without
# geometry) join VDD and VSS here, as the tap cells join them in the layout, so the block's CDL
# (write_cdl) connects them to the rails and hierarchical LVS matches.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDD} -pin_pattern {^VNW$} -power
add_global_connection -net {VSS} -pin_pattern {^VPW$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_ring -grid {grid} -layers {Metal3 Metal4} -widths {1.00} -spacings {0.50} -core_offsets {0.50}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
