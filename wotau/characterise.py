"""Characterisation of a corner."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import (CELLS, ROOT, TABLE_KINDS, capacitance, constraint, kit, liberty, nldm, results,
               stimulus)
from . import corner as corners
from .extract import kit_port_order
from .ngspice import SimulationError, run_folder, run_jobs

#: Each invocation keeps its decks and logs in a folder of its own under RUNS/<corner>/.
RUNS = ROOT / "build" / "runs"

#: The metastability constants are read from RESULTS/results/<corner>/metastability.csv.
RESULTS = ROOT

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
    constraints: dict[str, constraint.TableResult] = field(default_factory=dict)


def netlist_path(cell: str, folder: Path | None = None) -> Path:
    return Path(folder if folder is not None else ROOT / "netlists") / f"{cell}.spice"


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


def _constraint_grid(timing: kit.TimingStructure, header: kit.HeaderFacts):
    """Related and constrained pin transitions (ns) of a constraint group's tables."""
    grids = set()
    for table in timing.tables:
        template = header.lu_table_templates.get(table.template)
        index_1 = table.index_1 or (template.indices[0] if template else None)
        index_2 = table.index_2 or (template.indices[1] if template and len(template.indices) > 1 else None)
        if template is None or template.variables != ("related_pin_transition",
                                                      "constrained_pin_transition"):
            raise CharacteriseError(f"{timing.timing_type} table {table.table} uses template "
                                    f"{table.template}, not related by constrained pin transition")
        if index_1 is None or index_2 is None:
            raise CharacteriseError(f"template {table.template} has no index to take")
        grids.add((tuple(index_1), tuple(index_2)))
    if len(grids) != 1:
        raise CharacteriseError(f"{timing.timing_type} tables differ in index: {sorted(grids)}")
    related, constrained = grids.pop()
    return list(related), list(constrained)


@dataclass
class ConstraintLoad:
    """How a cell's constraint decks drive and load it."""
    cell_ports: nldm.CellPorts
    load_pf: float
    other_outputs: tuple[str, ...]
    flop: stimulus.FlipFlop


def constraint_load(cell: str, structure: kit.CellStructure,
                    header: kit.HeaderFacts) -> ConstraintLoad:
    """Q is loaded by the lightest load of its CK-to-Q index, other outputs alike, and
    the asynchronous pins rest inactive."""
    outputs = _clocked_outputs(structure)
    loads = _grid(dict(outputs)["Q"], header)[1]
    flop = stimulus.FlipFlop.from_structure(structure)
    ports = nldm.CellPorts(cell, kit_port_order(cell), clock=flop.clock, fixed=flop.inactive())
    return ConstraintLoad(ports, loads[0], tuple(name for name, _ in outputs if name != "Q"), flop)


def constraint_arcs(structure: kit.CellStructure, load: ConstraintLoad,
                    header: kit.HeaderFacts):
    """(timing group, pin, related transitions, constrained transitions) of each setup
    or hold group of a synchronous input against the clock."""
    arcs = []
    for pin in structure.pins.values():
        if pin.direction != "input" or pin.name not in load.flop.synchronous:
            continue
        for timing in pin.timing:
            if timing.timing_type in constraint.TIMING_TYPES:
                if timing.related_pin != load.flop.clock:
                    raise CharacteriseError(f"{structure.name}: {pin.name} "
                                            f"{timing.timing_type} is related to "
                                            f"{timing.related_pin}, not the clock")
                arcs.append((timing, pin.name, *_constraint_grid(timing, header)))
    return arcs


def constraint_jobs(cell: str, load: ConstraintLoad, timing: kit.TimingStructure, pin: str,
                    related: list[float], constrained: list[float], corner, model_header: str,
                    thresholds, pct: float | None,
                    netlists: Path | None = None) -> list[constraint.TableJob]:
    """One search a data edge and case of a setup or hold group, both edges."""
    jobs = []
    for edge in constraint.EDGES:
        arc = constraint.Arc(timing.timing_type, edge)
        cases = stimulus.constraint_cases(load.flop, pin, arc.setup, edge)
        for n, case in enumerate(cases):
            suffix = f"_case{n}" if len(cases) > 1 else ""
            jobs.append(constraint.TableJob(
                f"{cell}__{pin}_{timing.timing_type}_{edge}{suffix}", arc, case,
                load.cell_ports, corner, model_header, netlist_path(cell, netlists), "Q", related,
                constrained, load.load_pf, thresholds, pct, load.other_outputs))
    return jobs


