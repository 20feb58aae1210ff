"""Reading a constraint search point, through a stand-in ngspice session."""

import math

import pytest

from wotau import constraint as C
from wotau.ngspice import SimulationError
from wotau.nldm import Thresholds
from wotau.stimulus import Case

VDD = 1.8
BOUND = C.GLITCH_BOUND * VDD
MV = 1e-3

RISING = Case("D", (("D", 0),), (), stored=0, expected=1)
FALLING = Case("D", (("D", 1),), (), stored=1, expected=0)
KEEPS_LOW = Case("DE", (("DE", 1), ("D", 0)), (("D", 1),), stored=0, expected=0)
KEEPS_HIGH = Case("DE", (("DE", 1), ("D", 1)), (("D", 0),), stored=1, expected=1)


class StandIn:
    """Answers each transient with the figures it is given, named for that evaluation."""

    def __init__(self):
        self.figures = []
        self.commands = []
        self.name = "stand-in"

    def send(self, commands, may_fail=()):
        self.commands.append(commands)
        if "tran " not in commands:
            return []
        return [f"{name} = {value}" for name, value in self.figures.pop(0)]

    def close(self):
        pass


def bench(case, setup=True, edge="rise"):
    arc = C.Arc("setup_rising" if setup else "hold_rising", edge)
    found = C.Bench(arc, case, "CLK", "Q", VDD, Thresholds(), StandIn())
    found.move(C.Point.at(0.01, 0.01, Thresholds()))
    return found


def answer(found, start, level, **more):
    n = found.count + 1
    figures = [(f"start_e{n}", start), (f"level_e{n}", level)]
    figures += [(f"{name}_e{n}", value) for name, value in more.items()]
    found.session.figures.append(figures)


@pytest.mark.parametrize("case", [RISING, FALLING], ids=["Q rises", "Q falls"])
def test_final_level_within_a_tenth_of_the_swing(case):
    final = case.expected * VDD
    inward = -1 if case.expected else 1
    for miss, stored in ((BOUND - MV, True), (BOUND + MV, False)):
        found = bench(case)
        answer(found, case.stored * VDD, final + inward * miss, ckq=3.1e-10)
        ckq = found.ckq_ps(50.0)
        print(f"  final level {miss * 1000:.0f} mV from the rail: CK-to-Q {ckq}")
        assert math.isfinite(ckq) == stored
        if stored:
            assert ckq == pytest.approx(310.0)


@pytest.mark.parametrize("case", [RISING, FALLING], ids=["Q rises", "Q falls"])
def test_stored_level_before_the_edge(case):
    start = case.stored * VDD
    inward = 1 if case.stored == 0 else -1
    found = bench(case)
    answer(found, start + inward * (BOUND - MV), case.expected * VDD, ckq=3e-10)
    assert found.ckq_ps(50.0) == pytest.approx(300.0)
    found = bench(case)
    answer(found, start + inward * (BOUND + MV), case.expected * VDD, ckq=3e-10)
    with pytest.raises(SimulationError, match="before the measured edge"):
        found.ckq_ps(50.0)


def test_failed_measure_reads_as_not_stored():
    found = bench(RISING)
    answer(found, 0.0, VDD)
    assert found.ckq_ps(50.0) == math.inf


def test_missing_final_level_fails():
    found = bench(RISING)
    found.session.figures.append([("start_e1", 0.0), ("ckq_e1", 3e-10)])
    with pytest.raises(SimulationError, match="no level"):
        found.ckq_ps(50.0)


def test_figure_printed_twice_fails():
    found = bench(RISING)
    found.session.figures.append([("start_e1", 0.0), ("level_e1", VDD), ("ckq_e1", 3e-10),
                                  ("ckq_e1", 3.2e-10)])
    with pytest.raises(SimulationError, match="printed 2 times"):
        found.ckq_ps(50.0)


def test_figure_that_is_no_number_fails():
    found = bench(RISING)
    found.session.figures.append([("start_e1", 0.0), ("level_e1", "1.8e+0x"), ("ckq_e1", 3e-10)])
    with pytest.raises(SimulationError, match="not a number"):
        found.ckq_ps(50.0)


@pytest.mark.parametrize("sign", [1, -1], ids=["safe end", "violating end"])
def test_deck_range_ends(sign):
    found = bench(RISING)
    far = found.point.far_ps
    answer(found, 0.0, VDD, ckq=3e-10)
    assert math.isfinite(found.ckq_ps(sign * (far - 0.001)))
    print(f"  deck range {far:.3f} ps: {sign * (far + 0.001):.3f} ps refused")
    with pytest.raises(C.SearchError, match="beyond the deck"):
        found.ckq_ps(sign * (far + 0.001))


@pytest.mark.parametrize("case", [KEEPS_LOW, KEEPS_HIGH], ids=["Q low", "Q high"])
def test_excursion_from_either_stored_level(case):
    stored = case.stored * VDD
    peak = 0.3 if case.stored == 0 else VDD - 0.3
    found = bench(case)
    answer(found, stored, stored, dev=peak)
    assert found.deviation(10.0) == pytest.approx(0.3)


@pytest.mark.parametrize("case", [KEEPS_LOW, KEEPS_HIGH], ids=["Q low", "Q high"])
def test_excursion_of_a_hovering_or_flipped_q_misses_the_bound(case):
    stored = case.stored * VDD
    for end in (VDD / 2, VDD - stored):
        found = bench(case)
        peak = end
        answer(found, stored, end, dev=peak)
        excursion = found.deviation(10.0)
        print(f"  Q ends at {end:.2f} V: excursion {excursion:.2f} V")
        assert excursion == pytest.approx(abs(end - stored))
        assert C.glitch_score(excursion, BOUND) > 0


def test_missing_excursion_fails():
    found = bench(KEEPS_LOW)
    answer(found, 0.0, 0.0)
    with pytest.raises(SimulationError, match="no excursion"):
        found.deviation(10.0)


def test_run_ends_a_settling_time_after_the_last_input_move():
    point = C.Point.at(0.01, 0.5, Thresholds())
    hold = C.Arc("hold_rising", "rise")
    setup = C.Arc("setup_rising", "rise")
    late = C.data_time(hold, point, 400.0)
    print(f"  hold at 400 ps ends at {point.tstop(late) * 1e9:.4f} ns")
    assert point.tstop(late) == pytest.approx(late + point.trd / 2 + C.SETTLE_S)
    early = C.data_time(setup, point, 500.0)
    assert point.tstop(early) == pytest.approx(point.t1 + point.trc / 2 + C.SETTLE_S)


def test_trig_and_targ_times_after_the_figure_are_read_past():
    found = bench(RISING)
    found.session.figures.append([("start_e1", 0.0), ("level_e1", VDD),
                                  ("ckq_e1", "3.1e-10 targ=  4.6e-09 trig=  4.3e-09")])
    assert found.ckq_ps(50.0) == pytest.approx(310.0)
