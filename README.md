# WOTAU

WOTAU (Window-Offset Tau) characterises six `sky130_fd_sc_hd` flip-flops at corners the
sky130A kit does not ship, and writes what it measures as Liberty that OpenSTA and Yosys
read. Every number comes from its own ngspice runs on RC netlists that its own Magic run
extracted from the kit's layouts. Nothing is copied from a shipped table, and a run that
fails leaves a hole that is listed in `signoff/pending`, never a default.

The cells are `sky130_fd_sc_hd__dfxtp_1`, `dfxtp_4`, `dfrtp_2`, `dfbbp_1`, `sdfxtp_2` and
`edfxtp_1`. Today the flow writes `dfxtp_1` at the shipped corner `tt_025C_1v80`, where
the kit's own tables can judge it: its CLK-to-Q delay and transition tables, its setup
and hold tables for D, and its input pin capacitances. The other five cells, the
asynchronous arcs and pulse width, the new corners, the metastability constants (tau and
T0) and the MTBF sign-off script are not built yet; `signoff/pending` lists each of them.

## Set-up on a fresh machine

You need Python 3.11, ngspice, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges the written Liberty against
fresh ngspice runs. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off.

Run the main job on the bundled default (dfxtp_1 at tt_025C_1v80, into `lib/`):

    python3 -m pip install -e . && wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1

Pass the tests:

    python3 -m pip install -e . && python3 -m pytest

## Commands

| command | does |
|---|---|
| `wotau corners` | lists the kit's shipped corners, grouped by their operating conditions |
| `wotau extract [--cells ...]` | extracts the RC netlists into `netlists/` with Magic |
| `wotau characterise --corner C [--cells ...] [--jobs N] [--out DIR]` | measures the cells at corner C and writes `lib/wotau_sky130_fd_sc_hd__C.lib` |
| `wotau check-constraints --corner C [--lib FILE]` | runs each written setup and hold table again in ngspice at one grid point |
| `signoff run signoff/wotau.toml` | signs off the written Liberty (`liberty`, `logic`, `arcs`, `reference`, `rebuilt`) |

`python3 -m wotau` is the same command as `wotau`. Use it where the copy of the package
in the current folder must be the one that runs (the sign-off faults do).

`wotau characterise` runs one ngspice process a job, one thread each, on a pool as large
as the core count unless `--jobs` says less. Each worker has its own run folder under
`build/runs/<corner>/`. The command prints a progress bar, then what it wrote, what
missed, and for each job its ngspice processes, transients and CPU time. It exits 1 when
anything missed, and a cell that missed is left out of the Liberty.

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
`python3 scripts/index_study.py` found at commit deb8caf (`reports/index-study/`).

Pin capacitance is the charge into the pin over a full swing, divided by VDD, measured
with the clock low (for D) or D low (for CLK).

Setup and hold are the data times at which CK-to-Q has grown by 10% over its value with
the data far from the edge, found by Brent's method to 0.1 ps on the kit's 3 x 3 index,
one ngspice process a table. `doc/constraint-definition.md` gives the definition, the
study that chose it among push-outs of 1, 2, 5 and 10%, the search and the own check that
CI runs on every written table (`tests/test_constraint_check.py`).

Two tests check these measurements against a second simulation of their own.
`tests/test_nldm.py` runs one table point (fastest input transition, lightest load) again
with a 0.2 ps step and measures the saved waveform in Python, and
`tests/test_capacitance.py` integrates each pin's small-signal capacitance over its DC
level. At commit 3b76e16, `python3 -m pytest -s tests/test_nldm.py tests/test_capacitance.py`
printed agreement within 0.1% for all four CLK-to-Q figures and all four pin
capacitances. The tests fail beyond 0.5% and 1% respectively.

## Figures of record

Kit median error of delays and slews of `dfxtp_1` at `tt_025C_1v80` against the kit's
tables, as `signoff run signoff/wotau.toml` computed it (`reference`, bound 10%) at commit
deb8caf: 9.16%. The margin is thin. The extracted netlist gives the port nets more
capacitance than a lumped extraction would, and the measured transitions are slower than
the kit's, which is an open item in `signoff/pending` (`extraction:port-capacitance`).

Constraints median of `dfxtp_1` at `tt_025C_1v80`, which signoff records with no bound
(`kit_median_error_tt_025C_1v80_constraints_pct`), at commit ba3adc9: 18.455% over the 36
setup and hold entries. The kit's setup tables lie near the pass/fail edge, which is no
candidate here; `doc/constraint-definition.md` explains the difference.

Benchmark of `wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1`
at commit ba3adc9, with 8 workers on an 8-core machine:

| table | ngspice processes | transients | CPU s |
|---|---|---|---|
| `D-CLK/setup_rising` | 2 | 172 | 563.2 |
| `D-CLK/hold_rising` | 2 | 156 | 521.0 |
| `Q-CLK/rising_edge` | 7 | 49 | 148.4 |
| `capacitance` | 1 | 1 | 1.5 |
| total | 12 | 378 | 1234.2 |

The constraint tables are the long pole: each is one process of 70 to 95 transients,
so the run takes about as long as its slowest table.

## Sign-off and CI

`signoff/wotau.toml` names the corner, the cell, the extracted netlists (`netlists/`, so
the netlist that is characterised is the one that is judged), the rebuilt sample and the
faults. `signoff/wotau.limits.toml` is the locked specification and must stay equal to
its source. `.ci/run` installs the Python packages, checks the tools, runs the tests,
rebuilds the `dfxtp_1` sample into `build/rebuilt/`, runs signoff, prints
`signoff/pending`, and fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`, or if
a pending row names an accuracy gate.

The faults under `tests/faults/` are deliberate test bugs, each planted by signoff in a
copy of the project. Three must make signoff's `arcs` fail: CLK-to-Q rise and fall tables
swapped by the writer, the transition measured from 10% to 90% instead of the header's
thresholds, and the setup and hold tables swapped by the writer. The fourth, the
constraint search writing the unsafe end of its last bracket, moves each value by at most
0.1 ps, under any check of the written tables, so it must make `tests/test_constraint.py`
fail instead.

## Layout

| folder | holds |
|---|---|
| `wotau/` | the package: `kit.py`, `corner.py`, `extract.py`, `ngspice.py`, `nldm.py`, `constraint.py`, `capacitance.py`, `liberty.py`, `characterise.py`, `cli.py` |
| `decks/` | ngspice deck templates and Magic's extraction script |
| `netlists/` | the extracted RC netlists, one a cell |
| `lib/` | the written Liberty; `lib/rebuilt/` is the sample that CI rebuilds |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the user guide, the setup and hold definition and the review table |
| `reports/` | short reports of studies, each with the command and commit that made it |
| `scripts/` | the index study, the constraint definition study and the CK-to-Q scan |
| `tests/` | tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
