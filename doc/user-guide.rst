WOTAU user guide
================

WOTAU writes Liberty for six ``sky130_fd_sc_hd`` flip-flops from its own ngspice runs
on netlists that Magic extracts from the kit's layouts. You use it to get timing models
at corners the sky130A kit does not ship, and later to sign off clock-domain crossings
with an MTBF in OpenSTA. It writes all six cells at ``tt_025C_1v80``, a shipped corner,
so that the kit's own tables can judge every number it writes, and at two corners that
the kit does not ship, ``ss_125C_1v62`` and ``tt_125C_1v80``.

Installing
----------

You need Python 3.11, ngspice, Magic 8.3, OpenSTA (``sta``), Yosys, ``patch``, the sky130A
kit under ``$PDK_ROOT`` and the ``signoff`` tool. Install the package from the checkout:

.. code-block:: sh

   python3 -m pip install -e .

Characterising a corner
-----------------------

List the corners the kit ships, with their process, supply and temperature, beside the
new corners that WOTAU characterises:

.. code-block:: sh

   wotau corners

Characterise cells at one corner:

.. code-block:: sh

   wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1

Short cell names (``dfxtp_1``) are accepted, and a name that is none of the six is
refused with the list of the six. The command runs one ngspice process a job
with one thread each, on a pool with a worker for each core it may run on unless you give
``--jobs``, which must be at least 1.

Each run of the command gets a folder of its own, ``build/runs/<corner>/<invocation>/``,
where the invocation is the UTC start time and the process id
(``<yyyymmdd>T<hhmmss>Z-<pid>``). The command prints this folder when it starts. Each worker
keeps its decks and logs in a subfolder (``w1``, ``w2``, ...), which is where you look
when a job fails, and two runs at one corner never share a folder.

The progress bar counts transients rather than jobs, and shows the time taken and an
estimate of the time left. A batch job counts the ``tran`` lines of its deck. A setup or
hold search counts one nominal run for each row of its table and the most evaluations
each point may take, and the bar moves as each of its transients ends. A point that is
found in fewer evaluations moves the bar on by what it left unused, so the bar ends
exactly full. When standard error is not a terminal (a log file or a pipe), the bar is
printed as one line at each tenth of the work. When the command ends, it prints the Liberty it wrote, every table or cell
that missed, and for each job its ngspice processes, transients and CPU time. A miss
names the job's log and the first error line that ngspice printed in it.

You can stop the command with Ctrl-C. Every worker and its ngspice processes are ended,
one line is printed, and the command exits 130. No Liberty is written in that case, and
no ``.partial`` file is left behind. An ngspice that receives the interrupt on its own
prints ``pause requested``, and the command reads that as the same interrupt, never as a
table that missed.

The Liberty goes to ``lib/wotau_sky130_fd_sc_hd__<corner>.lib`` unless you give
``--out``. The output folder is made, if need be, before the first simulation, and an
``--out`` that is a file or cannot be made is refused at that point. The file is replaced
whole. To characterise one cell again and keep the other cells of the existing file as
they stand, add ``--update``:

.. code-block:: sh

   wotau characterise --corner tt_025C_1v80 --cells sdfxtp_2 --update

The file's second line then names the kept cells and the command that made them. Its
header (units, thresholds, slew derate, operating conditions, ``voltage_map`` and driver
waveform) is read from the kit's Liberty of the same corner. Before the first
simulation, the command compares that header with the existing file's, apart from the
two lines that wotau writes itself, and refuses the run where they differ, so you can
run ``--update`` again on its own output.

To measure only some kinds of table again, add ``--tables`` after ``--update``:

.. code-block:: sh

   wotau characterise --corner tt_025C_1v80 --cells dfxtp_1 --update --tables ckq

.. list-table::
   :header-rows: 1

   * - Kind
     - Jobs run
   * - ``ckq``
     - the ``rising_edge`` tables of ``Q`` and ``Q_N``
   * - ``constraint``
     - the ``setup_rising`` and ``hold_rising`` searches
   * - ``capacitance``
     - the input pin capacitances

