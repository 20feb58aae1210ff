"""Balance, side rule, fit rule, T0 and held-out checks, without ngspice."""

import dataclasses
import math
from pathlib import Path

import pytest

from wotau import metastability as M
from wotau.ngspice import SimulationError


PILOT_PS = 66.0


def _steps(tau_ps=66.0, a_ps=None, side="new", rises=None, top_k=4, last_k=28, failed=(),
           floor_k=None):
    """Steps on one side from k = 0: CK-to-Q = a - tau ln d, or built from given rises
    below 1 ps. The second pass agrees exactly above floor_k and by 5 ps from it down."""
    a_ps = a_ps if a_ps is not None else 400.0 + tau_ps * math.log(1e-12)
    steps = []
    for k in range(0, last_k + 1):
        d = M.step_offset(k)
        if rises is not None and k > top_k:
            last = steps[-1].last_ps + rises[k - top_k - 1]
        else:
            last = a_ps - tau_ps * math.log(d)
        shifted = last + (5.0 if floor_k is not None and k >= floor_k else 0.0)
        if k in failed:
            steps.append(M.Step(side, k, d, 0, None, None, 0.0, None, 0, None, None))
        elif k >= M.FIRST_FIT_STEP:
            steps.append(M.Step(side, k, d, 1, last, last, 1.8, side, 1, shifted, side))
        else:
            steps.append(M.Step(side, k, d, 1, last, last, 1.8, side))
    return steps


def _with_second_pass(step, last_ps, crossings=1):
    return M.Step(step.side, step.k, step.d_s, step.crossings, step.first_ps, step.last_ps,
                  step.level_v, step.resolved, crossings, last_ps,
                  step.side if crossings else None)


# T0


def test_t0_against_a_hand_calculation():
    print("a = -1320 ps, tau = 66 ps, t_cq,nom = 300 ps: T0 = 2 exp(-1620/66) s")
    # -1620 / 66 = -24.545454...; exp(-24.545454) = 2.18799e-11 s; twice that is 43.760 ps
    t0 = M.t0_ps(-1320.0, 66.0, 300.0)
    assert t0 == pytest.approx(43.760, rel=1e-4), f"T0 {t0:.3f} ps, by hand 43.760 ps"


def test_t0_that_is_not_finite_and_positive_fails():
    with pytest.raises(M.FitError, match="T0"):
        M.t0_ps(1e6, 1.0, 0.0)
    with pytest.raises(M.FitError, match="T0"):
        M.t0_ps(-1e6, 1.0, 0.0)


def test_fit_of_a_clean_exponential_returns_its_tau_and_intercept():
    a = 400.0 + 66.0 * math.log(1e-12)
    fitted = M.fit(_steps(66.0, a, last_k=24, floor_k=20), "new", PILOT_PS)
    print(f"  tau {fitted.tau_ps:.6f} ps, a {fitted.a_ps:.4f} ps over {len(fitted.points)} points")
    assert fitted.tau_ps == pytest.approx(66.0, rel=1e-9), f"fitted tau {fitted.tau_ps:.3f} ps on a curve of 66 ps"
    assert fitted.a_ps == pytest.approx(a, rel=1e-9)
    assert [p.k for p in fitted.points] == list(range(11, 20))
    assert fitted.floor_k == 20
    assert fitted.fit_from_s == pytest.approx(M.step_offset(11))


# Resolved steps, the floor and the window


@pytest.mark.parametrize("later", ["first", "second"])
@pytest.mark.parametrize("gap_share, kept", [(0.0099, True), (0.0101, False)])
def test_a_step_just_inside_and_past_1_percent_of_the_pilot_tau(later, gap_share, kept):
    gap = gap_share * PILOT_PS
    step = _steps(last_k=4)[4]
    step = _with_second_pass(step, step.last_ps + (gap if later == "second" else -gap))
    print(f"  the {later} pass later by {gap:.4f} ps against {0.01 * PILOT_PS:.2f} ps: "
          f"{'resolved' if kept else 'not resolved'}")
    assert M.resolved(step, "new", PILOT_PS) is kept


@pytest.mark.parametrize("crossed_first", [True, False])
def test_a_step_crossed_in_one_pass_only_is_not_resolved(crossed_first):
    step = _steps(last_k=4)[4]
    if crossed_first:
        step = _with_second_pass(step, None, crossings=0)
    else:
        step = M.Step("new", 4, step.d_s, 0, None, None, 0.9, None, 1, step.last_ps, "new")
    assert not M.resolved(step, "new", PILOT_PS)


def test_a_step_without_its_second_pass_is_not_resolved():
    step = _steps(last_k=4)[4]
    assert not M.resolved(M.Step("new", 4, step.d_s, 1, step.last_ps, step.last_ps, 1.8,
                                 "new"), "new", PILOT_PS)


def test_points_above_1_ps_are_never_fitted():
    points, floor = M.window(_steps(floor_k=20), "new", PILOT_PS)
    assert floor == 20
    assert all(p.d_s <= 1e-12 * (1 + 1e-9) for p in points)


def test_eight_resolved_steps_fail_and_nine_fit():
    with pytest.raises(M.FitError, match="8 resolved steps") as missed:
        M.fit(_steps(floor_k=12), "new", PILOT_PS)
    assert missed.value.floor_k == 12
    fitted = M.fit(_steps(floor_k=13), "new", PILOT_PS)
    assert [p.k for p in fitted.points] == list(range(4, 13)) and fitted.floor_k == 13


def test_the_floor_is_the_first_step_missing_in_either_pass():
    points, floor = M.window(_steps(failed=(17, 22)), "new", PILOT_PS)
    assert floor == 17 and [p.k for p in points] == list(range(8, 17))


