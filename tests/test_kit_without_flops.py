"""Tests of scripts/kit_without_flops.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wotau import CELLS, ROOT, kit, liberty

SCRIPT = ROOT / "scripts" / "kit_without_flops.py"
CASES = Path(__file__).parent / "cases" / "kit_without_flops"
TINY = CASES / "tiny.lib"
MINI = Path(__file__).parent / "cases" / "kit" / "mini.lib"
DESIGN = CASES / "sync2_gates.v"
TT = "tt_025C_1v80"
PLAIN = f"sky130_fd_sc_hd__{TT}.lib"
OUT_NAME = f"sky130_fd_sc_hd__{TT}_without_flops.lib"
WOTAU_LIB = ROOT / "lib" / f"wotau_sky130_fd_sc_hd__{TT}.lib"
WOTAU_NAME = f"wotau_sky130_fd_sc_hd__{TT}"
KIT_NAME = f"sky130_fd_sc_hd__{TT}"

# Lines of each of the six groups in tiny.lib, counted by hand
TINY_GROUPS = {
    "sky130_fd_sc_hd__dfbbp_1": (26, 33),
    "sky130_fd_sc_hd__dfxtp_1": (57, 64),
    "sky130_fd_sc_hd__dfxtp_4": (72, 74),
    "sky130_fd_sc_hd__dfrtp_2": (83, 83),
    "sky130_fd_sc_hd__sdfxtp_2": (89, 91),
    "sky130_fd_sc_hd__edfxtp_1": (93, 95),
}
TINY_KEPT = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_2",
             "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1")


def make_kit(tmp_path: Path, text: str | bytes | None, name: str = PLAIN) -> Path:
    """A kit root whose Liberty folder holds one file (none where text is None)."""
    root = tmp_path / "pdk"
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    if isinstance(text, str):
        (folder / name).write_text(text)
    elif text is not None:
        (folder / name).write_bytes(text)
    return root


def run(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    print(f"  kit_without_flops.py {' '.join(args)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, env=env)
    print(f"  exit {done.returncode}: {(done.stderr or done.stdout).strip().splitlines()[-1]}")
    return done


def refused(done: subprocess.CompletedProcess, *words: str) -> None:
    assert done.returncode == 1
    assert done.stderr.startswith("kit_without_flops.py: ")
    for word in words:
        assert word in done.stderr


# ---------------------------------------------------------------------------------
# The cut on a small library


def test_six_groups_cut_and_the_rest_unchanged(tmp_path):
    print("tiny.lib: the six groups out, every other byte in place")
    root = make_kit(tmp_path, TINY.read_text())
    out = tmp_path / "deep" / "out"
    done = run("--corner", TT, "--pdk-root", str(root), "--out", str(out))
    assert done.returncode == 0, done.stderr

    # build the expected text from the hand-counted lines
    lines = TINY.read_text().splitlines(keepends=True)
    cut = set()
    for cell, (first, last) in TINY_GROUPS.items():
        assert re.search(rf'cell \(\s*"?{cell}"?\s*\)', lines[first - 1])
        cut.update(range(first, last + 1))
    expected = "".join(line for number, line in enumerate(lines, 1) if number not in cut)
    written = out / OUT_NAME
    assert written.read_bytes() == expected.encode()
    assert sorted(p.name for p in out.iterdir()) == [OUT_NAME]

    # list the cells left
    layout = kit._layout(written)
    assert tuple(name for name, _, _ in layout.cells) == TINY_KEPT

    # check the report of each removal, in file order
    reported = re.findall(r"removed cell \((\S+)\): lines (\d+) to (\d+), (\d+) bytes",
                          done.stdout)
    order = sorted(TINY_GROUPS, key=lambda cell: TINY_GROUPS[cell])
    assert [r[0] for r in reported] == order
    for cell, first, last, size in reported:
        assert (int(first), int(last)) == TINY_GROUPS[cell]
        assert int(size) == len("".join(lines[int(first) - 1:int(last)]))
    assert "4 of 10 cells kept" in done.stdout


def test_a_second_run_replaces_the_file(tmp_path):
    print("tiny.lib written twice into one folder")
    root = make_kit(tmp_path, TINY.read_text())
    out = tmp_path / "out"
    out.mkdir()
    (out / OUT_NAME).write_text("an older cut\n")
    done = run("--corner", TT, "--pdk-root", str(root), "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert "an older cut" not in (out / OUT_NAME).read_text()
    assert sorted(p.name for p in out.iterdir()) == [OUT_NAME]


def test_the_kit_file_at_tt(tmp_path):
    print(f"the kit's {TT}: 422 groups kept as they were")
    out = tmp_path / "out"
    done = run("--corner", TT, "--out", str(out))
    assert done.returncode == 0, done.stderr
    source = kit.liberty_path(TT)
    before, after = kit._layout(source), kit._layout(out / OUT_NAME)
    kept = [name for name, _, _ in before.cells if name not in CELLS]
    assert len(kept) == 422
    assert [name for name, _, _ in after.cells] == kept

    # drop the six groups' lines from the kit's text
    old = source.read_text()
    lines = old.splitlines(keepends=True)
    cut = set()
    for name, start, end in before.cells:
        if name in CELLS:
            first, last = old.count("\n", 0, start), old.count("\n", 0, end - 1)
            assert lines[first].lstrip().startswith("cell (") and lines[last].strip() == "}"
            cut.update(range(first, last + 1))
    expected = "".join(line for number, line in enumerate(lines) if number not in cut)
    assert (out / OUT_NAME).read_bytes() == expected.encode()
    removed = sum(int(size) for size in re.findall(r"(\d+) bytes", done.stdout))
    assert len(expected) == len(old) - removed


# ---------------------------------------------------------------------------------
# Refusals


@pytest.mark.parametrize("corner, words", [
    ("nokit_025C_1v80", ("'nokit_025C_1v80'", "process 'nokit' is not one of")),
    ("tt_125C_1v80", ("corner tt_125C_1v80 is not shipped", "no gate tables there")),
    ("ss_100C_1v60", ("corner ss_100C_1v60 is not shipped", "shipped: tt_025C_1v80")),
])
def test_a_corner_the_kit_does_not_ship(tmp_path, corner, words):
    print(f"corner {corner} on a kit of tiny.lib")
    root = make_kit(tmp_path, TINY.read_text())
    out = tmp_path / "out"
    refused(run("--corner", corner, "--pdk-root", str(root), "--out", str(out)), *words)
    assert not out.exists()


def test_pdk_root_unset(tmp_path):
    print("PDK_ROOT unset and no --pdk-root")
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = tmp_path / "out"
    refused(run("--corner", TT, "--out", str(out), env=env), "PDK_ROOT is not set")
    assert not out.exists()


@pytest.mark.parametrize("layout, words", [
    ("no sky130A", ("has no sky130A folder",)),
    ("no Liberty folder", ("Liberty folder", "is missing")),
    ("empty Liberty folder", ("holds no sky130_fd_sc_hd__*.lib",)),
])
def test_a_missing_kit(tmp_path, layout, words):
    print(f"a kit root with {layout}")
    root = tmp_path / "pdk"
    if layout == "no sky130A":
        root.mkdir()
    elif layout == "no Liberty folder":
        (root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd").mkdir(parents=True)
    else:
        root = make_kit(tmp_path, None)
    out = tmp_path / "out"
    refused(run("--corner", TT, "--pdk-root", str(root), "--out", str(out)), *words)
    assert not out.exists()


def tiny_edited(old: str, new: str) -> str:
    text = TINY.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("case, text, words", [
    ("mini.lib, four of the six absent", lambda: MINI.read_text(),
     ("no cell group sky130_fd_sc_hd__dfxtp_4", "nothing written")),
    ("the last group renamed", lambda: tiny_edited('"sky130_fd_sc_hd__edfxtp_1"',
                                                   '"sky130_fd_sc_hd__edfxtp_2"'),
     ("no cell group sky130_fd_sc_hd__edfxtp_1",)),
    ("a group held twice", lambda: tiny_edited('"sky130_fd_sc_hd__nand2_1"',
                                               '"sky130_fd_sc_hd__dfxtp_1"'),
     ("cell sky130_fd_sc_hd__dfxtp_1 appears 2 times",)),
    ("the closing brace lost", lambda: TINY.read_text().rstrip()[:-1],
     ("not closed before the end of the file",)),
    ("carriage returns", lambda: TINY.read_text().replace("\n", "\r\n").encode(),
     ("carriage returns",)),
])
def test_a_file_that_cannot_be_cut(tmp_path, case, text, words):
    print(f"kit file: {case}")
    root = make_kit(tmp_path, text())
    out = tmp_path / "out"
    refused(run("--corner", TT, "--pdk-root", str(root), "--out", str(out)), *words)
    assert not out.exists()


@pytest.mark.parametrize("where", ["lib", "root", "file", "kit"])
def test_an_output_folder_refused(tmp_path, where):
    print(f"--out in the wrong place: {where}")
    root = make_kit(tmp_path, TINY.read_text())
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    a_file = tmp_path / "a_file"
    a_file.write_text("")
    out = {"lib": ROOT / "lib" / "kit", "root": ROOT, "file": a_file,
           "kit": folder / "cut"}[where]
    words = {"lib": ("not under its build/ folder",), "root": ("not under its build/ folder",),
             "file": ("is a file",), "kit": ("is inside the kit",)}[where]
    refused(run("--corner", TT, "--pdk-root", str(root), "--out", str(out)), *words)
    assert not (ROOT / "lib" / "kit").exists() and not (folder / "cut").exists()
    assert sorted(p.name for p in folder.iterdir()) == [PLAIN]


# ---------------------------------------------------------------------------------
# OpenSTA on the design with gates


def cell_fall_and_setup_fall(group) -> dict:
    """The CLK-to-Q fall table of Q and the D setup fall table of a dfxtp_1 group."""
    found = {}
    for pin in group.get_groups("pin"):
        name = liberty._text(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = timing.get_attributes("timing_type")
            kind = liberty._text(kind[0]) if kind else None
            for table in timing.groups:
                key = (name, kind, table.group_name)
                if key in (("Q", "rising_edge", "cell_fall"),
                           ("D", "setup_rising", "fall_constraint")):
                    assert key not in found, key
                    found[key] = liberty.read_table(table, f"{name} {kind}")
    assert len(found) == 2, found.keys()
    return found


@pytest.fixture(scope="module")
def tables():
    """dfxtp_1's two tables in the WOTAU Liberty and in the kit's."""
    from liberty.parser import parse_liberty
    wotau_library = parse_liberty(WOTAU_LIB.read_text())
    wotau_cell = next(c for c in wotau_library.get_groups("cell")
                      if liberty._text(c.args[0]) == "sky130_fd_sc_hd__dfxtp_1")
    return {"WOTAU": cell_fall_and_setup_fall(wotau_cell),
            "kit": cell_fall_and_setup_fall(kit.cell_group(TT, "sky130_fd_sc_hd__dfxtp_1"))}


@pytest.fixture(scope="module")
def cut_kit(tmp_path_factory):
    out = tmp_path_factory.mktemp("cut")
    done = run("--corner", TT, "--out", str(out))
    assert done.returncode == 0, done.stderr
    return out / OUT_NAME


def grid(text: str, arc: str) -> tuple[list[float], list[float], list[list[float]]]:
    """Rows, columns and values of the first table that report_dcalc prints under arc."""
    lines = text.splitlines()
    start = lines.index(arc)
    columns, rows, values = None, [], []
    for line in lines[start + 1:]:
        if line.startswith("Table value"):
            break
        if m := re.match(r"^\|\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", line):
            columns = [float(m[1]), float(m[2])]
        elif m := re.match(r"^(-?[\d.]+) \|\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", line):
            rows.append(float(m[1]))
            values.append([float(m[2]), float(m[3])])
    assert columns and len(rows) == 2, f"no 2 x 2 grid under {arc}"
    return rows, columns, values


def source_of(printed, candidates: dict) -> str:
    """The one library whose table holds the printed grid (six decimals)."""
    rows, columns, values = printed
    matches = []
    for name, table in candidates.items():
        def at(index, value):
            hits = [i for i, x in enumerate(index) if abs(x - value) < 6e-7]
            return hits[0] if len(hits) == 1 else None
        places = [at(table.index_1, r) for r in rows], [at(table.index_2, c) for c in columns]
        if None in places[0] or None in places[1]:
            continue
        if all(abs(table.values[i][j] - values[a][b]) < 6e-7
               for a, i in enumerate(places[0]) for b, j in enumerate(places[1])):
            matches.append(name)
    assert len(matches) == 1, f"grid {printed} matches {matches}"
    return matches[0]


def time_design(tmp_path: Path, first: Path, last: Path) -> str:
    script = tmp_path / "sync2_gates.tcl"
    script.write_text(f"""read_liberty {first}
