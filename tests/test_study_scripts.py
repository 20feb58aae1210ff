"""Measurement code of the study scripts."""

import importlib.util
import json
import math
import subprocess
import sys

import numpy as np
import pytest

from wotau import ROOT
from wotau.extract import ExtractError
from wotau.table import OutsideIndex, TableError

CASES = ROOT / "tests" / "cases" / "study"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


index_study = load("index_study")
diff = load("constraint_diff")
report = load("extraction_report")
study = load("constraint_study")


# Index study: bilinear interpolation

def test_bilinear_by_hand():
    # Rows 1.5 and 4 at load 1, so 2.75 halfway between them
    value = index_study.bilinear(np.array([[1.0, 2.0], [3.0, 5.0]]), [0.0, 1.0], [0.0, 2.0],
                                 0.5, 1.0)
    print(f"  (0.5, 1) gives {value}, by hand 2.75")
    assert value == pytest.approx(2.75, abs=1e-12)


def test_bilinear_off_the_grid_in_the_last_interval():
    # The last cell has corners 7, 6, 9 and 20. At (0.4, 0.03) s = 0.75 and t = 0.5,
    # so the rows give 6.5 and 14.5 and the point 6.5 + 0.75 * 8 = 12.5.
    table = [[1.0, 2.0, 4.0], [3.0, 7.0, 6.0], [5.0, 9.0, 20.0]]
    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]
    value = index_study.bilinear(table, slews, loads, 0.4, 0.03)
    print(f"  (0.4, 0.03) gives {value}, by hand 12.5")
    assert value == pytest.approx(12.5, abs=1e-12)
    assert index_study.bilinear(table, slews, loads, 0.5, 0.03) == pytest.approx(14.5)
    assert index_study.bilinear(table, slews, loads, 0.4, 0.05) == pytest.approx(16.5)


def test_bilinear_outside_the_grid_or_on_a_garbled_table_fails():
    table = [[1.0, 2.0], [3.0, 5.0]]
    with pytest.raises(OutsideIndex, match="index_1"):
        index_study.bilinear(table, [0.0, 1.0], [0.0, 2.0], 1.0 + 1e-9, 1.0)
    with pytest.raises(OutsideIndex, match="index_2"):
        index_study.bilinear(table, [0.0, 1.0], [0.0, 2.0], 0.5, -1e-9)
    with pytest.raises(TableError):
        index_study.bilinear([[1.0, "x"], [3.0, 5.0]], [0.0, 1.0], [0.0, 2.0], 0.5, 1.0)
    with pytest.raises(TableError):
        index_study.bilinear([[1.0, 2.0]], [0.0, 1.0], [0.0, 2.0], 0.5, 1.0)


# Index study: worst share of the bound

POINTS = [0.0, 1.0, 2.0]
GRID = [0.0, 2.0]


def fine_table(centre, right):
    """A 3 x 3 table (ns) whose corners 0.1, 0.3, 0.5 and 0.9 interpolate exactly at every
    point but the centre (0.45) and the middle of the last row (0.7)."""
    return np.array([[0.1, 0.2, 0.3], [0.3, centre, 0.6], [0.5, right, 0.9]])


@pytest.mark.parametrize("centre, right, point, ratio, error", [
    # Centre 10 ps off on a 22 ps bound; last row 20 ps off on 36 ps, found later
    (0.44, 0.72, (2.0, 1.0), 0.02 / 0.036, -20.0),
    # Centre 30 ps off on 21 ps, found first; last row 10 ps off on 35.5 ps
    (0.42, 0.71, (1.0, 1.0), 0.03 / 0.021, 30.0),
])
def test_worst_ratio_picks_the_larger_share_in_both_orders(centre, right, point, ratio, error):
    found, (slew, load, error_ps, truth_ps) = index_study.worst_ratio(
        fine_table(centre, right), POINTS, POINTS, GRID, GRID)
    print(f"  worst {found:.4f} at ({slew}, {load}), error {error_ps:+.2f} ps")
    assert found == pytest.approx(ratio, rel=1e-9)
    assert (slew, load) == point
    assert error_ps == pytest.approx(error, abs=1e-9)
    assert truth_ps == pytest.approx(1000 * (centre if point == (1.0, 1.0) else right))


