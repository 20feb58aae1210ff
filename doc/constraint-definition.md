# Setup and hold definition

WOTAU writes `setup_rising` and `hold_rising` tables of every data pin (D, SCD, SCE and
DE) against a rising CLK. A written
value is the data time at which the flip-flop's CK-to-Q has grown by 10% over the same
arc's CK-to-Q with the data far from the clock edge. Setup and hold share this one
criterion, for both data edges, and every later pin, cell and corner takes it unchanged.
You can therefore read a written setup as a promise to STA: data that meets it with zero
slack launches the next stage at most 10% later than the CK-to-Q table says.

## What a value means

| quantity | definition |
|---|---|
| setup | time from D's 50% crossing to CLK's 50% crossing (data before the clock is positive) |
| hold | time from CLK's 50% crossing to D's 50% crossing (a data change after the clock is positive) |
| nominal CK-to-Q | CLK 50% to Q 50% with the data 1 ns plus half the two input ramps away, on the safe side, measured once for each CLK transition at the fastest D transition |
| push-out | CK-to-Q at the written value over the nominal, less one |
| `rise_constraint`, `fall_constraint` | D rising, D falling |
| index | the kit's 3 x 3 grid, `related_pin_transition` (CLK) by `constrained_pin_transition` (D) |

For setup, the new value must be taken: Q leaves its old level at the measured edge. For
hold, the old value must be kept: Q takes the value that D held before its change. A run
in which Q does not end within 10% of the swing of the level it should reach counts as
an infinite push-out. Q is loaded by 0.5 fF, the lightest load of the kit's CK-to-Q
index. The inputs are linear ramps timed by their 20-80% transition, the shape of the
kit's `ramp` driver waveform, and the thresholds come from the kit's header.

The safe side is earlier data for setup and a later data change for hold, so in both
tables a larger value is safer, whatever its sign.

## The testbench

Each evaluation is one transient of the cell with every pin driven by a linear ramp.

| time | event |
|---|---|
| 0.2 ns | storing edge: CLK rises in 20 ps (full swing) and stays high for 1 ns |
| 0.1 ns after that edge | the pins move from the levels that stored Q's old state to their levels for the measured edge, each with the constrained pin's own ramp |
| after the moves and the clock's fall | a quiet gap of 1 ns, then the earliest data transition the deck allows (the nominal's) |
| t1 | the measured edge's 50% point, 1 ns plus half the two ramps after that transition |
| 1 ns after the last input move | end of the run |

The pins move while the clock is high, as data launched by the storing edge would. Q's
level is read at the start of the measured edge, and a run in which Q does not hold the
stored level there fails with no value. The largest time step is 2 ps for every point.

A value depends a little on the cell's recent past. Each row below searches one point
again at `tt_025C_1v80` with one deck time changed, by `scripts/constraint_point.py`. Each
report named in the last column is under `reports/constraint-rewrite/` and gives the
command and the commit it ran at.

| deck time | point | values | report |
|---|---|---|---|
| quiet gap 0.1, 0.5, 1, 2 ns | `edfxtp_1` DE setup, DE falling, Q held high, CLK and DE 10 ps | 189.81, 190.47, 190.57, 190.66 ps | `gap-edfxtp_1-de-setup-fall.md` |
| clock high 0.5, 1, 2, 4, 8 ns | `dfxtp_1` D setup, D falling, CLK and D 10 ps | 118.19, 118.37, 118.53, 118.67, 118.79 ps | `high-dfxtp_1-d-setup-fall.md` |
| clock high 1, 8 ns | `dfbbp_1` D setup, D falling, CLK and D 1.5 ns | 562.09, 563.36 ps | `high-dfbbp_1-d-setup-fall.md` |
| clock high 1, 8 ns | `dfrtp_2` D hold, D falling, CLK 10 ps, D 1.5 ns | -484.96, -480.70 ps | `high-dfrtp_2-d-hold-fall.md` |
| pins moved while the clock is high, or after it falls | `dfrtp_2` D hold, D falling, CLK 1.5 ns, D 0.5 ns | -83.07, -83.98 ps | `move-dfrtp_2-d-hold-fall.md` |
| largest step a twentieth of the faster ramp (0.83 ps), or 2 ps | `dfxtp_1` D setup, D falling, CLK and D 10 ps | 118.30, 118.37 ps | `step-dfxtp_1-d-setup-fall.md` |

