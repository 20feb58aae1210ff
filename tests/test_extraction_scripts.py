"""Measurement code of the extraction reports."""

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from wotau import ROOT
from wotau.ngspice import SimulationError


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load("extraction_report")
variants = load("extraction_variants")
latch = load("latch_probe")


# Effective resistance

def test_effective_resistance_by_hand():
    # A to N 100 ohm; N to X.t0 50 and 150 in parallel (37.5); N to X.t1 200
    resistors = [("A", "N", 100.0), ("N", "X.t0", 50.0), ("N", "X.t0", 150.0),
                 ("N", "X.t1", 200.0)]
    found = report.effective(resistors, "A")
    print("effective", found)
    assert found == pytest.approx({"X.t0": 137.5, "X.t1": 300.0})


def test_effective_resistance_from_the_other_end():
    resistors = [("A", "X.t0", 10.0), ("X.t0", "X.t1", 30.0)]
    assert report.effective(resistors, "X.t1") == pytest.approx({"X.t0": 30.0})
    assert report.effective(resistors, "A") == pytest.approx({"X.t0": 10.0, "X.t1": 40.0})


# Variant medians

ROWS = [
    "cell,arc,timing_type,table,index,own_ps,kit_ps",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 0,110,100",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 1,190,200",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,1 0,330,300",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,rise_transition,0 0,60,50",
    "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,0 0,99,50",
]


@pytest.mark.parametrize("order", [1, -1])
def test_variant_medians_by_hand(tmp_path, order):
    path = tmp_path / "reference.csv"
    path.write_text("\n".join([ROWS[0], *ROWS[1:][::order]]) + "\n")
    found = variants.medians(path)
    print("medians", found)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    # cell_rise: +10%, -5%, +10%; the transition +20%; the setup row is not CK-to-Q
    assert found[(cell, "cell_rise")] == pytest.approx(10.0)
    assert found[(cell, "rise_transition")] == pytest.approx(20.0)
    assert found[(cell, "abs")] == pytest.approx(10.0)
    assert found[("all", "abs")] == pytest.approx(10.0)


