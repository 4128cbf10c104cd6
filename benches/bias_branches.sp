bias_branches: four branch currents of the reference, every output held at one voltage

Vdd vdd 0 {vdd}
X1 vdd 0 b1 b2 b3 b4 bias
V1 b1 0 {vload}
V2 b2 0 {vload}
V3 b3 0 {vload}
V4 b4 0 {vload}

.control
op
let i1 = -i(V1)
let i1_ua = i1 * 1e6
let dev2_pct = 100 * (-i(V2) / i1 - 1)
let dev3_pct = 100 * (-i(V3) / i1 - 1)
let dev4_pct = 100 * (-i(V4) / i1 - 1)
echo "i1_ua = $&i1_ua"
echo "dev2_pct = $&dev2_pct"
echo "dev3_pct = $&dev3_pct"
echo "dev4_pct = $&dev4_pct"
.endc
.end
