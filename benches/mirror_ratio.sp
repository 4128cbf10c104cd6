mirror ratio: every output against the input, outputs held at the input's voltage

* DESIGN CURRENTS
Iin_a 0 ina 0.5u
Vsense_a ina in_a 0
Iin_b 0 inb 1u
Vsense_b inb in_b 0
Iin_c inc 0 0.2u
Vsense_c in_c inc 0
Iin_d 0 ind 0.44u
Vsense_d ind in_d 0
Vdd vdd 0 {vdd}

* MIRROR_PTAP, 1:1:1:1
Xa in_a out_a1 out_a2 out_a3 0 0 mirror_ptap
Ea1 hold_a1 0 in_a 0 1
Va1 out_a1 hold_a1 0
Ea2 hold_a2 0 in_a 0 1
Va2 out_a2 hold_a2 0
Ea3 hold_a3 0 in_a 0 1
Va3 out_a3 hold_a3 0

* BRANCH_MIRROR_PTAP, 6:6:6:6:6
Xb in_b out_b1 out_b2 out_b3 out_b4 0 0 branch_mirror_ptap
Eb1 hold_b1 0 in_b 0 1
Vb1 out_b1 hold_b1 0
Eb2 hold_b2 0 in_b 0 1
Vb2 out_b2 hold_b2 0
Eb3 hold_b3 0 in_b 0 1
Vb3 out_b3 hold_b3 0
Eb4 hold_b4 0 in_b 0 1
Vb4 out_b4 hold_b4 0

* MIRROR_P_NTAP, 1:1:1:1, SOURCING FROM VDD
Xc in_c out_c1 out_c2 out_c3 vdd vdd mirror_p_ntap
Ec1 hold_c1 0 in_c 0 1
Vc1 out_c1 hold_c1 0
Ec2 hold_c2 0 in_c 0 1
Vc2 out_c2 hold_c2 0
Ec3 hold_c3 0 in_c 0 1
Vc3 out_c3 hold_c3 0

* BIAS_MIRROR_PTAP, 4:2:2:2:2 IN TWO ROWS
Xd in_d out_d1 out_d2 out_d3 out_d4 0 0 bias_mirror_ptap
Ed1 hold_d1 0 in_d 0 1
Vd1 out_d1 hold_d1 0
Ed2 hold_d2 0 in_d 0 1
Vd2 out_d2 hold_d2 0
Ed3 hold_d3 0 in_d 0 1
Vd3 out_d3 hold_d3 0
Ed4 hold_d4 0 in_d 0 1
Vd4 out_d4 hold_d4 0

.control
op
let ia = i(Vsense_a)
let ib = i(Vsense_b)
let e = 100 * (-i(Va1) / ia - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Va2) / ia - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Va3) / ia - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vb1) / ib - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vb2) / ib - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vb3) / ib - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vb4) / ib - 1)
echo "err_pct = $&e"
let ic = i(Vsense_c)
let e = 100 * (i(Vc1) / ic - 1)
echo "err_pct = $&e"
let e = 100 * (i(Vc2) / ic - 1)
echo "err_pct = $&e"
let e = 100 * (i(Vc3) / ic - 1)
echo "err_pct = $&e"
let id = i(Vsense_d) / 2
let e = 100 * (-i(Vd1) / id - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vd2) / id - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vd3) / id - 1)
echo "err_pct = $&e"
let e = 100 * (-i(Vd4) / id - 1)
echo "err_pct = $&e"
let vin_a = v(in_a)
let vin_b = v(in_b)
echo "vgs_a = $&vin_a"
echo "vgs_b = $&vin_b"
let vsg_c = v(vdd) - v(in_c)
let vin_d = v(in_d)
echo "vsg_c = $&vsg_c"
echo "vgs_d = $&vin_d"
.endc
.end
