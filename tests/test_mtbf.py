"""MTBF arithmetic in log space, without ngspice."""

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


def _liberty(tmp_path, text):
    from wotau import ROOT
    source = (ROOT / "lib" / "wotau_sky130_fd_sc_hd__ss_125C_1v62.lib").read_text()
    path = tmp_path / "x.lib"
    path.write_text(text(source))
    return path


def test_constants_read_from_the_written_liberty():
    from wotau import ROOT
    found = B.constants_from_liberty(ROOT / "lib" / "wotau_sky130_fd_sc_hd__ss_125C_1v62.lib",
                                     "ss_125C_1v62", CELL)
    print(f"  {found}")
    assert set(found) == {"rise", "fall"} and found["rise"].tau_ps != found["fall"].tau_ps


def test_a_missing_or_garbled_attribute_in_the_liberty_fails(tmp_path):
    import re
    print("tau of D rising garbled, then both edges' attributes of dfxtp_1 removed, then D falling's alone")
    garbled = _liberty(tmp_path, lambda s: s.replace("wotau_tau_rise : 122.", "wotau_tau_rise : x122.", 1))
    with pytest.raises(B.MtbfError, match="is not a number"):
        B.constants_from_liberty(garbled, "ss_125C_1v62", CELL)

    def strip(text, names):
        head, cell = text.split('cell ("sky130_fd_sc_hd__dfxtp_1")', 1)
        cell, rest = cell.split('\n  cell ("', 1)
        cell = re.sub(rf"\n    (?:{names}) : [^\n]*", "", cell)
        return head + 'cell ("sky130_fd_sc_hd__dfxtp_1")' + cell + '\n  cell ("' + rest
    bare = _liberty(tmp_path, lambda s: strip(s, "wotau_tau_rise|wotau_t0_rise|wotau_tau_fall|"
                                                 "wotau_t0_fall|wotau_condition"))
    with pytest.raises(B.MtbfError, match="carries no wotau_tau"):
        B.constants_from_liberty(bare, "ss_125C_1v62", CELL)
    one = _liberty(tmp_path, lambda s: strip(s, "wotau_tau_fall|wotau_t0_fall"))
    with pytest.raises(B.MtbfError, match="no tau or T0 of D fall"):
        B.constants_from_liberty(one, "ss_125C_1v62", CELL)
    with pytest.raises(B.MtbfError, match="cannot read"):
        B.constants_from_liberty(tmp_path / "none.lib", "ss_125C_1v62", CELL)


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
    assert cli.main(["mtbf", "--corner", "ss_125C_1v62", "--clock-hz", "1e9", "--data-hz",
                     "1e8", "--stages", "1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "D rise tau 122.946 ps" in out and "(D " in out


def test_a_chain_of_one_cell_twice_equals_its_two_stage_row(capsys, tmp_path):
    from wotau import cli
    print("--chain dfxtp_1 dfxtp_1 against --cell dfxtp_1 at two stages")
    words = ["mtbf", "--corner", "ss_125C_1v62", "--stages", "2"]
    assert cli.main([*words, "--chain", "dfxtp_1", "dfxtp_1", "--csv", str(tmp_path / "a.csv")]) == 0
    assert cli.main([*words, "--cell", "dfxtp_1", "--csv", str(tmp_path / "b.csv")]) == 0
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