@pytest.mark.parametrize("centre, ratio", [(0.039, 0.5), (0.041, 1.0 / 2.05)])
def test_the_bound_is_2_ps_below_40_ps_and_5_percent_above(centre, ratio):
    # The corners interpolate to 40 ps at the centre, and every other point is exact
    fine = np.array([[0.030, 0.0325, 0.035], [0.0375, centre, 0.0425],
                     [0.045, 0.0475, 0.050]])
    found, (slew, load, error_ps, _) = index_study.worst_ratio(fine, POINTS, POINTS, GRID, GRID)
    print(f"  centre {centre * 1000:g} ps: share {found:.4f}")
    assert (slew, load) == (1.0, 1.0)
    assert abs(error_ps) == pytest.approx(1.0, abs=1e-9)
    assert found == pytest.approx(ratio, rel=1e-9)


def test_worst_ratio_fails_on_a_garbled_or_incomplete_table():
    fine = fine_table(0.44, 0.72)
    fine[1, 2] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        index_study.worst_ratio(fine, POINTS, POINTS, GRID, GRID)
    with pytest.raises(ValueError, match="shape"):
        index_study.worst_ratio(fine_table(0.44, 0.72)[:2], POINTS, POINTS, GRID, GRID)
    with pytest.raises(ValueError, match="not among the simulated points"):
        index_study.worst_ratio(fine_table(0.44, 0.72), POINTS, POINTS, [0.0, 2.5], GRID)
    with pytest.raises(ValueError, match="off the grid"):
        index_study.worst_ratio(fine_table(0.44, 0.72), POINTS, POINTS, POINTS, POINTS)


# Constraint diff

SETUP_RISE = "study_dff/D-CLK/setup_rising/rise_constraint"
SETUP_FALL = "study_dff/D-CLK/setup_rising/fall_constraint"
HOLD_RISE = "study_dff/D-CLK/hold_rising/rise_constraint"


