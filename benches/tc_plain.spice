* res_xhigh_po as ngspice runs the kit model, flat in temperature
.param tc_restored = 0
