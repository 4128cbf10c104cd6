* pair_n_ptap, written by eleva

.subckt pair_n GA GB DA DB TAIL VSUB
XA_1 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XA_2 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XA_3 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XA_4 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XB_1 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XB_2 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XB_3 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XB_4 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XDUMMY_1 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XDUMMY_2 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XDUMMY_3 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XDUMMY_4 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends

.subckt pair_n_ptap GA GB DA DB TAIL VSUB
Xpair_n GA GB DA DB TAIL VSUB pair_n
.ends
