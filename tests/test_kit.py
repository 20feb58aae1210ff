"""Tests of wotau.kit."""

from __future__ import annotations

import builtins
import os
from pathlib import Path

import pytest

from wotau import CELLS, kit
from wotau.kit import KitError

# Most tests copy mini.lib (a cut-down Liberty, made-up numbers) into a temporary folder
# under a kit file name and edit it there. The "real kit" tests read the kit at
# $PDK_ROOT: only headers, the tt_025C_1v80 header and six cell groups.
MINI = Path(__file__).parent / "cases" / "kit" / "mini.lib"
TT = "tt_025C_1v80"
PLAIN = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def mini_text() -> str:
    return MINI.read_text()


def kit_dir(tmp_path: Path, files: dict[str, str]) -> Path:
    """A Liberty folder holding the given files (name -> text)."""
    d = tmp_path / "lib"
    d.mkdir(parents=True)
    for name, text in files.items():
        (d / name).write_text(text)
    return d


def edited(old: str, new: str, count: int = 1) -> str:
    text = mini_text()
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


class ReadSpy:
    """Stands in for open() inside wotau.kit and counts what each file gives."""

    def __init__(self):
        self.read = {}      # file name -> bytes or characters returned

    def __call__(self, file, *args, **kwargs):
        f = builtins.open(file, *args, **kwargs)
        spy, name = self, Path(file).name

        class Wrapped:
            def __enter__(self):
                return self

            def __exit__(self, *exc):
                f.close()

            def read(self, n=-1):
                data = f.read(n)
                spy.read[name] = spy.read.get(name, 0) + len(data)
                return data

        return Wrapped()


# ---------------------------------------------------------------------------------
# The real kit


def test_real_kit_16_corners_from_18_files_headers_only(monkeypatch):
    spy = ReadSpy()
    monkeypatch.setattr(kit, "open", spy, raising=False)
    corners = kit.shipped_corners()
    names = [c.name for c in corners]
    assert len(corners) == 16
    assert names == sorted(names)
    files = [c.path for c in corners] + [v for c in corners for v in c.variants]
    assert len(files) == 18
    with_variants = {c.name: [v.name for v in c.variants] for c in corners if c.variants}
    assert with_variants == {
        "ff_n40C_1v95": ["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"],
        "ss_n40C_1v60": ["sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"],
    }
    tt = corners[names.index(TT)]
    assert (tt.process, tt.vdd, tt.temp, tt.path.name) == ("tt", 1.8, 25.0, PLAIN)
    ss = corners[names.index("ss_n40C_1v28")]
    assert (ss.process, ss.vdd, ss.temp) == ("ss", 1.28, -40.0)
    # Every file was opened and none gave more than its header's cap.
    assert len(spy.read) == 18
    assert max(spy.read.values()) <= kit.HEAD_BYTES
    assert spy.read["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"] <= kit.HEAD_BYTES
    assert spy.read["sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"] <= kit.HEAD_BYTES


def test_real_kit_variant_never_read_whole(monkeypatch):
    corners = {c.name: c for c in kit.shipped_corners()}
    variant = corners["ff_n40C_1v95"].variants[0]
    with pytest.raises(KitError, match="variant file"):
        kit._text(variant)
    spy = ReadSpy()
    monkeypatch.setattr(kit, "open", spy, raising=False)
    kit.clear_caches()
    text = kit.header_text("ff_n40C_1v95")
    assert 'operating_conditions ("ff_n40C_1v95")' in text
    # The header came from the plain file; the variant gave its header only.
    assert spy.read["sky130_fd_sc_hd__ff_n40C_1v95.lib"] > kit.HEAD_BYTES
    assert spy.read.get(variant.name, 0) <= kit.HEAD_BYTES
    kit.clear_caches()


def test_real_kit_corner_table():
    text = kit.list_corners_text()
    print(text)
    lines = text.splitlines()
    assert lines[0].split()[:3] == ["corner", "process", "VDD"]
    assert sum(1 for line in lines if line.startswith(("tt_", "ss_", "ff_"))) == 16
    assert "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib" in text
    assert lines[-1].startswith("16 corners from 18 files")


