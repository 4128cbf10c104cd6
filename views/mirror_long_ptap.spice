* mirror_long_ptap, written by eleva

.subckt mirror_long IN OUT1 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XOUT1_2 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XOUT1_3 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XOUT1_4 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
.ends

.subckt mirror_long_ptap IN OUT1 VSS VSUB
Xmirror_long IN OUT1 VSS VSUB mirror_long
.ends