The named cells' other tables and capacitances are read from the existing Liberty, and
the other cells are kept as text. With ``--update`` the command refuses ``--tables`` when
the file is missing or lacks one of the cells, before any ngspice process starts. A table
that misses is left out as in a whole run, never taken from the old file.

Without ``--update``, ``--tables`` writes a Liberty that holds only the kinds it names, for
a study such as the flow check at the neighbour corners (Comparing with the kit). Every
input pin needs a capacitance, so ``capacitance`` must be among the kinds, and such a file
goes to an ``--out`` folder other than ``lib/``, where it would replace a whole Liberty:

.. code-block:: sh

   wotau characterise --corner ss_100C_1v60 --out build/neighbours/rule --tables ckq capacitance

New corners
-----------

The kit's Liberty stops at 100 C and ships no typical corner below 25 C. WOTAU writes
three corners that no shipped file covers. ``ss_125C_1v62`` is not the setup-worst
corner: slow devices at -40 C need more setup, and ``ss_n40C_1v62`` is not characterised
yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices, supply, temperature
     - Header and index values from
   * - ``ss_125C_1v62``
     - slow, 1.62 V (1.80 V less 10%), 125 C
     - ``ss_100C_1v60``
   * - ``tt_125C_1v80``
     - typical, 1.80 V, 125 C: the kit's 100 C typical carried to the 125 C rating
     - ``tt_100C_1v80``
   * - ``tt_n40C_1v80``
     - typical, 1.80 V, -40 C: tau at its worst at 1.80 V on typical devices
     - ``tt_025C_1v80``

Tau is worst cold, not hot. Near the balance point both inverters of the master latch sit
near half VDD, close to their thresholds, and at cold the rise of the threshold outweighs
the gain in mobility. On ``dfxtp_1`` the pilot tau at 1.80 V on typical devices (D
rising) falls from 124 ps at -40 C to 41 ps at 125 C, and at 1.62 V on slow devices from
about 1 ns at -40 C to 120 ps at 125 C (*Tau over temperature* below). The slow cold corner
``ss_n40C_1v62`` is the next one to write; it is not written yet.

You characterise a new corner with the same command as a shipped one:

.. code-block:: sh

   wotau characterise --corner ss_125C_1v62

Before that, you can check a name of your own as a new corner:

.. code-block:: sh

   wotau corners --new ss_125C_1v62

A name gives the process, the temperature and VDD (``ss_125C_1v62`` is process ``ss``,
125 C, 1.62 V; ``n40`` is -40 C). The command refuses, and exits 2, where:

* the process is not one of the kit's (``tt``, ``ss``, ``ff``, ``sf``, ``fs``);
* the temperature lies outside -40 to 125 C (``ss_n41C_1v62`` and ``ss_126C_1v62`` are
  refused);
* a shipped file has the same VDD and temperature, whatever its process; the message
  names that file (``ss_025C_1v80`` is refused because of
  ``sky130_fd_sc_hd__tt_025C_1v80.lib``). Two VDDs are the same within half a millivolt;
  a name carries whole 10 mV steps, so ``tt_025C_1v81`` is a new corner.

A name that passes prints the shipped corner that the new one is built from. That is the
shipped corner of the same process nearest in VDD, and among those nearest in
temperature. The Liberty header of the new corner is that corner's header, read from
the kit's file and never retyped: units, the 50% delay and 20-80% slew thresholds,
``slew_derate_from_library``, the layout of ``operating_conditions`` (``process : 1``,
``tree_type : "balanced_tree"``), the ``voltage_map`` names and the driver waveform. Only
the new corner's values change: the operating conditions' name, voltage and temperature,
``nom_voltage``, ``nom_temperature``, ``default_operating_conditions``, and each supply
of the ``voltage_map`` that the kit holds at its VDD. The index values of every table are
that corner's, so ``ss_125C_1v62`` takes input transitions up to 5 ns and loads up to
0.35 pF, where ``tt_025C_1v80`` stops at 1.5 ns and 0.16 pF. A header that lacks a
threshold or a unit fails with the name of the kit's file.

