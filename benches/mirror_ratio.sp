mirror ratio: every output against the input, outputs held at the input's voltage

* DESIGN CURRENTS
Iin_a 0 ina 0.5u
Vsense_a ina in_a 0
Iin_b 0 inb 1u
Vsense_b inb in_b 0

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
let vin_a = v(in_a)
let vin_b = v(in_b)
echo "vgs_a = $&vin_a"
echo "vgs_b = $&vin_b"
.endc
.end
