* plx_tgsw: transmission-gate routing switch. Written from the cell's intent, not derived from the layout.
* Ports in the Verilog model's order (A, C, CB, Y), then the supplies, then the well ports of a tapless cell:
* VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
* C and CB are driven complementary (a configuration bit's Q and QB): C = 1 joins A and Y.
.SUBCKT plx_tgsw A C CB Y VDD VSS VNW VPW
MN0 Y C A VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 Y CB A VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_tgsw
