"""Comparison with a reference Liberty, on made-up libraries."""

import csv
import json
from pathlib import Path

import pytest

from wotau import compare as C

CASES = Path(__file__).parent / "cases" / "compare"
REFERENCE = CASES / "reference.lib"
OWN = CASES / "own.lib"
CORNER = "tt_025C_1v80"


def _run(own=OWN, reference=REFERENCE):
    return C.compare(CORNER, own, reference=reference, log=lambda line: print(" ", line))


def _entry(arc, error_pct, cell="testcell_a", point=(0.1, 0.1)):
    kit_ns = 0.2
    own_ns = kit_ns * (1 + error_pct / 100)
    return C.Entry(arc, (cell, "Q", "CLK", arc.timing_type, arc.table), point, kit_ns, own_ns,
                   "compared")


def _find(result, table, point):
    found = [e for e in result.entries
             if e.cell == "testcell_a" and e.key[4] == table and e.point == point]
    assert len(found) == 1, f"{table} at {point}: {len(found)} entries"
    return found[0]


# Medians and worst


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_medians_in_both_orders(order):
    arc = C.CLASSES[0]
    entries = [_entry(arc, pct, point=(i, 0.0)) for i, pct in enumerate((5.0, -20.0, 10.0, 1.0))]
    figures = C.class_figures(arc, entries[::order])
    print(f"  order {order}: worst {figures.worst.error_pct:.3f}% at {figures.worst.point}, "
          f"medians {figures.median_signed_pct:.3f} and {figures.median_abs_pct:.3f}")
    assert figures.worst.point == (1, 0.0)
    assert figures.median_signed_pct == pytest.approx(3.0)
    assert figures.median_abs_pct == pytest.approx(7.5)


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_median_by_cell_in_both_orders(order):
    delay, setup = C.CLASSES[0], C.CLASSES[4]
    entries = [_entry(delay, 2.0, "one"), _entry(delay, -8.0, "two"),
               _entry(delay, 4.0, "two"), _entry(setup, 50.0, "one")][::order]
    assert C.pooled(entries, "delay")[0] == pytest.approx(4.0)
    assert C.pooled(entries, "delay", ("two",))[0] == pytest.approx(6.0)
    assert C.pooled(entries, "constraint", ("two",)) == (None, 0, [])


# Reading both libraries


def test_grid_that_differs_is_interpolated():
    result = _run()
    rise = _find(result, "cell_rise", (0.05, 0.01))
    # By hand: rows 0 and 0.1 give 0.25 and 0.39 at 0.01 pF, and 0.32 midway
    print(f"  cell_rise at (0.05, 0.01): own {rise.own_ns:.6f} ns, by hand 0.32")
    assert rise.own_ns == pytest.approx(0.32, abs=1e-12)
    assert rise.error_pct == pytest.approx((0.32 - 0.30) / 0.30 * 100)
    assert rise.error_ps == pytest.approx(20.0)
    # By hand in the last interval: rows 0.1 and 0.3 at 2/3 of 0.02..0.05 pF, then midway
    far = _find(result, "cell_rise", (0.2, 0.04))
    assert far.own_ns == pytest.approx((0.46 + 0.14 * 2 / 3 + 0.55 + 0.15 * 2 / 3) / 2)


def test_cell_missing_from_ours_is_missing_not_zero():
    result = _run()
    missing = [e for e in result.entries if e.cell == "testcell_b"]
    assert result.missing_cells == ["testcell_b"]
    assert len(missing) == 4
    assert all(e.status == "missing cell" and e.own_ns is None and e.error_pct is None
               for e in missing)
    delay = C.class_figures(C.CLASSES[0], result.of_class(C.CLASSES[0]))
    print(f"  delay_rise: {delay.compared} compared, {delay.missing} missing")
    assert (delay.compared, delay.missing) == (4, 4)


def test_zero_reference_entry_has_no_relative_error():
    result = _run()
    zero = _find(result, "rise_constraint", (0.1, 0.4))
    assert zero.status == "kit zero"
    assert zero.error_pct is None
    assert zero.error_ps == pytest.approx(10.0)
    figures = C.class_figures(C.CLASSES[4], result.of_class(C.CLASSES[4]))
    # 10%, 0% and 20% once the zero entry is left out
    assert figures.counts["kit zero"] == 1 and figures.compared == 4
    assert figures.median_abs_pct == pytest.approx(10.0)


