"""Tau with a latch feedback transistor lengthened."""

from __future__ import annotations

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wotau import head_commit, metastability as M  # noqa: E402
from wotau import corner as corners  # noqa: E402
from wotau import saddle  # noqa: E402
from wotau import results as files  # noqa: E402
from wotau.ngspice import SimulationError, run_jobs  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_1"
#: Each variant: the device, its type and the gate net that names its inverter in the
#: extracted netlist of dfxtp_1
VARIANTS = {
    "slave-feedback-pfet": ("X17", "sky130_fd_pr__pfet_01v8_hvt", "a_1059_315"),
    "slave-feedback-nfet": ("X13", "sky130_fd_pr__nfet_01v8", "a_1059_315"),
    "master-feedback-pfet": ("X9", "sky130_fd_pr__pfet_01v8_hvt", "a_634_159"),
}
def lengthened(text: str, device: str, model: str, gate: str) -> str:
    """The netlist with the device's l doubled; the device must be the named type with its
    gate on the named net."""
    pattern = re.compile(rf"^({re.escape(device)} \S+ ({re.escape(gate)})\.\S+ \S+ \S+ "
                         rf"{re.escape(model)} .* l=)([0-9.]+)$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SystemExit(f"latch_feedback_study: {device} ({model}, gate {gate}) is found "
                         f"{len(found)} times in the netlist, not once")
    return pattern.sub(lambda m: f"{m[1]}{2 * float(m[3]):g}", text)


def window_fit(steps: list[M.Step], pilot_tau_ps: float) -> dict:
    """The method's side rule and window, and its least squares, without the RMS bound:
    tau, its 95% interval, the RMS, the floor and whether the bound holds."""
    side = M.growing_side(steps)
    try:
        points, floor = M.window(steps, side, pilot_tau_ps)
    except M.FitError as error:
        return dict(side=side, points=0, tau=None, floor=error.floor_k, reason=str(error))
    n = len(points)
    x = [math.log(p.d_s) for p in points]
    y = [p.last_ps for p in points]
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    slope = sum((xi - mx) * (yi - my) for xi, yi in zip(x, y)) / sxx
    a = my - slope * mx
    tau = -slope
    rms = math.sqrt(sum((yi - (a - tau * xi)) ** 2 for xi, yi in zip(x, y)) / n)
    return dict(side=side, points=n, tau=tau, ci=M.tau_interval_ps(x, y, a, tau), rms=rms,
                floor=floor, rule=rms <= M.MAX_RMS_SHARE * tau, reason="")


def baseline(corner: str) -> tuple[str, dict, dict, float]:
    """The unchanged netlist's steps and pilot taus from results/<corner>/, and its
    tau_latch from latch_tau.csv."""
    points = [p for p in files.read_points(files.points_path(corner)) if p.cell == CELL]
    rows = {r.edge: r for r in files.read(files.results_path(corner)) if r.cell == CELL}
    first = files.results_path(corner).read_text().split("\n", 1)[0].lstrip("# ")
    by_edge = {edge: M.steps_from_points([p for p in points if p.edge == edge])
               for edge in ("rise", "fall")}
    pilots = {edge: rows[edge].pilot_tau_ps for edge in ("rise", "fall")}
    latch, reason = files.cell_latch_taus(files.read_latch(files.latch_path(corner)))[CELL]
    if latch is None:
        raise SystemExit(f"latch_feedback_study: {CELL} has no tau_latch at {corner}: {reason}")
    return first, by_edge, pilots, latch