def test_real_kit_tt_header_facts():
    f = kit.header_facts(TT)
    print(f)
    assert f.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert f.time_unit == (1.0, "ns") and f.capacitive_load_unit == (1.0, "pf")
    assert f.voltage_unit == (1.0, "V") and f.current_unit == (1.0, "mA")
    assert (f.input_threshold_pct_rise, f.output_threshold_pct_fall) == (50.0, 50.0)
    assert (f.slew_lower_threshold_pct_rise, f.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert f.slew_derate_from_library == 1.0
    assert f.operating_conditions.name == TT == f.default_operating_conditions
    assert (f.operating_conditions.voltage, f.operating_conditions.temperature) == (1.8, 25.0)
    assert f.operating_conditions.tree_type == "balanced_tree"
    assert f.voltage_map["VPWR"] == 1.8 and f.voltage_map["VGND"] == 0.0
    assert f.normalized_driver_waveform.name == "ramp"
    assert {"del_1_7_7", "vio_3_3_1", "constraint_3_0_1"} <= set(f.lu_table_templates)
    assert ("violation_delay_degrade_pct", "timing", "string") in f.defines
    assert "cell (" not in kit.header_text(TT)


# What each of the six cells holds at tt_025C_1v80: pins in the kit's order, each
# pin's timing_types, and the ff attributes present.
SIX = {
    "sky130_fd_sc_hd__dfxtp_1": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "Q": ["rising_edge"]},
        {"clocked_on", "next_state"}),
    "sky130_fd_sc_hd__dfxtp_4": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "Q": ["rising_edge"]},
        {"clocked_on", "next_state"}),
    "sky130_fd_sc_hd__dfrtp_2": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "Q": ["rising_edge", "clear"],
         "RESET_B": ["recovery_rising", "removal_rising", "min_pulse_width"]},
        {"clocked_on", "next_state", "clear"}),
    "sky130_fd_sc_hd__dfbbp_1": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "Q": ["rising_edge", "clear", "preset"],
         "Q_N": ["rising_edge", "preset", "clear"],
         "RESET_B": ["recovery_rising", "removal_rising", "min_pulse_width",
                     "non_seq_setup_rising", "non_seq_hold_rising"],
         "SET_B": ["recovery_rising", "removal_rising", "non_seq_setup_rising",
                   "min_pulse_width", "non_seq_hold_rising"]},
        {"clocked_on", "next_state", "clear", "preset",
         "clear_preset_var1", "clear_preset_var2"}),
    "sky130_fd_sc_hd__sdfxtp_2": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "Q": ["rising_edge"], "SCD": ["setup_rising", "hold_rising"],
         "SCE": ["setup_rising", "hold_rising"]},
        {"clocked_on", "next_state"}),
    "sky130_fd_sc_hd__edfxtp_1": (
        {"CLK": ["min_pulse_width"], "D": ["setup_rising", "hold_rising"],
         "DE": ["setup_rising", "hold_rising"], "Q": ["rising_edge"]},
        {"clocked_on", "next_state"}),
}


