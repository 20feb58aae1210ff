"""Flow check at the neighbour corners."""

from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median

from . import CELLS, ROOT, kit
from .compare import CLASSES, ArcClass, CompareError, signoff_figures
from .liberty import LibertyError, library_name, read_table
from .table import OutsideIndex, Table

NEIGHBOURS = ("ss_100C_1v60", "ss_n40C_1v60", "tt_100C_1v80")
TYPICAL = "tt_025C_1v80"
VARIANT_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4")

#: The one cell whose setup and hold are characterised at the neighbours
CONSTRAINT_CELLS = ("sky130_fd_sc_hd__dfxtp_1",)
NETLISTS = ("rule", "no-resistors")
BY_TABLE = {(c.timing_type, c.table): c for c in CLASSES}

#: Two index values are the same grid point when they agree to this share
SAME_POINT = 1e-9

#: Histogram bin of the quotient's deviation from 1 (percent)
BIN_PCT = 1.0


class NeighbourError(RuntimeError):
    """A study input that is missing, garbled or ambiguous."""


# Tables of a Liberty


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def cell_tables(group, where: str) -> dict[tuple[str, str, str], Table]:
    """The CK-to-Q and constraint tables of a parsed cell, by (pin, related pin, class)."""
    found: dict[tuple[str, str, str], Table] = {}
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args[0])
        for timing in pin.get_groups("timing"):
            kinds = timing.get_attributes("timing_type")
            related = timing.get_attributes("related_pin")

            # No timing_type is a combinational arc; two of either attribute is garbled
            if len(kinds) > 1 or len(related) != 1:
                raise NeighbourError(f"{where} pin {pin_name}: a timing group with "
                                     f"{len(kinds)} timing_type and {len(related)} "
                                     "related_pin attributes")
            if not kinds:
                continue
            for table in timing.groups:
                arc = BY_TABLE.get((_text(kinds[0]), table.group_name))
                if arc is None:
                    continue
                what = f"{where} pin {pin_name} {_text(kinds[0])}"
                try:
                    read = read_table(table, what)
                except LibertyError as error:
                    raise NeighbourError(str(error)) from None
                if not read.index_2:
                    raise NeighbourError(f"{what} {table.group_name}: a table with no index_2")
                key = (pin_name, _text(related[0]), arc.name)
                if key in found:
                    raise NeighbourError(f"{what}: two {table.group_name} tables related to "
                                         f"{key[1]}, so the one to compare is ambiguous")
                found[key] = Table(read.index_1, read.values, read.index_2)
    return found


def library_tables(path: Path, cells=CELLS) -> dict[str, dict]:
    """Tables of the named cells in a Liberty file; a missing file or cell fails."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise NeighbourError(f"no Liberty at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # liberty-parser raises several types
        message = " ".join(str(error).split())
        raise NeighbourError(f"liberty-parser cannot read {path}: {message}") from None
    groups = {_text(g.args[0]): g for g in library.get_groups("cell") if g.args}
    absent = [cell for cell in cells if cell not in groups]
    if absent:
        raise NeighbourError(f"{path} holds no cell {', '.join(absent)}")
    return {cell: cell_tables(groups[cell], f"{path.name} cell {cell}") for cell in cells}


def kit_tables(corner: str, cells=CELLS) -> dict[str, dict]:
    """The kit's tables of the named cells at a shipped corner, for comparison alone."""
    try:
        return {cell: cell_tables(kit.cell_group(corner, cell), f"kit {corner} cell {cell}")
                for cell in cells}
    except kit.KitError as error:
        raise NeighbourError(f"the kit's Liberty at {corner}: {error}") from None


# Quotients


@dataclass
class Quotients:
    """The project's neighbour-over-typical ratio over the kit's, at each grid point of
    the kit's neighbour table that the typical tables cover; ratios of constraints, which
    cross zero, are differences (ps) instead."""
    values: list[tuple[tuple[float, float], float]] = field(default_factory=list)
    outside: int = 0
    not_in_own: int = 0
    zero: int = 0

    @property
    def skipped(self) -> int:
        return self.outside + self.not_in_own + self.zero

    def figures(self) -> list[float]:
        return [v for _, v in self.values]


def _position(index: tuple[float, ...], x: float) -> int | None:
    for position, value in enumerate(index):
        if abs(value - x) <= SAME_POINT * max(abs(value), abs(x)):
            return position
    return None


def _on_grid(table: Table, x: float, y: float) -> float | None:
    """The entry at a grid point of table, or None where its index lacks the point."""
    i, j = _position(table.index_1, x), _position(table.index_2, y)
    if i is None or j is None:
        return None
    return table.values[i][j]


