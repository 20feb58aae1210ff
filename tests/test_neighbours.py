"""Flow check at the neighbour corners."""

import json

import pytest

from wotau import neighbours
from wotau.table import Table

# Typical tables on a 3 x 3 grid whose entries all differ
TYPICAL_SLEWS = (0.01, 0.1, 1.0)
TYPICAL_LOADS = (0.0005, 0.01, 0.1)
KIT_TYPICAL = Table(TYPICAL_SLEWS, ((0.20, 0.25, 0.60), (0.22, 0.28, 0.65), (0.40, 0.47, 0.90)),
                    TYPICAL_LOADS)
OWN_TYPICAL = Table(TYPICAL_SLEWS, ((0.21, 0.27, 0.58), (0.24, 0.29, 0.66), (0.43, 0.50, 0.88)),
                    TYPICAL_LOADS)

# Neighbour tables on a wider grid: two of its three points on each axis lie inside
NEIGHBOUR_SLEWS = (0.01, 0.5, 2.0)
NEIGHBOUR_LOADS = (0.0005, 0.05, 0.2)
KIT_NEIGHBOUR = Table(NEIGHBOUR_SLEWS, ((0.42, 0.80, 1.50), (0.55, 0.95, 1.70), (0.90, 1.30, 2.20)),
                      NEIGHBOUR_LOADS)
OWN_NEIGHBOUR = Table(NEIGHBOUR_SLEWS, ((0.35, 0.70, 1.30), (0.47, 0.83, 1.50), (0.80, 1.15, 1.90)),
                      NEIGHBOUR_LOADS)


def _bilinear(table, s, t):
    """Interpolation inside the last cell of a 3 x 3 table, by its shares s and t."""
    v = table.values
    low = (1 - t) * v[1][1] + t * v[1][2]
    high = (1 - t) * v[2][1] + t * v[2][2]
    return (1 - s) * low + s * high


def test_quotient_against_a_hand_calculation():
    print("quotient at (0.5 ns, 0.05 pF), off the typical grid in both axes, last interval")
    result = neighbours.quotients(OWN_NEIGHBOUR, OWN_TYPICAL, KIT_NEIGHBOUR, KIT_TYPICAL)
    found = dict(result.values)

    # Shares of the way through the typical grid's last intervals
    s = (0.5 - 0.1) / (1.0 - 0.1)
    t = (0.05 - 0.01) / (0.1 - 0.01)
    own_t, kit_t = _bilinear(OWN_TYPICAL, s, t), _bilinear(KIT_TYPICAL, s, t)
    expected = (0.83 / own_t) / (0.95 / kit_t)
    print(f"  own_t {own_t:.6f} ns, kit_t {kit_t:.6f} ns, quotient {found[(0.5, 0.05)]:.6f}, "
          f"by hand {expected:.6f}")
    assert found[(0.5, 0.05)] == pytest.approx(expected, rel=1e-12)

    # Swapped numerator and denominator give another figure on these tables
    swapped = (0.95 / kit_t) / (0.83 / own_t)
    assert abs(found[(0.5, 0.05)] - swapped) > 0.01

    # Points on the grid of both
    assert found[(0.01, 0.0005)] == pytest.approx((0.35 / 0.21) / (0.42 / 0.20), rel=1e-12)


def test_points_outside_the_typical_index_are_skipped_and_counted():
    result = neighbours.quotients(OWN_NEIGHBOUR, OWN_TYPICAL, KIT_NEIGHBOUR, KIT_TYPICAL)
    print(f"  {len(result.values)} compared, {result.outside} outside the typical index")
    assert len(result.values) == 4 and result.outside == 5 and result.skipped == 5
    assert sorted(point for point, _ in result.values) == [
        (0.01, 0.0005), (0.01, 0.05), (0.5, 0.0005), (0.5, 0.05)]


def test_a_point_missing_from_the_projects_index_is_skipped_not_read_as_zero():
    own = Table(NEIGHBOUR_SLEWS, OWN_NEIGHBOUR.values, (0.0005, 0.04, 0.2))
    result = neighbours.quotients(own, OWN_TYPICAL, KIT_NEIGHBOUR, KIT_TYPICAL)
    print(f"  {len(result.values)} compared, {result.not_in_own} not in the project's index, "
          f"{result.outside} outside")
    assert result.not_in_own == 3 and result.outside == 4 and len(result.values) == 2
    assert all(q > 0.5 for q in result.figures())


def test_a_zero_in_a_ratio_is_skipped_and_counted():
    values = [list(row) for row in KIT_TYPICAL.values]
    values[0][0] = 0.0
    kit_typical = Table(TYPICAL_SLEWS, values, TYPICAL_LOADS)
    result = neighbours.quotients(OWN_NEIGHBOUR, OWN_TYPICAL, KIT_NEIGHBOUR, kit_typical)
    print(f"  {result.zero} with a zero, {len(result.values)} compared")
    assert result.zero == 1 and len(result.values) == 3


