* mirror_shortest_ptap, written by eleva

.subckt mirror_shortest IN OUT1 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt mirror_shortest_ptap IN OUT1 VSS VSUB
Xmirror_shortest IN OUT1 VSS VSUB mirror_shortest
.ends