A quiet gap of 0.1 ns left the master too little time to forget its last move, so the
deck waits 1 ns. The clock's high time has no end point: the setup kept growing by about
0.15 ps for each doubling up to 8 ns, and by more at slow ramps, so a value measured
after a longer high phase comes out larger. The largest effect measured is on a hold with
a slow D ramp, 4.3 ps between a 1 ns and an 8 ns high phase, where the D ramp of the
move still runs when a 1 ns pulse ends. When the pins move counts for up to a
picosecond at slow clocks. The 2 ps step moved that point by 0.07 ps,
which the search's own tolerance of 0.1 ps covers.

## The definition study

The candidates were fixed before any was scored: CK-to-Q push-outs of 1, 2, 5 and 10%,
for setup and for hold apart. Each was scored by its median error against the kit's
tables at `tt_025C_1v80` (the median of |own - kit| / |kit| over the 18 entries of the
rise and fall tables). The least among the candidates with which signoff's `arcs` finds
the cell working was chosen.

| candidate | setup median | hold median | signoff `arcs` |
|---|---|---|---|
| 1% | table missed | 51.5% | hold works (setup not written) |
| 2% | table missed | 34.4% | hold works (setup not written) |
| 5% | 31.2% | 18.3% | setup and hold work |
| 10% | **19.0%** | **14.8%** | setup and hold work |
| pass/fail, the window's edge (not a candidate) | 9.6% | 29.3% | not run |

The study's report gives the medians of the four candidates. The pass/fail medians are
taken from the pass/fail and kit rows of the same report, by the same median.

The choice is 10% for setup and 10% for hold. This is also the push-out that the kit's
timing groups name in `violation_delay_degrade_pct`, although its setup tables lie near
the pass/fail edge rather than at 10% (at CLK 10 ps and D 10 ps, D rising: 50.8 ps in the
kit, 46.1 ps pass/fail, 76.6 ps at 10%). Pass/fail is no candidate, because data that
meets a pass/fail setup with zero slack launches with a CK-to-Q far beyond the table.

The 1% and 2% setup tables missed. At CLK 1.5 ns and D 10 ps (D falling), the bracket
seeded from the points above did not hold the root, and the search stopped with no value,
as it must. A scan of that point shows why. With a 1.5 ns clock transition, CK-to-Q stays
2.2 to 2.3% above the nominal for every setup from 0 to 175 ps and falls under 1% only
between 375 and 400 ps, so a 1% or 2% setup there sits hundreds of picoseconds from the window on a
near-flat curve. The two candidates were not scored. By reasoning, not measurement, they
could not have won. Coming from the safe side, CK-to-Q reaches a 1% or 2% push-out no
nearer the window than a 5% one, so their setups are no smaller than the 5% setups, and
every 5% setup already lies above the kit's.

Runs:

- The study, `python3 scripts/constraint_study.py` at commit 82611b0, wrote every table,
  the pass/fail values and the medians to `reports/constraint-study/dfxtp_1-tt_025C_1v80.md`.
- The scan, `python3 scripts/constraint_scan.py setup_rising fall --related 1.5
  --constrained 0.01 --start -100 --stop 500 --step 25` at commit ba3adc9, is
  `reports/constraint-study/scan-setup-fall-clk1500-d10.md`.
- signoff's `arcs` on each candidate's library from that study run, for N in 1, 2, 5
  and 10: `signoff run signoff/wotau.toml --only arcs -D libdir=build/constraint-study/pN
  --out build/study-signoff/pN -v` (signoff 1.6c). Each item passed. signoff checks one
  grid point a table, with the cell working at the written value moved 5% toward the
  safe side and disturbed 30% toward the violating side.
- The choice, `python3 scripts/constraint_study.py --report-only --setup-working 5,10
  --hold-working 1,2,5,10`, printed 10% for both.

## The search

