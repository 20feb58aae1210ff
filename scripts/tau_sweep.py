"""Tau over temperature and voltage."""

from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wotau import head_commit, metastability as M  # noqa: E402
from wotau import corner as corners  # noqa: E402
from wotau import results as files  # noqa: E402
from wotau.ngspice import SimulationError, run_jobs  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_1"
TEMPS = ("n40C", "000C", "025C", "075C", "125C")
#: The sweep's points: tt at 1.80 V and ss at 1.62 V at five temperatures, ss at 1.80 V cold
CORNERS = tuple(f"tt_{t}_1v80" for t in TEMPS) + tuple(f"ss_{t}_1v62" for t in TEMPS) + (
    "ss_n40C_1v80",)
OUT = ROOT / "reports" / "metastability"
TABLE = OUT / "sweep.csv"
POINTS = OUT / "sweep_points.csv"

COLUMNS = ("corner", "process", "vdd", "temp_c", "edge", "status", "reason", "tau_ps",
           "t0_ps", "a_ps", "tcq_nom_ps", "side", "fit_from_s", "fit_to_s", "points", "rms_ps",
           "decision_s", "pilot_tau_ps", "transients", "processes", "cpu_s", "source")
POINT_COLUMNS = ("corner", "edge", "side", "k", "d_s", "tcq_ps", "crossings", "fitted")


def written(name: str) -> bool:
    """A corner whose Liberty is in lib/: `wotau metastability` measures it into results/."""
    return M._library_path(name).is_file()


def _figure(value) -> str:
    return "" if value is None else repr(float(value))


def simulate(names: list[str], jobs: int, command: str) -> None:
    """Both data edges of dfxtp_1 at each corner, written to the sweep's own files."""
    jobs_list = []
    for name in names:
        at = corners.setup(name)
        for edge in ("rise", "fall"):
            jobs_list.append(M.EdgeJob(f"{name}__{edge}", M.stimulus_for(at, CELL, edge)))
    run_root = ROOT / "build" / "runs" / "tau_sweep"
    run_root.mkdir(parents=True, exist_ok=True)
    outcomes = run_jobs(jobs_list, run_root, jobs, label="tau sweep")
    rows, points = [], []
    for job, outcome in zip(jobs_list, outcomes):
        name, edge = job.name.split("__")
        c = corners.parse_name(name)
        if isinstance(outcome, SimulationError):
            rows.append(dict(corner=name, process=c.process, vdd=c.vdd, temp_c=c.temp, edge=edge,
                             status="missed", reason=str(outcome), source="sweep"))
            continue
        f = outcome.fitted
        row = dict(corner=name, process=c.process, vdd=c.vdd, temp_c=c.temp, edge=edge,
                   status="fitted" if f else "missed", reason=outcome.reason,
                   tcq_nom_ps=outcome.nominal_ps, decision_s=outcome.decision_s,
                   pilot_tau_ps=outcome.pilot_tau_ps, transients=outcome.transients,
                   processes=outcome.processes, cpu_s=outcome.cpu_s, source="sweep")
        if f:
            row.update(tau_ps=f.tau_ps, t0_ps=outcome.t0_ps, a_ps=f.a_ps, side=f.side,
                       fit_from_s=f.fit_from_s, fit_to_s=f.fit_to_s, points=len(f.points),
                       rms_ps=f.rms_ps)
        rows.append(row)
        kept = {(p.side, p.k) for p in f.points} if f else set()
        for s in outcome.steps:
            points.append(dict(corner=name, edge=edge, side=s.side, k=int(s.k), d_s=s.d_s,
                               tcq_ps=s.last_ps if s.valid(s.side) else None,
                               crossings=s.crossings, fitted=int((s.side, s.k) in kept)))
    OUT.mkdir(parents=True, exist_ok=True)
    line = files.first_line(command, head_commit())
    _write(TABLE, COLUMNS, rows, line)
    _write(POINTS, POINT_COLUMNS, points, line)
    print(f"wrote {TABLE.relative_to(ROOT)} and {POINTS.relative_to(ROOT)}", flush=True)


def _write(path: Path, columns, rows, line: str) -> None:
    with path.open("w", newline="") as stream:
        stream.write(line + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row.get(c) if isinstance(row.get(c), str) else
                             ("" if row.get(c) is None else
                              str(row[c]) if isinstance(row[c], int) else _figure(row[c]))
                             for c in columns])