def test_six_cells_listed_are_the_package_cells():
    assert set(SIX) == set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_real_kit_cell_structure(cell):
    s = kit.cell_structure(TT, cell)
    pins, ff_keys = SIX[cell]
    print(cell, s.area, s.cell_footprint,
          {p.name: [t.timing_type for t in p.timing] for p in s.pins.values()})
    assert s.name == cell
    assert list(s.pins) == list(pins)
    assert {n: [t.timing_type for t in p.timing] for n, p in s.pins.items()} == pins
    assert set(s.ff) - {"names"} == ff_keys and s.ff["names"] == ("IQ", "IQ_N")
    assert [p["name"] for p in s.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert [n for n, p in s.pins.items() if p.clock] == ["CLK"]
    for p in s.pins.values():
        assert (p.related_power_pin, p.related_ground_pin) == ("VPWR", "VGND")
        for t in p.timing:
            assert t.tables, (p.name, t.timing_type)
            for table in t.tables:
                assert table.index_1, (p.name, t.timing_type, table.table)
            if t.timing_type == "rising_edge":
                assert t.timing_sense == "non_unate"
                assert set(t.table_names) == {"cell_rise", "cell_fall",
                                              "rise_transition", "fall_transition"}
                assert len(t.tables[0].index_1) == 7 and len(t.tables[0].index_2) == 7
    assert s.cell_footprint == cell.rsplit("_", 1)[0]
    assert s.attributes == {"driver_waveform_fall": "ramp", "driver_waveform_rise": "ramp"}
    assert (s.test_cell is not None) == (cell == "sky130_fd_sc_hd__sdfxtp_2")


def test_real_kit_dfxtp_1():
    s = kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1")
    assert s.area == pytest.approx(20.0192)
    assert list(s.pins) == ["CLK", "D", "Q"]
    assert (s.ff["clocked_on"], s.ff["next_state"]) == ("CLK", "D")
    assert len(s.pg_pins) == 4
    assert s.pg_pins[0] == {"name": "VGND", "pg_type": "primary_ground",
                            "voltage_name": "VGND", "related_bias_pin": "VNB"}
    assert s.pins["Q"].direction == "output" and s.pins["Q"].function == "IQ"
    assert s.pins["D"].direction == "input" and s.pins["D"].function is None


def test_real_kit_dfbbp_1():
    s = kit.cell_structure(TT, "sky130_fd_sc_hd__dfbbp_1")
    assert s.pins["Q"].function == "IQ" and s.pins["Q_N"].function == "IQ_N"
    assert (s.ff["clear"], s.ff["preset"]) == ("!RESET_B", "!SET_B")
    assert (s.ff["clear_preset_var1"], s.ff["clear_preset_var2"]) == ("H", "L")


def test_real_kit_sdfxtp_2_scan_structure():
    s = kit.cell_structure(TT, "sky130_fd_sc_hd__sdfxtp_2")
    assert [s.pins[p].nextstate_type for p in ("D", "SCD", "SCE")] == \
        ["data", "scan_in", "scan_enable"]
    assert s.test_cell["pins"]["SCE"]["signal_type"] == "test_scan_enable"
    assert s.test_cell["ff"]["next_state"] == "D"


# ---------------------------------------------------------------------------------
# Not shipped, missing folders, no kit


@pytest.mark.parametrize("corner", ["nokit_025C_1v80", "tt_030C_1v80"])
def test_corner_not_shipped(corner):
    with pytest.raises(KitError, match=rf"{corner} is not shipped.*shipped: ff_100C_1v65"):
        kit.liberty_path(corner)


def test_missing_folder(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit.shipped_corners(tmp_path / "nokit")


def test_empty_folder(tmp_path):
    with pytest.raises(KitError, match="holds no sky130_fd_sc_hd__"):
        kit.shipped_corners(tmp_path)


def test_pdk_root_unset_or_without_sky130a(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.liberty_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no sky130A"):
        kit.liberty_dir()
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="Liberty folder .* is missing"):
        kit.liberty_dir()


# ---------------------------------------------------------------------------------
# Corner listing on mini.lib


def test_mini_lists_one_corner(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    [c] = kit.shipped_corners(d)
    assert (c.name, c.process, c.vdd, c.temp, c.variants) == (TT, "tt", 1.8, 25.0, ())
    assert kit.liberty_path(TT, d) == d / PLAIN


def test_variant_attached_to_its_corner(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text(),
                           "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib": mini_text()})
    [c] = kit.shipped_corners(d)
    assert c.path.name == PLAIN
    assert [v.name for v in c.variants] == ["sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib"]


def test_variant_without_plain_file_fails(tmp_path):
    d = kit_dir(tmp_path, {"sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib": mini_text()})
    with pytest.raises(KitError, match="no plain file of their corner"):
        kit.shipped_corners(d)


def test_file_name_disagrees_with_operating_conditions(tmp_path):
    d = kit_dir(tmp_path, {"sky130_fd_sc_hd__tt_100C_1v80.lib": mini_text()})
    with pytest.raises(KitError, match="tt_100C_1v80.lib: the file name says corner "
                                       "tt_100C_1v80 but its operating_conditions say "
                                       "tt_025C_1v80"):
        kit.shipped_corners(d)


def test_variant_name_disagrees_with_operating_conditions(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text(),
                           "sky130_fd_sc_hd__tt_025C_1v80_extra.lib": mini_text()})
    with pytest.raises(KitError, match="_extra.lib: the file name says corner"):
        kit.shipped_corners(d)


def test_no_operating_conditions(tmp_path):
    text = edited('operating_conditions ("tt_025C_1v80")', 'wire_load ("Small")')
    d = kit_dir(tmp_path, {PLAIN: text})
    with pytest.raises(KitError, match=f"{PLAIN}: no operating_conditions group"):
        kit.shipped_corners(d)


def test_two_operating_conditions(tmp_path):
    text = edited('    lu_table_template ("del_1_2_2")',
                  '    operating_conditions ("tt_100C_1v80") { voltage : 1.8; process : 1;'
                  ' temperature : 100; }\n    lu_table_template ("del_1_2_2")')
    d = kit_dir(tmp_path, {PLAIN: text})
    with pytest.raises(KitError, match="2 operating_conditions groups"):
        kit.shipped_corners(d)


def test_operating_conditions_number_garbled(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: edited("temperature : 25.000000000;", "temperature : warm;")})
    with pytest.raises(KitError, match="temperature is 'warm', not a number"):
        kit.shipped_corners(d)


