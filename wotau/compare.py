"""Comparison with the kit's Liberty."""

from __future__ import annotations

import csv
import json
import re
import subprocess
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median
from typing import Callable

from . import CELLS, ROOT, __version__, head_commit, kit
from .table import OutsideIndex, Table, TableError


class CompareError(Exception):
    """A comparison that cannot run: a unit, corner or table that does not fit."""


@dataclass(frozen=True)
class ArcClass:
    name: str
    timing_type: str
    table: str
    pool: str | None


#: Arc classes compared, one line each. Kit tables of any other timing type or table
#: are counted as not compared.
CLASSES = (
    ArcClass("delay_rise", "rising_edge", "cell_rise", "delay"),
    ArcClass("delay_fall", "rising_edge", "cell_fall", "delay"),
    ArcClass("transition_rise", "rising_edge", "rise_transition", "delay"),
    ArcClass("transition_fall", "rising_edge", "fall_transition", "delay"),
    ArcClass("setup_rise", "setup_rising", "rise_constraint", "constraint"),
    ArcClass("setup_fall", "setup_rising", "fall_constraint", "constraint"),
    ArcClass("hold_rise", "hold_rising", "rise_constraint", "constraint"),
    ArcClass("hold_fall", "hold_rising", "fall_constraint", "constraint"),
)

BY_TABLE = {(c.timing_type, c.table): c for c in CLASSES}

#: The cell on which the setup and hold definition was chosen
DEFINITION_CELL = "sky130_fd_sc_hd__dfxtp_1"

LIMITS = ROOT / "signoff" / "wotau.limits.toml"

STATUSES = ("compared", "kit zero", "outside our index", "missing cell", "missing arc",
            "missing table")

CSV_COLUMNS = ("cell", "pin", "related_pin", "timing_type", "table", "index_1", "index_2",
               "kit_ns", "own_ns", "error_pct", "error_ps", "status")

# (cell, pin, related_pin, timing_type, table)
Key = tuple[str, str, str, str, str]


# Liberty values


def _text(value) -> str:
    if isinstance(value, list) and len(value) == 1:
        return _text(value[0])
    return str(getattr(value, "value", value)).strip('"')


def _rows(value) -> list[str]:
    items = value if isinstance(value, list) else [value]
    return [_text(item) for item in items]


def _numbers(text: str, what: str) -> tuple[float, ...]:
    try:
        return tuple(float(x) for x in text.replace("\\", " ").split(",") if x.strip())
    except ValueError:
        raise CompareError(f"{what}: {text!r} is not a list of numbers") from None


def _one(group, key: str, where: str):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise CompareError(f"{where}: {key} appears {len(found)} times")
    return found[0] if found else None


def _parse(path: Path, what: str):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise CompareError(f"cannot read {what} {path}: {error}") from None
    except Exception as error:  # liberty-parser raises several kinds
        raise CompareError(f"liberty-parser cannot read {what} {path}: {error}") from None


_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*$")


def _unit(group, key: str, where: str) -> tuple[float, str]:
    value = _one(group, key, where)
    if value is None:
        raise CompareError(f"{where}: {key} is missing")
    if isinstance(value, list) and len(value) == 2:
        number, name = value
    else:
        match = _UNIT.match(_text(value))
        if not match:
            raise CompareError(f"{where}: {key} is {_text(value)!r}, not a number and a unit")
        number, name = match.groups()
    try:
        return float(_text(number)), _text(name).lower()
    except ValueError:
        raise CompareError(f"{where}: {key} is {value!r}, not a number and a unit") from None


def _check_library(group, corner: str, where: str) -> None:
    """Units must be 1ns and 1pf, so that entries compare without scaling."""
    for key, want in (("time_unit", (1.0, "ns")), ("capacitive_load_unit", (1.0, "pf"))):
        unit = _unit(group, key, where)
        if unit != want:
            raise CompareError(f"{where}: {key} is {unit[0]:g}{unit[1]}, "
                               f"not {want[0]:g}{want[1]}")
    conditions = _one(group, "default_operating_conditions", where)
    if conditions is None or _text(conditions) != corner:
        named = "missing" if conditions is None else _text(conditions)
        raise CompareError(f"{where}: default_operating_conditions is {named}, not {corner}")


