"""Tests of corner names and wotau.corner."""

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
