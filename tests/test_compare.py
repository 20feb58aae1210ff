"""Flow check from signoff's reference pairs."""

import csv
import json
import shutil
from pathlib import Path

import pytest

from wotau import cli, head_commit
from wotau import compare as C

CASES = Path(__file__).parent / "cases" / "compare"
CORNER = "tt_025C_1v80"
PAIRS = CASES / f"reference.{CORNER}.csv"
REPORT = CASES / "report.json"
DFXTP_1, DFXTP_4 = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4"
DELAY_RISE = C.BY_TABLE[("rising_edge", "cell_rise")]
SETUP_RISE = C.BY_TABLE[("setup_rising", "rise_constraint")]


def _read(path=PAIRS):
    return C.read_reference(CORNER, path, log=lambda line: print(" ", line))


def _lines():
    return PAIRS.read_text().splitlines()


def _write(tmp_path, lines, name=f"reference.{CORNER}.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def _pairs(tmp_path, order):
    header, *rows = _lines()
    return _write(tmp_path, [header, *rows[::order]])


def _bins(edges, counts):
    return {edges[k]: n for k, n in enumerate(counts) if n}


# Figures by hand, rows in both orders


@pytest.mark.parametrize("order", [1, -1])
def test_delay_class_by_hand(tmp_path, order):
    print(f"delay_rise, rows in order {order}")
    entries = _read(_pairs(tmp_path, order)).of_class(DELAY_RISE)
    edges, counts, unit = C.histogram(DELAY_RISE, entries)
    print(f"  histogram ({unit}): {_bins(edges, counts)}")

    # By hand, kit 200 ps: +3.4%, -2.5%, +3.6%, +10.5% and -12.3% in 1% bins
    assert unit == "%"
    assert _bins(edges, counts) == {-13.0: 1, -3.0: 1, 3.0: 2, 10.0: 1}
    assert (edges[0], edges[-1], len(counts)) == (-13.0, 11.0, 24)

    figures = C.class_figures(DELAY_RISE, entries)
    print(f"  medians {figures.median_signed_pct:.3f}% and {figures.median_abs_pct:.3f}%, "
          f"{figures.median_abs_ps:.3f} ps; worst {figures.worst.where()}")
    assert figures.median_signed_pct == pytest.approx(3.4)
    assert figures.median_abs_pct == pytest.approx(3.6)
    assert figures.median_abs_ps == pytest.approx(7.2)
    assert (figures.worst.cell, figures.worst.index) == (DFXTP_4, (1, 0))
    assert figures.worst.error_pct == pytest.approx(-12.3)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_class_by_hand(tmp_path, order):
    print(f"setup_rise, rows in order {order}")
    entries = _read(_pairs(tmp_path, order)).of_class(SETUP_RISE)
    edges, counts, unit = C.histogram(SETUP_RISE, entries)
    print(f"  histogram ({unit}): {_bins(edges, counts)}")

    # By hand: +12, +4 (kit zero), -14, +12 and +17 ps in 5 ps bins
    assert unit == "ps"
    assert _bins(edges, counts) == {-15.0: 1, 0.0: 1, 10.0: 2, 15.0: 1}

    # By hand: +24%, -28%, +60% (kit -20 ps) and +21.25%; the kit zero has no percent
    figures = C.class_figures(SETUP_RISE, entries)
    print(f"  medians {figures.median_signed_pct:.3f}% and {figures.median_abs_pct:.3f}%, "
          f"{figures.kit_zero} kit zero; worst {figures.worst.where()}")
    assert (figures.entries, figures.kit_zero) == (5, 1)
    assert figures.median_signed_pct == pytest.approx(22.625)
    assert figures.median_abs_pct == pytest.approx(26.0)
    assert figures.median_abs_ps == pytest.approx(12.0)
    assert (figures.worst.cell, figures.worst.index) == (DFXTP_4, (0, 1))
    assert figures.worst.error_pct == pytest.approx(60.0)


def test_wide_spread_takes_wider_bins():
    entries = [C.Entry(SETUP_RISE, DFXTP_4, "CLK-D", (k, 0), own, 0.0)
               for k, own in enumerate((-3.0, 4000.0))]
    edges, counts, unit = C.histogram(SETUP_RISE, entries)
    print(f"  -3 and +4000 ps: {len(counts)} bins of {edges[1] - edges[0]:g} {unit}")
    assert (edges[1] - edges[0], edges[0], edges[-1]) == (50.0, -50.0, 4050.0)
    assert len(counts) <= C.MOST_BINS and sum(counts) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_medians_by_hand(tmp_path, order):
    print(f"pooled medians, rows in order {order}")
    result = _read(_pairs(tmp_path, order))

    # By hand: setup and hold |errors| 24, 28, 60, 21.25 and 10%, of which 24 is dfxtp_1's
    assert C.pooled(result.entries, ("constraint",)) == (pytest.approx(24.0), 5)
    assert C.pooled(result.entries, ("constraint",), (DFXTP_4,)) == (pytest.approx(24.625), 4)
    assert C.pooled(result.entries, ("delay",)) == (pytest.approx(7.05), 6)
    assert C.pooled(result.entries, ("delay", "constraint")) == (pytest.approx(12.3), 11)
    print("  setup and hold 24.0% and 24.625% without dfxtp_1, delay 7.05%, all 12.3%")


def test_kit_zero_and_other_classes():
    result = _read()
    (zero,) = [e for e in result.entries if e.kit_ps == 0]
    print(f"  {zero.where()}: {zero.status}, {zero.error_ps:g} ps")
    assert zero.status == "kit zero" and zero.error_pct is None
    assert zero.error_ps == pytest.approx(4.0)
    assert result.not_compared == {("min_pulse_width", "rise_constraint"): 1,
                                   ("recovery_rising", "rise_constraint"): 1}
    assert result.cells == (DFXTP_1, DFXTP_4)


def test_default_paths():
    path = C.reference_path(CORNER)
    print(f"  {path}")
    assert path == C.ROOT / "build" / "signoff" / "wotau" / "models" / f"reference.{CORNER}.csv"
    assert C.run_report_path(path) == C.ROOT / "build" / "signoff" / "wotau" / "report.json"


# Inputs that must fail


def test_missing_pairs_fail(tmp_path):
    with pytest.raises(C.CompareError, match="cannot read signoff's reference pairs"):
        _read(tmp_path / "none.csv")


def test_command_without_a_signoff_run_says_to_run_signoff(tmp_path, monkeypatch, capsys):
    run = tmp_path / "signoff" / "wotau"
    run.mkdir(parents=True)
    shutil.copy(REPORT, run / "report.json")
    monkeypatch.setattr(C, "reference_path", lambda corner: run / "models" / f"reference.{corner}.csv")
    out = tmp_path / "out"
    assert cli.main(["compare", "--corner", CORNER, "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith(f"wotau compare: cannot read signoff's reference pairs {run}")
    assert "run `signoff run signoff/wotau.toml` first" in error
    assert not out.exists()


def test_command_at_a_new_corner_has_nothing_to_compare(tmp_path, capsys):
    pairs = _write(tmp_path, [_lines()[0]], name="reference.tt_125C_1v80.csv")
    out = tmp_path / "out"
    assert cli.main(["compare", "--corner", "tt_125C_1v80", "--reference", str(pairs),
                     "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert error == ("wotau compare: there is nothing to compare at tt_125C_1v80, because the "
                     "kit ships no Liberty at that corner\n")
    assert not out.exists()


@pytest.mark.parametrize("column", C.COLUMNS)
def test_missing_column_fails(tmp_path, column):
    kept = [c for c in C.COLUMNS if c != column]
    with open(PAIRS, newline="") as f:
        rows = list(csv.DictReader(f))
    path = tmp_path / "pairs.csv"
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, kept, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    print(f"  without {column}")
    with pytest.raises(C.CompareError, match=f"have no column {column}$"):
        _read(path)


@pytest.mark.parametrize("column, text", [("own_ps", "206.8x"), ("kit_ps", ""),
                                          ("own_ps", "nan"), ("index", "0 x"), ("index", ""),
                                          ("cell", " ")])
def test_garbled_value_fails(tmp_path, column, text):
    header, first, *rows = _lines()
    fields = first.split(",")
    fields[C.COLUMNS.index(column)] = text
    path = _write(tmp_path, [header, ",".join(fields), *rows])
    print(f"  {column} = {text!r} on line 2")
    with pytest.raises(C.CompareError, match=f"line 2: {column} is"):
        _read(path)


def test_short_row_fails(tmp_path):
    header, first, *rows = _lines()
    path = _write(tmp_path, [header, first.rsplit(",", 1)[0], *rows])
    with pytest.raises(C.CompareError, match="line 2 has 6 fields, not the 7"):
        _read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pairs.csv"
    path.write_text("")
    with pytest.raises(C.CompareError, match="are empty"):
        _read(path)
    print("  an empty file fails")
    path.write_text(_lines()[0] + "\n")
    with pytest.raises(C.CompareError,
                       match=f"nothing to compare at {CORNER}: .* hold a header and no rows"):
        _read(path)
    print("  a header alone fails")


def test_repeated_entry_fails(tmp_path):
    header, first, *rows = _lines()
    path = _write(tmp_path, [header, first, *rows, first.replace("206.8", "207")])
    with pytest.raises(C.CompareError, match="repeats an entry"):
        _read(path)


@pytest.mark.parametrize("fault, message", [
    (None, "cannot read signoff's report"),
    (lambda r: r["checks"]["reference"]["figures"].pop(
        f"kit_median_error_{CORNER}_extracted_pct"), "extracted_pct"),
    (lambda r: r["checks"]["reference"].pop("items"), f"no single item {CORNER}/extracted"),
    (lambda r: r.pop("verdict"), "holds no verdict"),
])
def test_signoff_report_that_cannot_be_quoted_fails(tmp_path, fault, message):
    path = tmp_path / "report.json"
    if fault is not None:
        report = json.loads(REPORT.read_text())
        fault(report)
        path.write_text(json.dumps(report))
    with pytest.raises(C.CompareError, match=message):
        C.read_signoff_run(path, CORNER)
    print(f"  fails with {message!r}")


# Report


def _checkout(tmp_path):
    (tmp_path / "checkout" / "lib").mkdir(parents=True)
    (tmp_path / "checkout" / "lib" / f"wotau_sky130_fd_sc_hd__{CORNER}.lib").write_text(
        "made-up Liberty\n")
    return tmp_path / "checkout"


def test_report_files(tmp_path):
    run = C.read_signoff_run(REPORT, CORNER)
    paths = C.write_report(_read(), run, tmp_path / "out", "wotau compare --corner x",
                           log=lambda line: print(" ", line), bound_pct=10.0,
                           checkout=_checkout(tmp_path), commit="abc1234")
    assert len(paths) == 2 * len(C.CLASSES) + 1 and all(p.stat().st_size for p in paths)

    summary = (tmp_path / "out" / "summary.md").read_text()
    assert summary.startswith("Generated by `wotau compare --corner x` at commit abc1234")
    for expected in (f"`{PAIRS.relative_to(C.ROOT)}`", f"`{REPORT.relative_to(C.ROOT)}`",
                     "signoff 1.6c, verdict PASS",
                     "which is the same as the file",
                     "| delays and transitions, signoff's `reference` check | quoted below "
                     "| 7.05% | 10% |",
                     "| setup and hold, all 2 cells | 5 | 24.00% | none |",
                     f"| setup and hold, the 1 cells other than `{DFXTP_1}` | 4 | 24.62% |",
                     "| CK-to-Q delay, transition, setup and hold pooled | 11 | 12.30% |",
                     "| cell | delay and transition entries | median | setup and hold entries "
                     "| median |",
                     f"| `{DFXTP_1}` | 2 | 2.95% | 1 | 24.00% |",
                     "tt_025C_1v80/extracted: pass, 7.0500 % (at most 10)",
                     "inside the metastable window",
                     "| min_pulse_width | rise_constraint | 1 |",
                     "Cells of the project with no entry: `sky130_fd_sc_hd__dfrtp_2`"):
        assert expected in summary, expected
    assert "past the bound" not in summary

    with open(tmp_path / "out" / "setup_rise.csv") as f:
        assert f.readline().startswith("# Generated by wotau compare --corner x at commit abc1234")
        rows = list(csv.DictReader(f))
    assert tuple(rows[0]) == C.CSV_COLUMNS and len(rows) == 5
    (zero,) = [r for r in rows if r["status"] == "kit zero"]
    assert zero["error_pct"] == "" and float(zero["error_ps"]) == pytest.approx(4.0)
    print("  summary and CSV read back")


def test_command_reads_the_run_folder(tmp_path, capsys):
    run = tmp_path / "signoff" / "wotau"
    (run / "models").mkdir(parents=True)
    pairs = shutil.copy(PAIRS, run / "models" / PAIRS.name)
    shutil.copy(REPORT, run / "report.json")
    out = tmp_path / "out"
    assert cli.main(["compare", "--corner", CORNER, "--reference", str(pairs),
                     "--out", str(out)]) == 0
    summary = (out / "summary.md").read_text()
    print(summary.splitlines()[0])
    assert summary.splitlines()[0] == (f"Generated by `wotau compare --corner {CORNER} "
                                       f"--reference {pairs} --out {out}` at commit "
                                       f"{head_commit()} (wotau {C.__version__}); do not edit.")
    assert str(run / "report.json") in summary

    (run / "report.json").unlink()
    assert cli.main(["compare", "--corner", CORNER, "--reference", str(pairs),
                     "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert "wotau compare: cannot read signoff's report" in error


@pytest.mark.parametrize("order", [1, -1])
def test_cell_medians_by_hand(tmp_path, order):
    result = _read(_pairs(tmp_path, order))
    medians = {cell: (round(delay[0], 6), delay[1]) for cell, delay, _ in C.cell_medians(result)}
    print("  delay and transition medians", medians)

    # Hand calculation: dfxtp_1 |3.4|, |-2.5|; dfxtp_4 |3.6|, |10.5|, |-12.3| and the transition's 25
    assert medians == {DFXTP_1: (2.95, 2), DFXTP_4: (11.4, 4)}
