* plx_mux2_1: 2:1 routing multiplexer on transmission gates with a restoring output stage. Written from the
* cell's intent, not derived from the layout.
* Ports in the Verilog model's order (A0, A1, S, SB, X), then the supplies, then the well ports of a tapless
* cell: VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
* S and SB are driven complementary. A0 reaches the inner node M while S = 0 (MN0, MP0), A1 while S = 1 (MN1, MP1).
* Restoring stage: M to N (MN2, MP2) to X (MN3, MP3), the devices of plx_buf_1.
.SUBCKT plx_mux2_1 A0 A1 S SB X VDD VSS VNW VPW
MN0 M SB A0 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 M S A0 VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN1 M S A1 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 M SB A1 VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN2 N M VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 N M VDD VNW sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN3 X N VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 X N VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_mux2_1
