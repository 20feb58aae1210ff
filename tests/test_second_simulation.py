"""Second-simulation helpers: agreement limit, figures and ngspice runs."""

import pytest

import second_simulation
from second_simulation import AGREE_PS, agree, figures, run_deck


def test_agreement_just_inside_and_just_past_the_limit():
    print(f"product 100 ps; crossings {AGREE_PS} ps either side agree, 0.01 ps further do not")
    agree("test value", 100.0, 100.0 + AGREE_PS, "10% push-out")
    agree("test value", 100.0, 100.0 - AGREE_PS, "10% push-out")
    for crossing_ps in (100.0 + AGREE_PS + 0.01, 100.0 - AGREE_PS - 0.01, None):
        with pytest.raises(AssertionError, match="test value disagrees with the second simulation"):
            agree("test value", 100.0, crossing_ps, "10% push-out")


def test_figures_of_ngspice_output():
    print("two figures read, a garbled one left out, a name printed twice fails")
    text = "ckq0                =  2.744500e-10\n end0 = 1.2e-03\nlow0 = nan\n"
    assert figures(text) == {"ckq0": pytest.approx(2.7445e-10), "end0": pytest.approx(1.2e-3)}
    with pytest.raises(AssertionError, match="printed twice"):
        figures("ckq0 = 1e-10\nckq0 = 2e-10\n")


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    print("no ngspice on the path: the run fails")
    monkeypatch.setattr(second_simulation.shutil, "which", lambda name: None)
    with pytest.raises(AssertionError, match="ngspice is not installed"):
        run_deck("* empty\n.end\n", tmp_path, "empty")


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    print("a subcircuit that no file defines: ngspice exits 1 and the run fails")
    deck = "* unknown cell\nX1 a b nokit_cell\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    with pytest.raises(AssertionError, match="unknown subckt"):
        run_deck(deck, tmp_path, "unknown")


def test_a_failed_measure_prints_no_figure(tmp_path):
    print("a measure at a time the run never reaches prints no figure")
    deck = ("* failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 10p\n"
            "meas tran late find v(a) at=1n\nmeas tran early find v(a) at=5p\nquit\n.endc\n.end\n")
    found = run_deck(deck, tmp_path, "late")
    assert "late" not in found
    assert found["early"] == pytest.approx(1.0)
