* plx_buf_1: the buffer (X = A, two inverting stages). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_buf_1 A X VDD VSS VNW VPW
.ENDS plx_buf_1
