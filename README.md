# WOTAU

WOTAU (Window-Offset Tau) characterises six `sky130_fd_sc_hd` flip-flops at corners the
sky130A kit does not ship, and writes what it measures as Liberty that OpenSTA and Yosys
read. Every number comes from its own ngspice runs on RC netlists that its own Magic run
extracted from the kit's layouts. Nothing is copied from a shipped table, and a run that
fails leaves a hole that is listed in `signoff/pending`, never a default.

The cells are `sky130_fd_sc_hd__dfxtp_1`, `dfxtp_4`, `dfrtp_2`, `dfbbp_1`, `sdfxtp_2` and
`edfxtp_1`. The flow writes all six at four corners: the shipped corner `tt_025C_1v80`,
where the kit's own tables can judge them, and three corners that no shipped file covers,
`ss_125C_1v62` (slow devices, 1.62 V, 125 C), `tt_125C_1v80` (typical devices, 1.80 V,
125 C) and `tt_n40C_1v80` (typical devices, 1.80 V, -40 C, where tau is worst at 1.80 V). At
each corner it writes the CLK-to-Q delay and transition tables of Q (and Q_N of
`dfbbp_1`), the setup and hold tables of D, SCD, SCE and DE, and the input pin
capacitances. It measures the metastability constants tau and T0 of the six cells at the four
corners and writes those whose fit passes its rule into the Liberty (Metastability
constants, below).
`wotau mtbf` computes the MTBF of a synchroniser from them in log space (MTBF, below). The
asynchronous arcs and pulse widths and the MTBF sign-off script for OpenSTA are not built
yet. `signoff/pending` lists each of them.

## Set-up on a fresh machine

You need Python 3.11, ngspice, Magic 8.3, OpenSTA (`sta`), Yosys, `git`, `patch`, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the written
Liberty against fresh ngspice runs. signoff plants the faults of `tests/faults/` with
`patch`. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off.

Run the main job on the bundled default, `dfxtp_1` at `tt_025C_1v80`:

    python3 -m pip install -e . && python3 -m wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1 --out build/rebuilt

It writes `build/rebuilt/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib` and leaves every
tracked file as it was. This is the sample that CI rebuilds and that signoff's `rebuilt`
check compares with the committed `lib/rebuilt/`. CPU time and wall time are given under
Benchmark.

Pass the tests:

    python3 -m pip install -e . && python3 -m pytest

The two commands work in either order, and CI runs them in the order given here.

To write a corner's Liberty in `lib/`, leave out `--out`. Leave out `--cells` to
characterise all six cells. With `--jobs 6` on an 8-core machine the whole of
`tt_025C_1v80` took 25 minutes at commit da11421 (Benchmark, below).

## Commands

| command | does |
|---|---|
| `wotau corners [--new NAME ...]` | lists the kit's shipped corners, grouped by their operating conditions, beside the project's new corners; `--new` checks every name given as a new corner, prints a line for each with the shipped corner it takes its header and index values from, and exits 2 if any is refused |
| `wotau extract [--cells NAME ...] [--jobs N]` | extracts the RC netlists into `netlists/` with Magic, the runs kept in `build/extract/` |
| `wotau characterise --corner C [--cells NAME ...] [--jobs N] [--out DIR] [--netlists DIR] [--update] [--tables KIND ...]` | measures the cells at corner C and writes `lib/wotau_sky130_fd_sc_hd__C.lib` (or into `--out`); `--update` keeps the file's other cells as they stand, `--tables` runs only the named kinds of table (`ckq`, `constraint`, `capacitance`), and `--netlists` reads the netlists from another folder than `netlists/` |
| `wotau liberty --corner C [--lib FILE] [--out DIR]` | writes the corner's Liberty again from the figures of a written one, with no ngspice |
| `wotau check-constraints --corner C [--lib FILE] [--jobs N] [--sample]` | runs each written setup and hold table again in ngspice at one grid point, or with `--sample` every table of `dfxtp_1` and the first of each other cell |
| `wotau compare --corner C [--reference CSV] [--signoff-report JSON] [--out DIR]` | writes the flow-check report (`reports/flow-check/`) from the kit comparison of the last `signoff run` |
| `wotau metastability --corner C [--cells NAME ...] [--jobs N] [--refit] [--check] [--keep-balance] [--low-phase]` | measures tau and T0 of each cell and data edge into `results/C/` and writes them and the sign-off constants into the corner's Liberty; `--refit` fits the committed points again with no ngspice, `--refit --check` does so writing nothing and fails on a figure that differs, `--keep-balance` starts the steps from the committed balance points (with `--low-phase`, the low phase's), `--low-phase` runs each fit's cell and edge again with CLK falling after the sampling edge |
| `wotau latch --corner C [--cells NAME ...] [--jobs N] [--check]` | measures tau_latch of each cell's master latch (CLK high) and tau_slave of its slave latch (CLK low) at their saddles into `results/C/latch_tau.csv` and fits the corner again with them; `--check` measures them again, writing nothing, and holds each fitted tau to within 1/1.5 to 1.5 of tau_latch |
| `wotau heldout --corner C [--jobs N]` | runs the held-out offsets of every fit that the corner's Liberty carries |
| `signoff run signoff/wotau.toml` | signs off the written Liberty (`liberty`, `logic`, `arcs`, `reference`, `rebuilt`) |

`python3 -m wotau` is the same command as `wotau`. Use it where the copy of the package
in the current folder must be the one that runs (the sign-off faults do).

`--cells` takes one or more names, full (`sky130_fd_sc_hd__dfxtp_1`) or short
(`dfxtp_1`). A name that is none of the six is refused with the list of the six, and
`--cells` with no name is refused. Leave out `--cells` to run all six. `wotau corners`
lists the corner names. Every subcommand's `--help` names its outputs and exit codes:

| exit code | meaning |
|---|---|
| 0 | done |
| 1 | a miss (`characterise`, `check-constraints`) |
| 2 | bad input, refused with a one-line message |
| 130 | interrupted |

`wotau characterise` runs one ngspice process a job, one thread each, on a pool with a
worker for each core it may run on unless `--jobs` (at least 1) says less. Each run of
the command keeps its decks and logs in a folder of its own,
`build/runs/<corner>/<invocation>/`, named by the UTC start time and the process id and
printed at the start, with a subfolder for each worker (`w1`, `w2`, ...). Two runs at
one corner never share a folder.

Every check that can refuse the run is made before the first simulation: the output
folder (an `--out` that is a file or cannot be made), the cell names, the netlists,
`--tables`, and with `--update` the existing file, the cells to keep and its header.
That header must equal the header that the writer will write, apart from the
`Generated by` line and the `Kept unchanged` line that wotau writes itself, so `--update`
can be run again on its own output.

The progress bar counts transients, and shows the time taken and an estimate of the time
left at the pace of the transients done so far. On a terminal the bar is drawn again in
place. When standard error is a file or a pipe, one line is printed at each tenth of the
work. A batch job counts the `tran` lines of its deck, and a setup or hold search counts
one nominal run for each row of its table and the most evaluations that each point may
take. The bar moves as each transient of a search ends, and a point that needs fewer
evaluations than its limit moves it on by the rest, so the bar ends exactly full. After
the bar the command prints what it wrote, what missed, and for each job its ngspice
processes, transients and CPU time. It exits 1 when anything missed. A cell whose CK-to-Q
or capacitance missed is left out of the Liberty, and a setup or hold table that missed
is left out alone, with the other data edge's table of its group still written. A miss
names the log and the first error line that ngspice printed.

Ctrl-C ends every worker and its ngspice processes, prints one line and exits 130. An
ngspice that is interrupted on its own prints `pause requested` (for example after a
`kill -INT` to the process group of a wotau that a shell started with SIGINT ignored).
That is read as the same interrupt, never as a miss. A Ctrl-C that lands after the
Liberty is in place also prints the line and exits 130, and the Liberty is left whole.
The Liberty is written to a `.partial` file and renamed, so an interrupted command leaves
neither a half-written Liberty nor a `.partial` file behind.

With `--update`, `--tables` runs only the jobs of the kinds it names for the given cells.
The cells' other tables and capacitances are read from the existing Liberty, so the file
must be there and must hold those cells. Without `--update` the Liberty holds only the
kinds named, which must take in `capacitance`, and it is refused in `lib/`. `wotau liberty` reads every timing table and
input capacitance of a Liberty that wotau wrote and writes them again through the same
writer, with the kit's header and cell structure. It is the build to use after a change
to the writer alone. On an unchanged writer the new file equals the old one but for its
first line, which names the command. The second line that `--update` adds is not written
again, because no cell is kept as text. A file that is missing, cannot be parsed, was not
written by wotau or holds a cell outside the six fails, and nothing is written. `wotau
liberty` checks `--out` before it reads anything, with the same message as
`characterise`.

## New corners

The kit's Liberty stops at 100 C and ships no typical corner below 25 C. `ss_125C_1v62`,
`tt_125C_1v80` and `tt_n40C_1v80` are corners whose VDD and temperature no shipped file has.
`ss_125C_1v62` is not the setup-worst corner: slow devices at -40 C need more setup, and
`ss_n40C_1v62` is not characterised yet.

| corner | why | header and index from |
|---|---|---|
| `ss_125C_1v62` | slow devices, VDD less 10%, 125 C | `ss_100C_1v60` |
| `tt_125C_1v80` | typical devices at the 125 C rating | `tt_100C_1v80` |
| `tt_n40C_1v80` | typical devices at -40 C: tau at its worst at 1.80 V | `tt_025C_1v80` |