# Tables


@dataclass(frozen=True)
class Template:
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...] | None, ...]


def _templates(library, where: str) -> dict[str, Template]:
    try:
        found = kit.table_templates(library, where)
    except kit.KitError as error:
        raise CompareError(str(error)) from None
    return {name: Template(t.variables, tuple(index or None for index in t.indices))
            for name, t in found.items()}


def _cell_tables(cell_group, cell: str, side: str) -> dict[Key, object]:
    """Every NLDM table group of a cell, by (cell, pin, related_pin, timing_type, table)."""
    found: dict[Key, object] = {}
    for pin in cell_group.get_groups("pin"):
        pin_name = _text(pin.args[0]) if pin.args else ""
        for timing in pin.get_groups("timing"):
            where = f"{side} {cell} pin {pin_name}"
            related = _one(timing, "related_pin", where)
            if related is None:
                raise CompareError(f"{where}: a timing group has no related_pin")
            kind = _one(timing, "timing_type", where)
            timing_type = "combinational" if kind is None else _text(kind)
            for group in timing.groups:
                if group.group_name not in kit.TABLE_GROUPS:
                    continue
                key = (cell, pin_name, _text(related), timing_type, group.group_name)
                if key in found:
                    raise CompareError(f"{side} {describe(key)} appears twice")
                found[key] = group
    return found


def describe(key: Key) -> str:
    cell, pin, related, timing_type, table = key
    return f"{cell} pin {pin} ({related}, {timing_type}) {table}"


def read_table(group, templates: dict[str, Template], where: str) -> tuple[Table, tuple[str, ...]]:
    """A table group as a lookup table, with its template's variables."""
    name = _text(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise CompareError(f"{where}: template {name!r} is not declared")
    dimensions = len(template.variables)
    if dimensions not in (1, 2):
        raise CompareError(f"{where}: template {name!r} has {dimensions} variables; "
                           "only 1-D and 2-D tables are compared")

    # Take each index from the table, else from its template
    indices = []
    for n in range(1, dimensions + 1):
        stated = _one(group, f"index_{n}", where)
        if stated is not None:
            indices.append(_numbers(_text(stated), f"{where} index_{n}"))
        elif template.indices[n - 1] is not None:
            indices.append(template.indices[n - 1])
        else:
            raise CompareError(f"{where}: index_{n} is stated neither in the table "
                               f"nor in template {name!r}")

    values = _one(group, "values", where)
    if values is None:
        raise CompareError(f"{where}: values are missing")
    rows = [_numbers(row, f"{where} values") for row in _rows(values)]
    try:
        if dimensions == 1:
            if len(rows) != 1:
                raise TableError(f"a 1-D table has {len(rows)} rows of values")
            return Table(indices[0], rows[0]), template.variables
        return Table(indices[0], rows, indices[1]), template.variables
    except TableError as error:
        raise CompareError(f"{where}: {error}") from None


# Comparison


@dataclass(frozen=True)
class Entry:
    arc: ArcClass
    key: Key
    point: tuple[float, ...]
    kit_ns: float
    own_ns: float | None
    status: str

    @property
    def cell(self) -> str:
        return self.key[0]

    @property
    def error_ps(self) -> float | None:
        return None if self.own_ns is None else (self.own_ns - self.kit_ns) * 1000

    @property
    def error_pct(self) -> float | None:
        if self.own_ns is None or self.kit_ns == 0:
            return None
        return (self.own_ns - self.kit_ns) / abs(self.kit_ns) * 100

    def where(self) -> str:
        point = ", ".join(f"{x:g}" for x in self.point)
        return f"{describe(self.key)} at ({point})"


@dataclass
class Comparison:
    corner: str
    own_path: Path
    reference_path: Path
    reference_label: str
    own_first_line: str
    cells: tuple[str, ...]
    entries: list[Entry] = field(default_factory=list)
    missing_cells: list[str] = field(default_factory=list)
    missing_tables: list[tuple[Key, str]] = field(default_factory=list)
    not_built: Counter = field(default_factory=Counter)
    own_only: list[Key] = field(default_factory=list)
    other_own_cells: list[str] = field(default_factory=list)

    def of_class(self, arc: ArcClass) -> list[Entry]:
        return [e for e in self.entries if e.arc == arc]


class Reference:
    """The kit's Liberty of a corner, or a Liberty file that stands in for it."""

    def __init__(self, corner: str, path: Path | str | None = None):
        self.corner = corner
        if path is None:
            self.path = kit.liberty_path(corner)
            self.label = "kit"
            self.header = kit.header_group(corner)
            self.cells = CELLS
            self._groups = None
        else:
            self.path = Path(path)
            self.label = "reference"
            self.header = _parse(self.path, "the reference Liberty")
            self._groups = _cells_by_name(self.header, "the reference Liberty")
            self.cells = tuple(self._groups)

    def cell(self, name: str):
        if self._groups is None:
            return kit.cell_group(self.corner, name)
        if name not in self._groups:
            raise CompareError(f"the reference Liberty {self.path} has no cell {name}")
        return self._groups[name]


def _cells_by_name(library, what: str) -> dict[str, object]:
    groups = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0]) if group.args else ""
        if name in groups:
            raise CompareError(f"{what}: cell {name} appears twice")
        groups[name] = group
    return groups


