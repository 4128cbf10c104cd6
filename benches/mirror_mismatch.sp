mirror_mismatch: outputs 2 to 4 of bias_mirror_ptap against output 1, and the diode's gm/ID

* DESIGN CURRENT
Iin 0 feed 0.44u
Vsense feed in 0
Vdd vdd 0 {vdd}

* BIAS_MIRROR_PTAP, 4:2:2:2:2 IN TWO ROWS, OUTPUTS AT THE INPUT'S VOLTAGE
X1 in out1 out2 out3 out4 0 0 bias_mirror_ptap
E1 hold1 0 in 0 1
V1 out1 hold1 0
E2 hold2 0 in 0 1
V2 out2 hold2 0
E3 hold3 0 in 0 1
V3 out3 hold3 0
E4 hold4 0 in 0 1
V4 out4 hold4 0

.control
op
let dev2_pct = 100 * (i(V2) / i(V1) - 1)
let dev3_pct = 100 * (i(V3) / i(V1) - 1)
let dev4_pct = 100 * (i(V4) / i(V1) - 1)
echo "dev2_pct = $&dev2_pct"
echo "dev3_pct = $&dev3_pct"
echo "dev4_pct = $&dev4_pct"
let vgs = v(in)
set nominal = $curplot

* GM/ID OF THE DIODE, FROM A 1 % STEP OF ITS CURRENT
* The nominal gate voltage is read back from the first plot, because a string copy keeps only six
* digits and would cost up to 0.3 % of gm/ID on a 0.4 mV step.
alter Iin dc = 0.4444u
op
let gmid = ln(1.01) / (v(in) - {$nominal}.vgs)
echo "gmid = $&gmid"
.endc
.end
