"""Tests of corner names and wotau.corner."""

from pathlib import Path

import pytest

from wotau import corner, kit
from wotau.corner import Corner, CornerError
from wotau.kit import KitError


@pytest.mark.parametrize("name,expected", [
    ("tt_025C_1v80", ("tt", 1.80, 25.0)),
    ("ss_n40C_1v60", ("ss", 1.60, -40.0)),
    ("ss_n41C_1v60", ("ss", 1.60, -41.0)),    # just past the kit's coldest
    ("ff_125C_1v95", ("ff", 1.95, 125.0)),
    ("sf_000C_0v00", ("sf", 0.0, 0.0)),
    ("fs_999C_9v99", ("fs", 9.99, 999.0)),
    ("tt_n99C_1v80", ("tt", 1.80, -99.0)),
])
def test_parse(name, expected):
    assert kit.parse_corner_name(name) == expected
    assert corner.parse_name(name) == Corner(*expected)


@pytest.mark.parametrize("name", [
    "tt_25C_1v80",       # two digits without n
    "tt_0250C_1v80",     # four digits
    "tt_n4C_1v80",       # n and one digit
    "tt_n040C_1v80",     # n and three digits
    "tt_n00C_1v80",      # minus zero
    "tt_025C_1v8",       # one digit of hundredths
    "tt_025C_1v800",     # three digits of hundredths
    "tt_025C_10v80",     # two digits of volts
    "tt_025c_1v80",
    "TT_025C_1v80",
    "tt_025C_1v80_ccsnoise",
    "",
])
def test_garbled_name_refused(name):
    with pytest.raises(CornerError, match="corner name"):
        corner.parse_name(name)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "t_025C_1v80", "xx_025C_1v80"])
def test_unknown_process_refused(name):
    process = name.split("_")[0]
    with pytest.raises(CornerError, match=f"process '{process}' is not one of tt, ss, ff, sf, fs"):
        kit.parse_corner_name(name)


def test_corner_error_is_a_kit_error_and_a_value_error():
    assert issubclass(CornerError, KitError) and issubclass(CornerError, ValueError)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n40C_1v28", "ss_n41C_1v60", "ff_100C_1v65",
                                  "ss_125C_1v62", "fs_005C_0v05", "sf_n09C_2v00", "tt_000C_1v80"])
def test_format_inverts_parse(name):
    assert kit.format_corner_name(*kit.parse_corner_name(name)) == name
    assert corner.parse_name(name).name == name


@pytest.mark.parametrize("process,vdd,temp,match", [
    ("nokit", 1.8, 25, "unknown process 'nokit'"),
    ("tt", 1.8, 25.5, "not a whole degree"),
    ("tt", 1.805, 25, "not a whole 10 mV"),
    ("tt", 1.8, -100, "outside -99 to 999 C"),
    ("tt", 1.8, 1000, "outside -99 to 999 C"),
    ("tt", 10.0, 25, "outside 0 to 9.99 V"),
    ("tt", -0.1, 25, "outside 0 to 9.99 V"),
])
def test_format_refuses_what_no_name_carries(process, vdd, temp, match):
    with pytest.raises(CornerError, match=match):
        kit.format_corner_name(process, vdd, temp)


def test_every_shipped_corner_name_round_trips():
    for c in kit.shipped_corners():
        assert Corner(c.process, c.vdd, c.temp).name == c.name


def test_model_header_real_kit():
    text = corner.parse_name("ss_n40C_1v60").model_header()
    assert f'.include "{kit.combined_dir()}/corners/ss.spice"' in text
    assert text.splitlines()[-2:] == [".temp -40", ".param vdd=1.6"]


def test_pdk_root_unset_or_without_sky130a(monkeypatch, tmp_path):
    tt = corner.parse_name("tt_025C_1v80")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tt.model_header()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"PDK_ROOT {tmp_path} has no sky130A folder"):
        tt.model_header()
    with pytest.raises(KitError, match="has no sky130A folder"):
        tt.model_header(tmp_path / "nokit")
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="device model folder .* is missing"):
        tt.model_header()


