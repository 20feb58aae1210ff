"""MTBF arithmetic in log space, without ngspice."""

import dataclasses
import math

import pytest

from wotau import mtbf as B

# The parameters of the document titled "Metastability", section on the claims that ran
# when the page loaded: tau 200 ps, T0 100 ps and a 500 MHz clock are stated there. The
# claims fix only ln(T0 fc fd) + c / tau, where the first flip-flop settles for a period
# less c; a data rate of 1 MHz and c = 100 ps reproduce every claim to its printed digits,
# so they are inferred, not read.
TAU, T0, FC, FD, C = 200.0, 100.0, 500e6, 1e6, 100.0
PERIOD = 1e12 / FC
CELL = "sky130_fd_sc_hd__dfxtp_1"


def seed_chain(n, period=PERIOD, tau=TAU):
    return B.chain([(CELL, tau)] * n, period - C, period)


def seed_ln(n, period=PERIOD, fc=FC, devices=1, tau=TAU):
    return B.ln_mtbf(seed_chain(n, period, tau), T0, fc, FD, devices)


# The seed page's claims, row by row


def test_each_extra_flip_flop_multiplies_mtbf_by_the_same_factor():
    gains = [seed_ln(n + 1) - seed_ln(n) for n in range(1, 6)]
    print(f"  gains a stage: {[round(B.log10_s(g), 4) for g in gains]} decades (page: 10^4.34)")
    assert B.log10_s(gains[0]) == pytest.approx(4.34, abs=0.005)
    assert max(gains) - min(gains) < 1e-9


@pytest.mark.parametrize("n, shown", [(1, "0.267 s"), (2, "1.63 hours"), (4, "9.05e+04 years")])
def test_one_flip_flop_fails_in_a_fraction_of_a_second_where_four_last_ninety_thousand_years(n, shown):
    print(f"  {n} stage(s): {B.display(seed_ln(n))} (page: {shown})")
    assert B.display(seed_ln(n)) == shown


def test_solving_backwards_returns_the_settling_time_it_started_from():
    for n in range(1, 6):
        settle = n * PERIOD - C
        back = B.settling_ps(seed_ln(n), TAU, T0, FC, FD)
        print(f"  {n} stage(s): {settle} ps there and {back:.9f} ps back")
        assert back == pytest.approx(settle, abs=1e-6)


def test_no_number_of_stages_makes_it_impossible_only_rarer():
    for n in (1, 10, 100, 1000):
        value = seed_ln(n)
        assert math.isfinite(value) and B.display(value) != "inf"


def test_a_million_devices_divide_the_time_by_a_million():
    one, fleet = seed_ln(3), seed_ln(3, devices=1e6)
    print(f"  one device {B.display(one)}, a million {B.display(fleet)} (page: 4.11 years, 2.16 minutes)")
    assert B.display(one) == "4.11 years"
    assert math.exp(fleet) / 60 == pytest.approx(2.16, abs=0.005)
    assert one - fleet == pytest.approx(math.log(1e6), rel=1e-12)


def test_doubling_the_clock_loses_far_more_than_a_factor_of_2():
    slow, fast = seed_ln(2), seed_ln(2, period=1000.0, fc=1e9)
    print(f"  500 MHz {B.display(slow)}, 1 GHz {B.display(fast)} (page: 1.63 hours, 0.134 s); "
          f"a loss of 10^{B.log10_s(slow - fast):.2f}")
    assert B.display(fast) == "0.134 s"
    assert B.log10_s(slow - fast) == pytest.approx(4.6, abs=0.05)


def test_tau_10_ps_with_an_exponent_of_990_is_a_finite_logarithm_not_infinity():
    stages = [B.Stage(CELL, 10.0, 9900.0)]
    value = B.ln_mtbf(stages, T0, FC, FD)
    assert math.isfinite(value), f"ln MTBF {value}, not a finite logarithm"
    print(f"  ln MTBF {value:.3f}, shown as {B.display(value)} (page: 10^425 s)")
    assert value == pytest.approx(990 - math.log(100e-12 * FC * FD))
    assert B.display(value) == "10^425.25 s"


# Chains, fleets, designs and the backward solve on unequal inputs


