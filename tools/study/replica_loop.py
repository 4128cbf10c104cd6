"""Operating point, bias nodes, mirror errors and loop gain of the chosen IF stage at three corners."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eleva import sim  # noqa: E402
from eleva.blocks.stage import candidate  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RESISTOR = re.compile(r"\b(sky130_fd_pr__res_xhigh_po_\w+?)\b")
PFET, NFET = "msky130_fd_pr__pfet_01v8_lvt", "msky130_fd_pr__nfet_01v8_lvt"

BENCH = """\
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Xref vddl 0 b1 ib2 ib3 ib4 reference_standin
Vb1 ib1 b1 0
Vip ip 0 dc {vdd / 2} ac 0
Vin in 0 dc {vdd / 2} ac 0
X0 ip in ap an vddl 0 ib0 ifamp_stage
X1 ap an op on vdd 0 ib1 y yb ifamp_stage_open
X2 op on lp ln vddl 0 ib2 ifamp_stage
X3 lp ln qp qn vddl 0 ib3 ifamp_stage
Xb0 ib0 xref.nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
Cop op 0 50f
Con on 0 50f
Clp lp 0 50f
Cln ln 0 50f
Lbreak y yb 1e9
Cinject yb inject 1
Vinject inject 0 dc 0 ac 1
.control
set num_threads=1
op
let stage_ua = -i(Vdd) * 1e6
let branch_ua = i(Vb1) * 1e6
let diode_ua = @b.xref.bfeed[i] * 0.5e6
let branch_error_pct = 100 * (branch_ua / diode_ua - 1)
let core_unit_ua = @m.x1.xp1_0.@PFET@[id] * 1e6
let string_ua = branch_ua / @STRINGS@
let core_to_string = core_unit_ua / string_ua
let stage_a_ua = @m.x1.xa.@NFET@[id] * 1e6
let stage_b_ua = @m.x1.xb.@NFET@[id] * 1e6
let vsd_lowest = v(x1.r0_@LAST@) - v(ib1)
let out_cm = (v(op) + v(on)) / 2
let gm_id_p = @m.x1.xp1_0.@PFET@[gm] / @m.x1.xp1_0.@PFET@[id]
let gm_id_n = @m.x1.xn1_0.@NFET@[gm] / @m.x1.xn1_0.@NFET@[id]
echo "stage_ua = $&stage_ua"
echo "branch_error_pct = $&branch_error_pct"
echo "core_to_string = $&core_to_string"
echo "stage_a_ua = $&stage_a_ua"
echo "stage_b_ua = $&stage_b_ua"
echo "vsd_lowest = $&vsd_lowest"
echo "out_cm = $&out_cm"
echo "ct = $&v(x1.ct)"
echo "vgp = $&v(x1.vgp)"
echo "ib = $&v(ib1)"
echo "y = $&v(y)"
echo "nb = $&v(xref.nb)"
echo "gm_id_p = $&gm_id_p"
echo "gm_id_n = $&gm_id_n"
@LOOP@.endc
.end
"""

# Loop gain through the break between y and yb: the inductor closes it at DC, 1 V of AC enters yb
# through the capacitor, and T = -v(y) / v(yb). A loop that feeds back with the wrong sense has T
# negative at DC, and its margin is reported 180 degrees lower.
LOOP = """\
ac dec 40 1 1g
let loop = -v(y) / v(yb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac t0 find loop_db at = 10
meas ac p0 find loop_deg at = 10
meas ac unity when loop_db = 0 fall = 1
meas ac pu find loop_deg when loop_db = 0 fall = 1
let margin = 180 + pu - p0
let sense = real(loop)[0]
if sense lt 0
  let margin = margin - 180
end
let unity_mhz = unity / 1e6
echo "loop_db = $&t0"
echo "unity_mhz = $&unity_mhz"
echo "margin_deg = $&margin"
"""
SPREAD = """\
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Xref vddl 0 b1 ib2 ib3 ib4 reference_standin
Vb1 ib1 b1 0
Vip ip 0 {vdd / 2}
Vin in 0 {vdd / 2}
X0 ip in ap an vddl 0 ib0 ifamp_stage
X1 ap an op on vdd 0 ib1 ifamp_stage
X2 op on lp ln vddl 0 ib2 ifamp_stage
Xb0 ib0 xref.nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
.control
set num_threads=1
setseed 20261220
let stage = vector(@SAMPLES@)
let branch = vector(@SAMPLES@)
let k = 0
repeat @SAMPLES@
  mc_source
  op
  let stage[k] = -i(Vdd)
  let branch[k] = i(Vb1)
  let k = k + 1
end
let stage_sigma_pct = 100 * sqrt(mean((stage - mean(stage)) ^ 2)) / mean(stage)
let branch_sigma_pct = 100 * sqrt(mean((branch - mean(branch)) ^ 2)) / mean(branch)
echo "stage_sigma_pct = $&stage_sigma_pct"
echo "branch_sigma_pct = $&branch_sigma_pct"
.endc
.end
"""
FIGURES = ["stage_ua", "out_cm", "ct", "vgp", "ib", "y", "nb", "vsd_lowest", "branch_error_pct", "core_to_string",
           "stage_a_ua", "stage_b_ua", "gm_id_p", "gm_id_n", "loop_db", "unity_mhz", "margin_deg"]


def views(folder):
    """The chosen stage, its variant with the loop broken, and the restored res_xhigh_po model."""
    folder.mkdir(parents=True, exist_ok=True)
    stage, opened = candidate("chosen"), candidate("chosen", loop_break=True)
    model = folder / "res_xhigh_po_tc.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "restore_tc.py"), "-o", str(model)], check=True)
    netlist = stage.spice_text() + opened.spice_text()
    return stage, netlist, model


def deck(corner, stage, netlist, model, restored):
    if restored:
        netlist = RESISTOR.sub(r"\1_tc", netlist)
    bench = BENCH
    for token, value in (("@LOOP@", LOOP), ("@PFET@", PFET), ("@NFET@", NFET), ("@STRINGS@", stage.strings), ("@LAST@", stage.string_units - 1)):
        bench = bench.replace(token, str(value))
    return "\n".join([
        f"{stage.cell_name} at {corner}", sim.header(corner), ".options noopiter", f".param tc_restored = {int(restored)}",
        *([f".include {model}"] if restored else []),
        stage.bench_text(), (ROOT / "benches" / "reference_standin.spice").read_text(), netlist, bench])


def spread_deck(corner, stage, netlist, model, core_sigma, samples):
    bench = SPREAD.replace("@SAMPLES@", str(samples))
    return "\n".join([
        f"{stage.cell_name} spread at {corner}", sim.header(corner, mismatch=True), ".options noopiter",
        ".param tc_restored = 1",
        f".include {model}", stage.bench_text(),
        (ROOT / "benches" / "reference_standin.spice").read_text().replace(
            ".param core_sigma = 0.02", f".param core_sigma = {core_sigma}"),
        RESISTOR.sub(r"\1_tc", stage.spice_text()), bench])


def spread(job):
    folder, text = job
    output = sim.ngspice(folder, text, timeout=1800)
    return sim.printed(output, "stage_sigma_pct"), sim.printed(output, "branch_sigma_pct")


def run(job):
    folder, text = job
    output = sim.ngspice(folder, text)
    return {name: sim.printed(output, name) for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/study/replica_loop")
    parser.add_argument("--samples", type=int, default=0, help="also the stage current's spread, from this many samples")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    stage, netlist, model = views(folder)
    if args.samples:
        cases = [(corner, core) for corner in CORNERS for core in (0, 0.02)]
        jobs = [(folder / f"{corner}_spread_{core}", spread_deck(corner, stage, netlist, model, core, args.samples))
                for corner, core in cases]
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(cases, pool.map(spread, jobs)))
        print(f"stage current and branch sigma, % of mean, {args.samples} samples, coefficient restored")
        for corner in CORNERS:
            own, core = found[corner, 0], found[corner, 0.02]
            print(f"{corner:8} core fixed: stage {own[0]:.2f} branch {own[1]:.2f}   core at 2 %: stage {core[0]:.2f} branch {core[1]:.2f}")
        print()
    jobs = {(corner, restored): (folder / f"{corner}_{'tc' if restored else 'plain'}",
                                 deck(corner, stage, netlist, model, restored))
            for restored in (False, True) for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs.values())))
    for restored in (False, True):
        print(f"res_xhigh_po {'with the kit coefficient restored' if restored else 'as ngspice runs the kit model'}")
        print(f"{'figure':18}" + "".join(f"{corner:>10}" for corner in CORNERS))
        for name in FIGURES:
            print(f"{name:18}" + "".join(f"{results[corner, restored][name]:10.4g}" for corner in CORNERS))
        print()


if __name__ == "__main__":
    main()
