"""Tests of the Liberty writer."""

from __future__ import annotations

import math
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wotau import kit
from wotau.corner import PROJECT_CORNERS
from wotau.kit import CellStructure, PinStructure, TableIndex, TimingStructure
from wotau.liberty import (Arc, LibertyError, MeasuredCell, Table, header_at_corner,
                           write_library, write_library_file)

TT = "tt_025C_1v80"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
GENERATOR = "wotau characterise --corner tt_025C_1v80"

# Every number below is made up for these tests and is not a measurement.
SLEWS = (0.01, 0.03, 0.09, 0.27, 0.5, 0.81, 1.2, 1.5)     # eight points, one more than the kit
LOADS = (0.0005, 0.0021, 0.0076, 0.023, 0.061, 0.16)
CONSTRAINED = (0.01, 0.4, 1.5)
RELATED = (0.02, 0.6, 1.4)


def made_up_values(rows: int, columns: int, base: float) -> list[list[float]]:
    """Values that differ at every grid point and change when transposed."""
    return [[round(base + 0.1 * i + 0.007 * j + 0.0003 * i * j, 6) for j in range(columns)]
            for i in range(rows)]


def made_up_arcs(structure: CellStructure, header) -> list[Arc]:
    """An Arc for every timing group of a cell, each table with its own values."""
    arcs = []
    for pin in structure.pins.values():
        for timing in pin.timing:
            tables = []
            for n, index in enumerate(timing.tables):
                base = 0.05 * (n + 1) + 0.5 * len(arcs)
                variables = header.lu_table_templates[index.template].variables
                if len(variables) == 1:
                    tables.append(Table(index.table, RELATED, (),
                                        made_up_values(1, len(RELATED), base)))
                elif variables[0] == "input_net_transition":
                    tables.append(Table(index.table, SLEWS, LOADS,
                                        made_up_values(len(SLEWS), len(LOADS), base)))
                else:
                    tables.append(Table(index.table, RELATED, CONSTRAINED,
                                        made_up_values(len(RELATED), len(CONSTRAINED), base)))
            arcs.append(Arc(pin.name, timing.related_pin, timing.timing_type, None, tables))
    return arcs


def made_up_capacitance(structure: CellStructure) -> dict[str, tuple[float, float]]:
    pins = [p for p in structure.pins.values() if p.direction == "input"]
    return {p.name: (0.0015 + 0.0001 * n, 0.0019 - 0.0001 * n) for n, p in enumerate(pins)}


@pytest.fixture(scope="module")
def header():
    return kit.header_facts(TT)


@pytest.fixture(scope="module")
def dfxtp(header):
    structure = kit.cell_structure(TT, DFXTP)
    return structure, MeasuredCell(DFXTP, made_up_capacitance(structure),
                                   made_up_arcs(structure, header))