def test_a_mixed_chain_by_hand():
    print("dfrtp_2 (tau 150 ps, 1500 ps) then dfxtp_1 (tau 120 ps, 1800 ps), T0 30 ps of the "
          "first, 100 MHz clock, 10 MHz data: 10 + 15 - ln(30e-12 x 1e8 x 1e7) = 25 - 10.309 = 14.691")
    stages = [B.Stage("sky130_fd_sc_hd__dfrtp_2", 150.0, 1500.0),
              B.Stage("sky130_fd_sc_hd__dfxtp_1", 120.0, 1800.0)]
    value = B.ln_mtbf(stages, 30.0, 1e8, 1e7)
    assert value == pytest.approx(14.6911, abs=1e-4), f"ln MTBF {value:.4f}, by hand 14.6911"
    assert value == pytest.approx(25.0 - math.log(30e-12 * 1e8 * 1e7), abs=1e-12)


def test_the_fleet_divides_the_mtbf_by_its_size():
    one = seed_ln(2)
    for devices in (10, 1000):
        assert seed_ln(2, devices=devices) == pytest.approx(one - math.log(devices), abs=1e-12), \
            f"a fleet of {devices} gave ln MTBF {seed_ln(2, devices=devices):.4f}, one device {one:.4f}"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_edge_is_the_smaller_mtbf_in_both_orders(order):
    values = dict([("rise", 30.5), ("fall", 29.5)][::order])
    assert B.worse_edge(values) == "fall", f"worse edge {B.worse_edge(values)} of {values}"


