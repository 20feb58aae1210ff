"""Input pin capacitance: the figure reader, an ideal capacitor and dfxtp_1."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wotau import ROOT
from wotau.capacitance import capacitance_job, measure, pin_capacitances, subckt_ports
from wotau.corner import parse_name
from wotau.ngspice import Job, Result, SimulationError, render, run_job

DFF = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
DFF_LEVELS = {"CLK": {"D": 0}, "D": {"CLK": 0}}
TRANSITION_NS = 0.05


def made_up_result(figures: dict[str, float]) -> Result:
    return Result("made_up", figures, Path("made_up"), 1, 0.0, "")


# figure reader

def test_reader_keeps_rise_and_fall_apart():
    figures = {"cap_rise_clk": 1.9e-15, "cap_fall_clk": 1.7e-15,
               "cap_rise_d": 1.6e-15, "cap_fall_d": 1.8e-15}
    print("reading", figures)
    caps = pin_capacitances(made_up_result(figures), ["CLK", "D"])
    assert caps["CLK"] == pytest.approx((1.9e-3, 1.7e-3))
    assert caps["D"] == pytest.approx((1.6e-3, 1.8e-3))


def test_reader_fails_on_a_missing_figure():
    figures = {"cap_rise_clk": 1.9e-15, "cap_fall_clk": 1.7e-15, "cap_rise_d": 1.6e-15}
    print("reading without cap_fall_d")
    with pytest.raises(SimulationError, match="cap_fall_d missing"):
        pin_capacitances(made_up_result(figures), ["CLK", "D"])


@pytest.mark.parametrize("value", [0.0, -0.0, -1.7e-15])
def test_reader_fails_on_a_non_positive_figure(value):
    figures = {"cap_rise_clk": 1.9e-15, "cap_fall_clk": value}
    print("reading cap_fall_clk =", value)
    with pytest.raises(SimulationError, match="not positive"):
        pin_capacitances(made_up_result(figures), ["CLK"])


def test_reader_takes_the_smallest_positive_figure():
    figures = {"cap_rise_clk": 1e-21, "cap_fall_clk": 1.7e-15}
    print("reading cap_rise_clk = 1e-21")
    assert pin_capacitances(made_up_result(figures), ["CLK"])["CLK"] == pytest.approx((1e-9, 1.7e-3))


# job checks

def test_subckt_ports_follow_the_netlist(tmp_path):
    assert subckt_ports(ROOT / "netlists" / f"{DFF}.spice", DFF) == "CLK D VGND VNB VPB VPWR Q".split()
    split = tmp_path / "split.spice"
    split.write_text(".subckt cellx A B\n+ VGND VNB VPB VPWR Y\nR1 Y VGND 1k\n.ends\n")
    assert subckt_ports(split, "cellx") == "A B VGND VNB VPB VPWR Y".split()
    with pytest.raises(SimulationError, match="no .subckt celly"):
        subckt_ports(split, "celly")


@pytest.mark.parametrize("pins, levels, transition, load, message", [
    (["D"], {"D": {}}, 0.0, 0.0, "not positive"),
    (["D"], {"D": {}}, 0.05, -1e-6, "negative"),
    (["D"], {}, 0.05, 0.0, "no levels"),
    (["CLK", "D"], {"CLK": {"D": 0}, "D": {}}, 0.05, 0.0, "leave CLK undriven"),
    (["D"], {"D": {"CLK": 0.5}}, 0.05, 0.0, "not 0 or 1"),
    (["D"], {"D": {"VPWR": 1}}, 0.05, 0.0, "supply"),
    (["D"], {"D": {"SCE": 0}}, 0.05, 0.0, "not a port"),
    ([], {}, 0.05, 0.0, "no pins"),
])
def test_job_refuses_a_bad_request(pins, levels, transition, load, message):
    ports = "CLK D VGND VNB VPB VPWR Q".split()
    corner = parse_name(CORNER)
    print("building a job for", pins, levels, transition, load)
    with pytest.raises(ValueError, match=message):
        capacitance_job(DFF, ports, corner, "", Path("x.spice"), pins, levels, transition, load)


# ideal capacitors

def test_ideal_capacitors_come_back(tmp_path):
    netlist = tmp_path / "idealcap.spice"
    netlist.write_text(".subckt idealcap A B VGND VNB VPB VPWR Y\n"
                       "CA A VGND 2f\nCB B VGND 3f\nRY Y VGND 1k\n.ends\n")
    corner = parse_name(CORNER)
    pins = ["A", "B"]
    job = capacitance_job("idealcap", subckt_ports(netlist, "idealcap"), corner,
                          corner.model_header(), netlist, pins, {"A": {"B": 0}, "B": {"A": 1}},
                          TRANSITION_NS, 0.0)
    print("running", job.name, "in", tmp_path)
    caps = pin_capacitances(run_job(job, tmp_path), pins)
    print("measured (pF)", caps)
    assert caps["A"] == pytest.approx((0.002, 0.002), rel=0.01)
    assert caps["B"] == pytest.approx((0.003, 0.003), rel=0.01)


# extracted dfxtp_1

def test_dfxtp_1_pins_are_between_1_and_3_ff(tmp_path):
    print("measuring", DFF, "CLK and D at", CORNER, "in", tmp_path)
    caps, result = measure(DFF, CORNER, ["CLK", "D"], DFF_LEVELS, TRANSITION_NS, 0.0005, tmp_path)
    print("measured (pF)", caps, f"in {result.cpu_s:.2f} s CPU")
    for pin in ("CLK", "D"):
        rise, fall = caps[pin]
        assert 0.001 < rise < 0.003
        assert 0.001 < fall < 0.003


def test_written_dfxtp_1_pins_agree_with_an_ac_sweep(tmp_path):
    print("second simulation: small-signal C of each pin over its DC level, integrated and divided by VDD")
    library = parse_liberty((ROOT / "lib" / f"wotau_sky130_fd_sc_hd__{CORNER}.lib").read_text())
    cell = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == DFF)
    corner = parse_name(CORNER)
    netlist = ROOT / "netlists" / f"{DFF}.spice"
    for pin, held in (("CLK", "D"), ("D", "CLK")):
        deck = render(ROOT / "tests" / "cases" / "ac_capacitance.sp", pin=pin, held=held, cell=DFF,
                      header=corner.model_header(), netlist=str(netlist), vdd=f"{corner.vdd:g}",
                      steps=180, ports=" ".join(subckt_ports(netlist, DFF)))
        sweep = run_job(Job(f"ac_{pin}", deck, ["c_ac"]), tmp_path).figures["c_ac"] * 1e12
        group = next(g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == pin)
        for attribute in ("rise_capacitance", "fall_capacitance"):
            written = float(group[attribute])
            print(f"  {pin} {attribute}: Liberty {written * 1e3:.4f} fF, ac sweep {sweep * 1e3:.4f} fF")
            assert written == pytest.approx(sweep, rel=0.01)
