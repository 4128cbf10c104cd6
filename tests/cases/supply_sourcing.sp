supply counting with sourcing branches, worked by hand

* Sourcing branches run from Vdd into their loads. The stage's branch (1 uA) and three spare
* branches held at the load voltage from ground (1 uA each) pass through Vdd with the feed (2 uA)
* and the core's legs (1 uA): 7 uA.
Vdd vdd 0 0.6
Ifeed vdd nb 2u
Rnb nb 0 200k
Ilegs vdd 0 1u
Gb1 vdd ib1 nb 0 2.5u
Rstage ib1 0 100k
Gb2 vdd d2 nb 0 2.5u
Gb3 vdd d3 nb 0 2.5u
Gb4 vdd d4 nb 0 2.5u
E2 d2 0 ib1 0 1
E3 d3 0 ib1 0 1
E4 d4 0 ib1 0 1

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
