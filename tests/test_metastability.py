"""Balance, side rule, fit rule, T0 and held-out checks, without ngspice."""

import math

import pytest

from wotau import metastability as M
from wotau.ngspice import SimulationError


def _steps(tau_ps=66.0, a_ps=None, side="new", rises=None, top_k=4, last_k=28, failed=()):
    """Steps on one side from k = 0: CK-to-Q = a - tau ln d, or built from given rises
    below 1 ps."""
    a_ps = a_ps if a_ps is not None else 400.0 + tau_ps * math.log(1e-12)
    steps = []
    for k in range(0, last_k + 1):
        d = M.step_offset(k)
        if rises is not None and k > top_k:
            last = steps[-1].last_ps + rises[k - top_k - 1]
        else:
            last = a_ps - tau_ps * math.log(d)
        if k in failed:
            steps.append(M.Step(side, k, d, 0, None, None, 0.0, None))
        else:
            steps.append(M.Step(side, k, d, 1, last, last, 1.8, side))
    return steps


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
    fitted = M.fit(_steps(66.0, a, last_k=24), "new")
    print(f"  tau {fitted.tau_ps:.6f} ps, a {fitted.a_ps:.4f} ps over {len(fitted.points)} points")
    assert fitted.tau_ps == pytest.approx(66.0, rel=1e-9), f"fitted tau {fitted.tau_ps:.3f} ps on a curve of 66 ps"
    assert fitted.a_ps == pytest.approx(a, rel=1e-9)
    assert [p.k for p in fitted.points] == list(range(4, 25))
    assert fitted.fit_from_s == pytest.approx(1e-12)


# Fit rule


def test_points_above_1_ps_are_never_fitted():
    region = M.region(_steps(), "new")
    assert min(p.k for p in region) == 4 and all(p.d_s <= 1e-12 * (1 + 1e-9) for p in region)


@pytest.mark.parametrize("off, kept", [(0.24, True), (0.26, False)])
def test_a_rise_just_either_side_of_a_quarter_from_the_median_above(off, kept):
    print(f"rises of 38 ps, the ninth one {off:.0%} larger")
    rises = [38.0] * 24
    rises[8] = 38.0 * (1 + off)
    region = M.region(_steps(rises=rises), "new")
    ks = [p.k for p in region]
    print(f"  region k = {ks[0]} ... {ks[-1]}")
    if kept:
        assert ks[-1] == 28
    else:
        assert ks[-1] == 4 + 8


def test_a_rise_a_quarter_smaller_ends_the_region_too():
    rises = [38.0] * 24
    rises[10] = 38.0 * 0.74
    assert M.region(_steps(rises=rises), "new")[-1].k == 4 + 10


def test_the_region_ends_before_the_first_failed_step():
    region = M.region(_steps(failed=(15, 20)), "new")
    assert [p.k for p in region] == list(range(4, 15))


def test_a_floor_ends_the_region_and_a_bent_top_stays_in_it():
    print("a top rise of 34 ps, rises of 40 ps, then 53 and 68 ps at the floor")
    rises = [34.0] + [40.0] * 14 + [53.0, 68.0] + [40.0] * 7
    region = M.region(_steps(rises=rises), "new")
    assert [p.k for p in region] == list(range(4, 20))


def test_seven_points_fail_and_eight_fit():
    with pytest.raises(M.FitError, match="7 points"):
        M.fit(_steps(failed=(11,)), "new")
    assert len(M.fit(_steps(failed=(12,)), "new").points) == 8


@pytest.mark.parametrize("wobble, fits", [(1.95, True), (2.05, False)])
def test_an_rms_residual_just_either_side_of_2_ps(wobble, fits):
    print(f"alternating residuals of +-{wobble} ps on 20 points")
    steps = _steps(last_k=23)
    fitted_k = [s for s in steps if s.k >= 4]
    for n, s in enumerate(fitted_k):
        s.last_ps += wobble if n % 2 == 0 else -wobble
    # An even count of alternating offsets leaves the line, so the RMS is the wobble
    if fits:
        fitted = M.fit(steps, "new")
        assert fitted.rms_ps == pytest.approx(wobble, rel=0.05)
    else:
        with pytest.raises(M.FitError, match="RMS"):
            M.fit(steps, "new")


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
    fitted = M.fit(steps, "old")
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
    """A latch whose Q takes the new value for data earlier than a set balance point."""
    balance_s = -44.5e-12
    runs = 0

    def __init__(self, *args, **kwargs):
        self.session = type("S", (), {"name": "fake"})()
        self.transients = 0

    def run(self, params):
        type(self).runs += 1
        self.transients += 1
        new = params["tb"] < type(self).balance_s
        return M.Step("", -1, 0.0, 1, 1.0, 1.0, 1.8 if new else 0.0, "new" if new else "old")

    def close(self):
        return 0.0


def test_balance_by_halving_within_the_resolution_and_the_count(monkeypatch):
    monkeypatch.setattr(M, "Latch", _FakeLatch)
    _FakeLatch.runs = 0
    found = M.balance(None, None)
    print(f"  balance {found.tb_s!r} s after {found.halvings} halvings, {_FakeLatch.runs} runs")
    assert abs(found.tb_s - _FakeLatch.balance_s) < M.RESOLUTION_S
    assert found.halvings <= M.MAX_HALVINGS and _FakeLatch.runs == found.halvings + 2


@pytest.mark.parametrize("balance_s, message", [(-600e-12, "does not store the new value"),
                                                (400e-12, "stores the new value")])
def test_a_bracket_whose_ends_agree_fails(monkeypatch, balance_s, message):
    print(f"the balance point at {balance_s * 1e12:g} ps lies outside the bracket")
    monkeypatch.setattr(M, "Latch", _FakeLatch)
    monkeypatch.setattr(_FakeLatch, "balance_s", balance_s)
    with pytest.raises(SimulationError, match=message):
        M.balance(None, None)


def test_the_halving_limit_is_a_count(monkeypatch):
    monkeypatch.setattr(M, "Latch", _FakeLatch)
    monkeypatch.setattr(M, "MAX_HALVINGS", 10)
    with pytest.raises(SimulationError, match="after 10 halvings"):
        M.balance(None, None)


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
