# Eleva

Eleva draws SKY130 analog primitives as typed Python cells and builds 0.6 V blocks from them: a
constant-gm reference, then the fully differential IF gain stage of an energy-detection wake-up
receiver ("Ultra-low Power Wake-up Radio for Low Activity Wireless System", sections 3.2 and
3.3.4). Every cell is written as SPICE and as GDS from the same parameters, and a block counts as
done only when `signoff run` ends in SIGNOFF PASS on it.

## What is built

The first cells are current mirrors in nfet_01v8_lvt and pfet_01v8_lvt. Their units sit in rows of
fingers with shared diffusion, in common-centroid order, with a dummy at each row end whose gate,
source and drain are all on the source net (VSS for NMOS, VDD for PMOS). The input's drains are
joined to the gate bus on li, and every branch has its own met2 drain bus. A PMOS mirror is drawn
in an n-well whose net (VNW) is the devices' body and a port of its own, so that a block can tie
it to VDD or below. `GuardRing` wraps a cell, or the top cell of any GDS file, in a closed tap
ring contacted on li and met1, whose net is a port: a p-tap ring on VSUB around NMOS, and an n-tap
ring on VNW that shares one n-well with the PMOS inside it. An n-tap ring around a cell with n+
diffusion is refused.

With `rows=2` (`--rows 2`) the second row is the first turned by 180 degrees about the array's
centre, so every branch whose count is even has its centroid exactly on that centre. A unit left
over from an odd count sits in the middle of one row, which keeps its branch's centroid within
half a row pitch in y. In x it stays within one gate pitch for every cell signed off here, but not
for every ratio: 1,170 of the 9,324 ratios of two to five branches with 1 to 6 units each put a
branch further off, up to 2.23 pitches for 5:5:1:3:1 (`python3 tools/centroid_survey.py`), and the
miss is listed in `signoff/pending`. Met3 straps at the side join each branch's buses in the
two rows, and a body tap runs under the shared source bus so that no device of a tall array lies
15 um from a tap (LU.2).

| cell | device | ratio | rows | unit (um) | gate a branch | ports |
|---|---|---|---|---|---|---|
| mirror_ptap | nfet_01v8_lvt | 1:1:1:1 | 1 | W 2, L 0.5 | 1 um^2 | IN OUT1 OUT2 OUT3 VSS VSUB |
| branch_mirror_ptap | nfet_01v8_lvt | 6:6:6:6:6 | 1 | W 8, L 5 | 240 um^2 | IN OUT1 to OUT4 VSS VSUB |
| mirror_p_ntap | pfet_01v8_lvt | 1:1:1:1 | 1 | W 2, L 0.5 | 1 um^2 | IN OUT1 OUT2 OUT3 VDD VNW |
| bias_mirror_ptap | nfet_01v8_lvt | 4:2:2:2:2 | 2 | W 12.5, L 10 | 250 um^2 | IN OUT1 to OUT4 VSS VSUB |

bias_mirror_ptap is the reference's branch array as the reference is sized today (a diode of
twice a branch's gate, W 25 L 10 a branch), in two units a branch so that both rows hold every
branch. All four pass signoff's DRC (the kit's KLayout deck and Magic's full rules), LVS,
extraction with R and C, and the LEF check. Ten more mirrors in rings go through the same checks
to hold the generator at the edges of the kit's bins: L 0.15 at W 0.42, L 0.18 and 0.25, L 8 at
W 0.42, L 20 at W 7, uneven ratios (2:1:3, 1:4), rows without dummies, the shortest pfet_01v8_lvt
(L 0.35 at W 0.42), and two-row arrays of both polarities with odd counts (the `mirror_*` cells of
`signoff/primitives.toml`).