def quotients(own_neighbour: Table, own_typical: Table, kit_neighbour: Table,
              kit_typical: Table, ratio: bool = True) -> Quotients:
    """(own_n / own_t) / (kit_n / kit_t) at each grid point of the kit's neighbour table,
    or (own_n - own_t) - (kit_n - kit_t) in ps where ratio is false. The typical tables
    are interpolated at the point and never extrapolated: a point outside their index,
    missing from the project's neighbour table, or with a zero in a ratio's denominator
    or the kit's, is skipped and counted."""
    out = Quotients()
    for (x, y), kit_n in kit_neighbour.points():
        own_n = _on_grid(own_neighbour, x, y)
        if own_n is None:
            out.not_in_own += 1
            continue
        try:
            own_t, kit_t = own_typical.at(x, y), kit_typical.at(x, y)
        except OutsideIndex:
            out.outside += 1
            continue
        if not ratio:
            out.values.append(((x, y), 1000 * ((own_n - own_t) - (kit_n - kit_t))))
        elif 0 in (own_t, kit_t, kit_n):
            out.zero += 1
        else:
            out.values.append(((x, y), (own_n / own_t) / (kit_n / kit_t)))
    return out


@dataclass(frozen=True)
class Row:
    corner: str
    netlists: str
    cell: str
    arc: str
    arc_class: ArcClass
    result: Quotients


def study(corners, libraries: dict[tuple[str, str], dict], kit_libraries: dict[str, dict],
          typical: dict[str, dict], cells_of: dict[str, tuple[str, ...]]) -> list[Row]:
    """Rows of every (corner, netlists, cell, arc) whose four tables are present.
    libraries[(netlists, corner)] and typical[netlists] are the project's tables, and
    kit_libraries[corner] the kit's, each by cell. Setup and hold are compared on
    CONSTRAINT_CELLS and the rule's netlists alone; any other table the kit has and the
    project lacks fails, since every one of them is characterised."""
    rows = []
    for netlists, cells in cells_of.items():
        for corner in corners:
            own = libraries[(netlists, corner)]
            for cell in cells:
                for key, kit_n in kit_libraries[corner][cell].items():
                    pin, related, name = key
                    arc_class = next(c for c in CLASSES if c.name == name)
                    if arc_class.pool == "constraint" and (netlists != "rule" or
                                                           cell not in CONSTRAINT_CELLS):
                        continue
                    where = f"{netlists} {cell} {pin}-{related} {name}"
                    missing = [what for what, tables in
                               ((f"{corner}", own[cell]), (f"{TYPICAL}", typical[netlists][cell]),
                                (f"the kit's {TYPICAL}", kit_libraries[TYPICAL][cell]))
                               if key not in tables]
                    if missing:
                        raise NeighbourError(f"{where}: no table at {', '.join(missing)}")
                    result = quotients(own[cell][key], typical[netlists][cell][key], kit_n,
                                       kit_libraries[TYPICAL][cell][key],
                                       ratio=arc_class.pool == "delay")
                    rows.append(Row(corner, netlists, cell, f"{pin}-{related}", arc_class,
                                    result))
    return rows


def pooled(rows: list[Row], corner: str, netlists: str, cells=None) -> list[float]:
    """Every CK-to-Q quotient of a corner and set of netlists, over the named cells."""
    return [q for row in rows if row.corner == corner and row.netlists == netlists
            and row.arc_class.pool == "delay" and (cells is None or row.cell in cells)
            for q in row.result.figures()]


def laid_to_kit(rule: float, spread: float) -> float:
    """The share of the rule's median quotient beyond 1 that exceeds the netlists'
    spread, signed as the quotient's deviation; zero where the spread covers it."""
    deviation = rule - 1
    beyond = abs(deviation) - abs(spread)
    return math.copysign(beyond, deviation) if beyond > 0 else 0.0


# Signoff's medians


@dataclass(frozen=True)
class Median:
    corner: str
    delay_pct: float
    constraints_pct: float
    item: str
    signed_pct: float | None = None


def _report(path: Path) -> dict:
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise NeighbourError(f"cannot read signoff's report {path}: "
                             f"{error.strerror or error}") from None
    except ValueError as error:
        raise NeighbourError(f"signoff's report {path} is not JSON: {error}") from None


