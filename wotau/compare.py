"""Flow check against the kit."""

from __future__ import annotations

import csv
import hashlib
import itertools
import json
import math
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from statistics import median
from typing import Callable

from . import CELLS, ROOT, __version__, head_commit
from .kit import parse_corner_name, shipped_corners
from .liberty import library_name


class CompareError(Exception):
    """A comparison that cannot run: an input that is missing or garbled."""


@dataclass(frozen=True)
class ArcClass:
    name: str
    timing_type: str
    table: str
    pool: str


#: Arc classes compared, one line each. Rows of any other timing type or table are
#: counted as not compared.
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
SIGNOFF_COMMAND = "signoff run signoff/wotau.toml"

#: Columns of signoff's reference pairs, and of each class's CSV
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CSV_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "kit_ps", "own_ps",
               "error_ps", "error_pct", "status")

#: Least histogram bin: delays and transitions in percent, setup and hold in ps
BIN_WIDTH = {"delay": 1.0, "constraint": 5.0}
MOST_BINS = 100


def reference_path(corner: str, root: Path = ROOT) -> Path:
    """Where signoff writes its reference pairs of a corner."""
    return root / "build" / "signoff" / "wotau" / "models" / f"reference.{corner}.csv"


def kit_ships(corner: str) -> bool:
    """Whether the kit ships a Liberty at the corner, the only place signoff pairs tables."""
    parse_corner_name(corner)
    return any(shipped.name == corner for shipped in shipped_corners())


def run_report_path(reference: Path | str) -> Path:
    """report.json of the signoff run whose folder holds ``reference``."""
    return Path(reference).parent.parent / "report.json"


# Entries


@dataclass(frozen=True)
class Entry:
    arc: ArcClass
    cell: str
    pins: str
    index: tuple[int, ...]
    own_ps: float
    kit_ps: float

    @property
    def status(self) -> str:
        return "kit zero" if self.kit_ps == 0 else "compared"

    @property
    def error_ps(self) -> float:
        return self.own_ps - self.kit_ps

    @property
    def error_pct(self) -> float | None:
        # A kit value of zero has no relative error; such an entry is counted as kit zero.
        if self.kit_ps == 0:
            return None
        return (self.own_ps - self.kit_ps) / abs(self.kit_ps) * 100

    def where(self) -> str:
        index = " ".join(str(i) for i in self.index)
        return f"{self.cell} {self.pins} {self.arc.timing_type} {self.arc.table} at index {index}"


@dataclass
class Comparison:
    corner: str
    path: Path
    entries: list[Entry]
    not_compared: Counter

    @property
    def cells(self) -> tuple[str, ...]:
        found = {e.cell for e in self.entries}
        others = sorted(found.difference(CELLS))
        return tuple(c for c in CELLS if c in found) + tuple(others)

    def of_class(self, arc: ArcClass) -> list[Entry]:
        return [e for e in self.entries if e.arc == arc]


