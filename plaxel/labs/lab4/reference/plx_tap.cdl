* plx_tap: well and substrate ties; no devices.
.SUBCKT plx_tap VDD VSS
.ENDS plx_tap