The ngspice model header is the same as at a shipped corner of the process: the kit's
``libs.tech/combined`` models with ``corners/<process>.spice``, its specialised cells and
typical resistors and capacitors, with ``.temp`` and ``.param vdd`` of the new corner.

The decks stretch their windows where the kit's index reaches slower transitions. The
clock period of a CK-to-Q point, the settle, high and gap times of a setup or hold
evaluation, and the settle time of a capacitance slot are sized at ``tt_025C_1v80``,
whose driver waveform reaches 1.5 ns, and are multiplied by the corner's largest driver
waveform transition over 1.5 ns, and never by less than 1. That is 3.33 at
``ss_125C_1v62`` and 1 at ``tt_125C_1v80``. The largest time step stays at 2 ps. A
CK-to-Q point whose output is more than 2% of VDD from its rail just before a measured
clock edge fails, so a period too short for its load stops the table rather than moving
it.

Writing the Liberty again
-------------------------

After a change to the Liberty writer alone, you can write a corner's file again from the
figures it already holds, with no ngspice:

.. code-block:: sh

   wotau liberty --corner tt_025C_1v80

The command reads ``lib/wotau_sky130_fd_sc_hd__<corner>.lib`` unless you give ``--lib``,
and writes to ``lib/`` unless you give ``--out``. Every timing table is read by pin,
related pin and timing type, and every input's rise and fall capacitance, and the writer
puts them in the kit's header and cell structure as ``wotau characterise`` does. With
an unchanged writer the file is the same as before but for its first line, which names
the command. The second line that ``--update`` writes is dropped, because no cell is kept
as text. A file that is missing, cannot be parsed, was not written by wotau, is of
another corner or holds a cell outside the six fails with a one-line message, and
nothing is written.

What is written
---------------

