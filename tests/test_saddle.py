"""Saddle search and tau_latch fit."""

import math
from types import SimpleNamespace

import pytest

from wotau import ROOT, latch
from wotau import saddle as S
from wotau.metastability import Stimulus

CASES = ROOT / "tests" / "cases" / "saddle"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def _tanh_latch(netlist):
    stimulus = Stimulus("tanh_latch", "rise", PORTS, "CLK", "D", "Q", {}, (),
                        SimpleNamespace(vdd=1.8, name="ideal"), "* ideal devices, no models",
                        netlist, 0.5, 0.0)
    return S.LatchJob("tanh_latch__low", stimulus, "low", latch.Loop("a", "b", "a", 0))


def _growth(tau_s, saddle_v, sign=1.0, start_v=1e-7, step_s=0.5e-12, stop_s=1e-9):
    """Samples of v = v_saddle + sign start_v exp((t - KICK_END_S) / tau) after the kick."""
    times, values = [], []
    t = 0.0
    while t <= stop_s:
        grown = start_v * math.exp(max(t - S.KICK_END_S, 0.0) / tau_s)
        times.append(t)
        values.append(saddle_v + sign * min(grown, 0.5))
        t += step_s
    return times, values


# Latch of two tanh transconductors


def test_tau_of_a_tanh_latch_matches_the_hand_value(tmp_path):
    # Each node has C = 10 fF, a load of gload = 50 uS to vmid and is driven from the
    # other node by -isat tanh(gm (v - vmid) / isat), whose slope at the saddle is gm =
    # 200 uS. The difference of the two nodes obeys C dx/dt = (gm - gload) x, so
    # tau = C / (gm - gload) = 10e-15 / 150e-6 = 66.667 ps.
    hand_ps = 10e-15 / (200e-6 - 50e-6) * 1e12
    print(f"tanh latch: tau by hand {hand_ps:.3f} ps, saddle at vmid 0.71234567 V")
    row = _tanh_latch(CASES / "tanh_latch.spice").run(tmp_path)
    print(f"  {row.status}: saddle {row.saddle_v:.6f} V, tau {row.tau_latch_ps:.3f} ps over "
          f"{row.window_points} points, {row.transients} transients")
    assert row.status == "measured", row.reason
    assert row.saddle_v == pytest.approx(0.71234567, abs=1e-6)
    assert row.tau_latch_ps == pytest.approx(hand_ps, rel=0.01)
    assert row.window_points >= S.MIN_POINTS


def test_a_latch_without_gain_is_missed(tmp_path):
    print("tanh latch with gm 20 uS below its load of 50 uS: one zero, no saddle")
    netlist = tmp_path / "monostable.spice"
    netlist.write_text((CASES / "tanh_latch.spice").read_text().replace("gm=200u", "gm=20u"))
    row = _tanh_latch(netlist).run(tmp_path)
    print(f"  {row.status}: {row.reason}")
    assert row.status == "missed"
    assert "no middle zero" in row.reason
    assert row.tau_latch_ps is None and row.saddle_v is None


# Forcing sweep


def test_middle_zero_of_three_is_interpolated():
    print("three zeros at 0.1, 0.79 and 1.7 V: the middle one")
    volts = [k * 0.002 for k in range(901)]
    currents = [(v - 0.1) * (v - 0.7905) * (v - 1.7) for v in volts]
    low, high, zero = S.middle_zero(volts, currents)
    print(f"  bracket {low:.3f} to {high:.3f} V, zero {zero:.6f} V")
    assert low < 0.7905 < high and high - low == pytest.approx(0.002)
    assert zero == pytest.approx(0.7905, abs=1e-6)


def test_sweep_with_no_middle_zero_fails():
    volts = [k * 0.002 for k in range(901)]
    for zeros_at in ((0.9,), (0.4, 1.2)):
        currents = [math.prod(v - z for z in zeros_at) for v in volts]
        print(f"  zeros at {zeros_at} V")
        with pytest.raises(S.SaddleError, match="no middle zero"):
            S.middle_zero(volts, currents)


