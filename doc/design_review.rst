Design review table
===================

Each row is a failing case that a review of the design found, with its severity, the
fix, and the test or run that covers it. Where the part is not built yet, the row names
the issue that builds it, and ``signoff/pending`` carries a row for it. The findings come
from *Design review of the plan*: its first table (R1 to R12), section Cases filed with
the issues (C1 to C4, the four cases of issue 6), section Review of the changed plan (D1
to D5), section Third review (E1 to E9), section Fourth review (F1 to F5) and section Fifth review
(G1 to G7). H1 is a case filed with a later issue.

Severity: *high* means a wrong figure reaches a signed-off result with no error;
*medium* means a run fails, stalls or costs far more than its budget; *low* means a
report or a cost is off but no figure is wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rebuilding the whole shipped-corner Liberty in CI, metastability included, takes hours.
     - medium
     - CI rebuilds a cell-only sample, ``dfxtp_1`` at ``tt_025C_1v80`` (CK-to-Q tables, setup, hold and pin capacitances), with no metastability.
     - ``.ci/run`` builds ``build/rebuilt/``, and signoff's ``rebuilt`` check compares it with ``lib/rebuilt/``.
   * - R2
     - Bisecting 459 constraint points a corner costs six times the budget.
     - medium
     - Brent's method on the CK-to-Q push-out, seeded by the neighbouring point, one ngspice process a table, at most 12 evaluations a point, or from a bracket wider than 51.2 ps its halvings down to 0.1 ps and 3 more.
     - ``tests/test_constraint.py`` (the search on a synthetic push-out curve and on two scanned cliffs, the evaluation limit just either side of a halving, and the bracket check). ``reports/constraint-study/`` holds the evaluations a point of the 16 tables that the definition study wrote for ``dfxtp_1`` alone (``python3 scripts/constraint_study.py`` at commit 82611b0, with the earlier deck and first bracket). A push-out point took at most 12 evaluations there, the first point of the 1% hold table (D rising), and a point of the four chosen tables at most 11. The 1% and 2% setup tables missed and have no counts. The folder holds no counts of the other five cells, whose transients a table are in ``reports/flow-check/benchmark.md``.
   * - R3
     - The balance bisection chases a precision that doubles cannot hold, over long runs.
     - medium
     - Stop at 1e-20 s (40 halvings at most); read Q at a decision time that a pilot sets from a first tau (F5), checked after the fit.
     - ``tests/test_metastability.py`` (the halving within 1e-20 s and its count, the pilot's decision time and the decision time needed, by hand); ``wotau/metastability.py`` runs the balance again with the decision time doubled where the fit needs it. On ``dfxtp_1`` at the four written corners every balance ended within 40 halvings (37), and no fit needed a second balance (``results/``, ``wotau metastability`` at commit a9af46a).
   * - R4
     - The check on unseen offsets reused the balance point in another simulator set-up.
     - high
     - The unseen offsets run in the steps deck's body in a separate process, after two side checks.
     - ``wotau heldout`` runs the held-out offsets in the steps deck's body in a process of its own, after the two side checks; ``.ci/run`` runs it for every fit that a written Liberty carries. At commit ed0d89c both edges of ``dfxtp_1`` at ``ss_125C_1v62`` passed, the largest error 4.37 ps against a bound of 80.74 ps.
   * - R5
     - A limit of 4 processes contradicted four separate unseen-offset runs.
     - low
     - Budgets are counted in transients: 40 balance, 29 steps in one process, 6 unseen-offset runs in one process.
     - Counted: 81 transients an edge in two processes (2 bracket ends, 37 halvings, 4 pilot runs, the nominal, 29 steps and 8 on the other side) and 6 held-out runs in a third, on ``dfxtp_1`` at every written corner (``results/<corner>/metastability.csv``, commit a9af46a).
   * - R6
     - The Python MTBF and the Tcl script counted chain length differently.
     - high
     - One definition: a chain of n flip-flops sums n budgets; a test compares both on ``examples/``.
     - ``wotau/mtbf.py`` sums the budgets of the n stages of a chain (``tests/test_mtbf.py``, the seed page's chain rows as stage budgets); the Tcl script is not built yet, so nothing compares the two (``part:sta-script``).
   * - R7
     - OpenSTA may time the flip-flops with the kit's tables when a kit library is read first.
     - high
     - The library is named ``wotau_sky130_fd_sc_hd__<corner>``; the sign-off script stops if a synchroniser flip-flop's library is not a ``wotau_`` one.
     - The name: ``tests/test_liberty.py`` (library name and first line). The script's stop: not built yet (``part:sta-script``).
   * - R8
     - Listing corners fails on the kit's ``_ccsnoise`` files, which name their corner without the suffix.
     - medium
     - Files are grouped by the ``operating_conditions`` scanned from the header text; a ``_ccsnoise`` file is a variant and is never parsed.
     - ``tests/test_kit.py`` (16 corners from 18 files on the kit, variants on the test library).
   * - R9
     - A metastability step at the numerical floor killed the cell or polluted the fit.
     - high
     - Each step prints its own validity flag; the fit region ends at the first failed or irregular step; at least 8 points.
     - ``tests/test_metastability.py`` (a failed step ends the region, and a failed measure is never read); each step's crossings are counted and a step that resolved the other way is kept in ``metastability_points.csv`` with no CK-to-Q.
   * - R10
     - One missed cell at one corner blocked CI.
     - medium
     - A cell whose CK-to-Q or capacitance run fails is left out of that corner's Liberty and listed as ``wotau:liberty:CELL/CORNER/present``; an arc that misses alone is left out alone.
     - ``tests/test_characterise.py`` (a failed run leaves the cell out and names it). In the first run of the six cells (``wotau characterise --corner tt_025C_1v80`` at commit 428d3cf), the hold table of D on ``dfbbp_1`` missed and was left out alone, with the rest of the cell written (the Liberty as committed at b16b8ab).
   * - R11
     - The check T0 <= T_w rejected correct fits.
     - medium
     - Only 0 < T0 < infinity is hard; T_w, P0 and the window at 10% push-out are reported beside T0.
     - ``results/<corner>/metastability.csv`` carries T_w, P0 and the window at the 10% push-out beside T0; ``tests/test_metastability.py`` checks T0 against a hand calculation and refuses a T0 that is not finite and above 0.
   * - R12
     - Chain and crossing rules broke on scan chains, Q_N and asynchronous pins.
     - high
     - Follow Q or Q_N into D of same-clock flip-flops, ignoring SCD under SCE = 0; crossings into RESET_B, SET_B, DE or SCE are printed as not modelled.
     - Not built yet; ``part:sta-script``.
   * - D1
     - The other side of the balance point was run too sparsely to be fitted.
     - medium
     - Where the other side grows, a second job runs all 29 steps there.
     - ``tests/test_metastability.py`` (the old side fitted where its last crossing grows, in both orders); ``EdgeJob`` then runs all 29 steps there in a second process. No cell has needed it yet: every edge of ``dfxtp_1`` grew on the new-value side.
   * - D2
     - The own constraint check stepped to the safe side of a negative hold.
     - high
     - Step 1 ps toward the violating side: later data for setup and recovery, an earlier change for hold and removal, whatever the sign.
     - Setup and hold: ``tests/test_constraint.py`` (a negative hold and a positive setup) and ``tests/test_constraint_check.py`` (the written tables in ngspice). Recovery and removal: not built yet (issue 11).
   * - D3
     - The side checks of the unseen offsets sat below the numerical floor.
     - medium
     - Side checks at plus and minus the smallest fitted step.
     - ``HeldOutJob`` runs the side checks at plus and minus the smallest fitted step, and fails the gate where Q does not resolve to opposite sides there.
   * - D4
     - Removal and the non-sequential constraints have no CK-to-Q to push out.
     - medium
     - For arcs whose safe side has no output edge, Q must stay within 10% of the swing of its kept level.
     - Built for DE of ``edfxtp_1`` (setup falling, hold rising): ``tests/test_constraint.py`` (the bound just either side, the check's margin) and ``tests/test_constraint_check.py`` (each written table in ngspice). Removal and the non-sequential constraints: not built yet (issue 11); ``part:constraint``.
   * - D5
     - Replay could not compare the capture clock's arrival.
     - low
     - The claim is dropped; the hand-calculated inverted and early capture-clock cases cover the capture edge.
     - Not built yet; ``part:sta-script`` and ``part:path-replay``.
   * - C1
     - A pass/fail setup sits at the edge of the metastable window, so data meeting it with zero slack launches far later than the CK-to-Q table says, and STA passes a failing path.
     - high
     - Pass/fail is no candidate; setup and hold are chosen among CK-to-Q push-outs of 1 to 10%, and CI runs the cell at each written value.
     - ``tests/test_constraint_check.py`` runs each written table at its middle point in ngspice, and fails the pass/fail setup tables of ``dfxtp_1`` planted in place of the written ones. ``reports/constraint-study/`` gives the pass/fail values beside the candidates', and *Setup and hold definition*, section The definition study, their medians against the kit.
   * - C2
     - For one data edge, Q may follow the hovering master early, so the side that the plan fitted stops growing.
     - high
     - Both sides of the balance point are swept, Q's crossings are counted, and the side whose last crossing grows as -ln d is fitted.
     - ``tests/test_metastability.py`` (the side rule on synthetic crossings: one side flat, the other growing, in both orders). On ``dfxtp_1`` at the three written corners Q held its old value on the other side at every step above 1e-16 s, and the new-value side was fitted.
   * - C3
     - Stage budgets ignored clock arrival: an inverted capture clock halves the real budget, and skew moves it.
     - high
     - The stage budget is OpenSTA's setup slack of the stage path; inverted and early capture clocks among the hand-calculated cases.
     - Not built yet; ``review:C3``.
   * - C4
     - A chain of different flip-flops was given one tau.
     - high
     - ln MTBF sums t_i/tau_i with each stage's own tau, T0 of the first flip-flop; a mixed-cell chain among the hand-calculated cases.
     - ``wotau/mtbf.py``; ``tests/test_mtbf.py`` (``dfrtp_2`` then ``dfxtp_1`` with unequal taus and budgets against a hand calculation); the planted fault ``mtbf_one_tau`` gives every stage the first stage's tau and must fail that test.
   * - E1
     - ``extresist`` counted each port's couplings twice: on ``dfxtp_1`` Q carried 0.576 fF where Magic's C-only extraction of the same layout gives 0.374 fF, D 0.791 for 0.627 and CLK 0.601 for 0.493 (``reports/extraction/capacitance.md``, ``python3 scripts/extraction_report.py`` at commit d020e0f, "before" being commit b5ff977).
     - medium
     - Every capacitor comes from the C-only extraction, spread over the net's subnodes by ``extresist``'s substrate capacitance; before a netlist is written, every net's total and every coupling is checked against the C-only extraction within 0.5% or 0.005 fF (*Extraction*, section Capacitors).
     - ``tests/test_extract.py`` (the placement on a made-up pair of netlists against a hand calculation, the check just inside and just past both bounds, a net missing from the C-only netlist and a garbled value); the check runs on every cell at every ``wotau extract``; ``reports/extraction/capacitance.md`` gives every net of the six cells before, now and C-only.
   * - E2
     - Internal nets lacked their own substrate capacitance: on ``dfxtp_1`` a_1059_315 had 1.026 fF for 1.207, a_27_47 2.611 for 2.950 and a_634_159 0.861 for 0.964 (same report).
     - medium
     - As E1; the check covers every net, not only the ports.
     - As E1.
   * - E3
     - The latches' cross-couplings were grounded at both ends (a_466_413 to a_634_159, 0.240 fF; a_891_413 to a_1059_315, 0.311 fF on ``dfxtp_1``), so the Miller effect of two latch nodes moving apart was lost and the latch resolved too fast, which makes MTBF optimistic.
     - high
     - A coupling between two signal nets stays a coupling, spread over one net and tied to the other's heaviest subnode (*Extraction*, section Capacitors).
     - ``reports/extraction/capacitance.md`` lists every coupling of 0.1 fF or more, before and now. Tau is not fitted yet (``part:metastability``), so ``python3 scripts/latch_probe.py`` at commit 16c0681 measured CK-to-Q of ``dfxtp_1`` at 1 ps and 0.01 ps from its balance point on both netlists (``reports/extraction/latch.md``): the difference, tau times ln 100 where the latch resolves exponentially, grew by 2.9% (D rising) and 5.7% (D falling). That figure moves with the resistors too, not with the couplings alone.
   * - E4
     - Fault builds rebuilt whole cells: a writer fault acts only on measured tables, yet its build characterised a whole cell again, and a header fault would have needed the whole corner. The writer faults were on ``dfxtp_1`` and ``dfbbp_1``, which took 1269 and 2775 CPU-s in ``wotau characterise --corner tt_025C_1v80`` at commit d090365 (``reports/flow-check/benchmark.md`` as committed at 0be9f6a).
     - medium
     - ``wotau liberty --corner C`` writes the corner's Liberty again from the committed figures with no ngspice, and builds the writer faults; ``wotau characterise --update --tables ckq|constraint|capacitance`` rebuilds only those tables of one cell, and builds the measurement fault (10-90% transition). The tau fit and T0 faults come with ``--refit`` in the metastability issue.
     - ``tests/test_liberty.py`` (the committed Liberty written again is the same file but for its first line; a missing and garbled files fail) and ``tests/test_characterise.py`` (each kind runs only its own jobs and keeps every other table byte for byte); signoff's ``faults`` in CI, whose builds are listed in *WOTAU*, section Sign-off and CI.
   * - E5
     - The corner cost three times its budget (345 CPU-minutes for the clocked arcs at ``tt_025C_1v80`` at commit d090365, in the same report), because every constraint evaluation simulated a clock period sized for the largest CK-to-Q load and an extra edge, at a step tied to the fastest ramp.
     - medium
     - The constraint deck is sized to its own edges: a storing pulse of 1 ns, the pins moved as data launched by it, a 1 ns quiet gap, the run ended 1 ns after the last input move, a 2 ps step, one nominal a clock row, and seeded brackets that double when they miss.
     - ``wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full2`` at commit 1077aee: 101.5 CPU-minutes for the six cells (``reports/flow-check/benchmark.md`` as committed at 25cc7d6); on the netlists of E1 to E9 the same command took 121.2 CPU-minutes beside other work at commit da11421 and 113.3 on six cores of its own at commit 95bfb03 (*WOTAU*, section Benchmark), above the budget, which ``budget:corner-cpu`` in ``signoff/pending`` carries; ``reports/constraint-rewrite/`` compares every setup and hold with the earlier tables and names the cause of each move beyond 0.5 ps; the clean-clone CI time under ``taskset -c 0,1`` is in *WOTAU*, section Sign-off and CI.
   * - E7
     - Two runs of one checkout at one corner shared run folders and wrote into each other's decks and logs.
     - medium
     - Each invocation has its own folder, ``build/runs/<corner>/<UTC time>-<pid>/``, with a subfolder a worker.
     - ``tests/test_characterise.py`` (two invocations at one corner get separate folders).
   * - E8
     - A planted fault was caught by a crash: with SCE driven low the SCD search found no value, and the test printed its expected text.
     - medium
     - The fault is replaced by one that moves every setup and hold by half a data ramp while the cell still works (``tests/faults/data_ramp_from_data_time.patch``), and the SCD test fails with a message of its own where the product finds no value.
     - signoff's ``faults`` in CI: the SCD second simulation must print its disagreement on a value.
   * - E6
     - The acceptance median pooled over the four classes that requirement 2 names missed its 10% (10.33% over 1696 entries on the tables of commit 1077aee), while signoff's median of delays and slews passed.
     - low
     - signoff's median of delays and slews stays the only gate; ``wotau compare`` reads signoff's reference pairs, holds no comparison of its own, and sets the gated median beside the constraints median and the pooled median, each marked as gated or not, with the reason (*User guide*, section Comparing with the kit).
     - ``tests/test_compare.py`` (histogram counts and class medians at a delay entry and a setup entry against a hand count, cell medians against a hand calculation, a missing file or column and a garbled value); ``reports/flow-check/summary.md`` at commit 68632d0: 6.03% gated, 13.01% constraints, 7.02% pooled over 1678 entries.
   * - E9
     - Mending E1 to E3 alone moved the flow check past its bound, because ``extresist``'s resistors weigh more than its capacitors: with the C-only capacitors on the whole network, CK-to-Q of the six cells came out 10.1% (``cell_rise``) and 25.7% (``rise_transition``) slower than the kit's tables at the median (``reports/extraction/variants.md``, variant "whole network").
     - high
     - Each class of resistor is kept or dropped by a rule written from the device models, the cells' LEF and Magic's technology file (*Extraction*, section Resistors): the rails' metal and the wells are the pins, and the licon and diffusion resistors go wherever the continuous device model already holds the source and drain resistance. A first version, which kept licon and diffusion as unsettled, missed the kit median on every cell (10.10% to 15.26%, ``reports/extraction/variants.md``, section Delays and slews of each cell) and was revised from the model files the characterisation includes; the guide's section How the rule was reached says so.
     - ``reports/extraction/variants.md`` (``python3 scripts/extraction_variants.py``, every variant and its run); ``tests/test_extract.py`` reads the models' defaults; signoff's ``reference`` at commit 68632d0: 6.03% over the six cells, every cell within 10%. On the six nets a cell around its ``special_nfet_01v8`` latch devices the continuous devices see their source and drain resistance twice; ``extraction:bare-nets`` in ``signoff/pending``.
   * - F1
     - A fixed RMS bound of 2 ps fails the cold fits: the same shape that gives 1.0 ps at tau 66 ps gives about 2 ps at 133 ps, so the worst corner would drop out of MTBF.
     - medium
     - The bound is 3% of tau (2 ps at 66 ps, tighter below), stated before any new fit; every written point was fitted again with ``--refit``.
     - ``tests/test_metastability.py`` (the RMS just inside and past 3% of tau at 66 and 120 ps). ``wotau metastability --corner C --refit``, run on the code committed as daaba65, kept every outcome of the points of ed0d89c. At ``tt_n40C_1v80`` D rising fits with 3.57 ps RMS, within 3.82 ps and outside the old 2 ps (``results/tt_n40C_1v80/``, commit a9af46a).
   * - F2
     - A cold slow corner does not fit one issue on two cores: ``ss_n40C_1v62`` takes a 5 ns index like ``ss_125C_1v62`` (326 CPU-minutes) and metastability adds more.
     - medium
     - The cold slow corner is its own issue after the sweep; the neighbour study is another.
     - The neighbour study took 277.9 CPU-minutes in all, 109.4 and 109.7 at its two ss corners (``reports/flow-check-neighbours/summary.md``). ``corner:ss_n40C_1v62`` in ``signoff/pending``. The sweep took 25.4 and 27.3 CPU-minutes and 128 transients for each of the two edges of ``dfxtp_1`` there, with decision times of 49.0 and 54.8 ns (``python3 scripts/tau_sweep.py run --jobs 5 ...`` at commit 8d41a33, ``reports/metastability/sweep.md``).
   * - F3
     - The ratio study at the shipped neighbours cannot split the gap between the kit's ss tables and its ss models, because the resistors' share of a delay shrinks where devices are slower.
     - medium
     - The project's ratio on the rule's netlists and on the variant without resistors; only what exceeds their spread is laid to the kit.
     - ``tests/test_neighbours.py`` (the quotient and the constraint shift by hand on tables whose corners all differ, off the typical grid in both axes and in its last interval; points outside the typical index or missing from the project's skipped and counted; a missing or garbled Liberty, a missing table and a missing signoff figure fail). The run: ``python3 scripts/flow_check_neighbours.py run`` and ``variants`` at commit 72ee6bc, ``signoff`` at commit d6c3456 and ``report`` at commit 613b9eb (``reports/flow-check-neighbours/summary.md``). The netlists with no resistors move the quotient by 0.3% at ``ss_100C_1v60`` and ``ss_n40C_1v60`` and 0.1% at ``tt_100C_1v80``, far less than the 4% the review expected, so 15.9% and 12.1% of the ss quotients' shortfall from 1 is laid to the kit's ss tables.
   * - F4
     - CI at five corners passes its 45 minutes.
     - medium
     - The bound is 55 minutes on two cores, each term counted.
     - The clean-clone ``.ci/run`` under ``taskset -c 0,1`` at four corners passed in 2855 s (47.6 minutes) at commit f4efb6f, 15 faults included (README, section Sign-off and CI); that is within 55 minutes and above the 45 that an earlier issue set for the held-out gate of all six cells. At commit 286c8a8 the same run took 3512 s (58.5 minutes) with other simulations on the machine's other six cores, every step 20 to 30% slower, so the figure holds only on a machine that runs nothing else. With nothing else running, commit b5ee07c took 3587 s (59.8 minutes), its rebuilt sample 37% slower than at f4efb6f for the same work; the own constraint check now runs the plan's fixed sample at the three new corners (every table of ``dfxtp_1`` and the first of each other cell), and ``ci:own-check-sample`` in ``signoff/pending`` names the tables CI no longer runs.
   * - F5
     - At ss, 1.62 V, -40 C tau is near a nanosecond and CK-to-Q is not log-linear, so a fixed 5 ns decision time is short by a factor of four.
     - high
     - A pilot sets each balance's decision time and windows from a first tau, counted, with a limit of eight periods of a 100 MHz clock; a point with no exponential region is listed by name and no tau is written; the sweep reports where the model holds.
     - ``tests/test_metastability.py`` (the pilot's decision time by hand and just either side of 80 ns, the doubling while Q stands between the rails, the side that grows faster in both orders, a pilot with no growth, a curve that bends flat and one that never grows). ``python3 scripts/tau_sweep.py run --jobs 5 ...`` at commit 8d41a33: at ss, 1.62 V, -40 C the pilot gave 1706 and 1855 ps and decision times of 49.0 and 54.8 ns, the slope grew to 2.7 ns an e-fold, and both edges miss the rule and are listed (``reports/metastability/sweep.md``, ``tau_over_temperature.png``). The first form of the pilot was wrong at such points (row "a bracket closed before the latch resolved").

Faults found while building the flow
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 44 8 30

   * - Key
     - Case
     - Severity
     - Status
   * - extraction:port-capacitance
     - Magic 8.3.629 with ``extresist`` and ``ext2spice extresist on`` gave the port nets more capacitance than a lumped extraction and moved internal couplings to VNB.
     - high
     - Fixed by E1 to E3: the capacitors come from the C-only extraction, checked net by net.
   * - CK-to-Q time step
     - With a 20 ps largest step, ``meas`` interpolated across so few points that the 20-80% output transition came out long, and the kit's 7 x 7 grid seemed too coarse to interpolate.
     - high
     - Fixed: the largest step is 2 ps. signoff's ``arcs`` re-simulates each delay and slew table on and between the grid points, and ``reports/index-study/`` (``python3 scripts/index_study.py`` at commit deb8caf) shows the kit grid within a third of the arcs bound.
   * - constraint search budget
     - With a first bracket spanning the deck's whole range, the first point of the 1% hold table (D rising) ran out of its evaluations and failed. CK-to-Q there wanders a little on the safe side, so Brent's interpolation helps little until the bracket is small.
     - medium
     - Fixed: the first bracket is scaled by the nominal CK-to-Q (now a quarter of it below zero to half above, with bracket moves where that misses), and the seeds follow the neighbouring points (*Setup and hold definition*, section The search). The chosen tables of the study took at most 11 evaluations a point (``reports/constraint-study/``, ``python3 scripts/constraint_study.py`` at commit 82611b0).
   * - small push-outs at slow clocks
     - With a 1.5 ns clock transition, CK-to-Q stays 2.2 to 2.3% above its far-data value from 0 to 175 ps of setup (``reports/constraint-study/scan-setup-fall-clk1500-d10.md``, ``python3 scripts/constraint_scan.py`` at commit ba3adc9), so a 1% or 2% setup lies hundreds of picoseconds from the window on a near-flat curve, and the seeded bracket missed it.
     - low
     - Recorded in the definition study: the 1% and 2% setup tables missed and were not scored. The chosen 10% is not affected.
   * - failed measure read as a node
     - In a probe deck, a ``meas`` named ``q`` failed and ``$&q`` then printed the waveform of node Q, which a reader could have taken as the measure.
     - high
     - Fixed: each evaluation's measures have their own names and are read from the ``meas`` line itself; a measure that may fail is named to the session, and any other error fails the run (``tests/test_session.py``).
   * - select-pin windows beyond the first bracket
     - On ``edfxtp_1`` the first point of the DE hold tables lies beyond the first bracket, because DE's window sits further from the clock edge than a nominal CK-to-Q.
     - medium
     - Fixed: an end that fails its check moves the bracket out, up to the deck's range (*Setup and hold definition*, section Moving a bracket). ``tests/test_constraint.py`` covers both ends and the range.
   * - glitch-bound search on a step
     - Q's excursion steps from millivolts to the full swing within a fraction of a picosecond, so the glitch-bound search is a bisection, and the first point of DE's setup (DE falling) ran out of 12 evaluations.
     - medium
     - Fixed: a glitch-bound search has 18 evaluations.
   * - own check of a table with two cases
     - A select pin's table is the greater of its two cases, so 1 ps past the value the other case can still meet its criterion, and a check of each case alone would fail a correct table.
     - medium
     - Fixed: a table passes when every case meets its criterion at the value and one misses it 1 ps past (``tests/test_constraint.py``, both orders).
   * - fault builds rebuilt one cell only
     - With six cells listed, a fault whose build characterised one cell would have left the others out of the copy's Liberty, and signoff could count their absence as the catch.
     - medium
     - Fixed: ``wotau characterise --update`` keeps the other cells of the existing file as they stand, and ``wotau liberty`` writes all six again from their committed figures; every fault build uses one of the two (``tests/test_liberty.py``).
   * - Brent from one side
     - At CLK 10 ps and D 10 ps (D falling) on ``dfbbp_1`` the hold search of the run at commit 428d3cf approached the root from the met side in ever smaller steps and ran out of its 12 evaluations next to the root (``signoff/pending`` as committed at 91170fb).
     - medium
     - Fixed: the first bracket is half as wide (a quarter of the nominal CK-to-Q below zero to half above), and bracket moves cover roots outside it. ``wotau characterise --corner tt_025C_1v80`` at commit d090365 wrote the table (*Setup and hold definition*, section Moving a bracket).
   * - cost of a corner
     - The clocked arcs of the six cells took 345 CPU-minutes at ``tt_025C_1v80`` at commit d090365 (``reports/flow-check/benchmark.md`` as committed at 0be9f6a), three times the budget for the whole corner (*WOTAU: the plan*, section 15).
     - medium
     - Fixed in part (E5): 101.5 CPU-minutes at commit 1077aee (``reports/flow-check/benchmark.md`` as committed at 25cc7d6). On the netlists extracted again the corner took 121.2 CPU-minutes beside other work at commit da11421 and 113.3 on six cores of its own at commit 95bfb03; open as ``budget:corner-cpu``. The asynchronous arcs are not built yet.
   * - memory of the constraint deck
     - A setup or hold depends on the cell's recent past. With a quiet gap of 0.1 ns before the constrained transition, the DE glitch bound of ``edfxtp_1`` (DE falling, CLK and DE 10 ps) came out at 189.81 ps, against 190.57 ps with 1 ns and 190.66 ps with 2 ns (``reports/constraint-rewrite/gap-edfxtp_1-de-setup-fall.md``, ``scripts/constraint_point.py`` at commit ae24f74).
     - high
     - Fixed in part: a 1 ns quiet gap, and the pins move with their own ramp. Open and listed in ``signoff/pending`` (``constraint:memory``) for the clock's high time. What remains is stated in *Setup and hold definition*, section The testbench, and measured in ``reports/constraint-rewrite/``. Against the earlier deck the tables moved by 1.55 ps at most (``diff.md``, ``scripts/constraint_diff.py`` at commit 12981d1), and the clock's high time was worth 4.3 ps on a hold with a slow D ramp (``high-dfrtp_2-d-hold-fall.md``, ``scripts/constraint_point.py`` at commit 8bae0c1), the largest effect that the point studies found.
   * - deck windows at a slow corner
     - The decks' windows were sized at ``tt_025C_1v80``: a CK-to-Q clock period of 6 ns plus four input ramps, and 1 ns settle, high and gap times in a setup or hold evaluation. At ``ss_125C_1v62`` the kit's index reaches 5 ns transitions and 0.35 pF, and ``dfxtp_1``'s Q at 0.35 pF after a 10 ps clock edge crosses 50% at 3.76 ns with a 4.73 ns transition (the Liberty in ``lib/``, ``wotau characterise --corner ss_125C_1v62`` at commit ec690b1), so in a 6 ns period Q would still be moving at the next edge and the next delay would start from the wrong level, with no error.
     - high
     - Fixed: every window stretches by the corner's time scale, the driver waveform's largest transition over 1.5 ns (3.33 at ``ss_125C_1v62``), and a CK-to-Q point whose output stands more than 2% of VDD from its rail just before a measured edge fails (``tests/test_nldm.py``, both sides of 2% and both outputs; ``tests/test_corner.py``). signoff's ``arcs`` passed 108 of 108 items at ``ss_125C_1v62`` and 110 of 110 at ``tt_125C_1v80``. The cost is three times the corner budget at ``ss_125C_1v62``, open as ``budget:corner-cpu``.
   * - new corner's header
     - A new corner's header could carry the shipped corner's VDD or temperature, since it is read from that corner's file, and a tool would then derate with the wrong conditions while every table is right.
     - high
     - Fixed: the header is the shipped one moved to the new corner's operating conditions, nominal values and ``voltage_map``; the fault ``new_corner_header_temperature`` (the source's 100 C kept for ``tt_125C_1v80``, built by ``wotau liberty``) must fail signoff's ``liberty`` item ``tt_125C_1v80/conditions``. ``tests/test_corner.py`` covers the names just past each limit, the nearest corner in both orders and a header without a threshold.
   * - Brent from one side at an inner point
     - At ``ss_125C_1v62`` the D hold search of ``edfxtp_1`` (D falling, CLK 2.5 ns, D 10 ps, point 1, 0) ran out of its 12 evaluations with its last bracket 0.52 ps wide, from 136.26 ps (CK-to-Q 1192.8 ps, past the 1187.0 ps limit) to 136.78 ps, its last two evaluations both on the met side (``wotau characterise --corner ss_125C_1v62`` at commit ec690b1). The wider first bracket of the earlier row does not apply to an inner point, which is seeded by its neighbours.
     - medium
     - Fixed at commit ba4bbb5: the search scores CK-to-Q in exp(-CK-to-Q / tau), so the cliff where Q stops storing is no jump, steps shorter than the tolerance are lengthened to just under it, and a bracket wider than 51.2 ps gets its halvings and 3 more evaluations (16 here). The table was written at 136.88 ps in 11 evaluations (``reports/constraint-search/README.md``), and ``tests/test_constraint.py`` searches the scanned curve from the same bracket. The other tables moved by at most 0.1 ps, the tolerance.
   * - first point on a steep cliff
     - At ``tt_025C_1v80`` the D setup search of ``edfxtp_1`` (D rising, CLK and D 10 ps, point 0, 0) found no bracket within 12 evaluations: seven went to finding where Q stops storing (119.20 to 119.25 ps), and the last two, at 122.98 and 122.88 ps, both met the push-out. Scored in the log of the push-out, every run where Q is not stored took one ceiling value, so the interpolation learned nothing from that side.
     - medium
     - Fixed at commit ba4bbb5, with the change of the row above. The table was written at 122.90 ps (``reports/constraint-search/README.md``). ``tests/test_constraint.py`` searches the scanned curve from the table's first bracket (11 of 15 evaluations) and the model of the earlier listed miss, which now passes.
   * - main job rewrote a tracked file
     - The README's main job wrote ``lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib`` with ``--update``, and the tests read that file, so the README's two set-up commands in the order given left five tests failing and the checkout modified.
     - medium
     - Fixed: the main job writes ``build/rebuilt/``, the sample that CI rebuilds, and ``.ci/run`` runs it before the README's test command on every landing.
   * - a second ``--update``
     - ``wotau characterise --update`` run twice on one file refused the second run after 202 s of simulation, because the ``Kept unchanged`` line that the first run wrote was read as part of the library header.
     - medium
     - Fixed: the header comparison skips the lines that wotau writes itself, and the existing file, its kept cells and its header are checked before the first simulation (``tests/test_characterise.py``, ``--update`` twice on a written file and a header that differs refused before ngspice).
   * - ngspice's pause read as a miss
     - Where SIGINT reached ngspice but not wotau, ngspice printed ``doAnalyses: pause requested``, wotau recorded a miss, ran on and wrote a Liberty without the table.
     - high
     - Fixed: a pause, or a batch ngspice ended by SIGINT, is read as an interrupt; the command stops every worker, writes nothing and exits 130 (``tests/test_engine.py`` with a fake ngspice and with a real one, ``tests/test_session.py``).
   * - fit rule at the typical corners
     - At ``tt_025C_1v80`` and ``tt_125C_1v80`` the four fits of ``dfxtp_1`` miss the RMS bound (3.70, 2.52, 5.28 and 2.60 ps against 3% of tau: 2.12, 1.86, 1.44 and 1.23 ps), and at ``tt_n40C_1v80`` D falling misses (7.74 against 3.47 ps). The slope of CK-to-Q against -ln d grows from the first decade below 1 ps to the second by 4 to 18% at these edges, against 1 to 4% at the fits that hold, and below about 1e-15 s the quarter-decade rises turn irregular by up to a quarter of their median, which the rule's quarter lets into the region. A single tau over such a region is smaller than the slope at the smallest offsets, which is the unsafe side for MTBF.
     - medium
     - Replaced by the window of G1, which fits over the nine resolved steps above a measured floor; the figures below are those of the first rule. Open then: the edges were left out of the Liberty and listed in ``signoff/pending`` (``tau:`` rows) with their figures. The rule was fixed before any fit and was not changed after seeing these; the 3% bound of F1 was stated before the cold fits ran and keeps every outcome of the points it was applied to again. Covered by: ``results/<corner>/`` (``wotau metastability --corner C --cells dfxtp_1 --jobs 2`` at commit a9af46a) and ``reports/metastability/summary.md`` (``python3 scripts/metastability_summary.py --jobs 6`` at dba48c3); the slopes a decade in ``reports/metastability/sweep.md``. A probe of a tighter simulator tolerance did not help and was not kept: with the decks' reltol at 1e-7 instead of 1e-6, ``wotau metastability --corner tt_025C_1v80 --cells dfxtp_1 --jobs 2`` at commit 286c8a8 (its deck edited so) gave D falling an RMS of 4.30 ps over 16 points (2.52 ps at 1e-6), and D rising's balance stopped on ngspice's 'Timestep too small'; at 1e-8 both balances stopped so. With reltol left at 1e-6 and the truncation-error tolerance trtol at 1 instead of ngspice's 7, the same command at commit 248073a, its deck edited so, gave RMS residuals of 3.42 ps over 19 points (D rising) and 3.01 ps over 19 (D falling), against 2.11 and 1.88 ps allowed, at 1.5 times the CPU time.
   * - fits of the other five cells
     - Of the 40 (cell, corner, edge) fits of the five cells other than ``dfxtp_1``, 22 miss the rule: one at ``tt_125C_1v80`` fits (``edfxtp_1`` D falling), and every miss is on the RMS bound. Over all six cells, in 24 of the 27 misses the slope of CK-to-Q against -ln d grows by more than 4% from the first decade below 1 ps to the second (up to 18.3%), against 0.6 to 5.9% at the 21 fits (17 of them under 3.5%); the other three miss on irregular rises.
     - medium
     - Replaced by the window of G1; the figures here are those of the first rule, whose misses were each left out of the Liberty and listed by name with their figures; the limits were not changed for any cell. Covered then by: ``results/<corner>/`` (``wotau metastability --corner C --cells dfxtp_4 dfrtp_2 dfbbp_1 sdfxtp_2 edfxtp_1`` at commit fc334ec) and ``reports/metastability/summary.md``; every fit written passed its held-out offsets there and in the clean-clone CI at commit f4efb6f.
   * - slave latch's feedback fault
     - The specification's planted fault doubles the length of a transistor of the slave latch's feedback inverter of ``dfxtp_1``. That inverter is clocked off while CLK is high, when the master resolves, so the change may not move tau enough to be caught on it.
     - medium
     - Measured before planting: at ``tt_025C_1v80`` the slave's feedback pfet (X17) moved tau by +0.0% and +2.0% (D rising, falling) and its nfet (X13) by -1.5% and +1.5%, each inside the two fits' 95% confidence intervals added; at ``ss_125C_1v62`` the pfet moved it by +0.0% and -0.3%. With CLK held high the slave fault is not caught on tau; it is planted as ``slave_latch_feedback`` and caught on tau_slave (H1). The master latch's feedback pfet (X9) moved tau by +51.6% and +11.1% at ``tt_025C_1v80`` and +41.8% and +37.2% at ``ss_125C_1v62``, and is planted beside it as ``master_latch_feedback``. Since G7 it is built by ``wotau latch --check`` at ``tt_025C_1v80``, which measures tau_latch of the patched cell again in seconds (108.08 against 72.22 ps) and fails where it moved by more than the cell's committed fit's two intervals; before, ``wotau metastability --check`` at ``ss_125C_1v62`` measured the cell again on the patched netlist and failed where tau differed from the committed fit's by more than the two intervals added. The check balances the cell again, so the catch is on tau and not on a balance point that moved under the held-out offsets. On D rising the patched cell's fit misses the RMS bound (5.24 ps against 5.23 ps), so that edge fails as an edge that no longer fits; D falling fails on tau (161.43 against 117.68 ps). Covered by: ``reports/metastability/latch-feedback-tt_025C_1v80.md`` (``python3 scripts/latch_feedback_study.py --jobs 4`` at commit a9af46a) and ``latch-feedback-ss_125C_1v62.md`` (``--corner ss_125C_1v62 --variants slave-feedback-pfet master-feedback-pfet --jobs 3``, same commit); the fault in ``signoff/wotau.toml``; ``tests/test_metastability.py`` (the interval of tau by hand, a tau measured again just inside and past the two intervals on both sides, an edge without a fit, no committed fit).
   * - a bracket closed before the latch resolved
     - The pilot's first balance closed its bracket with Q read 5 ns after the clock edge. Where CK-to-Q at the bracket's offsets exceeds that, Q still shows its old value, which reads as the old side, not as a level between the rails, so the bracket closed on the offset whose CK-to-Q is 5 ns, not on the balance point. At slow 1.62 V and -40, 0 and 25 C and at slow 1.80 V and -40 C, the steps' CK-to-Q then stopped near 5 ns at every offset below about 1e-14 s, and the first sweep reported it as a property of the cell.
     - high
     - Fixed: where the pilot asks for a longer decision time than the bracket was closed with, the bracket is closed again from its ends with that time and the pilot run again, at most four times, each run counted. Covered by: ``tests/test_metastability.py`` (a latch that holds Q at its old value until it resolves, with tau 1200 ps, balanced within 1e-20 s). The sweep was run again at commit 8d41a33 (``reports/metastability/sweep.md``), and ``dfbbp_1`` at ``ss_125C_1v62``, the only written edges whose decision time exceeded 5 ns, was measured again. At slow 1.62 V and -40 C, D rising, CK-to-Q now grows to about 19 ns.
   * - provenance of a Liberty written again
     - ``wotau metastability --refit`` and ``wotau liberty`` wrote a corner's Liberty again with a first line that named only themselves, so the file no longer said which run measured its tables.
     - low
     - A file written again carries a second line naming what the earlier file said wrote it, kept from one rewrite to the next. The ``ss_125C_1v62`` file had already lost the line before this fix, so its second line names the metastability run of commit ed0d89c; README, section Benchmark, names the run that measured its tables. Open beside it: ``results/<corner>/metastability.csv`` names only the command that last wrote it, so the rows of ``dfxtp_1``, measured at commit a9af46a and kept when the other five cells were measured at fc334ec, stand under the later command; ``reports/metastability/summary.md`` says so, and README, section Metastability constants, names both runs. Covered by: ``tests/test_liberty.py`` (the line written and kept across two rewrites; a file that says nothing of what wrote it fails).
   * - undecided glitch read as an error
     - A first form of the shorter deck failed a glitch-bound point whose Q still hovered at mid-rail at the end of the run (``edfxtp_1``, DE hold, DE rising), although a hovering Q already lies outside the 10% bound.
     - medium
     - Fixed: Q's level at the end is part of the excursion, so a hovering Q counts as a miss of the bound (``tests/test_constraint_bench.py``).
   * - plotted node named by hand
     - A report that plots the master latch's growth at a node named by hand (``a_466_413`` on ``dfxtp_1``) follows the name onto another net, or onto none, once the netlists are extracted again, and a name taken from one cell means nothing in the other five.
     - low
     - Fixed: ``wotau/latch.py`` finds the master latch in each extracted netlist, as the loop of a static gate whose output comes back to its input within two channels that lies fewest device hops from D, and names the subnode at the gate's nfet. Covered by: ``tests/test_latch.py`` (the loop nearest D in either order of the netlist, a master for each of the six cells, two loops equally near D and no loop refused) and ``reports/metastability/master_node_tt_025C_1v80_rise.md`` (``python3 scripts/master_node_plot.py --jobs 3`` at commit 7f3821b).
   * - the node's growth against the fitted tau
     - The separation of the master's storage node between runs on the two sides of the balance point grows at a rate whose time constant, read between 10 uV and 10 mV, is 82 to 105 ps at an offset of 1e-15 s against tau of 60 to 77 ps from CK-to-Q at ``tt_025C_1v80``, D rising. At 1e-18 s both sides end at the same rail in four of the six cells, so that offset lies under the simulator's floor there.
     - low
     - Open: not studied. The stretch read may take in the clock's own edge, while the loop is still closing; no run has tested that. The figure is reported beside tau and gates nothing (``reports/metastability/master_node_tt_025C_1v80_rise.md``).
   * - G1
     - The fit's window bent at its top and was noisy at its bottom. On ``dfxtp_1`` at ``tt_025C_1v80`` the quarter-decade rise was 35 ps just below 1 ps and 40 to 41 ps from 1e-13 s down (D rising), and below about 3e-15 s two runs a third of a step apart differed by 1.4 to 5.6 ps. The first rule (rises within a quarter of their median) let both ends in, and 27 of the 48 fits missed their RMS bound.
     - medium
     - Fixed: every step at or below 1 ps on the fitted side runs again on a time grid a third of the largest step later; a step is resolved where Q crossed in both passes and the two CK-to-Q agree within 1% of the pilot tau, the floor is the first step down from 1 ps that is not, and the fit takes the nine resolved steps just above it, with the first pass's values. The rule and its bounds were fixed before any fit of the new window was seen. 24 of the 48 fits now meet it; each miss is left out and listed with its figures.
     - ``tests/test_metastability.py`` (a step just inside and just past 1% of the pilot tau with either pass the later, a step crossed in one pass only, eight resolved steps fail and nine fit, an RMS just either side of 3% of tau, the window placed above the floor on points whose slope grows with depth, the first pass's values fitted); ``results/<corner>/`` (``wotau metastability --corner C --keep-balance --jobs 3`` on the code of 5d83ef0); the fault ``floor_first_pass`` (the floor read from the first pass alone), caught by ``wotau metastability --refit --check`` on the floor's k.
   * - G2
     - The fitted tau lies below the latch's own tau, so MTBF from the fit is overstated: ``dfxtp_1`` at ``tt_125C_1v80``, D falling, fits near 41 ps where the latch resolves at 51.6 ps, a factor near 1e20 at a 10 ns budget.
     - high
     - Fixed: sign-off uses a tau_s of at least tau_latch and a line of slope tau_s that lies above the resolved steps (H1); the Liberty carries the sign-off constants as ``wotau_tau_*`` and ``wotau_t0_*`` and the fit's as ``wotau_tau_fit_*`` and ``wotau_t0_fit_*``, and ``wotau mtbf`` signs off with the first. Every fit written lies below its tau_latch.
     - ``tests/test_metastability.py`` (a_s and T0_s against a hand calculation with tau below and above tau_latch, a missing or non-positive tau_latch, a fit without tau_latch kept as a missed row); ``tests/test_results.py`` (a row whose tau_s is not the largest of the fit's tau and the two latch taus, refused on both sides); ``tests/test_mtbf.py`` (one MTBF by hand on the sign-off constants, whose worse edge differs from the fit's); the fault ``signoff_fit_alone`` (tau_latch ignored), caught by ``wotau metastability --refit --check`` on tau_s.
   * - G3
     - A CI band of 8% about a growth estimate fails the correct product, because the correct fit of ``dfxtp_1`` D falling at ``tt_025C_1v80`` lies 9.0 to 9.8% below it.
     - medium
     - Fixed: the CI check is a gross one. ``wotau latch --check`` on ``dfxtp_1`` at ``tt_025C_1v80`` measures tau_latch again and holds each fitted tau of the cell to within 1/1.5 to 1.5 times it (a factor of 2, log10 for ln, ns for ps). Open: D falling of ``dfxtp_1`` there has no fit (seven resolved steps), so the check runs on D rising alone and accepts D falling only because ``signoff/pending`` lists it.
     - ``tests/test_saddle.py`` (a fitted tau just inside and past a factor of 1.5 either way, an edge without a fit listed only where the pending list names it, a missing results file or pending list); ``.ci/run``, step "tau_latch and the gross check".
   * - G4
     - The new window still misses some fits.
     - medium
     - Open: each miss is listed by name with its figures and tau_latch, and its edge is not signed off; no bound is widened. 17 misses have fewer than nine resolved steps, because the two passes part by more than 1% of the pilot tau from 1e-14 to 3.2e-14 s down, and 7 miss the RMS bound. A smaller largest step moves the floor deeper at about four times the CPU; that is not built.
     - ``signoff/pending`` (``tau:`` rows); ``reports/metastability/summary.md``.
   * - G5
     - ``--refit`` could not find the new window, because the points file kept one CK-to-Q a step.
     - medium
     - Fixed: both passes, each crossed flag and the floor's k are committed in ``metastability_points.csv``, and ``--refit`` reads them. ``--refit --check`` fits every committed edge again, writes the Liberty into a scratch folder, and fails where a figure differs from the results file.
     - ``tests/test_results.py`` (the shifted columns read as written, garbled ones refused); the faults ``tau_log10``, ``t0_factor_2`` and ``t0_unit``, caught by ``wotau metastability --refit --check`` at ``tt_025C_1v80`` on tau, T0 and the T0 that the Liberty reads back.
   * - G6
     - The metastability count left out runs and underpriced a transient.
     - low
     - Fixed for this run: each edge prints its transients and CPU time, and the README gives them for every (cell, corner, edge) of the run of record (63 transients an edge with the balance kept). The slow cold corner's metastability remains unbuilt (``corner:ss_n40C_1v62`` in ``signoff/pending``).
     - README, section Metastability constants, Cost of the runs.
   * - G7
     - The latch's small-signal tau lies above every fit.
     - high
     - Fixed: ``wotau latch`` measures tau_latch at the master latch's saddle (``decks/latch_tau.sp``): DC sweep of a forcing source to the middle zero of its current, the node held there through a switch that opens at 10 ps, a 2e-21 C kick at 20 ps, and the slope of t against ln|v - v_saddle| from 10 uV to 1 mV. ``dfxtp_1`` gave 72.22 ps at ``tt_025C_1v80`` and 51.65 ps at ``tt_125C_1v80``, the same for D low and D high within 0.005 ps. The master latch fault (its feedback pfet doubled in length) is now built by tau_latch at ``tt_025C_1v80`` in seconds, where it moves tau_latch from 72.22 to 108.08 ps.
     - ``tests/test_saddle.py`` (tau_latch of a latch of two tanh transconductors within 1% of its hand value, a latch without gain missed, no middle zero, a garbled or missing ``wrdata`` file, 49 and 50 window points, a saddle that moves before the kick); ``results/<corner>/latch_tau.csv``; the fault ``master_latch_feedback``, caught by ``wotau latch --check``.
   * - H1
     - CLK-high constants overstate MTBF once CLK falls and the slower slave resolves.
     - high
     - tau_s takes tau_slave; T0_s lies above a run with CLK falling (t_cq,nom + setup) / 2 after the edge.
     - ``reports/metastability/low-phase.md``; faults ``slave_tau_ignored``, ``low_phase_ignored``, ``slave_latch_feedback``.