def test_constraint_diff_by_hand():
    found = diff.differences(CASES / "old.lib", CASES / "new.lib")
    # Moves (ps): setup rise +1, -2, 0, +3; setup fall +0.5, +0.3, -1, 0;
    # hold rise -0.4, +0.2, +0.1, +1.5
    count, middle, signed, largest = diff.summary(found)
    print(f"  {count} entries, median |move| {middle:.3f}, median {signed:+.3f}, "
          f"largest {largest:+.3f} ps")
    assert count == 12
    assert middle == pytest.approx(0.45, abs=1e-9)
    assert signed == pytest.approx(0.15, abs=1e-9)
    assert largest == pytest.approx(3.0, abs=1e-9)
    rows = {key: diff.table_row(entries) for key, entries in found.items()}
    assert rows[SETUP_RISE] == (pytest.approx(1.5), pytest.approx(3.0), (1, 1))
    assert rows[SETUP_FALL] == (pytest.approx(0.4), pytest.approx(-1.0), (1, 0))
    assert rows[HOLD_RISE] == (pytest.approx(0.3), pytest.approx(1.5), (1, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_diff_largest_move_in_both_orders(order):
    entries = [((0, 0), 10.0, 8.0), ((0, 1), 10.0, 11.5), ((1, 0), 10.0, 10.2)][::order]
    middle, move, point = diff.table_row(entries)
    assert (move, point) == (pytest.approx(-2.0), (0, 0))
    assert middle == pytest.approx(1.5)
    assert diff.summary({"a": entries[:2], "b": entries[2:]})[3] == pytest.approx(-2.0)


def test_constraint_diff_prints_the_figures():
    print("constraint_diff.py on the two made-up files")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "constraint_diff.py"),
                           str(CASES / "old.lib"), str(CASES / "new.lib"), "--beyond", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert ("12 entries in 3 tables. Median of |new - old| 0.45 ps, median of new - old "
            "+0.15 ps, largest move +3.00 ps.") in done.stdout
    assert f"| {SETUP_RISE} | 1.50 | +3.00 | (1, 1) |" in done.stdout
    assert "Entries that moved by more than 1.2 ps: 3." in done.stdout


def test_constraint_diff_names_a_table_that_one_file_lacks(tmp_path):
    text = (CASES / "new.lib").read_text()
    start = text.index("        fall_constraint")
    stop = text.index("      }\n      timing ()")
    lacking = tmp_path / "lacking.lib"
    lacking.write_text(text[:start] + text[stop:])
    with pytest.raises(SystemExit) as failure:
        diff.differences(CASES / "old.lib", lacking)
    print(f"  {failure.value}")
    assert f"only {CASES / 'old.lib'} holds {SETUP_FALL}" in str(failure.value)
    with pytest.raises(SystemExit) as failure:
        diff.differences(CASES / "old.lib", lacking, "REV:old.lib")
    assert f"only REV:old.lib holds {SETUP_FALL}" in str(failure.value)
    with pytest.raises(SystemExit) as failure:
        diff.differences(lacking, CASES / "new.lib")
    assert f"only {CASES / 'new.lib'} holds {SETUP_FALL}" in str(failure.value)


def test_constraint_diff_fails_on_a_garbled_or_missing_file(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "new.lib").read_text().replace("0.403", "0.4o3"))
    with pytest.raises(SystemExit, match="not a list of numbers"):
        diff.differences(CASES / "old.lib", garbled)
    with pytest.raises(SystemExit, match="cannot read"):
        diff.differences(CASES / "old.lib", tmp_path / "missing.lib")
    moved = tmp_path / "moved.lib"
    moved.write_text((CASES / "new.lib").read_text().replace('"0.01, 0.5"', '"0.01, 0.6"', 1))
    with pytest.raises(SystemExit, match=f"{SETUP_RISE} has another index"):
        diff.differences(CASES / "old.lib", moved)
    with pytest.raises(SystemExit, match="no setup or hold entries"):
        diff.summary({})


# Extraction report: capacitance sums

def section():
    return report.capacitance_section("caps", (CASES / "caps.before.spice").read_text(),
                                      (CASES / "caps.now.spice").read_text(),
                                      (CASES / "caps.conly.spice").read_text())


def test_netlist_capacitors_summed_by_hand():
    caps = report.netlist_caps((CASES / "caps.now.spice").read_text())
    print("  now", caps)
    # A to B from 0.12 and 0.08 fF; A.t0 to A.n0 is within one net
    assert caps == pytest.approx({("A", "VGND"): 0.4, ("A", "VNB"): 0.25, ("A", "B"): 0.2,
                                  ("B", "VGND"): 0.3, ("Q", "VGND"): 0.5, ("B", "Q"): 0.05,
                                  ("VGND", "VNB"): 1.5})


def test_capacitance_section_by_hand():
    lines = section()
    print("\n".join(lines))
    # Before: Q is 0.6 + 0 - 0.01 and VNB 0.3 + 1.4 - 0.01; now: A is 0.4 + 0.25 + 0.2
    assert lines[4:9] == ["| A | 0.800 | 0.850 | 0.850 |",
                          "| B | 0.350 | 0.550 | 0.550 |",
                          "| Q | 0.590 | 0.550 | 0.550 |",
                          "| VGND | 2.850 | 2.700 | 2.700 |",
                          "| VNB | 1.690 | 1.750 | 1.750 |"]
    # B to Q (0.05 fF) is below the listed size; before held no capacitor from A to B
    assert lines[-3:] == ["|---|---|---|---|", "| A to B | 0.000 | 0.200 | 0.200 |", ""]