def test_a_run_of_exact_zeros_is_one_zero_at_its_middle():
    volts = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert S.zeros(volts, [-1.0, 0.0, 0.0, 0.0, 1.0]) == [(0.0, 0.4, pytest.approx(0.2))]
    assert S.zeros(volts, [-1.0, 0.0, -1.0, -2.0, -3.0]) == []


# wrdata files


def test_wrdata_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vforce)\n 0.0e+00 1.5e-06\n 2.0e-03 -2.5e-06\n")
    found = S.read_wrdata(path, ("v-sweep", "i(vforce)"))
    assert found == {"v-sweep": [0.0, 2e-3], "i(vforce)": [1.5e-6, -2.5e-6]}


@pytest.mark.parametrize("text, match", [
    (" v-sweep  i(vforce)\n 0.0e+00 1.5e-06\n 2.0e-03 -2.5e-0#\n", "line 3"),
    (" v-sweep  i(vforce)\n 0.0e+00 1.5e-06\n 2.0e-03\n", "line 3"),
    (" v-sweep  i(vforce)\n 0.0e+00 1.5e-06\n 2.0e-03 nan\n", "line 3"),
    (" time  v(latch)\n 0.0e+00 1.5e-06\n 2.0e-03 2.5e-06\n", "columns"),
    (" v-sweep  i(vforce)\n 0.0e+00 1.5e-06\n", "fewer than 2"),
    ("", "empty"),
])
def test_garbled_wrdata_file_fails(tmp_path, text, match):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    print(f"  {text!r}")
    with pytest.raises(S.SaddleError, match=match):
        S.read_wrdata(path, ("v-sweep", "i(vforce)"))


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(S.SaddleError, match="cannot read"):
        S.read_wrdata(tmp_path / "absent.txt", ("v-sweep", "i(vforce)"))


# Fit window and slope


def test_slope_fit_returns_the_tau_of_an_exponential():
    for sign in (1.0, -1.0):
        times, values = _growth(72.2e-12, 0.79, sign)
        tau, points = S.slope_fit(times, values, 0.79, S.KICK_END_S)
        print(f"  growth {'up' if sign > 0 else 'down'}: tau {tau * 1e12:.6f} ps over "
              f"{points} points")
        assert tau == pytest.approx(72.2e-12, rel=1e-9)
        assert points == pytest.approx(math.log(100) * 72.2 / 0.5, abs=1)


def test_window_takes_its_limits_and_nothing_outside():
    saddle = 0.5
    inside = [10.0001e-6, 20e-6, 0.9999e-3]
    outside = [9.9999e-6, 1.0001e-3]
    times = [30e-12 + k * 1e-12 for k in range(5)] + [S.KICK_END_S - 1e-12]
    values = [saddle + d for d in (inside[0], -inside[1], outside[0], inside[2], -outside[1])]
    values.append(saddle + 100e-6)
    found = S.window(times, values, saddle, S.KICK_END_S)
    print(f"  window distances {[round(math.exp(x) * 1e6, 3) for _, x in found]} uV")
    assert [t for t, _ in found] == [times[0], times[1], times[3]]
    assert [math.exp(x) for _, x in found] == pytest.approx(inside, rel=1e-6)


def test_window_of_49_points_fails_and_50_passes():
    # Fifty samples 1 ps apart, just inside 10 uV and 1 mV, on tau = 49 ps / ln(99.9)
    tau = 49e-12 / math.log(99.9)
    times = [S.KICK_END_S + (k + 1) * 1e-12 for k in range(50)]
    values = [0.8 + 10.001e-6 * 99.9 ** (k / 49) for k in range(50)]
    with pytest.raises(S.SaddleError, match="49 samples"):
        S.slope_fit(times[:49] + [times[-1] + 1e-12], values[:49] + [0.9], 0.8, S.KICK_END_S)
    print("  49 samples fail")
    found, points = S.slope_fit(times, values, 0.8, S.KICK_END_S)
    print(f"  50 samples: tau {found * 1e12:.4f} ps, by construction {tau * 1e12:.4f} ps")
    assert points == 50
    assert found == pytest.approx(tau, rel=1e-6)


