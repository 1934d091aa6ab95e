* plx_cfgbit: configuration bit, a cross-coupled inverter pair (storage nodes Q and QB) with a differential
* write port. Written from the cell's intent, not derived from the layout.
* Ports in the Verilog model's order (D, DB, WE, Q, QB), then the supplies, then the well ports of a tapless
* cell: VNW (the NWell, PMOS bulk) and VPW (the substrate, NMOS bulk), tied to VDD and VSS by the taps of a row.
* Write: WE high turns on the access NMOS MN0 (D to Q) and MN3 (DB to QB); D and DB are driven complementary.
* Storage: MN1/MP0 (input QB, output Q) and MN2/MP1 (input Q, output QB). Q and QB are the outputs.
.SUBCKT plx_cfgbit D DB WE Q QB VDD VSS VNW VPW
MN0 Q WE D VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 Q QB VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 Q QB VDD VNW sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN2 QB Q VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 QB Q VDD VNW sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN3 QB WE DB VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS plx_cfgbit
