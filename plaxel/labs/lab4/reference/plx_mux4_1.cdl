* plx_mux4_1: 4:1 routing multiplexer, a two-level tree of transmission gates with a restoring output stage.
* Written from the cell's intent, not derived from the layout.
* Ports in the Verilog model's order (A0, A1, A2, A3, S0, S0B, S1, S1B, X), then the supplies, then the well
* ports of a tapless cell: VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS
* by the taps of a row. S0/S0B and S1/S1B are driven complementary.
* First level: A0 to M01 while S0 = 0 (MN0, MP0), A1 to M01 while S0 = 1 (MN1, MP1), A2 to M23 while S0 = 0
* (MN2, MP2), A3 to M23 while S0 = 1 (MN3, MP3). Second level: M01 to M while S1 = 0 (MN4, MP4), M23 to M while
* S1 = 1 (MN5, MP5). Restoring stage: M to N (MN6, MP6) to X (MN7, MP7), the devices of plx_buf_1.
.SUBCKT plx_mux4_1 A0 A1 A2 A3 S0 S0B S1 S1B X VDD VSS VNW VPW
MN0 M01 S0B A0 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 M01 S0 A0 VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN1 M01 S0 A1 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 M01 S0B A1 VNW sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
MN2 M23 S0B A2 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 M23 S0 A2 VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN3 M23 S0 A3 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 M23 S0B A3 VNW sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
MN4 M S1B M01 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP4 M S1 M01 VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN5 M S1 M23 VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP5 M S1B M23 VNW sg13_lv_pmos w=0.91u l=0.13u ng=1 m=1
MN6 N M VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP6 N M VDD VNW sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN7 X N VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP7 X N VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_mux4_1
