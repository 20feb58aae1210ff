"""Input levels from the kit's flip-flop functions."""

import pytest

from wotau import CELLS, kit
from wotau import stimulus as S

CORNER = "tt_025C_1v80"


def _flop(short):
    return S.FlipFlop.from_structure(kit.cell_structure(CORNER, f"sky130_fd_sc_hd__{short}"))


def test_expressions_by_hand():
    levels = {"A": 1, "B": 0, "C": 1}
    assert S.evaluate("A&!B", levels) == 1
    assert S.evaluate("(A&B) | (C&!B)", levels) == 1
    assert S.evaluate("A B", levels) == 0
    assert S.evaluate("A+B'", levels) == 1
    assert S.evaluate("A^C", levels) == 0
    assert S.evaluate("!(A*C)", levels) == 0


def test_garbled_expressions_fail():
    for text in ("A&", "(A|B", "A#B", "A&Z"):
        with pytest.raises(S.FunctionError):
            S.evaluate(text, {"A": 1, "B": 0})


def test_asynchronous_pins_rest_inactive():
    assert _flop("dfrtp_2").inactive() == {"RESET_B": 1}
    assert _flop("dfbbp_1").inactive() == {"RESET_B": 1, "SET_B": 1}
    assert _flop("dfxtp_1").inactive() == {}


def test_ckq_side_levels_select_d():
    print("the scan mux selects D and the enable passes it")
    assert S.clocked_levels(_flop("sdfxtp_2"), "D") == {"SCD": 0, "SCE": 0}
    assert S.clocked_levels(_flop("edfxtp_1"), "D") == {"DE": 1}
    assert S.clocked_levels(_flop("dfbbp_1"), "D") == {"RESET_B": 1, "SET_B": 1}


def test_d_of_a_plain_flop_moves_q_on_every_arc():
    flop = _flop("dfxtp_1")
    for setup, edge, stored, expected in ((True, "rise", 0, 1), (True, "fall", 1, 0),
                                          (False, "rise", 1, 0), (False, "fall", 0, 1)):
        (case,) = S.constraint_cases(flop, "D", setup, edge)
        assert (case.stored, case.expected) == (stored, expected)
        print(f"  {'setup' if setup else 'hold'} {edge}: {case.label()}, edge 0 {case.store}")


def test_scd_is_characterised_with_sce_high():
    flop = _flop("sdfxtp_2")
    for setup in (True, False):
        for edge in ("rise", "fall"):
            (case,) = S.constraint_cases(flop, "SCD", setup, edge)
            assert dict(case.side) == {"D": 0, "SCE": 1}
            assert dict(case.store)["SCE"] == 1


def test_select_pins_store_either_level():
    print("SCE with D and SCD apart both ways; DE with D both ways")
    cases = S.constraint_cases(_flop("sdfxtp_2"), "SCE", True, "rise")
    assert sorted(dict(c.side)["D"] for c in cases) == [0, 1]
    assert all(c.pushout for c in cases)
    cases = S.constraint_cases(_flop("edfxtp_1"), "DE", True, "rise")
    assert sorted(c.expected for c in cases) == [0, 1]
    assert all(c.pushout for c in cases)


def test_enable_falling_before_the_clock_has_no_output_edge():
    flop = _flop("edfxtp_1")
    for setup, edge in ((True, "fall"), (False, "rise")):
        cases = S.constraint_cases(flop, "DE", setup, edge)
        assert len(cases) == 2 and not any(c.pushout for c in cases)
        assert all(c.stored == c.expected != dict(c.side)["D"] for c in cases)
    assert all(c.pushout for c in S.constraint_cases(flop, "DE", False, "fall"))


def test_every_cell_has_a_case_for_each_synchronous_pin():
    for cell in CELLS:
        flop = S.FlipFlop.from_structure(kit.cell_structure(CORNER, cell))
        for pin in flop.synchronous:
            for setup in (True, False):
                for edge in ("rise", "fall"):
                    assert S.constraint_cases(flop, pin, setup, edge)


def test_a_pin_that_decides_nothing_fails():
    flop = S.FlipFlop(("CLK", "D", "E"), "CLK", "D", "IQ")
    with pytest.raises(S.FunctionError, match="decide"):
        S.constraint_cases(flop, "E", True, "rise")
    with pytest.raises(S.FunctionError, match="synchronous"):
        S.constraint_cases(flop, "CLK", True, "rise")
