* plx_tielo: constant 0. Written from the cell's intent, not derived from the layout.
* LO reaches VSS through the output NMOS MN0, never a bare wire; its gate X is held high by the PMOS diode MP0.
* Ports: LO, the supplies, then the well ports of a tapless cell: VNW (the NWell, PMOS bulk) and VPW (the
* substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
.SUBCKT plx_tielo LO VDD VSS VNW VPW
MN0 LO X VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 X X VDD VNW sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS plx_tielo
