* Stand-in for the reference in the IF stage's benches, until the reference is built
*
* The branch current follows a constant-gm reference, I = n UT ln(K) / R. Its resistor is
* res_xhigh_po in series with res_generic_nd, rx_share of it res_xhigh_po at tt, so the current
* moves with temperature and with both sheet corners. ngspice holds res_xhigh_po flat in
* temperature (the kit's coefficient is dropped), and so does this law unless tc_restored is 1.
* The branch diode and the four sinking outputs are kit devices. The core's two legs draw one
* branch current and its start-up pull-up is a kit resistor, as in the reference core.
.param ref_rx = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param ref_rn = {sw_rdn / 120}
.param ref_tc1x = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param ref_tt = {rx_share * (1 + tc_restored * (ref_tc1x * 2 + 2.7e-6 * 4)) + (1 - rx_share) * (1 - tc1rsn * 3 + tc2rsn * 9)}

.subckt reference_standin VDD VSS B1 B2 B3 B4
Bfeed VDD nb I = {2 * ib_tt * ref_tt} * (temper + 273.15) / 300.15
+ / ({rx_share * ref_rx} * (1 + {tc_restored * ref_tc1x} * (temper - 25) + {tc_restored * 2.7e-6} * (temper - 25) ^ 2)
+ + {(1 - rx_share) * ref_rn} * (1 + {tc1rsn} * (temper - 30) + {tc2rsn} * (temper - 30) ^ 2))
Blegs VDD VSS I = {ib_tt * ref_tt} * (temper + 273.15) / 300.15
+ / ({rx_share * ref_rx} * (1 + {tc_restored * ref_tc1x} * (temper - 25) + {tc_restored * 2.7e-6} * (temper - 25) ^ 2)
+ + {(1 - rx_share) * ref_rn} * (1 + {tc1rsn} * (temper - 30) + {tc2rsn} * (temper - 30) ^ 2))
XRPU VDD VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=437.5
XMB_0 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMB_1 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB1 B1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB2 B2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB3 B3 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XB4 B4 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends reference_standin
