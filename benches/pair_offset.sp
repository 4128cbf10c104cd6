pair_offset: input offset of pair_n_ptap and pair_p_ntap, tail 1 uA, drains held by ammeters

* vos = V(GB) - V(GA), in mV, is the gate difference that makes the two drain currents equal, so a
* positive vos means side B needs the higher gate voltage. Every ammeter reads its drain current as
* positive. Hn sets vos to 1 Gohm times I(DA) - I(DB) and Hp to minus that, which closes a negative
* loop with a gain near 1e4 in both pairs. The current difference left over is vos / 1 Gohm in size,
* tens of pA at most against 0.5 uA a side, and is printed as residual_n_pa and residual_p_pa.

Vdd vdd 0 {vdd}

* PAIR_N_PTAP
* Gates and drains sit at vdd, so every device has VDS = VGS and is saturated as a diode is,
* whatever its threshold.
Itail_n tail_n 0 1u
Vga_n ga_n 0 {vdd}
Hn gb_n ga_n poly(2) Vda_n Vdb_n 0 1g -1g
Vda_n vdd da_n 0
Vdb_n vdd db_n 0
X1 ga_n gb_n da_n db_n tail_n 0 pair_n_ptap

* PAIR_P_NTAP, N-WELL AT VDD
* Gates sit 0.1 V above the grounded drains, so every device has VSD = VSG + 0.1 V and is saturated.
Itail_p vdd tail_p 1u
Vga_p ga_p 0 0.1
Hp gb_p ga_p poly(2) Vda_p Vdb_p 0 -1g 1g
Vda_p da_p 0 0
Vdb_p db_p 0 0
X2 ga_p gb_p da_p db_p tail_p vdd pair_p_ntap

.control
op
let vos_n_mv = (v(gb_n) - v(ga_n)) * 1e3
let vos_p_mv = (v(gb_p) - v(ga_p)) * 1e3
let residual_n_pa = (i(Vda_n) - i(Vdb_n)) * 1e12
let residual_p_pa = (i(Vda_p) - i(Vdb_p)) * 1e12
echo "vos_n_mv = $&vos_n_mv"
echo "vos_p_mv = $&vos_p_mv"
echo "residual_n_pa = $&residual_n_pa"
echo "residual_p_pa = $&residual_p_pa"
.endc
.end
