* bench parameters of ifamp_stage, written by eleva
.param ib_tt = 2.2e-07
* the reference's resistor, for the stand-in's constant-gm law
.param ref_xhigh_l = 13
.param ref_nd_w = 0.42
.param ref_nd_l = 1113
.param ref_nd_on = 1
.param ref_rx_tt = 95674
.param ref_rn_tt = 305629
* coupling bottom plates, 10 % on each input
.param cbottom = 2.351e-14
* collector current of the pocket's parasitic NPN at 0.5 V of body bias
.param npn_a = 1.729e-07
.param npn_n = 1.377