Tau is worst cold, not hot (Tau over temperature, below): near the balance point both
inverters of the master latch sit near half VDD, close to their thresholds, where the
threshold's rise at cold outweighs the mobility's gain. On `dfxtp_1` the pilot tau of D
rising at 1.80 V on typical devices is 124 ps at -40 C against 41 ps at 125 C
(`reports/metastability/sweep.md`). The slow cold corner `ss_n40C_1v62` is the next one
(`signoff/pending`): there the pilot tau is 1.7 ns and no fit meets the rule.
`ff_125C_1v95` was to be kept only if the sweep gave it a role in MTBF. It gives none: tau
falls with temperature on both processes, slow devices at 1.62 V have the larger tau at
every temperature, and at -40 C, where both ran at 1.80 V, slow devices have 2.4 times the
typical ones'. Fast devices at 125 C, which the sweep did not run, would therefore have
the least tau of all and the largest MTBF, and the corner is dropped from the plan's
corners.

`wotau corners --new NAME` refuses a name whose
process is not the kit's, whose temperature lies outside -40 to 125 C, or whose VDD and
temperature a shipped file has (naming that file). A new corner's Liberty header is the
header of the shipped corner of the same process nearest in VDD, then in temperature
(`ss_100C_1v60`, `tt_100C_1v80` and `tt_025C_1v80`), read from the kit's file and moved to the new
corner's VDD and temperature: units, thresholds, `slew_derate_from_library`, the
`operating_conditions` layout, the `voltage_map` names and the driver waveform are that
file's. Every table takes that corner's index values, so `ss_125C_1v62` runs input
transitions up to 5 ns and loads up to 0.35 pF. The decks' windows (clock period,
settle, high and gap times) stretch by the driver waveform's largest transition over
tt's 1.5 ns, 3.33 times at `ss_125C_1v62`, at the same 2 ps largest step, and a CK-to-Q
point whose output has not settled within 2% of VDD before a measured edge fails. The
user guide's section New corners gives the rules. There are no kit tables to compare
with at these corners, so signoff's `reference` notes them as not compared, and
`liberty`, `logic` and `arcs` judge them against fresh ngspice runs.

### Flow check at the neighbour corners

The flow check's gate is at `tt_025C_1v80`. The new corners take their headers and
indices from `ss_100C_1v60`, `tt_100C_1v80` and `tt_025C_1v80`, so the six cells were
characterised at the three shipped corners next to them (CK-to-Q delay and transition of
every cell, setup and hold of D on `dfxtp_1`) by `python3 scripts/flow_check_neighbours.py
run --corners C --jobs 2` at commit 72ee6bc, the three corners side by side on six cores, and
compared with the kit's tables by signoff's `reference` check in a configuration of its
own, `signoff/neighbours.toml` (`python3 scripts/flow_check_neighbours.py signoff` at commit
d6c3456). These Liberty files stay under `build/neighbours/`, and the corners are not
written into `lib/`. signoff's `arcs` check, run in the same step, found every one of its
234 items there within its bounds of fresh ngspice runs. The median |error| of delays and
slews against the kit's tables:

| corner | delays and slews | setup and hold of D on `dfxtp_1` | CPU-minutes |
|---|---|---|---|
| `tt_025C_1v80` (the gate) | 6.03% | 13.27% (all six cells) | |
| `ss_100C_1v60` | 12.89%, past the 10% that binds `tt_025C_1v80` | 21.54% | 109.4 |
| `ss_n40C_1v60` | 8.27% | 14.43% | 109.7 |
| `tt_100C_1v80` | 4.44% | 14.35% | 35.8 |

The ratio study sets the project's table at a neighbour over its `tt_025C_1v80` table
against the same ratio of the kit's tables, at the 30 of 49 points of each ss table (42 of
49 at `tt_100C_1v80`) that lie inside the typical index, and runs it again on the netlists
with no resistors for `dfxtp_1` and `dfxtp_4` (23.0 CPU-minutes at the four corners, by
`python3 scripts/flow_check_neighbours.py variants --jobs 2` at commit 72ee6bc). The
project's tables slow down from `tt_025C_1v80` to `ss_100C_1v60` by 0.838 times as much as
the kit's at the median (0.877 at `ss_n40C_1v60`, 0.982 at `tt_100C_1v80`), and the
netlists without resistors move that quotient by only 0.3%, so almost the whole gap lies
between the kit's ss tables and the kit's ss device models, which the project simulates.
For you this means that `ss_125C_1v62`, and `ss_n40C_1v62` when it is built, are the kit's
ss models on the extracted netlists: the signed median of the delays and slews lies 12.9%
below the kit's tables at `ss_100C_1v60` and 8.1% below at `ss_n40C_1v60` (3.8% above at
`tt_100C_1v80`), so expect a step of that size at the flip-flops when you time a design
with these corners beside the kit's ss Liberty of other cells.
`reports/flow-check-neighbours/summary.md` (by `python3 scripts/flow_check_neighbours.py
report` at commit 613b9eb) gives each cell and class, the setup and hold shifts, the cost of
every run and one histogram a corner.

## Metastability constants