def test_variant_medians_fail_on_a_garbled_or_empty_file(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("\n".join([ROWS[0], ROWS[1].replace(",110,", ",1l0,")]) + "\n")
    with pytest.raises(ValueError):
        variants.medians(path)
    path.write_text(ROWS[0] + "\n" + ROWS[-1] + "\n")
    with pytest.raises(SystemExit, match="no CK-to-Q entries"):
        variants.medians(path)
    with pytest.raises(FileNotFoundError):
        variants.medians(tmp_path / "missing.csv")


# Signoff verdict of a variant

@pytest.mark.parametrize("last", ["SIGNOFF PASS wotau: 1 passed",
                                  "SIGNOFF PARTIAL wotau (not signed off): 1 passed",
                                  "SIGNOFF FAIL wotau: 1 failed"])
def test_variant_verdicts_that_give_figures(tmp_path, last):
    print(f"  accepted: {last}")
    assert variants.verdict(f"PASS  reference\n{last}\n", tmp_path) == last


@pytest.mark.parametrize("output", ["FAIL  reference\nSIGNOFF ERROR wotau: cannot read\n",
                                    "SIGNOFF OPEN wotau: 1 pending\n",
                                    "SIGNOFF PASS wotau\nTraceback (most recent call last):\n",
                                    "SIGNOFFPASS\n", "SIGNOFF\n", "", "\n \n"])
def test_variant_verdicts_that_are_refused(tmp_path, output):
    with pytest.raises(SystemExit, match="printed nothing|not SIGNOFF PASS, PARTIAL or FAIL"):
        variants.verdict(output, tmp_path)
    print(f"  refused: {output!r}")


def _fake_signoff(calls, last, writes):
    def run(command, **kwargs):
        folder = Path(command[command.index("--out") + 1])
        calls.append((command, folder.exists()))
        if writes:
            (folder / "models").mkdir(parents=True)
            (folder / "models" / f"reference.{variants.CORNER}.csv").write_text("new\n")
        return subprocess.CompletedProcess(command, 0, stdout=f"{last}\n", stderr="")
    return run


def _earlier_run(out):
    old = out / "signoff" / "models" / f"reference.{variants.CORNER}.csv"
    old.parent.mkdir(parents=True)
    old.write_text("earlier\n")
    return old


def test_earlier_signoff_run_is_removed_before_the_next(tmp_path, monkeypatch):
    calls = []
    old = _earlier_run(tmp_path)
    monkeypatch.setattr(variants.subprocess, "run",
                        _fake_signoff(calls, "SIGNOFF PARTIAL wotau", writes=True))
    path = variants.reference(tmp_path)
    (command, existed), = calls
    print(f"  {' '.join(command)}: output folder there at the start: {existed}")
    assert not existed and path == old and path.read_text() == "new\n"


@pytest.mark.parametrize("last", ["SIGNOFF PASS wotau", "SIGNOFF ERROR wotau"])
def test_earlier_reference_pairs_are_never_read(tmp_path, monkeypatch, last):
    calls = []
    old = _earlier_run(tmp_path)
    monkeypatch.setattr(variants.subprocess, "run", _fake_signoff(calls, last, writes=False))
    with pytest.raises(SystemExit, match="wrote no|not SIGNOFF PASS") as refused:
        variants.reference(tmp_path)
    print(f"  {last}: {refused.value}")
    assert calls[0][1] is False and not old.exists()


# Balance by halving

def fake_latch(balance, q_level=None):
    """Q takes the new value where the datum is earlier than ``balance`` (s)."""
    def simulate(netlist, edge, offset, folder, tag, delay=False):
        new = offset > balance
        high = new == (edge == "rise")
        q = q_level if q_level is not None else (1.8 if high else 0.0)
        tcq = 300e-12 - 60e-12 * math.log(max(offset - balance, 1e-30) / 1e-12) if new else math.nan
        return tcq, q
    return simulate


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_balance_is_found_within_the_resolution(monkeypatch, tmp_path, edge):
    monkeypatch.setattr(latch, "simulate", fake_latch(123.456789e-12))
    found = latch.balance(tmp_path / "cell.spice", edge, tmp_path)
    print(edge, found)
    assert found["balance"] - 123.456789e-12 == pytest.approx(0, abs=2 * latch.RESOLUTION)
    assert found["balance"] >= 123.456789e-12
    # ln(100) times 60 ps between 1 ps and 0.01 ps
    near, far = found["delays"][latch.OFFSETS[1]], found["delays"][latch.OFFSETS[0]]
    assert near - far == pytest.approx(60e-12 * math.log(100), rel=1e-4)


def test_a_bracket_that_misses_the_balance_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(latch, "simulate", fake_latch(600e-12))
    with pytest.raises(SimulationError, match="bracket"):
        latch.balance(tmp_path / "cell.spice", "rise", tmp_path)


def test_q_away_from_both_rails_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(latch, "simulate", fake_latch(100e-12, q_level=0.9))
    with pytest.raises(SimulationError, match="not within 10% of a rail"):
        latch.balance(tmp_path / "cell.spice", "rise", tmp_path)


def test_the_rail_check_just_inside_and_just_past(monkeypatch, tmp_path):
    # Q 0.179 V is within 10% of 1.8 V and passes the rail check; both sides then read
    # low, so the bracket fails instead. Q 0.181 V fails the rail check itself.
    monkeypatch.setattr(latch, "simulate", fake_latch(100e-12, q_level=0.179))
    with pytest.raises(SimulationError, match="bracket"):
        latch.balance(tmp_path / "cell.spice", "rise", tmp_path)
    monkeypatch.setattr(latch, "simulate", fake_latch(100e-12, q_level=0.181))
    with pytest.raises(SimulationError, match="not within 10% of a rail"):
        latch.balance(tmp_path / "cell.spice", "rise", tmp_path)
