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
     - Not built yet. The headroom table in ``doc/study.rst`` will show it (step 8).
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

Second reading of the plan
--------------------------

A second reading of the architecture plan found three cases. They rest on reading and arithmetic,
and nothing was simulated. All three hold.

**Core mismatch moves every branch together.** A mismatch between the reference core and its
mirror to the branches shifts all four branch currents by one factor, and no row sees it. The
devK_pct rows divide by I_1, where the error cancels, and gain, bandwidth and supply current are
simulated without mismatch. Take one mirror step from the core with 20 um^2 of nfet_01v8_lvt at
ss_cold. Its sigma is 32 x 5.456 mV x sqrt(2/20), or 5.5 %. A part at -3 sigma carries about 17 %
less current in every branch. In weak inversion the stage's gm falls by the same fraction and the
gain by about 1.6 dB (12.7 dB to 11.1 dB), below the 12 dB row. We will give I_1 a sigma budget,
size the core and its mirror to the branches from it, and add project rows for gain, bandwidth
and supply current with mismatch at mean plus and minus 3 sigma. This is not built yet and is
listed in the pending list as ``eleva:spec:ifamp_mismatch_rows``.

**The crossings run only the shortest bench.** At each crossing a block runs only its shortest
bench (the supply operating point for ``ifamp``, the branch operating point for ``bias``). An
operating point cannot show a loss of gain, and it cannot show a failed start-up because it uses
``.nodeset``. At ss and -40 C with low passives the thresholds are those of ss_cold, while the
current is 1.15/0.85 = 1.35 times higher. That corner has less headroom than any CI corner. Every
crossing will run bias_startup, bias_branches, ifamp_ac and ifamp_supply against their rows'
limits. This is not built yet and is listed as ``eleva:crossings:every_bench``.

**The reference is laid out before its load is known.** The reference's layout is step 7 and the
study of the stage it feeds is step 8, while no bias row limits current. For example, with 2 uA a
leg at tt in four branches, two core legs and one leg driving the gates, the seven legs draw 14
uA at tt and 22.4 uA at ff_hot. With the stage's 16 uA at ff_hot the total is 38.4 uA against the
30 uA supply row. The stage's paper study will move ahead of step 6 and fix each branch's
direction, current and load voltage, and the reference will get its own current limit at ff_hot.
This is not built yet and is listed as ``eleva:spec:bias_current_budget``. We will take the
stage's paper study ahead of the reference schematic.
