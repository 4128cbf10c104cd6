* pair_stacked_ptap, written by eleva

.subckt pair_stacked GA GB DA DB TAIL VSUB
XA_1 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XA_2 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XB_1 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XB_2 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XDUMMY_1 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XDUMMY_2 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XDUMMY_3 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XDUMMY_4 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends

.subckt pair_stacked_ptap GA GB DA DB TAIL VSUB
Xpair_stacked GA GB DA DB TAIL VSUB pair_stacked
.ends
