Sizing study of the IF stage
============================

The IF stage is a current-reuse stage whose current is set by a loop around a stacked PMOS
replica. Per side an NMOS group and a PMOS group share one current, and both gates are
AC-coupled from the input, so the stage has the gm of both devices for its current. The NMOS gates
take their DC from taps of the res_xhigh_po load, each from the tap on its own drain's side, and
the deep n-well pocket that holds the NMOS from the centre tap, so the stage sets its own output
common mode without an amplifier and has little DC differential gain. Branch 1 of
the reference sinks its current through four strings of sixteen PMOS units, each unit equal to a
core PMOS unit, and a two-stage loop moves the PMOS gates and n-wells (vgp) until the strings
carry it. Each core PMOS unit then carries about twenty times a string's current, and the stage
draws about 86 times the branch current at tt. The reference resistor is to be res_xhigh_po in
series with res_generic_nd, whose coefficients cancel. On the stand-in's law for that resistor the
stage's current moves 1.71 times between ss_cold and ff_hot instead of 2.8 times. The reference
as built has res_xhigh_po alone and is sized for 0.56 uA branches, so it does not yet give the
stage its interface.

The stage is ``ReplicaLoopStage`` in ``eleva/blocks/stage.py`` and is written by
``eleva block ifamp_stage``. Its figures below come from the project's benches on its schematic,
with the reference stood in by an ideal current that follows the planned reference resistor's law
(``benches/reference_standin.spice``). Extraction's share of each margin is held in reserve, as
the last section says.

The stage
---------

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Element
     - Device
     - Size
     - Connection
   * - Core NMOS
     - nfet_01v8_lvt
     - W 5 L 0.35, 2 units a side
     - drains at the outputs, sources at VSS, bodies on ct (pocket)
   * - Core PMOS
     - pfet_01v8_lvt
     - W 1.5 L 0.35, 8 units a side
     - drains at the outputs, sources at VDD, gates and n-wells on vgp through the gate bias
   * - Replica
     - pfet_01v8_lvt
     - W 1.5 L 0.35, 4 strings of 16
     - from VDD to IB, gates and n-wells on vgp
   * - Loop stage A
     - nfet_01v8_lvt
     - W 0.42 L 0.35, load res_xhigh_po L 84
     - gate IB, drain y, body ct
   * - Loop stage B
     - nfet_01v8_lvt
     - W 2 L 0.5, load res_xhigh_po 4 x L 55
     - gate y, drain vgp
   * - Loop capacitor
     - cap_mim_m3_1
     - 4 x 30 by 30 um (7.3 pF)
     - IB to VSS, dominant pole of the loop
   * - vgp capacitor
     - cap_mim_m3_1
     - 10 by 10 um
     - vgp to VSS
   * - Coupling
     - cap_mim_m3_1
     - 8 by 8 um (NMOS), 7 by 7 um (PMOS)
     - top plate on the gate, met3 bottom plate on the input
   * - Gate bias
     - res_xhigh_po
     - 4 x L 87.5 each
     - each NMOS gate to the tap on its drain's side (tn for N1, tp for N2), PMOS gates to vgp
   * - Load
     - res_xhigh_po
     - 4 x L 7, taps tp, ct and tn
     - OUTP, tp, ct, tn, OUTN

Every unit is its own instance, because a wide multi-finger device falls into another model bin
than its one-unit replica. Every transistor carries its junction areas. The pocket's p-well is ct
and its deep n-well sits at VDD. The ports are INP, INN, OUTP, OUTN, VDD, VSS and IB.

Corners
-------

The rows are judged by signoff on ngspice's plain res_xhigh_po model, which holds the part flat in
temperature. ``make check-tc`` reruns them at ss_cold and ff_hot with the kit's coefficient
restored in the model, and the stage is sized to that. The total counts the stand-in reference
(core legs, start-up pull-up, diode feed and four branches) and the pocket's NPN term.

