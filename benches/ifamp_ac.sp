ifamp_ac: peak differential gain and -3 dB band of one stage driving an identical stage and 50 fF

* REFERENCE
* Four branches of the reference stand-in, one a stage. ib_tt, the reference resistor and cbottom
* come with the stage's netlist, in ifamp_stage_bench.spice.
Vdd vdd 0 {vdd}
Xref vdd 0 ib0 ib1 ib2 ib3 reference_standin

* STAGES
* X0 drives the stage under test from a stage's own output, X1 is measured, X2 is its load and
* X3 loads X2, so that every stage sits at its real operating point.
Vip ip 0 dc {vdd / 2} ac 0.5
Vin in 0 dc {vdd / 2} ac -0.5
X0 ip in ap an vdd 0 ib0 ifamp_stage
X1 ap an op on vdd 0 ib1 ifamp_stage
X2 op on lp ln vdd 0 ib2 ifamp_stage
X3 lp ln qp qn vdd 0 ib3 ifamp_stage
* bottom plates of the next stage's coupling capacitors, 10 % of their capacitance, on each input
Cap ap 0 {cbottom}
Can an 0 {cbottom}
Cbop op 0 {cbottom}
Cbon on 0 {cbottom}
Cblp lp 0 {cbottom}
Cbln ln 0 {cbottom}
Cop op 0 50f
Con on 0 50f
Clp lp 0 50f
Cln ln 0 50f
Cqp qp 0 100f
Cqn qn 0 100f

* Starting guesses for the operating point near tt, one line a stage, because a first Newton
* step far from it can overflow the res_xhigh_po body expression.
.nodeset v(x0.ct)=0.44 v(x0.vgp)=0.28 v(x0.y)=0.45 v(ib0)=0.4 v(ap)=0.44 v(an)=0.44
.nodeset v(x1.ct)=0.44 v(x1.vgp)=0.28 v(x1.y)=0.45 v(ib1)=0.4 v(op)=0.44 v(on)=0.44
.nodeset v(x2.ct)=0.44 v(x2.vgp)=0.28 v(x2.y)=0.45 v(ib2)=0.4 v(lp)=0.44 v(ln)=0.44
.nodeset v(x3.ct)=0.44 v(x3.vgp)=0.28 v(x3.y)=0.45 v(ib3)=0.4 v(qp)=0.44 v(qn)=0.44

.control
op
let vcm_out = (v(op) + v(on)) / 2
echo "vcm_out_v = $&vcm_out"
ac dec 40 1k 1g
let g = vdb(op, on) - vdb(ap, an)
meas ac gpk max g
let gl = g - gpk + 3
let below = gl[0]
if below ge 0
  let flo = 0
else
  meas ac fcross when gl = 0 rise = 1
  let flo = fcross
end
meas ac fhi when gl = 0 fall = last
let flow_mhz = flo / 1e6
let fhigh_mhz = fhi / 1e6
let bw_mhz = (fhi - flo) / 1e6
echo "gain_db = $&gpk"
echo "bw_mhz = $&bw_mhz"
echo "flow_mhz = $&flow_mhz"
echo "fhigh_mhz = $&fhigh_mhz"
.endc
.end
