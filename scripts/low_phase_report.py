"""Low-phase report."""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wotau import CELLS, characterise, head_commit  # noqa: E402
from wotau import corner as corners  # noqa: E402
from wotau import metastability as M  # noqa: E402
from wotau import results as files  # noqa: E402
from wotau.ngspice import SimulationError, run_jobs  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_125C_1v62", "tt_125C_1v80", "tt_n40C_1v80")
REPORT = ROOT / "reports" / "metastability" / "low-phase.md"
EXTRA = ROOT / "reports" / "metastability" / "low-phase-extra.csv"
EXTRA_COLUMNS = ("cell", "corner", "edge", "high_s", "decision_s", "t_b_s", "side", "k", "d_s",
                 "crossings", "last_ps", "resolved", "shifted_crossings", "shifted_last_ps",
                 "shifted_resolved")
#: The deepest kept steps that the slope past the falling edge is taken over
SLOPE_STEPS = 5


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def held_high_line(row, points) -> tuple[float, float]:
    """(tau, a) of the sign-off line with the clock held high alone: the larger of the fit's
    tau and tau_latch, through the fit or its deepest fitted step; points are the corner's."""
    own = [p for p in points if (p.cell, p.edge) == (row.cell, row.edge) and p.fitted]
    tau = max(row.tau_ps, row.tau_latch_ps)
    if row.tau_ps >= tau:
        return tau, row.a_ps
    deepest = min(own, key=lambda p: p.d_s)
    return tau, deepest.tcq_ps + tau * math.log(deepest.d_s)


def ratio(d_s: float, t_ps: float, tau_ps: float, a_ps: float) -> float:
    """One side's offset at t against half the window of the line (tau, a) at t."""
    return math.exp((t_ps + tau_ps * math.log(d_s) - a_ps) / tau_ps)


def tail(steps) -> list:
    """The deepest SLOPE_STEPS steps of the side whose deepest step crosses last."""
    sides = [sorted((s for s in steps if s.side == side), key=lambda s: s.d_s)
             for side in M.SIDES]
    sides = [found for found in sides if found]
    return max(sides, key=lambda found: found[0].last_ps)[:SLOPE_STEPS]


def slope(steps) -> float | None:
    """ps an e-fold of the last crossing against -ln d."""
    if len(steps) < 2:
        return None
    x = [-math.log(s.d_s) for s in steps]
    y = [s.last_ps for s in steps]
    mx, my = sum(x) / len(x), sum(y) / len(y)
    return sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)


# Extra high phases of one edge


