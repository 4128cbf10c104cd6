ifamp_offset: DC differential output at zero differential input, divided by the peak gain

* REFERENCE
Vdd vdd 0 {vdd}
Xref vdd 0 ib1 ib2 spare3 spare4 reference_standin
Vspare3 spare3 0 {vdd / 2}
Vspare4 spare4 0 {vdd / 2}

* STAGES
* Both inputs sit at one DC level with the AC drive on them, so the stage's own mismatch is all
* that moves the differential output. X2 loads it as in ifamp_ac.sp.
Vip ip 0 dc {vdd / 2} ac 0.5
Vin in 0 dc {vdd / 2} ac -0.5
X1 ip in op on vdd 0 ib1 ifamp_stage
X2 op on lp ln vdd 0 ib2 ifamp_stage
Cbop op 0 {cbottom}
Cbon on 0 {cbottom}
Cop op 0 50f
Con on 0 50f

* Starting guesses for the operating point near tt, one line a stage, because a first Newton
* step far from it can overflow the res_xhigh_po body expression.
.nodeset v(x1.ct)=0.44 v(x1.vgp)=0.28 v(x1.y)=0.45 v(ib1)=0.4 v(op)=0.44 v(on)=0.44
.nodeset v(x2.ct)=0.44 v(x2.vgp)=0.28 v(x2.y)=0.45 v(ib2)=0.4 v(lp)=0.44 v(ln)=0.44

.control
op
let vod_mv = (v(op) - v(on)) * 1e3
echo "vod_mv = $&vod_mv"
set vod = "$&vod_mv"
ac dec 40 1k 1g
let g = vdb(op, on)
meas ac gpk max g
let vos_mv = $vod / exp(gpk * ln(10) / 20)
echo "vos_mv = $&vos_mv"
.endc
.end
