* mirror_bare, written by eleva

.subckt mirror_bare IN OUT1 OUT2 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XOUT2_1 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
