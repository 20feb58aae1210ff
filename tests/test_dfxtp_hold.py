"""D hold of dfxtp_1 against a second simulation."""

import math

import pytest

from second_simulation import (agree, crossing, product_search, push_outs, ramp,
                               run_offsets)

CELL = "sky130_fd_sc_hd__dfxtp_1"

#: CLK and D 20-80% transitions (ns) of the first grid point, and Q's load (pF), the
#: lightest of the kit's CK-to-Q index
CLK_NS, D_NS, LOAD_PF = 0.01, 0.01, 0.0005

#: Offsets around the product's value (ps) at which the second simulation runs
OFFSETS_PS = [-6.0, -4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 6.0]

#: Hold (ps) of the nominal run, with D's change far after the measured edge
FAR_PS = 1000.0

#: Q's level (V) under which the kept low counts as held at the end of a run
KEPT_LOW_V = 0.18

# D rising (rise_constraint). The edge at 0.3 ns stores D high, D falls while the clock
# is low, and the measured edge must keep that low, so Q falls. A negative hold puts
# D's rise before the measured edge.
DECK = """* D hold of dfxtp_1, D rising: a second simulation
{header}
.include "{netlist}"
.option method=gear reltol=1e-4 seed=1
.param hold=0
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
* clock: a rising edge at 0.3 ns stores D high, the measured one has its 50% point at 2.5 ns
VCLK CLK 0 PWL(0 0 {{0.3n-{clk}/2}} 0 {{0.3n+{clk}/2}} 1.8 0.8n 1.8 {{0.8n+{clk}}} 0
+ {{2.5n-{clk}/2}} 0 {{2.5n+{clk}/2}} 1.8)
* D: low from 0.9 ns, rising with its 50% point at 2.5 ns plus the hold
VD D 0 PWL(0 1.8 0.9n 1.8 {{0.9n+{d}}} 0 {{2.5n+hold-{d}/2}} 0 {{2.5n+hold+{d}/2}} 1.8)
X1 {ports} {cell}
CQ Q 0 {load}
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

RUN = """alterparam hold={offset}
reset
tran 0.5p 4n
meas tran ckq{n} trig v(CLK) val=0.9 rise=2 targ v(Q) val=0.9 fall=1 td=2.4n
meas tran end{n} find v(Q) at=3.99n
destroy all"""


def _second_simulation(holds_ps, folder):
    """CK-to-Q (ps) at each hold, and with D's change far after the edge."""
    holds = [FAR_PS] + list(holds_ps)
    found = run_offsets(DECK, RUN, CELL, holds, folder, "dfxtp_hold", clk=ramp(CLK_NS),
                        d=ramp(D_NS), load=f"{LOAD_PF}p")

    # Count a run whose Q did not keep the low as never taking it
    ckq = push_outs(found, len(holds), lambda level: level < KEPT_LOW_V)
    return ckq[0], ckq[1:]


def test_hold_crossing_by_hand():
    print("CK-to-Q 400, 330, 310 ps at holds -40, -38, -36 ps; limit 320 ps: -37 ps")
    assert crossing([-36.0, -40.0, -38.0], [310.0, 400.0, 330.0], 320.0) == pytest.approx(-37.0)
    assert crossing([-38.0, -36.0], [330.0, 310.0], 320.0) == pytest.approx(-37.0)
    assert crossing([-36.0, -38.0], [310.0, 330.0], 320.0) == pytest.approx(-37.0)

    print("Q lost at -38 ps, 300 ps at -36 ps: the crossing is the run that kept Q")
    assert crossing([-36.0, -38.0], [300.0, math.inf], 320.0) == -36.0

    print("a curve under the limit throughout never crosses, and the check fails")
    never = crossing([-40.0, -38.0], [300.0, 290.0], 320.0)
    assert never is None
    with pytest.raises(AssertionError, match="disagrees with the second simulation"):
        agree("D hold", -39.0, never, "10% push-out")


def test_dfxtp_hold_agrees_with_a_second_simulation(tmp_path):
    value, load_pf = product_search(CELL, "D", "hold_rising", "rise", CLK_NS, D_NS,
                                    tmp_path / "runs", "D hold")
    assert load_pf == LOAD_PF

    print(f"second simulation around the product's {value:.2f} ps, step 0.5 ps, 4 ns")
    holds = [value + d for d in OFFSETS_PS]
    nominal, ckq = _second_simulation(holds, tmp_path)
    assert math.isfinite(nominal), "D's change far after the edge did not keep Q low"
    limit = nominal * 1.10
    for hold, figure in zip(holds, ckq):
        print(f"  hold {hold:8.2f} ps  CK-to-Q {figure:8.2f} ps")
    print(f"  nominal {nominal:.2f} ps, limit {limit:.2f} ps")
    agree("D hold", value, crossing(holds, ckq, limit), "10% push-out")