def test_outside_our_index_and_classes_not_built():
    result = _run()
    fall = [e for e in result.entries if e.cell == "testcell_a" and e.key[4] == "cell_fall"]
    outside = [e for e in fall if e.status == "outside our index"]
    assert [e.point for e in outside] == [(0.05, 0.04), (0.2, 0.04)]
    assert all(e.own_ns is None for e in outside)
    assert result.not_built == {("min_pulse_width", "rise_constraint"): 1}


@pytest.mark.parametrize("side", ["own", "reference"])
@pytest.mark.parametrize("garbled", ['"0.22", "0.25, 0.06"', '"0.22, 0.0x1", "0.25, 0.06"'])
def test_garbled_table_fails(tmp_path, side, garbled):
    source = OWN if side == "own" else REFERENCE
    good = '"0.22, 0.01", "0.25, 0.06"' if side == "own" else '"0.2, 0.0", "0.25, 0.05"'
    text = source.read_text()
    assert good in text
    path = tmp_path / source.name
    path.write_text(text.replace(good, garbled))
    paths = {"own": OWN, "reference": REFERENCE, side: path}
    with pytest.raises(C.CompareError, match=r"testcell_a pin D \(CLK, setup_rising\) "
                                             r"rise_constraint"):
        _run(paths["own"], paths["reference"])


@pytest.mark.parametrize("line, message", [('time_unit : "1ns";', "time_unit is 1ps"),
                                           ("capacitive_load_unit (1, pf);",
                                            "capacitive_load_unit is 1ff")])
def test_unit_other_than_ns_or_pf_fails(tmp_path, line, message):
    path = tmp_path / "own.lib"
    path.write_text(OWN.read_text().replace(line, line.replace("1ns", "1ps")
                                            .replace("pf", "ff")))
    with pytest.raises(C.CompareError, match=message):
        _run(path)


def test_missing_own_liberty_fails(tmp_path):
    with pytest.raises(C.CompareError, match="cannot read our Liberty"):
        _run(tmp_path / "none.lib")


# Report


def test_report_files(tmp_path):
    result = _run()
    signoff = tmp_path / "report.json"
    figures = {f"kit_median_error_{CORNER}_{name}_pct": {"value": value}
               for name, value in (("extracted", 7.25), ("constraints", 12.5))}
    signoff.write_text(json.dumps({"checks": {"reference": {"figures": figures}}}))
    paths = C.write_report(result, tmp_path / "out", "wotau compare --corner x",
                           beside="signoff run test.toml at commit abc1234",
                           signoff_report=signoff, log=lambda line: print(" ", line),
                           git=("abc1234", True), bound_pct=10.0)
    assert len(paths) == 2 * len(C.CLASSES) + 1 and all(p.stat().st_size for p in paths)

    summary = (tmp_path / "out" / "summary.md").read_text().splitlines()
    assert summary[0].startswith("Generated by `wotau compare --corner x`")
    text = "\n".join(summary)
    for expected in ("abc1234", "changes to lib/", "Made-up own library",
                     "signoff run test.toml", "| 7.25 |", "| 12.50 |", "`testcell_b`"):
        assert expected in text, expected

    with open(tmp_path / "out" / "delay_rise.csv") as f:
        assert f.readline().startswith("# Generated by wotau compare --corner x")
        rows = list(csv.DictReader(f))
    assert tuple(rows[0]) == C.CSV_COLUMNS
    missing = [r for r in rows if r["cell"] == "testcell_b"]
    assert missing and all(r["error_pct"] == "" and r["status"] == "missing cell"
                           for r in missing)


def test_signoff_report_without_the_figure_fails(tmp_path):
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"checks": {"reference": {"figures": {}}}}))
    with pytest.raises(C.CompareError, match="extracted_pct"):
        C.signoff_figures(signoff, CORNER)


@pytest.mark.parametrize("order", [1, -1])
def test_median_abs_ps_of_a_class_by_hand(order):
    print("setup errors -3, +1 and +10 ps: the median of their sizes is 3 ps")
    arc = C.BY_TABLE[("setup_rising", "rise_constraint")]
    entries = [C.Entry(arc, ("testcell_a", "D", "CLK", arc.timing_type, arc.table), (0.1, k),
                       0.2, 0.2 + ps / 1000, "compared")
               for k, ps in enumerate([-3.0, 1.0, 10.0][::order])]
    result = C.Comparison(CORNER, OWN, REFERENCE, "reference", "first", ("testcell_a",), entries)
    text = C.summary_text(result, "wotau compare", git=("abc1234", False), bound_pct=10.0)
    (row,) = [line for line in text.splitlines() if line.startswith("| `setup_rise`")]
    assert row.split("|")[10].strip() == "3.0", row