def test_every_step_resolved_leaves_no_floor_and_takes_the_deepest_nine():
    points, floor = M.window(_steps(), "new", PILOT_PS)
    assert floor is None and [p.k for p in points] == list(range(20, 29))


def test_a_pilot_tau_that_is_no_positive_number_fails():
    for pilot in (0.0, -66.0, math.nan):
        with pytest.raises(M.FitError, match="pilot tau"):
            M.window(_steps(floor_k=20), "new", pilot)


def test_the_window_lies_just_above_the_floor_where_the_slope_grows_with_depth():
    print("quarter-decade rises growing from 35 to 46 ps; second pass 5 ps off from k 19")
    rises = [35.0 + 0.5 * i for i in range(24)]
    steps = _steps(rises=rises, floor_k=19)
    fitted = M.fit(steps, "new", PILOT_PS)
    deepest = [rises[k - 5] for k in range(11, 19)]
    print(f"  fitted k {fitted.points[0].k} ... {fitted.points[-1].k}, tau {fitted.tau_ps:.3f} ps")
    assert [p.k for p in fitted.points] == list(range(10, 19)) and fitted.floor_k == 19
    # The fitted slope is that of the deepest rises, not of the top
    assert fitted.tau_ps == pytest.approx(sum(deepest) / len(deepest) / math.log(10 ** 0.25),
                                          rel=1e-9)


def test_the_fit_takes_the_first_pass_values():
    steps = _steps(floor_k=20)
    steps = [_with_second_pass(s, s.last_ps + 0.3) if 11 <= s.k < 20 else s for s in steps]
    fitted = M.fit(steps, "new", PILOT_PS)
    assert fitted.tau_ps == pytest.approx(66.0, rel=1e-9)
    assert fitted.a_ps == pytest.approx(400.0 + 66.0 * math.log(1e-12), rel=1e-9)


@pytest.mark.parametrize("tau_ps, wobble, fits", [(66.0, 1.97, True), (66.0, 1.99, False),
                                                 (120.0, 3.58, True), (120.0, 3.62, False)])
def test_an_rms_residual_just_either_side_of_3_percent_of_tau(tau_ps, wobble, fits):
    print(f"tau {tau_ps:g} ps: an RMS residual of {wobble} ps on the nine steps above the floor, "
          f"against {0.03 * tau_ps:.2f} ps")
    steps = _steps(tau_ps, last_k=24, floor_k=14)
    # Add residuals of j^2 - 20/3 about the window's middle step, which leave the line as
    # it was, scaled to an RMS of exactly the wobble
    shape = {k: (k - 9) ** 2 - 20 / 3 for k in range(5, 14)}
    scale = wobble / math.sqrt(sum(v * v for v in shape.values()) / len(shape))
    for s in steps:
        if s.k in shape:
            s.last_ps += scale * shape[s.k]
            s.shifted_last_ps = s.last_ps
    if fits:
        fitted = M.fit(steps, "new", PILOT_PS * tau_ps / 66.0)
        assert fitted.tau_ps == pytest.approx(tau_ps, rel=1e-9)
        assert fitted.rms_ps == pytest.approx(wobble, rel=1e-9)
    else:
        with pytest.raises(M.FitError, match="RMS"):
            M.fit(steps, "new", PILOT_PS * tau_ps / 66.0)


def test_a_curve_that_never_grows_is_listed_not_fitted():
    flat = [M.Step("new", k, M.step_offset(k), 1, 715.0, 715.0, 1.62, "new") for k in range(29)]
    with pytest.raises(M.FitError, match="neither side"):
        M.growing_side(flat)


# Side rule


def _other_side(k_values, grows):
    """Old-side steps: Q flat at its old value, or following the master out and back
    late."""
    steps = []
    for k in k_values:
        d = M.step_offset(k)
        if grows:
            last = -1200.0 - 70.0 * math.log(d)
            steps.append(M.Step("old", k, d, 2, 150.0, last, 0.0, "old"))
        else:
            steps.append(M.Step("old", k, d, 0, None, None, 0.0, "old"))
    return steps


def test_the_new_side_is_fitted_where_q_holds_its_old_value():
    steps = _steps() + _other_side(range(0, 29, 4), grows=False)
    assert M.growing_side(steps) == "new"
    assert M.growing_side(list(reversed(steps))) == "new"


def test_the_old_side_is_fitted_where_q_follows_the_master_and_returns_late():
    print("new side: Q crosses early at a flat 200 ps; old side: the last crossing grows")
    flat = [M.Step("new", k, M.step_offset(k), 1, 200.0, 200.0 + 0.01 * k, 1.8, "new")
            for k in range(29)]
    steps = flat + _other_side(range(29), grows=True)
    assert M.growing_side(steps) == "old"
    assert M.growing_side(list(reversed(steps))) == "old"
    for s in steps:
        if s.side == "old" and s.k >= M.FIRST_FIT_STEP:
            s.shifted_crossings, s.shifted_last_ps, s.shifted_resolved = 2, s.last_ps, "old"
    fitted = M.fit(steps, "old", PILOT_PS)
    assert fitted.side == "old" and fitted.tau_ps == pytest.approx(70.0)


def test_neither_side_growing_fails():
    flat = [M.Step("new", k, M.step_offset(k), 1, 200.0, 200.0, 1.8, "new") for k in range(29)]
    with pytest.raises(M.FitError, match="neither side"):
        M.growing_side(flat + _other_side(range(0, 29, 4), grows=False))


# Measures and the balance