The project's own row holds every output within 1 % of its ratio times the input current at tt,
ss_cold and ff_hot, with every output held at the input's voltage (`benches/mirror_ratio.sp`). The
inputs take 0.5 uA (mirror_ptap), 1 uA (branch_mirror_ptap), 0.2 uA (mirror_p_ntap, whose diode
sits at 0.56 V source-gate at ss_cold) and 0.44 uA (bias_mirror_ptap). Mismatch is not sampled in
that row. A planted fault (`tests/faults/output_unit_dropped.patch`) leaves one unit out of the
first output of a one-row mirror in both views, so LVS still passes, and the row must catch it.
A second (`tests/faults/row_unit_dropped.patch`) does the same in the second row of a two-row
mirror.
On the extracted netlists the worst output of each cell over the three corners is 0.072 %
(mirror_ptap), 0.051 % (branch_mirror_ptap), 0.068 % (mirror_p_ntap) and 0.0023 %
(bias_mirror_ptap), all at ss_cold, and the fault reads -16.7 % on branch_mirror_ptap, one unit in
six (`signoff run signoff/primitives.toml` on commit 57fa75a, which ended in SIGNOFF PASS). The
second fault reads -50.0 % on bias_mirror_ptap, one unit in two (`signoff run signoff/primitives.toml
--only lvs,spec` on a copy with the patch applied, where LVS passed).

