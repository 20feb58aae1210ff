#!/usr/bin/env python3
"""Master latch growth near the balance point."""

from __future__ import annotations

import argparse
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wotau import CELLS, ROOT, latch, script_commit  # noqa: E402
from wotau import corner as corners  # noqa: E402
from wotau import metastability as M  # noqa: E402
from wotau import results as files  # noqa: E402
from wotau.ngspice import Job, SimulationError, render, run_job  # noqa: E402

#: Offsets from the balance point, each run on both sides
OFFSETS_S = (1e-12, 1e-15, 1e-18)
SIDES = {"new": -1, "old": 1}

#: The two sides' separation (V) over which its growth rate is read: above the separation
#: the smallest offset starts with, and well below the swing where the latch is no longer
#: linear
SMALL_SIGNAL_V = (1e-5, 1e-2)


def deck(stimulus: M.Stimulus, loop: latch.Loop, tb_s: float, tstop_s: float) -> str:
    runs = []
    for k, d in enumerate(OFFSETS_S):
        for side, sign in SIDES.items():
            runs += [f"alterparam side={sign}", f"alterparam d={d!r}", "reset",
                     f"tran {M.MAX_STEP_S:.3e} {tstop_s!r} 0 {M.MAX_STEP_S:.3e}",
                     f"wrdata node{k}_{side}.txt v(xdut.{loop.probe})",
                     f'echo "node_run{k}_{side} = 1"', "destroy all"]
    return render("master_node.sp", cell=stimulus.cell, dpin=stimulus.data,
                  edge=stimulus.edge, cpin=stimulus.clock, corner=stimulus.corner.name,
                  body=stimulus.body(tb_s), storage=loop.probe, runs="\n".join(runs))


def read_wrdata(path: Path) -> tuple[list[float], list[float]]:
    """Time (s) and voltage (V) from a wrdata file of one vector."""
    times, volts = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SystemExit(f"{path}: a line of {len(words)} columns, not 2: {line!r}")
        times.append(float(words[0]))
        volts.append(float(words[1]))
    if len(times) < 2:
        raise SystemExit(f"{path}: fewer than two samples")
    return times, volts


def separation(new: tuple[list[float], list[float]], old: tuple[list[float], list[float]]):
    """The new side's storage node less the old side's, on the new side's time points."""
    import numpy as np
    times = np.array(new[0])
    return list(times), list(np.array(new[1]) - np.interp(times, old[0], old[1]))


def growth_tau_ps(times: list[float], diffs: list[float]) -> float | None:
    """1 / slope of ln|separation| against time (ps), by least squares over the first
    stretch after the clock edge where the separation lies inside SMALL_SIGNAL_V."""
    low, high = SMALL_SIGNAL_V
    x, y = [], []
    for t, v in zip(times, diffs):
        if t < M.T1_S:
            continue
        if low <= abs(v) <= high:
            x.append(t)
            y.append(math.log(abs(v)))
        elif x and abs(v) > high:
            break
    if len(x) < 3:
        return None
    mx, my = sum(x) / len(x), sum(y) / len(y)
    sxx = sum((xi - mx) ** 2 for xi in x)
    slope = sum((xi - mx) * (yi - my) for xi, yi in zip(x, y)) / sxx
    return 1e12 / slope if slope > 0 else None


def simulate(at, cell: str, edge: str, row, folder: Path) -> dict:
    stimulus = M.stimulus_for(at, cell, edge)
    loop = latch.master(stimulus.netlist, cell)
    tstop = M.T1_S + row.decision_s
    needs = [f"node_run{k}_{side}" for k in range(len(OFFSETS_S)) for side in SIDES]
    run_job(Job(f"{cell}__master_node_{edge}", deck(stimulus, loop, row.t_b_s, tstop), needs),
            folder)
    curves = [separation(read_wrdata(folder / f"node{k}_new.txt"),
                         read_wrdata(folder / f"node{k}_old.txt"))
              for k in range(len(OFFSETS_S))]
    print(f"{cell} {edge}: master latch storage node {loop.storage}", flush=True)
    return {"loop": loop, "curves": curves,
            "growth": [growth_tau_ps(*curve) for curve in curves],
            "apart": [abs(curve[1][-1]) > stimulus.vdd / 2 for curve in curves]}


