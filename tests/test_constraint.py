"""Constraint search, criteria, study choice and own check, without ngspice."""

import math
from pathlib import Path

import pytest

from wotau import constraint as C
from wotau.ngspice import SimulationError


def _curve(window_ps=46.0, nominal_ps=278.0, tau_ps=30.0):
    """A synthetic CK-to-Q against setup: infinite inside the window, a log rise near it."""
    def ckq(value_ps):
        if value_ps <= window_ps:
            return math.inf
        return nominal_ps + tau_ps * math.log(1 + 40.0 / (value_ps - window_ps))
    return ckq


def _root(ckq, limit_ps, lo, hi):
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ckq(mid) <= limit_ps else (mid, hi)
    return hi


# Brent's method


def test_root_found_within_the_evaluation_count():
    print("push-out search on a synthetic curve, bracket of 600 ps")
    ckq = _curve()
    score = lambda v: C.pushout_score(ckq(v), 278.0, 10.0)
    search = C.brent(score, 300.0, -300.0)
    root = _root(ckq, C.pushout_limit_ps(278.0, 10.0), 47.0, 300.0)
    print(f"  root {root:.3f} ps, written {search.value:.3f} ps, "
          f"{len(search.evaluations)} evaluations")
    assert len(search.evaluations) <= C.MAX_EVALUATIONS
    assert score(search.value) <= 0, "the written value misses the push-out"
    assert search.unsafe < root <= search.value
    assert 0 < search.value - search.unsafe <= C.TOLERANCE_PS
    assert score(search.unsafe) > 0


def test_first_point_on_a_steep_cliff():
    # Modelled on the D setup of edfxtp_1 at CLK and D 10 ps on the netlists of da11421:
    # Q is not stored below 119.96 ps and CK-to-Q falls as 60 ps over the distance above.
    print("push-out search from the first bracket on a cliff at 119.96 ps")
    nominal = 308.745
    limit = C.pushout_limit_ps(nominal, 10.0)
    root = 119.96 + 60.0 / (limit - nominal)

    def score(value_ps):
        ckq = math.inf if value_ps <= 119.96 else nominal + 60.0 / (value_ps - 119.96)
        return C.pushout_score(ckq, nominal, 10.0)

    count = C.evaluation_limit(171.04 + 93.85)
    search = C.brent(score, 171.04, -93.85, reach=600.0, max_evaluations=count)
    print(f"  root {root:.3f} ps, written {search.value:.3f} ps after "
          f"{len(search.evaluations)} of {count} evaluations")
    assert root <= search.value <= root + C.TOLERANCE_PS
    assert 0 < search.value - search.unsafe <= C.TOLERANCE_PS


def _scanned(name):
    """CK-to-Q against the data time from a committed scan, and its far-away nominal.

    Between the scanned values CK-to-Q is interpolated in ln(CK-to-Q - nominal) against
    ln(t - t_b), where the cliff t_b is the last value at which Q was not stored, and it
    is infinite at and past t_b.
    """
    from scipy.interpolate import PchipInterpolator
    path = Path(__file__).parent / "cases" / "constraint" / name
    lines = path.read_text().splitlines()
    nominal = float(lines[1].split()[2].rstrip(","))
    rows = [tuple(float(x) for x in line.split(",")) for line in lines[3:]]
    cliff_side = max(v for v, ckq in rows if not math.isfinite(ckq))
    stored = sorted((v, ckq) for v, ckq in rows if math.isfinite(ckq))
    assert all(v > cliff_side for v, _ in stored), f"{name}: stored values on both sides"
    stored.append((cliff_side + 1e4, nominal + 1e-3))
    curve = PchipInterpolator([math.log(v - cliff_side) for v, _ in stored],
                              [math.log(ckq - nominal) for _, ckq in stored])

    def ckq(value_ps):
        if value_ps <= cliff_side:
            return math.inf
        return nominal + math.exp(float(curve(math.log(value_ps - cliff_side))))
    return ckq, nominal