`wotau metastability --corner C --cells CELL` measures tau and T0 of each data edge of a cell
at a written corner, `wotau latch --corner C --cells CELL` measures the master and slave
latches' own time constants tau_latch and tau_slave, `wotau metastability --corner C
--low-phase` runs each fit's cell and edge again with CLK falling after the sampling edge,
and each writes that corner's Liberty again with these cell attributes in ps:

| attribute | value |
|---|---|
| `wotau_tau_rise`, `wotau_tau_fall` | sign-off tau_s of D rising and D falling |
| `wotau_t0_rise`, `wotau_t0_fall` | sign-off T0_s |
| `wotau_tau_fit_rise`, `wotau_tau_fit_fall` | the fit's tau |
| `wotau_t0_fit_rise`, `wotau_t0_fit_fall` | the fit's T0 |
| `wotau_tau_latch` | tau_latch of the cell |
| `wotau_tau_slave` | tau_slave of the cell |
| `wotau_condition` | the unit, the clock and data transition (50 ps), the Q load (2 fF) and the clock the sign-off constants hold for |

Each is declared with `define (NAME, cell, float)` (`string` for the condition). In
signoff's `liberty` check OpenSTA and Yosys read the attributes without a warning, and
OpenSTA does not keep them.

For each data edge the command halves the data offset between Q taking the new value and
keeping the old one (one process). Until the bracket is under 1e-14 s it reads Q 5 ns after
the clock edge, twice that while Q stands between the rails. A pilot then reads CK-to-Q at
1 ps and 0.1 ps from the bracket's middle on both sides; the faster-growing side's slope is
a first tau, and the decision time becomes t_cq(1 ps) + 1.5 x 18.4 pilot taus, rounded up to
0.1 ns (2.3 ns at `tt_025C_1v80`, 4.2 ns at `ss_125C_1v62`, 49.0 ns at slow 1.62 V and
-40 C). Where that time is longer than the one the bracket was closed with, the bracket is
closed again from its ends with it and the pilot run again (at most four pilots), because a
run read before the latch resolves shows Q still at its old value. A point whose pilot shows
no growth, or whose decision time would pass eight periods of a 100 MHz clock (80 ns), is
listed by name with its figures. The halving then goes on with that decision time to under
1e-20 s (at most 40 halvings in all). The offset reaches the circuit as its whole double.

The steps then move the data away from that balance point by d = 10 ps x 10^(-k/4), k = 0
to 28, on the side where Q takes the new value and at every fourth k on the other side, in
one process whose deck carries the balance point in 17 digits and the same decision time.
The side fitted is the one whose last crossing of Q grows as -ln d. After the first pass,
every step of that side at or below 1 ps runs again in the same process with every source
time a third of the largest step (1/3 ps) later, the same stimulus on another time grid.
A step is resolved where Q crossed in both passes and the two CK-to-Q differ by at most 1%
of the pilot tau. Walking down from 1 ps, the first step that is not resolved is the floor,
and the fit t_cq = a - tau ln d takes the nine resolved steps just above it (two decades),
with the first pass's values. It fails with fewer than nine resolved steps or an RMS
residual above 3% of tau. T0 is 2 exp((a - t_cq,nom) / tau), with t_cq,nom the CK-to-Q of
data 1 ns before the balance point. Four held-out offsets, half-way between fitted steps in
the log, then run in a third process on the steps deck's body, after two runs at plus and
minus the smallest fitted step confirm that Q resolves to opposite sides there. Each must
lie within 5% or 2 ps of the fitted line.

The fitted slope still lies below the latch's own time constant, because the local slope
of CK-to-Q grows with depth and MTBF at a settling time of nanoseconds rests on offsets far
below the floor. `wotau latch` measures that constant at the master latch's saddle, for D
low and D high: with CLK high, a DC sweep of a source forcing the master's storage node
(2 mV steps, then 10 uV about the middle zero of its current) finds the saddle; the source
holds the node there through a switch that opens 10 ps into a transient, a 1 nA pulse of
2 ps (2e-21 C) kicks it at 20 ps, and tau_latch is the least-squares slope of t against
ln|v - v_saddle| from 10 uV to 1 mV, over a transient of about 12 tau_latch (`decks/latch_tau.sp`).
A cell's tau_latch is the larger of its two levels. No middle zero, a node that leaves the
saddle by more than 1 uV before the kick, or fewer than 50 points in the window, and the
cell is missed and named. The same run measures tau_slave with CLK low, at the storage node
of the loop farthest from D.

Once CLK falls, the master follows D again and the slave holds the level it was given, so a
synchroniser whose settling runs past the falling edge resolves at the slave's rate.
`wotau metastability --corner C --low-phase` runs each fitted edge again with CLK falling
(t_cq,nom + setup) / 2 after the sampling edge and staying low, the high phase of the
shortest 50% duty clock that leaves a stage any settling time (setup from the corner's
Liberty at 50 ps). Its balance point is bisected on its own with Q read t_cq(1 ps) + 1.5 x
18.4 tau_s after the edge, and both sides are stepped in full on both time grids, since
past the falling edge either side can hold the slow tail. Walking down from 1 ps on each
side, the floor is the first step whose two passes do not agree within 1% of tau_s (an
old-side step where Q crossed in neither pass agrees), and the steps above it where Q
crossed after the falling edge count. `--keep-balance` starts from the committed low-phase
balance and decision time, and fails an edge whose new side's first pass differs from the
committed points.

Sign-off uses tau_s = max(tau, tau_latch, tau_slave) and the line t_cq = a_s - tau_s ln d
that lies above every resolved step of the clock held high from 1 ps down to its floor and
every counted step of the low phase: a_s is the largest t_cq + tau_s ln d over them, and
T0_s = 2 exp((a_s - t_cq,nom) / tau_s). While the local slope below the floors stays under
tau_s, the line therefore lies above the simulated window at every offset from 1 ps down,
with CLK held high and with CLK falling at the measured high phase, so MTBF is bounded from
below for both clocks at every settling time from t_cq(1 ps) on. `wotau_condition` states
the clocks: "sign-off with CLK held high, or high for H ps or longer and then low", where H
is the longer of the cell's two edges' high phases. A shorter high phase is not covered. A
longer one leaves the master more time to resolve before the slave takes over; that was
measured on one edge only (below). Sign-off constants are written only where the fit
passes. `wotau mtbf` signs off with them and prints the fit's beside them.

The figures go to `results/<corner>/metastability.csv` (t_b, tau, T0, a, t_cq,nom, the
window and side, points, RMS, the floor's k, the decision time, the pilot's tau, T_w, P0,
the model's window at the 10% push-out, tau_latch, tau_s, a_s, T0_s, tau_slave, the low
phase's high phase and a_low), both passes of every step to `metastability_points.csv`,
tau_latch and tau_slave of each cell and level to `latch_tau.csv`, and the low phase to
`low_phase.csv` and `low_phase_points.csv`. `wotau metastability --corner C --refit` runs
the side rule, the window, the fit, each low phase's floors and the sign-off constants again
from those files with no ngspice, and `--refit --check` does the same, writes the Liberty into a scratch folder, writes nothing
else, and exits 1 where a figure differs from the results file. `--keep-balance` starts
each edge's steps from its committed balance point and decision time, and fails the edge
where the first pass does not give the committed points again. One plot a fit goes to
`build/metastability/<corner>/`. An edge whose balance, steps or fit fails, whose cell has
no tau_latch or tau_slave, or whose low phase gives no counted step, is left out of the
Liberty, named on standard output, and listed in `signoff/pending`. `wotau heldout --corner
C` runs the held-out offsets of every fit that the corner's Liberty carries, and `.ci/run` runs it at every written corner; a miss fails
CI. `wotau metastability --corner C --cells CELL --check` measures the cells again on the
netlists as they stand, writes nothing, and exits 1 where a tau differs from the committed
fit's by more than the two fits' 95% confidence intervals added (each Student's t times the
slope's standard error), or where an edge no longer fits. `wotau latch --corner C --cells
CELL --check` measures tau_latch and tau_slave again and exits 1 where either moved by more
than the cell's committed fit's two intervals, or where a fitted tau of the cell lies
outside 1/1.5 to 1.5 times tau_latch (a factor of 2, log10 for ln, ns for ps); an edge with no fit passes that check
only where `signoff/pending` lists it. `.ci/run` runs it on `dfxtp_1` at `tt_025C_1v80`.

### The fits of record

`wotau metastability --corner C --keep-balance --jobs 3` for the four written corners
measured every (cell, corner, edge) again on the code committed as 5d83ef0; the files of
`tt_025C_1v80` and `ss_125C_1v62` name 8da8a2d, the commit beneath, and the other two
5d83ef0. Every edge started from its committed balance point, since the deck body,
netlists and header were unchanged since those balances were made, and every first pass
gave the committed points again. 24 of the 48 fits meet the rule and are written; each
passed its held-out offsets. `wotau latch --corner C --jobs 2` at commit 6ff7f9c measured
tau_latch and tau_slave; tau_latch came out as before to the last digit.

The low phase of each of the 24 fits was balanced by `wotau metastability --corner C
--low-phase --jobs 3` (`--jobs 2` at `tt_n40C_1v80`) at commit 8f79e13, and for `edfxtp_1`
D falling at `ss_125C_1v62`, whose data 500 ps before the edge was not stored with the
clock high for 551 ps, by `--cells edfxtp_1 --jobs 1` at commit 27f0975, where the
bracket's early end moves earlier. Its steps were then run on both sides by `wotau
metastability --corner C --low-phase --keep-balance --jobs 2` (`--jobs 3` at
`ss_125C_1v62`) at commit 7d72748. Every new side's first pass gave the committed points
again, and the command's own refit wrote the results files and the Liberty. Every written
edge has sign-off constants, in ps:

| corner | cell | D rising: tau / tau_s (ps), T0_s (ps) | D falling: tau / tau_s (ps), T0_s (ps) | tau_latch / tau_slave (ps) |
|---|---|---|---|---|
| `tt_025C_1v80` | `dfxtp_1` | 69.45 / 72.22, 20.92 | left out: 7 resolved steps | 72.22 / 68.84 |
| `tt_025C_1v80` | `dfxtp_4` | 69.28 / 111.98, 7.266 | left out: RMS | 71.17 / 111.98 |
| `tt_025C_1v80` | `dfrtp_2` | left out: RMS | left out: 8 resolved steps | 79.23 / 111.10 |
| `tt_025C_1v80` | `dfbbp_1` | 77.18 / 95.34, 15.5 | 70.16 / 95.34, 50.48 | 79.53 / 95.34 |
| `tt_025C_1v80` | `sdfxtp_2` | 69.05 / 82.63, 13.35 | left out: 7 resolved steps | 71.67 / 82.63 |
| `tt_025C_1v80` | `edfxtp_1` | 60.64 / 92.31, 5.281 | left out: 8 resolved steps | 63.33 / 92.31 |
| `ss_125C_1v62` | `dfxtp_1` | 122.14 / 138.07, 20.43 | left out: 8 resolved steps | 124.09 / 138.07 |
| `ss_125C_1v62` | `dfxtp_4` | left out: 8 resolved steps | 118.53 / 220.00, 12.43 | 124.07 / 220.00 |
| `ss_125C_1v62` | `dfrtp_2` | 134.29 / 252.33, 9.014 | 137.56 / 252.33, 14.67 | 141.34 / 252.33 |
| `ss_125C_1v62` | `dfbbp_1` | left out: 8 resolved steps | 137.38 / 185.10, 60.59 | 157.28 / 185.10 |
| `ss_125C_1v62` | `sdfxtp_2` | left out: 8 resolved steps | left out: 6 resolved steps | 124.17 / 164.30 |
| `ss_125C_1v62` | `edfxtp_1` | left out: 8 resolved steps | 121.00 / 194.94, 240 | 127.16 / 194.94 |
| `tt_125C_1v80` | `dfxtp_1` | left out: RMS | left out: 8 resolved steps | 51.65 / 49.85 |
| `tt_125C_1v80` | `dfxtp_4` | left out: RMS | left out: RMS | 51.18 / 76.81 |
| `tt_125C_1v80` | `dfrtp_2` | 55.24 / 80.75, 12.46 | 52.67 / 80.75, 13.65 | 59.73 / 80.75 |
| `tt_125C_1v80` | `dfbbp_1` | 58.48 / 72.27, 13.06 | left out: 8 resolved steps | 61.31 / 72.27 |
| `tt_125C_1v80` | `sdfxtp_2` | left out: RMS | 42.28 / 58.82, 15.46 | 51.41 / 58.82 |
| `tt_125C_1v80` | `edfxtp_1` | 43.72 / 67.35, 4.859 | 40.82 / 67.35, 200.1 | 46.28 / 67.35 |
| `tt_n40C_1v80` | `dfxtp_1` | 127.00 / 128.04, 18.91 | left out: 8 resolved steps | 128.04 / 121.01 |
| `tt_n40C_1v80` | `dfxtp_4` | 125.15 / 199.32, 9.236 | left out: 6 resolved steps | 125.28 / 199.32 |
| `tt_n40C_1v80` | `dfrtp_2` | left out: 8 resolved steps | left out: 7 resolved steps | 136.58 / 183.83 |
| `tt_n40C_1v80` | `dfbbp_1` | 127.84 / 156.55, 14.54 | left out: 8 resolved steps | 131.18 / 156.55 |
| `tt_n40C_1v80` | `sdfxtp_2` | 126.04 / 145.90, 13.84 | left out: RMS | 126.45 / 145.90 |
| `tt_n40C_1v80` | `edfxtp_1` | 107.17 / 159.42, 4.995 | 104.39 / 159.42, 90.8 | 108.76 / 159.42 |

Of the 24 misses, 17 have fewer than nine resolved steps, the floor lying at 1e-14 to
3.2e-14 s, and 7 miss the RMS bound over their nine steps. `signoff/pending` lists
each with its figures and tau_latch. Every fit lies below its cell's tau_latch, by 0.1 to
17.8%. tau_slave is the larger latch tau in 21 of the 24 cell-corners, by up to 78.5%
(`dfrtp_2` at `ss_125C_1v62`), and the smaller only for `dfxtp_1` at the three tt corners,
by 3.5 to 5.5%, so every sign-off tau is the larger latch tau. tau_latch is the same for D
low and D high within 0.005 ps, and the node stayed within 6 nV of the saddle before the
kick. tau_slave differs between the two levels by up to 3.0 ps (at `ss_125C_1v62`), since
with CLK low the master follows D beside the slave, and the larger is taken.
`reports/metastability/summary.md` (`python3 scripts/metastability_summary.py --jobs 5`)
gives every figure, the window, the floor, tau_s and T0_s, the held-out errors, the worse
edge at a 10 ns budget, and for `dfxtp_1` at each corner the local slope of each decade from
1 ps down to the floor beside tau_latch. `reports/metastability/low-phase.md` (`python3
scripts/low_phase_report.py write`) sets each edge's low phase beside the sign-off line that
the fit and tau_latch alone would give: with the clock falling at the measured high phase,
that line understates the simulated window at a counted step at 20 of the 24 edges, by up
to 168 times (`edfxtp_1` D falling at `ss_125C_1v62`), while the written line lies above
every counted step. For `dfrtp_2` D falling at `ss_125C_1v62`, the same job with the clock
high for 500 ps (a 1 GHz clock) and 1000 ps gives counted steps that reach at most 0.638
and 0.938 of the written line; no other edge was run at a longer high phase.

The first rule of this command (the fit from 1 ps down to the first step whose rise left a
quarter of the median) met 21 of the 48 fits, at commits a9af46a and fc334ec; the sweep
report `reports/metastability/sweep.md` still uses that rule.

The master latch of each cell is found from its extracted netlist, not named by hand
(`wotau/latch.py`): of the loops of a static gate whose output comes back to its input
within two channels, it is the one fewest device hops from D (`a_466_413` on `dfxtp_1`).
`python3 scripts/master_node_plot.py --jobs 3` at commit 7f3821b runs each cell at
`tt_025C_1v80`, D rising, at offsets of 1e-12, 1e-15 and 1e-18 s on both sides of its
balance point and plots how far apart the storage node of the two runs moves
(`reports/metastability/master_node_tt_025C_1v80_rise.png`, 6 transients a cell). At
1e-18 s the two runs of four cells end at the same rail, so that offset is under the
simulator's floor there. The time constant of the separation, read between 10 uV and 10 mV
at 1e-15 s, is 82 to 105 ps against tau of 60 to 77 ps; why the two readings differ was not
studied.

### Cost of the runs

Each edge's steps took 63 transients in one process (the nominal, 29 steps, 8 on the other
side and 25 in the second pass), since the balance was kept; the held-out offsets took 6
more in a process of their own and are not counted below. CPU time is ngspice's own, as
each run printed it; the four corners ran two or three at a time on an 8-core machine, three
workers each.

| corner | cell | D rising: transients, CPU-min | D falling: transients, CPU-min |
|---|---|---|---|
| `tt_025C_1v80` | `dfxtp_1` | 63, 2.6 | 63, 2.8 |
| `tt_025C_1v80` | `dfxtp_4` | 63, 3.4 | 63, 3.7 |
| `tt_025C_1v80` | `dfrtp_2` | 63, 4.0 | 63, 3.8 |
| `tt_025C_1v80` | `dfbbp_1` | 63, 6.0 | 63, 6.3 |
| `tt_025C_1v80` | `sdfxtp_2` | 63, 4.2 | 63, 4.5 |
| `tt_025C_1v80` | `edfxtp_1` | 63, 4.7 | 63, 4.5 |
| `tt_025C_1v80` | all twelve edges | 756 transients | 50.4 CPU-min |
| `ss_125C_1v62` | `dfxtp_1` | 63, 3.2 | 63, 3.2 |
| `ss_125C_1v62` | `dfxtp_4` | 63, 4.1 | 63, 4.1 |
| `ss_125C_1v62` | `dfrtp_2` | 63, 4.9 | 63, 4.8 |
| `ss_125C_1v62` | `dfbbp_1` | 63, 8.0 | 63, 7.6 |
| `ss_125C_1v62` | `sdfxtp_2` | 63, 5.1 | 63, 5.2 |
| `ss_125C_1v62` | `edfxtp_1` | 63, 5.8 | 63, 5.8 |
| `ss_125C_1v62` | all twelve edges | 756 transients | 61.8 CPU-min |
| `tt_125C_1v80` | `dfxtp_1` | 63, 2.6 | 63, 3.0 |
| `tt_125C_1v80` | `dfxtp_4` | 63, 3.4 | 63, 3.7 |
| `tt_125C_1v80` | `dfrtp_2` | 63, 4.1 | 63, 4.2 |
| `tt_125C_1v80` | `dfbbp_1` | 63, 6.8 | 63, 6.0 |
| `tt_125C_1v80` | `sdfxtp_2` | 63, 4.5 | 63, 4.4 |
| `tt_125C_1v80` | `edfxtp_1` | 63, 4.3 | 63, 4.2 |
| `tt_125C_1v80` | all twelve edges | 756 transients | 51.2 CPU-min |
| `tt_n40C_1v80` | `dfxtp_1` | 63, 3.5 | 63, 3.4 |
| `tt_n40C_1v80` | `dfxtp_4` | 63, 4.6 | 63, 4.4 |
| `tt_n40C_1v80` | `dfrtp_2` | 63, 5.3 | 63, 5.3 |
| `tt_n40C_1v80` | `dfbbp_1` | 63, 7.2 | 63, 6.8 |
| `tt_n40C_1v80` | `sdfxtp_2` | 63, 5.3 | 63, 4.7 |
| `tt_n40C_1v80` | `edfxtp_1` | 63, 5.0 | 63, 5.2 |
| `tt_n40C_1v80` | all twelve edges | 756 transients | 60.6 CPU-min |

`wotau latch --corner C --jobs 2` at commit 6ff7f9c took 2 transients a cell, latch and
level, 3 where the first run of about 1.2 ns did not reach 1 mV from the saddle.
Transients and CPU-seconds a cell, both levels, master then slave:

| cell | `tt_025C_1v80` | `ss_125C_1v62` | `tt_125C_1v80` | `tt_n40C_1v80` |
|---|---|---|---|---|
| `dfxtp_1` | 4, 6.2; 4, 5.7 | 4, 5.5; 4, 5.0 | 4, 6.2; 4, 5.1 | 4, 6.0; 4, 4.4 |
| `dfxtp_4` | 4, 6.5; 4, 5.1 | 4, 6.0; 6, 8.5 | 4, 6.3; 4, 7.1 | 4, 6.3; 6, 7.6 |
| `dfrtp_2` | 4, 6.6; 4, 6.8 | 6, 9.5; 6, 7.7 | 4, 7.0; 4, 6.6 | 4, 5.5; 6, 9.3 |
| `dfbbp_1` | 4, 8.7; 4, 8.3 | 6, 12.2; 6, 11.5 | 4, 8.4; 4, 8.5 | 4, 8.1; 6, 11.1 |
| `sdfxtp_2` | 4, 7.1; 4, 6.5 | 4, 7.3; 6, 8.4 | 4, 7.0; 4, 7.0 | 4, 6.8; 6, 9.6 |
| `edfxtp_1` | 4, 7.2; 4, 6.4 | 4, 6.5; 6, 10.5 | 4, 7.0; 4, 6.8 | 4, 6.8; 6, 8.5 |

All four corners took 224.0 CPU-minutes for the 48 edges, 3024 transients.
The first low-phase runs, each a balance and the steps of one side in full, took 2724
transients and 308.1 CPU-minutes for the 24 edges. The runs from the kept balances, 118
transients an edge (the nominal and both sides' 29 steps and 25 second passes), took 2832
transients and 300.4 CPU-minutes, 7.1 to 18.8 an edge: 69.6 at `tt_025C_1v80`, 85.6 at
`ss_125C_1v62`, 67.9 at `tt_125C_1v80` and 77.4 at `tt_n40C_1v80`.

### Tau over temperature

`python3 scripts/tau_sweep.py run --jobs 5 --corners ss_n40C_1v62 ss_000C_1v62 ss_n40C_1v80
ss_025C_1v62 ss_075C_1v62 tt_000C_1v80 tt_075C_1v80` at commit 8d41a33 measured `dfxtp_1` by
the same method at the seven sweep points that have no Liberty, on 5 cores of an 8-core
machine in 32 minutes of wall time; `python3 scripts/tau_sweep.py report` sets them beside
the four written corners in `reports/metastability/sweep.md` and `tau_over_temperature.png`.
The sweep's own points were fitted by the first rule, and the written corners' rows are
those of the window of nine resolved steps (section The fits of record), as the report
says. Pilot tau of D rising, and the fitted tau where the fit meets its rule (in ps):

| VDD, process | -40 C | 0 C | 25 C | 75 C | 125 C |
|---|---|---|---|---|---|
| 1.80 V, tt | 124 (fit 127.0) | 82 (fit 83.5) | 67 (fit 69.4) | 48 | 41 |
| 1.62 V, ss | 1706 | 609 | 372 | 189 (fit 193.8) | 120 (fit 122.1) |
| 1.80 V, ss | 293 | | | | |

Six of the 22 fits meet their rule (three of the 14 of the sweep's own points, three of
the 8 at the written corners). Tau is worst cold: at 1.80 V on typical devices the pilot
tau is three times larger at -40 C than at 125 C, and on slow devices at 1.62 V 14 times. At
slow 1.62 V and -40 C the slope of CK-to-Q against -ln d grows from 1.7 ns to 2.7 ns an
e-fold over the first three decades below 1 ps, and CK-to-Q of D rising reaches about 19 ns
before the steps turn irregular, so no single tau describes it and none is written. A first
run of the sweep, at commit daaba65, closed the balance's bracket with Q read 5 ns after the
edge whatever the pilot asked for; at the slow cold points Q then still showed its old value,
and CK-to-Q seemed to stop near 5 ns. The balance now closes the bracket again with the
pilot's longer decision time (*Design review table*, row "a bracket closed before the latch
resolved"). Each of the 14 edges that the sweep simulated took 81 to 128 transients (104
with one more closing of the bracket, 127 or 128 with two) and 4.0 to 27.3 CPU-minutes (the
two slow -40 C edges at 1.62 V 25.4 and 27.3, with decision times of 49.0 and 54.8 ns);
`wotau metastability` does not record CPU time, so the 8 edges at the written corners have
none. The fits at the typical corners miss on the shape of the curve: at the eight typical
edges that miss, the slope of the second decade below 1 ps is 4 to 18% above the first
decade's, and at the six fits that hold it is 1 to 4% above (`sweep.md`, the column of
slopes). Where the slope keeps growing, one tau over the whole region would be smaller than
the slope at the smallest offsets, which sets MTBF at long settling times, so such an edge
is left out rather than written with the smaller figure.

## MTBF

`wotau mtbf` computes the mean time between failures of a synchroniser from tau and T0 of
both data edges, read from a corner's Liberty (`--corner C`, the `define`d attributes of
`--cell`, `dfxtp_1` if left out) or given with `--tau RISE FALL --t0 RISE FALL`. It keeps
every quantity as a logarithm: ln MTBF = sum of t_i / tau_i - ln T0 - ln fc - ln fd - ln N,
where a chain (`--chain CELL ...`) gives each stage its own cell's tau and takes T0 of the
first flip-flop, the first flip-flop settles for `--first-budget-ps` (a clock period if left
out) and each later one for a period. Both data edges are computed and the one with the
smaller MTBF is signed off, which is not always the edge with the larger tau. It prints the
MTBF against chain length and fleet size (`--devices`), in s, hours or years, or as 10^X s
past the range of a double (never inf), and the settling time that `--target-years` needs;
`--csv` writes the same rows. `wotau/mtbf.py` also adds the failure rates of a design's
crossings and solves for a settling time. A Liberty whose cell lacks either edge's tau or T0,
or holds one that is not a number, is refused with exit 2, as is a rate, count or constant
that is not positive and finite.

At commit a748104, `python3 -m wotau mtbf --tau 200 200 --t0 100 100 --clock-hz 500e6
--data-hz 1e6 --first-budget-ps 1900 --stages 5 --fleet-stages 3 --devices 1 1e6` gives the
rows of the document titled "Metastability" (its section on the claims that ran when the
page loaded): 0.267 s for one flip-flop, 1.63 hours for two, 4.11 years for three and
9.05e4 years for four, and 130 s (2.16 minutes) for a million devices of three. The page
states tau, T0 and the 500 MHz clock; its 1 MHz data rate and the 100 ps that the first
flip-flop loses of its period are inferred, since its claims fix only their sum in the
exponent. On the written sign-off constants, `python3 -m wotau mtbf --corner ss_125C_1v62 --cell
dfrtp_2 --clock-hz 1e9 --data-hz 1e8 --first-budget-ps 500 --stages 3 --devices 1 1e6` on
the code of 7d72748 gives 0.00026 s for two flip-flops of `dfrtp_2` and 0.0137 s for three
(D falling is the worse edge, both edges signing off at tau_slave 252.3 ps), and 12007 ps
of settling for ten years over a million devices. It prints the fit's tau and T0 beside the
sign-off ones, and the cell's condition: the constants hold with CLK high for 437.6 ps or
longer, which the 500 ps high phase of this clock meets. Only the constants that a Liberty
carries can be used this way: both edges are written for `dfbbp_1` at `tt_025C_1v80`, `dfrtp_2` at `ss_125C_1v62`, `dfrtp_2` and
`edfxtp_1` at `tt_125C_1v80`, and `edfxtp_1` at `tt_n40C_1v80`; `dfxtp_1` carries D rising
alone at three corners, which the command refuses.

## Extraction

`wotau extract` runs Magic on each cell's layout and writes `netlists/<cell>.spice`. The
devices and resistors come from Magic's `extresist`, and every capacitor from Magic's
C-only extraction of the same layout, spread over each net's subnodes. Every net's total
and every coupling is checked against the C-only extraction (0.5% or 0.005 fF) before
a netlist is written. The resistors follow a rule written from the device models, the
cells' LEF and Magic's technology file: the rails' metal and the wells are the pins, so
they carry no resistance, and the licon and diffusion resistors are left out where the
model already holds the source and drain resistance. *Extraction*, section Resistors,
gives the rule, its reasons and how it was reached.

`reports/extraction/` holds what the rule does: `capacitance.md` (every net's total and
every large coupling, before, now and C-only), `resistance.md` (each class's share of
the resistance between a port and its devices), `variants.md` (CK-to-Q of the six cells
on each variant of the netlist) and `latch.md` (the master latch of `dfxtp_1` near its
balance point), each with the command and commit that made it.

## Using the Liberty in Yosys and OpenSTA

The library is named `wotau_sky130_fd_sc_hd__tt_025C_1v80`, which tells it apart from the
kit's library of the same corner. Its cells keep the kit's cell and pin names, and it
holds the six flip-flops only. Map the flip-flops of a design with Yosys's `dfflibmap`:

    mkdir -p build
    yosys -p 'read_verilog examples/sync2.v; synth -top sync2; dfflibmap -liberty lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib; opt_clean; stat; write_verilog -noattr build/sync2_mapped.v'

On the two-flop synchroniser of `examples/sync2.v`, Yosys 0.69 at commit 68632d0 printed:

    Mapping DFF/DLATCH cells in module `\sync2':
      mapped 2 $_DFF_P_ cells to \sky130_fd_sc_hd__dfxtp_1 cells.
    ...
            2 cells
            2   sky130_fd_sc_hd__dfxtp_1

