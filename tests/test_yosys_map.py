"""Yosys mapping with each written Liberty."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wotau import ROOT

LIBS = sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "lib" / "rebuilt").glob("*.lib"))
DESIGN = ROOT / "examples" / "sync2.v"


def _map(lib: Path, tmp_path: Path) -> str:
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    script = tmp_path / "map.ys"
    script.write_text(
        f"read_verilog {DESIGN}\n"
        "synth -top sync2\n"
        f"dfflibmap -liberty {lib}\n"
        "opt_clean\n"
        "select -assert-none t:$_*DFF*\n"
        "stat\n")
    print(f"yosys -s {script}  ({lib.name})")
    done = subprocess.run([yosys, "-q", "-l", str(tmp_path / "yosys.log"), "-s", str(script)],
                          capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert done.returncode == 0, f"yosys failed on {lib.name}:\n{done.stdout}\n{done.stderr}\n{log[-2000:]}"
    return log


def test_a_library_is_written():
    assert LIBS, "no Liberty under lib/: nothing to map with"


@pytest.mark.parametrize("lib", LIBS, ids=[p.name for p in LIBS])
def test_sync2_maps_to_the_library(lib, tmp_path):
    log = _map(lib, tmp_path)
    counts = re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?(sky130_fd_sc_hd__\w+)\s*$", log, re.MULTILINE)
    mapped = {cell: int(n) for n, cell in counts}
    print("mapped cells:", mapped)
    assert sum(mapped.values()) == 2, f"expected both flip-flops mapped to cells of {lib.name}: {mapped}"