def _scanned_root(ckq, nominal, lo, hi):
    limit = C.pushout_limit_ps(nominal, 10.0)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ckq(mid) <= limit else (mid, hi)
    return hi


def test_first_point_on_the_scanned_edfxtp_1_setup_cliff():
    # scripts/constraint_scan.py at tt_025C_1v80, CLK and D 10 ps: the point that found no
    # bracket in 12 evaluations with the log score
    print("edfxtp_1 D setup, D rising, from the first bracket 171.04 to -93.85 ps")
    ckq, nominal = _scanned("edfxtp_1-d-setup-rise-tt_025C_1v80.csv")
    root = _scanned_root(ckq, nominal, 119.3, 171.04)
    count = C.evaluation_limit(171.04 + 93.85)
    search = C.brent(lambda v: C.pushout_score(ckq(v), nominal, 10.0), 171.04, -93.85,
                     reach=1000.0, max_evaluations=count)
    print(f"  root {root:.3f} ps, written {search.value:.3f} ps after "
          f"{len(search.evaluations)} of {count} evaluations")
    assert root <= search.value <= root + C.TOLERANCE_PS


def test_wide_bracket_on_the_scanned_edfxtp_1_hold_cliff():
    # scripts/constraint_scan.py at ss_125C_1v62, CLK 2.5 ns and D 10 ps: the point whose
    # search ran out of its 12 evaluations with its last bracket 136.26 to 136.78 ps, 0.52
    # ps wide, and its last two evaluations both on the met side. Its bracket is seeded
    # down the first column from a hold of -308.25 ps at CLK 10 ps, 435 ps wide.
    print("edfxtp_1 D hold, D falling, from the column's seeded bracket 324.25 to -110.75 ps")
    ckq, nominal = _scanned("edfxtp_1-d-hold-fall-ss_125C_1v62.csv")
    root = _scanned_root(ckq, nominal, 127.5, 250.0)
    count = C.evaluation_limit(324.25 + 110.75)
    search = C.brent(lambda v: C.pushout_score(ckq(v), nominal, 10.0), 324.25, -110.75,
                     reach=5425.0, max_evaluations=count)
    print(f"  root {root:.3f} ps, written {search.value:.3f} ps after "
          f"{len(search.evaluations)} of {count} evaluations")
    assert count == 16
    assert root <= search.value <= root + C.TOLERANCE_PS


def test_evaluation_limit_just_either_side_of_a_halving():
    print("a bracket of 2^9 tolerances takes the usual 12; just wider, 13")
    width = C.TOLERANCE_PS * 2 ** 9
    assert C.evaluation_limit(width) == C.MAX_EVALUATIONS == 12
    assert C.evaluation_limit(width * 1.001) == 13
    assert C.evaluation_limit(0.01) == C.MAX_EVALUATIONS
    for width in (0.0, -1.0, math.nan):
        with pytest.raises(C.SearchError, match="wide"):
            C.evaluation_limit(width)


def test_one_evaluation_short_fails():
    ckq = _curve()
    score = lambda v: C.pushout_score(ckq(v), 278.0, 10.0)
    needed = len(C.brent(score, 300.0, -300.0).evaluations)
    print(f"  the search needs {needed} evaluations; it is given {needed - 1}")
    with pytest.raises(C.SearchError, match="within"):
        C.brent(score, 300.0, -300.0, max_evaluations=needed - 1)


def test_safe_end_that_misses_fails():
    ckq = _curve()
    score = lambda v: C.pushout_score(ckq(v), 278.0, 10.0)
    with pytest.raises(C.SearchError, match="safe end"):
        C.brent(score, 60.0, -300.0)


def test_unsafe_end_that_meets_fails():
    ckq = _curve()
    score = lambda v: C.pushout_score(ckq(v), 278.0, 10.0)
    with pytest.raises(C.SearchError, match="unsafe end"):
        C.brent(score, 300.0, 200.0)


