* plx_tiehi: the tie-high cell (HI = 1 through a device). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_tiehi HI VDD VSS VNW VPW
.ENDS plx_tiehi
