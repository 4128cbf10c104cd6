* mirror_longest_ptap, written by eleva

.subckt mirror_longest IN OUT1 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=7 l=20
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=7 l=20
XOUT1_2 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=7 l=20
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=7 l=20
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=7 l=20
.ends

.subckt mirror_longest_ptap IN OUT1 VSS VSUB
Xmirror_longest IN OUT1 VSS VSUB mirror_longest
.ends
