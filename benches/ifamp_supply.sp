ifamp_supply: DC current from VDD into the reference and one stage, spare branches counted

* REFERENCE
* Everything the reference stand-in draws passes through Vdd. The load stage X2 has a supply and a
* stand-in of its own, which are not counted.
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Xref vdd 0 ib1 d2 d3 d4 reference_standin
Xrefl vddl 0 ibl vddl vddl vddl reference_standin

* SPARE BRANCHES
* Each sinking branch is held at the stage's load voltage by a source returned to the measured
* supply, so its current passes through Vdd like a sourcing branch's would.
E2 vdd d2 vdd ib1 1
E3 vdd d3 vdd ib1 1
E4 vdd d4 vdd ib1 1

* STAGES
* X1 is counted. Its load X2 runs from its own supply and branch.
Vip ip 0 {vdd / 2}
Vin in 0 {vdd / 2}
X1 ip in op on vdd 0 ib1 ifamp_stage
X2 op on lp ln vddl 0 ibl ifamp_stage
Cop op 0 50f
Con on 0 50f

* POCKET
* The models carry the pocket's junction current but not its vertical NPN, whose collector is the
* deep n-well at VDD. Its hand term is npn_a at 0.5 V of body bias and 85 C, and follows the body
* voltage of the counted stage and the temperature as a junction of ideality npn_n does.
Vnpn vdd npn 0
Bnpn npn 0 I = {npn_a} * ((temper + 273.15) / 358.15) ^ 3 * exp(-1.12 / 8.617e-5 * (1 / (temper + 273.15) - 1 / 358.15))
+ * exp((v(x1.ct) - 0.5) / ({npn_n} * 8.617e-5 * (temper + 273.15)))

* Starting guesses for the operating point near tt, one line a stage, because a first Newton
* step far from it can overflow the res_xhigh_po body expression.
.nodeset v(x1.ct)=0.44 v(x1.vgp)=0.28 v(x1.y)=0.45 v(ib1)=0.4 v(op)=0.44 v(on)=0.44
.nodeset v(x2.ct)=0.44 v(x2.vgp)=0.28 v(x2.y)=0.45 v(ibl)=0.4 v(lp)=0.44 v(ln)=0.44

.control
op
let idd_ua = -i(Vdd) * 1e6
let ib1_ua = i(E2) * 1e6
echo "idd_ua = $&idd_ua"
let npn_ua = i(Vnpn) * 1e6
echo "branch_ua = $&ib1_ua"
echo "npn_ua = $&npn_ua"
.endc
.end