def worst_tables(results: list[constraint.TableResult]) -> dict[str, list[list[float]]]:
    """Each data edge's table (ps), the greatest value of its cases at every point."""
    tables: dict[str, list[list[float]]] = {}
    for result in results:
        name = result.arc.table
        if name not in tables:
            tables[name] = [list(row) for row in result.values_ps]
            continue
        tables[name] = [[max(a, b) for a, b in zip(row, other)]
                        for row, other in zip(tables[name], result.values_ps)]
    return tables


def _constraint_entry(outcome: Outcome, cell_arcs: list, what: str, timing, pin: str,
                      grid, jobs, results) -> None:
    """Write each data edge's table whose every case was found; a table that missed is
    left out alone and named, and the group goes only when both tables missed."""
    related, constrained = grid
    by_table: dict[str, list] = {}
    for job, result in zip(jobs, results):
        by_table.setdefault(job.arc.table, []).append((job, result))
    tables = []
    for name, found in by_table.items():
        errors = [r for _, r in found if isinstance(r, SimulationError)]
        costed = [r for _, r in found if hasattr(r, "cpu_s")]
        label = f"{what}/{name}"
        if errors:
            outcome.misses.append(Miss(f"arc:{label}", "; ".join(str(e) for e in errors)))
            outcome.bench.append(Benchmark(
                f"{label} (missed; {len(found) - len(costed)} process(es) not counted)",
                len(costed), sum(r.transients for r in costed), sum(r.cpu_s for r in costed)))
            continue
        done = [r for _, r in found]
        outcome.bench.append(Benchmark(label, len(done), sum(r.transients for r in done),
                                       sum(r.cpu_s for r in done)))
        for result in done:
            outcome.constraints[result.name] = result
        values = worst_tables(done)[name]
        tables.append(liberty.Table(name, tuple(related), tuple(constrained),
                                    [[v / 1000 for v in row] for row in values]))
    if tables:
        cell_arcs.append(liberty.Arc(pin=pin, related_pin=timing.related_pin,
                                     timing_type=timing.timing_type,
                                     timing_sense=timing.timing_sense, tables=tables))


def check_output_folder(out_dir: Path) -> Path:
    """Refuse a Liberty folder that is a file or cannot be made, and make nothing."""
    out_dir = Path(out_dir)
    if out_dir.exists():
        if not out_dir.is_dir():
            raise CharacteriseError(f"output folder {out_dir} is a file")
        if not os.access(out_dir, os.W_OK | os.X_OK):
            raise CharacteriseError(f"output folder {out_dir} is not writable")
        return out_dir

    # Find the folder that mkdir would start from
    parent = next(folder for folder in out_dir.absolute().parents if folder.exists())
    if not parent.is_dir():
        raise CharacteriseError(f"output folder {out_dir} cannot be made: {parent} is a file")
    if not os.access(parent, os.W_OK | os.X_OK):
        raise CharacteriseError(f"output folder {out_dir} cannot be made: {parent} is not "
                                "writable")
    return out_dir


def liberty_path(out_dir: Path, corner_name: str) -> Path:
    """The corner's Liberty in out_dir; a folder of that name fails."""
    path = Path(out_dir) / f"{liberty.library_name(corner_name)}.lib"
    if path.is_dir():
        raise CharacteriseError(f"{path} is a folder, so the Liberty cannot be written there")
    return path


def output_folder(out_dir: Path) -> Path:
    """The Liberty's folder, made if need be; one that is a file or cannot be made fails."""
    out_dir = check_output_folder(out_dir)
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise CharacteriseError(f"output folder {out_dir} cannot be made: {error}") from None
    if not os.access(out_dir, os.W_OK | os.X_OK):
        raise CharacteriseError(f"output folder {out_dir} is not writable")
    return out_dir


def metastability(corner_name: str) -> tuple[Path, dict[str, liberty.Metastability]]:
    """The results file of a corner and each cell's fitted constants in it; no file
    means no constants."""
    path = results.results_path(corner_name, RESULTS)
    if not path.exists():
        return path, {}
    rows = results.read(path)
    unknown = sorted({row.cell for row in rows} - set(CELLS))
    if unknown:
        raise CharacteriseError(f"{path} holds cells {unknown} outside {', '.join(CELLS)}")
    return path, results.constants(rows, str(path))