def test_a_saddle_that_moves_before_the_kick_fails():
    times = [12e-12, 15e-12, 18e-12, 25e-12]
    assert S.held(times, [0.8, 0.8 + 0.5e-6, 0.8 - 0.99e-6, 0.9], 0.8) == pytest.approx(0.99e-6)
    with pytest.raises(S.SaddleError, match="does not hold"):
        S.held(times, [0.8, 0.8 + 2e-6, 0.8, 0.8], 0.8)


# Probed netlist


def test_probe_subnode_becomes_the_last_port():
    text = (".subckt toy CLK D VGND VNB VPB VPWR\n+ Q w=1\nX1 m.t2 D VGND VNB nfet\n"
            ".ends toy\n")
    probed, name = S.probed_netlist(text, "toy", "m.t2")
    print(probed)
    assert name == "toy__probed"
    assert probed.splitlines()[0] == ".subckt toy__probed CLK D VGND VNB VPB VPWR Q m.t2 w=1"
    assert probed.splitlines()[-1] == ".ends toy__probed"
    with pytest.raises(S.SaddleError, match="no node"):
        S.probed_netlist(text, "toy", "m.t9")


# tau_latch measured again, and the gross check of a fitted tau


@pytest.mark.parametrize("moved, passed", [(0.49, True), (0.51, False), (-0.49, True),
                                           (-0.51, False)])
def test_tau_latch_measured_again_just_inside_and_past_the_tolerance(moved, passed):
    check = S.LatchCheck("c", "low", 72.22, 72.22 + moved, 0.5)
    print(f"  committed 72.22 ps, again {72.22 + moved:.2f} ps, tolerance 0.5 ps: {check.passed}")
    assert check.passed is passed


def test_tau_latch_measured_again_without_a_figure_fails():
    assert not S.LatchCheck("c", "low", None, 72.22, 0.5).passed
    assert not S.LatchCheck("c", "low", 72.22, None, 0.5).passed
    assert not S.LatchCheck("c", "low", 72.22, 72.22, None).passed


@pytest.mark.parametrize("fit, passed", [(1.49 * 72.0, True), (1.51 * 72.0, False),
                                         (72.0 / 1.49, True), (72.0 / 1.51, False)])
def test_a_fitted_tau_just_inside_and_past_a_factor_of_1_5_either_way(fit, passed):
    check = S.GrossCheck("c", "rise", fit, 72.0)
    print(f"  fit {fit:.2f} ps against tau_latch 72 ps: ratio {check.ratio:.3f}")
    assert check.passed is passed


def _results(tmp_path, monkeypatch, statuses):
    from wotau import characterise
    from wotau import results as files
    monkeypatch.setattr(characterise, "RESULTS", tmp_path)
    rows = []
    for edge, status in statuses.items():
        empty = {name: None for name in files.COLUMNS}
        fields = {**empty, "cell": "sky130_fd_sc_hd__dfxtp_1", "edge": edge, "status": status,
                  "reason": "made up for this test", "transients": 1, "processes": 1}
        rows.append(files.EdgeResult(**fields))
    files.write(files.results_path("tt_025C_1v80", tmp_path), rows,
                files.first_line("tests/test_saddle.py", "0000000"))


def test_an_edge_without_a_fit_is_listed_only_where_pending_names_it(tmp_path, monkeypatch):
    _results(tmp_path, monkeypatch, {"rise": "missed", "fall": "missed"})
    pending = tmp_path / "pending"
    pending.write_text("tau:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/fall  made up for this test\n")
    checks = S.gross("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1", 72.2, pending)
    listed = {c.edge: c.listed for c in checks}
    print(f"  listed {listed}")
    assert listed == {"rise": "", "fall": "tau:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/fall"}
    assert not any(c.passed for c in checks)


def test_the_gross_check_of_a_missing_results_file_or_pending_list_fails(tmp_path, monkeypatch):
    from wotau import characterise, pending
    monkeypatch.setattr(characterise, "RESULTS", tmp_path)
    (tmp_path / "pending").write_text("")
    checks = S.gross("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1", 72.2, tmp_path / "pending")
    assert [c.passed for c in checks] == [False, False] and "holds no row" in checks[0].reason
    with pytest.raises(pending.PendingError, match="cannot read"):
        S.gross("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1", 72.2, tmp_path / "absent")
