* plx_mux2_1: the 2:1 multiplexer (X = A0 while S = 0, A1 while S = 1; SB = !S). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_mux2_1 A0 A1 S SB X VDD VSS VNW VPW
.ENDS plx_mux2_1
