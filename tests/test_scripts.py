"""Scripts that print a commit."""

import os
import subprocess
import sys

import pytest

from wotau import ROOT

SCRIPTS = {
    "constraint_scan.py": ["setup_rising", "rise", "--related", "0.1", "--constrained", "0.1",
                           "--start", "0", "--stop", "1", "--step", "1"],
    "constraint_study.py": ["--jobs", "1"],
    "index_study.py": ["--jobs", "1"],
    "constraint_point.py": ["dfxtp_1", "D", "setup_rising", "rise", "--related", "0.01",
                            "--constrained", "0.01", "--vary", "GAP_S=1e-9", "--jobs", "1"],
    "constraint_diff.py": [str(ROOT / "lib" / "wotau_sky130_fd_sc_hd__tt_025C_1v80.lib"),
                           str(ROOT / "lib" / "wotau_sky130_fd_sc_hd__tt_025C_1v80.lib")],
    "extraction_variants.py": ["--variants", "no resistors", "--jobs", "1"],
    "extraction_report.py": [],
    "latch_probe.py": [],
    "corner_summary.py": [],
    "flow_check_neighbours.py": ["run", "--corners", "tt_100C_1v80", "--jobs", "1"],
    "master_node_plot.py": ["--jobs", "1"],
}


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_a_failing_git_ends_the_script_before_ngspice(script, tmp_path):
    print(f"{script} with GIT_DIR pointing at no repository")
    env = dict(os.environ, GIT_DIR=str(tmp_path / "none"))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *SCRIPTS[script]],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert f"{script}: git cannot name the commit in {ROOT}" in done.stderr
    assert done.stdout == ""
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_a_script_imports_its_own_checkout(script, tmp_path):
    print(f"{script} loaded from another folder: the package it imports")
    load = "import runpy, sys; runpy.run_path(sys.argv[1]); print(sys.modules['wotau'].ROOT)"
    done = subprocess.run([sys.executable, "-c", load, str(ROOT / "scripts" / script)],
                          cwd=tmp_path, capture_output=True, text=True)
    print(f"  {done.stdout.strip()}")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(ROOT)


def test_corner_summary_needs_every_corner(tmp_path):
    print("corner_summary.py on a folder that lacks the new corners' Liberty")
    lib = tmp_path / "lib"
    lib.mkdir()
    name = "wotau_sky130_fd_sc_hd__tt_025C_1v80.lib"
    (lib / name).write_text((ROOT / "lib" / name).read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "corner_summary.py"), "--lib",
                           str(lib)], cwd=tmp_path, capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 1
    assert "corner_summary: cannot read" in done.stderr
    assert "ss_125C_1v62" in done.stderr and done.stdout == ""


def test_corner_summary_reads_the_written_figures():
    print("corner_summary.py on lib/: dfxtp_1's CK-to-Q rise at the first point of each corner")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "corner_summary.py")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    from wotau import CELLS, liberty
    for corner in ("tt_025C_1v80", "ss_125C_1v62", "tt_125C_1v80"):
        path = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
        cells = {m.name: m for m in liberty.read_measured(path, corner, CELLS)}
        rise = next(t for a in cells["sky130_fd_sc_hd__dfxtp_1"].arcs
                    if a.timing_type == "rising_edge" for t in a.tables if t.name == "cell_rise")
        line = next(row for row in done.stdout.splitlines()
                    if row.startswith(f"| `dfxtp_1` | `{corner}` |"))
        print(f"  {line[:60]}")
        assert line.split(" | ")[2] == f"{rise.values[0][0] * 1000:.1f}"
