Design review
=============

Three readers went through the request and the first architecture plan for the constant-gm
reference (``bias``) and the IF gain stage (``ifamp``). One followed ordinary use, one pushed
limits, errors and mode changes, and one recomputed the budgets. They worked by reading alone,
and nothing was simulated. Each reader reported at most five faults, each with a failing case,
and every case was checked against the kit's model files and the request before the plan was
changed. A fault found by two readers is entered once. The architecture plan is the plan after
these fixes.

The first issue builds the nfet_01v8_lvt mirror cells (``mirror_ptap`` and a mirror at the
reference's size), the p-tap ring, the SPICE and GDS views, the ``eleva cell mirror`` and
``eleva cell ring`` commands, ``make views``, ``make test`` and ``.ci/run``. The signoff
configurations for ``bias`` and ``ifamp`` exist with every row pending. Most faults below are
therefore covered by a test that is not built yet, named with the step of the order of work
that brings it.

Faults in the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR1
     - critical
     - The stage was sized at tt only. The reference current scales by 0.57 at ss_cold and by
       1.60 at ff_hot, because res_xhigh_po is 2000 ohm/sq plus or minus 300 with about
       -2.5e-3 per K. A stage that reaches 35 MHz at ss_cold then draws 2.8 times that current
       at ff_hot and exceeds 30 uA.
     - Sizing works at a named corner. Gain and bandwidth are sized at ss_cold and current at
       ff_hot, aiming at 27 uA. The study compares current reuse with the resistor-loaded PMOS
       pair, and no stage layout starts before one candidate closes every row on paper.
     - Not built yet. ``make check-sizing`` at tt, ss_cold and ff_hot (step 5) and the
       per-corner budget table in ``doc/study.rst`` will cover it.
   * - DR2
     - high
     - Mirror area was taken from a probe at tt. At ss_cold gm/ID is near 32, and 65 um^2 a
       branch gives about 3 % sigma, which fails mismatch_b2 to b4 and ratio_b2 to b4. The
       larger gate area also slows start-up.
     - Mirrors are sized for 1.6 % sigma at ss_cold (about 240 um^2 of nfet_01v8_lvt gate a
       branch), with the mismatch coefficient from a Monte Carlo probe at that corner. The
       core's devices stay off the branch gate net, and the start-up injection is sized from
       that net's capacitance.
     - Not built yet. bias_branches at tt and ss_cold in CI and bias_startup at ss_cold on the
       100 us ramp will cover it (step 6).
   * - DR3
     - high
     - The start-up testbench measured settling against each run's own final value. A
       reference stuck at zero current counted as settled and passed startup and
       supply_current.
     - Settling is measured against the on-state from an operating point with ``.nodeset``. A
       branch that ends outside the 5 % band reports the simulated time, which fails the row.
       Operating-point benches void the run when i1 is below half its on-state value.
     - Not built yet. Cases in ``tests/cases`` with the start-up cut and with one that lets go
       at 0.4 V on the 100 us ramp, and the startup_removed fault, will cover it.
   * - DR4
     - high
     - With ``pip install -e .`` the venv points at the original tree. In the copy where
       signoff plants a fault, ``make views`` imports the unpatched code, no fault is caught
       and the faults check fails.
     - The Makefile runs ``PYTHONPATH=. .venv/bin/python -m eleva`` from the project root with
       relative paths.
     - The signoff faults check on ``primitives`` plants ``output_unit_dropped`` in a copy and
       runs ``make views`` there. An import of the original tree would build unpatched views and
       miss the fault.
   * - DR5
     - high
     - The plan gave CI 150 core-minutes against 120 minutes. The request ends CI within 60
       minutes on a machine that may have 2 cores, and seven corners with Monte Carlo at three
       of them would need 390 to 570 ngspice runs.
     - CI runs tt, ss_cold and ff_hot, with 30-sample Monte Carlo at tt and ss_cold, in at most
       100 core-minutes. The crossings run once outside CI into ``doc/crossings.rst``.
     - ``.ci/run`` prints the CPU and wall time of each stage now. The whole run under
       ``taskset -c 0,1`` is still to come.
   * - DR6
     - high
     - The ring check looked for a declaration that goes away with the ring's wrapper cell.
       Deleting the wrapper deletes the check, and LVS still passes because one tap anywhere
       ties the substrate.
     - ``make check-rings`` finds every device in the flattened GDS and requires a closed ring
       of its kind around it, contacted on li and met1 all round. Its fault entry carries
       ``says``.
     - Not built yet. Tests with a bare mirror, a ring with a gap and a ring without contacts
       on one side, and the ring_deleted fault, will cover it (step 7).
   * - DR7
     - medium
     - signoff's LVS does not compare resistor bodies, yet the reference current and the gain
       depend on res_xhigh_po sizes. A resistor drawn 10 % longer than its SPICE passes every
       check.
     - ``make check-res`` compares width and series length between the generator's SPICE and
       the extracted netlist to within 1 %.
     - Not built yet. Tests 1.1 % off in each direction, a missing and a garbled netlist, and
       the res_lengthened fault will cover it (step 4).
   * - DR8
     - medium
     - check-tran compared gain at two fixed frequencies, so a wrong bandwidth measure (a -6 dB
       point, or a missed lower edge) went unseen.
     - check-tran applies the small sine at the reported lower and upper edges, and the AC
       sweep starts at 1 kHz.
     - Not built yet. A test deck with a hand-calculated RC high-pass and low-pass, both edges
       within 2 %, will cover it (step 8).
   * - DR9
     - medium
     - The SPICE writer would have used ``m=`` for units. The kit draws one mismatch sample per
       instance, and schematic Monte Carlo would read sigma too high. End dummies that share a
       drain with a branch also leak at ff_hot (pfet_01v8_lvt 119 nA/um at VSG 0).
     - One SPICE instance per unit. A dummy's shared diffusion is a source net, or its gate and
       far terminal sit on the shared net.
     - One instance per unit is covered by a unit test on the netlist
       (``test_one_instance_per_unit`` in ``tests/test_cells.py``).
       The dummy rule is covered by the layout, where the dummies' shared diffusion is a source
       net, and by signoff lvs on ``mirror_ptap``. bias_branches at ff_hot in the crossings run
       is not built yet.
   * - DR10
     - medium
     - A cascode on the PMOS input pair needs a gate below ground at ss_cold, and the kit's
       pfet_01v8_lvt has too little overlap capacitance for it to pay.
     - None. The PMOS cascode is dropped, and the native cascode stays for NMOS devices with
       loads to VDD.
     - The study (``doc/study.rst``, bias nodes and mirrors) gives each device's headroom at
       ss_cold. No candidate uses a PMOS cascode.
   * - DR11
     - medium
     - The first work item held five or more three-hour items and would have overrun a
       developer session with no CI landed.
     - The work is split into ten items. The first is one NMOS mirror in a ring through signoff
       with CI, the configurations and the pending list.
     - This issue is that first item. Each issue is judged by its own bar.

Two claims from the readers were set aside.

- Budgeting CI with a short form of the benches (fewer AC points) is left to the designers,
  because it changes no row.
- A pfet_01v8_lvt start-up switch read as a fault is kept as design guidance instead, because
  no part of the plan used such a switch.

Review of the plan's second version
-----------------------------------

A second review of the first plan found three cases by reading and arithmetic, and nothing was
simulated (DR12 to DR14). They changed the plan's specification and its order of work. One more
reader then took the request and the changed plan alone, recomputed the budgets and ran four
single runs of the stage probe (DR15 to DR18). Each case was checked by hand before the plan was
changed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR12
     - high
     - Mismatch between the reference's core and its mirror to the branches moves all four branch
       currents by one factor. The devK_pct rows divide by I_1, so the error cancels there, and
       gain, bandwidth and supply current were simulated without mismatch. One mirror step from
       the core with 20 um^2 of nfet_01v8_lvt at ss_cold has 5.5 % sigma (32 x 5.456 mV um x
       sqrt(2/20)). A part at -3 sigma carries about 17 % less current in every branch, and the
       stage's gain falls by about 1.6 dB (12.7 dB to 11.1 dB) while every row passes.
     - The project adds rows of its own that gate CI like the locked ones. core_spread holds the
       sigma of I_1 within the study's budget, and gain_mismatch, bandwidth_mismatch and
       supply_mismatch hold the mean minus or plus 3 sigma of 30 samples to the locked limits.
       The core and its mirror to the branches are sized from that budget.
     - The spread budget table of the study (``doc/study.rst``) gives the core's sigma budget.
       The four rows are written in ``signoff/bias.toml`` and ``signoff/ifamp.toml``, and the
       stage's three run on its schematic, with the core drawn at its budget in the stand-in
       reference. core_spread runs on the reference's schematic (bias_branches) and is listed
       as missed until the reference is resized (step 6).
   * - DR13
     - high
     - At each crossing a block ran only its shortest bench, an operating point (ifamp_supply for
       the stage, bias_branches for the reference). An operating point cannot show a loss of gain,
       and with ``.nodeset`` it cannot show a failed start-up, so a mirror out of saturation or a
       reference that never starts passes. At ss and -40 C with low passives the thresholds are
       those of ss_cold while the current is 1.15/0.85 = 1.35 times higher, so that crossing has
       less headroom than any CI corner.
     - Every bench that a binding row reads (bias_startup, bias_branches, ifamp_ac, ifamp_supply
       and ifamp_offset) runs at every crossing and is held to its rows' limits.
     - Not built yet. The crossings record (``doc/crossings.rst``) with the commands that made
       it will cover it, for the reference in step 6 and for the stage in step 8.
   * - DR14
     - high
     - The reference was to be laid out in step 7, before the study of the stage it feeds in
       step 8, and no bias row limited its current. With 2 uA a leg at tt in four branches, two
       core legs and one leg driving the gates, the seven legs draw 14 uA at tt and 22.4 uA at
       ff_hot. With the stage's 16 uA at ff_hot the total is 38.4 uA against the 30 uA row. The
       branches' direction and load voltage were open as well.
     - The stage's study moves ahead of the reference. It fixes each branch's direction, current
       and load voltage and the reference's current budget at ff_hot, which the project row
       reference_current holds. The study went to step 5 here and to step 4 with the headroom
       change below.
     - The study (``doc/study.rst``) fixes the branches and the reference's budget, and
       reference_current is written in ``signoff/bias.toml``. It runs on the reference's
       schematic (bias_supply) and is listed as missed until the reference is resized (step 6).
   * - DR15
     - high
     - The stage's own input devices set its current against their bias replica. At ss and -40 C
       the probe's NMOS (7 um^2, gm/ID 29.4) gives the stage current 4.3 % sigma with a perfect
       replica and 7.4 % with a replica of equal size. Gain moves by 6.1 dB per unit of ln(I) on
       the probe, so at -3 sigma it is 11.9 dB or 11.3 dB with no core mismatch at all.
     - The study budgets the gain lost at -3 sigma over the input devices, their replica,
       branch 1, the core and extraction. The input devices are sized for it first, and bandwidth
       is proved again with their larger input load.
     - The spread budget table of the study (``doc/study.rst``), and gain_mismatch at tt and
       ss_cold on the stage's schematic.
   * - DR16
     - high
     - The supply benches read only the current from VDD, and the sources that hold the spare
       branch outputs were not counted. With sinking branches, 2 uA a leg at tt and seven legs,
       ifamp_supply reads 28.8 uA at ff_hot where the true total is 38.4 uA, and passes.
     - Every holding source's current is counted in either direction. A sinking branch's holding
       source is returned to the measured VDD node, so its current passes through the meter as a
       sourcing branch's does.
     - ``tests/cases/supply_sinking.sp`` and ``supply_sourcing.sp``, whose supply readings must
       equal a hand-worked 7 uA, and ifamp_supply itself with a stub stage against a hand-worked
       total (``tests/test_benches.py``).
   * - DR17
     - medium
     - ``make check-sizing`` allowed 1 dB on gain, 20 % on poles and 10 % on currents. Those
       exceed the margins that the study divides (0.7 dB, 12.7 % and 10 %), and no spread was
       compared. The stage's SPICE first appeared in step 8.
     - The tolerances are 0.3 dB on gain, 10 % on poles and 5 % on currents and gm. The predicted
       sigma of I_1 and of the stage current must fall within a factor of 1.3 of a 30-sample
       Monte Carlo. The study's budgets come from ngspice runs of each candidate's generated
       SPICE, whose writer now comes with the study in step 4.
     - Not built yet. ``make check-sizing`` with a case just past each tolerance will cover it
       (step 5). The budgets in the study (``doc/study.rst``) come from runs of the candidates'
       generated SPICE.
   * - DR18
     - medium
     - The CI budget of 100 core-minutes assumed 1.67 busy cores. The only whole run under
       ``taskset -c 0,1`` kept 1.29 busy, so 100 core-minutes would take 78 minutes, and the new
       rows add about 211 runs on extracted netlists.
     - The budget is 45 minutes of wall time for a whole ``.ci/run`` under ``taskset -c 0,1``,
       measured again on every landing that adds benches, samples or faults. Samples stay at 30.
     - ``.ci/run`` prints each stage's CPU and wall time. Every landing that adds benches,
       samples or faults gives a whole run under ``taskset -c 0,1`` in its closing note.

This reader did not check the reference's start-up against the branch gate capacitance, the
stability of the common-mode loop, extracted parasitics or the crossings at 0.5 V. Those stay
with the study and the reference's benches.

Review of the headroom change
-----------------------------

A probe of the stage with kit parts showed that its NMOS gate bias must sit at 0.608 V at
ss_cold, above the supply. The plan then named headroom at ss_cold as the design's main
contradiction, listed the levers, and moved the stage's study ahead of the sizing module. One
reader took the request and the changed plan alone and ran eight short ngspice decks at tt, ss
and ff, with the corner currents scaled by hand. The kit's ss section has nominal resistors, so
the high-resistor corner was not simulated. Each case was checked against the reader's tables
before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR19
     - high
     - A rule of 100 mV across a mirror output passed a pfet_01v8_lvt branch of 960 um^2 that
       delivers 11 % (L 4) to 25 % (L 1) too little current at ss and -40 C. At -11 % the stage's
       bandwidth is about 33.8 MHz. The branch rows hold all four outputs at one voltage and
       cannot see the error.
     - Headroom is stated as each mirror output's current error at its real load voltage against
       its own diode, at every corner. The error fits inside the spread budget, or the diode side
       is held at the load's voltage, or the output is cascoded.
     - The headroom table of the study (``doc/study.rst``), and ifamp_ac at ss_cold on the
       stage's schematic fed by a real branch.
   * - DR20
     - high
     - Forward body bias of 0.4 V leaves 79 mV for the probe's bias diode at ss_cold, and 68 mV
       at the low-passives crossing. A body at 0.5 V draws about 40 nA per um^2 of grounded n+ at
       ff_hot. The parasitic vertical NPN's collector current makes up 73 % of that, and
       extraction does not see it.
     - The block makes the body voltage at each corner, falling towards zero at ff_hot. The
       grounded n+ area in a pocket is budgeted, and the supply figure adds a junction and NPN
       term for each pocket, checked by a hand calculation.
     - The bias-node table of the study (``doc/study.rst``). The chosen stage's NMOS sit in a
       pocket whose body is the centre tap, and ifamp_supply adds its NPN term, which a test
       holds against a hand calculation at two body voltages (``tests/test_benches.py``).
   * - DR21
     - high
     - No length of a sourcing pfet_01v8_lvt branch array works at both extremes. L 2 and L 4
       leave the core's output less than 100 mV at ss_cold, and L 1 delivers 58 % too much
       current at ff_hot.
     - The study sets the branch direction and density from runs at both extremes. A sinking
       nfet_01v8_lvt array is one option (240 um^2 at L 5 sits at 0.428 V at ss_cold).
     - The branch table of the study (``doc/study.rst``) at tt, ss_cold and ff_hot.
   * - DR22
     - medium
     - The study in step 4 needed res_xhigh_po, MIM capacitors and the deep n-well pocket, which
       came only in step 5, and the reference's netlist, which came in step 6.
     - ResArray, Decap and the pocket come in step 4 as typed classes with SPICE views, with the
       reference's core and one branch at schematic level. Their layouts follow in step 5.
       Extraction's share of each margin is held in reserve and confirmed once the layouts exist.
     - The chosen stage and the reference are written from those classes
       (``eleva/blocks/``). The pocket's diode is left out of the stage's netlist, because the
       kit's model misbehaves in ngspice 45, and is listed. The other candidates are the scripts
       in ``tools/study/``.
   * - DR23
     - medium
     - The probe with kit parts passes the locked rows but fails the project's spread rows. Its
       stage current has 22 % sigma at tt, which gives about 40 uA at mean plus 3 sigma at ff_hot
       and a bandwidth below 35 MHz at ss_cold. Headroom and spread pull on the same bias
       devices.
     - The plan names those rows as failing in the probe. The study closes headroom and spread
       together, in the same candidate runs, with 30 samples at ss_cold and ff_hot.
     - The 30-sample runs of the study (``doc/study.rst``), and gain_mismatch,
       bandwidth_mismatch and supply_mismatch on the chosen stage's schematic.

This reader did not check start-up against the 2 us row, the beta multiplier as a whole circuit,
a true simulation of the high-resistor corner, latch-up, the bias of the PMOS n-well, the
pocket's DRC or offset.

Found by the schematic probes
-----------------------------

The schematic probes are not reviews. One of them, the loop-biased stage run again with a
composite reference resistor, found a fault in how every simulation of the plan is made, so it is
entered here with the others.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR24
     - high
     - ngspice 45 drops the temperature coefficients of res_xhigh_po, because the kit writes the
       resistor's body as an expression of node voltages. A 147 kohm part reads 147.300, 147.305
       and 147.289 kohm at -40, 27 and 85 C. Every corner run that signoff makes therefore holds
       the reference resistor and the loads flat in temperature, which overstates the bandwidth
       at ss_cold by about 16 % and understates the current at ff_hot by about 17 %. The
       loop-biased stage probe gave 11.81 dB and 35.0 MHz at ss on the plain model, and 12.41 dB
       and 32.4 MHz with the coefficient restored.
     - The study sizes to the restored coefficient. ``make check-tc`` reruns every binding bench
       at ss_cold and ff_hot with a model that ``tools/restore_tc.py`` generates from the kit's
       own model file, and holds each row's limit. A pending row whose reason starts with
       ``tool:`` records what signoff cannot judge.
     - ``make check-tc``, and a test of ``tools/restore_tc.py`` that a 147 kohm part moves by the
       kit's coefficient between -40 and 85 C.
   * - DR32
     - high
     - The documents claimed the stage's gain and supply rows, which hold only on the ideal
       stand-in. Fed by the reference as built, with 0.56 uA branches, the stage fails both.
     - The documents say so.
     - ``signoff/pending``.

Review of the chosen stage
--------------------------

The study chose a current-reuse stage biased by a loop around a stacked PMOS replica, which
changes the architecture. One fresh reader took the plan, the study and the requirements alone,
reproduced the study's plain-model corner table and its gain row under mismatch in a clone, and
ran two cases of its own (the bottom-plate allowance moved onto the gates, and res_xhigh_po and
res_generic_nd at opposite sheet corners). The other cases are hand calculations from the
study's figures. Each case was checked against the stage's netlist and the study before it was
entered.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR25
     - critical
     - The stage wrote each coupling MIM with its top plate on the input, so the met3 bottom
       plate and its parasitic sat on the gates, while the benches put the 10 % allowance on the
       inputs. With the allowance on the gates the gain falls to 12.59 dB at ss_cold on the plain
       model, and gain at mean minus 3 sigma to 11.79 dB against the 12 dB limit.
     - The MIM's bottom plate now goes on the input, which the previous stage drives, and its
       top plate on the gate. The benches' allowance then sits where the parasitic is.
     - The stage's netlist (``XCN1 gn1 INP coupling_n``), and the corner and mismatch figures of
       the study, run again after the change.
   * - DR26
     - high
     - The supply row under mismatch was measured with a stand-in reference drawing about
       2.05 uA at ff_hot, while the study gave the reference a budget of 3.5 uA. At that budget
       the total at mean plus 3 sigma is about 29.6 uA, over the 29 uA target.
     - The reference's budget at ff_hot is cut to 2.6 uA, which keeps the total at mean plus
       3 sigma under 29 uA with the coefficient restored.
     - reference_current in ``signoff/bias.toml`` at 2.6 uA, and the study's branch interface.
   * - DR27
     - high
     - gain_mismatch holds only with the reference's core at 2 % sigma. Today's core reads
       7.2 % at ss_cold, and the one sizing that reached 1.5 % took over 4 us to start. With
       7.2 % the stage current has about 8.3 % sigma, and gain at mean minus 3 sigma falls to
       about 11.7 dB on the plain model.
     - The study states the dependency. The topology stands on the reference reaching 2 % with
       its start-up, and the stage's own 4 % is the next lever. Candidate 4, whose own spread is
       0.65 %, is the fallback if the reference cannot.
     - core_spread on the reference's schematic, listed as missed until the reference is
       resized (step 6), and the study's spread budget.
   * - DR28
     - medium
     - The load is res_xhigh_po while 76 % of the reference resistor is res_generic_nd, so the
       gain follows the ratio of two materials. The kit's corners move both together, but the
       layers vary apart. With res_xhigh_po at its low sheet and res_generic_nd at its high one,
       the stage reads 12.40 dB at ss_cold, 0.76 dB under the corner.
     - A load of the same composite in the same ratio keeps the gain flat, at about 11 % of
       gain-bandwidth for the diffusion's junction capacitance. The study records the case, and
       the crossings run it.
     - Not built yet. The crossings record (``doc/crossings.rst``, step 8) runs the two
       materials at opposite corners; listed as eleva:crossings:resistor_materials.
   * - DR29
     - medium
     - The study counted the gap to the limits as its reserve for extraction, while gain at mean
       minus 3 sigma already missed its 12.5 dB target.
     - The study holds each figure against its target and names what is left to it as the
       reserve. After the NMOS gates moved to the load's own-side taps every target is met, gain
       at mean minus 3 sigma by 0.02 dB.
     - The study's spread budget section.
   * - DR30
     - low
     - The core PMOS keeps 0.117 V at ss_cold, but a 3 sigma input offset of 14 mV times the
       ss_cold gain moves each output by about 33 mV, which leaves the PMOS on the high side
       about 84 mV against 80 mV.
     - The study states headroom at the 3 sigma offset too. The NMOS gates now take their DC
       from the load tap on their own side, which brings the offset to about 6 mV at 3 sigma,
       and the PMOS then keeps about 0.10 V. No row measures swing.
     - The study's headroom paragraph.
   * - DR31
     - low
     - The study said the core runs at twenty times the branch, which is the ratio a unit (the
       stage runs at about 86 times the branch at tt), and gave a restored tt row that no
       restored run had made. The stand-in's start-up pull-up stayed on the flat model under
       ``make check-tc``.
     - The wording is corrected, the restored tt row comes from a restored run, and the
       stand-in's pull-up follows the sensed res_xhigh_po part, so it takes the coefficient too.
     - The study's corner tables and ``benches/reference_standin.spice``.

The reader did not run the offset and supply benches, the restored mismatch rows, any crossing
but the one above, a start-up of the stage's loop, stability under mismatch, or the other
candidates. The vertical PNP of the PMOS n-wells, forward biased by 0.49 V at ss_cold, is not
sized, and the supply bench does not count it.