def _first_line(path: Path) -> str:
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.readline().rstrip("\n")
    except OSError as error:
        raise CompareError(f"cannot read our Liberty {path}: {error}") from None


def compare(corner: str, own_path: Path | str, reference: Path | str | None = None,
            cells: tuple[str, ...] | None = None,
            log: Callable[[str], None] = print) -> Comparison:
    """Every kit entry of the arc classes against our Liberty, interpolated at the kit's
    index point. ``reference`` replaces the kit's Liberty with another file."""
    own_path = Path(own_path)
    ref = Reference(corner, reference)
    log(f"reading the {ref.label} Liberty {ref.path}")
    _check_library(ref.header, corner, f"{ref.label} Liberty {ref.path.name}")
    ref_templates = _templates(ref.header, f"{ref.label} Liberty {ref.path.name}")

    log(f"reading our Liberty {own_path}")
    first_line = _first_line(own_path)
    own_library = _parse(own_path, "our Liberty")
    _check_library(own_library, corner, f"our Liberty {own_path.name}")
    own_templates = _templates(own_library, f"our Liberty {own_path.name}")
    own_cells = _cells_by_name(own_library, f"our Liberty {own_path.name}")

    result = Comparison(corner, own_path, ref.path, ref.label, first_line,
                        tuple(cells or ref.cells))
    result.other_own_cells = [c for c in own_cells if c not in result.cells]
    for cell in result.cells:
        count = len(result.entries)
        ref_tables = _cell_tables(ref.cell(cell), cell, ref.label)
        own_group = own_cells.get(cell)
        own_tables = {} if own_group is None else _cell_tables(own_group, cell, "own")
        if own_group is None:
            result.missing_cells.append(cell)
        own_arcs = {key[:4] for key in own_tables}

        for key, group in ref_tables.items():
            arc = BY_TABLE.get(key[3:])
            if arc is None:
                result.not_built[key[3:]] += 1
                continue
            kit_table, kit_variables = read_table(group, ref_templates,
                                                  f"{ref.label} {describe(key)}")
            own_table, status = None, None
            if own_group is None:
                status = "missing cell"
            elif key not in own_tables:
                status = "missing table" if key[:4] in own_arcs else "missing arc"
                result.missing_tables.append((key, status))
            else:
                own_table, own_variables = read_table(own_tables[key], own_templates,
                                                      f"own {describe(key)}")
                if own_variables != kit_variables:
                    raise CompareError(f"own {describe(key)}: variables {own_variables} "
                                       f"differ from the {ref.label}'s {kit_variables}")

            for point, kit_value in kit_table.points():
                own_value, entry_status = None, status
                if own_table is not None:
                    try:
                        own_value = own_table.at(*point)
                        entry_status = "kit zero" if kit_value == 0 else "compared"
                    except OutsideIndex:
                        entry_status = "outside our index"
                result.entries.append(Entry(arc, key, point, kit_value, own_value,
                                            entry_status))

        result.own_only += [key for key in own_tables
                            if key not in ref_tables and key[3:] in BY_TABLE]
        added = result.entries[count:]
        compared = sum(e.own_ns is not None for e in added)
        log(f"  {cell}: {compared} of {len(added)} entries compared"
            + (" (missing from our Liberty)" if own_group is None else ""))
    return result


