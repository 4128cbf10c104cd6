* mirror_p_bare_ntap, written by eleva

.subckt mirror_p_bare IN OUT1 OUT2 VDD VNW
XIN_1 IN IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=5 l=4
XOUT1_1 OUT1 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=5 l=4
XOUT1_2 OUT1 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=5 l=4
XOUT2_1 OUT2 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=5 l=4
.ends

.subckt mirror_p_bare_ntap IN OUT1 OUT2 VDD VNW
Xmirror_p_bare IN OUT1 OUT2 VDD VNW mirror_p_bare
.ends
