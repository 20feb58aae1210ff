"""Index density study of a CK-to-Q table."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from wotau import ROOT, kit, nldm
from wotau.characterise import netlist_path
from wotau.corner import parse_name
from wotau.extract import kit_port_order
from wotau.ngspice import run_jobs

NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_PCT, ARC_NS = 5.0, 0.002


def midpoints(values):
    return sorted(list(values) + [(a + b) / 2 for a, b in zip(values, values[1:])])


def bilinear(table, slews, loads, s, c):
    i = min(max(np.searchsorted(slews, s) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, c) - 1, 0), len(loads) - 2)
    u = (s - slews[i]) / (slews[i + 1] - slews[i])
    v = (c - loads[j]) / (loads[j + 1] - loads[j])
    return (table[i, j] * (1 - u) * (1 - v) + table[i + 1, j] * u * (1 - v)
            + table[i, j + 1] * (1 - u) * v + table[i + 1, j + 1] * u * v)


def worst_ratio(fine, slews, loads, grid_slews, grid_loads):
    """Largest interpolation error off the grid, as a share of the arcs bound."""
    rows = [slews.index(s) for s in grid_slews]
    cols = [loads.index(c) for c in grid_loads]
    coarse = fine[np.ix_(rows, cols)]
    worst = (0.0, None)
    for a, s in enumerate(slews):
        for b, c in enumerate(loads):
            if a in rows and b in cols:
                continue
            truth = fine[a, b]
            error = bilinear(coarse, np.array(grid_slews), np.array(grid_loads), s, c) - truth
            ratio = abs(error) / max(ARC_PCT / 100 * truth, ARC_NS)
            if ratio > worst[0]:
                worst = (ratio, (s, c, error * 1000, truth * 1000))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args()

    corner = parse_name(args.corner)
    facts = kit.header_facts(corner.name)
    thresholds = nldm.Thresholds.from_header(facts)
    structure = kit.cell_structure(corner.name, args.cell)
    timing = next(t for p in structure.pins.values() for t in p.timing if t.timing_type == "rising_edge")
    index = next(t for t in timing.tables if t.table == "cell_rise")
    kit_slews, kit_loads = list(index.index_1), list(index.index_2)
    slews, loads = midpoints(kit_slews), midpoints(kit_loads)

    # simulate every kit point and every midpoint, one job a slew row
    ports = nldm.CellPorts(args.cell, kit_port_order(args.cell))
    header = corner.model_header()
    jobs, plans = [], []
    for row, slew in enumerate(slews):
        job, points = nldm.ckq_job(f"row{row}", ports, corner, header, netlist_path(args.cell),
                                   "Q", [slew], loads, thresholds)
        jobs.append(job)
        plans.append(points)
    results = run_jobs(jobs, ROOT / "build" / "runs" / "index-study", args.jobs, label="index study")
    fine = {name: np.zeros((len(slews), len(loads))) for name in NAMES}
    for row, (result, points) in enumerate(zip(results, plans)):
        if isinstance(result, Exception):
            raise result
        tables = nldm.ckq_tables(result, points, (1, len(loads)), "Q", thresholds)
        for name in NAMES:
            fine[name][row] = tables[name][0]

    # score the kit grid and the grid with points added
    added_slews, added_loads = nldm.refine_index(kit_slews, kit_loads)
    print(f"# Index study: {args.cell} at {corner.name}\n")
    print(f"Command: `python3 scripts/index_study.py --corner {corner.name} --cell {args.cell}`\n")
    print("Worst bilinear interpolation error at the midpoints, as a share of the arcs bound "
          f"({ARC_PCT:g}% or {ARC_NS * 1000:g} ps):\n")
    print("| table | kit grid 7 x 7 | written grid |")
    print("|---|---|---|")
    for name in NAMES:
        kit_worst = worst_ratio(fine[name], slews, loads, kit_slews, kit_loads)
        new_worst = worst_ratio(fine[name], slews, loads, added_slews, added_loads)
        print(f"| {name} | {kit_worst[0]:.2f} | {new_worst[0]:.2f} |")
    print(f"\nWritten grid: slews {', '.join(f'{s:.6g}' for s in added_slews)} ns; "
          f"loads {', '.join(f'{c:.6g}' for c in added_loads)} pF.")


if __name__ == "__main__":
    sys.exit(main())
