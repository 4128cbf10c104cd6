* mirror_uneven_ptap, written by eleva

.subckt mirror_uneven IN OUT1 OUT2 VSS VSUB
XIN_1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XIN_2 IN IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XOUT1_1 OUT1 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XOUT2_1 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XOUT2_2 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XOUT2_3 OUT2 IN VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XDUMMY_1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
XDUMMY_2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
.ends

.subckt mirror_uneven_ptap IN OUT1 OUT2 VSS VSUB
Xmirror_uneven IN OUT1 OUT2 VSS VSUB mirror_uneven
.ends
