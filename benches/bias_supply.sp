bias_supply: DC current from VDD into the reference alone, its four branches held at load voltage

* Each sinking branch is held by a source returned to the measured supply, so its current passes
* through Vdd.
Vdd vdd 0 {vdd}
X1 vdd 0 b1 b2 b3 b4 bias
V1 vdd b1 {vdd - vload}
V2 vdd b2 {vdd - vload}
V3 vdd b3 {vdd - vload}
V4 vdd b4 {vdd - vload}

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
