* mirror_ptap, written by eleva

.subckt mirror IN OUT1 OUT2 OUT3 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XOUT2_1 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XOUT3_1 OUT3 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends

.subckt mirror_ptap IN OUT1 OUT2 OUT3 VSS VSUB
Xmirror IN OUT1 OUT2 OUT3 VSS VSUB mirror
.ends
