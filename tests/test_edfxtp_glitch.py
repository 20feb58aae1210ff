"""DE glitch bound of edfxtp_1 against a second simulation."""

import pytest

from second_simulation import (CORNER, FULL_SWING, agree, crossing, product_search, ramp,
                               run_offsets)
from wotau import kit, stimulus

CELL = "sky130_fd_sc_hd__edfxtp_1"

#: CLK and DE 20-80% transitions (ns) of the first grid point, and Q's load (pF), the
#: lightest of the kit's CK-to-Q index
CLK_NS, DE_NS, LOAD_PF = 0.01, 0.01, 0.0005

#: Offsets around the product's value (ps) at which the second simulation runs
OFFSETS_PS = [-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0]

#: Q's largest excursion (V) from its stored level that the safe side allows, 10% of
#: the swing
BOUND_V = 0.18

#: Start of the measured clock edge (s), from which the excursion counts
EDGE_START_S = 2.5e-9 - CLK_NS * 1e-9 * FULL_SWING / 2

# DE setup, DE falling (fall_constraint). stimulus.constraint_cases gives it two cases,
# and the product searches each as a table of its own before writing the greater. This
# test takes the first (case0): D low at the measured edge with Q stored high, so that
# Q keeps its high when DE falls in time and would fall if DE still enabled D. It
# compares that case's own value, not the written table. D moves 1.6 ns before the
# measured edge. With D moved 0.6 ns before DE's fall, the crossing came out 9 ps
# earlier than with 1.1 ns or more, because the cell had not settled.
DECK = """* DE setup of edfxtp_1, DE falling, D low, Q stored high: a second simulation
{header}
.include "{netlist}"
.option method=gear reltol=1e-4 seed=1
.param setup=0
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
* clock: a rising edge at 0.3 ns stores D high, the measured one has its 50% point at 2.5 ns
VCLK CLK 0 PWL(0 0 {{0.3n-{clk}/2}} 0 {{0.3n+{clk}/2}} 1.8 0.8n 1.8 {{0.8n+{clk}}} 0
+ {{2.5n-{clk}/2}} 0 {{2.5n+{clk}/2}} 1.8)
* D: low from 0.9 ns, against the stored high
VD D 0 PWL(0 1.8 0.9n 1.8 {{0.9n+{d}}} 0)
* DE: falling with its 50% point the setup before 2.5 ns
VDE DE 0 PWL(0 1.8 {{2.5n-setup-{de}/2}} 1.8 {{2.5n-setup+{de}/2}} 0)
X1 {ports} {cell}
CQ Q 0 {load}
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

RUN = f"""alterparam setup={{offset}}
reset
tran 0.5p 4n
meas tran low{{n}} min v(Q) from={EDGE_START_S:.6e} to=4n
destroy all"""


def _case():
    """The product's case of DE falling before the clock with D low and Q stored high."""
    structure = kit.cell_structure(CORNER, CELL)
    flop = stimulus.FlipFlop.from_structure(structure)
    cases = stimulus.constraint_cases(flop, "DE", True, "fall")
    case = cases[0]
    assert len(cases) == 2 and case.side == (("D", 0),)
    assert not case.pushout and case.stored == 1
    assert case.store == (("D", 1), ("DE", 1))
    return case


def _second_simulation(setups_ps, folder):
    """Q's largest excursion (V) below its stored high at each setup."""
    found = run_offsets(DECK, RUN, CELL, setups_ps, folder, "edfxtp_glitch", clk=ramp(CLK_NS),
                        d=ramp(DE_NS), de=ramp(DE_NS), load=f"{LOAD_PF}p")

    excursions = []
    for n in range(len(setups_ps)):
        assert f"low{n}" in found, f"run {n}: no lowest level of Q in the second simulation"
        excursions.append(1.8 - found[f"low{n}"])
    return excursions


def test_glitch_crossing_by_hand():
    print("excursion 1.62, 0.36, 0.0 V at setups 240, 241, 242 ps; bound 0.18 V: 241.5 ps")
    assert crossing([242.0, 240.0, 241.0], [0.0, 1.62, 0.36], 0.18) == pytest.approx(241.5)
    assert crossing([241.0, 242.0], [0.36, 0.0], 0.18) == pytest.approx(241.5)
    assert crossing([242.0, 241.0], [0.0, 0.36], 0.18) == pytest.approx(241.5)

    print("an excursion just at the bound meets it")
    assert crossing([241.0, 242.0], [0.36, 0.18], 0.18) == pytest.approx(242.0)

    print("Q leaves the bound again on the safe side: no single crossing, and the check fails")
    assert crossing([240.0, 241.0, 242.0], [1.62, 0.01, 0.5], 0.18) is None

    print("Q within the bound throughout never crosses, and the check fails")
    never = crossing([240.0, 242.0], [0.02, 0.01], 0.18)
    assert never is None
    with pytest.raises(AssertionError, match="disagrees with the second simulation"):
        agree("DE setup", 241.0, never, "the glitch bound")


def test_edfxtp_glitch_agrees_with_a_second_simulation(tmp_path):
    case = _case()
    print(f"DE setup, DE falling, case {case.label()}")
    value, load_pf = product_search(CELL, "DE", "setup_rising", "fall", CLK_NS, DE_NS,
                                    tmp_path / "runs", "DE setup", case)
    assert load_pf == LOAD_PF

    print(f"second simulation around the product's {value:.2f} ps, step 0.5 ps, 4 ns")
    setups = [value + d for d in OFFSETS_PS]
    excursions = _second_simulation(setups, tmp_path)
    for setup, figure in zip(setups, excursions):
        print(f"  setup {setup:8.2f} ps  excursion {figure:.4f} V")
    print(f"  bound {BOUND_V} V")
    agree("DE setup", value, crossing(setups, excursions, BOUND_V), "the glitch bound")