def signoff_arcs(path: Path) -> tuple[str, int, int]:
    """signoff's arcs check from its report.json: its status and the items passed of all."""
    try:
        check = _report(path)["checks"]["arcs"]
        items = check["items"]
        status = check["status"]
        passed = sum(item["status"] == "pass" for item in items)
    except (KeyError, TypeError):
        raise NeighbourError(f"{path} holds no arcs check with a status and items") from None
    if not items:
        raise NeighbourError(f"{path}: the arcs check judged no item")
    return status, passed, len(items)


def signoff_medians(path: Path, corners) -> dict[str, Median]:
    """signoff's kit medians of each corner from its report.json."""
    report = _report(path)
    out = {}
    for corner in corners:
        try:
            figures = signoff_figures(report, path, corner)
        except CompareError as error:
            raise NeighbourError(str(error)) from None
        items = report["checks"]["reference"].get("items") or []
        found = [i for i in items if isinstance(i, dict) and i.get("name") == f"{corner}/extracted"]
        if len(found) != 1:
            raise NeighbourError(f"{path}: no single reference item {corner}/extracted")
        out[corner] = Median(corner, figures["delay"], figures["constraint"],
                             f"{found[0].get('status')}, {found[0].get('text')}")
    return out


def signed_median_pct(path: Path) -> float:
    """Median of (own - kit) / kit of the CK-to-Q delays and slews in signoff's reference
    pairs; a kit value of zero, a missing column or no entry fails."""
    path = Path(path)
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise NeighbourError(f"cannot read {path}: {error.strerror or error}") from None
    errors = []
    for row in rows:
        try:
            if row["timing_type"] != "rising_edge":
                continue
            own, kit_value = float(row["own_ps"]), float(row["kit_ps"])
        except (KeyError, TypeError, ValueError):
            raise NeighbourError(f"{path}: a row without a timing_type, own_ps and kit_ps: "
                                 f"{row}") from None
        if kit_value == 0:
            raise NeighbourError(f"{path}: a kit value of zero in {row}")
        errors.append(100 * (own - kit_value) / kit_value)
    if not errors:
        raise NeighbourError(f"{path}: no CK-to-Q entry")
    return median(errors)


# Report


def _liberty(folder: Path, corner: str) -> Path:
    return folder / f"{library_name(corner)}.lib"


def _run_line(folder: Path, corner: str) -> tuple[str, str]:
    path = folder / f"{corner}.run.txt"
    try:
        command, commit = path.read_text().splitlines()[:2]
    except (OSError, ValueError):
        raise NeighbourError(f"{path} names no command and commit of the run") from None
    return command, commit


@dataclass(frozen=True)
class Cost:
    invocations: int
    processes: int
    transients: int
    cpu_s: float


def run_cost(log: Path) -> Cost:
    """The summed "total" lines that each wotau characterise of a log printed."""
    log = Path(log)
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise NeighbourError(f"cannot read {log}: {error.strerror or error}") from None
    commands = sum(line.startswith("$ wotau characterise") for line in lines)
    totals = [line.split() for line in lines if line.startswith("total ")]
    if not commands or len(totals) != commands:
        raise NeighbourError(f"{log}: {len(totals)} total lines for {commands} characterise "
                             "commands")
    try:
        figures = [(int(t[1]), int(t[2]), float(t[3])) for t in totals if len(t) == 4]
    except ValueError:
        figures = []
    if len(figures) != len(totals):
        raise NeighbourError(f"{log}: a total line is not processes, transients and cpu_s")
    return Cost(commands, sum(f[0] for f in figures), sum(f[1] for f in figures),
                sum(f[2] for f in figures))


def load(out: Path) -> tuple[list[Row], dict]:
    """The study's rows from the runs under out, and each Liberty's run."""
    out = Path(out)
    cells_of = {"rule": CELLS, "no-resistors": VARIANT_CELLS}
    libraries, runs = {}, {}
    for netlists, cells in cells_of.items():
        for corner in NEIGHBOURS:
            libraries[(netlists, corner)] = library_tables(_liberty(out / netlists, corner), cells)
            runs[(netlists, corner)] = _run_line(out / netlists, corner)
    typical = {"rule": library_tables(_liberty(ROOT / "lib", TYPICAL)),
               "no-resistors": library_tables(_liberty(out / "no-resistors", TYPICAL),
                                              VARIANT_CELLS)}
    runs[("no-resistors", TYPICAL)] = _run_line(out / "no-resistors", TYPICAL)
    kit_libraries = {corner: kit_tables(corner) for corner in (*NEIGHBOURS, TYPICAL)}
    return study(NEIGHBOURS, libraries, kit_libraries, typical, cells_of), runs


def _range(values: list[float], digits: int = 3) -> str:
    if not values:
        return "none"
    return f"{median(values):.{digits}f} ({min(values):.{digits}f} to {max(values):.{digits}f})"


