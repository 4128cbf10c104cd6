* branch_mirror, written by eleva

.subckt branch_mirror IN OUT1 OUT2 OUT3 OUT4 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XIN_2 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XIN_3 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XIN_4 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XIN_5 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XIN_6 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_2 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_3 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_4 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_5 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT1_6 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_1 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_2 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_3 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_4 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_5 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT2_6 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_1 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_2 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_3 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_4 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_5 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT3_6 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_1 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_2 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_3 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_4 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_5 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XOUT4_6 OUT4 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=8 l=5
.ends
