"""Characterisation of a corner."""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import CELLS, ROOT, capacitance, kit, liberty, nldm
from .corner import parse_name
from .extract import kit_port_order
from .ngspice import SimulationError, run_jobs

#: Input transition (ns) and output load (pF) of the pin capacitance runs.
CAPACITANCE_SLEW_NS = 0.05
CAPACITANCE_LOAD_PF = 0.0005

#: Level of each input while another input's capacitance is measured. The clock rests low
#: so the master latch follows D, and the other pins rest at their functional levels.
RESTING_LEVELS = {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "DE": 1, "RESET_B": 1, "SET_B": 1}


class CharacteriseError(RuntimeError):
    """A characterisation that cannot start."""


@dataclass
class Miss:
    """A table, pin or cell that failed at a corner, named as the pending list names it."""
    key: str
    reason: str


@dataclass
class Benchmark:
    job: str
    processes: int
    transients: int
    cpu_s: float


@dataclass
class Outcome:
    corner: str
    library: Path | None
    written: list[str] = field(default_factory=list)
    misses: list[Miss] = field(default_factory=list)
    bench: list[Benchmark] = field(default_factory=list)


def netlist_path(cell: str) -> Path:
    return ROOT / "netlists" / f"{cell}.spice"


def _clocked_outputs(structure: kit.CellStructure) -> list[tuple[str, kit.TimingStructure]]:
    """Output pins with a rising_edge arc, and that arc's kit structure."""
    out = []
    for pin in structure.pins.values():
        for timing in pin.timing:
            if pin.direction == "output" and timing.timing_type == "rising_edge":
                out.append((pin.name, timing))
    return out


def _grid(timing: kit.TimingStructure, header: kit.HeaderFacts) -> tuple[list[float], list[float]]:
    """Slew and load index of a delay table (the table's own, else its template's)."""
    table = next(t for t in timing.tables if t.table == "cell_rise")
    index_1, index_2 = table.index_1, table.index_2
    template = header.lu_table_templates.get(table.template)
    if index_1 is None or index_2 is None:
        if template is None or len(template.indices) < 2:
            raise CharacteriseError(f"table template {table.template} has no index to take")
        index_1 = index_1 or template.indices[0]
        index_2 = index_2 or template.indices[1]
    return list(index_1), list(index_2)


def _plan(corner, header: kit.HeaderFacts, structures: dict[str, kit.CellStructure], thresholds):
    """Jobs for every cell, with how to read each back."""
    model_header = corner.model_header()
    plan = []
    for cell, structure in structures.items():
        netlist = netlist_path(cell)
        if not netlist.is_file():
            raise CharacteriseError(f"{cell}: no extracted netlist at {netlist}; run wotau extract first")
        ports = kit_port_order(cell)
        cell_ports = nldm.CellPorts(cell, ports)
        outputs = _clocked_outputs(structure)
        if not outputs:
            raise CharacteriseError(f"{cell}: the kit gives no rising_edge arc")
        for out, timing in outputs:
            slews, loads = _grid(timing, header)
            others = [name for name, _ in outputs if name != out]
            jobs = nldm.ckq_row_jobs(f"{cell}__ckq_{out}", cell_ports, corner, model_header,
                                     netlist, out, slews, loads, thresholds, others)
            plan.append(("ckq", cell, out, timing, (slews, loads), jobs))
        inputs = [p.name for p in structure.pins.values() if p.direction == "input"]
        levels = {pin: {other: RESTING_LEVELS[other] for other in inputs if other != pin}
                  for pin in inputs}
        job = capacitance.capacitance_job(
            cell, ports, corner, model_header, netlist, inputs, levels,
            CAPACITANCE_SLEW_NS, CAPACITANCE_LOAD_PF)
        job.name = f"{cell}__capacitance"
        plan.append(("capacitance", cell, None, None, inputs, [job]))
    return plan


