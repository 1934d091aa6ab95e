* plx_cfgbit: the configuration bit (Q stores the bit, QB its complement). Ports in the handout's order.
* Write the devices here: kit names sg13_lv_nmos / sg13_lv_pmos, e.g.
* MN0 d g s VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.SUBCKT plx_cfgbit D DB WE Q QB VDD VSS VNW VPW
.ENDS plx_cfgbit