OpenSTA reads structural Verilog, so it times the netlist that Yosys wrote, not the RTL.
Put the Liberty, the netlist and a clock in a script, for example `build/sync2_sta.tcl`.
`examples/` has no SDC yet, so the script makes the clock itself:

    read_liberty lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog build/sync2_mapped.v
    link_design sync2
    create_clock -name clk_dst -period 10 [get_ports clk_dst]
    report_checks

Run it with `sta -no_init -exit build/sync2_sta.tcl`. OpenSTA 3.1.0 at commit 68632d0
reported the path from the first flip-flop to the second (times in ns):

       0.00    0.00 ^ _0_/CLK (sky130_fd_sc_hd__dfxtp_1)
       0.30    0.30 v _0_/Q (sky130_fd_sc_hd__dfxtp_1)
       0.00    0.30 v _1_/D (sky130_fd_sc_hd__dfxtp_1)
    ...
      -0.12    9.88   library setup time
    ...
               9.58   slack (MET)

Do not read the kit's Liberty of the same corner in the same session. With both read,
OpenSTA 3.1.0 linked each instance to the library read first and timed it with the
tables of the library read last, in either order.

### A design with logic gates

The WOTAU Liberty holds the six flip-flops only, so the gates of a design
(`sky130_fd_sc_hd__buf_2`, `inv_1` and so on) must come from the kit's Liberty, which
holds the six flip-flops as well, under the same names. Cut them out of a copy of the
kit's file first:

    python3 scripts/kit_without_flops.py --corner tt_025C_1v80