def test_constraint_shift_against_a_hand_calculation():
    result = neighbours.quotients(OWN_NEIGHBOUR, OWN_TYPICAL, KIT_NEIGHBOUR, KIT_TYPICAL,
                                  ratio=False)
    found = dict(result.values)
    expected = 1000 * ((0.35 - 0.21) - (0.42 - 0.20))
    print(f"  shift at (0.01, 0.0005) {found[(0.01, 0.0005)]:.3f} ps, by hand {expected:.3f}")
    assert found[(0.01, 0.0005)] == pytest.approx(expected, abs=1e-9)
    assert found[(0.01, 0.0005)] == pytest.approx(-80.0, abs=1e-9)


@pytest.mark.parametrize("rule, spread, laid", [
    (0.85, 0.04, -0.11), (0.85, -0.04, -0.11), (1.10, 0.03, 0.07), (1.10, -0.03, 0.07),
    (0.98, 0.04, 0.0), (0.98, -0.04, 0.0), (0.95, 0.0499, -0.0001), (0.95, 0.0501, 0.0)])
def test_share_laid_to_the_kit(rule, spread, laid):
    print(f"  rule {rule}, spread {spread}: {neighbours.laid_to_kit(rule, spread):+.4f}")
    assert neighbours.laid_to_kit(rule, spread) == pytest.approx(laid, abs=1e-12)


def _liberty(cells: dict[str, str]) -> str:
    parts = []
    for cell, timing in cells.items():
        parts.append(f'  cell ("{cell}") {{\n    pin ("Q") {{\n      direction : "output";\n'
                     f"{timing}    }}\n  }}\n")
    return 'library ("wotau_test") {\n' + "".join(parts) + "}\n"


def _timing(table="cell_rise"):
    return ('      timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
            f'        {table} ("t") {{\n          index_1 ("0.01, 0.1");\n'
            '          index_2 ("0.0005, 0.01");\n'
            '          values ("0.2, 0.3", "0.25, 0.35");\n        }\n      }\n')


