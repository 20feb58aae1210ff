"""Latch loops of an extracted cell."""

import pytest

from wotau import CELLS, ROOT, latch

# A master loop fed from D through a pass device, and a slave loop behind it
MASTER = """\
X1 m D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 m.t1 CLK.t0 a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 mb m.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 mb m.t3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 m mb.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 m mb.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
"""
SLAVE = """\
X7 s mb.t3 p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 sb s.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 sb s.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 s sb.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 s sb.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
"""


def _netlist(tmp_path, body, name="toy"):
    path = tmp_path / f"{name}.spice"
    path.write_text(f".subckt {name} CLK D VGND VNB VPB VPWR Q\n{body}.ends {name}\n")
    return path


@pytest.mark.parametrize("body", [MASTER + SLAVE, SLAVE + MASTER])
def test_master_is_the_loop_nearest_d_in_either_order(tmp_path, body):
    found = latch.master(_netlist(tmp_path, body), "toy")
    print(f"  master {found}")
    assert (found.storage, found.output) == ("m", "mb")
    assert found.probe == "m.t2"


def test_a_gate_of_two_fingers_is_one_loop(tmp_path):
    fingers = MASTER + ("X12 mb m.t4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                        "X13 mb m.t5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")
    found = latch.loops(latch.devices(_netlist(tmp_path, fingers + SLAVE).read_text(), "toy"))
    single = latch.loops(latch.devices(_netlist(tmp_path, MASTER + SLAVE).read_text(), "toy"))
    print(f"  loops {[(loop.storage, loop.output) for loop in found]}")
    assert [(loop.storage, loop.output) for loop in found] == \
        [(loop.storage, loop.output) for loop in single]
    assert latch.master(_netlist(tmp_path, fingers + SLAVE), "toy").storage == "m"


def test_master_of_dfxtp_1_is_the_latch_behind_its_input_gate():
    cell = "sky130_fd_sc_hd__dfxtp_1"
    found = latch.loops(latch.devices((ROOT / "netlists" / f"{cell}.spice").read_text(), cell))
    print(f"  loops {[(loop.storage, loop.distance) for loop in found]}")
    assert [loop.storage for loop in found] == ["a_466_413", "a_891_413"]
    assert found[0].distance < found[1].distance


@pytest.mark.parametrize("cell", CELLS)
def test_each_cell_has_one_master(cell):
    found = latch.master(ROOT / "netlists" / f"{cell}.spice", cell)
    print(f"  {cell}: {found.storage} probed at {found.probe}, {found.distance} hops from D")
    assert latch.net(found.probe) == found.storage


def test_two_loops_equally_near_d_fail(tmp_path):
    twin = MASTER.replace("m", "n").replace("X", "X9")
    with pytest.raises(latch.LatchError, match="equally near D"):
        latch.master(_netlist(tmp_path, MASTER + twin), "toy")


def test_no_loop_or_no_subcircuit_fails(tmp_path):
    path = _netlist(tmp_path, MASTER.splitlines(keepends=True)[0])
    with pytest.raises(latch.LatchError, match="no storage loop"):
        latch.master(path, "toy")
    with pytest.raises(latch.LatchError, match="no .subckt other"):
        latch.master(path, "other")


@pytest.mark.parametrize("body", [MASTER + SLAVE, SLAVE + MASTER])
def test_slave_is_the_loop_farthest_from_d_in_either_order(tmp_path, body):
    # Both nodes of the toy's slave are storage nodes of a loop; sb lies a hop farther
    found = latch.slave(_netlist(tmp_path, body), "toy")
    print(f"  slave {found}")
    assert (found.storage, found.output) == ("sb", "s")
    assert found.probe == "sb.t1"


@pytest.mark.parametrize("cell", CELLS)
def test_each_cell_has_one_slave_behind_its_master(cell):
    path = ROOT / "netlists" / f"{cell}.spice"
    master, slave = latch.master(path, cell), latch.slave(path, cell)
    print(f"  {cell}: slave {slave.storage} probed at {slave.probe}, {slave.distance} hops "
          f"from D, master {master.distance}")
    assert latch.net(slave.probe) == slave.storage
    assert slave.distance > master.distance


def test_no_loop_has_no_slave(tmp_path):
    path = _netlist(tmp_path, MASTER.splitlines(keepends=True)[0])
    with pytest.raises(latch.LatchError, match="0 storage loop.s. reached from D, so no slave"):
        latch.slave(path, "toy")


def test_two_loops_equally_far_from_d_fail(tmp_path):
    twin = SLAVE.replace("s", "t").replace("X", "X9")
    with pytest.raises(latch.LatchError, match="equally far from D"):
        latch.slave(_netlist(tmp_path, MASTER + SLAVE + twin), "toy")
