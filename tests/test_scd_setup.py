"""SCD setup of sdfxtp_2 against a second simulation."""

import math

import pytest

from second_simulation import (agree, crossing, product_search, push_outs, ramp,
                               run_offsets)

CELL = "sky130_fd_sc_hd__sdfxtp_2"

#: CLK and SCD 20-80% transitions (ns) of the first grid point, and Q's load (pF), the
#: lightest of the kit's CK-to-Q index
CLK_NS, SCD_NS, LOAD_PF = 0.01, 0.01, 0.0005

#: Offsets around the product's value (ps) at which the second simulation runs
OFFSETS_PS = [-6.0, -4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 6.0]

#: Setup (ps) of the nominal run, with SCD far ahead of the measured edge
FAR_PS = 1000.0

#: Q's level (V) over which the new high counts as taken at the end of a run
TAKEN_HIGH_V = 1.62

DECK = """* SCD setup, SCE held high, D held low: a second simulation
{header}
.include "{netlist}"
.option method=gear reltol=1e-4 seed=1
.param setup=0
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VSCE SCE 0 1.8
VD D 0 0
* clock: a rising edge at 2 ns stores SCD low, the measured one has its 50% point at 12 ns
VCLK CLK 0 PWL(0 0 {{2n-{clk}/2}} 0 {{2n+{clk}/2}} 1.8 6n 1.8 {{6n+{clk}}} 0
+ {{12n-{clk}/2}} 0 {{12n+{clk}/2}} 1.8)
VSCD SCD 0 PWL(0 0 {{12n-setup-{scd}/2}} 0 {{12n-setup+{scd}/2}} 1.8)
X1 {ports} {cell}
CQ Q 0 {load}
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

RUN = """alterparam setup={offset}
reset
tran 0.5p 14n
meas tran ckq{n} trig v(CLK) val=0.9 rise=2 targ v(Q) val=0.9 rise=1 td=10n
meas tran end{n} find v(Q) at=13.99n
destroy all"""


def _second_simulation(setups_ps, folder):
    """CK-to-Q (ps) at each setup, and with SCD far ahead."""
    setups = [FAR_PS] + list(setups_ps)
    found = run_offsets(DECK, RUN, CELL, setups, folder, "scd_setup", clk=ramp(CLK_NS),
                        scd=ramp(SCD_NS), load=f"{LOAD_PF}p")

    # Count a run whose Q did not take the high as never taking it
    ckq = push_outs(found, len(setups), lambda level: level > TAKEN_HIGH_V)
    return ckq[0], ckq[1:]


def test_crossing_by_hand():
    print("CK-to-Q 400, 330, 310 ps at 0, 2, 4 ps; limit 320 ps: 3 ps")
    assert crossing([4.0, 0.0, 2.0], [310.0, 400.0, 330.0], 320.0) == pytest.approx(3.0)
    assert crossing([2.0, 4.0], [330.0, 310.0], 320.0) == pytest.approx(3.0)
    assert crossing([4.0, 2.0], [310.0, 330.0], 320.0) == pytest.approx(3.0)

    print("Q not taken at 0 ps, 300 ps at 2 ps: the crossing is the run that took Q")
    assert crossing([0.0, 2.0], [math.inf, 300.0], 320.0) == 2.0

    print("a curve under the limit throughout never crosses, and the check fails")
    never = crossing([0.0, 2.0], [300.0, 290.0], 320.0)
    assert never is None
    with pytest.raises(AssertionError, match="SCD setup disagrees with the second simulation"):
        agree("SCD setup", 1.0, never, "10% push-out")


def test_scd_setup_agrees_with_a_second_simulation(tmp_path):
    value, load_pf = product_search(CELL, "SCD", "setup_rising", "rise", CLK_NS, SCD_NS,
                                    tmp_path / "runs", "SCD setup")
    assert load_pf == LOAD_PF

    print(f"second simulation around the product's {value:.2f} ps, step 0.5 ps, 14 ns")
    setups = [value + d for d in OFFSETS_PS]
    nominal, ckq = _second_simulation(setups, tmp_path)
    assert math.isfinite(nominal), "SCD far ahead of the edge did not take Q high"
    limit = nominal * 1.10
    for setup, figure in zip(setups, ckq):
        print(f"  setup {setup:8.2f} ps  CK-to-Q {figure:8.2f} ps")
    print(f"  nominal {nominal:.2f} ps, limit {limit:.2f} ps")
    agree("SCD setup", value, crossing(setups, ckq, limit), "10% push-out")