@pytest.mark.parametrize("text, value", [("0.25f", 0.25), ("0", 0.0), ("-0.004f", -0.004)])
def test_femtofarads_reads_magic_values(text, value):
    assert report.femtofarads(text, f"C0 A B {text}") == value


@pytest.mark.parametrize("text, match", [("2.5e-16", "no f suffix, so it would be farads"),
                                         ("1", "no f suffix"),
                                         ("0.2ff", "garbled"), ("nanf", "garbled"),
                                         ("0.2p", "garbled")])
def test_femtofarads_refuses_a_value_not_in_ff(text, match):
    with pytest.raises(ExtractError, match=f"{match}.*C0 A B {text}"):
        report.femtofarads(text, f"C0 A B {text}")


def test_a_net_missing_from_one_netlist_fails():
    before = (CASES / "caps.before.spice").read_text()
    # Drop the three capacitors on Q
    lacking = "\n".join(line for line in before.splitlines()
                        if line.split()[0] not in ("C3", "C4", "C6"))
    with pytest.raises(ExtractError, match="caps: the before netlist has no capacitor on Q,"):
        report.capacitance_section("caps", lacking, (CASES / "caps.now.spice").read_text(),
                                   (CASES / "caps.conly.spice").read_text())
    now = (CASES / "caps.now.spice").read_text().replace("C8 VGND VNB 1.5f", "C8 VGND VPB 1.5f")
    with pytest.raises(ExtractError, match="the (before|C-only) netlist has no capacitor on VPB"):
        report.capacitance_section("caps", before, now, (CASES / "caps.conly.spice").read_text())


def test_a_garbled_capacitor_line_fails():
    now = (CASES / "caps.now.spice").read_text()
    with pytest.raises(ExtractError, match="'3e-16'"):
        report.netlist_caps(now.replace("0.3f", "3e-16"))
    with pytest.raises(ExtractError, match="fewer than three fields"):
        report.netlist_caps(now.replace("C8 VGND VNB 1.5f", "C8 VGND VNB"))


# Constraint study: medians of the candidates

KIT = {
    "setup_rising/rise_constraint": [[100.0, 100.0], [50.0, 50.0]],
    "setup_rising/fall_constraint": [[200.0, 250.0], [-20.0, 10.0]],
    "hold_rising/rise_constraint": [[-10.0, -20.0], [5.0, 8.0]],
    "hold_rising/fall_constraint": [[-40.0, -50.0], [25.0, 20.0]],
}
OWN = {
    # Errors 10, 10, 10, 20% and 0, 20, 50, 20%, so setup's median is 15%
    "setup_rising/rise_constraint": [[110.0, 90.0], [55.0, 40.0]],
    "setup_rising/fall_constraint": [[200.0, 300.0], [-30.0, 12.0]],
    # Errors 0, 0, 0, 0% and 10, 20, 20, 10%, so hold's median is 5%
    "hold_rising/rise_constraint": [[-10.0, -20.0], [5.0, 8.0]],
    "hold_rising/fall_constraint": [[-44.0, -60.0], [30.0, 22.0]],
}


def record(values):
    return {"values_ps": values, "nominal_ps": values, "evaluations": [[9, 7], [8, 6]],
            "transients": 40, "cpu_s": 120.0}


def records(missed=True):
    # Candidate 1% lost its setup fall table
    one = {key: record(values) for key, values in OWN.items()
           if key != "setup_rising/fall_constraint"}
    return {"candidates": {"1": one, "5": {key: record(v) for key, v in OWN.items()}},
            "missed": {"1": {"setup_rising/fall_constraint": "no bracket"} if missed else {},
                       "5": {}},
            "pass_fail": {key: record(v) for key, v in OWN.items()
                          if key != "hold_rising/fall_constraint"},
            "run": "a test"}


