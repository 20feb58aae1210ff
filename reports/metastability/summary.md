# Metastability constants of dfxtp_1

Made by `wotau metastability --corner C --cells dfxtp_1 --jobs 2` at commit a9af46a for each
of the four written corners, each run on 2 cores of an 8-core machine beside other work.
Clock and data transitions are 50 ps and Q is loaded by 2 fF. A pilot at 1 ps and 0.1 ps
from the balance point sets the decision time, the largest step is 1 ps, and the fit's RMS
bound is 3% of tau. `results/<corner>/` holds every figure and every step, and the plots of
D rising are in this folder. `sweep.md` sets these corners beside the tau sweep's other
points.

| corner | D edge | outcome | tau (ps) | T0 (ps) | side | points | fitted range (s) | RMS (ps) | pilot tau (ps) | decision (ns) | T_w (ps) | P0 | window at 10% (ps) | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | rise | missed: RMS residual 3.70 ps over 18 points, above 3% of tau 70.68 ps, 2.12 ps | | | | | | | 67.0 | 2.3 | | | | 81 |
| `tt_025C_1v80` | fall | missed: RMS residual 2.52 ps over 14 points, above 3% of tau 61.85 ps, 1.86 ps | | | | | | | 57.5 | 2.1 | | | | 81 |
| `ss_125C_1v62` | rise | fitted | 122.95 | 26.73 | new | 13 | 1e-12 to 1e-15 | 1.71 | 120.4 | 4.2 | 73.1 | 0.366 | 18.12 | 81 |
| `ss_125C_1v62` | fall | fitted | 117.68 | 59.65 | new | 13 | 1e-12 to 1e-15 | 1.54 | 115.1 | 4.1 | 155.7 | 0.383 | 38.91 | 81 |
| `tt_125C_1v80` | rise | missed: RMS residual 5.28 ps over 15 points, above 3% of tau 47.84 ps, 1.44 ps | | | | | | | 40.8 | 1.6 | | | | 81 |
| `tt_125C_1v80` | fall | missed: RMS residual 2.60 ps over 16 points, above 3% of tau 40.98 ps, 1.23 ps | | | | | | | 39.1 | 1.6 | | | | 81 |
| `tt_n40C_1v80` | rise | fitted | 127.49 | 6.52 | new | 15 | 1e-12 to 3.16e-16 | 3.57 | 124.2 | 3.9 | 46.4 | 0.140 | 5.12 | 81 |
| `tt_n40C_1v80` | fall | missed: RMS residual 7.74 ps over 13 points, above 3% of tau 115.72 ps, 3.47 ps | | | | | | | 105.9 | 3.5 | | | | 81 |

Each edge took 81 transients in two processes (both bracket ends, 37 halvings, 4 pilot
runs, the nominal CK-to-Q, 29 steps on the new-value side and 8 on the other), and the
held-out offsets 6 more in a third. A corner's two edges took about 5 minutes of wall time
on 2 cores. At the three corners measured before the pilot came in (commit ed0d89c, with Q
read 5 ns after the edge), the balance points and taus are the same to the last digit.

The held-out offsets of the three fits that the Liberty files carry, run by the same
commands, each within its bound of 5% or 2 ps:

| corner | D edge | offset (s) | predicted (ps) | simulated (ps) | error (ps) | share of the excess delay |
|---|---|---|---|---|---|---|
| `ss_125C_1v62` | rise | 7.499e-13 | 831.93 | 833.69 | -1.76 | -0.5% |
| `ss_125C_1v62` | rise | 7.499e-14 | 1115.02 | 1113.45 | +1.57 | +0.2% |
| `ss_125C_1v62` | rise | 1.334e-14 | 1327.34 | 1326.28 | +1.06 | +0.1% |
| `ss_125C_1v62` | rise | 1.334e-15 | 1610.44 | 1614.80 | -4.37 | -0.4% |
| `ss_125C_1v62` | fall | 7.499e-13 | 936.17 | 938.18 | -2.01 | -0.5% |
| `ss_125C_1v62` | fall | 7.499e-14 | 1207.15 | 1205.75 | +1.40 | +0.2% |
| `ss_125C_1v62` | fall | 1.334e-14 | 1410.39 | 1412.21 | -1.82 | -0.2% |
| `ss_125C_1v62` | fall | 1.334e-15 | 1681.36 | 1683.83 | -2.47 | -0.2% |
| `tt_n40C_1v80` | rise | 7.499e-13 | 495.08 | 496.69 | -1.61 | -0.9% |
| `tt_n40C_1v80` | rise | 7.499e-14 | 788.63 | 787.68 | +0.96 | +0.2% |
| `tt_n40C_1v80` | rise | 4.217e-15 | 1155.57 | 1153.32 | +2.26 | +0.3% |
| `tt_n40C_1v80` | rise | 4.217e-16 | 1449.12 | 1445.60 | +3.52 | +0.3% |

Five of the eight edges miss the rule and are left out of the Liberty and listed in
`signoff/pending`. They miss on the shape of the curve: the slope of CK-to-Q against -ln d
grows from one decade below 1 ps to the next, by 4 to 18% at these edges against 1 to 4% at
the three fits (`sweep.md`), and below about 1e-15 s the quarter-decade rises turn irregular
by up to a fifth of their median, which the rule's quarter lets into the region. A single
tau over such a region is smaller than the slope at the smallest offsets.

The model's window at the 10% push-out, T0 exp(-0.1 t_cq,nom / tau), is 18.1, 38.9 and 5.1
ps, against a T_w of 73.1, 155.7 and 46.4 ps from the written setup and hold at the same
transitions, so P0 is below 1 (0.37, 0.38 and 0.14). Above 1 ps CK-to-Q falls toward its
nominal more slowly than the exponential says, and the setup and hold at the 10% push-out
lie there. The exponential model therefore holds only from 1 ps down to the fitted range's
end, and a settling time shorter than about tau beyond the nominal CK-to-Q lies outside it.