def test_undecided_criterion_fails():
    with pytest.raises(C.SearchError, match="undecided"):
        C.brent(lambda v: math.nan if v < 0 else -1.0, 10.0, -10.0)


def test_written_value_is_the_safe_end_with_the_safe_side_either_way():
    print("safe side above the root, then below it")
    search = C.brent(lambda v: 3.0 - v, 10.0, -10.0)
    assert search.value >= 3.0 > search.unsafe
    search = C.brent(lambda v: v - 3.0, -10.0, 10.0)
    assert search.value <= 3.0 < search.unsafe


def test_pass_fail_edge_by_bisection():
    ckq = _curve(window_ps=46.0)
    search = C.brent(lambda v: C.pass_fail_score(ckq(v)), 100.0, 0.0, max_evaluations=16)
    print(f"  edge {search.value:.3f} ps in {len(search.evaluations)} evaluations")
    assert 46.0 < search.value <= 46.0 + C.TOLERANCE_PS


# Scores and criteria


def test_score_changes_sign_at_the_limit():
    limit = C.pushout_limit_ps(300.0, 5.0)
    assert limit == pytest.approx(315.0)
    assert C.pushout_score(limit - 1e-6, 300.0, 5.0) < 0 < C.pushout_score(limit + 1e-6, 300.0, 5.0)


def test_score_falls_smoothly_below_the_nominal_and_meets_the_cliff_without_a_jump():
    scores = [C.pushout_score(ckq, 300.0, 5.0) for ckq in (290, 299, 300, 300.75, 301, 330, 1e6)]
    assert scores == sorted(scores)
    print("at the limit 0, at the nominal 1 - e, and 1 where Q is not stored")
    assert C.pushout_score(315.0, 300.0, 5.0) == pytest.approx(0.0, abs=1e-12)
    assert C.pushout_score(300.0, 300.0, 5.0) == pytest.approx(1 - math.e)
    assert C.pushout_score(math.inf, 300.0, 5.0) == 1.0
    assert 1.0 - 1e-6 < C.pushout_score(315.0 + 15.0 * 20, 300.0, 5.0) < 1.0


def test_arc_names_its_table_and_refuses_other_types():
    assert C.Arc("setup_rising", "rise").table == "rise_constraint"
    assert C.Arc("hold_rising", "fall").table == "fall_constraint"
    with pytest.raises(ValueError):
        C.Arc("removal_rising", "rise")


# Own check


def test_violating_side_of_a_negative_hold_and_a_positive_setup():
    point = C.Point(1e-10, 1e-10)
    hold, setup = C.Arc("hold_rising", "rise"), C.Arc("setup_rising", "rise")
    print("hold -35.6 ps is run again at -36.6 ps, an earlier data change")
    assert C.violating_value(-35.6) == pytest.approx(-36.6)
    assert C.data_time(hold, point, -36.6) < C.data_time(hold, point, -35.6)
    print("setup 50 ps is run again at 49 ps, later data")
    assert C.violating_value(50.0) == pytest.approx(49.0)
    assert C.data_time(setup, point, 49.0) > C.data_time(setup, point, 50.0)


def _check(at_value, past, nominal=300.0, pct=10.0):
    return C.CheckResult.pushout("t", (1, 1), 50.0, nominal, pct, at_value, past)


def test_check_limits_just_either_side():
    limit = C.pushout_limit_ps(300.0, 10.0)
    bound = limit + C.CHECK_MARGIN_PS
    assert _check(bound - 1e-6, limit + 1e-6).passed
    assert not _check(bound + 1e-6, limit + 1e-6).passed
    assert not _check(bound - 1e-6, limit).passed
    assert not _check(bound - 1e-6, limit - 1e-6).passed
    assert _check(limit, math.inf).passed
    assert not _check(math.inf, math.inf).passed