def test_study_medians_by_hand():
    found = study.medians(records(), KIT)
    print("  medians", found)
    assert found["5"] == pytest.approx({"setup_rising": 15.0, "hold_rising": 5.0})
    assert found["1"] == pytest.approx({"hold_rising": 5.0})


def test_study_report_names_what_missed():
    given = records()
    text = study.report(given, KIT, study.medians(given, KIT), given["run"])
    print(text)
    lines = text.splitlines()
    assert "| 1% | missed | 5.0% |" in lines
    assert "| 5% | 15.0% | 5.0% |" in lines
    fall = lines.index("## setup_rising/fall_constraint")
    assert "| 1% push-out | missed |" in lines[fall:fall + 9]
    hold_fall = lines.index("## hold_rising/fall_constraint")
    assert "| pass/fail | missed |" in lines[hold_fall:hold_fall + 9]


def test_study_fails_on_a_table_missing_without_a_recorded_miss():
    with pytest.raises(SystemExit, match="candidate 1% has no setup_rising/fall_constraint"):
        study.medians(records(missed=False), KIT)
    given = records()
    del given["missed"]
    with pytest.raises(SystemExit, match="candidate 1% has no setup_rising/fall_constraint"):
        study.medians(given, KIT)


def test_study_fails_on_a_garbled_table():
    given = records()
    given["candidates"]["5"]["hold_rising/rise_constraint"]["values_ps"] = [[-10.0, "x"],
                                                                            [5.0, 8.0]]
    with pytest.raises(SystemExit, match="5% hold_rising/rise_constraint holds an entry that is not a number"):
        study.medians(given, KIT)
    given = records()
    given["candidates"]["5"]["hold_rising/rise_constraint"]["values_ps"] = [[-10.0, -20.0]]
    with pytest.raises(SystemExit, match="5% hold_rising/rise_constraint is not a table of 2 x 2"):
        study.medians(given, KIT)
    given["candidates"]["5"]["hold_rising/rise_constraint"]["values_ps"] = [[-10.0, math.inf],
                                                                            [5.0, 8.0]]
    with pytest.raises(SystemExit, match="not finite"):
        study.medians(given, KIT)
    kit = {key: values for key, values in KIT.items() if key != "hold_rising/fall_constraint"}
    with pytest.raises(SystemExit, match="the kit has no hold_rising/fall_constraint"):
        study.medians(records(), kit)


@pytest.mark.parametrize("order", [1, -1])
def test_study_chooses_the_least_median_in_both_orders(order, capsys):
    pairs = [("5", {"setup_rising": 20.0}), ("10", {"setup_rising": 15.0}), ("2", {})][::order]
    assert study.chosen(dict(pairs), "setup_rising", "5,10") == 10.0
    pairs = [("5", {"setup_rising": 15.0}), ("10", {"setup_rising": 20.0}), ("2", {})][::order]
    assert study.chosen(dict(pairs), "setup_rising", "2,5,10") == 5.0
    assert "setup_rising: 2% missed, so not chosen" in capsys.readouterr().out


def test_study_choice_fails_on_an_unknown_or_garbled_candidate():
    found = {"5": {"setup_rising": 20.0}, "10": {"setup_rising": 15.0}}
    with pytest.raises(SystemExit, match="3% is no candidate"):
        study.chosen(found, "setup_rising", "3,10")
    with pytest.raises(SystemExit, match="not a list of candidates"):
        study.chosen(found, "setup_rising", "5;10")


@pytest.mark.parametrize("content, match", [(None, "cannot read"), ("{", "cannot read"),
                                            ('{"candidates": {}}', "has no pass_fail, run")])
def test_study_report_only_fails_on_missing_or_garbled_records(monkeypatch, tmp_path,
                                                               content, match):
    if content is not None:
        (tmp_path / "records.json").write_text(content)
    monkeypatch.setattr(study, "STUDY", tmp_path)
    monkeypatch.setattr(study, "REPORT", tmp_path / "report.md")
    monkeypatch.setattr(sys, "argv", ["constraint_study.py", "--report-only"])
    with pytest.raises(SystemExit, match=match):
        study.main()
    assert not (tmp_path / "report.md").exists()


