* mirror_p_shortest_ntap, written by eleva

.subckt mirror_p_shortest IN OUT1 VDD VNW
XIN_1 IN IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XOUT1_1 OUT1 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XDUMMY_1 VDD VDD VDD VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XDUMMY_2 VDD VDD VDD VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt mirror_p_shortest_ntap IN OUT1 VDD VNW
Xmirror_p_shortest IN OUT1 VDD VNW mirror_p_shortest
.ends
