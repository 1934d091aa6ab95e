* plx_tiehi: constant 1. Written from the cell's intent, not derived from the layout.
* HI reaches VDD through the output PMOS MP0, never a bare wire; its gate X is held low by the NMOS diode MN0.
* Ports: HI, the supplies, then the well ports of a tapless cell: VNW (the NWell, PMOS bulk) and VPW (the
* substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
.SUBCKT plx_tiehi HI VDD VSS VNW VPW
MN0 X X VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 HI X VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS plx_tiehi
