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


def test_capacitor_order_and_terminal_order_do_not_change_the_netlist():
    head = [f".subckt {DFF} Q VPWR D VNB CLK VGND VPB",
            "X0 Q.t0 a_1#.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "R0 Q.t0 Q 10.5"]
    one = head + ["C0 VPWR Q 0.11f", "C1 Q VNB 0.12f", "C2 a_1#.t0 VNB 0.02f", ".ends"]
    two = head + ["C0 a_1#.t0 VNB 0.02f", "C1 Q VPWR 0.11f", "C2 Q VNB 0.12f", ".ends"]
    a = extract._postprocess("\n".join(one) + "\n", DFF, "8.3.629")
    b = extract._postprocess("\n".join(two) + "\n", DFF, "8.3.629")
    assert a == b
    assert a.splitlines()[1] == f".subckt {DFF} {KIT_PORTS}"
    assert a.splitlines()[-4:] == ["C0 Q VNB 0.12f", "C1 Q VPWR 0.11f", "C2 VNB a_1#.t0 0.02f",
                                   f".ends {DFF}"]
    extract.check_netlist(a, DFF)