# ---------------------------------------------------------------------------------
# New corners

MINI = Path(__file__).parent / "cases" / "kit" / "mini.lib"


def mini_corner(name: str, drop: str | None = None) -> str:
    """mini.lib moved to another shipped corner: its names, voltage and temperature."""
    process, vdd, temp = kit.parse_corner_name(name)
    text = MINI.read_text().replace("tt_025C_1v80", name)
    text = text.replace("voltage : 1.8000000000;", f"voltage : {vdd:.10f};")
    text = text.replace("nom_voltage : 1.8000000000;", f"nom_voltage : {vdd:.10f};")
    text = text.replace('voltage_map("VPWR", 1.8000000000);', f'voltage_map("VPWR", {vdd:.10f});')
    text = text.replace("temperature : 25.000000000;", f"temperature : {temp:.9f};")
    if drop:
        text = "".join(line for line in text.splitlines(keepends=True)
                       if not line.strip().startswith(drop + " "))
    return text


def mini_kit(tmp_path: Path, names: list[str], drop: dict | None = None) -> Path:
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in names:
        (folder / f"sky130_fd_sc_hd__{name}.lib").write_text(mini_corner(name, (drop or {}).get(name)))
    return folder


@pytest.mark.parametrize("name,match", [
    ("ss_n41C_1v62", "within -40 to 125 C, not -41 C"),
    ("ss_126C_1v62", "within -40 to 125 C, not 126 C"),
    ("tt_025C_1v80", "1.8 V at 25 C is shipped: sky130_fd_sc_hd__tt_025C_1v80.lib has it"),
    ("ss_025C_1v80", "1.8 V at 25 C is shipped: sky130_fd_sc_hd__tt_025C_1v80.lib has it"),
])
def test_new_corner_refused_just_past_each_limit(name, match):
    print(f"{name}: refused")
    with pytest.raises(CornerError, match=match):
        corner.describe_new(name)
    if name == "tt_025C_1v80":
        assert not corner.setup(name).new
        return
    with pytest.raises(CornerError, match=match):
        corner.setup(name)


@pytest.mark.parametrize("name", ["ss_n40C_1v62", "ss_125C_1v62", "tt_025C_1v81", "tt_125C_1v80"])
def test_new_corner_at_each_limit_taken(name):
    print(f"{name}: taken as new")
    assert corner.describe_new(name).startswith(f"{name}: new corner")
    assert corner.setup(name).new


def test_unknown_process_refused_as_a_new_corner():
    with pytest.raises(CornerError, match="process 'nokit' is not one of"):
        corner.describe_new("nokit_125C_1v80")
    with pytest.raises(CornerError, match="unknown process 'nokit'"):
        corner.check_new("nokit", 1.8, 125.0, kit.shipped_corners())


def test_one_millivolt_off_a_shipped_pair_is_a_new_pair():
    print("0.4 mV off tt_025C_1v80's 1.8 V is its pair; 1 mV off is not")
    shipped = kit.shipped_corners()
    with pytest.raises(CornerError, match="tt_025C_1v80.lib has it"):
        corner.check_new("tt", 1.8004, 25.0, shipped)
    corner.check_new("tt", 1.801, 25.0, shipped)
    corner.check_new("tt", 1.799, 25.0, shipped)
    print("a name carries whole 10 mV only, so no name is 1 mV off")
    with pytest.raises(CornerError, match="not a whole 10 mV"):
        corner.Corner("tt", 1.801, 25.0).name