def run_extra(args) -> int:
    at = corners.setup(args.corner)
    cell = f"sky130_fd_sc_hd__{args.cell}"
    rows = {(r.cell, r.edge): r for r in files.read(files.results_path(args.corner,
                                                                       characterise.RESULTS))}
    row = rows[(cell, args.edge)]
    points = files.read_points(files.points_path(args.corner, characterise.RESULTS))
    decision, _, reason = M.low_phase_decision(row, points, M.cell_latch_taus(args.corner),
                                               M.cell_slave_taus(args.corner))
    if decision is None:
        raise SystemExit(f"low_phase_report: {cell} D {args.edge} at {args.corner}: {reason}")
    jobs = []
    for high_ps in args.high_ps:
        stimulus = replace(M.stimulus_for(at, cell, args.edge), high_s=high_ps * 1e-12)
        jobs.append(M.LowPhaseJob(f"{cell}__{args.edge}__high{high_ps:g}", stimulus, decision))
    print(f"running {len(jobs)} low phase(s) of {cell} D {args.edge} at {args.corner}",
          flush=True)
    outcomes = run_jobs(jobs, characterise.start_runs(args.corner), args.jobs,
                        label="extra low phases")
    old = []
    if EXTRA.exists():
        with EXTRA.open() as stream:
            old = [r for r in csv.DictReader(line for line in stream if not line.startswith("#"))
                   if (r["cell"], r["corner"], r["edge"]) != (cell, args.corner, args.edge)]
    lines = []
    for job, outcome in zip(jobs, outcomes):
        if isinstance(outcome, SimulationError):
            raise SystemExit(f"low_phase_report: {job.name}: {outcome}")
        if outcome.reason:
            raise SystemExit(f"low_phase_report: {job.name}: {outcome.reason}")
        for s in outcome.steps:
            fields = {"cell": cell, "corner": args.corner, "edge": args.edge,
                      "high_s": outcome.high_s, "decision_s": outcome.decision_s,
                      "t_b_s": outcome.tb_s, "side": s.side, "k": int(s.k), "d_s": s.d_s,
                      "crossings": s.crossings, "last_ps": s.last_ps, "resolved": s.resolved,
                      "shifted_crossings": s.shifted_crossings,
                      "shifted_last_ps": s.shifted_last_ps,
                      "shifted_resolved": s.shifted_resolved}
            lines.append({key: "" if value is None else repr(value) if isinstance(value, float)
                          else value for key, value in fields.items()})
        print(f"  high {outcome.high_s * 1e12:g} ps: t_b {outcome.tb_s:.6g} s, "
              f"{outcome.transients} transients, {outcome.cpu_s:.0f} CPU-s", flush=True)
    command = "python3 scripts/low_phase_report.py " + " ".join(sys.argv[1:])
    with EXTRA.open("w", newline="") as stream:
        stream.write(f"# Generated by {command} at commit {head_commit()}; do not edit\n")
        writer = csv.DictWriter(stream, EXTRA_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(old + lines)
    print(f"wrote {EXTRA.relative_to(ROOT)}")
    return 0


def extra_steps() -> dict:
    """The extra runs by (cell, corner, edge, high_s), as steps."""
    if not EXTRA.exists():
        return {}
    found: dict = {}
    with EXTRA.open() as stream:
        for r in csv.DictReader(line for line in stream if not line.startswith("#")):
            def number(column, kind=float):
                return kind(r[column]) if r[column] else None
            step = M.Step(r["side"], int(r["k"]), float(r["d_s"]), int(r["crossings"]),
                          number("last_ps"), number("last_ps"), math.nan, r["resolved"] or None,
                          number("shifted_crossings", int), number("shifted_last_ps"),
                          r["shifted_resolved"] or None)
            key = (r["cell"], r["corner"], r["edge"], float(r["high_s"]))
            found.setdefault(key, []).append(step)
    return found


# The report


def write(args) -> int:
    held = {name: files.read_points(files.points_path(name, characterise.RESULTS))
            for name in CORNERS}
    out = [f"<!-- Generated by python3 scripts/low_phase_report.py write at commit "
           f"{head_commit()}; do not edit -->",
           "# Sign-off constants with the clock falling after the sampling edge", ""]
    out += ["Each written fit's cell and edge was run again by `wotau metastability --low-phase`: "
            "the balance point bisected on its own and both sides' log steps on both time "
            "grids, with CLK falling (t_cq,nom + setup) / 2 after the sampling edge and "
            "staying low. The "
            "slave latch's own tau comes from `wotau latch` with CLK low. \"Held high\" is the "
            "sign-off line of the fit and tau_latch alone, as the constants were written before "
            "the low phase; \"written\" is the line the Liberty carries now. A ratio is one "
            "side's offset at a step's last crossing against half the line's window at that "
            "time, so a ratio above 1 is a window wider than the constants state. The slope "
            f"past the fall is over the deepest {SLOPE_STEPS} counted steps of the side whose "
            "deepest counted step crosses last.", ""]

    # Latch taus
    out += ["## Latch taus", "", "| corner | " + " | ".join(short(c) for c in CELLS) + " |",
            "|---|" + "---|" * len(CELLS)]
    for name in CORNERS:
        rows = files.read_latch(files.latch_path(name, characterise.RESULTS))
        master = files.cell_latch_taus(rows)
        slave = files.cell_latch_taus(rows, "slave")
        out.append(f"| {name} | " + " | ".join(
            f"{slave[c][0]:.1f} / {master[c][0]:.2f}" for c in CELLS) + " |")
    out += ["", "Slave tau (CLK low) / master tau_latch (CLK high), ps, each the larger of D low "
            "and D high.", ""]

    # Each written edge
    out += ["## The written edges", "",
            "| corner | cell | D | high (ps) | steps | slope past the fall (ps) | slave tau (ps) | "
            "held high: tau (ps), largest ratio | written: tau (ps), T0 (ps), largest ratio | "
            "line set by |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        written = M._written_cells(name)
        low_rows, low_points = M.committed_low_phases(name)
        for row in files.read(files.results_path(name, characterise.RESULTS)):
            if row.tau_s_ps is None:
                continue
            low = M.edge_low_phase(row.cell, row.edge, written[row.cell], row.tcq_nom_ps,
                                   (row.tau_ps, row.tau_latch_ps, row.tau_slave_ps), low_rows,
                                   low_points)
            steps = list(low.steps)
            tau_h, a_h = held_high_line(row, held[name])
            before = max(ratio(s.d_s, s.last_ps, tau_h, a_h) for s in steps)
            after = max(ratio(s.d_s, s.last_ps, row.tau_s_ps, row.a_s_ps) for s in steps)
            grow = slope(tail(steps))
            out.append(f"| {name} | {short(row.cell)} | {row.edge} | {row.high_s * 1e12:.1f} | "
                       f"{len(steps)} | {'' if grow is None else f'{grow:.1f}'} | "
                       f"{row.tau_slave_ps:.1f} | {tau_h:.2f}, {before:.3g} | "
                       f"{row.tau_s_ps:.2f}, {row.t0_s_ps:.4g}, {after:.3g} | "
                       f"{'low phase' if row.a_low_ps >= row.a_s_ps else 'clock held high'} |")
    out.append("")

    # Other high phases of one edge
    extra = extra_steps()
    if extra:
        out += ["## Longer high phases", "",
                "Runs of `python3 scripts/low_phase_report.py run`, by the same job at other high "
                "phases. They did not set the constants.", "",
                "| corner | cell | D | high (ps) | steps | slope past the fall (ps) | largest "
                "ratio, held high | largest ratio, written |", "|---|---|---|---|---|---|---|---|"]
        for (cell, name, edge, high_s), steps in sorted(extra.items()):
            row = next(r for r in files.read(files.results_path(name, characterise.RESULTS))
                       if (r.cell, r.edge) == (cell, edge))
            kept, _ = M.low_steps(steps, row.tau_s_ps, high_s)
            tau_h, a_h = held_high_line(row, held[name])
            grow = slope(tail(kept))
            before = max(ratio(s.d_s, s.last_ps, tau_h, a_h) for s in kept)
            after = max(ratio(s.d_s, s.last_ps, row.tau_s_ps, row.a_s_ps) for s in kept)
            out.append(f"| {name} | {short(cell)} | {edge} | {high_s * 1e12:.1f} | {len(kept)} | "
                       f"{'' if grow is None else f'{grow:.1f}'} | {before:.3g} | {after:.3g} |")
        out.append("")
    REPORT.write_text("\n".join(out))
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("run", help="run one edge's low phase at other high phases")
    p.add_argument("--cell", required=True)
    p.add_argument("--corner", required=True)
    p.add_argument("--edge", required=True, choices=("rise", "fall"))
    p.add_argument("--high-ps", nargs="+", type=float, required=True)
    p.add_argument("--jobs", type=int, default=1)
    p.set_defaults(run=run_extra)
    p = sub.add_parser("write", help="write the report from the committed results")
    p.set_defaults(run=write)
    args = parser.parse_args()
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
