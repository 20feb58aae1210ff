#!/usr/bin/env python3
"""Master latch resolution of dfxtp_1 near its balance point."""

from __future__ import annotations

import argparse
import functools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wotau import ROOT, kit, nldm, script_commit  # noqa: E402
from wotau.corner import parse_name  # noqa: E402
from wotau.ngspice import Job, SimulationError, render, run_job  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
SLEW_NS = 0.05
LOAD_PF = 0.002
T_STORE = 0.2e-9
HIGH = 1.0e-9
T1 = 3.0e-9
READ_AFTER = 5.0e-9
BRACKET = (-300e-12, 500e-12)
RESOLUTION = 1e-18
MAX_HALVINGS = 40
OFFSETS = (1e-12, 1e-14)


def ports(netlist: Path) -> str:
    found = re.search(rf"^\.subckt {CELL} (.*)$", netlist.read_text(), re.M)
    if not found:
        raise SystemExit(f"{netlist} has no .subckt {CELL}")
    return found[1]


@functools.lru_cache(maxsize=None)
def conditions() -> tuple:
    """The corner, its model header, the delay threshold and the full ramp of a 50 ps slew."""
    corner = parse_name(CORNER)
    th = nldm.Thresholds.from_header(kit.header_facts(CORNER))
    full = SLEW_NS * 1e-9 * th.slew_derate / (th.slew_hi - th.slew_lo)
    return corner, corner.model_header(), th.delay, full


def simulate(netlist: Path, edge: str, offset: float, folder: Path, tag: str,
             delay: bool = False) -> tuple[float, float]:
    """Q at the read time (V) and, with ``delay``, CK-to-Q (s), the data 50% point
    ``offset`` s before t1."""
    corner, header, threshold, full = conditions()
    vdd = corner.vdd
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    t_data = T1 - offset

    # CK-to-Q is measured only where Q is known to take the new value, since the measure
    # fails where it keeps the old one.
    measure = (f"meas tran tcq trig v(CLK) val={vdd * threshold:g} rise=2 "
               f"targ v(Q) val={vdd * threshold:g} cross=last\necho \"probe_tcq = $&tcq\"")
    deck = render(
        "latch_probe.sp", cell=CELL, edge=edge, offset=repr(offset), corner=CORNER,
        header=header, netlist=str(netlist), vdd=f"{vdd:g}",
        tstore=repr(T_STORE), tstore_top=repr(T_STORE + full), tfall=repr(T_STORE + full + HIGH),
        tfall_bottom=repr(T_STORE + 2 * full + HIGH), tclk_start=repr(T1 - full / 2),
        tclk_end=repr(T1 + full / 2), vold=f"{old:g}", vnew=f"{new:g}",
        tdata_start=repr(t_data - full / 2), tdata_end=repr(t_data + full / 2),
        ports=ports(netlist), cload=f"{LOAD_PF * 1e-12:g}", tstep="1p",
        tstop=repr(T1 + READ_AFTER + 0.1e-9), tread=repr(T1 + READ_AFTER),
        delay=measure if delay else "")
    needs = ["probe_qend", "probe_tcq"] if delay else ["probe_qend"]
    figures = run_job(Job(tag, deck, needs), folder).figures
    return figures.get("probe_tcq", math.nan), figures["probe_qend"]


def balance(netlist: Path, edge: str, folder: Path) -> dict:
    """The balance offset by halving, and CK-to-Q at OFFSETS from it on the new side."""
    vdd = parse_name(CORNER).vdd
    new_high = edge == "rise"

    def takes_new(offset: float, tag: str) -> bool:
        _, q = simulate(netlist, edge, offset, folder, tag)
        if min(q, vdd - q) > 0.1 * vdd:
            raise SimulationError(f"{folder}/{tag}: Q at {q:.3f} V is not within 10% of a rail")
        return (q > vdd / 2) == new_high

    # A late datum keeps the old value, an early one takes the new
    early, late = max(BRACKET), min(BRACKET)
    if not takes_new(early, "bracket-early") or takes_new(late, "bracket-late"):
        raise SimulationError(f"{netlist.name} {edge}: the bracket does not hold the balance")
    halvings = 0
    while early - late > RESOLUTION:
        if halvings == MAX_HALVINGS:
            raise SimulationError(f"{netlist.name} {edge}: no balance in {MAX_HALVINGS} halvings")
        middle = (early + late) / 2
        if takes_new(middle, f"halving-{halvings:02d}"):
            early = middle
        else:
            late = middle
        halvings += 1
    print(f"{netlist.parent.name} {edge}: balance {early!r} s after {halvings} halvings", flush=True)
    delays = {}
    for d in OFFSETS:
        tcq, _ = simulate(netlist, edge, early + d, folder, f"offset-{d:g}", delay=True)
        delays[d] = tcq
    return {"balance": early, "halvings": halvings, "delays": delays}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", default="b5ff977", help="commit of the netlist before")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "latch-probe")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "extraction" / "latch.md")
    args = parser.parse_args()
    commit = script_commit(__file__)
    command = "python3 scripts/latch_probe.py " + " ".join(sys.argv[1:])

    old = args.out / "before" / f"{CELL}.spice"
    old.parent.mkdir(parents=True, exist_ok=True)
    old.write_text(subprocess.run(["git", "show", f"{args.before}:netlists/{CELL}.spice"], cwd=ROOT,
                                  check=True, capture_output=True, text=True).stdout)
    netlists = {"before": old, "now": ROOT / "netlists" / f"{CELL}.spice"}
    jobs = [(name, edge) for name in netlists for edge in ("rise", "fall")]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(jobs, pool.map(
            lambda job: balance(netlists[job[0]], job[1], args.out / job[0] / job[1]), jobs)))

    lines = [
        "<!-- Generated by scripts/latch_probe.py; do not edit. -->",
        "# Master latch of dfxtp_1 near its balance point",
        "",
        f"Made by `{command.strip()}` at commit {commit}, tt_025C_1v80, CLK and D",
        "transitions of 50 ps, Q loaded by 2 fF. The balance offset (D's 50% point before",
        "CLK's) is halved to 1e-18 s; CK-to-Q is then simulated with D 1 ps and 0.01 ps",
        "earlier, on the side where Q takes the new value. Their difference is tau times",
        "ln(100) where the latch resolves exponentially, so its change between netlists is",
        "the change in tau.",
        "",
        "| netlist | D edge | balance offset (ps) | CK-to-Q at 1 ps (ps) | CK-to-Q at 0.01 ps (ps) | difference (ps) | difference / ln 100 (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    diffs = {}
    for (name, edge), r in results.items():
        near, far = r["delays"][OFFSETS[1]] * 1e12, r["delays"][OFFSETS[0]] * 1e12
        diffs[(name, edge)] = near - far
        lines.append(f"| {name} (commit {args.before if name == 'before' else commit}) | {edge} | "
                     f"{r['balance'] * 1e12:.6f} | {far:.2f} | {near:.2f} | {near - far:.2f} | "
                     f"{(near - far) / math.log(100):.2f} |")
    lines += ["", "| D edge | change in the difference |", "|---|---|"]
    for edge in ("rise", "fall"):
        before, now = diffs[("before", edge)], diffs[("now", edge)]
        lines.append(f"| {edge} | {now - before:+.2f} ps ({100 * (now - before) / before:+.1f}%) |")
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