def _shipped(name: str) -> kit.ShippedCorner:
    process, vdd, temp = kit.parse_corner_name(name)
    return kit.ShippedCorner(name, process, vdd, temp, Path(f"sky130_fd_sc_hd__{name}.lib"))


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_corner_voltage_first_then_temperature(order):
    print("for ss 1.62 V at 125 C: 1.60 V at -40 C is nearer in voltage than 1.65 V at 125 C")
    cands = [_shipped("ss_n40C_1v60"), _shipped("ss_125C_1v65"), _shipped("tt_125C_1v62")][::order]
    assert corner.nearest_shipped("ss", 1.62, 125.0, cands).name == "ss_n40C_1v60"
    print("two at 1.60 V: the one nearer 125 C, in either order")
    cands = [_shipped("ss_n40C_1v60"), _shipped("ss_100C_1v60")][::order]
    assert corner.nearest_shipped("ss", 1.62, 125.0, cands).name == "ss_100C_1v60"
    print("and from below the shipped voltages: 1.40 V at 100 C nearer 1.35 V than 1.28 V")
    cands = [_shipped("ss_n40C_1v28"), _shipped("ss_100C_1v40")][::order]
    assert corner.nearest_shipped("ss", 1.35, 125.0, cands).name == "ss_100C_1v40"


@pytest.mark.parametrize("order", [1, -1])
def test_the_cold_typical_corner_takes_the_nearer_temperature(order):
    print("for tt 1.80 V at -40 C: tt_025C_1v80 and tt_100C_1v80 differ in temperature only")
    cands = [_shipped("tt_025C_1v80"), _shipped("tt_100C_1v80")][::order]
    assert corner.nearest_shipped("tt", 1.8, -40.0, cands).name == "tt_025C_1v80"
    print("and at 125 C the other one, in either order")
    assert corner.nearest_shipped("tt", 1.8, 125.0, cands).name == "tt_100C_1v80"


def test_nearest_corner_needs_the_process():
    with pytest.raises(CornerError, match="ships no ff corner"):
        corner.nearest_shipped("ff", 1.95, 125.0, [_shipped("tt_025C_1v80")])


def test_new_corner_header_moved_from_its_source(tmp_path):
    print("mini kit with tt at 25 C and 100 C: tt_125C_1v80 takes tt_100C_1v80's header, moved to 125 C")
    lib = mini_kit(tmp_path, ["tt_025C_1v80", "tt_100C_1v80"])
    s = corner.setup("tt_125C_1v80", lib)
    assert s.source == "tt_100C_1v80" and s.new
    h = s.header
    assert h.operating_conditions.name == "tt_125C_1v80"
    assert (h.operating_conditions.voltage, h.operating_conditions.temperature) == (1.8, 125.0)
    assert (h.nom_voltage, h.nom_temperature, h.default_operating_conditions) == \
        (1.8, 125.0, "tt_125C_1v80")
    assert h.operating_conditions.tree_type == "balanced_tree"
    assert h.time_unit == (1.0, "ns") and h.slew_upper_threshold_pct_rise == 80.0
    source = kit.header_facts("tt_100C_1v80", lib)
    assert h.lu_table_templates == source.lu_table_templates
    assert s.structure("sky130_fd_sc_hd__dfxtp_1") == \
        kit.cell_structure("tt_100C_1v80", "sky130_fd_sc_hd__dfxtp_1", lib)


def test_new_corner_voltage_map_at_its_vdd(tmp_path):
    lib = mini_kit(tmp_path, ["ss_100C_1v60"])
    h = corner.setup("ss_125C_1v62", lib).header
    assert h.voltage_map == {"VGND": 0.0, "VPWR": 1.62}
    assert h.operating_conditions.voltage == 1.62


@pytest.mark.parametrize("threshold", ["slew_lower_threshold_pct_rise", "output_threshold_pct_fall"])
def test_new_corner_header_missing_a_threshold_fails(tmp_path, threshold):
    print(f"the source header lacks {threshold}: the new corner has no header")
    lib = mini_kit(tmp_path, ["tt_100C_1v80"], drop={"tt_100C_1v80": threshold})
    with pytest.raises(KitError, match=f"sky130_fd_sc_hd__tt_100C_1v80.lib header: {threshold} is missing"):
        corner.setup("tt_125C_1v80", lib)