def test_check_catches_a_value_at_the_window_edge_and_one_twice_too_safe():
    print("at the window's edge CK-to-Q is far beyond the bound")
    assert not _check(600.0, math.inf).passed
    print("a value twice too safe meets the push-out one step past it as well")
    assert not _check(300.5, 301.0).passed


def test_check_point_is_the_middle():
    table = C.WrittenTable("c", "D", "CLK", C.Arc("setup_rising", "rise"),
                           (0.01, 0.5, 1.5), (0.01, 0.5, 1.5), ((1, 2, 3),) * 3)
    assert C.check_point(table) == (1, 1)


# Brackets


def _points(n=3):
    ramps = [1e-11, 5e-10, 1.5e-9]
    return [[C.Point(ramps[i], ramps[j]) for j in range(n)] for i in range(n)]


def test_first_point_bracket_from_a_quarter_nominal_below_to_half_above():
    points = _points()
    safe, unsafe = C.bracket(0, 0, [[math.nan] * 3] * 3, points, 300.0)
    assert safe == pytest.approx(150.0 + 1e-11 * 1e12)
    assert unsafe == pytest.approx(-75.0 - 1e-11 * 1e12)


def test_second_and_third_points_of_the_first_row():
    points = _points()
    values = [[80.0, math.nan, math.nan], [math.nan] * 3, [math.nan] * 3]
    change = C.CONSTRAINED_SLOPE * (5e-10 - 1e-11) * 1e12
    print(f"  setup (0, 1): the seed moves {change:.1f} ps up, hold the same down")
    safe, unsafe = C.bracket(0, 1, values, points, 300.0, setup=True)
    assert (safe + unsafe) / 2 == pytest.approx(80.0 + change)
    assert safe - unsafe == pytest.approx(2 * (10.0 + 0.5 * change))
    safe, unsafe = C.bracket(0, 1, values, points, 300.0, setup=False)
    assert (safe + unsafe) / 2 == pytest.approx(80.0 - change)
    values[0][1] = 190.0
    safe, unsafe = C.bracket(0, 2, values, points, 300.0)
    carried = 0.5 * 110.0 / 490.0 * 1000.0
    print(f"  (0, 2): {unsafe:.1f} .. {safe:.1f}, half the last slope carries {carried:.1f} ps")
    assert (safe + unsafe) / 2 == pytest.approx(190.0 + carried)
    assert safe - unsafe == pytest.approx(2 * (10.0 + 0.5 * carried))


def test_second_point_of_the_first_column_moves_against_the_row():
    points = _points()
    values = [[80.0, 190.0, 260.0], [math.nan] * 3, [math.nan] * 3]
    change = C.RELATED_SLOPE * (5e-10 - 1e-11) * 1e12
    safe, unsafe = C.bracket(1, 0, values, points, 300.0, setup=True)
    assert change < 0 and (safe + unsafe) / 2 == pytest.approx(80.0 + change)
    safe, unsafe = C.bracket(1, 0, values, points, 300.0, setup=False)
    assert (safe + unsafe) / 2 == pytest.approx(80.0 - change)


def test_inner_point_adds_the_row_above_step():
    points = _points()
    values = [[80.0, 190.0, 260.0], [0.0, math.nan, math.nan], [math.nan] * 3]
    safe, unsafe = C.bracket(1, 1, values, points, 400.0)
    assert (safe + unsafe) / 2 == pytest.approx(110.0)
    assert safe - unsafe == pytest.approx(2 * (4.0 + 0.03 * 110.0))


def test_bracket_stays_within_the_deck():
    points = _points()
    far = points[0][1].far_ps
    values = [[far - 5.0, math.nan, math.nan], [math.nan] * 3, [math.nan] * 3]
    safe, unsafe = C.bracket(0, 1, values, points, 300.0)
    assert safe == pytest.approx(far)
    values = [[-far + 5.0, math.nan, math.nan], [math.nan] * 3, [math.nan] * 3]
    safe, unsafe = C.bracket(0, 1, values, points, 300.0, setup=False)
    assert unsafe == pytest.approx(-far)


