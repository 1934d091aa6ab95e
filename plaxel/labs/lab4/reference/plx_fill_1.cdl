* plx_fill_1: filler; no devices.
.SUBCKT plx_fill_1 VDD VSS
.ENDS plx_fill_1