def start_runs(corner_name: str) -> Path:
    """This invocation's run folder, announced on stdout."""
    run_root = run_folder(RUNS / corner_name)
    print(f"run folder {run_root}", flush=True)
    return run_root


def _plan(corner, header: kit.HeaderFacts, structures: dict[str, kit.CellStructure], thresholds,
          pushout: tuple[float, float], netlists: Path | None = None):
    """Jobs for every cell, with how to read each back."""
    model_header = corner.model_header()
    plan = []
    for cell, structure in structures.items():
        netlist = netlist_path(cell, netlists)
        if not netlist.is_file():
            raise CharacteriseError(f"{cell}: no extracted netlist at {netlist}; run wotau extract first")
        ports = kit_port_order(cell)
        outputs = _clocked_outputs(structure)
        if not outputs:
            raise CharacteriseError(f"{cell}: the kit gives no rising_edge arc")
        load = constraint_load(cell, structure, header)
        cell_ports = nldm.CellPorts(cell, ports, clock=load.flop.clock,
                                    fixed=stimulus.clocked_levels(load.flop, "D"))

        # Constraint tables go first, since each is one long process.
        for timing, pin, related, constrained in constraint_arcs(structure, load, header):
            pct = pushout[0] if timing.timing_type == "setup_rising" else pushout[1]
            jobs = constraint_jobs(cell, load, timing, pin, related, constrained, corner,
                                   model_header, thresholds, pct, netlists)
            plan.append(("constraint", cell, pin, timing, (related, constrained), jobs))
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

    # Start every cell's constraint searches before the short tables.
    plan.sort(key=lambda entry: entry[0] != "constraint")
    return plan


def _check_kinds(tables, update: bool, out_dir: Path) -> None:
    """Refuse unknown kinds, and a Liberty of some kinds alone that lacks capacitances or
    would replace a whole one in lib/."""
    unknown = sorted(set(tables) - set(TABLE_KINDS))
    if unknown or not tables:
        raise CharacteriseError(f"table kinds {list(tables)} are not among "
                                f"{', '.join(TABLE_KINDS)}")
    if update:
        return
    if "capacitance" not in tables:
        raise CharacteriseError("--tables without --update writes only the kinds named, and "
                                "every input pin needs a capacitance, so it needs capacitance "
                                "among them")
    if Path(out_dir).resolve() == (ROOT / "lib").resolve():
        raise CharacteriseError("--tables without --update writes a Liberty of some kinds of "
                                "table alone, so it needs an --out other than lib/")


def _earlier_figures(path: Path, corner_name: str, cells, plan, tables):
    """Arcs and capacitances of the named cells in the existing Liberty, less those that
    the plan measures again."""
    if not path.is_file():
        raise CharacteriseError(f"--tables needs an existing Liberty at {path}")
    read = {m.name: m for m in liberty.read_measured(path, corner_name, CELLS)}
    absent = [cell for cell in cells if cell not in read]
    if absent:
        raise CharacteriseError(f"{path} holds no figures of {', '.join(absent)}")

    remade = {(cell, pin, timing.related_pin, timing.timing_type)
              for kind, cell, pin, timing, *_ in plan if kind != "capacitance"}
    arcs = {cell: [arc for arc in read[cell].arcs
                   if (cell, arc.pin, arc.related_pin, arc.timing_type) not in remade]
            for cell in cells}
    caps = {} if "capacitance" in tables else {cell: read[cell].capacitance for cell in cells}
    return arcs, caps


