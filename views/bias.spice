* bias, written by eleva

.subckt reference_res A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=18
XR2 N1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=18
.ends

.subckt startup_cap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends

.subckt startup_res A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR2 N1 N2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR3 N2 N3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR4 N3 N4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR5 N4 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
.ends

.subckt bias VDD VSS B1 B2 B3 B4
* K PAIR, N-WELLS ON THE GATE NET
XM1_0 pg pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_1 pg pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_0 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_1 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_2 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_3 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_4 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_5 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_6 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_7 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_8 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_9 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_10 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_11 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_12 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_13 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_14 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_15 ng pg ps pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CORE RESISTOR
XR ps VDD VSS reference_res
* CORE MIRROR
XM3 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 pg ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* BRANCH NET
XM5_0 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_1 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_2 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_3 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_4 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_5 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_6 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_7 nb pg VDD pg sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB_0 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMB_1 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB1 B1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB2 B2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB3 B3 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB4 B4 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
* START-UP
XRPU VDD st VSS startup_res
XMPD st nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS pg st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS VDD st startup_cap
XMN VDD st ng VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB VDD st nb VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