# Figures


def _median(values: list[float]) -> float | None:
    return median(values) if values else None


@dataclass(frozen=True)
class ClassFigures:
    arc: ArcClass
    counts: Counter
    median_signed_pct: float | None
    median_abs_pct: float | None
    worst: Entry | None

    @property
    def compared(self) -> int:
        return self.counts["compared"] + self.counts["kit zero"]

    @property
    def missing(self) -> int:
        return sum(self.counts[s] for s in STATUSES if s.startswith("missing"))


def worst(entries: list[Entry]) -> Entry | None:
    """The entry of the greatest |relative error|; the first of equal ones."""
    rated = [e for e in entries if e.error_pct is not None]
    return max(rated, key=lambda e: abs(e.error_pct)) if rated else None


def class_figures(arc: ArcClass, entries: list[Entry]) -> ClassFigures:
    errors = [e.error_pct for e in entries if e.error_pct is not None]
    return ClassFigures(arc, Counter(e.status for e in entries), _median(errors),
                        _median([abs(x) for x in errors]), worst(entries))


def pooled(entries: list[Entry], pool: str, cells: tuple[str, ...] | None = None
           ) -> tuple[float | None, int, list[str]]:
    """Median |relative error| of one pool, its entry count and the cells it holds."""
    chosen = [e for e in entries if e.arc.pool == pool and e.error_pct is not None
              and (cells is None or e.cell in cells)]
    held = sorted({e.cell for e in chosen})
    return _median([abs(e.error_pct) for e in chosen]), len(chosen), held


# Report


def _number(value: float | None, digits: int = 2) -> str:
    return "n/a" if value is None else f"{value:.{digits}f}"


def _csv_number(value: float | None) -> str:
    return "" if value is None else f"{value:.10g}"


def write_csv(path: Path, entries: list[Entry], command: str) -> None:
    with open(path, "w", newline="") as f:
        f.write(f"# Generated by {command} (wotau {__version__}); do not edit\n")
        writer = csv.writer(f)
        writer.writerow(CSV_COLUMNS)
        for e in entries:
            writer.writerow([*e.key, _csv_number(e.point[0]),
                             _csv_number(e.point[1]) if len(e.point) > 1 else "",
                             _csv_number(e.kit_ns), _csv_number(e.own_ns),
                             _csv_number(e.error_pct), _csv_number(e.error_ps), e.status])