def _read(path: Path, columns) -> tuple[str, list[dict]]:
    """A sweep file's first line and rows; a missing file or column fails."""
    if not path.is_file():
        raise SystemExit(f"tau_sweep: {path} is missing; run the sweep first")
    with path.open(newline="") as stream:
        first = stream.readline().rstrip("\n")
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != tuple(columns):
            raise SystemExit(f"tau_sweep: {path} has columns {reader.fieldnames}, not {columns}")
        return first, list(reader)


def rows_of_written(name: str) -> tuple[list[dict], list[dict], str]:
    """A written corner's rows and points from results/<corner>/, in the sweep's columns."""
    c = corners.parse_name(name)
    path = files.results_path(name)
    first = path.read_text().split("\n", 1)[0]
    rows = []
    for r in files.read(path):
        if r.cell != CELL:
            continue
        rows.append(dict(corner=name, process=c.process, vdd=str(c.vdd), temp_c=str(c.temp),
                         edge=r.edge, status=r.status, reason=r.reason,
                         tau_ps=_figure(r.tau_ps), t0_ps=_figure(r.t0_ps), a_ps=_figure(r.a_ps),
                         tcq_nom_ps=_figure(r.tcq_nom_ps), side=r.side or "",
                         fit_from_s=_figure(r.fit_from_s), fit_to_s=_figure(r.fit_to_s),
                         points="" if r.points is None else str(r.points),
                         rms_ps=_figure(r.rms_ps), decision_s=_figure(r.decision_s),
                         pilot_tau_ps=_figure(r.pilot_tau_ps),
                         transients=str(r.transients), processes=str(r.processes), cpu_s="",
                         source=f"results/{name}"))
    points = [dict(corner=name, edge=p.edge, side=p.side, k=str(p.k), d_s=repr(p.d_s),
                   tcq_ps="" if p.tcq_ps is None else repr(p.tcq_ps), crossings=str(p.crossings),
                   fitted=str(int(p.fitted)))
              for p in files.read_points(files.points_path(name)) if p.cell == CELL]
    return rows, points, first


def _num(text: str) -> float | None:
    return None if text in ("", None) else float(text)


def local_taus(points: list[dict], corner: str, edge: str) -> list[tuple[float, float]]:
    """Each decade's slope of CK-to-Q against -ln d on the new-value side, from 1 ps down,
    while both ends resolved: (d at the decade's lower end, ps an e-fold)."""
    by_k = {int(p["k"]): _num(p["tcq_ps"]) for p in points
            if p["corner"] == corner and p["edge"] == edge and p["side"] == "new"}
    found = []
    for k in range(4, 25, 4):
        a, b = by_k.get(k), by_k.get(k + 4)
        if a is None or b is None:
            break
        found.append((M.step_offset(k + 4), (b - a) / math.log(10)))
    return found