The script writes `build/kit/sky130_fd_sc_hd__tt_025C_1v80_without_flops.lib`, in which
every byte but the six cell groups is the kit's, and prints what it removed. It refuses a
corner that the kit does not ship, and a kit file that lacks one of the six cells or
holds one twice. Then read the WOTAU Liberty and the cut file, in either order:

    read_liberty lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib
    read_liberty build/kit/sky130_fd_sc_hd__tt_025C_1v80_without_flops.lib
    read_verilog tests/cases/kit_without_flops/sync2_gates.v
    link_design sync2_gates
    create_clock -name clk_dst -period 10 [get_ports clk_dst]
    set_propagated_clock [all_clocks]
    report_checks -format full_clock_expanded -fields {slew cap} -digits 4

`sync2_gates.v` is a two-flop synchroniser of `dfxtp_1` with a `buf_2` on the clock and
two `inv_1` between the flip-flops. At commit abf863d OpenSTA 3.1.0 timed it as follows
(CK-to-Q of the first flip-flop with Q falling, setup of the second with D falling):

| read first | read last | flip-flops linked to | their tables from | CK-to-Q | setup | slack |
|---|---|---|---|---|---|---|
| WOTAU | cut kit | WOTAU | WOTAU | 311.2 ps | 113.0 ps | 9.5115 ns |
| cut kit | WOTAU | WOTAU | WOTAU | 311.2 ps | 113.0 ps | 9.5115 ns |
| WOTAU | whole kit | WOTAU | kit | 283.0 ps | 100.4 ps | 9.5535 ns |
| whole kit | WOTAU | kit | WOTAU | 311.2 ps | 113.0 ps | 9.5115 ns |

The CK-to-Q and setup values match a bilinear interpolation of each file's tables by hand
(`tests/test_kit_without_flops.py` checks the links and the tables' source in all four
orders). With the whole kit, the flip-flops' CLK pin capacitance also comes from the
library read last, so the clock buffer's delay moves too, and `report_dcalc` heads the
kit's figures with the name of the WOTAU library, to which the instance is linked. If
you read the WOTAU Liberty alone, OpenSTA makes black boxes of the gates (`Warning 198`),
reports `No paths found.` and still exits 0, so check the link warnings.

