* plx_tap: the tap cell (ties the NWell to VDD and the substrate to VSS). Ports in the handout's order.
* A cell with no devices: its schematic holds no device line.
.SUBCKT plx_tap VDD VSS
.ENDS plx_tap
