#!/usr/bin/env python3
"""Flow check at the neighbour corners."""

from __future__ import annotations

import argparse
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import extraction_variants  # noqa: E402
from wotau import ROOT, script_commit  # noqa: E402
from wotau.neighbours import NEIGHBOURS, TYPICAL, VARIANT_CELLS  # noqa: E402

OUT = ROOT / "build" / "neighbours"
CONFIG = "signoff/neighbours.toml"
REPORT = ROOT / "reports" / "flow-check-neighbours"


def _wotau(words: list[str], log: Path) -> float:
    """One wotau command, its output kept in log; returns its wall time in seconds."""
    command = [sys.executable, "-m", "wotau", *words]
    print(f"  $ wotau {shlex.join(words)}", flush=True)
    start = time.monotonic()
    with log.open("a") as handle:
        handle.write(f"$ wotau {shlex.join(words)}\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        raise SystemExit(f"wotau {shlex.join(words)} ended with exit code {done.returncode}; "
                         f"see {log}")
    print(f"    done in {elapsed / 60:.1f} min", flush=True)
    return elapsed


def _stamp(folder: Path, corner: str, command: str, commit: str) -> None:
    """Record which command and commit wrote a corner's Liberty."""
    (folder / f"{corner}.run.txt").write_text(f"{command}\n{commit}\n")


def run(corners, jobs: int, out: Path, command: str, commit: str) -> None:
    """CK-to-Q and capacitance of the six cells on the rule's netlists, then D's setup
    and hold of dfxtp_1 into the same Liberty."""
    folder = out / "rule"
    folder.mkdir(parents=True, exist_ok=True)
    for number, corner in enumerate(corners, 1):
        print(f"corner {number}/{len(corners)}: {corner}, the rule's netlists", flush=True)
        log = folder / f"{corner}.log"
        log.write_text("")
        _wotau(["characterise", "--corner", corner, "--out", str(folder), "--tables", "ckq",
                "capacitance", "--jobs", str(jobs)], log)
        _wotau(["characterise", "--corner", corner, "--out", str(folder), "--cells",
                "sky130_fd_sc_hd__dfxtp_1", "--update", "--tables", "constraint",
                "--jobs", str(jobs)], log)
        _stamp(folder, corner, command, commit)


def variants(corners, jobs: int, out: Path, command: str, commit: str) -> None:
    """CK-to-Q of dfxtp_1 and dfxtp_4 on the netlists with no resistors."""
    folder = out / "no-resistors"
    netlists = folder / "netlists"
    print(f"writing the netlists with no resistors into {netlists}", flush=True)
    if not (ROOT / "build" / "extract").is_dir():
        raise SystemExit("build/extract/ holds no Magic runs; run wotau extract first")
    extraction_variants.write_netlists("no resistors", netlists, "")
    for number, corner in enumerate(corners, 1):
        print(f"corner {number}/{len(corners)}: {corner}, no resistors", flush=True)
        log = folder / f"{corner}.log"
        log.write_text("")
        _wotau(["characterise", "--corner", corner, "--out", str(folder), "--netlists",
                str(netlists), "--cells", *VARIANT_CELLS, "--tables", "ckq", "capacitance",
                "--jobs", str(jobs)], log)
        _stamp(folder, corner, command, commit)


def signoff(out: Path, command: str, commit: str) -> Path:
    """signoff's reference and arcs checks of the rule's Liberty at the three corners."""
    folder = out / "signoff"
    if folder.exists():
        print(f"removing the earlier signoff run {folder}", flush=True)
        shutil.rmtree(folder)
    print(f"signoff run {CONFIG} --only reference,arcs into {folder}", flush=True)
    done = subprocess.run(["signoff", "run", CONFIG, "--only", "reference,arcs", "-j", "2",
                           "-D", f"libdir={out / 'rule'}", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="", flush=True)
    print(done.stderr, end="", file=sys.stderr, flush=True)

    # A corner past the kit's median fails the run, which is a figure here, not an error
    extraction_variants.verdict(done.stdout, folder)
    (out / "signoff.txt").write_text(done.stdout)
    _stamp(out, "signoff", command, commit)
    return folder


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run", "variants", "signoff", "report"))
    parser.add_argument("--corners", nargs="+", help="corners to run (the three neighbours, "
                        "and tt_025C_1v80 too for variants, if left out)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args()
    commit = script_commit(__file__)
    command = "python3 scripts/flow_check_neighbours.py " + shlex.join(sys.argv[1:])

    if args.step == "run":
        run(args.corners or NEIGHBOURS, args.jobs, args.out, command, commit)
    elif args.step == "variants":
        variants(args.corners or (*NEIGHBOURS, TYPICAL), args.jobs, args.out, command, commit)
    elif args.step == "signoff":
        signoff(args.out, command, commit)
    else:
        from wotau import neighbours
        try:
            neighbours.write_report(args.out, args.report, command, commit)
        except neighbours.NeighbourError as error:
            raise SystemExit(f"flow_check_neighbours: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