The kit ships no Liberty at `ss_125C_1v62` or `tt_125C_1v80`, so there are no gate tables
at the new corners, and WOTAU does not characterise gates. A crossing whose chain holds
only the six flip-flops on an ideal clock needs none: read the corner's WOTAU Liberty
alone. Gates between the stages or on the clock can only be timed with a shipped
corner's tables, for example the cut file of `ss_100C_1v60` beside the WOTAU Liberty of
`ss_125C_1v62`. OpenSTA then times the gates at 1.60 V and 100 C and the flip-flops at
1.62 V and 125 C, with no scaling between them, because neither file holds `k_` factors.
That is an approximation, and you must state it with your result. On the design above at
commit abf863d it gave a CK-to-Q of 505.9 ps, inverters of 59.3 and 50.2 ps, a setup of
202.1 ps and a slack of 9.1824 ns, in either order.

## What is measured

The clock is a linear ramp whose 20-80% time is the table's input transition, the shape
of the kit's `ramp` driver waveform. Delay runs from clock 50% to output 50%, and
transition from output 20% to 80%, with the thresholds read from the kit's header. Each
output is loaded by an ideal capacitor. All points of a table run in one ngspice control
loop, and each point gives both output edges.

The tables use the kit's own 7 x 7 index. The transient's largest step is 2 ps, because
ngspice's `meas` interpolates between time points and a coarser step stretches the
measured transitions. On this index the worst bilinear interpolation error at the
midpoints is 0.33 times signoff's between-point bound of 5% or 2 ps (`cell_fall`), as
`python3 scripts/index_study.py --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
found at commit deb8caf (`reports/index-study/`).

Pin capacitance is the charge into the pin over a full swing, divided by VDD, measured
with the clock low and the other inputs at rest (D, SCD and SCE low, DE, RESET_B and
SET_B high).

The other inputs take the levels that the kit's `ff` group implies. RESET_B and SET_B
rest inactive, SCE is low and DE high for the CK-to-Q tables, and a side pin on which the
stored value does not depend rests low.

Setup and hold are the data times at which CK-to-Q has grown by 10% over its value with
the data far from the edge, found by Brent's method to 0.1 ps on the kit's 3 x 3 index,
one ngspice process a table. Near the data time where Q stops storing, CK-to-Q grows as
a - tau ln(t - t_b), so the search scores each run as 1 - exp(1 - r), r being the
push-out over its limit. The score rises smoothly to 1 as the data nears that cliff and
is 1 where Q is not stored, so the cliff is no jump. A step shorter than 0.1 ps is
lengthened to just under 0.1 ps, which ends a search that creeps toward the root from
one side. A point may take 12 evaluations, or, from a bracket wider than 51.2 ps, the
halvings that bring it down to 0.1 ps and 3 more (15 for the first bracket of 265 ps at
`tt_025C_1v80`). Where the safe side leaves Q where it was (DE falling before
the clock, DE rising after it), Q must instead stay within 10% of the swing. SCE and DE
are searched for both levels they make the cell store, and the greater value is written.
Each evaluation stores Q's old level with a 1 ns clock pulse, moves the other pins as data
launched by that pulse would move, leaves the cell quiet for 1 ns, and ends 1 ns after the
measured edge's last input move, at a 2 ps largest step; at a corner whose index reaches
slower transitions these windows stretch (New corners, above). The document *Setup and hold
definition* gives the definition, the study that chose it among push-outs of 1, 2, 5 and
10% (section The definition study), the stimulus of each pin, the search and the own
check that CI runs on every written table at `tt_025C_1v80` and on a fixed sample at the
new corners (section The own check, `tests/test_constraint_check.py`).

Four tests check these measurements against a second simulation of their own.
`tests/test_capacitance.py` integrates each pin's small-signal capacitance over its DC
level. At commit 3b76e16, `python3 -m pytest -s tests/test_capacitance.py` printed
agreement within 0.1% for all four pin capacitances, and the test fails beyond 1%.
`tests/test_scd_setup.py` searches the SCD setup of `sdfxtp_2` (SCD rising, CLK and SCD at
10 ps) with the product's code and runs the cell again in a deck of its own at nine
setups around the result. `tests/test_dfxtp_hold.py` does the same for the D hold of
`dfxtp_1` (D rising, nine holds), and `tests/test_edfxtp_glitch.py` for the DE setup of
`edfxtp_1` against the glitch bound (DE falling with D low and Q stored high, the first
of that table's two cases, seven setups). Each of the three tests fails beyond 1 ps. At
commit 5445a8c, `python3 -m pytest -q -s -p no:cacheprovider tests/test_scd_setup.py
tests/test_dfxtp_hold.py tests/test_edfxtp_glitch.py` printed:

| test | product | second simulation |
|---|---|---|
| SCD setup of `sdfxtp_2` | 169.60 ps | 169.47 ps |
| D hold of `dfxtp_1` | -32.46 ps | -32.46 ps |
| DE setup of `edfxtp_1` (glitch bound) | 185.66 ps | 185.61 ps |

The DE case is not written on its own, because the table holds the greater of its two
cases. signoff's `arcs` check re-simulates every delay and slew table on and between the
grid points, so the project has no test of its own for those.

## Figures of record

All figures below are of `lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib`, which `python3 -m
wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full4` wrote at commit da11421 on the netlists
that the extraction rule gives (*Extraction*, section Resistors), with the setup and hold
tables of `edfxtp_1` written again at commit ba4bbb5 (`reports/constraint-search/`). The
signoff run of the clean-clone CI at commit b2601bb (Sign-off and CI, below) judged it and
ended `SIGNOFF PASS wotau: 7 passed; not applicable: spec, goals`, and `reports/flow-check/`
holds `python3 -m wotau compare --corner tt_025C_1v80` on that run, at commit 4e52a22, whose
Liberty is the same file: `summary.md`, and for
each arc class a CSV of the signed errors and a PNG histogram of them (`delay_rise.png`,
`delay_fall.png`, `transition_rise.png`, `transition_fall.png`, `setup_rise.png`,
`setup_fall.png`, `hold_rise.png` and `hold_fall.png`). The D setup of `edfxtp_1` had been
missing from the file until commit ba4bbb5, because its search found no bracket within 12
evaluations at one point.

Kit median error of delays and slews against the kit's tables (signoff's `reference`,
bound 10%), before and after the netlists were extracted again. Before is `signoff run
signoff/wotau.toml` at commit 8a0b28c on the tables of commit 1077aee, with its cell
medians from `wotau compare` at commit 86de5ed; after is the run above. Each report gives
its whole command in its first line.

| cell | delays and slews, before | after | setup and hold, before | after |
|---|---|---|---|---|
| `dfxtp_1` | 9.16% | 7.20% | 18.35% | 12.51% |
| `dfxtp_4` | 8.00% | 2.13% | 18.22% | 12.33% |
| `dfrtp_2` | 9.73% | 7.90% | 20.92% | 14.58% |
| `dfbbp_1` | 8.32% | 6.88% | 18.82% | 15.19% |
| `sdfxtp_2` | 11.06% | 4.87% | 13.99% | 12.23% |
| `edfxtp_1` | 6.99% | 8.87% | 16.71% | 17.69% |
| six cells, pooled | 9.08% (1372 entries) | 6.03% (1372 entries) | 17.23% (324) | 13.27% (324) |

The pooled delays and slews are signoff's gated figure. The setup and hold median is
signoff's `kit_median_error_tt_025C_1v80_constraints_pct`, which has no bound; over the
five cells other than `dfxtp_1`, on which the definition was chosen, it is 13.70% (17.02%
before). The median of CK-to-Q delay, transition, setup and hold pooled, the four classes
that the specification names, is 7.05% over 1696 entries (10.33% over 1696 before). The D
setup of `edfxtp_1`, now written, moved the setup and hold medians from the 13.01%
over 306 entries and 14.57% for `edfxtp_1` of the file at commit 68632d0. Only
the first is a gate, because the kit's setup tables lie near the pass/fail edge, and
matching them would mean writing setups inside the metastable window (*Setup and hold
definition*, section The definition study).

The output transitions are still slower than the kit's (rise +11.2% and fall +2.7% at the
median over the six cells, against +26.0% and +12.0% before, the rows "rule" and "before"
of `reports/extraction/variants.md`, which `python3 scripts/extraction_variants.py` wrote
at the commit that the report names). That report shows how each part of the netlist
moves the CK-to-Q tables. The master latch of
`dfxtp_1` resolves a little more slowly on the new netlist: near its balance point the
difference between CK-to-Q at 1 ps and at 0.01 ps grew by 2.9% (D rising) and 5.7% (D
falling), by `python3 scripts/latch_probe.py` at commit 16c0681
(`reports/extraction/latch.md`).

At the new corners no kit table judges the figures, and signoff's `arcs` holds every
delay and slew table to fresh ngspice runs within 5% or 2 ps. `python3
scripts/corner_summary.py` at commit a901752 sets some figures of the six cells at the
three corners side by side (`reports/new-corners/summary.md`). For `dfxtp_1`:

| figure (fastest edges) | `tt_025C_1v80` | `ss_125C_1v62` | `tt_125C_1v80` |
|---|---|---|---|
| CK-to-Q rise, 0.5 fF | 277.8 ps | 443.4 ps | 275.3 ps |
| CK-to-Q rise, last load of the index | 1486.8 ps at 0.162 pF | 3758.7 ps at 0.346 pF | 1420.6 ps at 0.171 pF |
| D setup, rise and fall | 76.1 and 115.6 ps | 141.2 and 203.5 ps | 75.6 and 104.2 ps |
| D hold, rise and fall | -32.4 and -34.5 ps | -68.7 and -49.3 ps | -34.1 and -30.6 ps |

At `ss_125C_1v62` CK-to-Q at light load is 1.58 to 1.69 times its value at
`tt_025C_1v80` on the six cells, and the D setups at the fastest edges 1.54 to 1.88
times. At 1.80 V the typical devices hardly slow down from 25 C to 125 C: CK-to-Q at
light load moves by -3.6% to +1.2%, and the D setup of D falling is 7% to 13% smaller at
125 C on the five cells that have it at both corners. `tt_125C_1v80` is therefore no slow
corner for setup; `ss_125C_1v62` is.

## Benchmark

`python3 -m wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full4` at commit
da11421 wrote the Liberty in `lib/` (copied from `build/full4`). It ran 99 ngspice
processes and 3291 transients in 7272 CPU-s, 121.2 CPU-minutes, and took 25 minutes with 6
workers on an 8-core machine that ran other ngspice jobs beside it for part of that time.
CPU-minutes of each cell and arc class:

| cell | CK-to-Q | setup | hold | capacitance | all | transients |
|---|---|---|---|---|---|---|
| `dfxtp_1` | 3.3 | 2.3 | 2.3 | 0.04 | 7.9 | 304 |
| `dfxtp_4` | 4.1 | 2.9 | 3.1 | 0.05 | 10.2 | 300 |
| `dfrtp_2` | 4.4 | 3.2 | 3.4 | 0.07 | 11.1 | 292 |
| `dfbbp_1` | 12.5 | 4.3 | 5.4 | 0.12 | 22.3 | 366 |
| `sdfxtp_2` | 4.6 | 14.1 | 15.5 | 0.11 | 34.3 | 1032 |
| `edfxtp_1` | 4.6 | 14.0 | 16.7 | 0.06 | 35.4 | 997 |
| total | 33.6 | 40.8 | 46.4 | 0.43 | 121.2 | 3291 |

That is above the budget of 110 CPU-minutes for a corner (*WOTAU: the plan*, section 15).
The same command took 101.5 CPU-minutes at commit 1077aee on the earlier netlists. The
netlists now hold three to four times the capacitors, because every capacitor of the
C-only extraction is spread over the subnodes of its net, and each transient costs more.
The figure was taken beside other work. Run again with `taskset -c 2-7 python3 -m wotau
characterise --corner tt_025C_1v80 --jobs 6 --out build/full5` at commit 95bfb03, on six
cores of their own while CI ran on the other two, the corner took 6799 CPU-s (113.3
CPU-minutes) and wrote the same Liberty but for its first line. `signoff/pending`
carries the budget as `budget:corner-cpu`.
`reports/flow-check/benchmark.md` holds the command's own table of every job.

The new corners ran side by side at commit ec690b1, on the same 8-core machine:
`python3 -m wotau characterise --corner ss_125C_1v62 --jobs 5 --out build/ss125` and
`python3 -m wotau characterise --corner tt_125C_1v80 --jobs 2 --out build/tt125`, whose
Liberty files are the ones in `lib/`. Both ran 99 ngspice processes.

| corner | transients | CPU-minutes | wall time | workers | against 110 CPU-minutes |
|---|---|---|---|---|---|
| `tt_125C_1v80` | 3370 | 102.0 | 51 minutes | 2 | within |
| `ss_125C_1v62` | 3549 | 326.2 | 67 minutes | 5 | three times over |

CPU-minutes of each cell and arc class at `ss_125C_1v62`:

| cell | CK-to-Q | setup | hold | capacitance | all | transients |
|---|---|---|---|---|---|---|
| `dfxtp_1` | 7.5 | 6.9 | 7.3 | 0.06 | 21.8 | 320 |
| `dfxtp_4` | 9.6 | 8.2 | 8.3 | 0.08 | 26.3 | 314 |
| `dfrtp_2` | 10.4 | 8.3 | 8.7 | 0.14 | 27.5 | 307 |
| `dfbbp_1` | 32.2 | 12.9 | 15.2 | 0.29 | 60.6 | 397 |
| `sdfxtp_2` | 14.3 | 39.6 | 40.6 | 0.30 | 94.8 | 1127 |
| `edfxtp_1` | 14.2 | 41.0 | 40.0 | 0.16 | 95.3 | 1084 |
| total | 88.1 | 117.0 | 120.1 | 1.03 | 326.2 | 3549 |

and at `tt_125C_1v80`:

| cell | CK-to-Q | setup | hold | capacitance | all | transients |
|---|---|---|---|---|---|---|
| `dfxtp_1` | 2.5 | 2.1 | 2.3 | 0.02 | 6.9 | 297 |
| `dfxtp_4` | 3.2 | 2.6 | 2.8 | 0.03 | 8.6 | 305 |
| `dfrtp_2` | 3.5 | 2.5 | 2.7 | 0.05 | 8.8 | 289 |
| `dfbbp_1` | 9.9 | 3.9 | 4.7 | 0.10 | 18.6 | 378 |
| `sdfxtp_2` | 3.8 | 11.9 | 13.3 | 0.08 | 29.1 | 1056 |
| `edfxtp_1` | 4.0 | 12.8 | 13.2 | 0.05 | 30.1 | 1045 |
| total | 26.9 | 35.8 | 38.9 | 0.33 | 102.0 | 3370 |

A transient at `ss_125C_1v62` costs about three times one at `tt`: the kit's index there
reaches 5 ns input transitions (full ramps of 8.3 ns) and 0.35 pF, the windows are 3.33
times as long, and the largest step stays 2 ps. `signoff/pending` carries the figure as
`budget:corner-cpu`. The number of transients hardly moves: 3549 against 3291 at
`tt_025C_1v80`. `reports/new-corners/` holds each command's own table of every job.

`python3 -m wotau characterise --corner tt_n40C_1v80 --jobs 4` at commit 3916220 wrote
`lib/wotau_sky130_fd_sc_hd__tt_n40C_1v80.lib` on 4 cores of the same machine while the tau
sweep ran on 3 others: 99 ngspice processes, 3420 transients and 7355 CPU-s (122.6
CPU-minutes, against 121.2 and 113.3 at `tt_025C_1v80` and the budget of 110) in 31 minutes
of wall time. `reports/corners/tt_n40C_1v80.md` holds the command's own table. Its
metastability constants came afterwards from `wotau metastability --corner tt_n40C_1v80
--cells dfxtp_1 --jobs 2` at commit a9af46a, which wrote the file again; the file's second
line names the characterisation run.

When the shorter constraint deck came in, `wotau characterise --corner tt_025C_1v80
--jobs 6 --out build/full2` at commit 1077aee wrote every setup and hold again on the
earlier netlists. Against the tables of commit 5b23443, `python3 scripts/constraint_diff.py
5b23443:lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib
lib/wotau_sky130_fd_sc_hd__tt_025C_1v80.lib` at commit 12981d1 found a median move of
0.14 ps and a largest move of 1.55 ps (`reports/constraint-rewrite/diff.md`).
`reports/constraint-rewrite/README.md` names the cause of each move beyond 0.5 ps.

## Sign-off and CI

`signoff/wotau.toml` names the four corners, the six cells, the extracted netlists (`netlists/`, so
the netlist that is characterised is the one that is judged), the rebuilt sample and the
faults. `signoff/wotau.limits.toml` is the locked specification and must stay equal to
its source. `.ci/run` installs `git` and `patch` with apt-get where they are missing, checks
the tools and prints the versions of ngspice, Magic, OpenSTA and Yosys, installs the Python
packages, runs the README's main job (which rebuilds the `dfxtp_1` sample into
`build/rebuilt/`) and then its test command, runs the held-out gate at every written corner,
measures tau_latch and tau_slave of `dfxtp_1` at `tt_025C_1v80` again and holds each of its
fitted taus to within 1/1.5 to 1.5 times tau_latch (`wotau latch --check`), runs signoff, and prints `signoff/pending` and signoff's verdict whatever signoff ended with.
It fails if the verdict is not `SIGNOFF PASS` or `SIGNOFF OPEN`, if a fit misses the held-out
gate, if tau_latch or tau_slave moved or a fitted tau of `dfxtp_1` is grossly unlike tau_latch, or if `python3 -m wotau.pending` finds a pending row that names an accuracy gate (the kit
median, the held-out offsets, or the replay's comparison with STA). `build/rebuilt/` is what
CI rebuilds from ngspice, and `lib/rebuilt/` is the committed sample that signoff's `rebuilt`
check compares it with.

On a clean clone of commit f4efb6f, with a copy of the shared folder beside it, an empty
`HOME` and `taskset -c 0,1` (two cores), `.ci/run` passed in 2855 s (47.6 minutes), within
the 55 minutes that *WOTAU: the plan* (section 15) allows on two cores. The main job took
425.8 CPU-s, the tests 894 s (839 passed), the held-out gate ran the 21 fits at the four
corners and every offset passed, and signoff's `logic` took 86 s, `arcs` 129 s and the
faults 1243 s. signoff ended `SIGNOFF PASS wotau: 7 passed; not applicable: spec, goals`,
with every fault caught on the values in the table below, and recorded the constraints
median at `tt_025C_1v80` as 13.265%. The faults take the largest share: the planted master
latch fault balances and steps `dfxtp_1` at `ss_125C_1v62` again. The own check of the
written setup and hold tables is the longest test: `wotau check-constraints --corner C
--jobs 2` at commit cebcf1c took 191 CPU-s at `tt_025C_1v80`, 552 at `ss_125C_1v62` and 196 at
`tt_125C_1v80` (every table passed), and its test at `tt_n40C_1v80` took 208 s on one core
at commit a748104. The commits after f4efb6f change the tau sweep's slow points, the
balance's second closing of its bracket (which moved no written figure: `dfbbp_1` at
`ss_125C_1v62` came out the same), reports and docs; the closing note of the session gives
the clean-clone run of the last commit. The same run on a clean clone of commit 286c8a8
took 3512 s (58.5 minutes), past the 55, while the neighbour study and a metastability
benchmark ran on the other six cores of the machine: every step took 20 to 30% longer than
at f4efb6f (the tests 1013 s for 877, the faults 1621 s), so the figure is only good on a
machine that runs nothing else. On the same machine with nothing else running, a clean
clone of commit b5ee07c took 3587 s (59.8 minutes): the rebuilt sample ran 4 minutes 41
seconds against 3 minutes 25 at f4efb6f for the same work, so the machine ran slower that
day, and the tests took 1129 s. CI therefore takes the fallback that *WOTAU: the plan*
(section 15) names for a term that grows: at the three new corners the own constraint
check runs its fixed sample, every table of `dfxtp_1` and the first table of each other
cell, 9 of 36 tables a corner, which took 100 s for the three corners on two cores against
most of the tests' time before. `signoff/pending` carries the rest as
`ci:own-check-sample`.

On a clean clone of commit b01f8c9 (tau_slave, the low phase and the sign-off constants
that hold past the falling edge), with a copy of the shared folder beside it, an empty
`HOME`, `taskset -c 0,1` and nothing else running, `.ci/run` passed in 2053 s (34.2
minutes). The main job took 412.5 CPU-s, the tests 520 s (1113 passed), the held-out gate
ran the 24 fits at the four corners and every offset passed, `wotau latch --check` passed
tau_latch and tau_slave of `dfxtp_1` at both levels and its D rising fit (0.962 of
tau_latch) and listed D falling, which has no fit, by its pending row, and signoff's
`logic` took 93 s, `arcs` 142 s and the faults 754 s (20 of 20). signoff ended `SIGNOFF
PASS wotau: 7 passed; not applicable: spec, goals`.

The faults under `tests/faults/` are deliberate test bugs, each planted by signoff in a
copy of the project, whose build remakes only what the patch touches. Four must make
signoff's `arcs` fail. Three of them are in the writer and are built with `wotau liberty`
from the committed figures: CLK-to-Q rise and fall tables swapped, setup and hold tables
swapped, and the CK-to-Q tables of Q and Q_N written under each other's pin on
`dfbbp_1`. The fourth measures the transition from 10% to 90% instead of the header's
thresholds, and its build runs the CK-to-Q tables of `dfxtp_1` again with
`--update --tables ckq`. Two must make an own test fail. The constraint search writing the unsafe end
of its last bracket moves each value by at most 0.1 ps, under any check of the written
tables, so `tests/test_constraint.py` must catch it. A data ramp that starts at the data
time instead of crossing 50% there moves every setup and hold by half a ramp while the
cell still works, and the product's own check runs the same deck, so
`tests/test_scd_setup.py` must catch it against its second simulation. Seven more are in
the metastability constants and are built by `wotau metastability --corner tt_025C_1v80
--refit --check`, which fits the committed points again, writes the Liberty into a scratch
folder and must fail on a figure: the tau fit taking log10 of the offset in place of its
natural logarithm (the refit's tau), T0 without its factor 2 (the refit's T0), the writer
putting T0 in ns where the condition says ps (the T0 that the Liberty reads back), the floor
read from the first pass alone (the floor's k), the sign-off tau taken from the fit alone,
the sign-off tau without tau_slave (the sign-off tau), and the sign-off line through the
held-high steps alone, the low phase ignored (T0_s). The next is in
the header of a new corner: it keeps the temperature of the shipped corner that the
header is read from (100 C for `tt_125C_1v80`), is built by `wotau liberty --corner
tt_125C_1v80` with no ngspice, and must make signoff's `liberty` item
`tt_125C_1v80/conditions` fail. Two latch faults are in
the netlist of `dfxtp_1`: the pfet of the master latch's feedback inverter (X9) and the
pfet of the slave latch's (X17), each at twice its drawn length. Their command, `wotau latch
--corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1 --check --jobs 2`, measures both
latch taus of the patched cell again in seconds and must fail: tau_latch 108.08 ps against
the committed 72.22 ps, and tau_slave 100.17 ps against 68.84 ps, which makes the sign-off
tau of D rising 100.17 ps in place of 72.22 ps. Four
more are in the MTBF arithmetic and must make `tests/test_mtbf.py` fail, each on a value:
the exponential evaluated directly in a double (ln MTBF comes out infinite at tau 10 ps with
an exponent of 990), the number of devices multiplying the MTBF instead of dividing it, the
better data edge signed off instead of the worse, and one tau for every stage of a mixed
chain.

In the CI run of b01f8c9, signoff's lock, rebuilt, liberty (88 items, 22 a corner), reference
(the three new corners noted as not compared, since the kit ships no cell there), logic (28),
arcs (440) and faults (20 of 20) passed. Each fault was caught on a value; signoff quotes
the printed text, and the figures in parentheses of the metastability rows come from the
same commands on a patched copy of the same tree:

| fault | build | caught by |
|---|---|---|
| `ckq_rise_fall_swapped` | `wotau liberty` | `arcs`: `dfxtp_1` CLK-Q fall slew, table 54.86 ps, ngspice 31.55 ps |
| `transition_10_90` | `--update --tables ckq` on `dfxtp_1` | `arcs`: `dfxtp_1` CLK-Q fall slew, table 45.94 ps, ngspice 31.55 ps |
| `setup_hold_swapped` | `wotau liberty` | `arcs`: `dfxtp_1` setup CLK-D fall, table -237.8 ps, the cell still fails at -225.9 ps |
| `qn_under_q` | `wotau liberty` | `arcs`: `dfbbp_1` CLK-Q fall delay, table 1006 ps, ngspice 929.8 ps (+8.2%, 46.5 ps allowed) |
| `constraint_unsafe_end` | none | `tests/test_constraint.py`: the written value misses the push-out |
| `data_ramp_from_data_time` | none | `tests/test_scd_setup.py`: SCD setup disagrees with the second simulation |
| `new_corner_header_temperature` | `wotau liberty --corner tt_125C_1v80` | `liberty`: `tt_125C_1v80/conditions`, the file states temperature 100 and the corner has 125 |
| `tau_log10` | none | `wotau metastability --refit --check` printed "tau_ps None, committed 69.447": with a tau ln 10 times too large the refit's decision time falls short, so every fitted edge comes back missed |
| `t0_factor_2` | none | `wotau metastability --refit --check` printed "t0_ps 6.0593" (`dfxtp_1` D rising, committed 12.1187 ps) |
| `t0_unit` | none | `wotau metastability --refit --check` printed "the Liberty's t0_s_ps" (0.02092 ps read back from the Liberty against 20.92 ps in the results file) |
| `floor_first_pass` | none | `wotau metastability --refit --check` printed "floor_k 24, committed 14" (`dfxtp_1` D rising, its floor moved into the noisy steps and its fit lost) |
| `signoff_fit_alone` | none | `wotau metastability --refit --check` printed "tau_s_ps 69.447" (`dfxtp_1` D rising, committed 72.220 ps, the cell's tau_latch) |
| `slave_tau_ignored` | none | `wotau metastability --refit --check` printed "tau_s_ps 71.173" (`dfxtp_4` D rising, committed 111.978 ps, the cell's tau_slave) |
| `low_phase_ignored` | none | `wotau metastability --refit --check` printed "t0_s_ps 12.264" (`dfxtp_1` D rising, committed 20.923 ps, set by the low phase) |
| `master_latch_feedback` | none (the check simulates) | `wotau latch --check` printed "FAIL  sky130_fd_sc_hd__dfxtp_1 master D low: master tau 108" (108.081 ps against the committed 72.219 ps, 0.605 ps allowed) |
| `slave_latch_feedback` | none (the check simulates) | `wotau latch --check` printed "FAIL  sky130_fd_sc_hd__dfxtp_1 slave D low: slave tau 100" (100.172 ps against the committed 68.841 ps, 0.605 ps allowed) |
| `mtbf_direct_exponential` | none | `tests/test_mtbf.py` printed "not a finite logarithm" (ln MTBF inf at tau 10 ps) |
| `mtbf_fleet_multiplied` | none | `tests/test_mtbf.py` printed "a fleet of 10 gave" (ln MTBF 10.98 against 8.68 for one device) |
| `mtbf_better_edge` | none | `tests/test_mtbf.py` printed "worse edge rise of" (rise at ln MTBF 30.5 against fall at 29.5) |
| `mtbf_one_tau` | none | `tests/test_mtbf.py` printed "by hand 14.6911" (11.6910 with the first stage's tau for both) |

## Layout

| folder | holds |
|---|---|
| `wotau/` | the package: `kit.py`, `corner.py`, `extract.py`, `ngspice.py`, `nldm.py`, `stimulus.py`, `constraint.py`, `capacitance.py`, `metastability.py`, `results.py`, `liberty.py`, `characterise.py`, `table.py`, `compare.py`, `pending.py`, `mtbf.py`, `cli.py` |
| `results/` | the metastability figures and steps of each corner |
| `decks/` | ngspice deck templates and Magic's extraction script |
| `netlists/` | the extracted RC netlists, one a cell |
| `lib/` | the written Liberty, and in `lib/rebuilt/` the committed sample that CI compares with its rebuild in `build/rebuilt/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the user guide, the extraction guide, the setup and hold definition and the review table |
| `reports/` | short reports of studies and the flow check, each with the command and commit that made it |
| `scripts/` | the index study, the constraint definition study, the CK-to-Q scan, the constraint point study (`constraint_point.py`, which searches points again with a deck time changed), the setup and hold comparison of two Liberty files (`constraint_diff.py`), a copy of the kit's Liberty without the six flip-flops (`kit_without_flops.py`), the extraction reports (`extraction_report.py`, `extraction_variants.py`, `latch_probe.py`), the tau sweep over temperature and voltage (`tau_sweep.py`) and the study of a lengthened latch feedback transistor (`latch_feedback_study.py`) |
| `tests/` | tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
