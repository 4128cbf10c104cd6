supply counting with sinking branches, worked by hand

* The feed (2 uA), the core's legs (1 uA), the stage's branch (1 uA) and three spare branches
* (1 uA each) all pass through Vdd: 7 uA. With the spare branches held from ground instead, the
* meter would read 4 uA.
Vdd vdd 0 0.6
Ifeed vdd nb 2u
Rnb nb 0 200k
Ilegs vdd 0 1u
Rstage vdd ib1 100k
Gb1 ib1 0 nb 0 2.5u
Gb2 d2 0 nb 0 2.5u
Gb3 d3 0 nb 0 2.5u
Gb4 d4 0 nb 0 2.5u
E2 vdd d2 vdd ib1 1
E3 vdd d3 vdd ib1 1
E4 vdd d4 vdd ib1 1

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