def run(corner_name: str, cells=CELLS, out_dir: Path | None = None, jobs: int | None = None,
        command: str | None = None, pushout: tuple[float, float] | None = None,
        update: bool = False, tables=None, netlists: Path | None = None) -> Outcome:
    """Characterise cells at a shipped or new corner and write its Liberty.

    pushout is the (setup, hold) CK-to-Q push-out in percent; the chosen definition if
    left out. With update, the other cells of the corner's existing file are kept as
    they stand; otherwise the file is replaced whole. tables names the kinds of job to
    run (TABLE_KINDS); with update the named cells' other figures are then read from that
    file, and without it they are left out of the written one.
    netlists is the folder of extracted netlists (netlists/ if left out).
    """
    pushout = pushout or (constraint.SETUP_PUSHOUT_PCT, constraint.HOLD_PUSHOUT_PCT)
    at = corners.setup(corner_name)
    corner = at.corner
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cells {unknown}; the cells are {', '.join(CELLS)}")

    # Check the output folder before any simulation
    out_dir = output_folder(out_dir or ROOT / "lib")
    path = liberty_path(out_dir, corner.name)

    header = at.header
    thresholds = nldm.Thresholds.from_header(header)
    structures = {cell: at.structure(cell) for cell in cells}
    plan = _plan(corner, header, structures, thresholds, pushout, netlists)

    # Run only the kinds asked for and take the rest from the existing file
    arcs: dict[str, list[liberty.Arc]] = {c: [] for c in cells}
    caps: dict[str, dict] = {}
    if tables is not None:
        _check_kinds(tables, update, out_dir)
        plan = [entry for entry in plan if entry[0] in tables]
        if update:
            arcs, caps = _earlier_figures(path, corner.name, cells, plan, tables)

    # Read the metastability constants before any simulation
    constants = metastability(corner.name)[1]

    # Read the cells to keep, and compare the header they sit under with the new one
    kept = None
    if update and path.is_file():
        kept = liberty.Kept.read(path, cells, CELLS)
        kept.check_header(corner.name, header)

    flat = [job for entry in plan for job in entry[-1]]
    results = run_jobs(flat, start_runs(corner.name), jobs, label=f"characterise {corner.name}")

    outcome = Outcome(corner.name, None)
    failed_cells: set[str] = set()
    start = 0
    for kind, cell, out, timing, extra, entry_jobs in plan:
        entry_results = results[start:start + len(entry_jobs)]
        start += len(entry_jobs)
        if kind == "ckq":
            what = f"{cell}/{corner.name}/{out}-CLK/rising_edge"
        elif kind == "constraint":
            what = f"{cell}/{corner.name}/{out}-{timing.related_pin}/{timing.timing_type}"
        else:
            what = f"{cell}/{corner.name}/capacitance"
        if kind == "constraint":
            _constraint_entry(outcome, arcs[cell], what, timing, out, extra, entry_jobs,
                              entry_results)
            continue
        errors = [r for r in entry_results if isinstance(r, SimulationError)]
        if errors:
            outcome.misses.append(Miss(f"arc:{what}", "; ".join(str(e) for e in errors)))
            costed = [r for r in entry_results if hasattr(r, "cpu_s")]
            outcome.bench.append(Benchmark(
                f"{what} (missed; {len(entry_jobs) - len(costed)} process(es) not counted)",
                len(costed), sum(r.transients for r in costed), sum(r.cpu_s for r in costed)))
            failed_cells.add(cell)
            continue
        outcome.bench.append(Benchmark(what, len(entry_jobs),
                                       sum(r.transients for r in entry_results),
                                       sum(r.cpu_s for r in entry_results)))
        try:
            if kind == "ckq":
                slews, loads = extra
                tables = nldm.ckq_rows(entry_results, loads, out, thresholds, corner.vdd)
                arcs[cell].append(liberty.Arc(
                    pin=out, related_pin=timing.related_pin, timing_type="rising_edge",
                    timing_sense=timing.timing_sense,
                    tables=[liberty.Table(name, tuple(slews), tuple(loads), tables[name].tolist())
                            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
            else:
                caps[cell] = capacitance.pin_capacitances(entry_results[0], extra)
        except (SimulationError, KeyError, liberty.LibertyError) as error:
            outcome.misses.append(Miss(f"arc:{what}", f"{type(error).__name__}: {error}"))
            failed_cells.add(cell)

    # A cell whose CK-to-Q or capacitance failed cannot be written at all.
    written = []
    for cell in cells:
        if cell in failed_cells:
            outcome.misses.append(Miss(f"wotau:liberty:{cell}/{corner.name}/present",
                                       "left out: a table it needs failed"))
            continue
        written.append((structures[cell], liberty.MeasuredCell(cell, caps[cell], arcs[cell],
                                                               constants.get(cell))))
    if not written:
        outcome.misses.append(Miss(f"wotau:liberty:{corner.name}/present", "no cell passed"))
        return outcome

    generator = command or f"wotau characterise --corner {corner.name}"
    outcome.library = liberty.write_library_file(path, corner.name, header, written, generator, kept)
    outcome.written = [m.name for _, m in written]
    return outcome


def rewrite(corner_name: str, library: Path | None = None, out_dir: Path | None = None,
            command: str | None = None) -> tuple[Path, list[str]]:
    """Write a corner's Liberty again from the measured figures of a written one, with
    the kit's header and cell structure. Returns the path and the cells written."""
    out_dir = check_output_folder(out_dir or ROOT / "lib")
    at = corners.setup(corner_name)
    corner = at.corner
    target = liberty_path(out_dir, corner.name)
    source_path = Path(library or ROOT / "lib" / target.name)
    measured = liberty.read_measured(source_path, corner.name, CELLS)
    origin = liberty.measured_by(source_path.read_text())
    header = at.header

    # Take the constants from the results file, which wins over the Liberty
    source, constants = metastability(corner.name)
    for cell in measured:
        for line in liberty.metastability_changes(cell.name, cell.metastability,
                                                  constants.get(cell.name)):
            print(f"{line} ({source})", flush=True)
        cell.metastability = constants.get(cell.name)

    cells = [(at.structure(m.name), m) for m in measured]
    generator = command or f"wotau liberty --corner {corner.name}"
    output_folder(out_dir)
    path = liberty.write_library_file(target, corner.name, header, cells, generator,
                                      measured_by=origin)
    return path, [m.name for m in measured]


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
    cells: dict[str, list[Benchmark]] = {}
    for b in outcome.bench:
        cells.setdefault(b.job.split("/", 1)[0], []).append(b)
    for cell, marks in cells.items():
        print(f"{cell + ' in all':60s} {sum(b.processes for b in marks):9d} "
              f"{sum(b.transients for b in marks):10d} {sum(b.cpu_s for b in marks):8.1f}",
              file=stream)
    processes = sum(b.processes for b in outcome.bench)
    transients = sum(b.transients for b in outcome.bench)
    cpu = sum(b.cpu_s for b in outcome.bench)
    print(f"{'total':60s} {processes:9d} {transients:10d} {cpu:8.1f}", file=stream)


#: The cell whose every table the own check's fixed sample keeps
SAMPLE_CELL = "sky130_fd_sc_hd__dfxtp_1"


def fixed_sample(tables: list) -> list:
    """Every table of SAMPLE_CELL and the first table in file order of each other cell."""
    seen: set[str] = set()
    kept = []
    for table in tables:
        if table.cell == SAMPLE_CELL or table.cell not in seen:
            kept.append(table)
        seen.add(table.cell)
    return kept


def check_constraints(corner_name: str, library: Path, jobs: int | None = None,
                      sample: bool = False):
    """The own check of every setup and hold table in a written Liberty, one grid point each,
    or of the fixed sample alone.

    Returns a TableCheck or a SimulationError for each table.
    """
    at = corners.setup(corner_name)
    corner = at.corner
    tables = constraint.library_constraints(library)
    if not tables:
        raise CharacteriseError(f"{library} holds no setup_rising or hold_rising table")
    if sample:
        tables = fixed_sample(tables)
    unknown = sorted({t.cell for t in tables} - set(CELLS))
    if unknown:
        raise CharacteriseError(f"{library} holds cells {unknown}, which WOTAU does not build")
    header = at.header
    thresholds = nldm.Thresholds.from_header(header)
    model_header = corner.model_header()
    loads = {cell: constraint_load(cell, at.structure(cell), header)
             for cell in {t.cell for t in tables}}
    checks = []
    for table in tables:
        load = loads[table.cell]
        if table.related_pin != load.flop.clock or table.pin not in load.flop.synchronous:
            raise CharacteriseError(f"{table.key}: only synchronous inputs against "
                                    f"{load.flop.clock} are built")
        pct = (constraint.SETUP_PUSHOUT_PCT if table.arc.setup else constraint.HOLD_PUSHOUT_PCT)
        cases = stimulus.constraint_cases(load.flop, table.pin, table.arc.setup, table.arc.edge)
        for n, case in enumerate(cases):
            suffix = f"_case{n}" if len(cases) > 1 else ""
            checks.append(constraint.CheckJob(
                f"{table.cell}__check_{table.pin}_{table.arc.timing_type}_{table.arc.edge}{suffix}",
                table, case, constraint.check_point(table), load.cell_ports, corner,
                model_header, netlist_path(table.cell), "Q", load.load_pf, thresholds, pct,
                load.other_outputs))
    results = run_jobs(checks, start_runs(corner.name), jobs,
                       label=f"check constraints {corner.name}")
    by_table: dict[str, list] = {}
    for job, result in zip(checks, results):
        by_table.setdefault(job.table.key, []).append(result)
    outcomes = []
    for key, found in by_table.items():
        errors = [r for r in found if isinstance(r, SimulationError)]
        outcomes.append(errors[0] if errors else constraint.TableCheck(key, found))
    return outcomes
