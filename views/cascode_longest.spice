* cascode_longest, written by eleva

.subckt cascode_longest D G S VSUB
XU_1 D G S VSUB sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.905
XU_2 D G S VSUB sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.905
XU_3 D G S VSUB sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.905
XDUMMY_1 D D D VSUB sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.905
XDUMMY_2 S S S VSUB sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.905
.ends