def test_a_failed_measure_is_never_read_as_a_value():
    lines = ["c1_e3 = 4.123e-09", "cl_e2 = 3.9e-09", "Error: measure  cl_e3  failed"]
    assert M._figure(lines, "c1_e3") == pytest.approx(4.123e-9)
    assert M._figure(lines, "cl_e3") is None
    with pytest.raises(SimulationError, match="printed 2 times"):
        M._figure(["q_e1 = 1.8", "q_e1 = 1.7"], "q_e1")
    with pytest.raises(SimulationError, match="not a number"):
        M._figure(["q_e1 = fail"], "q_e1")


class _FakeLatch:
    """A latch whose Q takes the new value for data earlier than a set balance point, at
    400 ps - tau ln(|d| / 1 ps) after the edge, and stays flat at the old value otherwise;
    Q stands between the rails where it has not resolved by the decision time."""
    balance_s = -44.5e-12
    tau_ps = 66.0
    runs = 0
    decisions = []

    def __init__(self, stimulus, kind, tb_s, folder, decision_s=M.DECISION_S):
        self.session = type("S", (), {"name": "fake"})()
        self.transients = 0
        self.decision_s = decision_s

    def run(self, params):
        type(self).runs += 1
        type(self).decisions.append(self.decision_s)
        self.transients += 1
        offset = params["tb"] - type(self).balance_s
        if offset >= 0:
            return M.Step("", -1, 0.0, 0, None, None, 0.0, "old")
        last = 400.0 - type(self).tau_ps * math.log(-offset / 1e-12)
        if last * 1e-12 > self.decision_s:
            return M.Step("", -1, 0.0, 0, None, None, 0.9, None)
        return M.Step("", -1, 0.0, 1, last, last, 1.8, "new")

    def close(self):
        return 0.0


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(M, "Latch", _FakeLatch)
    _FakeLatch.runs = 0
    _FakeLatch.decisions = []
    return _FakeLatch


def test_balance_by_halving_within_the_resolution_and_the_count(fake):
    found = M.balance(None, None)
    print(f"  balance {found.tb_s!r} s after {found.halvings} halvings, {fake.runs} runs")
    assert abs(found.tb_s - fake.balance_s) < M.RESOLUTION_S
    assert found.halvings <= M.MAX_HALVINGS
    assert fake.runs == found.halvings + 2 + 2 * len(M.PILOT_OFFSETS_S)


@pytest.mark.parametrize("balance_s,moves", [(-499e-12, 0), (-501e-12, 1), (-1999e-12, 2)])
def test_the_early_end_moves_earlier_while_it_keeps_the_old_value(fake, monkeypatch, balance_s,
                                                                  moves):
    print(f"a balance point at {balance_s * 1e12:g} ps: the early end moves {moves} time(s)")
    monkeypatch.setattr(fake, "balance_s", balance_s)
    found = M.balance(None, None, decision_s=5e-9)
    assert abs(found.tb_s - balance_s) < M.RESOLUTION_S
    assert fake.runs == found.halvings + 2 + moves


def test_a_balance_point_past_the_last_early_end_fails(fake, monkeypatch):
    monkeypatch.setattr(fake, "balance_s", -2001e-12)
    with pytest.raises(SimulationError, match="the data 2000 ps before the edge does not "
                                              "store the new value") as caught:
        M.balance(None, None, decision_s=5e-9)
    print(f"  {caught.value}")
    assert fake.runs == 1 + M.EARLY_MOVES


def test_the_pilot_sets_the_decision_time_of_the_halving_after_it(fake):
    print("tau 66 ps: the pilot reads 400 and 551.97 ps at 1 and 0.1 ps, so the decision "
          "time is 400 + 1.5 x 18.42 x 66 = 2223.6 ps, 2.3 ns")
    found = M.balance(None, None)
    assert found.pilot.side == "new"
    # The pilot's offsets are taken from the middle of a bracket under 1e-14 s wide
    assert found.pilot.tau_ps == pytest.approx(66.0, rel=0.02)
    assert found.decision_s == pytest.approx(2.3e-9)
    # The bracket closes to 1e-14 s at 5 ns, the halving goes on at 2.3 ns
    coarse = math.ceil(math.log2(800e-12 / M.PILOT_RESOLUTION_S))
    assert fake.decisions[:2 + coarse] == [M.DECISION_S] * (2 + coarse)
    assert fake.decisions[-1] == pytest.approx(2.3e-9)


class _HoldingLatch(_FakeLatch):
    """A latch whose Q stays at its old value until the master resolves, so a run read
    too early looks like the old value rather than a level between the rails."""

    def run(self, params):
        step = super().run(params)
        if step.resolved is None:
            return M.Step("", -1, 0.0, 0, None, None, 0.0, "old")
        return step


def test_a_bracket_closed_too_early_is_closed_again_with_the_pilot_time(fake, monkeypatch):
    monkeypatch.setattr(M, "Latch", _HoldingLatch)
    monkeypatch.setattr(_HoldingLatch, "runs", 0)
    monkeypatch.setattr(fake, "tau_ps", 1200.0)
    print("tau 1200 ps and Q held at its old value until the master resolves: read at 5 ns, "
          "offsets below about 1e-14 s look like the old value")
    found = M.balance(None, None)
    passes = sum(1 for a, b in zip(fake.decisions, fake.decisions[1:]) if b > a)
    print(f"  balance {found.tb_s!r} s, decision {found.decision_s * 1e9:.1f} ns, "
          f"{_HoldingLatch.runs} runs, the decision time raised {passes} time(s)")
    assert abs(found.tb_s - fake.balance_s) < M.RESOLUTION_S
    assert found.pilot.tau_ps == pytest.approx(1200.0, rel=0.02)
    assert passes >= 1
    assert _HoldingLatch.runs > found.halvings + 2 + 2 * len(M.PILOT_OFFSETS_S)