`Pair(device, unit, m, placement, dummies)` draws a differential pair in nfet_01v8_lvt or
pfet_01v8_lvt, with A and B on one tail (TAIL). The placement string gives the order of the units
in each row, `ABBA` in one row and `ABBA/BAAB` in two, and m units a side repeat it along the row
(by default m is the string's own count). A's gates are contacted above the row and B's below,
each on an li bus that runs across every gate of the row and out to a met1 column, A's to the
left and B's to the right. A's drains reach a met2 track above the row and B's a track below at
the same distance, and every tail strip reaches a tail track on both sides. A's and B's gate buses
are thus of one length, and their drain vias sit at one distance from the diffusion (a test reads
both from the GDS). In two rows the second row sits below the first, the
gate columns run past both, and met3 straps beside the array join the rows' drain and tail
tracks. A dummy at each row end shares the end strip (a drain in ABBA) and has its gate and far
terminal on that same net, so it carries no current. A string whose centroids of A and B differ
is refused with the distance in the message, unless `allow_offset=True` (`--allow-offset`) is
given. AABB at W 2 L 1 is refused at 3.35 um, two gate pitches and the diffusion break that
separates DA from DB.

`Cascode(device="nfet_03v3_nvt", unit, m)` draws m units of the native device in parallel, with
ports D G S VSUB. Its diffusion sits under the thick-oxide marker (hvi, 0.33 um past the
diffusion), the native marker (areaid.lvNative) and lvtn, and islands keep 0.3 um apart. The
kit's bins take L from 0.5 to 0.905 um (the last bin ends at 0.908 um) and W from 0.42 um. Both
cells centre each gate contact on the 5 nm grid, half a step left of the gate's centre where L
is an odd multiple of 5 nm, so L 0.155 and 0.905 are drawn.

| cell | device | placement | unit (um) | gate a side | ports |
|---|---|---|---|---|---|
| pair_n_ptap | nfet_01v8_lvt | ABBA/BAAB | W 4, L 0.5 | 8 um^2 | GA GB DA DB TAIL VSUB |
| pair_p_ntap | pfet_01v8_lvt | ABBA | W 4, L 0.35 | 2.8 um^2 | GA GB DA DB TAIL VNW |
| cascode_ptap | nfet_03v3_nvt | 2 units | W 4, L 0.5 | 4 um^2 | D G S VSUB |

pair_p_ntap is the request's example (`eleva cell pair --device pfet_01v8_lvt --w 4 --l 0.35
--placement ABBA`, under the name pair_p). Six more cells in rings hold the generator at its
edges through the same checks: a two-row NMOS pair at W 0.42 L 0.155 with m 8, a PMOS AB/BA
without dummies, ABAB, AABB and AA/BB drawn with `allow_offset` (a diffusion break, dummies on the
tail, and rows that hold one side each), and the cascode at W 0.42 L 0.905 with three units.
`signoff run signoff/primitives.toml` on commit 7cf6691 passed all 23 cells through DRC, LVS,
extraction and LEF.

Two benches give the primitives' own mismatch at tt, as stretch rows of 30 samples on the
extracted netlists. `benches/mirror_mismatch.sp` reads each output of bias_mirror_ptap against
output 1 at 0.44 uA into the diode, every output held at the diode's voltage, and prints the
diode's gm/ID (24.9) from a 1 % step of its current. `benches/pair_offset.sp` finds the gate
difference V(GB) - V(GA) that equalises the drain currents of each pair on a 1 uA tail. The
estimate beside each figure is Pelgrom's, A_VT sqrt(2 / (W L n)) with n units a side and the
kit's threshold coefficient (`sw_mm_vth0`, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for
pfet_01v8_lvt), times gm/ID for the mirror. `tests/test_mismatch.py` runs the same 30 samples and
holds each ratio within a factor of 1.5.

| figure | sigma, 30 samples | estimate | ratio |
|---|---|---|---|
| bias_mirror_ptap, output 2 against output 1 | 1.41 % | 1.22 % | 1.16 |
| bias_mirror_ptap, output 3 against output 1 | 1.33 % | 1.22 % | 1.09 |
| bias_mirror_ptap, output 4 against output 1 | 1.33 % | 1.22 % | 1.10 |
| pair_n_ptap, offset | 2.80 mV | 2.73 mV | 1.02 |
| pair_p_ntap, offset | 5.72 mV | 9.20 mV | 0.62 |

The PMOS pair misses the factor of 1.5 and is listed in `signoff/pending`. The kit draws only
the threshold, but the pfet_01v8_lvt's gate voltage moves by 8.1 mV for a 10 mV draw at this
current (9.8 mV for the nfet_01v8_lvt, `tools/delvto_response.sh`), which puts the expected sigma
near 7.5 mV, and these 30 samples read low. The figures are from `signoff run
signoff/primitives.toml` on commit d2a6218, which ended in SIGNOFF PASS.

Every drawn cell is written as SPICE, GDS and LEF (`NAME.lef`, one MACRO of CLASS BLOCK with its
size, each labelled port as a PIN on the metal it is labelled on, and all other metal as OBS).
Cells are drawn with the lower-left corner of their extent on the origin, so the LEF's ORIGIN is
0 0. The SPICE and LEF views of every cell that `make views` writes, and the blocks' bench
parameters, are committed in `views/`, and signoff's rebuilt check compares them with the ones
just built. After a change that moves a view, `make save-views` copies the new ones in.

## The blocks at schematic level

The IF stage and the reference exist as schematics, written from typed parameters by
`eleva/blocks/`. They have no layouts yet, so signoff judges each row on the schematic only
(`ROW/schematic`) and ends in SIGNOFF OPEN, with the rows themselves in `signoff/pending`.

| block | cell | what it is |
|---|---|---|
| ifamp | ifamp_stage | current-reuse stage, its PMOS gates and n-wells set by a loop around a stacked PMOS replica that sinks 0.22 uA into branch 1, its NMOS gates biased from the load's taps (`ReplicaLoopStage`) |
| bias | bias | constant-gm reference with start-up and four sinking branches, at the sizes of the reference probe (`ReferenceCore`), 0.56 uA branches, not yet the stage's 0.22 uA interface |

The sizing study (`doc/study.rst`) chose the stage from four candidates and sets the reference's
budgets: 2 % sigma of its branch current and 2.6 uA at ff_hot. The reference meets neither yet.
The stage's benches (`benches/ifamp_ac.sp`, `ifamp_supply.sp`, `ifamp_offset.sp`) feed it from a
stand-in for the reference (`benches/reference_standin.spice`): an ideal current that follows the
law of the planned reference resistor (res_xhigh_po in series with res_generic_nd) over the
corners, into a branch diode and four branches of kit devices, with the core's budgeted spread
drawn under mismatch. On the stage's schematic every binding row is met at tt, ss_cold and
ff_hot, the mismatch rows with 30 samples. That holds on the stand-in only. A stage fed by the
reference as built, which is sized for 0.56 uA branches, fails the gain row at all three corners
and the supply row at tt and ff_hot, so the two blocks do not yet work together.

ngspice drops res_xhigh_po's temperature coefficient, so signoff's corners hold every such
resistor flat in temperature. `tools/restore_tc.py` writes the kit's subcircuit with its
coefficient restored, from the kit's own model file, and `make check-tc` reruns the stage's
benches at ss_cold and ff_hot with it and holds every binding row. It stands in for signoff there
and is listed in `signoff/pending` with a reason that starts with `tool:`.

## Setting up

On a machine with the tools below, two commands are enough.

    make signoff BLOCK=ifamp    # makes .venv, installs Eleva, builds the views, signs off the IF stage
    make test                   # pytest, signoff run on every configuration, make check-tc, the open list

`.ci/run` installs what it uses and runs `make test`. Each stage prints its wall and CPU time.

The project needs these tools on the machine:
- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything failing is on the pending list.
- ngspice, Magic, Netgen and KLayout, which signoff calls.
- `$PDK_ROOT` holding sky130A.
- Python 3.11 with venv, GNU make and `/usr/bin/time`.

The Python packages (gdstk, numpy, klayout, pytest) come from PyPI into `.venv`. The Makefile
runs Eleva as `PYTHONPATH=. .venv/bin/python -m eleva` from the project root, so that signoff's
fault copies build from their own tree. The `eleva` command in `.venv/bin` is installed from the
sources as they were when the venv was made, and `rm -r .venv && make venv` brings it up to date.

## Using Eleva

    eleva cell mirror --device nfet_01v8_lvt --ratio 1:1:1:1 --unit-w 2 --l 0.5 --dummies --out build/
    eleva cell ring --kind ptap --around build/mirror.gds
    eleva cell mirror --device pfet_01v8_lvt --ratio 4:2:2 --unit-w 2 --l 1 --dummies --rows 2 --name pm --out build/
    eleva cell ring --kind ntap --around build/pm.gds     # build/pm_ntap.*, n-well on port VNW
    eleva cell pair --device pfet_01v8_lvt --w 4 --l 0.35 --placement ABBA          # build/pair.*
    eleva cell pair --device nfet_01v8_lvt --w 4 --l 0.5 --placement ABBA/BAAB --name pn
    eleva cell cascode --device nfet_03v3_nvt --w 4 --l 0.5 --m 2                    # build/cascode.*
    eleva block bias --vdd 0.6 --branches 4         # build/bias.spice and build/bias_bench.spice
    eleva block ifamp_stage --vdd 0.6               # build/ifamp_stage.spice and its bench parameters

    from eleva import Cascode, GuardRing, Mirror, Pair, Unit
    m = Mirror(device="nfet_01v8_lvt", ratio=(1, 1, 1, 1), unit=Unit(w=2.0, l=0.5), dummies=True)
    m.write("build/")                        # build/mirror.spice, build/mirror.gds, build/mirror.lef
    GuardRing(kind="ptap", around=m).write("build/")   # build/mirror_ptap.*
    p = Pair(device="pfet_01v8_lvt", unit=Unit(w=4, l=0.35), placement="ABBA")
    GuardRing(kind="ntap", around=p).write("build/")   # build/pair_ntap.*

A ratio entry counts units, and the SPICE view has one instance per unit, never `m=`. Cells are
frozen dataclasses and refuse illegal parameters with `eleva.GeometryError`, which names the
field, the value and the legal range. Legal W and L come from the kit's model bins
(`eleva/tech/bins.py`, generated by `python3 tools/model_bins.py`). Sizes off the 5 nm grid are
refused, never rounded. The command line exits with status 2 and one line on such an error, and
writes nothing.

## Layout of the repository

| path | contents |
|---|---|
| eleva/ | tech (layers, rules, bins), drawing, cells, views, blocks, checks, sim, command line |
| tools/ | generators of committed tables, the restored res_xhigh_po model, the study's runs (`tools/study/`), the centroid survey and the threshold response of the kit's models |
| benches/ | ngspice testbenches and the reference stand-in |
| signoff/ | configurations, the locked limits copies, pending |
| views/ | committed SPICE and LEF views, written by `make views` and compared by signoff |
| doc/ | design review, sizing study |
| tests/ | pytest, with cases/ and faults/ |