def write_histogram(path: Path, arc: ArcClass, entries: list[Entry]) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # Constraints near zero make percentages explode, so their histogram is in ps.
    if arc.pool == "constraint":
        errors = [e.error_ps for e in entries if e.error_ps is not None]
        label = "signed error own - kit (ps)"
    else:
        errors = [e.error_pct for e in entries if e.error_pct is not None]
        label = "signed error (own - kit) / |kit| (%)"
    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    if errors:
        axes.hist(errors, bins=min(40, max(5, len(errors) // 4)), color="tab:blue")
        axes.axvline(0.0, color="black", linewidth=0.8)
    else:
        axes.text(0.5, 0.5, "no entries compared", ha="center", va="center",
                  transform=axes.transAxes)
    axes.set_xlabel(label)
    axes.set_ylabel("entries")
    axes.set_title(f"{arc.name} ({arc.timing_type} {arc.table}): {len(errors)} entries")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def reference_bound_pct(path: Path = LIMITS) -> float:
    """Signoff's bound on the delay and slew median, from its locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        return float(limits["limits"]["reference_extracted_pct"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read limits.reference_extracted_pct from {path}: "
                           f"{error}") from None


def signoff_figures(path: Path, corner: str) -> dict[str, float]:
    """Signoff's two kit medians of a corner from its report.json."""
    try:
        figures = json.loads(Path(path).read_text())["checks"]["reference"]["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"cannot read checks.reference.figures from {path}: "
                           f"{error}") from None
    found = {}
    for pool, name in (("delay", "extracted"), ("constraint", "constraints")):
        key = f"kit_median_error_{corner}_{name}_pct"
        try:
            found[pool] = float(figures[key]["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: checks.reference.figures holds no value of "
                               f"{key}") from None
    return found


def git_state(root: Path = ROOT) -> tuple[str, bool]:
    """The short commit and whether lib/ has changes in the work tree."""
    try:
        commit = head_commit(root)
        status = subprocess.run(["git", "status", "--porcelain", "--", "lib/"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except RuntimeError as error:
        raise CompareError(str(error)) from None
    except (OSError, subprocess.CalledProcessError) as error:
        raise CompareError(f"git cannot read the state of {root}: {error}") from None
    return commit, bool(status.strip())


def _short(cell: str) -> str:
    return cell.removeprefix(kit.LIB_PREFIX)


def _pool_names(pool: str) -> str:
    return ", ".join(f"`{c.name}`" for c in CLASSES if c.pool == pool)


def _pool_text(figure: tuple[float | None, int, list[str]]) -> str:
    value, count, held = figure
    if value is None:
        return "no entries compared"
    return f"{value:.2f}% over {count} entries of {len(held)} cell(s)"


def summary_text(result: Comparison, command: str, beside: str | None = None,
                 signoff: dict[str, float] | None = None,
                 git: tuple[str, bool] | None = None, bound_pct: float | None = None) -> str:
    commit, lib_changed = git if git is not None else git_state()
    bound = bound_pct if bound_pct is not None else reference_bound_pct()
    reference = "the kit's" if result.reference_label == "kit" else "the reference"
    lines = [f"Generated by `{command}` (wotau {__version__}); do not edit.", "",
             f"# Flow check against the kit at {result.corner}", ""]

    # Provenance
    tree = ("the work tree has changes to lib/" if lib_changed
            else "the work tree has no changes to lib/")
    lines += [f"Our Liberty `{result.own_path}` is compared with {reference} "
              f"`{result.reference_path}` at commit {commit}, and {tree}. "
              f"The first line of our Liberty reads `{result.own_first_line}`.", ""]
    if beside:
        lines += [f"This report sits beside {beside}.", ""]
    lines += ["Every kit entry is taken at the kit's index point, and our table is "
              "interpolated there. The signed error is (own - kit) / |kit| in percent "
              "and own - kit in ps. An entry whose kit value is zero has no relative "
              "error, so it is left out of the percent figures and counted as kit zero. "
              "A kit index point outside our table's range is not compared. The "
              "histograms of delays and transitions are in percent, those of setup and "
              "hold in ps, because constraints near zero make percentages large.", ""]

    # Per class
    lines += ["## Errors by arc class", "",
              "| class | timing type | table | compared | missing | outside our index "
              "| kit zero | median signed % | median abs % | median abs ps | worst abs % | worst at |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for arc in CLASSES:
        f = class_figures(arc, result.of_class(arc))
        at = f.worst.where() if f.worst else "n/a"
        worst_pct = abs(f.worst.error_pct) if f.worst else None
        ps = [abs(e.error_ps) for e in result.of_class(arc) if e.error_ps is not None]
        lines.append(f"| `{arc.name}` | {arc.timing_type} | {arc.table} | {f.compared} "
                     f"| {f.missing} | {f.counts['outside our index']} "
                     f"| {f.counts['kit zero']} | {_number(f.median_signed_pct)} "
                     f"| {_number(f.median_abs_pct)} | {_number(_median(ps), 1)} "
                     f"| {_number(worst_pct)} | {at} |")
    lines.append("")

    # Delays and slews
    delay_all = pooled(result.entries, "delay")
    lines += ["## Delays and slews", "",
              f"The median |error| of {_pool_names('delay')} pooled over all cells is "
              f"{_pool_text(delay_all)}. Signoff's `reference` check holds this median "
              f"to {bound:g}%, and the margin of each cell is given under Per cell.", ""]

    # Setup and hold
    others = tuple(c for c in result.cells if c != DEFINITION_CELL)
    constraint_all = pooled(result.entries, "constraint")
    constraint_others = pooled(result.entries, "constraint", others)
    lines += ["## Setup and hold", "",
              f"The median |error| pools {_pool_names('constraint')}. Because the "
              f"constraint definition was chosen on `{DEFINITION_CELL}`, the median is "
              "also given without that cell.", "",
              "| cells | median abs % | entries | cells with entries |",
              "|---|---|---|---|"]
    for label, (value, count, held) in ((f"all {len(result.cells)} cells", constraint_all),
                                        (f"the {len(others)} other than "
                                         f"`{_short(DEFINITION_CELL)}`", constraint_others)):
        lines.append(f"| {label} | {_number(value)} | {count} | {len(held)} |")
    lines.append("")

    # Per cell
    lines += ["## Per cell", "",
              "| cell | delay and slew entries | median abs % | margin to "
              f"{bound:g}% | setup and hold entries | median abs % |",
              "|---|---|---|---|---|---|"]
    for cell in result.cells:
        if cell in result.missing_cells:
            lines.append(f"| `{cell}` | missing | | | missing | |")
            continue
        d_value, d_count, _ = pooled(result.entries, "delay", (cell,))
        c_value, c_count, _ = pooled(result.entries, "constraint", (cell,))
        margin = None if d_value is None else bound - d_value
        lines.append(f"| `{cell}` | {d_count} | {_number(d_value)} | {_number(margin)} "
                     f"| {c_count} | {_number(c_value)} |")
    lines.append("")

    # Signoff's figures
    if signoff is not None:
        lines += ["## Signoff's figures", "",
                  "Signoff computes its medians over the cells that its own configuration "
                  "names, which can be fewer than the cells compared here.", "",
                  "| figure | signoff % | this report % |", "|---|---|---|",
                  f"| `kit_median_error_{result.corner}_extracted_pct` "
                  f"| {signoff['delay']:.2f} | {_number(delay_all[0])} |",
                  f"| `kit_median_error_{result.corner}_constraints_pct` "
                  f"| {signoff['constraint']:.2f} | {_number(constraint_all[0])} |", ""]

    # Coverage
    compared_cells = [c for c in result.cells if c not in result.missing_cells]
    lines += ["## Coverage", "",
              f"Compared cells: {', '.join(f'`{c}`' for c in compared_cells) or 'none'}.",
              f"Cells missing from our Liberty: "
              f"{', '.join(f'`{c}`' for c in result.missing_cells) or 'none'}.",
              f"Compared classes: {', '.join(f'`{c.name}`' for c in CLASSES)}.", ""]
    if result.missing_tables:
        lines += ["Arcs and tables of the kit missing from our Liberty:", ""]
        lines += [f"- {describe(key)} ({status})" for key, status in result.missing_tables]
        lines.append("")
    outside = sorted({describe(e.key) for e in result.entries
                      if e.status == "outside our index"})
    if outside:
        lines += ["Tables with kit index points outside our index:", ""]
        lines += [f"- {name}" for name in outside]
        lines.append("")
    if result.not_built:
        lines += ["Kit tables not compared (class not built):", "",
                  "| timing type | table | tables |", "|---|---|---|"]
        lines += [f"| {timing_type} | {table} | {count} |"
                  for (timing_type, table), count in sorted(result.not_built.items())]
        lines.append("")
    if result.own_only:
        lines += ["Tables of our Liberty with no kit table:", ""]
        lines += [f"- {describe(key)}" for key in result.own_only]
        lines.append("")
    if result.other_own_cells:
        lines += [f"Cells of our Liberty not compared: "
                  f"{', '.join(f'`{c}`' for c in result.other_own_cells)}.", ""]
    return "\n".join(lines)


def write_report(result: Comparison, out_dir: Path | str, command: str,
                 beside: str | None = None, signoff_report: Path | str | None = None,
                 log: Callable[[str], None] = print, git: tuple[str, bool] | None = None,
                 bound_pct: float | None = None) -> list[Path]:
    """Write each class's CSV and histogram, then summary.md; returns the paths."""
    signoff = None if signoff_report is None else signoff_figures(signoff_report, result.corner)
    summary = summary_text(result, command, beside, signoff, git, bound_pct)

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for arc in CLASSES:
        entries = result.of_class(arc)
        path = out / f"{arc.name}.csv"
        write_csv(path, entries, command)
        log(f"wrote {path}")
        written.append(path)
        path = out / f"{arc.name}.png"
        write_histogram(path, arc, entries)
        log(f"wrote {path}")
        written.append(path)
    path = out / "summary.md"
    path.write_text(summary)
    log(f"wrote {path}")
    written.append(path)
    return written