def report(command: str) -> None:
    """The table and the plot of the sweep, from its files and the written corners'."""
    sweep_first, sweep_rows = _read(TABLE, COLUMNS)
    _, sweep_points = _read(POINTS, POINT_COLUMNS)
    rows, points, sources = [], [], {"sweep": sweep_first}
    for name in CORNERS:
        own = [r for r in sweep_rows if r["corner"] == name]
        if own:
            rows += own
            points += [p for p in sweep_points if p["corner"] == name]
        elif written(name):
            r, p, first = rows_of_written(name)
            rows += r
            points += p
            sources[f"results/{name}"] = first
        else:
            raise SystemExit(f"tau_sweep: {name} is neither in {TABLE.name} nor written")
    lines = [f"<!-- Generated by {command} at commit {head_commit()}; do not edit -->",
             "# Tau of dfxtp_1 over temperature and voltage", "",
             "Each point is a fit by the method of `wotau metastability` (pilot, balance, steps, "
             "fit rule with the RMS bound at 3% of tau), D rising and D falling, 50 ps "
             "transitions, 2 fF on Q. The sweep's own points (source `sweep`) used the first "
             "fit rule, from 1 ps down to the first step whose rise over the step above left "
             "a quarter of the median rise, with at least 8 points; the written corners' rows "
             "come from `results/` and use the window of nine resolved steps above the floor "
             "that a second, grid-shifted pass finds. The figures come from:", ""]
    lines += [f"- `{where}`: {first.lstrip('# ')}" for where, first in sources.items()]
    lines += ["", "| process | VDD (V) | T (C) | D edge | outcome | tau (ps) | T0 (ps) | "
              "fitted range (s) | points | RMS (ps) | pilot tau (ps) | decision (ns) | "
              "slope a decade from 1 ps down (ps) | transients | CPU (min) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        slopes = ", ".join(f"{t:.0f}" for _, t in local_taus(points, r["corner"], r["edge"]))
        outcome = "fitted" if r["status"] == "fitted" else f"missed: {r['reason']}"
        fitted = r["status"] == "fitted"
        cpu = f"{float(r['cpu_s']) / 60:.1f}" if r.get("cpu_s") else ""
        lines.append("| " + " | ".join([
            r["process"], f"{float(r['vdd']):.2f}", f"{float(r['temp_c']):g}", r["edge"], outcome,
            f"{float(r['tau_ps']):.2f}" if fitted else "",
            f"{float(r['t0_ps']):.3g}" if fitted else "",
            f"{float(r['fit_from_s']):.3g} to {float(r['fit_to_s']):.3g}" if fitted else "",
            r["points"] if fitted else "", f"{float(r['rms_ps']):.2f}" if fitted else "",
            f"{float(r['pilot_tau_ps']):.1f}" if r.get("pilot_tau_ps") else "",
            f"{float(r['decision_s']) * 1e9:.1f}" if r.get("decision_s") else "",
            slopes, r.get("transients", ""), cpu]) + " |")
    (OUT / "sweep.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {(OUT / 'sweep.md').relative_to(ROOT)}", flush=True)
    plot(rows, points)


def plot(rows: list[dict], points: list[dict]) -> None:
    """Tau against temperature, and the measured CK-to-Q curves where no tau was fitted."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.4))
    for (process, vdd), colour in ((("tt", 1.8), "C0"), (("ss", 1.62), "C3"), (("ss", 1.8), "C2")):
        for edge, marker in (("rise", "o"), ("fall", "s")):
            own = [r for r in rows if r["process"] == process and float(r["vdd"]) == vdd
                   and r["edge"] == edge]
            fitted = [r for r in own if r["status"] == "fitted"]
            if fitted:
                left.semilogy([float(r["temp_c"]) for r in fitted],
                              [float(r["tau_ps"]) for r in fitted], marker + "-", color=colour,
                              label=f"{process} {vdd:.2f} V, D {edge}", mfc="none" if edge == "fall" else colour)
            pilots = [r for r in own if r["status"] != "fitted" and r.get("pilot_tau_ps")]
            if pilots:
                left.semilogy([float(r["temp_c"]) for r in pilots],
                              [float(r["pilot_tau_ps"]) for r in pilots], marker, color=colour,
                              alpha=0.4, mfc="none",
                              label=f"{process} {vdd:.2f} V, D {edge}: pilot tau, no fit")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("tau (ps)")
    left.set_title("dfxtp_1: fitted tau (lines), pilot tau where the fit missed (open)")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6)
    missed = [r for r in rows if r["status"] != "fitted"]
    for n, r in enumerate(missed):
        own = sorted((float(p["d_s"]), float(p["tcq_ps"])) for p in points
                     if p["corner"] == r["corner"] and p["edge"] == r["edge"]
                     and p["side"] == "new" and p["tcq_ps"])
        if own:
            right.semilogx([d for d, _ in own], [t / 1000 for _, t in own],
                           "o-" if r["edge"] == "rise" else "s--", ms=3,
                           color=plt.cm.tab20(n % 20), label=f"{r['corner']} D {r['edge']}")
    right.set_xlabel("offset from the balance point d (s)")
    right.set_ylabel("CK-to-Q (ns)")
    right.set_title("measured CK-to-Q of the points without a fit")
    right.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=6)
    figure.tight_layout()
    path = OUT / "tau_over_temperature.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("run", "report"),
                        help="run: simulate the points whose corner has no Liberty in lib/; "
                             "report: the table and plot from the files")
    parser.add_argument("--corners", nargs="+", default=None,
                        help="the corners to simulate (every unwritten point if left out)")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    command = "python3 scripts/tau_sweep.py " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.what == "run":
        names = args.corners or [c for c in CORNERS if not written(c)]
        print(f"simulating {', '.join(names)}", flush=True)
        simulate(names, args.jobs, command)
    else:
        report(command)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
