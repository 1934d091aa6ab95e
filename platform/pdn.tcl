# Power grid: Metal1 followpins on the cell rails (0.30 um wide, as drawn in the cells) and
# Metal4 straps that join all rails of one net through via stacks; the straps are the block's
# VDD/VSS pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.00} -pitch {9.60} -offset {2.40}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
