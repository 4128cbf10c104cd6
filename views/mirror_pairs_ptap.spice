* mirror_pairs_ptap, written by eleva

.subckt mirror_pairs IN OUT1 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XIN_2 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XIN_3 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XOUT1_2 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XOUT1_3 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.18
.ends

.subckt mirror_pairs_ptap IN OUT1 VSS VSUB
Xmirror_pairs IN OUT1 VSS VSUB mirror_pairs
.ends