def run(corner_name: str, cells=CELLS, out_dir: Path | None = None, jobs: int | None = None,
        command: str | None = None) -> Outcome:
    """Characterise cells at a shipped corner and write its Liberty."""
    corner = parse_name(corner_name)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cells {unknown}; the cells are {', '.join(CELLS)}")
    header = kit.header_facts(corner.name)
    thresholds = nldm.Thresholds.from_header(header)
    structures = {cell: kit.cell_structure(corner.name, cell) for cell in cells}
    plan = _plan(corner, header, structures, thresholds)

    run_root = ROOT / "build" / "runs" / corner.name
    flat = [job for entry in plan for job in entry[-1]]
    results = run_jobs(flat, run_root, jobs, label=f"characterise {corner.name}")

    outcome = Outcome(corner.name, None)
    arcs: dict[str, list[liberty.Arc]] = {c: [] for c in cells}
    caps: dict[str, dict] = {}
    failed_cells: set[str] = set()
    start = 0
    for kind, cell, out, timing, extra, entry_jobs in plan:
        entry_results = results[start:start + len(entry_jobs)]
        start += len(entry_jobs)
        what = (f"{cell}/{corner.name}/{out}-CLK/rising_edge" if kind == "ckq"
                else f"{cell}/{corner.name}/capacitance")
        errors = [r for r in entry_results if isinstance(r, SimulationError)]
        if errors:
            outcome.misses.append(Miss(f"arc:{what}", "; ".join(str(e) for e in errors)))
            failed_cells.add(cell)
            continue
        outcome.bench.append(Benchmark(what, len(entry_jobs),
                                       sum(r.transients for r in entry_results),
                                       sum(r.cpu_s for r in entry_results)))
        try:
            if kind == "ckq":
                slews, loads = extra
                tables = nldm.ckq_rows(entry_results, loads, out, thresholds)
                arcs[cell].append(liberty.Arc(
                    pin=out, related_pin=timing.related_pin, timing_type="rising_edge",
                    timing_sense=timing.timing_sense,
                    tables=[liberty.Table(name, tuple(slews), tuple(loads), tables[name].tolist())
                            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
            else:
                caps[cell] = capacitance.pin_capacitances(entry_results[0], extra)
        except (SimulationError, KeyError) as error:
            outcome.misses.append(Miss(f"arc:{what}", f"{type(error).__name__}: {error}"))
            failed_cells.add(cell)

    # A cell whose CK-to-Q or capacitance failed cannot be written at all.
    written = []
    for cell in cells:
        if cell in failed_cells:
            outcome.misses.append(Miss(f"wotau:liberty:{cell}/{corner.name}/present",
                                       "left out: a table it needs failed"))
            continue
        written.append((structures[cell], liberty.MeasuredCell(cell, caps[cell], arcs[cell])))
    if not written:
        outcome.misses.append(Miss(f"wotau:liberty:{corner.name}/present", "no cell passed"))
        return outcome

    out_dir = Path(out_dir or ROOT / "lib")
    generator = command or f"wotau characterise --corner {corner.name}"
    outcome.library = liberty.write_library_file(
        out_dir / f"{liberty.library_name(corner.name)}.lib", corner.name, header, written, generator)
    outcome.written = [m.name for _, m in written]
    return outcome


def report(outcome: Outcome, stream=sys.stdout) -> None:
    """Print what was written, what missed, and the benchmark."""
    print(f"corner {outcome.corner}: wrote {outcome.library or 'nothing'}", file=stream)
    for cell in outcome.written:
        print(f"  written  {cell}", file=stream)
    for miss in outcome.misses:
        print(f"  missed   {miss.key}  {miss.reason}", file=stream)
    print(f"{'table':60s} {'processes':>9s} {'transients':>10s} {'cpu_s':>8s}", file=stream)
    for b in outcome.bench:
        print(f"{b.job:60s} {b.processes:9d} {b.transients:10d} {b.cpu_s:8.1f}", file=stream)
    processes = sum(b.processes for b in outcome.bench)
    transients = sum(b.transients for b in outcome.bench)
    cpu = sum(b.cpu_s for b in outcome.bench)
    print(f"{'total':60s} {processes:9d} {transients:10d} {cpu:8.1f}", file=stream)