Each point is a root search of the push-out over the data time by Brent's method, to a
bracket of 0.1 ps. Both ends of the bracket are run first. The safe end must meet the
push-out and the unsafe end must exceed it, or the point fails with no value. The value
written is the safe end of the last bracket.

A point may take 12 evaluations. A bracket wider than 51.2 ps (2^9 times the tolerance)
may take the halvings that bring it down to 0.1 ps and 3 more: 15 for the first bracket
of a table at `tt_025C_1v80` (265 ps wide) and 16 for a seeded bracket of 435 ps down the
first column at `ss_125C_1v62`, where the CLK ramp reaches 4.2 ns. The progress bar plans
each point at its limit for the widest bracket the deck allows.

The search scores each run as 1 - exp(1 - r), where r is the push-out over its limit, so
the score is 0 at the limit and r - 1 to first order near it. Close to the data time t_b
at which Q stops storing, CK-to-Q grows as a - tau ln(t - t_b), and exp(-CK-to-Q / tau)
falls to zero as a power of t - t_b. Scored in that variable, with the limit's push-out
standing in for tau, the score rises smoothly to 1 as the data nears the cliff and is 1
where Q is not stored. The earlier score, the logarithm of r with a fixed ceiling where Q
was not stored, jumped at the cliff, and a search that straddled it learned nothing from
the side where Q was not stored. An interpolated step shorter than 0.1 ps is lengthened
to just under 0.1 ps, because near a cliff the interpolation can land on the same side
again and again, each time a little closer to the root.

`reports/constraint-search/` holds scans of the two points that ran out of 12
evaluations with the earlier search, both a few picoseconds from such a cliff, and the
runs that wrote their tables.

| point | bracket |
|---|---|
| first (fastest transitions) | from a quarter of the nominal CK-to-Q below zero to half of one above it, each end widened by the mean of the two ramps |
| second of the first row | the first value moved by 0.2 ps for each ps that the D ramp (full swing) grows, up for setup and down for hold |
| second of the first column | the first value moved by 0.1 ps for each ps that the CLK ramp grows, down for setup and up for hold |
| later points of the first row or column | half the slope between the two points before, carried on |
| inner points | the left neighbour plus the row above's step |

Each bracket of a seeded point reaches half of its seed's move to either side, plus 10 ps
along the first row and column and 4 ps and 3% of the row above's step at inner points.
The seed slopes were read off the six cells' tables at `tt_025C_1v80`.

All points of a table run in one interactive ngspice process. Each row of the table
first runs the nominal CK-to-Q at its fastest D transition, which is not counted as an
evaluation; the nominal depends on the CLK transition and hardly on the D ramp. A table whose search fails at
any point is left out of the Liberty and listed in `signoff/pending` under
`arc:CELL/CORNER/D-CLK/setup_rising/rise_constraint` (or the other timing type and data
edge). The other data edge's table of the group, and the rest of the cell, are written.

Cost of the chosen tables in the study run (commit 82611b0, with the earlier score and
limit), with the first point's
evaluations apart from the median of the other eight:

| table | evaluations a point | transients | CPU s |
|---|---|---|---|
| setup, D rising | 10 first, median 8 (max 9) | 78 | 251 |
| setup, D falling | 7 first, median 10 (max 11) | 94 | 315 |
| hold, D rising | 11 first, median 8 (max 10) | 84 | 280 |
| hold, D falling | 8 first, median 7 (max 8) | 72 | 244 |

In the whole study, the 16 tables that completed (12 candidate tables and the 4 pass/fail
searches, which bisect with up to 16 evaluations a point) ran 1458 transients, 5043 CPU-s,
one process each. The four 1% and 2% setup processes are not counted there, because their
tables were not written (the D-falling ones stopped at the missed point).

In that study seeded points took a median of 7 to 10 evaluations, against the 7 that
the budget assumes (*WOTAU: the plan*, section 15), because the brackets along the first
row and column had to be wide enough for the large moves between the 10 ps and 1.5 ns
transitions. With the seed slopes, the narrower inner brackets and one nominal a row,
`wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full2` at commit 1077aee
ran the four tables of `dfxtp_1` in 255 transients and 252 CPU-s
(`reports/flow-check/benchmark.md` as committed at 25cc7d6). Less one nominal a row, that is about 7 evaluations
a point. Counted the same way, a push-out table of the six cells took 6.3 to 7.6
evaluations a point, and the DE tables, whose glitch-bound cases bisect, 9.4 and 9.9.

