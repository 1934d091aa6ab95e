* plx_fill_1: the one-site fill cell. Ports in the handout's order.
* A cell with no devices: its schematic holds no device line.
.SUBCKT plx_fill_1 VDD VSS
.ENDS plx_fill_1
