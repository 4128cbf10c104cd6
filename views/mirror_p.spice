* mirror_p, written by eleva

.subckt mirror_p IN OUT1 OUT2 OUT3 VDD VNW
XIN_1 IN IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XOUT1_1 OUT1 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XOUT2_1 OUT2 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XOUT3_1 OUT3 IN VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XDUMMY_1 VDD VDD VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XDUMMY_2 VDD VDD VDD VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends
