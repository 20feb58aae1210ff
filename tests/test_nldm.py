"""CK-to-Q tables: the deck and the figure reader."""

from pathlib import Path

import pytest

from wotau import nldm
from wotau.ngspice import Result, SimulationError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
TH = nldm.Thresholds(0.5, 0.2, 0.8, 1.0)


class _Corner:
    name = CORNER
    vdd = 1.8
    time_scale = 1.0


def _job(slews, loads, th=TH, out="Q"):
    cp = nldm.CellPorts(CELL, ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", out])
    return nldm.ckq_job("t", cp, _Corner(), "* no models", Path("cell.spice"), out, slews, loads, th)


def _figures(points, value):
    return {f"ckq_{k}_{m}": value(k, m) for k in range(len(points)) for m in nldm.FIGURES}


def _lines(deck, word):
    return [line for line in deck.splitlines() if line.startswith(word)]


# deck
def test_measures_use_the_header_thresholds():
    print("thresholds 30/70 with delay at 40%: every meas level is one of them")
    job, _ = _job([0.1], [0.01], nldm.Thresholds(0.4, 0.3, 0.7, 1.0))
    meas = _lines(job.deck, "meas")
    assert len(meas) == 6
    assert all("val=0.72 " in m for m in meas[:2])
    for m in meas[2:4]:
        levels = [float(w.split("=")[1]) for w in m.split() if w.startswith("val=")]
        assert sorted(levels) == pytest.approx([0.54, 1.26])


def test_first_edge_rises_for_q_and_falls_for_q_n():
    for out, e1, e2 in (("Q", "rise", "fall"), ("Q_N", "fall", "rise")):
        meas = _lines(_job([0.1], [0.01], out=out)[0].deck, "meas")
        assert f" {e1}=1 " in meas[0] and f" {e2}=1 " in meas[1]
        assert meas[2].count(f" {e1}=1 ") == 2 and meas[3].count(f" {e2}=1 ") == 2


def test_time_step_limit():
    print("a slow ramp is held to the largest step; a fast one takes a twentieth of its ramp")
    full_ramp_at_limit = 20 * nldm.MAX_STEP_S
    slew_at_limit_ns = full_ramp_at_limit * (TH.slew_hi - TH.slew_lo) * 1e9
    steps = []
    for slew in (slew_at_limit_ns * 0.99, slew_at_limit_ns * 1.01, 1.5):
        tran = _lines(_job([slew], [0.01])[0].deck, "tran")[0]
        steps.append(float(tran.split()[1]))
    assert steps[0] < nldm.MAX_STEP_S
    assert steps[1] == pytest.approx(nldm.MAX_STEP_S)
    assert steps[2] == pytest.approx(nldm.MAX_STEP_S)


def test_input_ramp_follows_the_slew_derate():
    print("derate 0.5: a table transition of 0.2 ns is a 0.1 ns ramp between the thresholds")
    job, _ = _job([0.2], [0.01], nldm.Thresholds(0.5, 0.2, 0.8, 0.5))
    assert "alterparam tslew=1.000000e-10" in job.deck


def test_grid_order_of_points():
    job, points = _job([0.1, 0.2], [0.01, 0.02, 0.03])
    assert points == [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]
    tslews = [line.split("=")[1] for line in _lines(job.deck, "alterparam tslew")]
    cloads = [line.split("=")[1] for line in _lines(job.deck, "alterparam cload")]
    assert tslews == ["1.000000e-10"] * 3 + ["2.000000e-10"] * 3
    assert cloads == ["1.000000e-14", "2.000000e-14", "3.000000e-14"] * 2


# figure reader
def _settled(out, m, vdd=1.8):
    """Q's level before edge 1 and edge 2 where it has settled."""
    low_first = not out.endswith("_N")
    return (0.0 if low_first else vdd) if m == "q1" else (vdd if low_first else 0.0)


def _read(out="Q", th=TH, drop=None, value=None, levels=None):
    points = [(i, j) for i in range(2) for j in range(3)]
    codes = {"d1": 1, "d2": 2, "s1": 3, "s2": 4}
    value = value or (lambda k, m: (codes[m] * 100 + k) * 1e-12)
    levels = levels or (lambda k, m: _settled(out, m))
    figures = _figures(points, lambda k, m: levels(k, m) if m in ("q1", "q2") else value(k, m))
    if drop:
        figures.pop(drop)
    return nldm.ckq_tables(Result("t", figures, Path("."), 1, 0.0, ""), points, (2, 3), out, th,
                           1.8)


def test_reader_places_each_figure():
    print("figure d1 of point 4 is row 1, column 1 of cell_rise, and so on")
    tables = _read()
    assert tables["cell_rise"][1, 1] == pytest.approx(0.104)
    assert tables["cell_fall"][0, 2] == pytest.approx(0.202)
    assert tables["rise_transition"][1, 0] == pytest.approx(0.303)
    assert tables["fall_transition"][1, 2] == pytest.approx(0.405)


def test_reader_swaps_edges_for_q_n():
    tables = _read(out="Q_N")
    assert tables["cell_rise"][1, 1] == pytest.approx(0.204)
    assert tables["cell_fall"][1, 1] == pytest.approx(0.104)
    assert tables["rise_transition"][1, 1] == pytest.approx(0.404)
    assert tables["fall_transition"][1, 1] == pytest.approx(0.304)


def test_reader_divides_transitions_by_the_derate():
    tables = _read(th=nldm.Thresholds(0.5, 0.2, 0.8, 0.5))
    assert tables["rise_transition"][0, 0] == pytest.approx(0.6)
    assert tables["cell_rise"][0, 0] == pytest.approx(0.1)


@pytest.mark.parametrize("out", ["Q", "Q_N"])
@pytest.mark.parametrize("m", ["q1", "q2"])
def test_reader_needs_q_settled_before_each_edge(out, m):
    print(f"{out}: {m} just inside 2% of VDD from its rail passes, just outside fails")
    rail = _settled(out, m)
    inward = 1 if rail == 0.0 else -1
    for share, fails in ((0.0199, False), (0.0201, True)):
        levels = lambda k, n: rail + inward * share * 1.8 if (k, n) == (4, m) else _settled(out, n)
        if fails:
            with pytest.raises(SimulationError, match="point 4: .* too short"):
                _read(out=out, levels=levels)
        else:
            _read(out=out, levels=levels)


def test_windows_stretch_with_the_corner_time_scale():
    print("time scale 3: the clock period's base is three times tt's, the ramps unchanged")
    slow = type("Slow", (_Corner,), {"time_scale": 3.0})
    cp = nldm.CellPorts(CELL, ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"])
    decks = [nldm.ckq_job("t", cp, c(), "* no models", Path("cell.spice"), "Q", [0.01], [0.01],
                          TH)[0].deck for c in (_Corner, slow)]
    tp = [next(line for line in d.splitlines() if line.startswith(".param tp=")) for d in decks]
    bases = [float(line.split("+")[1].rstrip("}")) for line in tp]
    assert bases[1] == pytest.approx(3 * bases[0]) and bases[0] == pytest.approx(nldm.TBASE_S)


def test_reader_fails_on_a_missing_figure():
    with pytest.raises(KeyError):
        _read(drop="ckq_5_s2")


def test_reader_fails_on_a_non_positive_figure():
    with pytest.raises(SimulationError, match="fall_transition"):
        _read(value=lambda k, m: -1e-12 if (k, m) == (3, "s2") else 1e-10)
    with pytest.raises(SimulationError, match="cell_rise"):
        _read(value=lambda k, m: 0.0 if (k, m) == (0, "d1") else 1e-10)