@pytest.mark.parametrize("order", [1, -1])
def test_a_design_fails_as_often_as_its_crossings_added_in_both_orders(order):
    values = [math.log(100.0), math.log(300.0)][::order]
    print("crossings of 100 s and 300 s: 1/100 + 1/300 = 1/75, so 75 s")
    assert math.exp(B.design_ln_mtbf(values)) == pytest.approx(75.0, rel=1e-12)
    print("and past the range of a double: 10^500 and 10^400 s give about 10^400 s")
    big = B.design_ln_mtbf([500 * math.log(10), 400 * math.log(10)][::order])
    assert B.log10_s(big) == pytest.approx(400.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_backward_solve_on_unequal_inputs_in_both_orders(order):
    targets = [math.log(3.15e7), math.log(3.15e9)][::order]
    for target in targets:
        t = B.settling_ps(target, 150.0, 30.0, 1e8, 1e7)
        back = B.ln_mtbf([B.Stage(CELL, 150.0, t)], 30.0, 1e8, 1e7)
        assert back == pytest.approx(target, abs=1e-9)
    longer = B.settling_ps(math.log(3.15e9), 150.0, 30.0, 1e8, 1e7)
    shorter = B.settling_ps(math.log(3.15e7), 150.0, 30.0, 1e8, 1e7)
    print(f"  a year: {shorter:.2f} ps; a hundred years: {longer:.2f} ps")
    assert longer - shorter == pytest.approx(150.0 * math.log(100.0), abs=1e-9)


def test_display_in_each_unit_and_past_a_double_on_both_sides():
    assert B.display(math.log(12.5)) == "12.5 s"
    assert B.display(math.log(7200.0)) == "2 hours"
    assert B.display(math.log(3 * B.SECONDS_PER_YEAR)) == "3 years"
    assert B.display(800 * math.log(10)) == "10^800.00 s"
    assert B.display(-800 * math.log(10)) == "10^-800.00 s"
    with pytest.raises(B.MtbfError, match="not finite"):
        B.display(math.inf)


# Inputs that no MTBF comes from


@pytest.mark.parametrize("field, value", [("tau", 0.0), ("tau", -5.0), ("t0", 0.0),
                                          ("fc", -1.0), ("fd", 0.0), ("devices", 0),
                                          ("t0", math.nan), ("fc", math.inf)])
def test_a_non_positive_or_non_finite_input_fails_with_a_clear_message(field, value):
    args = dict(tau=150.0, t0=30.0, fc=1e8, fd=1e7, devices=1)
    args[field] = value
    with pytest.raises(B.MtbfError, match="positive finite"):
        B.ln_mtbf([B.Stage(CELL, args["tau"], 1000.0)], args["t0"], args["fc"], args["fd"],
                  args["devices"])


def test_an_empty_chain_or_design_fails():
    with pytest.raises(B.MtbfError, match="at least one stage"):
        B.ln_mtbf([], 30.0, 1e8, 1e7)
    with pytest.raises(B.MtbfError, match="at least one crossing"):
        B.design_ln_mtbf([])


# Constants from a Liberty

SS = "ss_125C_1v62"

# Made-up constants of dfxtp_1 at SS, written into a scratch Liberty. Both edges sign off on
# tau_latch, above either fit's tau, with T0 from the line through the deepest step.
TAU_LATCH = 124.0
TAU_SLAVE = 120.5
SIGNED_OFF = {"rise": B.EdgeConstants(124.0, 26.5, 118.5, 40.25),
              "fall": B.EdgeConstants(124.0, 22.75, 121.25, 30.5)}


def _committed(corner=SS):
    from wotau import ROOT
    return ROOT / "lib" / f"wotau_sky130_fd_sc_hd__{corner}.lib"


def _result_row(edge, constants):
    from wotau.results import EdgeResult
    return EdgeResult(
        cell=CELL, edge=edge, status="fitted", reason="", t_b_s=3.5e-11,
        tau_ps=constants.tau_fit_ps, t0_ps=constants.t0_fit_ps, a_ps=-2100.5, tcq_nom_ps=402.25,
        side="new", fit_from_s=1e-12, fit_to_s=1e-16, points=17, rms_ps=2.5, decision_s=4.2e-9,
        pilot_tau_ps=120.0, slew_ps=50.0, load_ff=2.0, t_w_ps=260.5, p0=0.1, window_10pct_ps=80.0,
        transients=90, processes=3, floor_k=22, tau_latch_ps=TAU_LATCH, tau_s_ps=constants.tau_ps,
        a_s_ps=-2250.75, t0_s_ps=constants.t0_ps, tau_slave_ps=TAU_SLAVE, high_s=3.75e-10,
        a_low_ps=-2300.5)


@pytest.fixture
def written_liberty(tmp_path, monkeypatch, capsys):
    """The committed SS Liberty written again with SIGNED_OFF as dfxtp_1's constants."""
    from wotau import characterise, results
    monkeypatch.setattr(characterise, "RESULTS", tmp_path)
    results.write(results.results_path(SS, tmp_path),
                  [_result_row(edge, constants) for edge, constants in SIGNED_OFF.items()],
                  "# Generated by tests/test_mtbf.py at commit 0000000; do not edit")
    path, _ = characterise.rewrite(SS, _committed(), tmp_path / "lib", f"wotau liberty --corner {SS}")
    capsys.readouterr()
    return path


def _liberty(tmp_path, source, text):
    path = tmp_path / "x.lib"
    path.write_text(text(source.read_text()))
    return path


#: A cell with both data edges fitted in the committed Liberty of SS
BOTH_EDGES = "sky130_fd_sc_hd__dfrtp_2"


def test_constants_read_from_the_written_liberty():
    from wotau import CELLS, liberty
    print(f"dfrtp_2's constants in the committed Liberty of {SS}")
    found = B.constants_from_liberty(_committed(), SS, BOTH_EDGES)
    print(f"  {found}")
    assert set(found) == {"rise", "fall"}
    assert found["rise"].tau_fit_ps != found["fall"].tau_fit_ps
    (cell,) = [m for m in liberty.read_measured(_committed(), SS, CELLS) if m.name == BOTH_EDGES]
    meta = cell.metastability
    for edge, constants in found.items():
        assert constants.tau_ps == max(constants.tau_fit_ps, meta.tau_latch_ps, meta.tau_slave_ps)
        assert f"high for {meta.high_ps:g} ps or longer" in constants.condition


def test_constants_carry_the_sign_off_figures_and_the_fits_beside(written_liberty):
    print("dfxtp_1's sign-off and fitted constants read back from a scratch Liberty")
    found = B.constants_from_liberty(written_liberty, SS, CELL)
    for edge in B.EDGES:
        print(f"  D {edge}: {found[edge].describe()}")
    condition = ("tau and T0 in ps; CLK and D transition 50 ps; Q load 2 fF; sign-off with "
                 "CLK held high, or high for 375 ps or longer and then low")
    assert found == {edge: dataclasses.replace(constants, condition=condition)
                     for edge, constants in SIGNED_OFF.items()}


def test_constants_describe_the_fit_only_where_it_is_known():
    print("constants from a Liberty, then from the command line")
    assert SIGNED_OFF["rise"].describe() == ("tau 124 ps, T0 26.5 ps (fit tau 118.5 ps, "
                                             "T0 40.25 ps)")
    assert B.EdgeConstants(200.0, 100.0).describe() == "tau 200 ps, T0 100 ps"


def test_a_missing_or_garbled_attribute_in_the_liberty_fails(tmp_path, written_liberty):
    import re
    print("tau of D rising garbled, then both edges' attributes of dfxtp_1 removed, then D "
          "falling's alone, then D falling's fit alone")
    garbled = _liberty(tmp_path, written_liberty,
                       lambda s: s.replace("wotau_tau_rise : 124;", "wotau_tau_rise : x124;", 1))
    with pytest.raises(B.MtbfError, match="is not a number"):
        B.constants_from_liberty(garbled, SS, CELL)

    def strip(text, names):
        head, cell = text.split('cell ("sky130_fd_sc_hd__dfxtp_1")', 1)
        cell, rest = cell.split('\n  cell ("', 1)
        stripped = re.sub(rf"\n    (?:{names}) : [^\n]*", "", cell)
        assert stripped != cell
        return head + 'cell ("sky130_fd_sc_hd__dfxtp_1")' + stripped + '\n  cell ("' + rest
    bare = _liberty(tmp_path, written_liberty, lambda s: strip(s, r"wotau_\w+"))
    with pytest.raises(B.MtbfError, match="carries no wotau_tau"):
        B.constants_from_liberty(bare, SS, CELL)
    one = _liberty(tmp_path, written_liberty,
                   lambda s: strip(s, "wotau_tau_fall|wotau_t0_fall|wotau_tau_fit_fall|"
                                      "wotau_t0_fit_fall"))
    with pytest.raises(B.MtbfError, match="no tau or T0 of D fall"):
        B.constants_from_liberty(one, SS, CELL)
    no_fit = _liberty(tmp_path, written_liberty,
                      lambda s: strip(s, "wotau_tau_fit_fall|wotau_t0_fit_fall"))
    with pytest.raises(B.MtbfError, match="not given together"):
        B.constants_from_liberty(no_fit, SS, CELL)
    with pytest.raises(B.MtbfError, match="cannot read"):
        B.constants_from_liberty(tmp_path / "none.lib", SS, CELL)


# The command


def test_the_command_prints_the_seed_page_rows_from_constants_on_the_command_line(capsys, tmp_path):
    from wotau import cli
    out_csv = tmp_path / "m.csv"
    code = cli.main(["mtbf", "--tau", "200", "200", "--t0", "100", "100", "--clock-hz", "500e6",
                     "--data-hz", "1e6", "--first-budget-ps", "1900", "--stages", "4",
                     "--fleet-stages", "3", "--devices", "1", "1e6", "--csv", str(out_csv)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    for shown in ("0.267 s", "1.63 hours", "4.11 years", "9.05e+04 years"):
        assert shown in out
    rows = out_csv.read_text().splitlines()
    assert rows[0] == "table,flip_flops,devices,settling_ps,worse_edge,ln_mtbf_s,log10_mtbf_s"
    assert len(rows) == 1 + 4 + 2 + 1


def test_the_command_reads_the_worse_edge_from_a_liberty(capsys):
    from wotau import cli
    assert cli.main(["mtbf", "--corner", "ss_125C_1v62", "--cell", "dfrtp_2", "--clock-hz",
                     "1e9", "--data-hz", "1e8", "--stages", "1"]) == 0
    out = capsys.readouterr().out
    print(out)
    found = B.constants_from_liberty(_committed(), SS, BOTH_EDGES)
    assert f"D rise tau {found['rise'].tau_ps:g} ps" in out and "(D " in out


def _mtbf_csv(tmp_path, library, *words):
    import csv
    from wotau import cli
    out_csv = tmp_path / "m.csv"
    code = cli.main(["mtbf", "--corner", SS, "--lib", str(library), "--cell", "dfxtp_1",
                     *words, "--csv", str(out_csv)])
    assert code == 0
    with out_csv.open() as stream:
        return list(csv.DictReader(stream))


def test_the_command_signs_off_with_the_sign_off_constants(tmp_path, written_liberty, capsys):
    print("one dfxtp_1 at 200 MHz (5000 ps to settle) and 10 MHz data, from a scratch Liberty")
    rows = _mtbf_csv(tmp_path, written_liberty, "--clock-hz", "2e8", "--data-hz", "1e7",
                     "--stages", "1", "--fleet-stages", "1", "--devices", "1")
    out = capsys.readouterr().out
    (row,) = [r for r in rows if r["table"] == "chain"]

    # Work both edges by hand, on the sign-off figures and on the fit's
    def by_hand(tau_ps, t0_ps):
        return 5000.0 / tau_ps - math.log(t0_ps * 1e-12 * 2e8 * 1e7)

    signed = {edge: by_hand(c.tau_ps, c.t0_ps) for edge, c in SIGNED_OFF.items()}
    fitted = {edge: by_hand(c.tau_fit_ps, c.t0_fit_ps) for edge, c in SIGNED_OFF.items()}
    with capsys.disabled():
        print(f"  by hand, sign-off: D rise 5000/124 - ln(26.5e-12 x 2e8 x 1e7) = "
              f"{signed['rise']:.6f}, D fall {signed['fall']:.6f}")
        print(f"  by hand, the fit's: D rise {fitted['rise']:.6f}, D fall {fitted['fall']:.6f}")
        print(f"  the command: D {row['worse_edge']}, ln MTBF {float(row['ln_mtbf_s']):.6f}")
    assert row["worse_edge"] == "rise" and min(fitted, key=fitted.get) == "fall"
    assert float(row["ln_mtbf_s"]) == pytest.approx(signed["rise"], rel=1e-12)
    assert abs(signed["rise"] - min(fitted.values())) > 0.5
    assert "D rise tau 124 ps, T0 26.5 ps" in out


def test_the_command_prints_the_fits_constants_beside_the_sign_off_ones(tmp_path,
                                                                       written_liberty, capsys):
    _mtbf_csv(tmp_path, written_liberty, "--stages", "1")
    (line,) = [text for text in capsys.readouterr().out.splitlines()
               if text.startswith(f"  {CELL}:")]
    print(line)
    for figure in ("124", "26.5", "118.5", "40.25", "22.75", "121.25", "30.5"):
        assert f" {figure} ps" in line, figure


def test_a_chain_of_one_cell_twice_equals_its_two_stage_row(capsys, tmp_path):
    from wotau import cli
    print("--chain dfrtp_2 dfrtp_2 against --cell dfrtp_2 at two stages")
    words = ["mtbf", "--corner", "ss_125C_1v62", "--stages", "2"]
    assert cli.main([*words, "--chain", "dfrtp_2", "dfrtp_2", "--csv", str(tmp_path / "a.csv")]) == 0
    assert cli.main([*words, "--cell", "dfrtp_2", "--csv", str(tmp_path / "b.csv")]) == 0
    chained = (tmp_path / "a.csv").read_text().splitlines()
    single = (tmp_path / "b.csv").read_text().splitlines()
    print(f"  {chained[2]}")
    assert chained[2] == single[2] and chained[2].startswith("chain,2,")


@pytest.mark.parametrize("words, message", [
    (["--tau", "200", "-1", "--t0", "100", "100"], "positive finite"),
    (["--tau", "200", "200"], "come together"),
    ([], "give --corner"),
    (["--tau", "200", "200", "--t0", "100", "100", "--clock-hz", "0"], "positive finite"),
])
def test_the_command_refuses_bad_input_with_exit_2(capsys, words, message):
    from wotau import cli
    assert cli.main(["mtbf", *words]) == 2
    assert message in capsys.readouterr().err