def test_time_scale_from_the_driver_waveform(tmp_path):
    print("the real kit: ss_100C_1v60's waveform reaches 5 ns, tt's 1.5 ns")
    assert corner.setup("ss_125C_1v62").corner.time_scale == pytest.approx(5.0 / 1.5)
    assert corner.setup("tt_125C_1v80").corner.time_scale == 1.0
    assert corner.setup("tt_025C_1v80").corner.time_scale == 1.0
    print("mini kit: a waveform reaching 1 ns keeps the scale at 1, never less")
    lib = mini_kit(tmp_path, ["tt_025C_1v80"])
    assert corner.setup("tt_025C_1v80", lib).corner.time_scale == 1.0


def test_shipped_corner_setup_is_the_kit_header():
    s = corner.setup("tt_025C_1v80")
    assert not s.new and s.source == "tt_025C_1v80"
    assert s.header == kit.header_facts("tt_025C_1v80")


def test_corner_list_sets_new_corners_beside_the_shipped(tmp_path):
    text = corner.list_text(lib_root=tmp_path)
    print(text.splitlines()[3])
    first = text.splitlines()[0]
    assert first.startswith("shipped by the kit") and first.endswith("new in WOTAU")
    for name in corner.PROJECT_CORNERS:
        line = next(line for line in text.splitlines() if f"    {name}" in line)
        assert line.rstrip().endswith("not written")
    assert "ss_125C_1v62  ss       1.62   125            ss_100C_1v60" in text


def test_corners_command_checks_new_names(capsys):
    from wotau import cli
    print("wotau corners --new: a good name prints its source, a bad one exits 2 with a message")
    assert cli.main(["corners", "--new", "ss_125C_1v62"]) == 0
    out = capsys.readouterr().out
    assert "ss_125C_1v62: new corner" in out and "from ss_100C_1v60" in out
    assert cli.main(["corners", "--new", "ss_126C_1v62"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("wotau corners: ss_126C_1v62: a new corner's temperature must lie "
                          "within -40 to 125 C")
    assert cli.main(["corners", "--new", "tt_100C_1v80"]) == 2
    assert "sky130_fd_sc_hd__tt_100C_1v80.lib has it" in capsys.readouterr().err


def test_corners_command_reports_every_name(capsys):
    from wotau import cli
    names = ["tt_126C_1v80", "tt_125C_1v80", "ss_n41C_1v62", "ss_n40C_1v62", "nokit_025C_1v80"]
    with capsys.disabled():
        print(f"wotau corners --new {' '.join(names)}: each name reported, exit 2")
    assert cli.main(["corners", "--new", *names]) == 2
    captured = capsys.readouterr()
    out, err = captured.out.splitlines(), captured.err.splitlines()
    with capsys.disabled():
        for line in out + err:
            print(f"  {line}")
    assert [line.split(":")[0] for line in out] == ["tt_125C_1v80", "ss_n40C_1v62"]
    assert err == [
        "wotau corners: tt_126C_1v80: a new corner's temperature must lie within -40 to 125 C, "
        "not 126 C",
        "wotau corners: ss_n41C_1v62: a new corner's temperature must lie within -40 to 125 C, "
        "not -41 C",
        "wotau corners: corner name 'nokit_025C_1v80' is not of the form tt_025C_1v80 (process, "
        "temperature as 025 or n40, VDD as 1v80): process 'nokit' is not one of "
        + ", ".join(kit.PROCESSES)]


def test_corners_command_every_name_taken_exits_0(capsys):
    from wotau import cli
    with capsys.disabled():
        print("wotau corners --new tt_125C_1v80 ss_n40C_1v62: both at a limit, exit 0")
    assert cli.main(["corners", "--new", "tt_125C_1v80", "ss_n40C_1v62"]) == 0
    captured = capsys.readouterr()
    assert captured.err == "" and len(captured.out.splitlines()) == 2


def test_corners_command_garbled_name_refused(capsys):
    from wotau import cli
    with capsys.disabled():
        print("wotau corners --new tt_025C: a name cut short")
    assert cli.main(["corners", "--new", "tt_025C"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("wotau corners: corner name 'tt_025C' is not of the form")
    assert err.count("\n") == 1
