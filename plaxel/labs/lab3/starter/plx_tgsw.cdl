* plx_tgsw: the transmission-gate routing switch (Y follows A while C = 1, CB = 0). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_tgsw A C CB Y VDD VSS VNW VPW
.ENDS plx_tgsw