# Definition study


def test_choice_takes_the_least_median_in_both_orders():
    assert C.choose({1.0: 40.0, 10.0: 20.0}, {1.0, 10.0}) == 10.0
    assert C.choose({1.0: 20.0, 10.0: 40.0}, {1.0, 10.0}) == 1.0


def test_choice_skips_candidates_not_found_working():
    assert C.choose({1.0: 10.0, 2.0: 30.0, 5.0: 20.0}, {2.0, 5.0}) == 5.0
    with pytest.raises(ValueError, match="no candidate"):
        C.choose({1.0: 10.0}, set())


def test_median_error_by_hand():
    print("errors 10%, 50% and 20%: the median is 20%")
    assert C.median_error_pct([110.0, -15.0, 60.0], [100.0, -10.0, 50.0]) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        C.median_error_pct([1.0], [1.0, 2.0])
    with pytest.raises(ValueError, match="zero"):
        C.median_error_pct([1.0], [0.0])


# Written tables


LIB = """library (x) {
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.07, 0.18, 0.26", "0.0, 0.1, 0.16", "-0.01, 0.08, 0.13");
        }
      }
    }
  }
}
"""


def test_written_tables_are_read(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIB)
    (table,) = C.library_constraints(path)
    assert table.key == "sky130_fd_sc_hd__dfxtp_1/D-CLK/setup_rising/rise_constraint"
    assert table.values[2][0] == pytest.approx(-0.01)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIB.replace('"0.0, 0.1, 0.16", ', ""))
    with pytest.raises(SimulationError, match="where its indices ask for"):
        C.library_constraints(path)
    path.write_text(LIB.replace("0.18", "x18"))
    with pytest.raises(SimulationError, match="not a list of numbers"):
        C.library_constraints(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        C.library_constraints(tmp_path / "none.lib")


# Bracket moves


def test_an_unsafe_end_that_meets_is_moved_out():
    print("root at -250 ps; the first bracket ends at -180 ps")
    search = C.brent(lambda v: -250.0 - v, 300.0, -180.0, reach=2000.0)
    assert search.unsafe < -250.0 <= search.value
    print(f"  moved to {search.evaluations[2][0]:.0f} ps: the bracket doubled")
    assert search.evaluations[2][0] == pytest.approx(-180.0 - 2 * 480.0)


def test_a_safe_end_that_misses_is_moved_out():
    search = C.brent(lambda v: 320.0 - v, 300.0, -180.0, reach=2000.0)
    assert search.value >= 320.0 > search.unsafe
    assert search.evaluations[1][0] == pytest.approx(300.0 + 2 * 480.0)


def test_a_move_stops_at_the_reach():
    print("root at -990 ps: reachable; at -1010 ps: beyond the deck")
    assert C.brent(lambda v: -990.0 - v, 300.0, -180.0, reach=1000.0,
                   max_evaluations=30).value >= -990.0
    with pytest.raises(C.SearchError, match="unsafe end -1000 meets"):
        C.brent(lambda v: -1010.0 - v, 300.0, -180.0, reach=1000.0, max_evaluations=30)


def test_glitch_score_just_either_side_of_the_bound():
    bound = 0.18
    assert C.glitch_score(bound - 0.001, bound) < 0 < C.glitch_score(bound + 0.001, bound)
    assert C.glitch_score(0.0, bound) < C.glitch_score(0.005, bound) < 0
    assert C.glitch_score(float("inf"), bound) == C.CEILING


def test_glitch_check_just_either_side():
    vdd = 1.8
    bound, margin = C.GLITCH_BOUND * vdd, C.CHECK_MARGIN_SWING * vdd
    check = lambda at, past: C.CheckResult.glitch("t", (1, 1), -120.0, vdd, at, past)
    assert check(bound + margin - 1e-3, bound + 1e-3).passed
    assert not check(bound + margin + 1e-3, bound + 1e-3).passed
    assert not check(bound, bound - 1e-3).passed


def test_table_of_two_cases_needs_one_to_miss_past_and_both_to_meet():
    print("the governing case misses 1 ps past; the other still meets there")
    governing, other = _check(330.0, 331.0), _check(310.0, 320.0)
    assert C.TableCheck("t", [governing, other]).passed
    assert C.TableCheck("t", [other, governing]).passed
    assert not C.TableCheck("t", [other, other]).passed
    print("a case that misses at the value fails the table, in either order")
    missing = _check(340.0, 341.0)
    assert not C.TableCheck("t", [governing, missing]).passed
    assert not C.TableCheck("t", [missing, governing]).passed
    assert not C.TableCheck("t", []).passed


def test_a_timing_group_without_a_known_timing_type_fails(tmp_path):
    print("timing_type left out, misspelt, given twice, and another Liberty type")
    path = tmp_path / "x.lib"
    path.write_text(LIB.replace('        timing_type : "setup_rising";\n', ""))
    with pytest.raises(SimulationError, match="0 timing_type attributes"):
        C.library_constraints(path)
    path.write_text(LIB.replace('"setup_rising"', '"setup_risng"'))
    with pytest.raises(SimulationError, match="'setup_risng' is not one the Liberty format defines"):
        C.library_constraints(path)
    path.write_text(LIB.replace('timing_type : "setup_rising";',
                                'timing_type : "setup_rising";\n        timing_type : "hold_rising";'))
    with pytest.raises(SimulationError, match="2 timing_type attributes"):
        C.library_constraints(path)
    path.write_text(LIB.replace('"setup_rising"', '"recovery_rising"'))
    assert C.library_constraints(path) == []


# Progress of a table search


def _table_job(pushout, related=(0.01, 0.5), constrained=(0.01, 0.5, 1.5)):
    from types import SimpleNamespace
    from wotau.nldm import Thresholds
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, time_scale=1.0)
    return C.TableJob("t", C.Arc("setup_rising", "rise"), SimpleNamespace(pushout=pushout),
                      None, corner, "", None, "Q", list(related), list(constrained), 0.001,
                      Thresholds(), 10.0)