read_liberty {last}
read_verilog {DESIGN}
link_design sync2_gates
create_clock -name clk_dst -period 10 [get_ports clk_dst]
set_propagated_clock [all_clocks]
foreach inst {{clock_buffer first invert_a invert_b second}} {{
  puts "link $inst [get_full_name [get_lib_cells -of_objects [get_cells $inst]]]"
}}
report_checks -format full_clock_expanded -fields {{slew cap}} -digits 4
puts "== ckq"
report_dcalc -from [get_pins first/CLK] -to [get_pins first/Q] -digits 6
puts "== setup"
report_dcalc -from [get_pins second/CLK] -to [get_pins second/D] -digits 6
""")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stderr == "", done.stderr
    return done.stdout


@pytest.mark.parametrize("kit_file, order", [
    ("whole", "WOTAU first"), ("whole", "kit first"),
    ("cut", "WOTAU first"), ("cut", "kit first"),
])
def test_which_tables_opensta_uses(tmp_path, tables, cut_kit, kit_file, order):
    print(f"sta on sync2_gates.v, the {kit_file} kit Liberty, {order}")
    kit_lib = kit.liberty_path(TT) if kit_file == "whole" else cut_kit
    first, last = (WOTAU_LIB, kit_lib) if order == "WOTAU first" else (kit_lib, WOTAU_LIB)
    text = time_design(tmp_path, first, last)

    # check the linked libraries
    links = dict(re.findall(r"^link (\w+) (\S+)$", text, re.M))
    flop_library = {"whole": WOTAU_NAME if order == "WOTAU first" else KIT_NAME,
                    "cut": WOTAU_NAME}[kit_file]
    for inst in ("first", "second"):
        assert links[inst] == f"{flop_library}/sky130_fd_sc_hd__dfxtp_1"
    for inst, cell in (("clock_buffer", "buf_2"), ("invert_a", "inv_1"), ("invert_b", "inv_1")):
        assert links[inst] == f"{KIT_NAME}/sky130_fd_sc_hd__{cell}"

    # find the tables behind CLK-to-Q and setup
    ckq, setup = text.split("== ckq")[1].split("== setup")
    used = (source_of(grid(ckq, "CLK ^ -> Q v"),
                      {k: v[("Q", "rising_edge", "cell_fall")] for k, v in tables.items()}),
            source_of(grid(setup, "CLK ^ -> D v"),
                      {k: v[("D", "setup_rising", "fall_constraint")] for k, v in tables.items()}))
    expected = {"whole": "kit" if order == "WOTAU first" else "WOTAU", "cut": "WOTAU"}[kit_file]
    print(f"  flip-flops linked to {flop_library}, CLK-to-Q and setup from {used}")
    assert used == (expected, expected)
    assert ("Warning 1111" in text) == (kit_file == "whole")


def test_the_cut_times_alike_in_either_order(tmp_path, cut_kit):
    print("sta on sync2_gates.v with the cut kit Liberty read first and last")
    reports = []
    for first, last in ((WOTAU_LIB, cut_kit), (cut_kit, WOTAU_LIB)):
        text = time_design(tmp_path, first, last)
        reports.append(text[text.index("Startpoint"):text.index("== ckq")])
    assert "slack (MET)" in reports[0]
    assert reports[0] == reports[1]


def test_gates_without_a_library_leave_no_path(tmp_path):
    print("sta on sync2_gates.v with the WOTAU Liberty alone")
    script = tmp_path / "alone.tcl"
    script.write_text(f"""read_liberty {WOTAU_LIB}
read_verilog {DESIGN}
link_design sync2_gates
create_clock -name clk_dst -period 10 [get_ports clk_dst]
report_checks
""")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True)
    print(f"  exit {done.returncode}, {done.stdout.strip().splitlines()[-1]}")
    assert done.returncode == 0
    assert "Creating black box for clock_buffer" in done.stdout
    assert done.stdout.strip().endswith("No paths found.")