def latch_text(rows: list) -> tuple[float | None, str]:
    """The larger tau_latch of the two D levels, or why there is none."""
    missed = [f"D {r.level}: {r.reason}" for r in rows if r.status != "measured"]
    if missed:
        return None, "; ".join(missed)
    return max(r.tau_latch_ps for r in rows), ""


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    command = "python3 scripts/latch_feedback_study.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    corner = args.corner
    at = corners.setup(corner)
    source, unchanged, pilots, base_latch = baseline(corner)

    # Write each variant's netlists and plan its steps and its tau_latch
    jobs, names = [], []
    for variant in args.variants:
        folder = ROOT / "build" / "latch-feedback" / corner / variant
        folder.mkdir(parents=True, exist_ok=True)
        for netlist_file in (ROOT / "netlists").glob("*.spice"):
            shutil.copy(netlist_file, folder / netlist_file.name)
        netlist = folder / f"{CELL}.spice"
        netlist.write_text(lengthened(netlist.read_text(), *VARIANTS[variant]))
        print(f"{variant}: {VARIANTS[variant][0]} lengthened in {netlist.relative_to(ROOT)}",
              flush=True)
        for edge in ("rise", "fall"):
            jobs.append(M.EdgeJob(f"{variant}__{edge}", M.stimulus_for(at, CELL, edge, folder)))
            names.append((variant, edge))
        for level in saddle.LEVELS:
            jobs.append(saddle.LatchJob(f"{variant}__latch_{level}",
                                        M.stimulus_for(at, CELL, "rise", folder), level))
            names.append((variant, level))
    run_root = ROOT / "build" / "runs" / "latch-feedback" / corner
    run_root.mkdir(parents=True, exist_ok=True)
    outcomes = dict(zip(names, run_jobs(jobs, run_root, args.jobs, label="latch feedback")))

    base = {edge: window_fit(steps, pilots[edge]) for edge, steps in unchanged.items()}
    lines = [f"<!-- Generated by {command.strip()} at commit {head_commit()}; do not edit -->",
             "# Tau of dfxtp_1 with one feedback transistor lengthened", "",
             f"At `{corner}`, both data edges, by the method of `wotau metastability` (pilot, "
             "balance, steps on two time grids, side rule and the window of nine resolved "
             "steps above the floor), with the master latch's own tau at its saddle "
             "(`wotau latch`, the larger of D low and D high) beside each fit. Tau is the "
             "window's least-squares slope whether or not the RMS bound of the fit rule "
             "holds, and a change counts where it exceeds the two fits' 95% confidence "
             "intervals of that slope added. The unchanged netlist's steps are those of "
             f"`results/{corner}/` ({source}).", "",
             "| netlist | D edge | tau (ps) | 95% interval (ps) | floor (s) | RMS (ps) | "
             "within the RMS bound | change of tau | beyond the two intervals added | "
             "tau_latch (ps) | change of tau_latch |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]

    def floor_text(found):
        return "none" if found.get("floor") is None else f"{M.step_offset(found['floor']):.3g}"

    for edge in ("rise", "fall"):
        b = base[edge]
        if b["tau"] is None:
            lines.append(f"| unchanged | {edge} | no window: {b['reason']} | | {floor_text(b)} "
                         f"| | | | | {base_latch:.2f} | |")
            continue
        lines.append(f"| unchanged | {edge} | {b['tau']:.2f} | +-{b['ci']:.2f} | "
                     f"{floor_text(b)} | {b['rms']:.2f} | {'yes' if b['rule'] else 'no'} | | | "
                     f"{base_latch:.2f} | |")
    for variant in args.variants:
        latch_rows = [outcomes[(variant, level)] for level in saddle.LEVELS]
        if any(isinstance(r, SimulationError) for r in latch_rows):
            tau_latch, latch_reason = None, "; ".join(str(r) for r in latch_rows
                                                      if isinstance(r, SimulationError))
        else:
            tau_latch, latch_reason = latch_text(latch_rows)
        latch_cells = (f"{tau_latch:.2f} | {tau_latch / base_latch - 1:+.1%}" if tau_latch
                       else f"missed: {latch_reason} | ")
        for edge in ("rise", "fall"):
            outcome = outcomes[(variant, edge)]
            if isinstance(outcome, SimulationError) or not outcome.steps:
                reason = outcome if isinstance(outcome, SimulationError) else outcome.reason
                lines.append(f"| {variant} | {edge} | no steps: {reason} | | | | | | | "
                             f"{latch_cells} |")
                continue
            f = window_fit(outcome.steps, outcome.pilot_tau_ps)
            b = base[edge]
            if f["tau"] is None:
                lines.append(f"| {variant} | {edge} | no window: {f['reason']} | | "
                             f"{floor_text(f)} | | | | | {latch_cells} |")
                continue
            if b["tau"] is None:
                change, outside = "", ""
            else:
                change = f"{f['tau'] / b['tau'] - 1:+.1%}"
                outside = "yes" if abs(f["tau"] - b["tau"]) > b["ci"] + f["ci"] else "no"
            lines.append(f"| {variant} | {edge} | {f['tau']:.2f} | +-{f['ci']:.2f} | "
                         f"{floor_text(f)} | {f['rms']:.2f} | {'yes' if f['rule'] else 'no'} | "
                         f"{change} | {outside} | {latch_cells} |")
    out = ROOT / "reports" / "metastability" / f"latch-feedback-{corner}.md"
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-8:]))
    print(f"wrote {out.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