.. list-table::
   :header-rows: 1

   * - Group
     - Contents
   * - pins
     - every pin of the kit's cell with ``direction``, ``function`` on ``Q`` and ``Q_N``,
       ``clock`` on ``CLK``, and the ``pg_pin`` groups
   * - ``ff``
     - ``next_state``, ``clocked_on``, ``clear``, ``preset`` and
       ``clear_preset_var1/2`` as in the kit
   * - ``capacitance``
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` of every input
   * - timing of ``Q`` and ``Q_N``
     - ``rising_edge`` on ``CLK`` with ``cell_rise``, ``cell_fall``, ``rise_transition``
       and ``fall_transition``
   * - timing of ``D``, ``SCD``, ``SCE`` and ``DE``
     - ``setup_rising`` and ``hold_rising`` on ``CLK``, each with ``rise_constraint`` and
       ``fall_constraint``

The ``clear`` and ``preset`` arcs, recovery, removal, the non-sequential constraints
and ``min_pulse_width`` are not written yet, and ``signoff/pending`` lists them.

The delay and transition tables use the index of the kit's table of the same arc. An
arc or cell whose measurement fails is left out of the Liberty, and the command exits 1.
Nothing is ever filled with a default value. A setup or hold table that fails is left out
alone, and the group keeps the other data edge's table if that one was found; a cell
whose CK-to-Q or capacitance fails is left out whole.

Setup and hold
--------------

A written setup or hold is the data time at which CK-to-Q has grown by 10% over its value
with the data far from the edge. Where the safe side leaves Q unchanged (DE falling
before the clock, or rising after it), Q must instead stay within 10% of the swing. The
other inputs take the levels that the kit's function implies: RESET_B and SET_B inactive,
SCE high while SCD is searched and low for D, DE high for D. SCE and DE are searched for
both levels that they make the cell store, and the greater value is written. Data that meets the setup with zero slack therefore
launches at most 10% later than the CK-to-Q table says. *Setup and hold definition*
gives the definition, the study that chose it, how each point is searched, and what the
own check of the written tables catches. To run that check on a Liberty you have written:

.. code-block:: sh

   wotau check-constraints --corner tt_025C_1v80 --lib lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib

The test suite runs this check on every table of ``tt_025C_1v80`` and on a fixed sample
at the new corners: every table of ``dfxtp_1`` and the first table of each other cell,
which ``--sample`` selects. It runs each setup and hold
table again at the middle of its grid, at the written value
and 1 ps toward the violating side, and exits 1 when a table fails. It takes ``--jobs``
like ``characterise`` and keeps its decks and logs in a run folder of its own in the
same way. A timing group of the Liberty without a ``timing_type``, or with one that the
Liberty format does not define, fails the check. Groups of the other defined types are
passed over.

Metastability constants
-----------------------

To measure tau and T0 of a cell at a written corner and write them into that corner's
Liberty, run:

.. code-block:: sh

   wotau metastability --corner ss_125C_1v62 --cells dfxtp_1

Each data edge takes three ngspice processes. The first halves the data offset between Q
taking the new value and keeping the old one. It reads Q 5 ns after the clock edge until the
bracket is under 1e-14 s, doubling that time while Q stands between the rails. A pilot then
reads CK-to-Q at 1 ps and 0.1 ps from the bracket's middle on both sides. The faster-growing
side's slope is a first tau, and the decision time becomes t_cq(1 ps) + 1.5 x 18.4 pilot
taus, rounded up to 0.1 ns. Where that time is longer than the one the bracket was closed
with, the bracket is closed again with it and the pilot run again, because a run read before
the latch resolves still shows Q at its old value. The halving goes on with the pilot's
decision time to under 1e-20 s.
Where the pilot shows no growth, or asks for more than eight periods of a 100 MHz clock
(80 ns), the edge is listed with its figures. The second process steps the data away from
that balance point by a quarter of a decade at a time, from 10 ps to 1e-18 s, on both
sides, with the same decision time. Every step at or below 1 ps on the fitted side runs a
second time in the same process with every source time a third of the largest step
later, which is the same stimulus on another time grid. A step is resolved where Q crossed
in both passes and the two CK-to-Q agree within 1% of the pilot tau. Walking down from 1
ps, the first step that is not resolved is the floor, and the fit t_cq = a - tau ln d takes
the nine resolved steps just above it, with the first pass's values. A fit fails with fewer
than nine resolved steps or an RMS residual above 3% of tau. T0 is 2 exp((a - t_cq,nom) /
tau). The third process runs four held-out offsets, half-way between fitted steps, which
must lie within 5% or 2 ps of the fit.

The fitted slope is still below the latch's own time constant, because the local slope of
CK-to-Q grows with depth and MTBF rests on offsets far below the floor. You measure that
time constant, tau_latch, at the master latch's saddle with:

.. code-block:: sh

   wotau latch --corner ss_125C_1v62 --cells dfxtp_1

With CLK high and D held low, then high, a DC sweep of a source forcing the master's
storage node finds the saddle as the middle zero of the source's current. The source then
holds the node there through a switch that opens 10 ps into a transient, a kick of 2e-21 C
at 20 ps moves it off, and tau_latch is the slope of time against ln|v - v_saddle| between
10 uV and 1 mV. A cell's tau_latch is the larger of its two D levels. The same run measures
the slave latch's own tau, tau_slave, with CLK low at the storage node of the loop farthest
from D. It takes seconds a cell and writes ``results/<corner>/latch_tau.csv``, and the
command then fits the corner's committed points again so that the sign-off constants use
both.

Once CLK falls, the master follows D again and the slave holds the level it was given, so
a synchroniser whose settling runs past the falling edge resolves at the slave's rate. You
measure that part with:

.. code-block:: sh

   wotau metastability --corner ss_125C_1v62 --low-phase

For each edge that the corner's results fit, the balance and the log steps run again with
CLK falling (t_cq,nom + setup) / 2 after the sampling edge and staying low. That is the
high phase of the shortest 50% duty clock that leaves a stage any settling time, with the
setup read from the corner's Liberty at 50 ps. The balance point is bisected on its own,
with Q read t_cq(1 ps) + 1.5 x 18.4 tau_s after the edge, and both sides are stepped in
full on both time grids, since past the falling edge either side can hold the slow tail.
On each side the floor is the first step from 1 ps down whose two passes do not agree
within 1% of tau_s, and the steps above it where Q crossed after the falling edge count.
The run writes ``results/<corner>/low_phase.csv`` and ``low_phase_points.csv`` and fits
the corner again. ``--keep-balance`` starts it from the committed low-phase balance.

Sign-off uses tau_s = max(tau, tau_latch, tau_slave). The sign-off line has slope tau_s
and lies above every resolved step of the clock held high from 1 ps down to its floor and
every counted step of the low phase, and T0_s = 2 exp((a_s - t_cq,nom) / tau_s) where a_s
is its intercept. While the local slope below the floors stays under tau_s, the line lies
above the simulated window at every offset from 1 ps down, with CLK held high and with CLK
falling at the measured high phase, so MTBF is bounded from below for both clocks.
``wotau_condition`` names them: CLK held high, or CLK high for the longer of the two
edges' high phases or more and then low. A shorter high phase is not covered. A longer
one leaves the master more time to resolve before the slave takes over, which
``reports/metastability/low-phase.md`` measures on one edge only.

The figures go to ``results/<corner>/metastability.csv`` and both passes of every step to
``metastability_points.csv``. The Liberty of the corner is written again with these cell
attributes in ps, each declared with ``define``:

.. list-table::
   :header-rows: 1

   * - attribute
     - value
   * - ``wotau_tau_rise``, ``wotau_tau_fall``
     - sign-off tau_s of D rising and D falling
   * - ``wotau_t0_rise``, ``wotau_t0_fall``
     - sign-off T0_s
   * - ``wotau_tau_fit_rise``, ``wotau_tau_fit_fall``
     - the fit's tau
   * - ``wotau_t0_fit_rise``, ``wotau_t0_fit_fall``
     - the fit's T0
   * - ``wotau_tau_latch``
     - tau_latch of the cell
   * - ``wotau_tau_slave``
     - tau_slave of the cell
   * - ``wotau_condition``
     - the unit, the clock and data transition, the Q load and the clock that the sign-off
       constants hold for

Its second line names the run that measured its tables. An edge whose fit fails, whose
cell has no tau_latch or tau_slave, or whose low phase gives no counted step, is left out
and named, and the command exits 1. ``--refit`` runs the
side rule, the window, the fit and the sign-off constants again from the committed points
with no ngspice, and ``--refit --check`` does the same and writes the Liberty into a
scratch folder, writing nothing, and exits 1 where a figure differs from the results file.
``wotau heldout --corner C`` runs the held-out offsets of every fit that the corner's
Liberty carries; they test the fitted line (a, tau), not the sign-off line.

To find out whether the netlists still give the committed constants, run:

.. code-block:: sh

   wotau metastability --corner ss_125C_1v62 --cells dfxtp_1 --check

It measures the cells again, writes nothing, and exits 1 where a tau differs from the
committed fit's by more than the two fits' 95% confidence intervals added, or where an edge
no longer fits. An edge with no committed fit stops it with exit 2. ``wotau latch --corner
C --cells CELL --check`` measures tau_latch and tau_slave again in seconds, exits 1 where
either moved by more than the cell's committed fit's two 95% intervals, and holds each
fitted tau of the cell to
within 1/1.5 to 1.5 times the tau_latch just measured. An edge with no fit is accepted there
only where ``signoff/pending`` lists it.

Clock and data transitions are 50 ps and each output is loaded by 2 fF, as the condition
string says. Each cell is driven at the levels of its own ``ff`` group: RESET_B and SET_B
high, SCE and SCD low, DE high, and every output other than Q loaded like Q. Without
``--cells`` the command measures all six cells. ``reports/metastability/summary.md`` gives
every fit, its window, floor and sign-off constants, and every miss, which is also listed in
``signoff/pending``. Before you sign off a crossing, check that its cell carries both edges
at your corner: ``wotau mtbf`` refuses a cell that carries one.

Tau over temperature
~~~~~~~~~~~~~~~~~~~~

``scripts/tau_sweep.py`` runs the same method on ``dfxtp_1`` at typical 1.80 V and slow
1.62 V, at -40, 0, 25, 75 and 125 C, and at slow 1.80 V and -40 C, both data edges. It
simulates the points whose corner has no Liberty (``run``) and makes the table and the plot
from its own files and the written corners' results (``report``):

.. code-block:: sh

   python3 scripts/tau_sweep.py run --jobs 5
   python3 scripts/tau_sweep.py report

``reports/metastability/sweep.md`` gives each point's tau or the reason for none, the
pilot's tau, the decision time and the slope of each decade from 1 ps down, and
``tau_over_temperature.png`` plots tau against temperature beside the measured curves of
the points without a fit. Six of the 22 fits meet the rule. At slow 1.62 V and -40 C the
pilot tau is 1.7 ns, the slope grows to 2.7 ns an e-fold over the first three decades below
1 ps, and no single tau fits, so no tau is written there.

MTBF of a synchroniser
----------------------

To compute the MTBF of a two-flip-flop synchroniser of ``dfrtp_2`` at ``ss_125C_1v62`` on a
1 GHz clock with data changing at 100 MHz, run:

.. code-block:: sh

   wotau mtbf --corner ss_125C_1v62 --cell dfrtp_2 --clock-hz 1e9 --data-hz 1e8 --first-budget-ps 500

The command reads the sign-off tau and T0 of both data edges from the corner's Liberty
(``wotau_tau_*`` and ``wotau_t0_*``), prints the fit's own figures beside them, computes ln MTBF
= sum of t_i / tau_i - ln T0 - ln fc - ln fd - ln N for each edge, and signs off the edge
with the smaller MTBF. It prints the MTBF for one to ``--stages`` flip-flops, for each fleet
size of ``--devices`` at ``--fleet-stages`` flip-flops, and the settling time one flip-flop
needs for ``--target-years`` over the largest fleet. ``--chain`` names the cells of a chain
first to last, each stage with its own cell's tau (a cell may be named more than once, as
in ``--chain dfrtp_2 dfxtp_1 dfxtp_1``), and ``--tau`` and ``--t0`` give the constants
instead of a Liberty. Every figure is kept as a logarithm, so an MTBF past the range of a
double is shown as 10^X s, never as infinity. A cell whose Liberty lacks either edge's
constants is refused: both edges are needed to choose the worse. The command prints each
cell's ``wotau_condition`` under its constants. Check that your clock's high phase is at
least the one it names, since the constants are not measured for a shorter one.

Comparing with the kit
----------------------

The flow-check report is made from signoff's own comparison with the kit. At a shipped
corner, signoff's ``reference`` check writes every entry of the kit's tables, with the
written Liberty's value beside the kit's, to
``build/signoff/wotau/models/reference.<corner>.csv``. After a ``signoff run`` (see
Signing off), you write the report with:

.. code-block:: sh

   wotau compare --corner tt_025C_1v80

The command reads those pairs and the run's ``report.json`` beside them, and nothing of
the kit's Liberty. ``--reference`` and ``--signoff-report`` name other files, and
``--out`` a folder other than ``reports/flow-check/``. For each arc class (CK-to-Q delay
and transition, rise and fall; setup and hold, rise and fall) it writes the signed errors
as CSV and a histogram as PNG. ``summary.md`` gives the medians of each class and sets
three medians side by side: signoff's gated median of delays and transitions, quoted with
its bound, the setup and hold median with and without ``dfxtp_1``, and the median of all
four classes pooled. A missing file or column, an empty file or a value that is not a
number stops the command with a message.

The flow check at the neighbour corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate of the flow check stands at ``tt_025C_1v80``. To see how the flow fares at the
shipped corners whose headers the new corners borrow, run the four steps of the study in
turn:

.. code-block:: sh

   python3 scripts/flow_check_neighbours.py run --jobs 2
   python3 scripts/flow_check_neighbours.py variants --jobs 2
   python3 scripts/flow_check_neighbours.py signoff
   python3 scripts/flow_check_neighbours.py report

``run`` characterises the six cells at ``ss_100C_1v60``, ``ss_n40C_1v60`` and
``tt_100C_1v80`` into ``build/neighbours/rule/`` (CK-to-Q tables and pin capacitances of
every cell, then setup and hold of ``dfxtp_1`` with ``--update``), and ``--corners`` picks
some of them. ``variants`` writes the netlists with no resistors from the Magic runs under
``build/extract/`` (run ``wotau extract`` first) and characterises the CK-to-Q tables of
``dfxtp_1`` and ``dfxtp_4`` on them at the three corners and at ``tt_025C_1v80``.
``signoff`` runs ``signoff run signoff/neighbours.toml --only reference,arcs`` on the first
set, and a corner that misses the 10% median fails that run, which is a figure of the study
and not a gate; a verdict other than PASS, PARTIAL or FAIL stops the step. ``report`` writes ``reports/flow-check-neighbours/``: the kit medians, the
quotient (own neighbour over own ``tt_025C_1v80``) over (kit neighbour over kit
``tt_025C_1v80``) at every neighbour grid point inside the typical index, per corner, cell
and class on both sets of netlists, and one histogram a corner. The typical tables are
interpolated at each point and never extrapolated. A point outside their index, or missing
from the project's table, is skipped and counted, and a missing Liberty, cell or table
stops the report with a message. Each step records its command and commit beside its
output, and the report names them.

Extracting netlists
-------------------

The RC netlists in ``netlists/`` are committed. To extract them again with Magic:

.. code-block:: sh

   wotau extract --cells dfxtp_1

Magic runs four times a cell in ``build/extract/<cell>/``: once as the kit sets it up,
with the C-only netlist written beside the RC one, and three times with some classes of
resistor set to zero in a copy of the technology file. The written netlist takes each
net's resistors from the run that the resistor rule names and every capacitor from the
C-only netlist. A cell whose capacitors do not add up to the C-only extraction is not
written, and the command names the nets that miss. *Extraction* gives the rule and the
check. To characterise on other netlists, point ``wotau characterise --netlists`` at
their folder.

Signing off
-----------

Run the sign-off tool on the project's configuration:

.. code-block:: sh

   signoff run signoff/wotau.toml

Only a run whose last line is ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that
every check that failed is listed in ``signoff/pending``. A ``SIGNOFF PASS`` covers what
the written Liberty holds: the six cells at ``tt_025C_1v80``, ``ss_125C_1v62``,
``tt_125C_1v80`` and ``tt_n40C_1v80``, less the tables that ``signoff/pending`` lists. At the new corners the
kit ships no tables, so ``reference`` compares nothing there and notes so; ``liberty``,
``logic`` and ``arcs`` judge every corner against fresh ngspice runs. The rows of
``signoff/pending`` are the cells, arcs, corners and parts not built yet, and no release
is cut while the file holds a row. Each row gives a key and its reason. Accuracy gates, such as the
median error against the kit's tables, are never listed there. They fail the run when
missed.

``.ci/run`` runs the tests, rebuilds the ``dfxtp_1`` sample into ``build/rebuilt/``, runs
``signoff``, whose ``rebuilt`` check compares that sample with the committed
``lib/rebuilt/``, and prints the pending list. It needs no files in your home folder.

Reviewing the design
--------------------

The *Design review table* lists each case found by the reviews of the design, its
severity, its fix and the test or run that covers it.