def _ps(text: str, column: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CompareError(f"{where}: {column} is {text!r}, not a number of ps")
    return value


def _index(text: str, where: str) -> tuple[int, ...]:
    try:
        index = tuple(int(word) for word in text.split())
    except ValueError:
        index = ()
    if not index or min(index) < 0:
        raise CompareError(f"{where}: index is {text!r}, not grid positions such as '0 1'")
    return index


def read_reference(corner: str, path: Path | str,
                   log: Callable[[str], None] = print) -> Comparison:
    """Signoff's reference pairs of a corner, one entry a row."""
    path = Path(path)

    # Refuse a new corner before looking for pairs, since no signoff run can write any
    if not kit_ships(corner):
        raise CompareError(f"there is nothing to compare at {corner}, because the kit ships "
                           "no Liberty at that corner")

    log(f"reading signoff's reference pairs {path}")
    try:
        with open(path, newline="", encoding="utf-8") as f:
            reader = csv.reader(f)
            header = next(reader, None)
            if header is None:
                raise CompareError(f"signoff's reference pairs {path} are empty")
            missing = [c for c in COLUMNS if c not in header]
            if missing:
                raise CompareError(f"signoff's reference pairs {path} have no column "
                                   f"{', '.join(missing)}")
            repeated = [c for c in COLUMNS if header.count(c) > 1]
            if repeated:
                raise CompareError(f"signoff's reference pairs {path} have column "
                                   f"{', '.join(repeated)} more than once")
            entries, not_compared, seen = [], Counter(), set()
            for fields in reader:
                where = f"{path} line {reader.line_num}"
                if len(fields) != len(header):
                    raise CompareError(f"{where} has {len(fields)} fields, not the "
                                       f"{len(header)} of the header")
                row = dict(zip(header, fields))
                for column in ("cell", "arc", "timing_type", "table"):
                    if not row[column].strip():
                        raise CompareError(f"{where}: {column} is empty")
                index = _index(row["index"], where)
                own, kit = _ps(row["own_ps"], "own_ps", where), _ps(row["kit_ps"], "kit_ps", where)

                # Refuse a pair that signoff wrote twice
                key = (row["cell"], row["arc"], row["timing_type"], row["table"], index)
                if key in seen:
                    raise CompareError(f"{where} repeats an entry: {', '.join(map(str, key))}")
                seen.add(key)

                arc = BY_TABLE.get((row["timing_type"], row["table"]))
                if arc is None:
                    not_compared[(row["timing_type"], row["table"])] += 1
                    continue
                entries.append(Entry(arc, row["cell"], row["arc"], index, own, kit))
    except FileNotFoundError:
        raise CompareError(f"cannot read signoff's reference pairs {path}, because no signoff "
                           f"run has written them: run `{SIGNOFF_COMMAND}` first") from None
    except OSError as error:
        raise CompareError(f"cannot read signoff's reference pairs {path}: "
                           f"{error.strerror or error}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise CompareError(f"signoff's reference pairs {path} are not CSV: {error}") from None

    if not entries and not not_compared:
        raise CompareError(f"there is nothing to compare at {corner}: signoff's reference "
                           f"pairs {path} hold a header and no rows, although the kit ships "
                           "a Liberty at that corner")
    result = Comparison(corner, path, entries, not_compared)
    for cell in result.cells:
        log(f"  {cell}: {sum(e.cell == cell for e in entries)} entries")
    if not_compared:
        log(f"  {sum(not_compared.values())} rows of other classes, not compared")
    return result


# Figures


def _median(values: list[float]) -> float | None:
    return median(values) if values else None


@dataclass(frozen=True)
class ClassFigures:
    arc: ArcClass
    entries: int
    kit_zero: int
    median_signed_pct: float | None
    median_abs_pct: float | None
    median_abs_ps: float | None
    worst: Entry | None


def worst(entries: list[Entry]) -> Entry | None:
    """The entry of the greatest |relative error|, the first of equal ones."""
    rated = [e for e in entries if e.error_pct is not None]
    return max(rated, key=lambda e: abs(e.error_pct)) if rated else None


def class_figures(arc: ArcClass, entries: list[Entry]) -> ClassFigures:
    errors = [e.error_pct for e in entries if e.error_pct is not None]
    return ClassFigures(arc, len(entries), sum(e.status == "kit zero" for e in entries),
                        _median(errors), _median([abs(x) for x in errors]),
                        _median([abs(e.error_ps) for e in entries]), worst(entries))


def pooled(entries: list[Entry], pools: tuple[str, ...],
           cells: tuple[str, ...] | None = None) -> tuple[float | None, int]:
    """Median |relative error| of some pools and the count of entries it is taken over."""
    errors = [abs(e.error_pct) for e in entries if e.arc.pool in pools
              and e.error_pct is not None and (cells is None or e.cell in cells)]
    return _median(errors), len(errors)


def cell_medians(result: "Comparison") -> list[tuple[str, tuple, tuple]]:
    """Each cell's (median, entries) of delays and transitions, and of constraints."""
    return [(cell, pooled(result.entries, ("delay",), (cell,)),
             pooled(result.entries, ("constraint",), (cell,))) for cell in result.cells]


def histogram(arc: ArcClass, entries: list[Entry]
              ) -> tuple[list[float], list[int], str]:
    """Bin edges, counts and unit of a class's signed errors. Each bin holds its lower
    edge and not its upper one."""
    if arc.pool == "delay":
        errors, unit = [e.error_pct for e in entries if e.error_pct is not None], "%"
    else:
        errors, unit = [e.error_ps for e in entries], "ps"
    if not errors:
        return [], [], unit

    # Take the narrowest 1-2-5 width from the class's least that needs few enough bins
    widths = (float(m * 10 ** k) for k in itertools.count() for m in (1, 2, 5))
    for width in (w for w in widths if w >= BIN_WIDTH[arc.pool]):
        first, last = math.floor(min(errors) / width), math.floor(max(errors) / width)
        if last - first < MOST_BINS:
            break

    counts = [0] * (last - first + 1)
    for x in errors:
        counts[math.floor(x / width) - first] += 1
    edges = [(first + k) * width for k in range(len(counts) + 1)]
    return edges, counts, unit


# Signoff's run


@dataclass(frozen=True)
class SignoffRun:
    path: Path
    version: str
    verdict: str
    median_pct: float
    constraints_pct: float
    item: str
    liberty: str
    liberty_sha256: str | None


def reference_bound_pct(path: Path = LIMITS) -> float:
    """Signoff's bound on the delay and slew median, from its locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        return float(limits["limits"]["reference_extracted_pct"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read limits.reference_extracted_pct from {path}: "
                           f"{error}") from None


def signoff_figures(report: dict, path: Path, corner: str) -> dict[str, float]:
    """Signoff's two kit medians of a corner from its report.json."""
    try:
        figures = report["checks"]["reference"]["figures"]
    except (KeyError, TypeError):
        raise CompareError(f"{path} holds no checks.reference.figures") from None
    found = {}
    for pool, name in (("delay", "extracted"), ("constraint", "constraints")):
        key = f"kit_median_error_{corner}_{name}_pct"
        try:
            found[pool] = float(figures[key]["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: checks.reference.figures holds no value of "
                               f"{key}") from None
    return found


def read_signoff_run(path: Path | str, corner: str) -> SignoffRun:
    """The facts of a signoff run that the summary quotes, from its report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"cannot read signoff's report {path}: "
                           f"{error.strerror or error}") from None
    except ValueError as error:
        raise CompareError(f"signoff's report {path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise CompareError(f"signoff's report {path} is not a JSON object")
    figures = signoff_figures(report, path, corner)

    # Quote the gated item of the corner as signoff wrote it
    name = f"{corner}/extracted"
    items = report["checks"]["reference"].get("items") or []
    found = [i for i in items if isinstance(i, dict) and i.get("name") == name]
    if len(found) != 1 or not all(isinstance(found[0].get(k), str) for k in ("status", "text")):
        raise CompareError(f"{path}: checks.reference.items holds no single item {name} "
                           "with a status and a text")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str):
            raise CompareError(f"{path} holds no {key}")

    # Take the written Liberty's SHA-256 from the inputs that signoff hashed
    liberty = f"lib/{library_name(corner)}.lib"
    inputs = report.get("inputs")
    sha256 = inputs.get(liberty) if isinstance(inputs, dict) else None
    return SignoffRun(path, report["version"], report["verdict"], figures["delay"],
                      figures["constraint"], f"{name}: {found[0]['status']}, {found[0]['text']}",
                      liberty, sha256 if isinstance(sha256, str) else None)


def _file_sha256(path: Path) -> str | None:
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError:
        return None


# Report


def _number(value: float | None, digits: int = 2) -> str:
    return "n/a" if value is None else f"{value:.{digits}f}"


def _csv_number(value: float | None) -> str:
    return "" if value is None else f"{value:.10g}"


def _shown(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write_csv(path: Path, entries: list[Entry], first_line: str) -> None:
    with open(path, "w", newline="") as f:
        f.write(f"# {first_line}\n")
        writer = csv.writer(f)
        writer.writerow(CSV_COLUMNS)
        for e in entries:
            writer.writerow([e.cell, e.pins, e.arc.timing_type, e.arc.table,
                             " ".join(str(i) for i in e.index), _csv_number(e.kit_ps),
                             _csv_number(e.own_ps), _csv_number(e.error_ps),
                             _csv_number(e.error_pct), e.status])


def write_histogram(path: Path, arc: ArcClass, entries: list[Entry]) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    edges, counts, unit = histogram(arc, entries)
    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    if counts:
        axes.stairs(counts, edges, fill=True, color="tab:blue")
        axes.axvline(0.0, color="black", linewidth=0.8)
    else:
        axes.text(0.5, 0.5, "no entries", ha="center", va="center", transform=axes.transAxes)
    label = "own - kit" if unit == "ps" else "(own - kit) / |kit|"
    axes.set_xlabel(f"signed error {label} ({unit})")
    axes.set_ylabel("entries")
    axes.set_title(f"{arc.name} ({arc.timing_type} {arc.table}): {sum(counts)} entries")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def _cells_text(cells) -> str:
    return ", ".join(f"`{c}`" for c in cells) or "none"


def summary_text(result: Comparison, run: SignoffRun, command: str,
                 bound_pct: float | None = None, checkout: Path = ROOT,
                 commit: str | None = None) -> str:
    bound = bound_pct if bound_pct is not None else reference_bound_pct()
    commit = commit or head_commit(checkout)
    lines = [f"Generated by `{command}` at commit {commit} (wotau {__version__}); do not edit.",
             "",
             f"# Flow check against the kit at {result.corner}", ""]

    # Name the signoff run
    if run.liberty_sha256 is None:
        liberty = f"Its inputs do not list `{run.liberty}`."
    else:
        local = _file_sha256(checkout / run.liberty)
        same = "the same as" if local == run.liberty_sha256 else "not the same as"
        liberty = (f"It read `{run.liberty}` with SHA-256 `{run.liberty_sha256}`, "
                   f"which is {same} the file of the checkout that generated this report.")
    lines += [f"The figures are read from signoff's reference pairs `{_shown(result.path)}`, "
              "which hold the written Liberty's value and the kit's, in ps, at each index "
              "point of the kit's tables. The run that wrote them is reported in "
              f"`{_shown(run.path)}` (signoff {run.version}, verdict {run.verdict}), which "
              f"records no commit or time stamp. {liberty}", ""]

    lines += ["The signed error of an entry is (own - kit) / |kit| in percent, and own - kit "
              "in ps. An entry whose kit value is zero has no relative error, so it is left "
              "out of every percent figure and counted as kit zero. The histograms of delays "
              "and transitions are in percent and those of setup and hold in ps, because "
              "constraints near zero make percentages large.", ""]

    # Three medians
    others = tuple(c for c in result.cells if c != DEFINITION_CELL)
    constraints_all = pooled(result.entries, ("constraint",))
    constraints_others = pooled(result.entries, ("constraint",), others)
    everything = pooled(result.entries, ("delay", "constraint"))
    lines += ["## Medians", "",
              "Each median is that of |error| in percent.", "",
              "| median | entries | value | bound |", "|---|---|---|---|",
              f"| delays and transitions, signoff's `reference` check | quoted below "
              f"| {run.median_pct:.2f}% | {bound:g}% |",
              f"| setup and hold, all {len(result.cells)} cells | {constraints_all[1]} "
              f"| {_number(constraints_all[0])}% | none |",
              f"| setup and hold, the {len(others)} cells other than `{DEFINITION_CELL}` "
              f"| {constraints_others[1]} | {_number(constraints_others[0])}% | none |",
              f"| CK-to-Q delay, transition, setup and hold pooled | {everything[1]} "
              f"| {_number(everything[0])}% | none |", "",
              f"Signoff reports the first median as \"{run.item}\", against the bound "
              f"`reference_extracted_pct` of the locked limits. Only the first median is a "
              "gate, because the kit's setup tables lie near the pass/fail edge, which is "
              "unsafe, and matching them would mean writing setups inside the metastable "
              f"window. Signoff records {run.constraints_pct:.2f}% as "
              f"`kit_median_error_{result.corner}_constraints_pct` of the same run.", ""]

    # Per cell
    lines += ["## By cell", "",
              "Each cell's median |error| of its delays and transitions, and of its setup and "
              "hold.", "",
              "| cell | delay and transition entries | median | setup and hold entries "
              "| median |", "|---|---|---|---|---|"]
    for cell, delay, constraint in cell_medians(result):
        lines.append(f"| `{cell}` | {delay[1]} | {_number(delay[0])}% "
                     f"| {constraint[1]} | {_number(constraint[0])}% |")
    lines.append("")

    # Per class
    lines += ["## Errors by arc class", "",
              "| class | timing type | table | entries | kit zero | median signed % "
              "| median abs % | median abs ps | worst abs % | worst at |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for arc in CLASSES:
        f = class_figures(arc, result.of_class(arc))
        worst_pct = abs(f.worst.error_pct) if f.worst else None
        lines.append(f"| `{arc.name}` | {arc.timing_type} | {arc.table} | {f.entries} "
                     f"| {f.kit_zero} | {_number(f.median_signed_pct)} "
                     f"| {_number(f.median_abs_pct)} | {_number(f.median_abs_ps, 1)} "
                     f"| {_number(worst_pct)} | {f.worst.where() if f.worst else 'n/a'} |")
    lines.append("")

    # Coverage
    absent = [c for c in CELLS if c not in result.cells]
    lines += ["## Coverage", "",
              f"Cells with entries: {_cells_text(result.cells)}.",
              f"Cells of the project with no entry: {_cells_text(absent)}.", ""]
    if result.not_compared:
        lines += ["Rows of other classes, not compared:", "",
                  "| timing type | table | rows |", "|---|---|---|"]
        lines += [f"| {timing_type} | {table} | {count} |"
                  for (timing_type, table), count in sorted(result.not_compared.items())]
        lines.append("")
    else:
        lines += ["Every row of the reference pairs is in one of the eight classes.", ""]
    return "\n".join(lines)


def write_report(result: Comparison, run: SignoffRun, out_dir: Path | str, command: str,
                 log: Callable[[str], None] = print, bound_pct: float | None = None,
                 checkout: Path = ROOT, commit: str | None = None) -> list[Path]:
    """Write each class's CSV and histogram, then summary.md; returns the paths. The
    report names the checkout's commit, or ``commit``."""
    commit = commit or head_commit(checkout)
    summary = summary_text(result, run, command, bound_pct, checkout, commit)
    first_line = f"Generated by {command} at commit {commit} (wotau {__version__}); do not edit"

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for arc in CLASSES:
        entries = result.of_class(arc)
        path = out / f"{arc.name}.csv"
        write_csv(path, entries, first_line)
        written.append(path)
        path = out / f"{arc.name}.png"
        write_histogram(path, arc, entries)
        written.append(path)
    path = out / "summary.md"
    path.write_text(summary)
    written.append(path)
    for path in written:
        log(f"wrote {path}")
    return written
