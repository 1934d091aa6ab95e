* plx_inv_1: inverter. Written from the cell's intent, not derived from the layout.
* Ports in the Verilog model's order (A, Y), then the supplies, then the well ports of a tapless cell:
* VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
.SUBCKT plx_inv_1 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_inv_1
