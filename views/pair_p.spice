* pair_p, written by eleva

.subckt pair_p GA GB DA DB TAIL VNW
XA_1 DA GA TAIL VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XA_2 DA GA TAIL VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XB_1 DB GB TAIL VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XB_2 DB GB TAIL VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XDUMMY_1 DA DA DA VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XDUMMY_2 DA DA DA VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends
