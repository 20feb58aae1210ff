# The search at a cliff

Two timing groups of `sky130_fd_sc_hd__edfxtp_1` were missing from the committed Liberty,
because one point of one of their tables found no bracket of 0.1 ps within 12
evaluations: the D `setup_rising` at `tt_025C_1v80` (D rising, CLK and D 10 ps, point 0,
0) and the D `hold_rising` at `ss_125C_1v62` (D falling, CLK 2.5 ns and D 10 ps, point
1, 0). Both points lie a few picoseconds from the data time at which Q stops storing.
The scans in this folder, made with `scripts/constraint_scan.py` at commit abf863d, show
the curves:

| scan | Q not stored up to | stored from | CK-to-Q there | 10% limit | root |
|---|---|---|---|---|---|
| `edfxtp_1-d-setup-rise-tt_025C_1v80.md` | 119.20 ps | 119.25 ps | 721.6 ps | 339.62 ps | 122.90 ps (written) |
| `edfxtp_1-d-hold-fall-ss_125C_1v62.md` | 127.0 ps | 127.5 ps | 1717.5 ps | 1187.01 ps | 136.88 ps (written) |

The same points are in `tests/cases/constraint/` as CSV, where `tests/test_constraint.py`
searches them from the brackets that the table search gave them: 171.04 to -93.85 ps,
the first bracket of the tt table, and 324.25 to -110.75 ps, seeded down the first
column of the ss table from a hold of -308.25 ps at CLK 10 ps.

At commit ba4bbb5 the search scores each run as 1 - exp(1 - r), with r the push-out over
its limit, lengthens steps shorter than the tolerance, and allows a wide bracket its
halvings and 3 more evaluations (*Setup and hold definition*, section The search). Then

    python3 -m wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__edfxtp_1 --update --tables constraint --jobs 3 --out build/edf-tt
    python3 -m wotau characterise --corner ss_125C_1v62 --cells sky130_fd_sc_hd__edfxtp_1 --update --tables constraint --jobs 3 --out build/edf-ss
    python3 -m wotau characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1 --out build/rebuilt --jobs 2

each started on a copy of the committed Liberty, wrote every setup and hold table of
`edfxtp_1` at the two corners and the rebuilt sample of `dfxtp_1`, which are the files
in `lib/` and `lib/rebuilt/`. Every table was found. The three ran side by side on an
8-core machine, beside other work.

| run | table | processes | transients | CPU-s |
|---|---|---|---|---|
| `edfxtp_1`, `tt_025C_1v80` | D setup, rise and fall | 2 | 136 | 218.6 |
| | D hold, rise and fall | 2 | 145 | 246.8 |
| | DE setup, rise and fall | 4 | 363 | 622.0 |
| | DE hold, rise and fall | 4 | 382 | 655.1 |
| | all | 12 | 1026 | 1742.5 |
| `edfxtp_1`, `ss_125C_1v62` | D setup, rise and fall | 2 | 142 | 685.7 |
| | D hold, rise and fall | 2 | 154 | 770.3 |
| | DE setup, rise and fall | 4 | 394 | 1989.3 |
| | DE hold, rise and fall | 4 | 394 | 1959.7 |
| | all | 12 | 1084 | 5405.0 |
| `dfxtp_1`, `tt_025C_1v80` | D setup and hold | 4 | 259 | 266.6 |
| | CK-to-Q | 7 | 49 | 159.9 |
| | capacitance | 1 | 1 | 1.6 |
| | all | 12 | 309 | 428.0 |

Against the earlier search, the 34 setup and hold tables of each file that both hold
moved by at most 0.098 ps at `tt_025C_1v80` and 0.095 ps at `ss_125C_1v62`, within the
search's tolerance of 0.1 ps (every entry of both files read with
`wotau.constraint.library_constraints`). The other cells' tables in `lib/` were written by
the earlier search and are not written again.
