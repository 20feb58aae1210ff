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