## The own check

`tests/test_constraint_check.py` runs every written table of `tt_025C_1v80` again in CI,
each in a separate ngspice process, at the middle of its grid (CLK 500 ps, D 500 ps). At
the new corners CI runs the fixed sample, every table of `dfxtp_1` and the first table of
each other cell (`--sample`), because the whole check at four corners took CI past its 55
minutes on two cores; `wotau check-constraints --corner C` without `--sample` runs every
table. It runs the nominal,
the written value, and the value moved 1 ps toward the violating side (later data for
setup, an earlier data change for hold, whatever the sign). A table passes when CK-to-Q
at the written value is within the push-out plus 1 ps and CK-to-Q 1 ps past it exceeds
the push-out. A table of a select pin passes when both of its cases meet their criterion
at the value and at least one misses it 1 ps past, because the other case has its own,
smaller value. You can run the same check on any written Liberty:

    wotau check-constraints --corner tt_025C_1v80

The check runs the nominal where the table took it, at the row's fastest D transition.
The whole test suite, `python3 -m pytest -v -s -p no:cacheprovider` at commit 12981d1,
ran this check and passed all 36 written tables of the six cells (44 cases).

The check catches a setup written at the pass/fail edge. The test plants the pass/fail
setup tables of `dfxtp_1` from the definition study in place of the written ones, and
both tables must fail because CK-to-Q at the value is beyond the bound. `python3 -m
pytest -s -p no:cacheprovider tests/test_constraint_check.py -k pass_fail` at commit
b3b8ce8 printed CK-to-Q 703.65 ps at the planted 83.00 ps (D rising, bound 444.08 ps),
and no stored value 1 ps later. The study ran the earlier deck, so the planted values
show that its edge still lies within 1 ps of today's at the middle point of both tables.
The check also catches a value a factor of 2 off (the test plants a doubled setup table)
and a swapped edge. It cannot see a value at most 0.1 ps to the unsafe side, such as the
unsafe end of the last bracket, because that stays within the 1 ps margin.
`tests/test_constraint.py` catches that case on a synthetic push-out curve, and signoff
plants it as the fault `constraint_unsafe_end`.

## Stimulus from the cell's function

Every pin that the kit gives a `setup_rising` or `hold_rising` group is searched with the
levels that the kit's `ff` group implies. The asynchronous pins (those in `clear` and
`preset`) rest where neither acts, so RESET_B and SET_B are held high. The other
synchronous inputs, the side pins, take levels at which the constrained pin decides what
the measured clock edge stores. A side pin on which that does not depend rests low.

| cell | constrained pin | side pins |
|---|---|---|
| `dfxtp_1`, `dfxtp_4`, `dfrtp_2`, `dfbbp_1` | D | none |
| `sdfxtp_2` | D | SCE low, SCD low |
| `sdfxtp_2` | SCD | SCE high, D low |
| `sdfxtp_2` | SCE | D and SCD apart, both ways |
| `edfxtp_1` | D | DE high |
| `edfxtp_1` | DE | D at either level, with the stored state the other |

The clock edge before the measured one stores the level opposite to the one the safe
side should leave, so that Q has an edge to push out. It is stored with the fewest pins
moved from their levels at the measured edge, the constrained pin first, and the pins
that moved go back while the clock is low. A select pin (SCE, DE) has two cases, one for
each level that it makes the cell store, and each is searched as a table of its own. The
written table is the greater of the two at every point, which makes it safe for both,
and the own check runs both cases.

## Arcs with no output edge on the safe side

DE falling before the clock (setup, `fall_constraint`) and DE rising after it (hold,
`rise_constraint`) keep the stored value on their safe side, so there is no CK-to-Q to
push out. The same holds for removal of RESET_B or SET_B and for the non-sequential
constraints between SET_B and RESET_B, which come with the asynchronous arcs. For these
arcs the criterion is that Q stays within 10% of the swing of its kept level from the
start of the clock edge to the end of the run, the level at which signoff's `arcs`
judges a cell to work. Recovery takes the push-out criterion, like setup.