.. list-table:: Restored coefficient (``make check-tc``; tt by ``signoff sim signoff/ifamp.toml ac supply --corner tt --schematic -D stage_dir=build/tc -D tc_model=build/tc/tc_restored.spice`` after it; stage current, common mode and loop by ``python3 tools/study/replica_loop.py``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
     - Output CM (V)
     - Loop gain, unity, phase margin
   * - tt
     - 14.05
     - 1109
     - 52.5
     - 51.4
     - 18.89
     - 20.40
     - 0.441
     - 50.4 dB, 0.60 MHz, 73 deg
   * - ss_cold
     - 13.63
     - 706
     - 48.3
     - 47.6
     - 13.67
     - 14.82
     - 0.483
     - 49.6 dB, 0.45 MHz, 76 deg
   * - ff_hot
     - 13.54
     - 1613
     - 59.9
     - 58.3
     - 23.34
     - 25.18
     - 0.406
     - 45.3 dB, 0.46 MHz, 64 deg

.. list-table:: Plain model, as signoff runs it (``signoff sim signoff/ifamp.toml ac supply --schematic --samples 0``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
   * - tt
     - 14.06
     - 1105
     - 52.4
     - 51.3
     - 18.88
     - 20.39
   * - ss_cold
     - 13.20
     - 810
     - 52.5
     - 51.7
     - 14.29
     - 15.52
   * - ff_hot
     - 13.92
     - 1446
     - 56.0
     - 54.5
     - 22.72
     - 24.48

At tt the restored model differs by the 2 K between the kit's 25 C and 27 C. At the extremes it
moves the ss_cold gain up and its bandwidth down, and the ff_hot current up, as the plan's model
trap says. The lowest gain is 13.20 dB (plain, ss_cold) and the lowest bandwidth 47.6 MHz
(restored, ss_cold). The highest total is 25.18 uA (restored, ff_hot). The stage's own run and
signoff's supply bench count the stage apart and together, and agree within 0.1 uA.

The lower edge sits at 0.7 to 1.6 MHz. Each NMOS gate takes its DC from the load tap on its own
side through 350 um of res_xhigh_po, and that path feeds the output back to the gate below the
band, which cuts the DC differential gain and lifts the lower edge from 0.3 to 0.6 MHz with the
gates on the centre tap. The dissertation's first stage puts its corner near 1 MHz for flicker
noise too. With the gates on the centre tap the offset at 3 sigma read 14 to 19 mV, and with the
taps 5 to 6 mV.

Bias nodes and mirrors
----------------------

Every bias node and body, from ``python3 tools/study/replica_loop.py`` with the coefficient
restored. The deep n-well sits at VDD at every corner, and stage B's body at VSS.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt
     - ss_cold
     - ff_hot
   * - ct, tp and tn: the pocket, the NMOS bodies and, through the taps, the NMOS gates
     - 0.441
     - 0.483
     - 0.399
   * - vgp, PMOS gates and n-wells
     - 0.278
     - 0.111
     - 0.438
   * - IB, branch load voltage and stage A gate
     - 0.406
     - 0.429
     - 0.383
   * - y, stage A drain and stage B gate
     - 0.447
     - 0.538
     - 0.351
   * - nb, the stand-in's branch diode
     - 0.378
     - 0.442
     - 0.323

Headroom at ss_cold is the voltage each device keeps across it against the 80 mV (4 UT) that
weak-inversion saturation needs there. The core PMOS keeps 0.117 V (VDD minus the output common
mode), stage B keeps 0.111 V (vgp), the core NMOS 0.483 V, stage A 0.538 V and branch 1 0.429 V.
Every bias node sits between 0.111 and 0.538 V, so no node needs a voltage near the supply. The
replica strings act as one long device, and their lowest unit runs at 53 mV by design. A 3 sigma
input offset of 6 mV moves each output by about 15 mV at the ss_cold gain, which leaves the core
PMOS on the high side about 0.10 V. No row measures swing.

Each mirror output's current error at its real load voltage against its own diode:

.. list-table::
   :header-rows: 1

   * - Mirror
     - tt
     - ss_cold
     - ff_hot
   * - Branch 1 at IB against the branch diode at nb
     - +0.41 %
     - -0.24 %
     - +0.76 %
   * - Core PMOS unit over replica string current
     - 20.62
     - 19.66 (-4.7 %)
     - 21.29 (+3.2 %)

The core's ratio to the strings moves with the corner because the strings and the core see
different drain voltages. That error is systematic and is in every corner figure above. On the
stand-in's law for the composite resistor it brings the stage current's swing from ss_cold to
ff_hot to 1.71. The reference as built has res_xhigh_po alone, so it does not give that law yet.

Spread budget
-------------

Four sources move the stage's current, and through it gain and bandwidth: the input devices
against their replica, branch 1's mirror, the reference core, and extraction. The stage current
sigma below is from ``python3 tools/study/replica_loop.py --samples 30`` (restored coefficient,
seed 20261220). The first column holds the core fixed, and the second draws the core at its
budget of 2 % in the stand-in.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage current sigma, core fixed
     - Branch 1 sigma, core fixed
     - Stage current sigma, core at 2 %
   * - tt
     - 3.28 %
     - 1.19 %
     - 3.56 %
   * - ss_cold
     - 3.88 %
     - 1.42 %
     - 4.08 %
   * - ff_hot
     - 2.83 %
     - 1.03 %
     - 3.16 %

At ss_cold the 16 core PMOS units against the 64-unit replica give about 3.6 %, branch 1 about
1.4 % and the core its 2 % budget, about 4.4 % in all. The 30-sample runs read 4.08 %, within their
own sampling error of about 13 %. Signoff's own 30-sample supply run reads 4.7 % of the total at
ss_cold with the coefficient restored, which also holds the stand-in's legs and feed. Gain moves
about 6 dB per unit of ln(I), so 3 sigma of 4.4 % costs about 0.8 dB.

The mismatch rows under both models, 30 samples with the core drawn at 2 % (``signoff run
signoff/ifamp.toml`` and ``make check-tc``):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Target
     - Plain model
     - Restored
   * - gain, mean minus 3 sigma
     - 12 dB
     - 12.5 dB
     - 12.52 dB (ss_cold)
     - 12.80 dB (ss_cold)
   * - bandwidth, mean minus 3 sigma
     - 35 MHz
     - 37 MHz
     - 45.5 MHz (ss_cold)
     - 40.5 MHz (ss_cold)
   * - supply, mean plus 3 sigma
     - 30 uA
     - 29 uA
     - 27.08 uA (ff_hot)
     - 28.25 uA (ff_hot)
   * - offset, 3 sigma
     - 20 mV
     - 15 mV
     - 4.95 mV (ss_cold)
     - 6.14 mV (ff_hot)

Every target is met, and gain at mean minus 3 sigma only just (0.02 dB on the plain model). The
targets are what we hold in reserve for extraction, so that row has spent its reserve, while
bandwidth keeps 3.5 MHz, supply 0.75 uA and offset 8.9 mV to their targets. The coupling MIMs'
bottom plates are in the benches at 10 % of their capacitance, on the inputs where the stage puts
them. The wiring on the outputs, the n-wells and the pocket are not.

The stage current also depends on the reference's core, and the topology stands on the reference
meeting its budget. With today's core at 7.2 % the stage current would have about 8.2 % sigma, and
gain at mean minus 3 sigma would fall to about 11.8 dB on the plain model. The reference's core
must therefore keep sigma/mean of I_1 within 2 % at tt and ss_cold (row core_spread). Enlarging the
core closes the spread but not start-up. A sizing with M1 at 8 units of W 10 L 8, the NMOS mirror
at 8 units a side and a composite resistor reached 1.32 and 1.51 % and then took more than 4 us to
start on the 10 ns ramp. The largest share there is the NMOS core mirror, which reaches I_1 about
1.6 times its own error because the feed copies M1. Feeding the branch net from a copy of the
resistor leg is the next step for the reference, which comes with its schematic. If the reference
cannot reach 2 %, candidate 4 below, whose own spread is 0.65 %, takes the stage's place.

The gain is a ratio of the load to the reference resistor, and those are different materials: the
load is res_xhigh_po while 76 % of the reference resistor is res_generic_nd. The kit's corners move
both together, but the layers vary apart. With res_xhigh_po at its low sheet and res_generic_nd at
its high one the stage read 12.40 dB at ss_cold, 0.76 dB under the corner, before the own-side
taps (a review run, listed for the crossings). A load of the same composite keeps the gain flat
and costs about 11 % of gain-bandwidth for the diffusion's junction capacitance.

Branch interface
----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Direction
     - sinking, every branch one nfet_01v8_lvt unit of W 25 L 10 on the branch net
   * - Current the stage needs
     - 0.22 uA at tt, 0.168 uA at ss_cold and 0.263 uA at ff_hot (restored)
   * - Current of the reference as built
     - 0.550 uA at tt, 0.332 uA at ss_cold and 0.841 uA at ff_hot (plain model, branch 1 held
       at 0.4 V, ``signoff sim signoff/bias.toml branches --schematic --samples 0`` on commit
       b900815)
   * - Load voltage
     - IB, 0.406, 0.429 and 0.383 V at tt, ss_cold and ff_hot
   * - Branch error at that voltage
     - within 0.76 % of the diode at every corner
   * - Reference budget at ff_hot
     - 2.6 uA for core, start-up and four branches (row reference_current)
   * - Reference resistor the stage needs
     - res_xhigh_po W 0.35 L 13 in series with res_generic_nd W 0.42 L 1113, 401 kohm at tt
   * - Reference resistor as built
     - res_xhigh_po W 0.35, two segments of L 18 in series, with no res_generic_nd

The spare branches 2 to 4 are held at IB's voltage in the supply bench. The stand-in draws about
2.05 uA at ff_hot outside the stage, counting branch 1 once. With the reference at its budget of
2.6 uA the total is about 25.7 uA nominal and 28.8 uA at mean plus 3 sigma, under the 29 uA target.
Today's reference, sized for 0.56 uA branches, draws 6.08 uA there (``signoff sim
signoff/bias.toml supply --schematic``), so the reference current row is open until the reference
is resized.

Candidates
----------

Each candidate was sized at ss_cold for gain and bandwidth and at ff_hot for current, with every
bias node and body driven by kit devices from one ideal bench current, the composite reference
law and the restored coefficient. Their scripts are in ``tools/study/``. The totals count the
reference core at about 2.1 to 2.2 uA at ff_hot and four branches.

.. list-table:: Nominal corners, ss_cold and ff_hot
   :header-rows: 1

   * - Candidate
     - Gain ss / ff (dB)
     - Bandwidth ss (MHz)
     - Total ff (uA)
     - Stage current sigma ss
     - Command
   * - 1. Current reuse, forward body bias
     - 14.37 / 13.46
     - 42.0
     - 25.86
     - 6.0 %
     - ``bash tools/study/body_bias/run.sh``
   * - 2. Current reuse, replica loop, flat reference (chosen)
     - 13.63 / 13.54
     - 47.6
     - 25.18
     - 3.9 %
     - ``make check-tc``
   * - 3. PMOS gm (best form b6)
     - 13.33 / 12.45
     - 31.3
     - 25.55
     - 14.8 %
     - ``bash tools/study/pmos_gm/run.sh``
   * - 4. Complementary pair on a reference tail group
     - 13.74 / 13.75
     - 42.5
     - 26.00
     - 0.65 %
     - ``bash tools/study/tail_group/run.sh``

Each candidate at the three corners, with the restored coefficient. The total adds the
reference as each run counts it (its core at about 2.2 uA at ff_hot, scaled with the corner, and
four branches), and the last column is the phase margin of the candidate's bias or common-mode
loop. Each script also prints its candidate's bias nodes, bodies and mirror errors.

.. list-table:: 1. Current reuse, forward body bias (``bash tools/study/body_bias/run.sh``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
     - Output CM (V)
     - Loop margin (deg)
   * - tt
     - 13.86
     - 531
     - 45.8
     - 45.3
     - 17.06
     - 21.35
     - 0.351
     - 45
   * - ss_cold
     - 14.37
     - 334
     - 42.3
     - 42.0
     - 14.30
     - 17.41
     - 0.393
     - 52
   * - ff_hot
     - 13.46
     - 827
     - 50.8
     - 50.0
     - 20.55
     - 25.86
     - 0.315
     - 49

.. list-table:: 2. Replica loop, chosen (``make check-tc`` and ``python3 tools/study/replica_loop.py``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
     - Output CM (V)
     - Loop margin (deg)
   * - tt
     - 14.05
     - 1109
     - 52.5
     - 51.4
     - 18.89
     - 20.40
     - 0.441
     - 73
   * - ss_cold
     - 13.63
     - 706
     - 48.3
     - 47.6
     - 13.67
     - 14.82
     - 0.483
     - 76
   * - ff_hot
     - 13.54
     - 1613
     - 59.9
     - 58.3
     - 23.34
     - 25.18
     - 0.406
     - 64

.. list-table:: 3. PMOS gm, form b6 (``bash tools/study/pmos_gm/run.sh``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
     - Output CM (V)
     - Loop margin (deg)
   * - tt
     - 13.34
     - 357
     - 35.5
     - 35.1
     - 15.75
     - 20.70
     - 0.417
     - 30
   * - ss_cold
     - 13.33
     - 247
     - 31.5
     - 31.3
     - 11.91
     - 15.50
     - 0.465
     - 29
   * - ff_hot
     - 12.45
     - 520
     - 42.9
     - 42.4
     - 19.41
     - 25.55
     - 0.379
     - 43

.. list-table:: 4. Pair on a reference tail group (``bash tools/study/tail_group/run.sh``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Lower edge (kHz)
     - Upper edge (MHz)
     - Bandwidth (MHz)
     - Stage (uA)
     - Total (uA)
     - Output CM (V)
     - Loop margin (deg)
   * - tt
     - 14.37
     - 1409
     - 47.8
     - 46.4
     - 15.16
     - 20.62
     - 0.344
     - 63
   * - ss_cold
     - 13.74
     - 923
     - 43.4
     - 42.5
     - 10.44
     - 14.29
     - 0.337
     - 88
   * - ff_hot
     - 13.75
     - 1965
     - 53.7
     - 51.7
     - 19.17
     - 26.00
     - 0.317
     - 91

Candidate 1 is current reuse with the NMOS in a deep n-well pocket, whose body is fed from VDD
through res_xhigh_po L 1333 and clamped by the pocket's own source junctions. That makes the body
voltage at each corner (0.576 V at ss_cold, 0.339 V at ff_hot), falling towards zero as the
junctions strengthen with temperature. Its NPN term is 4 nA at ff_hot for 4.64 um^2 of grounded
n+. It meets every row on paper, but its replica strings run in triode on purpose to flatten the
current, and its stage current has 6.0 % sigma at ss_cold. Bandwidth at mean minus 3 sigma clears
37 MHz by 0.2 MHz before the core's spread is added, so it fails with it. The body bias itself did
not raise gain-bandwidth (154 to 156 MHz at ss_cold for a body from 0.5 to 0.6 V). It lowers the
output common mode and gives the PMOS drain voltage.

Candidate 3 takes its gm from pfet_01v8_lvt. Without the NMOS it reaches 7.4 to 9.9 MHz of
gain-bandwidth per uA at ss_cold, where the rows need 12 to 14, and its gain falls to 5 to 9 dB at
ff_hot, because the load drop shares 0.6 V with the PMOS. A PMOS tail needs its gate at -0.185 V
at ss_cold with the n-well at VDD. It was dropped at ss_cold bandwidth (31.3 MHz, best form).

Candidate 4 is a complementary pair whose shared tail is an output group of 20 units of W 25 L 10
on the reference's branch net. Its NMOS gates sit at VDD through their bias resistors, so the tail
node settles 0.07 to 0.15 V above VSS, and the stage current is a large mirror's copy with 0.65 %
sigma at ss_cold. Branch 1 feeds its five-transistor common-mode amplifier. It meets every target, with 13.74
dB and 42.5 MHz at ss_cold and 26.00 uA at ff_hot. Its lower edge sits at 0.9 to 2.0 MHz, because
its gate-bias resistors were shortened to L 200 to cut their capacitance, and its tail runs at
0.073 V at ss_cold, where the group delivers 10 % less than its share of the diode.

Why the replica loop won
------------------------

Candidates 1, 2 and 4 all close the locked rows on paper at both extremes. We chose candidate 2
for four reasons.

- Its interface keeps the reference's branches equal and small. Candidate 4 needs a 20-unit tail
  group on the branch net, about 5000 um^2 more gate there. A run of today's reference with a
  16-unit group on that net took 3.6 us to settle on the 10 ns ramp at ss_cold against 2 us, and
  its branches then draw 0.76 uA each.
- Its gain does not rest on positive feedback. Candidate 4 takes 3.1 dB of its gain at ss_cold
  from cross-coupled MIMs larger than the NMOS gate-drain capacitance, and its gain moves 0.45 dB
  for each 10 % of that capacitance, which extraction will move.
- It has the most bandwidth in hand at ss_cold, 47.6 MHz against 42.0 and 42.5 MHz, and extraction
  takes bandwidth first.
- No false operating point was found. One sample in 30 of candidate 4 converged to a false
  solution at ss_cold without node sets.

Its weak point is spread. The 16 core PMOS units alone give the stage current about 3.6 % sigma,
gain at mean minus 3 sigma meets its 12.5 dB target by only 0.02 dB on the plain model, and the
reference core must stay within 2 %. Candidate 4 is the fallback if the reference cannot reach
that, or if extraction takes more than the margin left.

What the stage needs that is not built
--------------------------------------

- The deep n-well pocket's layout, with its p-tap and n-tap rings. Its SPICE view exists, but the
  kit's p-well to deep n-well diode gave no forward current in ngspice 45 and moved the stage's
  operating point, so the stage's netlist leaves it out and Magic extracts the junction as
  capacitance.
- The res_xhigh_po array and the MIM cells' layouts (step 5).
- res_generic_nd strips for the reference's composite resistor, as a typed cell with a layout.
- The reference resized to the branch interface above, the core spread and its start-up.
- The crossing of res_xhigh_po and res_generic_nd at opposite sheet corners, with the other
  crossings (step 8).
- The vertical PNP of the PMOS n-wells on vgp, forward biased by up to 0.49 V at ss_cold, is not
  counted in the supply bench. At ss_cold and -40 C it is small, and where it would grow, at
  ff_hot, vgp sits 0.16 V below VDD.

These stand in ``signoff/pending``.