def test_a_table_plans_its_evaluation_limit_a_point_and_a_nominal_a_row():
    # A push-out point plans its limit at the widest bracket, twice its far offset: at
    # CLK 10 ps and D 10 ps that is 2033 ps, 20,333 tolerances, 15 halvings and 3 more.
    print("2 x 3 points: 2 nominals and 18 or 19 transients a point for a push-out, 18 for "
          "a glitch bound")
    assert _table_job(True).planned() == 2 + 18 + 18 + 19 + 18 + 19 + 19 == 113
    assert _table_job(False).planned() == 2 * (1 + 3 * C.GLITCH_MAX_EVALUATIONS) == 110


def test_a_table_moves_the_bar_past_what_each_point_left(monkeypatch, tmp_path):
    print("a row whose nominal takes 1 transient and whose points take 5, 12 and 1 of 18, "
          "18 and 19")
    from types import SimpleNamespace
    used = iter([5, 12, 1])
    moved = []

    class Bench:
        def __init__(self):
            self.session = SimpleNamespace(transients=0)

        @classmethod
        def open(cls, *args):
            return cls()

        def close(self):
            return 0.0

    def nominal(job, bench, point, row):
        bench.session.transients += 1
        return 300.0

    def search(job, bench, *args):
        bench.session.transients += next(used)

    monkeypatch.setattr(C, "Bench", Bench)
    monkeypatch.setattr(C.TableJob, "_nominal", nominal)
    monkeypatch.setattr(C.TableJob, "_search", search)
    monkeypatch.setattr(C, "advance", moved.append)
    result = _table_job(True, related=(0.01,)).run(tmp_path)
    print(f"  moved {moved}")
    assert result.transients == 19
    assert moved == [13, 6, 18]
