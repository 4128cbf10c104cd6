* ifamp_stage, written by eleva

.subckt coupling_n TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends

.subckt coupling_p TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

.subckt gate_bias A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR2 N1 N2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR3 N2 N3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
XR4 N3 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5
.ends

.subckt load A B SUB T1 T2 T3
XR1 A T1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=7
XR2 T1 T2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=7
XR3 T2 T3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=7
XR4 T3 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends

.subckt loop_cap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

.subckt stage_a_load A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=84
.ends

.subckt stage_b_load A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=55
XR2 N1 N2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=55
XR3 N2 N3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=55
XR4 N3 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=55
.ends

.subckt well_cap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt ifamp_stage INP INN OUTP OUTN VDD VSS IB
* REPLICA STRINGS, GATES AND WELLS ON VGP
XR0_0 r0_1 vgp VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_1 r0_2 vgp r0_1 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_2 r0_3 vgp r0_2 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_3 r0_4 vgp r0_3 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_4 r0_5 vgp r0_4 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_5 r0_6 vgp r0_5 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_6 r0_7 vgp r0_6 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_7 r0_8 vgp r0_7 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_8 r0_9 vgp r0_8 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_9 r0_10 vgp r0_9 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_10 r0_11 vgp r0_10 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_11 r0_12 vgp r0_11 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_12 r0_13 vgp r0_12 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_13 r0_14 vgp r0_13 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_14 r0_15 vgp r0_14 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR0_15 IB vgp r0_15 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_0 r1_1 vgp VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_1 r1_2 vgp r1_1 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_2 r1_3 vgp r1_2 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_3 r1_4 vgp r1_3 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_4 r1_5 vgp r1_4 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_5 r1_6 vgp r1_5 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_6 r1_7 vgp r1_6 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_7 r1_8 vgp r1_7 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_8 r1_9 vgp r1_8 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_9 r1_10 vgp r1_9 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_10 r1_11 vgp r1_10 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_11 r1_12 vgp r1_11 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_12 r1_13 vgp r1_12 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_13 r1_14 vgp r1_13 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_14 r1_15 vgp r1_14 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1_15 IB vgp r1_15 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_0 r2_1 vgp VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_1 r2_2 vgp r2_1 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_2 r2_3 vgp r2_2 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_3 r2_4 vgp r2_3 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_4 r2_5 vgp r2_4 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_5 r2_6 vgp r2_5 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_6 r2_7 vgp r2_6 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_7 r2_8 vgp r2_7 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_8 r2_9 vgp r2_8 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_9 r2_10 vgp r2_9 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_10 r2_11 vgp r2_10 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_11 r2_12 vgp r2_11 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_12 r2_13 vgp r2_12 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_13 r2_14 vgp r2_13 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_14 r2_15 vgp r2_14 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2_15 IB vgp r2_15 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_0 r3_1 vgp VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_1 r3_2 vgp r3_1 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_2 r3_3 vgp r3_2 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_3 r3_4 vgp r3_3 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_4 r3_5 vgp r3_4 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_5 r3_6 vgp r3_5 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_6 r3_7 vgp r3_6 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_7 r3_8 vgp r3_7 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_8 r3_9 vgp r3_8 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_9 r3_10 vgp r3_9 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_10 r3_11 vgp r3_10 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_11 r3_12 vgp r3_11 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_12 r3_13 vgp r3_12 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_13 r3_14 vgp r3_13 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_14 r3_15 vgp r3_14 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3_15 IB vgp r3_15 vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCX IB VSS loop_cap
* LOOP
XA y IB VSS ct sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA VDD y VSS stage_a_load
XB vgp y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB VDD vgp VSS stage_b_load
XCW vgp VSS well_cap
* COUPLING
XCN1 gn1 INP coupling_n
XCP1 gp1 INP coupling_p
XCN2 gn2 INN coupling_n
XCP2 gp2 INN coupling_p
* GATE BIAS
XBN1 gn1 tn VSS gate_bias
XBN2 gn2 tp VSS gate_bias
XBP1 gp1 vgp VSS gate_bias
XBP2 gp2 vgp VSS gate_bias
* CORE
XN1_0 OUTN gn1 VSS ct sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN1_1 OUTN gn1 VSS ct sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2_0 OUTP gn2 VSS ct sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2_1 OUTP gn2 VSS ct sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1_0 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_1 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_2 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_3 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_4 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_5 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_6 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1_7 OUTN gp1 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_0 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_1 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_2 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_3 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_4 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_5 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_6 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_7 OUTP gp2 VDD vgp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* LOAD WITH CENTRE TAP AND A TAP A SIDE
XL OUTP OUTN VSS tp ct tn load
.ends ifamp_stage