def test_the_pilot_doubles_the_decision_while_q_stands_between_the_rails(fake, monkeypatch):
    monkeypatch.setattr(fake, "tau_ps", 1200.0)
    print("tau 1200 ps: CK-to-Q is 3163 ps at 0.1 ps and 5926 ps at 1e-14 s, past 5 ns")
    found = M.balance(None, None)
    assert 2 * M.DECISION_S in fake.decisions
    assert found.pilot.tau_ps == pytest.approx(1200.0, rel=0.02)
    # 400 + 1.5 x 18.4207 x 1200 = 33557 ps, to the next 0.1 ns
    assert found.decision_s == pytest.approx(33.6e-9, abs=0.7e-9)
    assert abs(found.tb_s - fake.balance_s) < M.RESOLUTION_S


@pytest.mark.parametrize("balance_s, message", [(-2100e-12, "does not store the new value"),
                                                (400e-12, "stores the new value")])
def test_a_bracket_whose_ends_agree_fails(fake, monkeypatch, balance_s, message):
    print(f"the balance point at {balance_s * 1e12:g} ps lies outside the bracket")
    monkeypatch.setattr(fake, "balance_s", balance_s)
    with pytest.raises(SimulationError, match=message):
        M.balance(None, None)


def test_the_halving_limit_is_a_count(fake, monkeypatch):
    monkeypatch.setattr(M, "MAX_HALVINGS", 10)
    with pytest.raises(SimulationError, match="after 10 halvings"):
        M.balance(None, None)


# The pilot


def test_the_pilot_decision_time_by_hand():
    print("t_cq(1 ps) 436.57 ps, tau 66.7 ps: 436.57 + 1.5 x 18.4207 x 66.7 = 2279.5 ps")
    assert M.pilot_decision_s(436.57, 66.7) == pytest.approx(2.3e-9)
    print("t_cq(1 ps) 800 ps, tau 120 ps: 800 + 3315.7 = 4115.7 ps, 4.2 ns")
    assert M.pilot_decision_s(800.0, 120.0) == pytest.approx(4.2e-9)


@pytest.mark.parametrize("needed_ns, passes", [(79.999, True), (80.001, False)])
def test_the_pilot_decision_time_just_inside_and_past_eight_periods(needed_ns, passes):
    limit = M.MAX_PERIODS * M.CLOCK_PERIOD_S
    assert limit == pytest.approx(80e-9)
    tau = (needed_ns * 1000 - 1800.0) / (M.PILOT_MARGIN * M.DECISION_TAUS)
    print(f"t_cq(1 ps) 1800 ps, tau {tau:.3f} ps: {needed_ns} ns needed, {limit * 1e9:g} ns allowed")
    if passes:
        assert M.pilot_decision_s(1800.0, tau) == pytest.approx(80e-9)
    else:
        with pytest.raises(M.FitError, match="past 8 periods"):
            M.pilot_decision_s(1800.0, tau)


def test_the_pilot_takes_the_side_that_grows_faster_in_either_order():
    new, old = (400.0, 552.0), (300.0, 490.0)
    for crossings in ({"new": new, "old": old}, {"old": old, "new": new}):
        pilot = M.pilot_from(crossings)
        assert pilot.side == "old"
        assert pilot.tau_ps == pytest.approx(190.0 / math.log(10))
    pilot = M.pilot_from({"new": new, "old": (None, None)})
    assert pilot.side == "new" and pilot.tau_ps == pytest.approx(152.0 / math.log(10))


def test_a_pilot_with_no_growth_is_listed_with_its_figures():
    with pytest.raises(M.FitError, match=r"no growth.*new side 7886.0, 7886.0 ps"):
        M.pilot_from({"new": (7886.0, 7886.0), "old": (None, None)})
    with pytest.raises(M.FitError, match="no growth"):
        M.pilot_from({"new": (None, None), "old": (None, None)})


# Decision time and held-out offsets


def test_the_decision_time_needed_by_hand():
    fitted = M.Fit("new", 400.0 + 66.0 * math.log(1e-12), 66.0, 0.5, [])
    print("t_cq(1 ps) = 400 ps, tau 66 ps: 400 + 18.42 x 66 = 1615.8 ps")
    assert M.decision_needed_s(fitted) == pytest.approx((400.0 + math.log(1e8) * 66.0) * 1e-12)


def test_held_out_offsets_lie_between_fitted_steps_across_the_range():
    ks = M.held_out_steps(list(range(4, 20)))
    print(f"  held-out k {ks}")
    assert ks == [4.5, 9.5, 13.5, 18.5]
    with pytest.raises(M.FitError, match="3 gaps"):
        M.held_out_steps([4, 5, 6, 7])


@pytest.mark.parametrize("simulated, passed", [(1000.0, True), (1052.0, True), (1053.5, False),
                                               (952.5, True), (952.0, False),
                                               (30.0, True), (31.9, True), (32.1, False)])
def test_held_out_bound_is_5_percent_or_2_ps(simulated, passed):
    predicted = 1000.0 if simulated > 500 else 30.0
    held = M.HeldOut(1e-15, predicted, simulated, 300.0)
    print(f"  predicted {predicted}, simulated {simulated}: error {held.error_ps:+.1f}, "
          f"bound {held.bound_ps:.2f}")
    assert held.passed is passed


def test_a_held_out_offset_with_no_crossing_fails():
    held = M.HeldOut(1e-15, 1000.0, None, 300.0)
    assert not held.passed and held.excess_share == math.inf


# Measured again against the committed fits


