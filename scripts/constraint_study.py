"""Constraint definition study."""

import argparse
import json
import math
import shlex
import sys
from pathlib import Path
from statistics import median

# Import this checkout's package, not an installed copy of another checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import wotau
from wotau import ROOT, characterise, constraint, kit, nldm, stimulus
from wotau.cli import job_count
from wotau.corner import parse_name
from wotau.ngspice import SimulationError, run_jobs

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
STUDY = ROOT / "build" / "constraint-study"
REPORT = ROOT / "reports" / "constraint-study" / "dfxtp_1-tt_025C_1v80.md"
ARCS = [constraint.Arc(t, e) for t in constraint.TIMING_TYPES for e in constraint.EDGES]


def _key(arc: constraint.Arc) -> str:
    return f"{arc.timing_type}/{arc.table}"


KEYS = {_key(arc) for arc in ARCS}


def _record(result: constraint.TableResult) -> dict:
    return {"values_ps": result.values_ps, "nominal_ps": result.nominal_ps,
            "evaluations": result.evaluations, "transients": result.transients,
            "cpu_s": result.cpu_s}


def simulate(jobs: int | None) -> dict:
    """Every candidate's tables and the pass/fail edge, as plain records."""
    records: dict = {"candidates": {}, "missed": {}, "pass_fail": {}}
    for pct in constraint.CANDIDATES_PCT:
        print(f"candidate {pct:g}%: characterise {CELL} at {CORNER}", flush=True)
        out_dir = STUDY / f"p{pct:g}"
        outcome = characterise.run(CORNER, [CELL], out_dir=out_dir, jobs=jobs,
                                   command=f"scripts/constraint_study.py (candidate {pct:g}%)",
                                   pushout=(pct, pct))
        characterise.report(outcome)
        tables = {}
        for result in outcome.constraints.values():
            tables[_key(result.arc)] = _record(result)
        missed = {}
        for miss in outcome.misses:
            print(f"  candidate {pct:g}% missed {miss.key}: {miss.reason}", flush=True)
            key = "/".join(miss.key.split("/")[-2:])
            if miss.key.startswith(f"arc:{CELL}/{CORNER}/") and key in KEYS:
                missed[key] = miss.reason
        records["candidates"][f"{pct:g}"] = tables
        records["missed"][f"{pct:g}"] = missed

    print("pass/fail edge of each table", flush=True)
    corner = parse_name(CORNER)
    header = kit.header_facts(CORNER)
    th = nldm.Thresholds.from_header(header)
    structure = kit.cell_structure(CORNER, CELL)
    load = characterise.constraint_load(CELL, structure, header)
    table_jobs = []
    for timing, pin, related, constrained in characterise.constraint_arcs(structure, load, header):
        for edge in constraint.EDGES:
            arc = constraint.Arc(timing.timing_type, edge)
            (case,) = stimulus.constraint_cases(load.flop, pin, arc.setup, edge)
            # The edge search is a bisection on a step, so it is given more evaluations
            # than a push-out point.
            table_jobs.append(constraint.TableJob(
                f"{CELL}__passfail_{arc.timing_type}_{edge}", arc, case, load.cell_ports, corner,
                corner.model_header(), characterise.netlist_path(CELL), "Q", related,
                constrained, load.load_pf, th, None, load.other_outputs, max_evaluations=16))
    results = run_jobs(table_jobs, ROOT / "build" / "runs" / CORNER / "study", jobs,
                       label="pass/fail")
    for job, result in zip(table_jobs, results):
        if isinstance(result, SimulationError):
            print(f"  pass/fail {_key(job.arc)} failed: {result}", flush=True)
            continue
        records["pass_fail"][_key(job.arc)] = _record(result)
    return records


def kit_tables() -> dict[str, list[list[float]]]:
    """The kit's setup and hold values (ps) of the cell, for comparison only."""
    tables = constraint.cell_constraints(kit.cell_group(CORNER, CELL))
    return {_key(t.arc): [[v * 1000 for v in row] for row in t.values] for t in tables}


def _values(rows, shape: tuple[int, int], what: str) -> list[float]:
    """A table's entries row by row; a table of another shape or a garbled entry fails."""
    try:
        found = [[float(v) for v in row] for row in rows]
    except (TypeError, ValueError):
        raise SystemExit(f"constraint_study: {what} holds an entry that is not a number") from None
    if (len(found), *{len(row) for row in found}) != shape:
        raise SystemExit(f"constraint_study: {what} is not a table of {shape[0]} x {shape[1]}")
    if not all(math.isfinite(v) for row in found for v in row):
        raise SystemExit(f"constraint_study: {what} holds an entry that is not finite")
    return [v for row in found for v in row]


def medians(records: dict, kit_values: dict) -> dict[str, dict[str, float]]:
    """Median error of each candidate against the kit, setup and hold apart.

    A timing type of which the candidate missed a table has no median. A table that is
    absent without a recorded miss fails.
    """
    missed = records.get("missed", {})
    out: dict[str, dict[str, float]] = {}
    for pct, tables in records["candidates"].items():
        out[pct] = {}
        for timing_type in constraint.TIMING_TYPES:
            own, ref, gone = [], [], []
            for edge in constraint.EDGES:
                key = f"{timing_type}/{edge}_constraint"
                if key not in kit_values:
                    raise SystemExit(f"constraint_study: the kit has no {key} table of {CELL}")
                if key not in tables:
                    if key not in missed.get(pct, {}):
                        raise SystemExit(f"constraint_study: candidate {pct}% has no {key} "
                                         f"table and its run recorded no miss of it")
                    gone.append(key)
                    continue
                kit_rows = kit_values[key]
                shape = (len(kit_rows), len(kit_rows[0]) if kit_rows else 0)
                own += _values(tables[key]["values_ps"], shape, f"candidate {pct}% {key}")
                ref += _values(kit_rows, shape, f"the kit's {key}")
            if not gone:
                out[pct][timing_type] = constraint.median_error_pct(own, ref)
    return out


