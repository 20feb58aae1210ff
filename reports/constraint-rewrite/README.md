# Setup and hold written again by the shorter deck

The constraint tables of the six cells at `tt_025C_1v80` were written again by
`wotau characterise --corner tt_025C_1v80 --jobs 6 --out build/full2` at commit 1077aee,
whose constraint deck simulates a 1 ns storing pulse, the pins moved while the clock is
still high, a 1 ns quiet gap and the measured edge (*Setup and hold definition*, section The
testbench). The earlier tables came from commit d090365, whose deck held the clock high
for 3 to 8 ns (half of a period of 6 ns plus four ramps), moved the pins after the
clock fell, and ran each point's own nominal.

`diff.md` compares every entry. Over the 324 entries of the 36 tables the median move is
0.14 ps and the largest 1.55 ps. 47 entries moved by more than 0.5 ps, in nine tables.

## Causes of the moves beyond 0.5 ps

Each cause below was shown by searching the points again with `scripts/constraint_point.py`
at the new code with one or two deck times set back to what the earlier deck used. The
files named hold the commands, commits and every value.

| tables | moves | cause | shown by |
|---|---|---|---|
| D setup, D falling, of `dfbbp_1`, `dfrtp_2` and `edfxtp_1`; SCD setup, SCD falling | -0.5 to -1.55 ps | the clock's shorter high time after the storing edge (1 ns against 3 to 8 ns) | `high-dfbbp_1-d-setup-fall.md`: at CLK and D 1.5 ns, 562.09 ps with 1 ns and 563.36 ps with 8 ns, against 563.37 ps before; `high-dfxtp_1-d-setup-fall.md`: 0.15 ps a doubling from 0.5 to 8 ns |
| DE setup, DE rising, of `edfxtp_1` | -0.5 to -1.34 ps | the same | `high-edfxtp_1-de-setup-rise.md`: at CLK 1.5 ns, DE 10 ps, 164.75 ps with 1 ns and 166.21 ps with 8 ns, against 166.10 ps before |
| SCD hold, SCD falling, of `sdfxtp_2` | +0.5 to +0.99 ps | the same | `high-sdfxtp_2-scd-hold-fall.md`: at CLK 1.5 ns, SCD 10 ps, -29.74 ps with 1 ns and -30.82 ps with 8 ns, against -30.70 ps before |
| D hold, D falling, of `edfxtp_1` | +0.58, +0.72 ps | the same | `high-edfxtp_1-d-hold-fall.md`: at CLK 1.5 ns, -52.10 and -252.12 ps with 1 ns, -52.95 and -252.97 ps with 8 ns, against -52.82 and -252.69 ps before |
| SCE hold, SCE falling, of `sdfxtp_2` | +0.52, +0.53 ps | the same, in part | `high-move-sdfxtp_2-sce-hold-fall-case0.md`: with 8 ns, -285.62 and -169.28 ps, against -285.00 and -169.09 ps before and -284.48 and -168.56 ps now |
| D hold, D falling, of `dfrtp_2`, at D 0.5 ns | +0.72 to +0.95 ps | the pins moved while the clock is high instead of after it falls | `high-move-dfrtp_2-d-hold-fall.md`: moved after the fall, -239.00, -142.37 and -84.01 ps, against -238.88, -142.34 and -84.02 ps before |
| D hold, D falling, of `dfrtp_2`, at CLK 10 ps and D 1.5 ns | -0.51 ps | one nominal a row, taken at D 10 ps | `nominal-dfrtp_2-d-hold-fall-point.md` and `-row.md`: -484.57 ps with the point's own nominal, -484.96 ps with the row's |

The other files (`gap-…`, `move-…`, `step-…`, `nominal-dfbbp_1-…`) show what the deck's
other times and the 2 ps step do to single points. `high-dfrtp_2-d-hold-fall.md` shows
the largest effect found: at CLK 10 ps and D 1.5 ns the hold (D falling) is -484.96 ps
with a 1 ns high phase and -480.70 ps with 8 ns, although the earlier deck, whose high
phase there was 8 ns but whose D moved after the clock fell, wrote -484.45 ps. Two searches of a slow-clock point as a
table's first point ran out of their evaluations in runs of this script at commit
92d423f, whose output was not kept (`edfxtp_1` D hold, D falling, and `sdfxtp_2` SCE hold,
second case, at CLK 1.5 ns); searched as a table from the fastest point, as the product
does, both were found. The first bracket is drawn for the fastest point.

None of these moves is a fault of either deck. The cell keeps a memory of its recent past
for several nanoseconds, and each deck fixes one past. The new deck's past is stated in
*Setup and hold definition*, section The testbench, with the size of the effect.
