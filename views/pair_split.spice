* pair_split, written by eleva

.subckt pair_split GA GB DA DB TAIL VSUB
XA_1 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XA_2 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB_1 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB_2 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDUMMY_1 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDUMMY_2 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
