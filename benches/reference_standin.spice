* Stand-in for the reference in the IF stage's benches, until the reference is built
*
* The branch current follows a constant-gm reference, I = n UT ln(K) / R, on the reference's own
* resistor: a res_xhigh_po part in series with a res_generic_nd strip, each sensed here by 1 uA.
* ref_rx_tt and ref_rn_tt are their values at tt and 27 C. ngspice holds res_xhigh_po flat in
* temperature (the kit's coefficient is dropped), and so does this law unless tc_restored is 1.
* The branch diode and the four sinking outputs are kit devices. The core's two legs draw one
* branch current, and its start-up pull-up draws 0.6 V over res_xhigh_po L 437.5, which follows
* the sensed res_xhigh_po part.
* Under mismatch the core's own spread is drawn once a run, at the study's core_spread budget.
.param core_sigma = 0.02
.param ref_draw = {1 + core_sigma * MC_MM_SWITCH * agauss(0, 1, 1)}
.param ref_tc1x = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param ref_fx27 = {1 + tc_restored * (ref_tc1x * 2 + 2.7e-6 * 4)}

.subckt reference_standin VDD VSS B1 B2 B3 B4
Isx VSS sx 1u
XRX sx VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={ref_xhigh_l}
Isn VSS sn 1u
XRN sn VSS VSS sky130_fd_pr__res_generic_nd w={ref_nd_w} l={ref_nd_l}
Bfeed VDD nb I = {2 * ib_tt * ref_draw * (ref_rx_tt + ref_nd_on * ref_rn_tt)} * (temper + 273.15) / 300.15
+ / (v(sx) / 1u * (1 + {tc_restored * ref_tc1x} * (temper - 25) + {tc_restored * 2.7e-6} * (temper - 25) ^ 2) / {ref_fx27}
+ + {ref_nd_on} * v(sn) / 1u)
Blegs VDD VSS I = {ib_tt * ref_draw * (ref_rx_tt + ref_nd_on * ref_rn_tt)} * (temper + 273.15) / 300.15
+ / (v(sx) / 1u * (1 + {tc_restored * ref_tc1x} * (temper - 25) + {tc_restored * 2.7e-6} * (temper - 25) ^ 2) / {ref_fx27}
+ + {ref_nd_on} * v(sn) / 1u)
Bpullup VDD VSS I = 0.6 / (v(sx) / 1u * {437.5 / ref_xhigh_l}
+ * (1 + {tc_restored * ref_tc1x} * (temper - 25) + {tc_restored * 2.7e-6} * (temper - 25) ^ 2) / {ref_fx27})
XMB_0 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMB_1 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB1 B1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB2 B2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB3 B3 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB4 B4 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends reference_standin