def write_csv(path: Path, rows: list[Row], first_line: str) -> None:
    with path.open("w", newline="") as handle:
        handle.write(f"# {first_line}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "netlists", "cell", "arc", "class", "figure", "points",
                         "skipped_outside", "skipped_not_in_own", "skipped_zero", "median",
                         "least", "greatest"])
        for row in rows:
            values = row.result.figures()
            figure = "quotient" if row.arc_class.pool == "delay" else "shift_ps"
            summary = ([f"{median(values):.4f}", f"{min(values):.4f}", f"{max(values):.4f}"]
                       if values else ["", "", ""])
            writer.writerow([row.corner, row.netlists, row.cell, row.arc, row.arc_class.name,
                             figure, len(values), row.result.outside, row.result.not_in_own,
                             row.result.zero, *summary])


def write_histogram(path: Path, rows: list[Row], corner: str) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    series = {c.name: [100 * (q - 1) for row in rows if row.corner == corner
                       and row.netlists == "rule" and row.arc_class is c
                       for q in row.result.figures()]
              for c in CLASSES if c.pool == "delay"}
    every = [v for values in series.values() for v in values]
    if not every:
        raise NeighbourError(f"no quotient at {corner} to plot")
    low = math.floor(min(every) / BIN_PCT) * BIN_PCT
    high = math.ceil(max(every) / BIN_PCT) * BIN_PCT + BIN_PCT
    bins = [low + BIN_PCT * k for k in range(round((high - low) / BIN_PCT) + 1)]
    axes.hist(list(series.values()), bins=bins, stacked=True, label=list(series))
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel(f"quotient - 1 (%): own {corner}/{TYPICAL} over the kit's")
    axes.set_ylabel("grid points")
    axes.set_title(f"{corner}, the rule's netlists, six cells: {len(every)} points")
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def conclusions(rows: list[Row]) -> dict[str, dict[str, float]]:
    """Per corner: the rule's pooled median quotient over six cells, the two netlists'
    medians over dfxtp_1 and dfxtp_4, their spread and the share laid to the kit."""
    out = {}
    for corner in NEIGHBOURS:
        every = pooled(rows, corner, "rule")
        rule = pooled(rows, corner, "rule", VARIANT_CELLS)
        bare = pooled(rows, corner, "no-resistors", VARIANT_CELLS)
        if not (every and rule and bare):
            raise NeighbourError(f"{corner}: a set of quotients is empty")
        spread = median(rule) - median(bare)
        out[corner] = {"all": median(every), "rule": median(rule), "bare": median(bare),
                       "spread": spread, "kit": laid_to_kit(median(every), spread),
                       "points": len(every)}
    return out