def made_up_cell() -> CellStructure:
    """A small flip-flop that is not in the kit."""
    def delay(name):
        return TableIndex(name, "del_1_7_7", None, None, None)

    def vio(name):
        return TableIndex(name, "vio_3_3_1", None, None, None)

    supplies = {"related_power_pin": "VPWR", "related_ground_pin": "VGND",
                "nextstate_type": None, "power_down_function": None}
    setup = TimingStructure("CLK", "setup_rising", None, None, None,
                            (vio("rise_constraint"), vio("fall_constraint")), (), {})
    ckq = TimingStructure("CLK", "rising_edge", "non_unate", None, None,
                          (delay("cell_rise"), delay("cell_fall"), delay("rise_transition"),
                           delay("fall_transition")), (), {})
    pins = {
        "CLK": PinStructure("CLK", "input", None, True, timing=(), **supplies),
        "D": PinStructure("D", "input", None, False, timing=(setup,), **supplies),
        "Q": PinStructure("Q", "output", "IQ", False, timing=(ckq,), **supplies),
    }
    pg_pins = [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
               {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}]
    return CellStructure("wotau_test__dff", 12.5, "wotau_test__dff", pg_pins, pins,
                         {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"},
                         None, {})


def floats(value) -> list[float]:
    """Numbers of one quoted row, or of an index given as a one-row list."""
    if isinstance(value, list):
        (value,) = value
    return [float(x) for x in value.value.split(",")]


def table_rows(group) -> list[list[float]]:
    return [floats(row) for row in group["values"]]


def only(group, name: str, argument: str | None = None):
    found = [g for g in group.get_groups(name)
             if argument is None or (g.args and str(g.args[0]).strip('"') == argument)]
    assert len(found) == 1, f"{len(found)} {name} groups named {argument}"
    return found[0]


def unquote(value) -> str:
    return str(value).strip('"')


# Round trip


def test_made_up_cell_reads_back_value_by_value(header):
    structure = made_up_cell()
    tables = {
        "cell_rise": Table("cell_rise", SLEWS[:3], LOADS[:4], made_up_values(3, 4, 0.2)),
        "cell_fall": Table("cell_fall", SLEWS[:3], LOADS[:4], made_up_values(3, 4, 0.6)),
        "rise_transition": Table("rise_transition", SLEWS[:3], LOADS[:4],
                                 made_up_values(3, 4, 0.05)),
        "fall_transition": Table("fall_transition", SLEWS[:3], LOADS[:4],
                                 made_up_values(3, 4, 0.03)),
        "rise_constraint": Table("rise_constraint", RELATED, CONSTRAINED,
                                 made_up_values(3, 3, -0.04)),
        "fall_constraint": Table("fall_constraint", RELATED, CONSTRAINED,
                                 made_up_values(3, 3, 0.09)),
    }
    measured = MeasuredCell("wotau_test__dff", {"CLK": (0.0017, 0.0019), "D": (0.0014, 0.0016)}, [
        Arc("D", "CLK", "setup_rising", None,
            [tables["fall_constraint"], tables["rise_constraint"]]),
        Arc("Q", "CLK", "rising_edge", "non_unate",
            [tables[n] for n in ("fall_transition", "cell_fall", "cell_rise", "rise_transition")]),
    ])
    print("writing made-up cell wotau_test__dff and parsing it back")
    text = write_library(TT, header, [(structure, measured)], GENERATOR)
    cell = only(parse_liberty(text), "cell", "wotau_test__dff")

    assert [unquote(p.args[0]) for p in cell.get_groups("pin")] == ["CLK", "D", "Q"]
    assert float(cell["area"]) == 12.5
    assert [unquote(a) for a in only(cell, "ff").args] == ["IQ", "IQ_N"]
    for pin, (rise, fall) in measured.capacitance.items():
        group = only(cell, "pin", pin)
        assert float(group["rise_capacitance"]) == pytest.approx(rise, rel=1e-9)
        assert float(group["fall_capacitance"]) == pytest.approx(fall, rel=1e-9)
        assert float(group["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-9)
    assert unquote(only(cell, "pin", "CLK")["clock"]) == "true"
    assert unquote(only(cell, "pin", "Q")["function"]) == "IQ"

    written = 0
    for pin in ("D", "Q"):
        timing = only(only(cell, "pin", pin), "timing")
        for name, table in tables.items():
            groups = timing.get_groups(name)
            if not groups:
                continue
            group = only(timing, name)
            assert floats(group["index_1"]) == pytest.approx(table.index_1, rel=1e-9)
            assert floats(group["index_2"]) == pytest.approx(table.index_2, rel=1e-9)
            rows = table_rows(group)
            assert len(rows) == len(table.values)
            for got, want in zip(rows, table.values):
                assert got == pytest.approx(want, rel=1e-9), f"{pin} {name}"
            written += 1
    assert written == 6
    print(f"  {written} tables equal value by value")


def test_same_input_gives_same_bytes(header, dfxtp):
    print("writing dfxtp_1 twice")
    first = write_library(TT, header, [dfxtp], GENERATOR)
    assert write_library(TT, header, [dfxtp], GENERATOR) == first


def test_first_line_and_library_name(header, dfxtp, tmp_path):
    path = write_library_file(tmp_path / "lib" / "out.lib", TT, header, [dfxtp], GENERATOR)
    lines = path.read_text().splitlines()
    print(f"first line: {lines[0]}")
    assert lines[0] == f"/* Generated by {GENERATOR} (wotau 0.1.0); do not edit */"
    assert lines[1] == 'library ("wotau_sky130_fd_sc_hd__tt_025C_1v80") {'
    assert not re.search(r"(?<!wotau_)sky130_fd_sc_hd__tt_025C_1v80", path.read_text())


def test_a_write_that_fails_leaves_no_partial_file(header, dfxtp, tmp_path, monkeypatch):
    print("the rename into place is interrupted: neither the Liberty nor .partial is left")
    import wotau.liberty

    def interrupted(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(wotau.liberty.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        write_library_file(tmp_path / "out.lib", TT, header, [dfxtp], GENERATOR)
    assert list(tmp_path.iterdir()) == []


def test_header_equals_kit_header(header, dfxtp):
    print(f"comparing the written header with the kit's {TT} header")
    ours = parse_liberty(write_library(TT, header, [dfxtp], GENERATOR))
    theirs = parse_liberty(kit.header_text(TT))
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        assert float(ours[key]) == float(theirs[key]), key
    for key in ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit", "default_operating_conditions"):
        assert unquote(ours[key]) == unquote(theirs[key]), key
    load, theirs_load = ours["capacitive_load_unit"], theirs["capacitive_load_unit"]
    assert float(load[0]) == float(theirs_load[0]) and unquote(load[1]) == unquote(theirs_load[1])

    conditions, kit_conditions = only(ours, "operating_conditions"), only(theirs, "operating_conditions")
    assert unquote(conditions.args[0]) == TT
    for key in ("process", "voltage", "temperature"):
        assert float(conditions[key]) == float(kit_conditions[key]), key
    assert unquote(conditions["tree_type"]) == unquote(kit_conditions["tree_type"])

    def supplies(group):
        return {unquote(name): float(volts) for name, volts in group.get_attributes("voltage_map")}
    assert supplies(ours) == supplies(theirs)
    assert not ours.defines


def test_header_at_new_corner(header, dfxtp):
    print("moving the kit header to ss_125C_1v62 and writing it")
    moved = header_at_corner(header, "ss_125C_1v62", 1.62, 125.0)
    text = write_library("ss_125C_1v62", moved, [dfxtp], "wotau characterise --corner ss_125C_1v62")
    library = parse_liberty(text)
    supplies = {unquote(n): float(v) for n, v in library.get_attributes("voltage_map")}
    assert supplies["VPWR"] == supplies["VPB"] == 1.62
    assert supplies["VGND"] == supplies["VNB"] == 0.0
    assert float(library["nom_voltage"]) == 1.62 and float(library["nom_temperature"]) == 125
    assert unquote(only(library, "operating_conditions").args[0]) == "ss_125C_1v62"
    assert unquote(library.args[0]) == "wotau_sky130_fd_sc_hd__ss_125C_1v62"


def test_header_of_another_corner_refused(header, dfxtp):
    print("writing tt_025C_1v80 header facts as ss_125C_1v62")
    with pytest.raises(LibertyError, match="not corner ss_125C_1v62"):
        write_library("ss_125C_1v62", header, [dfxtp], GENERATOR)


def test_library_without_cells_refused(header):
    print("writing a library with no cells")
    with pytest.raises(LibertyError, match="no cells"):
        write_library(TT, header, [], GENERATOR)


# Refused tables


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_table_with_missing_figure_refused(bad):
    print(f"building a table holding {bad}")
    values = made_up_values(2, 3, 0.1)
    values[1][2] = bad
    with pytest.raises(LibertyError, match="holds"):
        Table("cell_rise", (0.01, 0.5), (0.001, 0.01, 0.1), values)


@pytest.mark.parametrize("rows,columns", [(2, 4), (2, 2), (3, 3), (1, 3), (3, 2)])
def test_table_shape_unlike_its_indices_refused(rows, columns):
    print(f"building a 2x3 table with {rows}x{columns} values")
    with pytest.raises(LibertyError, match="indices ask for 2 rows of 3"):
        Table("cell_fall", (0.01, 0.5), (0.001, 0.01, 0.1), made_up_values(rows, columns, 0.1))


def test_ragged_table_refused():
    print("building a table with one short row")
    values = made_up_values(2, 3, 0.1)
    values[0] = values[0][:2]
    with pytest.raises(LibertyError, match="indices ask for"):
        Table("cell_fall", (0.01, 0.5), (0.001, 0.01, 0.1), values)


@pytest.mark.parametrize("index", [(0.01, 0.01, 0.1), (0.01, 0.1, 0.09)])
def test_index_that_does_not_increase_refused(index):
    print(f"building a table on index_2 {index}")
    with pytest.raises(LibertyError, match="does not increase"):
        Table("cell_rise", (0.01, 0.5), index, made_up_values(2, 3, 0.1))


def test_numpy_table_accepted():
    print("building a table from numpy arrays")
    table = Table("cell_rise", np.array([0.01, 0.5]), np.array([0.001, 0.01, 0.1]),
                  np.array(made_up_values(2, 3, 0.1)))
    assert table.values[1][2] == made_up_values(2, 3, 0.1)[1][2]
    assert isinstance(table.values[1][2], float)


def test_one_dimensional_table_is_one_row():
    print("building one-dimensional tables")
    table = Table("rise_constraint", RELATED, (), [[0.1, 0.2, 0.3]])
    assert table.dimensions == 1
    with pytest.raises(LibertyError, match="indices ask for 1 rows of 3"):
        Table("rise_constraint", RELATED, (), [[0.1], [0.2], [0.3]])


def test_input_pin_without_capacitance_refused(header, dfxtp):
    structure, measured = dfxtp
    print("writing dfxtp_1 with no capacitance for D")
    capacitance = {pin: pair for pin, pair in measured.capacitance.items() if pin != "D"}
    lacking = MeasuredCell(DFXTP, capacitance, measured.arcs)
    with pytest.raises(LibertyError, match="input pin D has no measured capacitance"):
        write_library(TT, header, [(structure, lacking)], GENERATOR)


@pytest.mark.parametrize("pair", [(0.0, 0.0016), (0.0016, 0.0), (-1e-6, 0.0016)])
def test_capacitance_not_positive_refused(header, dfxtp, pair):
    structure, measured = dfxtp
    print(f"writing dfxtp_1 with D capacitance {pair}")
    capacitance = dict(measured.capacitance, D=pair)
    with pytest.raises(LibertyError, match="both must be positive"):
        write_library(TT, header, [(structure, MeasuredCell(DFXTP, capacitance, measured.arcs))],
                      GENERATOR)
    capacitance["D"] = (1e-9, 1e-9)
    write_library(TT, header, [(structure, MeasuredCell(DFXTP, capacitance, measured.arcs))],
                  GENERATOR)


def test_arc_the_kit_lacks_refused(header, dfxtp):
    structure, measured = dfxtp
    print("writing dfxtp_1 with a falling_edge arc on Q")
    extra = Arc("Q", "CLK", "falling_edge", "non_unate", measured.arcs[-1].tables)
    with pytest.raises(LibertyError, match="has no such timing group"):
        write_library(TT, header, [(structure, MeasuredCell(DFXTP, measured.capacitance,
                                                            measured.arcs + [extra]))], GENERATOR)


def test_arc_lacking_a_kit_table_refused(header, dfxtp):
    structure, measured = dfxtp
    print("writing dfxtp_1 with CLK to Q lacking cell_rise")
    arcs = [Arc(a.pin, a.related_pin, a.timing_type, a.timing_sense,
                [t for t in a.tables if not (a.pin == "Q" and t.name == "cell_rise")])
            for a in measured.arcs]
    with pytest.raises(LibertyError, match="missing cell_rise"):
        write_library(TT, header, [(structure, MeasuredCell(DFXTP, measured.capacitance, arcs))],
                      GENERATOR)


def test_timing_group_without_arc_left_out(header, dfxtp):
    structure, measured = dfxtp
    print("writing dfxtp_1 without its min_pulse_width arc")
    arcs = [a for a in measured.arcs if a.timing_type != "min_pulse_width"]
    text = write_library(TT, header, [(structure, MeasuredCell(DFXTP, measured.capacitance, arcs))],
                         GENERATOR)
    cell = only(parse_liberty(text), "cell", DFXTP)
    assert not only(cell, "pin", "CLK").get_groups("timing")
    assert len(only(cell, "pin", "D").get_groups("timing")) == 2


# Cells kept from an earlier file


def _cells_of(text):
    return re.findall(r'^  cell \("([^"]+)"\) \{$', text, re.M)


def _two_cells(header):
    out = []
    for name in (DFXTP, "sky130_fd_sc_hd__dfrtp_2"):
        structure = kit.cell_structure(TT, name)
        out.append((structure, MeasuredCell(name, made_up_capacitance(structure),
                                            made_up_arcs(structure, header))))
    return out


def test_update_keeps_the_other_cell_as_it_stands(header, tmp_path):
    from wotau import CELLS
    from wotau.liberty import Kept, write_library_file
    print("write two cells, then write dfxtp_1 again with other values and keep dfrtp_2")
    both = _two_cells(header)
    path = write_library_file(tmp_path / "x.lib", TT, header, both, GENERATOR)
    before = path.read_text()
    structure, measured = both[0]
    changed = MeasuredCell(DFXTP, {k: (2 * r, 2 * f) for k, (r, f) in measured.capacitance.items()},
                           measured.arcs)
    kept = Kept.read(path, [DFXTP], CELLS)
    write_library_file(path, TT, header, [(structure, changed)], GENERATOR + " --update", kept)
    after = path.read_text()
    assert _cells_of(after) == [DFXTP, "sky130_fd_sc_hd__dfrtp_2"]
    old_cell = before[before.index('  cell ("sky130_fd_sc_hd__dfrtp_2")'):]
    assert old_cell in after
    assert after.splitlines()[1].startswith("/* Kept unchanged from an earlier file: "
                                            "sky130_fd_sc_hd__dfrtp_2")
    parse_liberty(after)
    assert after != before


def test_update_of_a_file_from_elsewhere_or_another_header_fails(header, tmp_path):
    from wotau import CELLS
    from wotau.liberty import Kept, write_library
    path = tmp_path / "x.lib"
    text = write_library(TT, header, _two_cells(header), GENERATOR)
    path.write_text(text.replace("/* Generated by", "/* Written by", 1))
    with pytest.raises(LibertyError, match="not written by wotau"):
        Kept.read(path, [DFXTP], CELLS)
    print("an earlier file with another slew derate")
    assert "slew_derate_from_library : 1;" in text
    path.write_text(text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.9;"))
    kept = Kept.read(path, [DFXTP], CELLS)
    with pytest.raises(LibertyError, match="header differs"):
        write_library(TT, header, _two_cells(header)[:1], GENERATOR, kept)
    with pytest.raises(LibertyError, match="cannot read"):
        Kept.read(tmp_path / "none.lib", [DFXTP], CELLS)


# Figures read back from a written file


def _committed(corner=TT):
    from wotau import ROOT
    return ROOT / "lib" / f"wotau_sky130_fd_sc_hd__{corner}.lib"


@pytest.mark.parametrize("corner", [TT, *PROJECT_CORNERS])
def test_wotau_liberty_writes_the_committed_file_again(corner, tmp_path, capsys):
    from wotau import cli
    print(f"wotau liberty on the committed Liberty of {corner}, into a scratch folder")
    assert cli.main(["liberty", "--corner", corner, "--out", str(tmp_path)]) == 0
    before = _committed(corner).read_text().splitlines(keepends=True)
    after = (tmp_path / _committed(corner).name).read_text().splitlines(keepends=True)
    with capsys.disabled():
        print(f"  {len(after)} lines; first line {after[0].strip()}")
    assert after[0] == (f"/* Generated by wotau liberty --corner {corner} --out {tmp_path} "
                        "(wotau 0.1.0); do not edit */\n")
    # A file written with --update holds a second comment line, which a fresh write lacks
    kept = 2 if before[1].startswith("/* Kept unchanged") else 1
    assert not after[1].startswith("/* Kept unchanged")
    assert after[1:] == before[kept:]


def test_a_kept_note_is_not_written_again(header, tmp_path, monkeypatch):
    from wotau import CELLS, characterise
    from wotau.liberty import Kept
    monkeypatch.setattr(characterise, "RESULTS", tmp_path / "no-results")
    print("a file written with --update holds a second comment line, which a fresh write lacks")
    both = _two_cells(header)
    path = write_library_file(tmp_path / "in" / "x.lib", TT, header, both, GENERATOR)
    kept = Kept.read(path, [DFXTP], CELLS)
    write_library_file(path, TT, header, both[:1], GENERATOR + " --update", kept)
    before = path.read_text().splitlines(keepends=True)
    assert before[1].startswith("/* Kept unchanged")

    written, cells = characterise.rewrite(TT, path, tmp_path / "out", "wotau liberty --corner " + TT)
    after = written.read_text().splitlines(keepends=True)
    print(f"  {cells} written again, {len(before)} lines read and {len(after)} written")
    assert cells == [DFXTP, "sky130_fd_sc_hd__dfrtp_2"]
    assert after[0].startswith(f"/* Generated by wotau liberty --corner {TT} (wotau")
    assert after[1] == ("/* Tables and figures as measured for an earlier file, which said: "
                        + before[0][3:-4] + " " + before[1][3:-4] + " */\n")
    assert after[2:] == before[2:]

    print("  written again from that file, the line naming where the tables were measured stays")
    again, _ = characterise.rewrite(TT, written, tmp_path / "again", "wotau liberty --corner " + TT)
    assert again.read_text().splitlines(keepends=True)[1] == after[1]


def test_a_file_that_says_nothing_of_what_wrote_it_cannot_be_written_again():
    from wotau.liberty import LibertyError, measured_by
    with pytest.raises(LibertyError, match="no line saying what wrote it"):
        measured_by('library ("x") {\n}\n')


def test_figures_read_as_written(header, dfxtp, tmp_path):
    from wotau.liberty import read_measured
    print("dfxtp_1 with made-up figures written and read back")
    structure, measured = dfxtp
    path = write_library_file(tmp_path / f"wotau_sky130_fd_sc_hd__{TT}.lib", TT, header,
                              [dfxtp], GENERATOR)
    (read,) = read_measured(path, TT, [DFXTP])
    assert read.name == DFXTP
    assert read.capacitance == {pin: pytest.approx(pair, rel=1e-9)
                                for pin, pair in measured.capacitance.items()}
    written = {(a.pin, a.related_pin, a.timing_type): a for a in measured.arcs}
    assert len(read.arcs) == len(written)
    for arc in read.arcs:
        tables = {t.name: t for t in written[(arc.pin, arc.related_pin, arc.timing_type)].tables}
        assert sorted(t.name for t in arc.tables) == sorted(tables)
        for table in arc.tables:
            assert table.index_1 == pytest.approx(tables[table.name].index_1, rel=1e-9)
            assert table.index_2 == pytest.approx(tables[table.name].index_2, rel=1e-9)
            for got, want in zip(table.values, tables[table.name].values):
                assert got == pytest.approx(want, rel=1e-9)
    print(f"  {len(read.arcs)} timing groups and {len(read.capacitance)} pins read")


def _garble(text: str, old: str, new: str, count: int = 1) -> str:
    assert old in text, old
    return text.replace(old, new, count)


def _short_row(text: str) -> str:
    """The first row of the first cell's first table with its last number dropped."""
    start = text.index("values (", text.index("  cell ("))
    row = re.compile(r'"([^"]*), [^",]+"').search(text, start)
    return text[:row.start()] + f'"{row[1]}"' + text[row.end():]


GARBLED = {
    "cut short": lambda text: text[:len(text) // 2],
    "not from wotau": lambda text: _garble(text, "/* Generated by", "/* Written by"),
    "another corner": lambda text: _garble(text, f'library ("wotau_sky130_fd_sc_hd__{TT}")',
                                           'library ("wotau_sky130_fd_sc_hd__ss_100C_1v60")'),
    "a cell outside the six": lambda text: _garble(text, f'cell ("{DFXTP}")',
                                                   'cell ("sky130_fd_sc_hd__dfxtp_2")'),
    "a number that is none": lambda text: _garble(text, '"0.01, 0.5, 1.5"', '"0.01, 0.5x, 1.5"'),
    "a short row": lambda text: _short_row(text),
    "an input without fall_capacitance": lambda text: re.sub(r"\n\s+fall_capacitance : [^;]+;",
                                                             "", text, count=1),
    "a table wotau does not write": lambda text: _garble(text, "cell_rise (", "rise_power ("),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_liberty_fails(tmp_path, fault, capsys):
    from wotau import cli
    print(f"wotau liberty on the committed Liberty with {fault}")
    source = tmp_path / "in.lib"
    text = _committed().read_text()
    source.write_text(GARBLED[fault](text))
    assert source.read_text() != text
    code = cli.main(["liberty", "--corner", TT, "--lib", str(source), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  exit {code}: {error.strip()}")
    assert code == 2
    assert error.startswith("wotau liberty: ") and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_missing_liberty_fails(tmp_path, capsys):
    from wotau import cli
    print("wotau liberty on a file that is not there")
    code = cli.main(["liberty", "--corner", TT, "--lib", str(tmp_path / "none.lib"),
                     "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  exit {code}: {error.strip()}")
    assert code == 2 and "cannot read" in error and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


# The header that kept cells sit under


def test_the_header_leaves_out_the_writers_own_lines(header, tmp_path):
    from wotau import CELLS
    from wotau.liberty import Kept, library_header
    print("a file written with --update: its header, read back, equals the one to write")
    both = _two_cells(header)
    path = write_library_file(tmp_path / "x.lib", TT, header, both, GENERATOR)
    write_library_file(path, TT, header, both[:1], GENERATOR + " --update",
                       Kept.read(path, [DFXTP], CELLS))
    assert path.read_text().splitlines()[1].startswith("/* Kept unchanged")
    kept = Kept.read(path, [DFXTP], CELLS)
    assert kept.header == library_header(TT, header)
    assert not kept.header.startswith("/*")
    kept.check_header(TT, header)


def test_a_header_that_differs_is_refused_at_once(header, tmp_path):
    import dataclasses
    from wotau import CELLS
    from wotau.liberty import Kept
    print("kept cells under slew derate 1, the header to write at 0.9")
    path = write_library_file(tmp_path / "x.lib", TT, header, _two_cells(header), GENERATOR)
    kept = Kept.read(path, [DFXTP], CELLS)
    other = dataclasses.replace(header, slew_derate_from_library=0.9)
    with pytest.raises(LibertyError, match="header differs"):
        kept.check_header(TT, other)

    # Nothing is kept when every cell is written anew, so any header will do
    Kept.read(path, [DFXTP, "sky130_fd_sc_hd__dfrtp_2"], CELLS).check_header(TT, other)


def test_the_header_to_write_checks_its_corner(header):
    from wotau.liberty import library_header
    with pytest.raises(LibertyError, match="not corner ss_100C_1v60"):
        library_header("ss_100C_1v60", header)
    with pytest.raises(LibertyError, match="not a plain name"):
        library_header("tt 025C", header)


# Metastability constants


def _meta(tau_rise=66.25, t0_rise=31.5, tau_fall=71.125, t0_fall=18.75, fit_rise=(64.5, 40.25),
          fit_fall=(71.125, 18.75), tau_latch=66.25, slew=50.0, load=2.0, edges=("rise", "fall"),
          tau_slave=60.5, high=250.0):
    """D rise signs off on tau_latch, above its fit's tau, and D fall on its fit."""
    from wotau.liberty import EdgeConstants, Metastability
    given = {"rise": EdgeConstants(tau_rise, t0_rise, *fit_rise),
             "fall": EdgeConstants(tau_fall, t0_fall, *fit_fall)}
    return Metastability({edge: given[edge] for edge in edges}, tau_latch, slew, load,
                         tau_slave, high)


def _with_meta(cell, meta):
    structure, measured = cell
    return structure, MeasuredCell(measured.name, measured.capacitance, measured.arcs, meta)


def _cell_attributes(text, name):
    return only(parse_liberty(text), "cell", name)


DEFINES = [("wotau_tau_rise", "cell", "float"), ("wotau_t0_rise", "cell", "float"),
           ("wotau_tau_fall", "cell", "float"), ("wotau_t0_fall", "cell", "float"),
           ("wotau_tau_fit_rise", "cell", "float"), ("wotau_t0_fit_rise", "cell", "float"),
           ("wotau_tau_fit_fall", "cell", "float"), ("wotau_t0_fit_fall", "cell", "float"),
           ("wotau_tau_latch", "cell", "float"), ("wotau_tau_slave", "cell", "float"),
           ("wotau_condition", "cell", "string")]
WRITTEN = {"wotau_tau_rise": 66.25, "wotau_t0_rise": 31.5, "wotau_tau_fall": 71.125,
           "wotau_t0_fall": 18.75, "wotau_tau_fit_rise": 64.5, "wotau_t0_fit_rise": 40.25,
           "wotau_tau_fit_fall": 71.125, "wotau_t0_fit_fall": 18.75, "wotau_tau_latch": 66.25,
           "wotau_tau_slave": 60.5}
EDGE_NAMES = ("wotau_tau_{}", "wotau_t0_{}", "wotau_tau_fit_{}", "wotau_t0_fit_{}")


def test_constants_written_in_ps_beside_their_condition(header):
    print("dfxtp_1 with the sign-off and fitted tau and T0 of both edges, dfrtp_2 with none")
    dfxtp, dfrtp = _two_cells(header)
    text = write_library(TT, header, [_with_meta(dfxtp, _meta()), dfrtp], GENERATOR)
    library = parse_liberty(text)
    assert [(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines] == DEFINES
    cell = only(library, "cell", DFXTP)
    for name, value in WRITTEN.items():
        assert float(cell[name]) == pytest.approx(value, rel=1e-9), name
    assert unquote(cell["wotau_condition"]) == ("tau and T0 in ps; CLK and D transition 50 ps; "
                                                "Q load 2 fF; sign-off with CLK held high, or high for 250 ps or longer and then low")

    # Write the cell's attributes in the order of the defines
    names = [a.name for a in cell.attributes if a.name.startswith("wotau_")]
    assert names == [name for name, _, _ in DEFINES]
    other = only(library, "cell", "sky130_fd_sc_hd__dfrtp_2")
    assert not [a for a in other.attributes if a.name.startswith("wotau_")]

    # Put the defines after the library's attributes and before its first group
    lines = text.splitlines()
    defines = [n for n, line in enumerate(lines) if line.startswith("  define (")]
    print(f"  defines on lines {defines[0] + 1} to {defines[-1] + 1}")
    assert defines == list(range(defines[0], defines[0] + 11))
    assert re.match(r"  \w+ .*;$", lines[defines[0] - 1]) and "{" not in lines[defines[0] - 1]
    assert lines[defines[-1] + 1].startswith("  operating_conditions (")
    assert lines[defines[0]] == "  define (wotau_tau_rise, cell, float);"


def test_condition_states_the_fit_slew_and_load(header, dfxtp):
    print("tau and T0 fitted at 35 ps and 1.5 fF, holding for a high phase of 437.6 ps")
    text = write_library(TT, header, [_with_meta(dfxtp, _meta(slew=35.0, load=1.5, high=437.6))],
                         GENERATOR)
    assert unquote(_cell_attributes(text, DFXTP)["wotau_condition"]) == (
        "tau and T0 in ps; CLK and D transition 35 ps; Q load 1.5 fF; sign-off with CLK held "
        "high, or high for 437.6 ps or longer and then low")


def test_a_file_written_before_the_slave_reads_without_it(header, tmp_path):
    from wotau.liberty import read_measured
    print("a Liberty whose cell has neither the slave's tau nor the high phase")
    dfxtp, _ = _two_cells(header)
    text = write_library(TT, header, [_with_meta(dfxtp, _meta(tau_slave=None, high=None))],
                         GENERATOR)
    cell = _cell_attributes(text, DFXTP)
    assert "wotau_tau_slave" not in cell
    assert unquote(cell["wotau_condition"]) == ("tau and T0 in ps; CLK and D transition 50 ps; "
                                                "Q load 2 fF")
    path = tmp_path / f"wotau_sky130_fd_sc_hd__{TT}.lib"
    path.write_text(text)
    meta = read_measured(path, TT, [DFXTP])[0].metastability
    assert meta.tau_slave_ps is None and meta.high_ps is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_missed_edge_writes_neither_of_its_attributes(header, dfxtp, edge):
    print(f"dfxtp_1 with only D {edge} fitted")
    text = write_library(TT, header, [_with_meta(dfxtp, _meta(edges=(edge,)))], GENERATOR)
    cell = _cell_attributes(text, DFXTP)
    other = {"rise": "fall", "fall": "rise"}[edge]
    assert all(name.format(edge) in cell for name in EDGE_NAMES)
    assert not any(name.format(other) in cell for name in EDGE_NAMES)
    assert "wotau_condition" in cell and "wotau_tau_latch" in cell and "wotau_tau_slave" in cell
    assert len(parse_liberty(text).defines) == 11


def test_no_constants_no_defines(header):
    print("two cells without constants: no define and no wotau_ attribute")
    text = write_library(TT, header, _two_cells(header), GENERATOR)
    assert not parse_liberty(text).defines
    assert "wotau_tau" not in text and "wotau_condition" not in text and "define" not in text


def test_constants_read_as_written(header, tmp_path):
    from wotau.liberty import read_measured
    print("two cells with unequal constants written and read back")
    dfxtp, dfrtp = _two_cells(header)
    written = [_with_meta(dfxtp, _meta()),
               _with_meta(dfrtp, _meta(81.0, 12.0, 77.5, 140.25, fit_fall=(76.25, 150.5),
                                       tau_latch=77.5, edges=("fall",)))]
    path = write_library_file(tmp_path / f"wotau_sky130_fd_sc_hd__{TT}.lib", TT, header,
                              written, GENERATOR)
    read = read_measured(path, TT, [DFXTP, "sky130_fd_sc_hd__dfrtp_2"])
    for (_, want), got in zip(written, read):
        print(f"  {got.name}: {got.metastability}")
        assert got.metastability == want.metastability
    assert read_measured(write_library_file(tmp_path / "none.lib", TT, header,
                                            _two_cells(header), GENERATOR),
                         TT, [DFXTP, "sky130_fd_sc_hd__dfrtp_2"])[0].metastability is None


BAD_CONSTANTS = {
    "tau 0": (dict(tau_rise=0.0), "tau and T0 of rise: 0.0 is not above 0"),
    "tau below 0": (dict(tau_fall=-1e-3), "tau and T0 of fall: -0.001 is not above 0"),
    "T0 0": (dict(t0_fall=0.0), "not above 0"),
    "T0 below 0": (dict(t0_rise=-5.0), "not above 0"),
    "tau nan": (dict(tau_rise=math.nan), "tau and T0 of rise"),
    "T0 inf": (dict(t0_rise=math.inf), "tau and T0 of rise"),
    "fit tau 0": (dict(fit_rise=(0.0, 40.25)), "tau and T0 of rise: 0.0 is not above 0"),
    "fit T0 below 0": (dict(fit_fall=(71.125, -18.75)), "tau and T0 of fall: -18.75"),
    "fit tau nan": (dict(fit_fall=(math.nan, 18.75)), "tau and T0 of fall"),
    "fit T0 inf": (dict(fit_rise=(64.5, math.inf)), "tau and T0 of rise"),
    "fit tau none": (dict(fit_rise=(None, 40.25)), "tau and T0 of rise"),
    "tau_latch 0": (dict(tau_latch=0.0), "tau_latch: 0.0 is not above 0"),
    "tau_latch below 0": (dict(tau_latch=-66.25), "tau_latch: -66.25 is not above 0"),
    "tau_latch inf": (dict(tau_latch=math.inf), "tau_latch"),
    "slew 0": (dict(slew=0.0), "transition and load of the fit: 0.0"),
    "load nan": (dict(load=math.nan), "transition and load"),
    "no edge": (dict(edges=()), "metastability of no edge"),
    "sign-off tau below the fit's": (dict(tau_rise=64.25),
                                     "the sign-off tau of rise, 64.25 ps, is below the fit's "
                                     "64.5 ps"),
    "sign-off tau just below the fit's": (dict(tau_fall=math.nextafter(71.125, 0.0)),
                                          "sign-off tau of fall, .* is below the fit's 71.125"),
    "sign-off tau just below tau_latch": (dict(tau_latch=math.nextafter(66.25, math.inf)),
                                          "sign-off tau of rise, 66.25 ps, is below a latch's"),
    "sign-off tau just below the slave's": (dict(tau_slave=math.nextafter(66.25, math.inf)),
                                            "sign-off tau of rise, 66.25 ps, is below a latch's"),
    "a slave's tau without a high phase": (dict(high=None), "come together"),
    "a high phase without a slave's tau": (dict(tau_slave=None), "come together"),
}


@pytest.mark.parametrize("fault", sorted(BAD_CONSTANTS))
def test_bad_constants_refused(fault):
    print(f"metastability constants with {fault}")
    changes, match = BAD_CONSTANTS[fault]
    with pytest.raises(LibertyError, match=match) as caught:
        _meta(**changes)
    print(f"  {caught.value}")


def test_smallest_positive_constants_accepted():
    _meta(tau_rise=5e-324, t0_rise=5e-324, fit_rise=(5e-324, 5e-324), tau_latch=5e-324,
          slew=5e-324, load=5e-324, tau_slave=5e-324, high=5e-324)


def test_a_sign_off_tau_equal_to_the_fits_or_just_above_accepted():
    print("sign-off tau of D fall equal to its fit's, then of D rise one step above its fit's")
    assert _meta().edges["fall"].tau_ps == _meta().edges["fall"].tau_fit_ps
    _meta(tau_rise=math.nextafter(64.5, math.inf), tau_latch=64.5)


def test_an_edge_outside_rise_and_fall_refused():
    from wotau.liberty import EdgeConstants, Metastability
    with pytest.raises(LibertyError, match="not among rise, fall"):
        Metastability({"both": EdgeConstants(60.0, 20.0, 60.0, 20.0)}, 55.0, 50.0, 2.0)


def _without(*names):
    def change(text):
        for name in names:
            text = re.sub(rf'\n +{name} : (?:"[^"]*"|[^;]+);', "", text, count=1)
        return text
    return change


CONSTANT_GARBLES = {
    "tau without T0": (_without("wotau_t0_rise"), "wotau_tau_rise, wotau_t0_rise, "
                       "wotau_tau_fit_rise, wotau_t0_fit_rise are not given together"),
    "T0 without tau": (_without("wotau_tau_fall"), "wotau_tau_fall, .* not given together"),
    "an edge without its fit's tau": (_without("wotau_tau_fit_rise"), "not given together"),
    "an edge without its fit's T0": (_without("wotau_t0_fit_fall"), "not given together"),
    "an edge without its fit": (_without("wotau_tau_fit_fall", "wotau_t0_fit_fall"),
                                "wotau_tau_fall, .* not given together"),
    "a fit without its sign-off constants": (_without("wotau_tau_rise", "wotau_t0_rise"),
                                             "wotau_tau_rise, .* not given together"),
    "no tau_latch": (_without("wotau_tau_latch"), "wotau_tau_latch None and 2 fitted edge"),
    "tau_latch alone": (_without(*[name.format(edge) for edge in ("rise", "fall")
                                   for name in EDGE_NAMES], "wotau_condition"),
                        "wotau_condition None, wotau_tau_latch 66.25 and 0 fitted edge"),
    "no slave tau": (_without("wotau_tau_slave"), "wotau_tau_slave None and the condition's "
                     "high phase '250' are not given together"),
    "a condition without its high phase": (
        lambda text: text.replace("; sign-off with CLK held high, or high for 250 ps or longer "
                                  "and then low", "", 1),
        "wotau_tau_slave 60.5 and the condition's high phase None"),
    "a slave tau above the sign-off tau": (
        lambda text: text.replace("wotau_tau_slave : 60.5;", "wotau_tau_slave : 70;", 1),
        "the sign-off tau of rise, 66.25 ps, is below a latch's own tau"),
    "a high phase of 0": (lambda text: text.replace("high for 250 ps", "high for 0 ps", 1),
                          "the slave's tau and the high phase: 0.0 is not above 0"),
    "a tau_latch of 0": (lambda text: text.replace("wotau_tau_latch : 66.25;",
                                                   "wotau_tau_latch : 0;", 1),
                         "tau_latch: 0.0 is not above 0"),
    "a sign-off tau below the fit's": (lambda text: text.replace("wotau_tau_rise : 66.25;",
                                                                 "wotau_tau_rise : 64;", 1),
                                       "the sign-off tau of rise, 64.0 ps, is below the fit's"),
    "no condition": (lambda text: re.sub(r'\n +wotau_condition : "[^"]*";', "", text, count=1),
                     "wotau_condition None"),
    "a condition alone": (lambda text: re.sub(r"\n +wotau_(?:tau|t0)_\w+ : [^;]+;", "", text),
                          "0 fitted edge"),
    "a condition in ns": (lambda text: text.replace("transition 50 ps", "transition 0.05 ns", 1),
                          "tau and T0 in ps"),
    "a tau that is no number": (lambda text: text.replace("wotau_tau_rise : 66.25;",
                                                          'wotau_tau_rise : "66.25x";', 1),
                                "is not a number"),
    "a T0 of 0": (lambda text: text.replace("wotau_t0_rise : 31.5;", "wotau_t0_rise : 0;", 1),
                  "not above 0"),
    "tau twice": (lambda text: text.replace("wotau_tau_rise : 66.25;",
                                            "wotau_tau_rise : 66.25;\n    wotau_tau_rise : 67;", 1),
                  "2 wotau_tau_rise attributes"),
}


@pytest.mark.parametrize("fault", sorted(CONSTANT_GARBLES))
def test_garbled_constants_fail_to_read(header, dfxtp, tmp_path, fault):
    from wotau.liberty import read_measured
    print(f"reading dfxtp_1's constants with {fault}")
    change, match = CONSTANT_GARBLES[fault]
    text = write_library(TT, header, [_with_meta(dfxtp, _meta())], GENERATOR)
    path = tmp_path / "x.lib"
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(LibertyError, match=match) as caught:
        read_measured(path, TT, [DFXTP])
    print(f"  {caught.value}")


def test_changes_name_each_value_that_differs():
    from wotau.liberty import metastability_changes
    print("constants of the Liberty against the results file")
    old = _meta()
    new = _meta(tau_rise=66.5, fit_rise=(64.5, 40.5), tau_latch=66.5, edges=("rise",), load=2.5)
    lines = metastability_changes(DFXTP, old, new)
    for line in lines:
        print(f"  {line}")
    assert lines == [
        f"{DFXTP} wotau_tau_rise: 66.25 becomes 66.5",
        f"{DFXTP} wotau_tau_fall: 71.125 becomes none",
        f"{DFXTP} wotau_t0_fall: 18.75 becomes none",
        f"{DFXTP} wotau_t0_fit_rise: 40.25 becomes 40.5",
        f"{DFXTP} wotau_tau_fit_fall: 71.125 becomes none",
        f"{DFXTP} wotau_t0_fit_fall: 18.75 becomes none",
        f"{DFXTP} wotau_tau_latch: 66.25 becomes 66.5",
        f'{DFXTP} wotau_condition: "tau and T0 in ps; CLK and D transition 50 ps; Q load 2 fF'
        f'; sign-off with CLK held high, or high for 250 ps or longer and then low" becomes "tau and T0 in ps; CLK and D transition 50 ps; Q load 2.5 fF'
        f'; sign-off with CLK held high, or high for 250 ps or longer and then low"',
    ]
    assert (metastability_changes(DFXTP, None, old)[0]
            == f"{DFXTP} wotau_tau_rise: none becomes 66.25")
    assert metastability_changes(DFXTP, old, _meta()) == []
    assert metastability_changes(DFXTP, None, None) == []


@pytest.mark.parametrize("carrier", ["kept", "new"])
def test_update_declares_the_constants_of_either_cell(header, tmp_path, carrier):
    from wotau import CELLS
    from wotau.liberty import Kept
    print(f"--update with the {carrier} cell alone carrying constants")
    dfxtp, dfrtp = _two_cells(header)
    kept_cell = _with_meta(dfrtp, _meta()) if carrier == "kept" else dfrtp
    new_cell = _with_meta(dfxtp, _meta(70.0, 20.0)) if carrier == "new" else dfxtp
    path = write_library_file(tmp_path / "x.lib", TT, header, [dfxtp, kept_cell], GENERATOR)
    kept = Kept.read(path, [DFXTP], CELLS)
    kept.check_header(TT, header)
    write_library_file(path, TT, header, [new_cell], GENERATOR + " --update", kept)
    text = path.read_text()
    library = parse_liberty(text)
    assert [(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines] == DEFINES
    assert text.count("  define (") == 11
    carrying = DFXTP if carrier == "new" else "sky130_fd_sc_hd__dfrtp_2"
    assert "wotau_tau_rise" in only(library, "cell", carrying)

    # Write it again with no constant at all, so the defines go
    kept = Kept.read(path, [DFXTP, "sky130_fd_sc_hd__dfrtp_2"], CELLS)
    write_library_file(path, TT, header, [dfxtp, dfrtp], GENERATOR + " --update", kept)
    assert "define" not in path.read_text()


def test_update_of_a_file_with_defines_keeps_its_header(header, tmp_path):
    from wotau import CELLS
    from wotau.liberty import Kept, library_header
    print("the header of a file with defines, read back, equals the one to write")
    dfxtp, dfrtp = _two_cells(header)
    path = write_library_file(tmp_path / "x.lib", TT, header,
                              [dfxtp, _with_meta(dfrtp, _meta())], GENERATOR)
    kept = Kept.read(path, [DFXTP], CELLS)
    assert kept.header == library_header(TT, header)


def _tool_output(command: list[str]) -> str:
    import subprocess
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    flagged = [line for line in text.splitlines() if "Warning" in line or "Error" in line]
    assert not flagged, "\n".join(flagged)
    return text


def test_opensta_and_yosys_read_the_constants_without_warning(header, tmp_path):
    import shutil
    print("OpenSTA and Yosys read a library with constants on one edge and on both")
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    dfxtp, dfrtp = _two_cells(header)
    path = write_library_file(tmp_path / "x.lib", TT, header,
                              [_with_meta(dfxtp, _meta()),
                               _with_meta(dfrtp, _meta(edges=("fall",)))], GENERATOR)
    assert len(parse_liberty(path.read_text()).defines) == 11
    assert "wotau_tau_fit_rise : 64.5;" in path.read_text()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"read [get_full_name [get_lib_cells */{DFXTP}]]\"\n")
    text = _tool_output(["sta", "-no_init", "-exit", str(script)])
    assert f"read wotau_sky130_fd_sc_hd__{TT}/{DFXTP}" in text
    print("  sta: read, no warning")
    text = _tool_output(["yosys", "-p", f"read_liberty -lib {path}"])
    assert "End of script." in text
    print("  yosys: read, no warning")
