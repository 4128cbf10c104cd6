* pair_odd_ptap, written by eleva

.subckt pair_odd GA GB DA DB TAIL VSUB
XA_1 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_2 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_3 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_4 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_5 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_6 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_7 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XA_8 DA GA TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_1 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_2 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_3 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_4 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_5 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_6 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_7 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XB_8 DB GB TAIL VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XDUMMY_1 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XDUMMY_2 DA DA DA VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XDUMMY_3 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
XDUMMY_4 DB DB DB VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.155
.ends

.subckt pair_odd_ptap GA GB DA DB TAIL VSUB
Xpair_odd GA GB DA DB TAIL VSUB pair_odd
.ends
