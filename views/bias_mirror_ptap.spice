* bias_mirror_ptap, written by eleva

.subckt bias_mirror IN OUT1 OUT2 OUT3 OUT4 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XIN_2 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XIN_3 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XIN_4 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT1_2 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT2_1 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT2_2 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT3_1 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT3_2 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT4_1 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XOUT4_2 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XDUMMY_3 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
XDUMMY_4 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10
.ends

.subckt bias_mirror_ptap IN OUT1 OUT2 OUT3 OUT4 VSS VSUB
Xbias_mirror IN OUT1 OUT2 OUT3 OUT4 VSS VSUB bias_mirror
.ends