def test_a_missing_corner_liberty_fails(tmp_path):
    path = tmp_path / "wotau_sky130_fd_sc_hd__ss_100C_1v60.lib"
    print(f"  reading {path}, which is not there")
    with pytest.raises(neighbours.NeighbourError, match="no Liberty at"):
        neighbours.library_tables(path)
    with pytest.raises(neighbours.NeighbourError, match="no Liberty at"):
        neighbours.load(tmp_path)


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("x") {\n  cell ("sky130_fd_sc_hd__dfxtp_1") {\n')
    with pytest.raises(neighbours.NeighbourError, match="cannot read"):
        neighbours.library_tables(path, ["sky130_fd_sc_hd__dfxtp_1"])


def test_a_liberty_lacking_a_cell_fails(tmp_path):
    path = tmp_path / "one.lib"
    path.write_text(_liberty({"sky130_fd_sc_hd__dfxtp_1": _timing()}))
    found = neighbours.library_tables(path, ["sky130_fd_sc_hd__dfxtp_1"])
    assert list(found["sky130_fd_sc_hd__dfxtp_1"]) == [("Q", "CLK", "delay_rise")]
    with pytest.raises(neighbours.NeighbourError, match="holds no cell sky130_fd_sc_hd__dfxtp_4"):
        neighbours.library_tables(path, ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4"])


def test_two_tables_of_one_arc_fail(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text(_liberty({"sky130_fd_sc_hd__dfxtp_1": _timing() + _timing()}))
    with pytest.raises(neighbours.NeighbourError, match="ambiguous"):
        neighbours.library_tables(path, ["sky130_fd_sc_hd__dfxtp_1"])


def test_a_timing_group_with_two_types_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    timing = _timing().replace("timing_type : rising_edge;",
                               "timing_type : rising_edge;\n        timing_type : falling_edge;")
    path.write_text(_liberty({"sky130_fd_sc_hd__dfxtp_1": timing}))
    with pytest.raises(neighbours.NeighbourError, match="2 timing_type and 1 related_pin"):
        neighbours.library_tables(path, ["sky130_fd_sc_hd__dfxtp_1"])


def _tables(table):
    return {"sky130_fd_sc_hd__dfxtp_1": {("Q", "CLK", "delay_rise"): table}}


def test_a_table_the_project_lacks_fails():
    corner = neighbours.NEIGHBOURS[0]
    kit = {corner: _tables(KIT_NEIGHBOUR), neighbours.TYPICAL: _tables(KIT_TYPICAL)}
    cells = {"rule": ("sky130_fd_sc_hd__dfxtp_1",)}
    rows = neighbours.study([corner], {("rule", corner): _tables(OWN_NEIGHBOUR)}, kit,
                            {"rule": _tables(OWN_TYPICAL)}, cells)
    assert len(rows) == 1 and len(rows[0].result.values) == 4
    with pytest.raises(neighbours.NeighbourError, match=f"no table at {corner}"):
        neighbours.study([corner], {("rule", corner): {"sky130_fd_sc_hd__dfxtp_1": {}}}, kit,
                         {"rule": _tables(OWN_TYPICAL)}, cells)


def _report(figures):
    return {"checks": {"reference": {"figures": figures, "items": [
        {"name": "ss_100C_1v60/extracted", "status": "fail", "text": "11.2 %"}]}}}


def test_signoff_medians_read_and_refused(tmp_path):
    corner = "ss_100C_1v60"
    path = tmp_path / "report.json"
    figures = {f"kit_median_error_{corner}_extracted_pct": {"value": 11.2},
               f"kit_median_error_{corner}_constraints_pct": {"value": 20.5}}
    path.write_text(json.dumps(_report(figures)))
    found = neighbours.signoff_medians(path, [corner])[corner]
    print(f"  {found}")
    assert (found.delay_pct, found.constraints_pct) == (11.2, 20.5)

    # A report without the corner's median, garbled, or missing
    del figures[f"kit_median_error_{corner}_extracted_pct"]
    path.write_text(json.dumps(_report(figures)))
    with pytest.raises(neighbours.NeighbourError, match="extracted_pct"):
        neighbours.signoff_medians(path, [corner])
    path.write_text("{")
    with pytest.raises(neighbours.NeighbourError, match="not JSON"):
        neighbours.signoff_medians(path, [corner])
    with pytest.raises(neighbours.NeighbourError, match="cannot read"):
        neighbours.signoff_medians(tmp_path / "none.json", [corner])


def test_run_cost_sums_each_command_and_refuses_a_missing_total(tmp_path):
    log = tmp_path / "ss_100C_1v60.log"
    log.write_text("$ wotau characterise --corner ss_100C_1v60\n"
                   f"{'total':60s} {49:9d} {343:10d} {5289.5:8.1f}\n"
                   "$ wotau characterise --corner ss_100C_1v60 --update\n"
                   f"{'total':60s} {4:9d} {270:10d} {855.0:8.1f}\n")
    cost = neighbours.run_cost(log)
    print(f"  {cost}")
    assert cost == neighbours.Cost(2, 53, 613, 6144.5)

    # A command that printed no total, a garbled total, no log
    log.write_text(log.read_text() + "$ wotau characterise --corner ss_100C_1v60\n")
    with pytest.raises(neighbours.NeighbourError, match="2 total lines for 3"):
        neighbours.run_cost(log)
    log.write_text("$ wotau characterise --corner ss_100C_1v60\ntotal 49 many 5289.5\n")
    with pytest.raises(neighbours.NeighbourError, match="not processes"):
        neighbours.run_cost(log)
    with pytest.raises(neighbours.NeighbourError, match="cannot read"):
        neighbours.run_cost(tmp_path / "none.log")


def test_signed_median_of_the_reference_pairs(tmp_path):
    path = tmp_path / "reference.ss_100C_1v60.csv"
    head = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    path.write_text(head + "c,CLK-Q,rising_edge,cell_rise,0 0,90,100\n"
                    "c,CLK-Q,rising_edge,cell_fall,0 0,120,100\n"
                    "c,CLK-Q,rising_edge,rise_transition,0 0,95,100\n"
                    "c,D-CLK,setup_rising,rise_constraint,0 0,500,-1\n")
    found = neighbours.signed_median_pct(path)
    print(f"  signed median {found:+.2f}%, by hand -5.00%")
    assert found == pytest.approx(-5.0)

    # A kit value of zero, a garbled value, no CK-to-Q entry
    path.write_text(head + "c,CLK-Q,rising_edge,cell_rise,0 0,90,0\n")
    with pytest.raises(neighbours.NeighbourError, match="kit value of zero"):
        neighbours.signed_median_pct(path)
    path.write_text(head + "c,CLK-Q,rising_edge,cell_rise,0 0,ninety,100\n")
    with pytest.raises(neighbours.NeighbourError, match="without a timing_type"):
        neighbours.signed_median_pct(path)
    path.write_text(head + "c,D-CLK,setup_rising,rise_constraint,0 0,500,-1\n")
    with pytest.raises(neighbours.NeighbourError, match="no CK-to-Q entry"):
        neighbours.signed_median_pct(path)


def test_signoff_arcs_read_and_refused(tmp_path):
    path = tmp_path / "report.json"
    items = [{"name": "a", "status": "pass"}, {"name": "b", "status": "fail"}]
    path.write_text(json.dumps({"checks": {"arcs": {"status": "fail", "items": items}}}))
    assert neighbours.signoff_arcs(path) == ("fail", 1, 2)
    path.write_text(json.dumps({"checks": {"arcs": {"status": "pass", "items": []}}}))
    with pytest.raises(neighbours.NeighbourError, match="judged no item"):
        neighbours.signoff_arcs(path)
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(neighbours.NeighbourError, match="holds no arcs check"):
        neighbours.signoff_arcs(path)