def plot(path: Path, corner: str, edge: str, found: dict, rows: dict) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(12, 7))
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 3, sharey=True).flat
    for ax, cell in zip(axes, CELLS):
        loop = found[cell]["loop"]
        for d, (times, diffs) in zip(OFFSETS_S, found[cell]["curves"]):
            ax.semilogy([(t - M.T1_S) * 1e9 for t in times], [max(abs(v), 1e-12) for v in diffs],
                        label=f"d = {d:g} s")
        row = rows[cell]
        tau = row.tau_ps or row.pilot_tau_ps
        ax.set_title(f"{cell.removeprefix('sky130_fd_sc_hd__')}: {loop.storage}, "
                     f"tau {tau:.1f} ps ({'fit' if row.tau_ps else 'pilot'})", fontsize="small")
        ax.set_xlabel("time after the clock edge (ns)")
        ax.set_ylim(1e-10, 3)
        ax.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("new side less old side (V)")
    axes[3].set_ylabel("new side less old side (V)")
    axes[0].legend(fontsize="small")
    figure.suptitle(f"Master latch nodes at {corner}, D {edge}, from the balance point")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--edge", default="rise", choices=("rise", "fall"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "master-node")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "metastability")
    args = parser.parse_args()
    commit = script_commit(__file__)
    command = "python3 scripts/master_node_plot.py " + shlex.join(sys.argv[1:])

    at = corners.setup(args.corner)
    rows = {r.cell: r for r in files.read(files.results_path(args.corner)) if r.edge == args.edge}
    absent = [cell for cell in CELLS if cell not in rows or rows[cell].t_b_s is None]
    if absent:
        raise SystemExit(f"{files.results_path(args.corner)} holds no balance point of "
                         f"{', '.join(absent)} on D {args.edge}")
    folder = args.out / args.corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = dict(zip(CELLS, pool.map(
            lambda cell: simulate(at, cell, args.edge, rows[cell], folder / cell), CELLS)))

    # Plot and tabulate
    args.report.mkdir(parents=True, exist_ok=True)
    picture = args.report / f"master_node_{args.corner}_{args.edge}.png"
    plot(picture, args.corner, args.edge, found, rows)
    lines = [
        f"Generated by `{command}` at commit {commit}; do not edit.",
        "",
        f"# Master latch nodes at {args.corner}, D {args.edge}",
        "",
        "The master latch of each cell is found from its extracted netlist (`wotau/latch.py`):",
        "of the loops of a static gate whose output comes back to its input within two",
        "channels, the one fewest device hops from D. Its storage node (the gate's input)",
        "is saved while D crosses 50% each offset before and after the balance point, and",
        "the separation of the two runs (the side where Q takes the new value less the other)",
        f"is plotted in `{picture.name}`. The growth figure is 1 / slope of ln|separation|",
        f"against time, taken between {SMALL_SIGNAL_V[0] * 1e3:g} mV and "
        f"{SMALL_SIGNAL_V[1] * 1e3:g} mV at each offset. It is a second reading of tau from",
        "the node itself and not a gate. Where the two sides end at the same rail (marked",
        "'same'), the offset lies under the simulator's floor and its figure means nothing.",
        "",
        "| cell | storage node | gate output | probed at | tau (ps) | from | "
        + " | ".join(f"growth at {d:g} s (ps)" for d in OFFSETS_S) + " |",
        "|---|---|---|---|---|---|" + "---|" * len(OFFSETS_S),
    ]
    for cell in CELLS:
        loop, row = found[cell]["loop"], rows[cell]
        tau, source = (row.tau_ps, "fit") if row.tau_ps else (row.pilot_tau_ps, "pilot")
        growth = [("none" if g is None else f"{g:.2f}") + ("" if apart else ", same")
                  for g, apart in zip(found[cell]["growth"], found[cell]["apart"])]
        lines.append(f"| {cell} | {loop.storage} | {loop.output} | {loop.probe} | "
                     f"{tau:.2f} | {source} | " + " | ".join(growth) + " |")
    text = args.report / f"master_node_{args.corner}_{args.edge}.md"
    text.write_text("\n".join(lines) + "\n")
    print(f"wrote {picture} and {text}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        raise SystemExit(f"master_node_plot: {error}") from None