The search scores the logarithm of Q's largest excursion over that bound, in the same
way as the push-out. Q's excursion steps from a few millivolts to the full swing within
a fraction of a picosecond, so the search is in effect a bisection, and it is given 18
evaluations instead of 12. The first bracket is scaled by the CK-to-Q that the cell
shows with the pin far on the violating side. The own check runs the value and the
value 1 ps toward the violating side; Q must stay within the bound plus 1% of the swing
at the value and leave the bound 1 ps past it.

## Moving a bracket

Where an end of a bracket fails its check, that end is moved out by twice the bracket's
width, no further than the deck's range (1 ns plus half the two input ramps either
side), and the end it leaves becomes the other end, so the bracket doubles with each
move. Each move counts as an evaluation. The first
points of several DE, SCE and SCD tables need this, because their windows lie further
from the clock edge than the first bracket reaches. A point whose bracket reaches the
deck's range without holding the root still fails with no value.

With the moves in place the first bracket is narrow. The study of the definition and
the first six-cell run (`wotau characterise --corner tt_025C_1v80` at commit 428d3cf) used
a first bracket from half a nominal below zero to a whole one above it. In that run the
hold table of D on `dfbbp_1` missed at its first point (D falling), where the search ran
out of its 12 evaluations next to the root, and the Liberty committed from the run
(b16b8ab) has no hold group on that pin. `signoff/pending` as committed at 91170fb records
the miss. The same command at commit d090365, with the narrow bracket, wrote every table
of the six cells, and that hold at -110.58 ps (the Liberty as committed at 1226528).

## The constraints median

signoff records `kit_median_error_tt_025C_1v80_constraints_pct` at every run, with no
bound. `signoff run signoff/wotau.toml` at commit ba3adc9, with `dfxtp_1` alone in `lib/`,
gave 18.455% over its 36 setup and hold entries. At commit 1226528, with the six cells
written by `wotau characterise --corner tt_025C_1v80` at commit d090365, it gave 17.39%
over 324 entries (`reports/flow-check/summary.md` as committed at 0be9f6a).
`signoff run signoff/wotau.toml` at commit 8a0b28c, on the tables that the shorter deck
wrote at commit 1077aee, gave 17.23% over the same 324 entries, and `wotau compare`
gave 17.02% over the five cells that did not choose the definition
(`reports/flow-check/summary.md` as committed at 25cc7d6). On the netlists extracted
again by the resistor rule (*Extraction*), `signoff run signoff/wotau.toml -j 6` at
commit 68632d0 gave 13.01% over 306 entries (the D setup of `edfxtp_1` is left out) and
13.20% over the five cells (`reports/flow-check/summary.md`). The cell medians below come from `wotau compare` at
commit 4f97a90 (d090365's tables, the report as committed at 0be9f6a), at commit
86de5ed (1077aee's tables, the report as committed then) and on the run at commit
68632d0 (da11421's tables on the new netlists, the report as it stands). Each report
gives its whole command in its first line.

| cell | pins | setup and hold median, d090365 | 1077aee | da11421 |
|---|---|---|---|---|
| `dfxtp_1` | D | 18.45% | 18.35% | 12.51% |
| `dfxtp_4` | D | 18.34% | 18.22% | 12.33% |
| `dfrtp_2` | D | 21.14% | 20.92% | 14.58% |
| `dfbbp_1` | D | 18.81% | 18.82% | 15.19% |
| `sdfxtp_2` | D, SCD, SCE | 13.93% | 13.99% | 12.23% |
| `edfxtp_1` | D, DE | 16.85% | 16.71% | 14.57% |

At commit d090365 the 36 constraint tables took 44 searches, one process each, with 3758
transients and 19150 CPU-s (319 CPU-minutes). At commit 1077aee they took 2989
transients and 4393 CPU-s (73 CPU-minutes). Both are the sums over the constraint jobs of
`reports/flow-check/benchmark.md`, as committed at 0be9f6a and at 25cc7d6. A select
pin's table costs twice as much, since both cases are searched.
