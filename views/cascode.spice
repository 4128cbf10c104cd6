* cascode, written by eleva

.subckt cascode D G S VSUB
XU_1 D G S VSUB sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
XU_2 D G S VSUB sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
XDUMMY_1 D D D VSUB sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
XDUMMY_2 D D D VSUB sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
.ends
