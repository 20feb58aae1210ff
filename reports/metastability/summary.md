# Metastability constants of dfxtp_1

Made by `wotau metastability --corner C --cells dfxtp_1 --jobs 2` at commit ed0d89c for each
of the three written corners, each run on 2 cores of an 8-core machine beside other work.
Clock and data transitions are 50 ps, Q is loaded by 2 fF, Q is read 5 ns after the edge and
the largest step is 1 ps. `results/<corner>/` holds every figure and every step, and the
plots of D rising are in this folder.

| corner | D edge | outcome | tau (ps) | T0 (ps) | side | points | fitted range (s) | RMS (ps) | T_w (ps) | P0 | window at 10% (ps) | transients |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | rise | missed: RMS residual 3.70 ps over 18 points, above 2 ps (tau 70.68 ps) | | | | | | | | | | 77 |
| `tt_025C_1v80` | fall | missed: RMS residual 2.52 ps over 14 points, above 2 ps (tau 61.85 ps) | | | | | | | | | | 77 |
| `ss_125C_1v62` | rise | fitted | 122.95 | 26.73 | new | 13 | 1e-12 to 1e-15 | 1.71 | 73.1 | 0.366 | 18.12 | 77 |
| `ss_125C_1v62` | fall | fitted | 117.68 | 59.65 | new | 13 | 1e-12 to 1e-15 | 1.54 | 155.7 | 0.383 | 38.91 | 77 |
| `tt_125C_1v80` | rise | missed: RMS residual 5.28 ps over 15 points, above 2 ps (tau 47.84 ps) | | | | | | | | | | 77 |
| `tt_125C_1v80` | fall | missed: RMS residual 2.60 ps over 16 points, above 2 ps (tau 40.98 ps) | | | | | | | | | | 77 |

Each edge took 77 transients in two processes (both bracket ends, 37 halvings, the nominal
CK-to-Q, 29 steps on the new-value side and 8 on the other), and the held-out offsets 6 more
in a third. A corner's two edges took 5 to 5.5 minutes of wall time on 2 cores.

`wotau heldout --corner ss_125C_1v62` at the same commit ran the held-out offsets of the two
fits that the Liberty carries. Every error lies within its bound of 5% or 2 ps:

| D edge | offset (s) | predicted (ps) | simulated (ps) | error (ps) | share of the excess delay |
|---|---|---|---|---|---|
| rise | 7.499e-13 | 831.93 | 833.69 | -1.76 | -0.5% |
| rise | 7.499e-14 | 1115.02 | 1113.45 | +1.57 | +0.2% |
| rise | 1.334e-14 | 1327.34 | 1326.28 | +1.06 | +0.1% |
| rise | 1.334e-15 | 1610.44 | 1614.80 | -4.37 | -0.4% |
| fall | 7.499e-13 | 936.17 | 938.18 | -2.01 | -0.5% |
| fall | 7.499e-14 | 1207.15 | 1205.75 | +1.40 | +0.2% |
| fall | 1.334e-14 | 1410.39 | 1412.21 | -1.82 | -0.2% |
| fall | 1.334e-15 | 1681.36 | 1683.83 | -2.47 | -0.2% |

At the two typical corners the fits miss the rule's 2 ps RMS, and the four edges are left out
of the Liberty and listed in `signoff/pending`. Below about 1e-15 s the quarter-decade rises
turn irregular by up to a fifth of their median, which the rule's quarter lets into the
region, and on D falling the rises grow from 31 to 37 ps over the first two decades below
1 ps, so one tau does not hold from 1 ps down. At `ss_125C_1v62`, where tau is near 120 ps,
the rises are regular down to 1e-15 s and both edges fit.

The model's window at the 10% push-out, T0 exp(-0.1 t_cq,nom / tau), is 18.1 and 38.9 ps at
`ss_125C_1v62`, against a T_w of 73.1 and 155.7 ps from the written setup and hold at the
same transitions, so P0 is below 1 (0.37 and 0.38). Above 1 ps CK-to-Q falls toward its
nominal more slowly than the exponential says (it is still 29% above the nominal at 10 ps on
D rising), and the setup and hold at the 10% push-out lie there. The exponential model
therefore holds only from 1 ps down to the fitted range's end, and a settling time shorter
than about tau beyond the nominal CK-to-Q lies outside it.