def test_study_records_round_trip_through_json():
    given = json.loads(json.dumps(records()))
    assert study.medians(given, KIT) == study.medians(records(), KIT)


# Latch feedback study and tau sweep

feedback = load("latch_feedback_study")
sweep = load("tau_sweep")


def test_the_feedback_device_is_lengthened_once_and_nothing_else_moves():
    text = (ROOT / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice").read_text()
    changed = feedback.lengthened(text, *feedback.VARIANTS["slave-feedback-pfet"])
    moved = [(a, b) for a, b in zip(text.splitlines(), changed.splitlines()) if a != b]
    print(f"  {moved}")
    assert len(moved) == 1 and moved[0][0].startswith("X17 ")
    assert moved[0][0].endswith(" l=0.15") and moved[0][1].endswith(" l=0.3")


def test_a_feedback_device_on_another_gate_or_absent_fails():
    text = (ROOT / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice").read_text()
    with pytest.raises(SystemExit, match="found 0 times"):
        feedback.lengthened(text, "X17", "sky130_fd_pr__pfet_01v8_hvt", "a_634_159")
    with pytest.raises(SystemExit, match="found 0 times"):
        feedback.lengthened(text, "X99", "sky130_fd_pr__pfet_01v8_hvt", "a_1059_315")


def test_the_window_fit_of_the_study_matches_the_method_on_a_clean_curve():
    from wotau import metastability as M

    def tcq(k):
        return 400 - 66 * math.log(M.step_offset(k) / 1e-12)

    steps = [M.Step("new", k, M.step_offset(k), 1, tcq(k), tcq(k), 1.8, "new",
                    1, tcq(k) + (0.0 if k < 20 else 5.0), "new") for k in range(25)]
    found = feedback.window_fit(steps, 66.0)
    assert found["tau"] == pytest.approx(66.0, rel=1e-9) and found["points"] == 9
    assert found["floor"] == 20 and found["tau"] == pytest.approx(M.fit(steps, "new", 66.0).tau_ps)
    assert found["rule"] and found["ci"] == pytest.approx(0.0, abs=1e-6)


def test_a_window_of_eight_steps_is_named_not_fitted():
    from wotau import metastability as M
    steps = [M.Step("new", k, M.step_offset(k), 1, 400.0 + 30 * k, 400.0 + 30 * k, 1.8, "new",
                    1, 400.0 + 30 * k + (0.0 if k < 12 else 5.0), "new") for k in range(25)]
    found = feedback.window_fit(steps, 66.0)
    assert found["tau"] is None and found["floor"] == 12 and "8 resolved steps" in found["reason"]


def test_local_taus_a_decade_each_by_hand():
    print("CK-to-Q 400, 553.5 and 630 ps at 1, 0.1 and 0.01 ps: 66.66 and 33.22 ps an e-fold")
    rows = [dict(corner="c", edge="rise", side="new", k=str(k), tcq_ps=t)
            for k, t in ((4, "400"), (8, "553.5"), (12, "630"), (16, ""))]
    found = sweep.local_taus(rows, "c", "rise")
    assert [d for d, _ in found] == pytest.approx([1e-13, 1e-14])
    assert [t for _, t in found] == pytest.approx([153.5 / math.log(10), 76.5 / math.log(10)])


def test_a_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        sweep._read(tmp_path / "sweep.csv", sweep.COLUMNS)
    path = tmp_path / "sweep.csv"
    path.write_text("# Generated by x at commit 0; do not edit\ncorner,edge\nc,rise\n")
    with pytest.raises(SystemExit, match="has columns"):
        sweep._read(path, sweep.COLUMNS)


# Metastability summary

summary = load("metastability_summary")


def _row(edge, status, tau=None, t0=None):
    import dataclasses
    from wotau.results import EdgeResult
    empty = {f.name: None for f in dataclasses.fields(EdgeResult)}
    return EdgeResult(**{**empty, "cell": "c", "edge": edge, "status": status,
                         "reason": "" if status == "fitted" else "made up",
                         "tau_s_ps": tau, "t0_s_ps": t0})


def test_the_summary_names_the_worse_edge_or_why_there_is_none():
    print("by the sign-off constants at 10 ns: D rising (122.95 ps, 26.73 ps) is worse than D falling (117.68, 59.65)")
    both = {"rise": _row("rise", "fitted", 122.95, 26.73), "fall": _row("fall", "fitted", 117.68, 59.65)}
    assert summary.worse(both) == "D rise"
    one = {"rise": _row("rise", "fitted", 127.49, 6.52), "fall": _row("fall", "missed")}
    assert summary.worse(one) == "undecided: D fall not fitted"
    assert summary.worse({"fall": _row("fall", "missed")}) == "undecided: D rise and D fall not fitted"


def test_local_slopes_a_decade_down_to_the_floor_by_hand():
    from wotau import metastability as M
    from wotau.results import StepPoint
    print("CK-to-Q 400, 553.5, 630 and 700 ps at k 4, 8, 12 and 16; the floor at k 16")
    points = [StepPoint("c", "rise", "new", k, M.step_offset(k), t, 1, t, t, True, False,
                        1, t, t, True) for k, t in ((4, 400.0), (8, 553.5), (12, 630.0),
                                                    (16, 700.0))]
    found = summary.local_slopes(points, 16)
    assert [d for d, _ in found] == pytest.approx([1e-13, 1e-14])
    assert [t for _, t in found] == pytest.approx([153.5 / math.log(10), 76.5 / math.log(10)])
    assert len(summary.local_slopes(points, None)) == 3


# Low-phase report

low_phase = load("low_phase_report")


def test_low_phase_ratio_by_hand():
    print("d 1e-14 s at 1500 ps against tau 100 ps, a -1700 ps: exp((1500 + 100 ln 1e-14 + 1700)"
          " / 100) = exp(-0.23619) = 0.78961")
    assert low_phase.ratio(1e-14, 1500.0, 100.0, -1700.0) == pytest.approx(0.78961, rel=1e-4)
    print("  a step on the line gives 1")
    assert low_phase.ratio(1e-14, 1500.0, 100.0, 1500.0 + 100.0 * math.log(1e-14)) == \
        pytest.approx(1.0, rel=1e-12)


def test_low_phase_slope_by_hand_in_either_order():
    from wotau import metastability as M
    steps = [M.Step("new", k, M.step_offset(k), 1, t, t, 1.8, "new")
             for k, t in ((12, 1000.0), (16, 1000.0 + 250.0 * math.log(10)))]
    print("  250 ps an e-fold over a decade, either order")
    assert low_phase.slope(steps) == pytest.approx(250.0, rel=1e-12)
    assert low_phase.slope(steps[::-1]) == pytest.approx(250.0, rel=1e-12)
    assert low_phase.slope(steps[:1]) is None


def test_low_phase_extra_file_missing_gives_no_runs_and_a_garbled_one_fails(monkeypatch,
                                                                            tmp_path):
    monkeypatch.setattr(low_phase, "EXTRA", tmp_path / "none.csv")
    assert low_phase.extra_steps() == {}
    garbled = tmp_path / "extra.csv"
    garbled.write_text("# Generated by a test at commit 0000000; do not edit\n"
                       + ",".join(low_phase.EXTRA_COLUMNS) + "\n"
                       + "dfxtp_1,tt_025C_1v80,rise,2e-10,4e-9,1e-11,new,x,1e-12,1,500,new,1,"
                       "500,new\n")
    monkeypatch.setattr(low_phase, "EXTRA", garbled)
    with pytest.raises(ValueError):
        low_phase.extra_steps()
