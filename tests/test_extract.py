"""Tests of wotau.extract."""

import pytest

from wotau import CELLS, ROOT
from wotau import extract, kit
from wotau.extract import ExtractError

DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_PORTS = "CLK D VGND VNB VPB VPWR Q"


def small_netlist(ports: str = KIT_PORTS, resistors: int = 1, cell: str = DFF) -> str:
    """A made-up extracted subckt: one transistor, `resistors` resistors, one capacitor."""
    lines = [
        "* made-up netlist",
        f".subckt {cell} {ports}",
        "X0 Q.t0 a_1#.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    ]
    lines += [f"R{i} Q.t0 Q 10.5" for i in range(resistors)]
    lines += ["C0 Q VNB 0.1f", ".ends"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ kit port order


def test_kit_port_order_is_the_kit_spice_line():
    assert extract.kit_port_order(DFF) == KIT_PORTS.split()
    assert extract.kit_port_order("sky130_fd_sc_hd__dfbbp_1") == [
        "CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


def test_unknown_cell_is_refused():
    with pytest.raises(ExtractError, match="unknown cell"):
        extract.kit_port_order("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(ExtractError, match="unknown cell"):
        extract.extract_cell("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(ExtractError, match="unknown cell"):
        extract.check_netlist(small_netlist(), "sky130_fd_sc_hd__nokit_1")


# ----------------------------------------------------------------- check_netlist


def test_check_netlist_passes_the_small_netlist():
    extract.check_netlist(small_netlist(), DFF)


def test_check_netlist_fails_on_empty_text():
    with pytest.raises(ExtractError, match="empty"):
        extract.check_netlist("", DFF)
    with pytest.raises(ExtractError, match="empty"):
        extract.check_netlist(" \n\n", DFF)


def test_check_netlist_fails_without_subckt():
    text = "* no subckt here\nX0 a b c d sky130_fd_pr__nfet_01v8\nR0 a b 1\n"
    with pytest.raises(ExtractError, match="no .subckt"):
        extract.check_netlist(text, DFF)


def test_check_netlist_needs_a_resistor():
    with pytest.raises(ExtractError, match="no resistor"):
        extract.check_netlist(small_netlist(resistors=0), DFF)
    extract.check_netlist(small_netlist(resistors=1), DFF)  # one resistor: just past


def test_check_netlist_fails_on_a_missing_port():
    with pytest.raises(ExtractError, match="missing VPB"):
        extract.check_netlist(small_netlist("CLK D VGND VNB VPWR Q"), DFF)


def test_check_netlist_fails_on_an_extra_port():
    with pytest.raises(ExtractError, match="extra Q_N"):
        extract.check_netlist(small_netlist(KIT_PORTS + " Q_N"), DFF)


def test_check_netlist_fails_on_ports_out_of_the_kit_order():
    with pytest.raises(ExtractError, match="order"):
        extract.check_netlist(small_netlist("D CLK VGND VNB VPB VPWR Q"), DFF)


def test_check_netlist_fails_on_a_second_subckt():
    text = small_netlist() + ".subckt other a b\nR0 a b 1\n.ends\n"
    with pytest.raises(ExtractError, match="expected one"):
        extract.check_netlist(text, DFF)


def test_check_netlist_fails_on_a_subckt_of_another_name():
    text = small_netlist().replace(f".subckt {DFF}", ".subckt sky130_fd_sc_hd__dfxtp_4")
    with pytest.raises(ExtractError, match="named"):
        extract.check_netlist(text, DFF)


# ----------------------------------------------------------------- reorder_ports


def test_reorder_ports_gives_the_kit_order():
    shuffled = small_netlist("Q VPWR D VNB CLK VGND VPB")
    text = extract.reorder_ports(shuffled, DFF)
    assert f".subckt {DFF} {KIT_PORTS}\n" in text
    extract.check_netlist(text, DFF)


def test_reorder_ports_joins_continuation_lines():
    shuffled = small_netlist("Q VPWR D VNB\n+ CLK VGND VPB")
    assert f".subckt {DFF} {KIT_PORTS}\n" in extract.reorder_ports(shuffled, DFF)


def test_reorder_ports_refuses_a_different_port_set():
    with pytest.raises(ExtractError, match="missing CLK"):
        extract.reorder_ports(small_netlist("Q VPWR D VNB VGND VPB"), DFF)
    with pytest.raises(ExtractError, match="extra SCE"):
        extract.reorder_ports(small_netlist("SCE " + KIT_PORTS), DFF)


# ------------------------------------------------------------- Magic runs failing


def test_missing_mag_raises_before_magic_starts(tmp_path, monkeypatch):
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic was started")

    monkeypatch.setattr(extract.subprocess, "run", no_magic)
    empty = tmp_path / "mag"
    empty.mkdir()
    with pytest.raises(ExtractError, match="no layout"):
        extract.extract_cell(DFF, out_dir=tmp_path / "out", run_root=tmp_path / "run", mag_dir=empty)
    assert not (tmp_path / "run").exists()
    assert not (tmp_path / "out").exists()


def test_magic_exiting_non_zero_raises_with_the_run_folder(tmp_path, monkeypatch):
    extract.magic_version(extract.MAGIC)  # the real version, cached, for the header
    monkeypatch.setattr(extract, "magic_version", lambda magic=None: "8.3.629")
    monkeypatch.setattr(extract, "MAGIC", "false")
    with pytest.raises(ExtractError, match="exited with status 1") as err:
        extract.extract_cell(DFF, out_dir=tmp_path / "out", run_root=tmp_path / "run")
    assert str(tmp_path / "run" / DFF) in str(err.value)
    assert not (tmp_path / "out").exists()


def test_garbled_mag_raises(tmp_path):
    mags = tmp_path / "mag"
    mags.mkdir()
    (mags / f"{DFF}.mag").write_text("not a magic layout\n<< garbled\n")
    with pytest.raises(ExtractError) as err:
        extract.extract_cell(DFF, out_dir=tmp_path / "out", run_root=tmp_path / "run", mag_dir=mags)
    assert str(tmp_path / "run" / DFF) in str(err.value)
    assert not (tmp_path / "out" / f"{DFF}.spice").exists()


# --------------------------------------------------------- real run, committed files


def test_real_extraction_of_dfxtp_1_equals_the_committed_netlist(tmp_path):
    path = extract.extract_cell(DFF, out_dir=tmp_path / "out", run_root=tmp_path / "run")
    committed = ROOT / "netlists" / f"{DFF}.spice"
    assert path.read_bytes() == committed.read_bytes()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlist_passes_and_names_its_generator(cell):
    text = (ROOT / "netlists" / f"{cell}.spice").read_text()
    extract.check_netlist(text, cell)
    first = text.splitlines()[0]
    assert first == extract.header_line(cell, extract.magic_version())
    assert first.startswith("* Generated by wotau extract (Magic ")
    assert str(kit.pdk_root()) not in text  # no absolute path


# ------------------------------------------------------------ capacitor placement

CASES = ROOT / "tests" / "cases" / "extraction"
PAIR_RULE = {"signal": "extracted", "rail": "extracted", "well": "shorted"}


def pair_inputs(conly: str | None = None):
    runs = {"extracted": ((CASES / "pair.spice").read_text(), (CASES / "pair.res.ext").read_text())}
    return runs, conly if conly is not None else (CASES / "pair.conly.spice").read_text()


def test_placement_of_the_pair_matches_a_hand_calculation():
    runs, conly = pair_inputs()
    body, figures = extract.rc_netlist(runs, conly, "pair", PAIR_RULE)
    placed = {(a, b): round(value, 9) for a, b, value in figures["placed"]}
    print("placed", placed)
    # A has subnode weights 10, 60 and 30 aF; B has 5 and 15; VGND has 0 and 8.
    assert placed == {
        ("A", "VGND"): 0.02, ("A.n0", "VGND"): 0.12, ("A.t0", "VGND"): 0.06,
        ("A", "B.t1"): 0.01, ("A.n0", "B.t1"): 0.06, ("A.t0", "B.t1"): 0.03,
        ("B.t0", "VNB"): 0.0125, ("B.t1", "VNB"): 0.0375,
        ("VGND.t0", "VNB"): 2.0,
    }
    assert body[0].split()[:5] == ["X0", "A.t0", "B.t0", "VGND.t0", "VNB"]
    assert [line for line in body if line.startswith("R")] == [
        "R0 A A.n0 10", "R1 A.n0 A.t0 20", "R2 B.t0 B.t1 30", "R3 VGND VGND.t0 5"]
    assert not [line for line in body if line.startswith("C") and "0.9f" in line]


def test_heaviest_subnode_in_both_orders():
    assert extract.heaviest(["B.t0", "B.t1"], {"B.t0": 5, "B.t1": 15}) == "B.t1"
    assert extract.heaviest(["B.t1", "B.t0"], {"B.t0": 15, "B.t1": 5}) == "B.t0"


def test_capacitance_check_bound_just_inside_and_just_past():
    runs, conly = pair_inputs()
    _, figures = extract.rc_netlist(runs, conly, "pair", PAIR_RULE)
    caps, nets = figures["caps"], figures["node_nets"]

    def with_extra(a: str, b: str, extra: float):
        return [*figures["placed"], (a, b, extra)]

    # 0.2 fF coupling: the 0.005 fF floor is the larger bound
    assert not extract.capacitance_misses(with_extra("A", "VGND", 0.0049), nets, caps)
    misses = extract.capacitance_misses(with_extra("A", "VGND", 0.0051), nets, caps)
    print("\n".join(misses))
    assert any(m.startswith("coupling A to VGND") for m in misses)
    # 2 fF coupling: 0.5% (0.01 fF) is the larger bound
    assert not extract.capacitance_misses(with_extra("VGND.t0", "VNB", 0.0099), nets, caps)
    assert any(m.startswith("coupling VGND to VNB")
               for m in extract.capacitance_misses(with_extra("VGND.t0", "VNB", 0.0101), nets, caps))
    assert any(m.startswith("coupling VGND to VNB")
               for m in extract.capacitance_misses(with_extra("VGND.t0", "VNB", -0.0101), nets, caps))


def test_a_net_missing_from_the_c_only_netlist_fails():
    runs, conly = pair_inputs()
    without_b = "\n".join(line for line in conly.splitlines() if "B#" not in line)
    with pytest.raises(ExtractError, match="node B.t[01] belongs to no net of the C-only extraction"):
        extract.rc_netlist(runs, without_b, "pair", PAIR_RULE)


def test_a_garbled_capacitor_value_fails():
    runs, conly = pair_inputs()
    with pytest.raises(ExtractError, match="garbled"):
        extract.rc_netlist(runs, conly.replace("0.1f", "0.1xf"), "pair", PAIR_RULE)
    with pytest.raises(ExtractError, match="not in fF"):
        extract.rc_netlist(runs, conly.replace("0.1f", "0.1p"), "pair", PAIR_RULE)


def test_capacitor_order_and_terminal_order_do_not_change_the_netlist():
    runs, conly = pair_inputs()
    lines = conly.splitlines()
    caps = [line for line in lines if line.startswith("C")]
    swapped = [" ".join([f.split()[0], f.split()[2], f.split()[1], f.split()[3]]) for f in caps]
    other = [line for line in lines if not line.startswith("C")]
    shuffled = "\n".join(other[:-1] + swapped[::-1] + other[-1:]) + "\n"
    one = extract._canonical_body(extract.rc_netlist(runs, conly, "pair", PAIR_RULE)[0])
    two = extract._canonical_body(extract.rc_netlist(runs, shuffled, "pair", PAIR_RULE)[0])
    assert one == two


# ------------------------------------------------------------ the resistor rule

def test_the_continuous_models_hold_their_source_and_drain_resistance():
    for model, holds in (("sky130_fd_pr__nfet_01v8", True), ("sky130_fd_pr__pfet_01v8_hvt", True),
                         ("sky130_fd_pr__special_nfet_01v8", False)):
        print(model, extract.holds_sd_resistance(model))
        assert extract.holds_sd_resistance(model) is holds


def test_a_model_without_defaults_or_file_fails(monkeypatch):
    with pytest.raises(ExtractError, match="no model file"):
        extract._model_text("sky130_fd_pr__nokit_01v8")
    extract.holds_sd_resistance.cache_clear()
    monkeypatch.setattr(extract, "_model_text", lambda model: (
        f".subckt {model} d g s b\n.param l = 1 w = 1 nrs = 0\nM0 d g s b nmos\n"))
    with pytest.raises(ExtractError, match="no default nrd"):
        extract.holds_sd_resistance("sky130_fd_pr__nokit_01v8")
    extract.holds_sd_resistance.cache_clear()


def test_bare_nets_are_those_of_a_model_with_no_source_or_drain_resistance():
    runs, conly = pair_inputs()
    rule = {**PAIR_RULE, "bare": dict(PAIR_RULE)}
    _, figures = extract.rc_netlist(runs, conly, "pair", rule)
    print("bare nets", figures["bare"])
    assert figures["bare"] == ["A", "B"]