def summary_text(rows: list[Row], medians: dict[str, Median], arcs: tuple, runs: dict,
                 costs: dict, command: str, commit: str) -> str:
    found = conclusions(rows)
    lines = [
        f"Generated by `{command}` at commit {commit}; do not edit.",
        "",
        "# Flow check at the neighbour corners",
        "",
        "The six cells were characterised on the rule's netlists at three shipped corners",
        "next to WOTAU's new ones, with CK-to-Q delay and transition of every cell and the",
        "setup and hold of D on `sky130_fd_sc_hd__dfxtp_1`, and signoff's `reference` check",
        "compared them with the kit's tables (`signoff run signoff/neighbours.toml --only",
        "reference,arcs`, from the script's `signoff` step). These Liberty files stay under",
        "`build/neighbours/` and are not written into `lib/`. The runs:",
        "",
        "| netlists | corner | command | commit |",
        "|---|---|---|---|",
        *(f"| {netlists} | {corner} | `{run[0]}` | {run[1]} |"
          for (netlists, corner), run in sorted(runs.items())),
        "",
        "## Cost",
        "",
        "Each run's ngspice processes, transients and CPU time, summed over its",
        "characterise commands as each printed them (its log beside the Liberty).",
        "",
        "| netlists | corner | commands | processes | transients | CPU-minutes |",
        "|---|---|---|---|---|---|",
        *(f"| {netlists} | {corner} | {c.invocations} | {c.processes} | {c.transients} | "
          f"{c.cpu_s / 60:.1f} |" for (netlists, corner), c in sorted(costs.items())),
        f"| all | | {sum(c.invocations for c in costs.values())} | "
        f"{sum(c.processes for c in costs.values())} | "
        f"{sum(c.transients for c in costs.values())} | "
        f"{sum(c.cpu_s for c in costs.values()) / 60:.1f} |",
        "",
        "## Kit medians",
        "",
        "The median |error| of the delays and slews against the kit's tables at each corner,",
        "as signoff's `reference` check reports it, beside the flow check's gate at",
        f"{TYPICAL}.",
        "",
        "The signed median of the same entries, (own - kit) / kit, is read from signoff's",
        "reference pairs (`models/reference.<corner>.csv` of its run).",
        "",
        "| corner | delays and slews | signed | setup and hold of D on dfxtp_1 | signoff's item |",
        "|---|---|---|---|---|",
        *(f"| {m.corner} | {m.delay_pct:.2f}% | {m.signed_pct:+.2f}% | {m.constraints_pct:.2f}% "
          f"| {m.item} |" for m in medians.values()),
        "",
        f"signoff's `arcs` check of the same files against fresh ngspice runs: {arcs[0]}, "
        f"{arcs[1]} of {arcs[2]} items passed.",
        "",
        "## Ratio study",
        "",
        f"For each table the kit's value at the neighbour over its value at {TYPICAL} is set",
        "against the same ratio of the project's tables, and the quotient of the two is",
        "taken at every grid point of the neighbour's index that lies inside the typical",
        "index, the typical tables interpolated there with `wotau/table.py`. A quotient",
        "below 1 means the project's tables slow down less from the typical corner than the",
        "kit's. Setup and hold cross zero, so their figure is the difference",
        "(own_n - own_t) - (kit_n - kit_t) in ps instead. The netlists with no resistors",
        f"(`scripts/extraction_variants.py`) were characterised for {', '.join(VARIANT_CELLS)}",
        f"in their CK-to-Q tables at the three corners and at {TYPICAL}. The rule's typical",
        f"tables are those of `lib/{library_name(TYPICAL)}.lib`, measured on the same",
        "netlists, whose first lines name the runs that measured them.",
        "",
        "| corner | points | six cells, rule | dfxtp_1 and dfxtp_4, rule | the same, no "
        "resistors | spread | beyond the spread |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, f in found.items():
        lines.append(f"| {corner} | {f['points']} | {f['all']:.3f} | {f['rule']:.3f} | "
                     f"{f['bare']:.3f} | {100 * f['spread']:+.1f}% | {100 * f['kit']:+.1f}% |")
    lines += [
        "",
        "The spread is the rule's median quotient over dfxtp_1 and dfxtp_4 less the median",
        "on the netlists with no resistors, and the last column is the part of the six",
        "cells' median deviation from 1 that the spread does not cover, which is laid to",
        "the kit's tables at the neighbour.",
        "",
        "## By cell and class",
        "",
        "Median (least to greatest) of the quotient, or of the shift in ps for setup and",
        "hold, with the number of points compared and skipped.",
        "",
        "| corner | netlists | cell | arc | class | points | skipped | median (range) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        values = row.result.figures()
        digits = 3 if row.arc_class.pool == "delay" else 1
        lines.append(f"| {row.corner} | {row.netlists} | {row.cell.removeprefix('sky130_fd_sc_hd__')} "
                     f"| {row.arc} | {row.arc_class.name} | {len(values)} | "
                     f"{row.result.skipped} | {_range(values, digits)} |")
    lines.append("")
    return "\n".join(lines)


def write_report(out: Path, report: Path, command: str, commit: str) -> None:
    """reports/flow-check-neighbours/ from the runs and the signoff run under out."""
    rows, runs = load(out)
    medians = signoff_medians(Path(out) / "signoff" / "report.json", NEIGHBOURS)
    for corner, found in medians.items():
        pairs = Path(out) / "signoff" / "models" / f"reference.{corner}.csv"
        medians[corner] = Median(found.corner, found.delay_pct, found.constraints_pct,
                                 found.item, signed_median_pct(pairs))
    arcs = signoff_arcs(Path(out) / "signoff" / "report.json")
    runs[("signoff", "all three")] = _run_line(Path(out), "signoff")
    costs = {key: run_cost(Path(out) / key[0] / f"{key[1]}.log") for key in runs
             if key[0] in NETLISTS}
    report = Path(report)
    report.mkdir(parents=True, exist_ok=True)
    first = f"Generated by `{command}` at commit {commit}; do not edit."
    write_csv(report / "quotients.csv", rows, first)
    for corner in NEIGHBOURS:
        path = report / f"quotient_{corner}.png"
        write_histogram(path, rows, corner)
        print(f"wrote {path}", flush=True)
    (report / "summary.md").write_text(summary_text(rows, medians, arcs, runs, costs, command,
                                                          commit))
    print(f"wrote {report / 'summary.md'} and {report / 'quotients.csv'}", flush=True)