def test_header_cap_boundary(tmp_path):
    """operating_conditions closing at the cap's last byte is found; one byte later it
    is outside the header text and the file fails."""
    text = mini_text()
    start = text.index('    operating_conditions ("tt_025C_1v80")')
    close = text.index("}", start)
    for shift, ok in ((0, True), (1, False)):
        pad_len = kit.HEAD_BYTES - 1 - close + shift
        pad = "/*" + "x" * (pad_len - 5) + "*/\n"
        assert len(pad) == pad_len
        padded = text[:start] + pad + text[start:]
        assert (padded.index("}", start + pad_len) == kit.HEAD_BYTES - 1) == ok
        d = kit_dir(tmp_path / str(shift), {PLAIN: padded})
        if ok:
            assert [c.name for c in kit.shipped_corners(d)] == [TT]
        else:
            with pytest.raises(KitError, match="no operating_conditions group"):
                kit.shipped_corners(d)


@pytest.mark.parametrize("old,new,ok", [
    ("voltage : 1.8000000000;", "voltage : 1.804;", True),
    ("voltage : 1.8000000000;", "voltage : 1.806;", False),
    ("voltage : 1.8000000000;", "voltage : 1.796;", True),
    ("voltage : 1.8000000000;", "voltage : 1.794;", False),
    ("temperature : 25.000000000;", "temperature : 25.4;", True),
    ("temperature : 25.000000000;", "temperature : 25.6;", False),
    ("temperature : 25.000000000;", "temperature : 24.6;", True),
    ("temperature : 25.000000000;", "temperature : 24.4;", False),
])
def test_operating_conditions_agree_with_name(tmp_path, old, new, ok):
    d = kit_dir(tmp_path, {PLAIN: edited(old, new)})
    if ok:
        assert len(kit.shipped_corners(d)) == 1
    else:
        with pytest.raises(KitError, match="disagrees with the corner name"):
            kit.shipped_corners(d)


def test_corner_name_garbled(tmp_path):
    text = mini_text().replace("tt_025C_1v80", "nokit_025C_1v80")
    d = kit_dir(tmp_path, {"sky130_fd_sc_hd__nokit_025C_1v80.lib": text})
    with pytest.raises(KitError, match="'nokit_025C_1v80' is not of the form"):
        kit.shipped_corners(d)


