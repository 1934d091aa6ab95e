* plx_mux4_1: the 4:1 multiplexer (X = A0..A3 for (S1, S0) = 00..11; S0B = !S0, S1B = !S1).
* Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_mux4_1 A0 A1 A2 A3 S0 S0B S1 S1B X VDD VSS VNW VPW
.ENDS plx_mux4_1