def chosen(found: dict, timing_type: str, working: str) -> float:
    """The candidate of least median error among those named working (percent, comma
    separated). A name that is no candidate fails, and a missed one is named."""
    try:
        named = {float(p) for p in working.split(",")}
    except ValueError:
        raise SystemExit(f"constraint_study: {working!r} is not a list of candidates (%)") from None
    unknown = sorted(named - {float(p) for p in found})
    if unknown:
        raise SystemExit(f"constraint_study: {', '.join(f'{p:g}%' for p in unknown)} "
                         f"is no candidate of the study")
    left_out = sorted(float(p) for p, pair in found.items()
                      if float(p) in named and timing_type not in pair)
    if left_out:
        print(f"{timing_type}: {', '.join(f'{p:g}%' for p in left_out)} missed, so not chosen")
    return constraint.choose(
        {float(p): pair[timing_type] for p, pair in found.items() if timing_type in pair}, named)


def _grid(rows) -> str:
    return " / ".join(", ".join(f"{v:.1f}" for v in row) for row in rows)


def report(records: dict, kit_values: dict, found: dict, run: str) -> str:
    lines = [
        "<!-- Generated by scripts/constraint_study.py; do not edit. -->",
        f"# Constraint definition study: {CELL} at {CORNER}",
        "",
        f"Run: {run}.",
        "",
        "Setup and hold (ps) on the kit's 3 x 3 index, rows by CLK transition (10, 500, "
        "1500 ps) and columns by D transition, rows separated by a slash.",
        "",
    ]
    for arc in ARCS:
        key = _key(arc)
        lines += [f"## {key}", "", "| criterion | values (ps) |", "|---|---|",
                  f"| kit | {_grid(kit_values[key])} |"]
        if key in records["pass_fail"]:
            lines.append(f"| pass/fail | {_grid(records['pass_fail'][key]['values_ps'])} |")
        else:
            lines.append("| pass/fail | missed |")
        for pct, tables in records["candidates"].items():
            if key in tables:
                lines.append(f"| {pct}% push-out | {_grid(tables[key]['values_ps'])} |")
            else:
                lines.append(f"| {pct}% push-out | missed |")
        lines.append("")
    lines += ["## Median error against the kit", "",
              "| candidate | setup | hold |", "|---|---|---|"]
    for pct, pair in found.items():
        cells = [f"{pair[t]:.1f}%" if t in pair else "missed" for t in constraint.TIMING_TYPES]
        lines.append(f"| {pct}% | {cells[0]} | {cells[1]} |")
    lines += ["", "## Cost", "",
              "| table | criterion | evaluations a point (first, others) | transients | CPU s |",
              "|---|---|---|---|---|"]
    rows = [(f"{pct}%", tables) for pct, tables in records["candidates"].items()]
    rows.append(("pass/fail", records["pass_fail"]))
    total_t, total_cpu = 0, 0.0
    for label, tables in rows:
        for key, rec in tables.items():
            counts = [n for row in rec["evaluations"] for n in row]
            lines.append(f"| {key} | {label} | {counts[0]}, median {median(counts[1:]):g} "
                         f"(max {max(counts[1:])}) | {rec['transients']} | {rec['cpu_s']:.0f} |")
            total_t += rec["transients"]
            total_cpu += rec["cpu_s"]
    lines += ["", f"Constraint searches in all: {total_t} transients, {total_cpu:.0f} CPU-s.", ""]
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=job_count, help="ngspice processes at a time")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the last run's records")
    parser.add_argument("--setup-working", help="candidates (%%) that signoff's arcs finds working, for setup")
    parser.add_argument("--hold-working", help="the same for hold")
    args = parser.parse_args()

    records_path = STUDY / "records.json"
    if args.report_only:
        try:
            records = json.loads(records_path.read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"constraint_study: cannot read {records_path}: {error}") from None
        absent = [name for name in ("candidates", "pass_fail", "run") if name not in records]
        if absent:
            raise SystemExit(f"constraint_study: {records_path} has no {', '.join(absent)}")
    else:
        commit = wotau.script_commit(__file__)
        records = simulate(args.jobs)
        STUDY.mkdir(parents=True, exist_ok=True)
        records["run"] = f"`python3 {' '.join(shlex.quote(a) for a in sys.argv)}` at commit {commit}"
        records_path.write_text(json.dumps(records, indent=1))

    kit_values = kit_tables()
    found = medians(records, kit_values)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(records, kit_values, found, records["run"]))
    print(f"wrote {REPORT}")
    for pct, pair in found.items():
        print(f"candidate {pct}%: " + ", ".join(f"{t} {m:.1f}%" for t, m in pair.items()))

    for timing_type, working in (("setup_rising", args.setup_working),
                                 ("hold_rising", args.hold_working)):
        if working is not None:
            print(f"{timing_type}: chosen push-out {chosen(found, timing_type, working):g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