def test_corner_table_on_mini(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text(),
                           "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib": mini_text()})
    text = kit.list_corners_text(d)
    row = [line for line in text.splitlines() if line.startswith(TT)][0]
    assert row.split() == [TT, "tt", "1.80", "25", PLAIN,
                           "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib"]
    assert text.splitlines()[-1].startswith("1 corners from 2 files")


# ---------------------------------------------------------------------------------
# Cutting and parsing on mini.lib


def test_header_text_removes_cells_keeps_braces_in_strings_and_comments(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    h = kit.header_text(TT, d)
    assert h.startswith('library ("sky130_fd_sc_hd__tt_025C_1v80") {')
    assert h.rstrip().endswith("}")
    assert "cell (" not in h and "pin (" not in h
    assert '"a } and a { inside a string"' in h and "/* a comment with a { brace */" in h
    g = kit.header_group(TT, d)
    assert g.group_name == "library" and not g.get_groups("cell")


def test_cell_text_and_group(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    t = kit.cell_text(TT, "sky130_fd_sc_hd__dfxtp_1", d)
    assert t.startswith('cell ("sky130_fd_sc_hd__dfxtp_1") {') and t.endswith("}")
    assert "/* a comment with a } brace */" in t and "dfrtp_2" not in t
    g = kit.cell_group(TT, "sky130_fd_sc_hd__dfrtp_2", d)
    assert g.group_name == "cell" and [p.args[0].value for p in g.get_groups("pin")] == \
        ["CLK", "D", "RESET_B", "Q"]


def test_mini_header_facts(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    f = kit.header_facts(TT, d)
    assert f.lu_table_templates["vio_2_2_1"].variables == \
        ("related_pin_transition", "constrained_pin_transition")
    assert f.normalized_driver_waveform.values == ((0.0, 0.03), (0.0, 1.1))
    assert f.voltage_map == {"VGND": 0.0, "VPWR": 1.8}


def test_mini_cell_structure(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    s = kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1", d)
    assert s.area == 11.0 and list(s.pins) == ["CLK", "D", "Q"]
    [t] = s.pins["D"].timing
    assert (t.related_pin, t.timing_type, t.table_names) == \
        ("CLK", "setup_rising", ("rise_constraint",))
    assert (t.tables[0].index_1, t.tables[0].index_2) == ((0.02, 1.0), (0.03, 1.1))
    assert t.other_attributes == {"violation_delay_degrade_pct": "10.0"}
    # Kit numbers other than area and index values are not carried.
    assert "cell_leakage_power" not in s.attributes
    r = kit.cell_structure(TT, "sky130_fd_sc_hd__dfrtp_2", d)
    assert r.ff["clear"] == "!RESET_B" and r.pg_pins == []


def test_missing_cell(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    with pytest.raises(KitError, match=f"{PLAIN}: no cell group sky130_fd_sc_hd__dfbbp_1"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfbbp_1", d)


def test_truncated_cell(tmp_path):
    text = mini_text()
    cut = text[: text.index('pin ("RESET_B")')]
    d = kit_dir(tmp_path, {PLAIN: cut})
    with pytest.raises(KitError, match=r"cell \(sky130_fd_sc_hd__dfrtp_2\) opened at line "
                                       r"\d+ is not closed before the end of the file"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfrtp_2", d)
    with pytest.raises(KitError, match=r"cell \(sky130_fd_sc_hd__dfrtp_2\) opened at line "
                                       r"\d+ is not closed"):
        kit.header_text(TT, d)
    # The whole cell before the cut is still readable.
    assert kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1", d).area == 11.0


def test_truncated_inside_a_string(tmp_path):
    text = mini_text()
    cut = text[: text.index('"IQ","IQ_N"') + 2]
    d = kit_dir(tmp_path, {PLAIN: cut})
    with pytest.raises(KitError, match="unterminated string"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfxtp_1", d)


def test_cell_missing_a_brace_swallows_the_next(tmp_path):
    text = edited('            next_state : "D";\n        }\n        pg_pin ("VGND")',
                  '            next_state : "D";\n        pg_pin ("VGND")')
    d = kit_dir(tmp_path, {PLAIN: text})
    with pytest.raises(KitError, match=r"swallows cell \(sky130_fd_sc_hd__dfrtp_2\)"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfxtp_1", d)


def test_cell_with_an_extra_brace(tmp_path):
    text = edited('        cell_footprint : "sky130_fd_sc_hd__dfxtp";\n',
                  '        cell_footprint : "sky130_fd_sc_hd__dfxtp";\n        }\n')
    d = kit_dir(tmp_path, {PLAIN: text})
    with pytest.raises(KitError, match="neither a cell group nor the library's end"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfxtp_1", d)
    with pytest.raises(KitError, match="text after the library group closes"):
        kit.header_text(TT, d)


def test_cell_twice(tmp_path):
    text = edited('cell ("sky130_fd_sc_hd__dfrtp_2")', 'cell ("sky130_fd_sc_hd__dfxtp_1")')
    d = kit_dir(tmp_path, {PLAIN: text})
    with pytest.raises(KitError, match="appears 2 times"):
        kit.cell_text(TT, "sky130_fd_sc_hd__dfxtp_1", d)


@pytest.mark.parametrize("attribute", [
    "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "time_unit",
])
def test_header_missing_a_required_fact(tmp_path, attribute):
    lines = [ln for ln in mini_text().splitlines(keepends=True)
             if not ln.strip().startswith(attribute + " ")]
    d = kit_dir(tmp_path, {PLAIN: "".join(lines)})
    with pytest.raises(KitError, match=f"{PLAIN} header: {attribute} is missing"):
        kit.header_facts(TT, d)


def test_header_missing_capacitive_load_unit(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: edited('    capacitive_load_unit(1.0000000000, "pf");\n', "")})
    with pytest.raises(KitError, match="capacitive_load_unit is missing"):
        kit.header_facts(TT, d)


def test_header_unit_garbled(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: edited('time_unit : "1ns";', 'time_unit : "ns";')})
    with pytest.raises(KitError, match="time_unit is .*not a number and a unit"):
        kit.header_facts(TT, d)


def test_header_parse_error(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: edited('delay_model : "table_lookup";',
                                         'delay_model "table_lookup";')})
    with pytest.raises(KitError, match=f"liberty-parser cannot read the header of {PLAIN}"):
        kit.header_group(TT, d)


@pytest.mark.parametrize("old,new,match", [
    ('direction : "output";', 'direction "output";',
     r"cannot read cell \(sky130_fd_sc_hd__dfxtp_1\)"),
    ('            direction : "output";\n', "", r"pin \(Q\): direction is missing"),
    ('clock : "true";', 'clock : "maybe";', r"pin \(CLK\) clock is .*not true or false"),
    ("        area : 11.000000000;\n", "",
     r"cell \(sky130_fd_sc_hd__dfxtp_1\): area is missing"),
], ids=["parse_error", "pin_without_direction", "clock_garbled", "cell_without_area"])
def test_cell_structure_garbled(tmp_path, old, new, match):
    d = kit_dir(tmp_path, {PLAIN: edited(old, new)})
    with pytest.raises(KitError, match=match):
        kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1", d)


def test_edited_file_is_read_again(tmp_path):
    d = kit_dir(tmp_path, {PLAIN: mini_text()})
    assert kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1", d).area == 11.0
    text = edited("area : 11.000000000;", "area : 13.500000000;")
    (d / PLAIN).write_text(text)
    st = (d / PLAIN).stat()
    os.utime(d / PLAIN, ns=(st.st_atime_ns, st.st_mtime_ns + 1_000_000))
    assert kit.cell_structure(TT, "sky130_fd_sc_hd__dfxtp_1", d).area == 13.5