def test_the_interval_of_tau_by_hand():
    print("10 points, x = 0 ... 9, residuals +-1: sxx 82.5, standard error sqrt(10 / 8 / 82.5) "
          "= 0.123091, times t(0.975, 8) = 2.306004 is 0.283849 ps")
    x = [float(i) for i in range(10)]
    y = [100.0 - 50.0 * xi + (1.0 if i % 2 == 0 else -1.0) for i, xi in enumerate(x)]
    assert M.tau_interval_ps(x, y, 100.0, 50.0) == pytest.approx(0.283849, rel=1e-5)


def test_a_fit_carries_the_interval_of_its_tau():
    steps = _steps(last_k=23)
    for n, s in enumerate(s for s in steps if s.k >= 4):
        s.last_ps += 1.0 if n % 2 == 0 else -1.0
        s.shifted_last_ps = s.last_ps
    fitted = M.fit(steps, "new", PILOT_PS)
    x = [math.log(p.d_s) for p in fitted.points]
    y = [p.last_ps for p in fitted.points]
    assert fitted.tau_interval_ps == pytest.approx(
        M.tau_interval_ps(x, y, fitted.a_ps, fitted.tau_ps))
    assert 0 < fitted.tau_interval_ps < 1.0


@pytest.mark.parametrize("tau_ps, passed", [(122.49, True), (122.51, False),
                                            (121.51, True), (121.49, False)])
def test_a_tau_measured_again_just_inside_and_past_the_intervals_on_both_sides(tau_ps, passed):
    print(f"committed tau 122.0 +- 0.3 ps, measured again {tau_ps} +- 0.2 ps")
    check = M.Recheck("c", "rise", 122.0, 0.3, tau_ps, 0.2)
    assert check.tolerance_ps == pytest.approx(0.5)
    assert check.passed is passed


def test_an_edge_measured_again_without_a_fit_fails():
    assert not M.Recheck("c", "rise", 122.0, 0.5, None, None,
                         "RMS residual above 3% of tau").passed


def test_measuring_again_without_a_committed_fit_fails(tmp_path, monkeypatch):
    from wotau import characterise
    from wotau import results as files
    monkeypatch.setattr(characterise, "RESULTS", tmp_path)
    with pytest.raises(M.FitError, match="is missing"):
        M.committed_fits("ss_125C_1v62", ["sky130_fd_sc_hd__dfxtp_1"])
    missed = files.EdgeResult(
        "sky130_fd_sc_hd__dfxtp_1", "rise", "missed", "made up for this test", *[None] * 17,
        77, 2)
    files.write(files.results_path("ss_125C_1v62", tmp_path), [missed],
                files.first_line("tests/test_metastability.py", "0000000"))
    point = files.StepPoint("sky130_fd_sc_hd__dfxtp_1", "rise", "new", 4, 1e-12, 449.0, 1,
                            449.0, 449.0, True, False)
    files.write_points(files.points_path("ss_125C_1v62", tmp_path), [point],
                       files.first_line("tests/test_metastability.py", "0000000"))
    with pytest.raises(M.FitError, match="holds no fit of sky130_fd_sc_hd__dfxtp_1 D rise"):
        M.committed_fits("ss_125C_1v62", ["sky130_fd_sc_hd__dfxtp_1"])


# The worse edge and each cell's levels


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_edge_at_a_budget_by_hand_in_both_orders(order):
    rise, fall = (122.95, 26.73), (117.68, 59.65)
    constants = dict([("rise", rise), ("fall", fall)][::order])
    print("at 10 ns: rise 10000/122.95 - ln 26.73e-12 = 81.334 + 24.345 = 105.68, "
          "fall 84.976 + 23.543 = 108.52, so D rising has the smaller MTBF")
    assert M.mtbf_exponent(*rise, 10000.0) == pytest.approx(105.679, abs=1e-3)
    assert M.mtbf_exponent(*fall, 10000.0) == pytest.approx(108.519, abs=1e-3)
    assert M.worse_edge(constants, 10000.0) == "rise"
    print("at 100 ps: rise 0.813 + 24.345 = 25.158, fall 0.850 + 23.543 = 24.393, so D falling, "
          "the edge with the smaller tau, has the smaller MTBF")
    assert M.worse_edge(constants, 100.0) == "fall"


def test_the_worse_edge_of_nothing_or_of_a_bad_constant_fails():
    with pytest.raises(M.FitError, match="no data edge"):
        M.worse_edge({}, 1000.0)
    for tau, t0 in ((0.0, 26.7), (122.9, -1.0), (math.inf, 26.7), (122.9, math.nan)):
        with pytest.raises(M.FitError, match="positive and finite"):
            M.worse_edge({"rise": (tau, t0)}, 1000.0)


def test_each_cell_is_driven_at_the_levels_of_its_ff_group():
    from wotau import corner as corners
    at = corners.setup("tt_025C_1v80")
    expected = {
        "sky130_fd_sc_hd__dfxtp_1": ({}, ()),
        "sky130_fd_sc_hd__dfxtp_4": ({}, ()),
        "sky130_fd_sc_hd__dfrtp_2": ({"RESET_B": 1}, ()),
        "sky130_fd_sc_hd__dfbbp_1": ({"RESET_B": 1, "SET_B": 1}, ("Q_N",)),
        "sky130_fd_sc_hd__sdfxtp_2": ({"SCD": 0, "SCE": 0}, ()),
        "sky130_fd_sc_hd__edfxtp_1": ({"DE": 1}, ()),
    }
    for cell, (levels, others) in expected.items():
        for edge in ("rise", "fall"):
            st = M.stimulus_for(at, cell, edge)
            print(f"  {cell} D {edge}: {st.fixed}, other outputs {st.other_outputs}")
            assert (st.clock, st.data, st.output) == ("CLK", "D", "Q")
            assert st.fixed == levels and st.other_outputs == others
    deck = M.stimulus_for(at, "sky130_fd_sc_hd__dfbbp_1", "rise").body(0.0)
    assert "CL_Q_N Q_N 0 2.000000e-15" in deck and "VRESET_B RESET_B 0 1.8" in deck


