* plx_inv_1: the inverter (Y = !A). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_inv_1 A Y VDD VSS VNW VPW
.ENDS plx_inv_1
