* plx_buf_1: two-stage buffer. Written from the cell's intent, not derived from the layout.
* Ports in the Verilog model's order (A, X), then the supplies, then the well ports of a tapless cell:
* VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
* Input stage A -> n1 (NMOS 0.50 um, PMOS 0.94 um); output stage n1 -> X (NMOS 0.64 um, PMOS 1.14 um).
.SUBCKT plx_buf_1 A X VDD VSS VNW VPW
MN0 n1 A VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 n1 A VDD VNW sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN1 X n1 VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 X n1 VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_buf_1