def test_a_made_up_cell_whose_reset_is_active_high_rests_it_low():
    from wotau import stimulus as S
    flop = S.FlipFlop(("CLK", "D", "RESET"), "CLK", "D", "IQ", "RESET", None)
    print(f"  clear RESET: levels {S.clocked_levels(flop, 'D')}")
    assert S.clocked_levels(flop, "D") == {"RESET": 0}
    both = S.FlipFlop(("CLK", "D", "R", "S"), "CLK", "D", "IQ", "R | !R", None)
    with pytest.raises(S.FunctionError, match="leave clear and preset inactive"):
        S.clocked_levels(both, "D")


def test_the_command_prints_each_edges_cost(monkeypatch, capsys):
    from wotau import cli
    print("wotau metastability with a stand-in for the measurement: its cost lines")
    run = M.CornerRun("tt_025C_1v80", [], {}, [], Path("lib/x.lib"),
                      {("sky130_fd_sc_hd__dfxtp_1", "rise"): (81, 2, 312.46)})
    monkeypatch.setattr(M, "measure", lambda *args, **kwargs: run)
    assert cli.main(["metastability", "--corner", "tt_025C_1v80", "--cells", "dfxtp_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert ("  cost     sky130_fd_sc_hd__dfxtp_1 D rise: 81 transients in 2 processes, 312.5 "
            "CPU-s, the held-out runs not counted") in out


# Sign-off constants


def _fit_through(tau_ps, deepest_ps=800.0):
    """A fit of slope tau over k 8 ... 16, whose deepest step (1e-15 s) is at deepest_ps, and
    no other resolved step."""
    a = deepest_ps + tau_ps * math.log(1e-15)
    points = [M.Step("new", k, M.step_offset(k), 1, None, a - tau_ps * math.log(M.step_offset(k)),
                     1.8, "new") for k in range(8, 17)]
    return M.Fit("new", a, tau_ps, 0.1, points, above=list(points))


def _low(*points):
    """Low-phase steps on the new side, each (d in s, last crossing in ps)."""
    return [M.Step("new", 8, d, 1, t, t, 1.8, "new") for d, t in points]


def test_signoff_constants_by_hand_where_the_latch_is_slower():
    print("fit tau 60 ps through 800 ps at 1e-15 s, so a = 800 + 60 ln 1e-15 = -1272.327 ps; "
          "tau_latch 72.2 ps, slave 70 ps, t_cq,nom 300 ps:")
    print("  the shallowest step, 1e-13 s, sets the line: a_s = -1272.327 + 12.2 ln 1e-13 = "
          "-1637.517 ps; T0_s = 2 exp(-1937.517 / 72.2) s = 4.4316 ps")
    print("  the low phase's 400 ps at 1e-13 s gives a_low = 400 + 72.2 ln 1e-13 = -1761.206 ps,"
          " below")
    tau_s, a_s, t0_s, a_low = M.signoff_constants(_fit_through(60.0), 72.2, 70.0, 300.0,
                                                  _low((1e-13, 400.0)))
    assert tau_s == 72.2
    assert a_s == pytest.approx(-1637.5166, abs=1e-3)
    assert a_low == pytest.approx(-1761.2064, abs=1e-3)
    assert t0_s == pytest.approx(4.4316, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_the_held_high_line_lies_above_its_highest_step_in_either_order(order):
    print("a resolved step 5 ps above the fitted line at 1e-14 s lifts a_s by 5 ps")
    fitted = _fit_through(80.0)
    lifted = dataclasses.replace(fitted.above[4], last_ps=fitted.above[4].last_ps + 5.0)
    fitted.above = ([lifted] + fitted.above[:4] + fitted.above[5:])[::order]
    _, a_s, _, _ = M.signoff_constants(fitted, 72.2, 70.0, 300.0, _low((1e-13, 400.0)))
    assert a_s == pytest.approx(-1963.1021 + 5.0, abs=1e-3)


def test_signoff_constants_without_a_resolved_held_high_step_fail():
    fitted = _fit_through(60.0)
    fitted.above = []
    with pytest.raises(M.FitError, match="no resolved step of the clock held high"):
        M.signoff_constants(fitted, 72.2, 70.0, 300.0, _low((1e-13, 400.0)))


def test_signoff_constants_by_hand_where_the_fit_is_slower():
    print("fit tau 80 ps through 800 ps at 1e-15 s, tau_latch 72.2 ps, slave 70 ps: the fit's "
          "own line,")
    print("  a = 800 + 80 ln 1e-15 = -1963.102 ps; T0 = 2 exp(-2263.102 / 80) s = 1.0360 ps")
    tau_s, a_s, t0_s, _ = M.signoff_constants(_fit_through(80.0), 72.2, 70.0, 300.0,
                                              _low((1e-13, 400.0)))
    assert tau_s == 80.0
    assert a_s == pytest.approx(-1963.1021, abs=1e-3)
    assert t0_s == pytest.approx(1.0360, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_constants_by_hand_where_the_slave_is_slower(order):
    print("fit tau 60 ps through 800 ps at 1e-15 s, tau_latch 72.2 ps, slave 100 ps, t_cq,nom "
          "300 ps; low-phase steps 1500 ps at 1e-13 s and 1700 ps at 1e-14 s:")
    print("  held high: -1272.327 + 40 ln 1e-13 = -2469.671 ps; low: 1500 + 100 ln 1e-13 = "
          "-1493.361 ps and 1700 + 100 ln 1e-14 = -1523.619 ps")
    print("  a_s = -1493.361 ps; T0_s = 2 exp(-1793.361 / 100) s = 32551 ps")
    low = _low((1e-13, 1500.0), (1e-14, 1700.0))[::order]
    tau_s, a_s, t0_s, a_low = M.signoff_constants(_fit_through(60.0), 72.2, 100.0, 300.0, low)
    assert tau_s == 100.0
    assert a_s == a_low == pytest.approx(-1493.3606, abs=1e-3)
    assert t0_s == pytest.approx(32551.0, rel=1e-4)


@pytest.mark.parametrize("taus,largest", [((60.0, 72.2, 70.0), 72.2), ((60.0, 70.0, 72.2), 72.2),
                                          ((72.2, 60.0, 70.0), 72.2)])
def test_signoff_tau_is_the_largest_of_three_in_any_order(taus, largest):
    fit, latch, slave = taus
    tau_s, *_ = M.signoff_constants(_fit_through(fit), latch, slave, 300.0, _low((1e-13, 400.0)))
    print(f"  fit {fit}, master {latch}, slave {slave}: tau_s {tau_s}")
    assert tau_s == largest


@pytest.mark.parametrize("tau_latch", [0.0, -72.2, math.nan, math.inf])
def test_signoff_constants_without_a_usable_tau_latch_fail(tau_latch):
    with pytest.raises(M.FitError, match="tau_latch"):
        M.signoff_constants(_fit_through(60.0), tau_latch, 70.0, 300.0, _low((1e-13, 400.0)))


@pytest.mark.parametrize("tau_slave", [0.0, -70.0, math.nan, math.inf, None])
def test_signoff_constants_without_a_usable_slave_tau_fail(tau_slave):
    with pytest.raises(M.FitError, match="the slave's tau"):
        M.signoff_constants(_fit_through(60.0), 72.2, tau_slave, 300.0, _low((1e-13, 400.0)))


def test_signoff_constants_without_a_low_phase_step_fail():
    with pytest.raises(M.FitError, match="no low-phase step"):
        M.signoff_constants(_fit_through(60.0), 72.2, 70.0, 300.0, [])


def test_a_fit_without_a_latch_tau_or_low_phase_is_a_missed_row_that_keeps_its_figures():
    fitted = _fit_through(60.0)
    fitted.floor_k = 17
    args = ("sky130_fd_sc_hd__dfxtp_1", "rise", fitted, 2.0, 100.0, "", -4e-11, 300.0, 2.3e-9,
            66.0, 80, 2, 17)
    low = M.LowPhase(2.0e-10, tuple(_low((1e-13, 400.0))))
    row = M.result_row(*args, None, "D high not measured", 70.0, "", low)
    assert row.status == "missed" and "D high not measured" in row.reason
    assert row.tau_ps == 60.0 and row.tau_s_ps is None and row.floor_k == 17
    row = M.result_row(*args, 72.2, "", None, "D low not measured", low)
    assert row.status == "missed" and "no slave tau: D low not measured" in row.reason
    row = M.result_row(*args, 72.2, "", 70.0, "", M.LowPhase(2.0e-10, reason="balance failed"))
    assert row.status == "missed" and "low phase gives no sign-off: balance failed" in row.reason
    row = M.result_row(*args, 72.2, "", 70.0, "", None)
    assert row.status == "missed" and "no low-phase run" in row.reason
    row = M.result_row(*args, 72.2, "", 70.0, "", low)
    assert row.status == "fitted" and row.tau_s_ps == 72.2 and row.tau_latch_ps == 72.2
    assert row.tau_slave_ps == 70.0 and row.high_s == 2.0e-10
    print(f"  missed four ways, then fitted with tau_s {row.tau_s_ps} ps")


# Low phase


def _low_phase_steps(floor=None, other=(), other_floor=None, tau=100.0, start_ps=600.0):
    """Low-phase steps of both sides, k 0 ... 28, each with a second pass from k 4. On the
    new side Q grows as tau from 600 ps at 10 ps, the second pass off by 5 ps from floor on.
    On the old side Q leaves its old value and comes back at the k in other, 50 ps earlier,
    the second pass off by 5 ps from other_floor on, and never leaves it elsewhere."""
    steps = []
    for k in range(M.STEPS):
        d = M.step_offset(k)
        t = start_ps + tau * math.log(M.step_offset(0) / d)
        off = 5.0 if floor is not None and k >= floor else 0.0
        steps.append(M.Step("new", k, d, 1, t, t, 1.8, "new", 1 if k >= 4 else None,
                            t + off if k >= 4 else None, "new" if k >= 4 else None))
        second = k >= 4
        if k in other:
            t -= 50.0
            off = 5.0 if other_floor is not None and k >= other_floor else 0.0
            steps.append(M.Step("old", k, d, 2, t - 10, t, 0.0, "old", 2 if second else None,
                                t + off if second else None, "old" if second else None))
        else:
            steps.append(M.Step("old", k, d, 0, None, None, 0.0, "old", 0 if second else None,
                                None, "old" if second else None))
    return steps


def test_low_steps_keep_each_sides_agreeing_steps_above_its_floor_past_the_falling_edge():
    steps = _low_phase_steps(floor=12, other=range(8, 20), other_floor=10)
    kept, floors = M.low_steps(steps, 120.0, 500e-12)
    found = sorted((s.side, int(s.k)) for s in kept)
    print(f"  floors {floors}; kept {found}")
    assert floors == {"new": 12, "old": 10}
    assert found == [("new", k) for k in range(4, 12)] + [("old", 8), ("old", 9)]


def test_low_steps_before_the_falling_edge_are_left_out():
    steps = _low_phase_steps(floor=14)
    t8 = next(s.last_ps for s in steps if s.side == "new" and s.k == 8)
    kept, _ = M.low_steps(steps, 120.0, t8 * 1e-12)
    assert min(int(s.k) for s in kept) == 8
    kept, _ = M.low_steps(steps, 120.0, (t8 + 1e-6) * 1e-12)
    print("  the clock falling at k 8's crossing keeps k 8; a femtosecond later it does not")
    assert min(int(s.k) for s in kept) == 9


def test_a_pass_difference_just_past_one_percent_of_tau_s_sets_the_floor():
    steps = _low_phase_steps(floor=10)
    print("  the passes differ by 5 ps from k 10: a tau_s of 500 ps (5.0 allowed) keeps "
          "them, 499.9 ps does not")
    _, floors = M.low_steps(steps, 500.0, 1e-12)
    assert floors["new"] is None
    _, floors = M.low_steps(steps, 499.9, 1e-12)
    assert floors["new"] == 10


def test_no_low_phase_step_past_the_falling_edge_fails():
    with pytest.raises(M.FitError, match="no low-phase step at or below 1 ps above the floor"):
        M.low_steps(_low_phase_steps(floor=4), 120.0, 1e-12)
    with pytest.raises(M.FitError, match="no low-phase step at or below 1 ps above the floor"):
        M.low_steps(_low_phase_steps(floor=14), 120.0, 1e-6)


@pytest.mark.parametrize("scale", [0.0, -1.0, math.nan, None])
def test_low_steps_without_a_usable_tau_fail(scale):
    with pytest.raises(M.FitError, match="tau_s"):
        M.low_steps(_low_phase_steps(floor=12), scale, 1e-12)


def test_old_side_steps_where_q_never_left_its_value_agree_and_count_nothing():
    steps = _low_phase_steps(other=range(11, 29), other_floor=16)
    kept, floors = M.low_steps(steps, 112.0, 2e-10)
    old = sorted(int(s.k) for s in kept if s.side == "old")
    print(f"  floors {floors}; old side kept {old}")
    assert floors == {"new": None, "old": 16}
    assert old == list(range(11, 16))


def test_a_new_side_step_that_did_not_cross_sets_the_floor():
    steps = _low_phase_steps()
    at = next(i for i, s in enumerate(steps) if s.side == "new" and s.k == 9)
    steps[at] = M.Step("new", 9, steps[at].d_s, 0, None, None, 0.0, "old", 0, None, "old")
    _, floors = M.low_steps(steps, 120.0, 1e-12)
    print(f"  a new-side step that stayed at the old value sets the floor at k {floors['new']}")
    assert floors["new"] == 9


def test_an_old_side_step_whose_passes_disagree_on_crossing_sets_its_floor():
    steps = _low_phase_steps(other=range(8, 29))
    at = next(i for i, s in enumerate(steps) if s.side == "old" and s.k == 13)
    steps[at] = dataclasses.replace(steps[at], shifted_crossings=0, shifted_last_ps=None)
    _, floors = M.low_steps(steps, 120.0, 1e-12)
    assert floors["old"] == 13


def _low_row(**changes):
    from wotau.results import LowPhaseRow
    row = LowPhaseRow("sky130_fd_sc_hd__dfxtp_1", "rise", "measured", "", 2.5e-10, 4.2e-9,
                      -3.5e-11, 305.5, 12, None, 8, 95, 2, 800.0)
    return dataclasses.replace(row, **changes)


def _low_points(floor=12):
    return M.step_points("sky130_fd_sc_hd__dfxtp_1", "rise", _low_phase_steps(floor=floor), None)


def test_a_low_phase_at_another_high_phase_gives_no_signoff():
    found = M.low_phase_of(_low_row(), _low_points(), 120.0, 2.5e-10)
    assert not found.reason and len(found.steps) == 8
    moved = M.low_phase_of(_low_row(), _low_points(), 120.0, 2.5e-10 * (1 + 1e-8))
    print(f"  {moved.reason}")
    assert "250.000 ps, where t_cq,nom and setup now give 250.000 ps" in moved.reason


def test_a_missed_or_absent_low_phase_gives_no_signoff():
    missed = M.low_phase_of(_low_row(status="missed", reason="Q between rails"), [], 120.0,
                            2.5e-10)
    assert missed.reason == "the low-phase run missed: Q between rails"
    absent = M.low_phase_of(None, [], 120.0, 2.5e-10)
    assert "no low-phase run" in absent.reason
    floored = M.low_phase_of(_low_row(), _low_points(floor=4), 120.0, 2.5e-10)
    print(f"  {floored.reason}")
    assert "no low-phase step at or below 1 ps above the floor" in floored.reason


# A committed balance


def test_a_first_pass_that_moves_from_the_committed_points_is_named():
    committed = tuple(_steps(last_k=8))
    same = _steps(last_k=8)
    assert M.first_pass_differences(same, committed) == []
    moved = _steps(last_k=8)
    moved[6].last_ps += 1e-3
    lost = _steps(last_k=8, failed=(7,))
    found = M.first_pass_differences(moved, committed) + M.first_pass_differences(lost, committed)
    print("  " + "\n  ".join(found))
    assert len(found) == 2 and found[0].startswith("new k 6") and found[1].startswith("new k 7")
