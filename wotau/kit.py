"""The sky130A kit: folders, corner names, shipped Liberty."""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

#: The process kit under $PDK_ROOT and its standard-cell library.
KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

#: Bytes read from the start of each file to find its operating_conditions. The kit's
#: headers end before byte 7,400 (the first `cell` group); a 70 MB `_ccsnoise` file is
#: read no further than this.
HEAD_BYTES = 65536

#: File names of the kit's Liberty: sky130_fd_sc_hd__<corner>[<variant suffix>].lib
LIB_PREFIX = LIBRARY + "__"
LIB_GLOB = LIB_PREFIX + "*.lib"

#: Suffixes that mark a variant file of a corner (same operating_conditions as the
#: plain file, more data in each cell).
VARIANT_SUFFIXES = ("_ccsnoise",)

#: The processes of the kit's device models.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

#: A corner name: process, temperature in C (three digits, or n and two digits for
#: minus), VDD as <volts>v<hundredths>: tt_025C_1v80, ss_n40C_1v60.
CORNER_RE = re.compile(r"^(?P<process>[a-z]+)_(?:n(?P<minus>\d{2})|(?P<temp>\d{3}))C"
                       r"_(?P<volts>\d)v(?P<hundredths>\d{2})$")

#: A corner name's VDD and temperature must agree with its operating_conditions to
#: within these (the name has two decimals of a volt and whole degrees).
VDD_TOLERANCE_V = 0.005
TEMP_TOLERANCE_C = 0.5

#: NLDM table groups of a timing group whose index values are kept.
TABLE_GROUPS = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint",
)

# Quoted string, comment, brace; a lone quote or comment opener is unterminated.
_TOKEN = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|[{}]|"|/\*', re.S)
_LIB_HEAD = re.compile(r'\s*(?:/\*.*?\*/\s*)*(library\s*\(\s*"?[^")]*?"?\s*\)\s*\{)', re.S)
_CELL_TAIL = re.compile(r'(?<![\w])cell\s*\(\s*"?([^")\s]*)"?\s*\)\s*\Z')
_NAMED_CELL = re.compile(r'(?<![\w])cell\s*\(\s*"?([^")\s]+)')
_AFTER_CELL = re.compile(r'\s*(?:/\*.*?\*/\s*)*(?:cell\s*\(|\})', re.S)
_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_OC_GROUP = re.compile(r'(?<![\w])operating_conditions\s*\(\s*"?([^")]*?)"?\s*\)\s*\{([^{}]*)\}')
_SIMPLE_ATTR = re.compile(r'(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;')
_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*$")


class KitError(Exception):
    """The kit is missing, garbled, or lacks what WOTAU needs; the message names the
    file or the corner."""


class CornerNameError(KitError, ValueError):
    """A corner name, or a process, VDD or temperature that no corner name can carry."""


# ---------------------------------------------------------------------------------
# Where the kit is


def pdk_root(root: Path | str | None = None) -> Path:
    """`root`, or else `$PDK_ROOT`; it must hold `sky130A`."""
    named = "PDK_ROOT"
    if root is None or str(root) == "":
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    else:
        named = "the kit root"
    root = Path(root)
    if not (root / KIT).is_dir():
        raise KitError(f"{named} {root} has no {KIT} folder")
    return root


def kit_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A`."""
    return pdk_root(root) / KIT


def _kit_folder(what: str, parts: tuple[str, ...], root: Path | str | None) -> Path:
    path = kit_dir(root).joinpath(*parts)
    if not path.is_dir():
        raise KitError(f"the kit's {what} folder {path} is missing")
    return path


def liberty_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`."""
    return _kit_folder("Liberty", ("libs.ref", LIBRARY, "lib"), root)


def mag_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`: the cells' layouts."""
    return _kit_folder("layout", ("libs.ref", LIBRARY, "mag"), root)


def spice_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`."""
    return _kit_folder("SPICE", ("libs.ref", LIBRARY, "spice"), root)


def spice_library(root: Path | str | None = None) -> Path:
    """The kit's SPICE netlist of the library, whose `.subckt` lines give port order."""
    return spice_dir(root) / f"{LIBRARY}.spice"


def magic_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A/libs.tech/magic`: Magic's technology."""
    return _kit_folder("Magic", ("libs.tech", "magic"), root)


def magicrc(root: Path | str | None = None) -> Path:
    """Magic's startup file for the kit."""
    return magic_dir(root) / f"{KIT}.magicrc"


def combined_dir(root: Path | str | None = None) -> Path:
    """`$PDK_ROOT/sky130A/libs.tech/combined`: the device models."""
    return _kit_folder("device model", ("libs.tech", "combined"), root)


def _lib_dir(lib_dir: Path | str | None) -> Path:
    if lib_dir is None:
        return liberty_dir()
    path = Path(lib_dir)
    if not path.is_dir():
        raise KitError(f"Liberty folder {path} is missing")
    return path


# ---------------------------------------------------------------------------------
# Corner names


def parse_corner_name(name: str) -> tuple[str, float, float]:
    """(process, VDD in V, temperature in C) of a name: `ss_n40C_1v60` gives
    ('ss', 1.6, -40.0)."""
    form = "tt_025C_1v80 (process, temperature as 025 or n40, VDD as 1v80)"
    m = CORNER_RE.match(name)
    if not m:
        raise CornerNameError(f"corner name {name!r} is not of the form {form}")
    process = m["process"]
    if process not in PROCESSES:
        raise CornerNameError(f"corner name {name!r} is not of the form {form}: process "
                              f"{process!r} is not one of {', '.join(PROCESSES)}")
    if m["minus"] == "00":
        raise CornerNameError(f"corner name {name!r}: n00 is not a temperature; 0 C is 000")
    temp = -float(m["minus"]) if m["minus"] else float(m["temp"])
    return process, float(f"{m['volts']}.{m['hundredths']}"), temp


def format_corner_name(process: str, vdd: float, temp: float) -> str:
    """The name of a corner: ('tt', 1.8, 25) gives `tt_025C_1v80`."""
    if process not in PROCESSES:
        raise CornerNameError(f"unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    t = round(temp)
    if abs(t - temp) > 1e-9:
        raise CornerNameError(f"temperature {temp} C is not a whole degree")
    if not -99 <= t <= 999:
        raise CornerNameError(f"temperature {temp} C is outside -99 to 999 C, "
                              "which a corner name can carry")
    cv = round(vdd * 100)
    if abs(cv - vdd * 100) > 1e-6:
        raise CornerNameError(f"VDD {vdd} V is not a whole 10 mV")
    if not 0 <= cv <= 999:
        raise CornerNameError(f"VDD {vdd} V is outside 0 to 9.99 V, which a corner name can carry")
    tpart = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    return f"{process}_{tpart}C_{cv // 100}v{cv % 100:02d}"


# ---------------------------------------------------------------------------------
# Shipped corners


@dataclass(frozen=True)
class ShippedCorner:
    """One corner of the kit: its plain Liberty file and any variant files."""

    name: str                 # tt_025C_1v80
    process: str              # tt
    vdd: float                # V, from operating_conditions
    temp: float               # C, from operating_conditions
    path: Path                # the plain file
    variants: tuple[Path, ...] = ()


def _file_corner(path: Path) -> tuple[str, bool]:
    """(corner part of the file name, is a variant)."""
    stem = path.name[len(LIB_PREFIX):-len(".lib")]
    for suffix in VARIANT_SUFFIXES:
        if stem.endswith(suffix):
            return stem[: -len(suffix)], True
    return stem, False


def _is_variant(path: Path) -> bool:
    return path.name.startswith(LIB_PREFIX) and _file_corner(path)[1]


def _read_head(path: Path) -> str:
    """The first HEAD_BYTES of a file, as text. Nothing further is read."""
    try:
        with open(path, "rb") as f:
            data = f.read(HEAD_BYTES)
    except OSError as e:
        raise KitError(f"{path}: cannot read: {e}") from e
    return data.decode("utf-8", errors="replace")


def _scan_operating_conditions(path: Path) -> dict[str, Any]:
    """Name, process, voltage, temperature and tree_type of the file's one
    operating_conditions group, scanned from the header text only."""
    head = _COMMENT.sub(" ", _read_head(path))
    m = _NAMED_CELL.search(head)
    if m:
        head = head[: m.start()]
    groups = _OC_GROUP.findall(head)
    if not groups:
        raise KitError(
            f"{path.name}: no operating_conditions group in its header "
            f"(the text before the first cell group, at most {HEAD_BYTES} bytes)")
    if len(groups) > 1:
        names = ", ".join(g[0] for g in groups)
        raise KitError(f"{path.name}: {len(groups)} operating_conditions groups ({names}); "
                       "a kit file names one corner")
    name, body = groups[0]
    attrs = {k: v.strip('"') for k, v in _SIMPLE_ATTR.findall(body)}
    out: dict[str, Any] = {"name": name.strip(), "tree_type": attrs.get("tree_type")}
    for key in ("process", "voltage", "temperature"):
        if key not in attrs:
            raise KitError(f"{path.name}: operating_conditions ({name}) has no {key}")
        try:
            out[key] = float(attrs[key])
        except ValueError as e:
            raise KitError(f"{path.name}: operating_conditions ({name}) {key} "
                           f"is {attrs[key]!r}, not a number") from e
    return out


def shipped_corners(lib_dir: Path | str | None = None) -> list[ShippedCorner]:
    """Every corner the kit ships, sorted by name, each with its plain file and its
    variant files. A file's corner is the one its operating_conditions name, scanned
    from its first HEAD_BYTES; a variant file is never read further."""
    folder = _lib_dir(lib_dir)
    files = sorted(folder.glob(LIB_GLOB))
    if not files:
        raise KitError(f"{folder} holds no {LIB_GLOB}")
    plain: dict[str, tuple[Path, dict[str, Any]]] = {}
    variants: dict[str, list[Path]] = {}
    for path in files:
        file_corner, is_variant = _file_corner(path)
        oc = _scan_operating_conditions(path)
        if oc["name"] != file_corner:
            raise KitError(
                f"{path.name}: the file name says corner {file_corner} but its "
                f"operating_conditions say {oc['name']}")
        process, vdd, temp = parse_corner_name(file_corner)
        if abs(oc["voltage"] - vdd) > VDD_TOLERANCE_V:
            raise KitError(f"{path.name}: operating_conditions voltage {oc['voltage']} V "
                           f"disagrees with the corner name's {vdd} V")
        if abs(oc["temperature"] - temp) > TEMP_TOLERANCE_C:
            raise KitError(f"{path.name}: operating_conditions temperature "
                           f"{oc['temperature']} C disagrees with the corner name's {temp} C")
        if is_variant:
            variants.setdefault(file_corner, []).append(path)
        else:
            plain[file_corner] = (path, oc)
    orphans = sorted(set(variants) - set(plain))
    if orphans:
        names = ", ".join(p.name for c in orphans for p in variants[c])
        raise KitError(f"{folder}: variant file(s) {names} have no plain file of their "
                       f"corner ({', '.join(orphans)})")
    corners = []
    for name in sorted(plain):
        path, oc = plain[name]
        corners.append(ShippedCorner(
            name=name, process=parse_corner_name(name)[0], vdd=oc["voltage"],
            temp=oc["temperature"], path=path,
            variants=tuple(sorted(variants.get(name, ())))))
    return corners


def liberty_path(corner: str, lib_dir: Path | str | None = None) -> Path:
    """The plain Liberty file of a shipped corner."""
    corners = shipped_corners(lib_dir)
    for c in corners:
        if c.name == corner:
            return c.path
    shipped = ", ".join(c.name for c in corners)
    raise KitError(f"corner {corner} is not shipped in the kit; shipped: {shipped}")


def list_corners_text(lib_dir: Path | str | None = None) -> str:
    """The shipped corners as a table, for `wotau corners`."""
    corners = shipped_corners(lib_dir)
    rows = [("corner", "process", "VDD V", "temperature C", "file", "variants")]
    for c in corners:
        rows.append((c.name, c.process, f"{c.vdd:.2f}", f"{c.temp:g}", c.path.name,
                     ", ".join(p.name for p in c.variants) or "-"))
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * w for w in widths))
    n_files = len(corners) + sum(len(c.variants) for c in corners)
    lines.append(f"{len(corners)} corners from {n_files} files in {corners[0].path.parent}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------
# Cutting text by brace matching
#
# The header (every cell group removed) and single cell groups are cut out of a plain
# file here, and liberty-parser reads only these cuts: a whole 12.8 MB file takes it
# about 7 s. Braces inside quoted strings and /* */ comments do not count.


def _text(path: Path) -> str:
    """A plain file's whole text, read once while the file is unchanged."""
    return _text_cached(*_stamp(path))


@functools.lru_cache(maxsize=4)
def _text_cached(path: str, mtime_ns: int, size: int) -> str:
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise KitError(f"{path}: cannot read: {e}") from e


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _close_of(text: str, open_pos: int, what: str, path: Path) -> int:
    """Index just past the `}` that closes the `{` at open_pos."""
    depth = 0
    for m in _TOKEN.finditer(text, open_pos):
        tok = m.group()
        if tok == "{":
            depth += 1
        elif tok == "}":
            depth -= 1
            if depth == 0:
                return m.end()
        elif tok == '"':
            raise KitError(f"{path.name}: unterminated string at line "
                           f"{_line(text, m.start())} in {what}")
        elif tok == "/*":
            raise KitError(f"{path.name}: unterminated comment at line "
                           f"{_line(text, m.start())} in {what}")
    raise KitError(f"{path.name}: {what} opened at line {_line(text, open_pos)} is not "
                   "closed before the end of the file (truncated or unbalanced braces)")


@dataclass(frozen=True)
class _Layout:
    lib_start: int                              # start of `library (...) {`
    lib_open: int                               # its `{`
    lib_close: int                              # its `}`
    cells: tuple[tuple[str, int, int], ...]     # (name, start, end) of each cell group


def _stamp(path: Path) -> tuple[str, int, int]:
    """The cache key of a plain file: its path, mtime and size."""
    if _is_variant(path):
        raise KitError(f"{path.name} is a variant file; only its header is ever read")
    try:
        st = path.stat()
    except OSError as e:
        raise KitError(f"{path}: cannot read: {e}") from e
    return str(path), st.st_mtime_ns, st.st_size


def _layout(path: Path) -> _Layout:
    return _layout_cached(*_stamp(path))


@functools.lru_cache(maxsize=32)
def _layout_cached(path_s: str, mtime_ns: int, size: int) -> _Layout:
    text = _text_cached(path_s, mtime_ns, size)
    path = Path(path_s)
    m = _LIB_HEAD.match(text)
    if not m:
        raise KitError(f"{path.name}: does not begin with a library (...) {{ group")
    lib_open = m.end() - 1
    depth = 0
    seg_start = lib_open + 1
    cells: list[tuple[str, int, int]] = []
    open_cell: tuple[str, int] | None = None
    lib_close = -1
    for t in _TOKEN.finditer(text, lib_open):
        tok = t.group()
        if tok == "{":
            depth += 1
            if depth == 2:
                c = _CELL_TAIL.search(text, seg_start, t.start())
                if c:
                    open_cell = (c.group(1), c.start())
        elif tok == "}":
            depth -= 1
            if depth == 1:
                seg_start = t.end()
                if open_cell:
                    cells.append((open_cell[0], open_cell[1], t.end()))
                    open_cell = None
            elif depth == 0:
                lib_close = t.start()
                break
        elif tok == '"':
            raise KitError(f"{path.name}: unterminated string at line {_line(text, t.start())}")
        elif tok == "/*":
            raise KitError(f"{path.name}: unterminated comment at line {_line(text, t.start())}")
    if lib_close < 0:
        where = (f"cell ({open_cell[0]}) opened at line {_line(text, open_cell[1])}"
                 if open_cell else "the library group")
        raise KitError(f"{path.name}: {where} is not closed before the end of the file "
                       "(truncated or unbalanced braces)")
    rest = _COMMENT.sub("", text[lib_close + 1:])
    if rest.strip():
        raise KitError(f"{path.name}: text after the library group closes at line "
                       f"{_line(text, lib_close)} (unbalanced braces)")
    return _Layout(m.start(1), lib_open, lib_close, tuple(cells))


def _corner_path(corner: str, lib_dir: Path | str | None) -> Path:
    return liberty_path(corner, lib_dir)


def header_text(corner: str, lib_dir: Path | str | None = None) -> str:
    """The `library (...) {` group of the corner's plain file with every `cell` group
    removed, closed with `}`."""
    path = _corner_path(corner, lib_dir)
    text = _text(path)
    lay = _layout(path)
    pieces = [text[lay.lib_start: lay.lib_open + 1]]
    pos = lay.lib_open + 1
    for _, start, end in lay.cells:
        pieces.append(text[pos:start])
        pos = end
    pieces.append(text[pos: lay.lib_close])
    body = "".join(p if p.strip() else "\n" for p in pieces)
    return body.rstrip() + "\n}\n"


def cell_text(corner: str, cell: str, lib_dir: Path | str | None = None) -> str:
    """The text of the one `cell ("NAME") { ... }` group of the corner's plain file."""
    path = _corner_path(corner, lib_dir)
    text = _text(path)
    start, end = _cell_span(path, cell)
    return text[start:end]


def _cell_span(path: Path, cell: str) -> tuple[int, int]:
    return _cell_span_cached(*_stamp(path), cell)


@functools.lru_cache(maxsize=256)
def _cell_span_cached(path_s: str, mtime_ns: int, size: int, cell: str) -> tuple[int, int]:
    text = _text_cached(path_s, mtime_ns, size)
    path = Path(path_s)
    hits = []
    for key in (f'cell ("{cell}")', f"cell ({cell})"):
        pos = text.find(key)
        while pos >= 0:
            if pos == 0 or not (text[pos - 1].isalnum() or text[pos - 1] == "_"):
                hits.append((pos, key))
            pos = text.find(key, pos + len(key))
    if not hits:
        raise KitError(f"{path.name}: no cell group {cell}")
    if len(hits) > 1:
        lines = ", ".join(str(_line(text, p)) for p, _ in hits)
        raise KitError(f"{path.name}: cell {cell} appears {len(hits)} times (lines {lines})")
    start, key = hits[0]
    brace = start + len(key)
    while brace < len(text) and text[brace].isspace():
        brace += 1
    if brace >= len(text) or text[brace] != "{":
        raise KitError(f"{path.name}: cell ({cell}) at line {_line(text, start)} "
                       "is not followed by {")
    end = _close_of(text, brace, f"cell ({cell})", path)
    inner = _COMMENT.sub(" ", text[brace:end])
    nested = _NAMED_CELL.search(inner)
    if nested:
        raise KitError(f"{path.name}: cell ({cell}) at line {_line(text, start)} swallows "
                       f"cell ({nested.group(1)}): unbalanced braces")
    if not _AFTER_CELL.match(text, end):
        raise KitError(f"{path.name}: cell ({cell}) closes at line {_line(text, end)} with "
                       "text after it that is neither a cell group nor the library's end: "
                       "unbalanced braces")
    return start, end


# ---------------------------------------------------------------------------------
# Parsed groups


def _parse(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:  # liberty-parser raises several types, AssertionError too
        raise KitError(f"liberty-parser cannot read {what}: {e}") from e


def header_group(corner: str, lib_dir: Path | str | None = None) -> Group:
    """The corner's header, parsed by liberty-parser."""
    path = _corner_path(corner, lib_dir)
    return _parse(header_text(corner, lib_dir), f"the header of {path.name}")


def cell_group(corner: str, cell: str, lib_dir: Path | str | None = None) -> Group:
    """The corner's `cell` group, parsed by liberty-parser inside a minimal library."""
    path = _corner_path(corner, lib_dir)
    text = cell_text(corner, cell, lib_dir)
    lib = _parse('library ("cut") {\n' + text + "\n}\n", f"cell ({cell}) of {path.name}")
    cells = lib.get_groups("cell")
    if len(cells) != 1 or _str(cells[0].args[0] if cells[0].args else None) != cell:
        raise KitError(f"{path.name}: the text cut for cell ({cell}) holds no single "
                       "cell group of that name")
    return cells[0]


# ---------------------------------------------------------------------------------
# Plain records
#
# Structure only (names, units, thresholds, pins, ff, table index values), never a
# table's values: WOTAU's numbers come from its own ngspice runs.


def _str(v: Any) -> str | None:
    if v is None:
        return None
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, list) and len(v) == 1:
        return _str(v[0])
    return str(v).strip('"')


def _floats(v: Any, what: str) -> tuple[float, ...]:
    """Numbers of an index_N attribute ("1, 2, 3")."""
    s = _str(v)
    try:
        return tuple(float(x) for x in s.replace("\\", " ").split(",") if x.strip())
    except (ValueError, AttributeError) as e:
        raise KitError(f"{what} is {v!r}, not a list of numbers") from e


def _one(group: Group, key: str, where: str) -> Any:
    values = group.get_attributes(key)
    if len(values) > 1:
        raise KitError(f"{where}: {key} appears {len(values)} times")
    return values[0] if values else None


def _float(group: Group, key: str, where: str, required: bool) -> float | None:
    v = _one(group, key, where)
    if v is None:
        if required:
            raise KitError(f"{where}: {key} is missing")
        return None
    try:
        return float(_str(v) if not isinstance(v, (int, float)) else v)
    except (TypeError, ValueError) as e:
        raise KitError(f"{where}: {key} is {v!r}, not a number") from e


def _unit(group: Group, key: str, where: str, required: bool) -> tuple[float, str] | None:
    v = _one(group, key, where)
    if v is None:
        if required:
            raise KitError(f"{where}: {key} is missing")
        return None
    if isinstance(v, list) and len(v) == 2:             # capacitive_load_unit(1, "pf")
        try:
            return float(v[0]), _str(v[1])
        except (TypeError, ValueError) as e:
            raise KitError(f"{where}: {key} is {v!r}") from e
    m = _UNIT.match(_str(v) or "")
    if not m:
        raise KitError(f"{where}: {key} is {v!r}, not a number and a unit")
    return float(m.group(1)), m.group(2)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float          # V
    temperature: float      # C
    tree_type: str | None


@dataclass(frozen=True)
class DriverWaveform:
    """A normalized_driver_waveform group: the shape of the input ramp."""
    template: str
    name: str | None                        # driver_waveform_name
    index_1: tuple[float, ...]              # input_net_transition, time unit
    index_2: tuple[float, ...]              # normalized_voltage
    values: tuple[tuple[float, ...], ...]   # time, time unit


@dataclass(frozen=True)
class TableTemplate:
    name: str
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


def table_templates(group: Group, where: str) -> dict[str, TableTemplate]:
    """The lu_table_template groups of a library group; an index it does not state is ()."""
    templates: dict[str, TableTemplate] = {}
    for t in group.get_groups("lu_table_template"):
        name = _str(t.args[0]) if t.args else ""
        tw = f"{where} lu_table_template ({name})"
        variables, indices = [], []
        for n in (1, 2, 3):
            var = _one(t, f"variable_{n}", tw)
            if var is None:
                break
            variables.append(_str(var))
            idx = _one(t, f"index_{n}", tw)
            indices.append(_floats(idx, f"{tw} index_{n}") if idx is not None else ())
        templates[name] = TableTemplate(name, tuple(variables), tuple(indices))
    return templates


@dataclass(frozen=True)
class HeaderFacts:
    """What a Liberty writer takes from the kit's header. Units are (value, unit);
    thresholds are percent of VDD. An optional fact the header lacks is None."""

    library_name: str
    delay_model: str | None
    time_unit: tuple[float, str]
    voltage_unit: tuple[float, str] | None
    current_unit: tuple[float, str] | None
    pulling_resistance_unit: tuple[float, str] | None
    leakage_power_unit: tuple[float, str] | None
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float | None
    nom_process: float | None
    nom_voltage: float | None
    nom_temperature: float | None
    default_operating_conditions: str | None
    operating_conditions: OperatingConditions
    voltage_map: dict[str, float]
    normalized_driver_waveform: DriverWaveform | None
    lu_table_templates: dict[str, TableTemplate]
    defines: tuple[tuple[str, str, str], ...]   # (attribute, group, type)


def header_facts(corner: str, lib_dir: Path | str | None = None) -> HeaderFacts:
    """The header facts of a shipped corner's plain file."""
    path = _corner_path(corner, lib_dir)
    where = f"{path.name} header"
    g = header_group(corner, lib_dir)

    ocs = g.get_groups("operating_conditions")
    if len(ocs) != 1:
        raise KitError(f"{where}: {len(ocs)} operating_conditions groups, expected 1")
    oc = ocs[0]
    oc_name = _str(oc.args[0]) if oc.args else None
    if oc_name != corner:
        raise KitError(f"{where}: operating_conditions ({oc_name}) is not corner {corner}")
    ocw = f"{where} operating_conditions ({oc_name})"
    conditions = OperatingConditions(
        name=oc_name,
        process=_float(oc, "process", ocw, True),
        voltage=_float(oc, "voltage", ocw, True),
        temperature=_float(oc, "temperature", ocw, True),
        tree_type=_str(_one(oc, "tree_type", ocw)))

    vmap: dict[str, float] = {}
    for v in g.get_attributes("voltage_map"):
        if not isinstance(v, list) or len(v) != 2:
            raise KitError(f"{where}: voltage_map {v!r} is not (name, volts)")
        try:
            vmap[_str(v[0])] = float(v[1])
        except (TypeError, ValueError) as e:
            raise KitError(f"{where}: voltage_map {v!r} is not (name, volts)") from e

    waveform = None
    wfs = g.get_groups("normalized_driver_waveform")
    if len(wfs) > 1:
        raise KitError(f"{where}: {len(wfs)} normalized_driver_waveform groups")
    if wfs:
        wf = wfs[0]
        ww = f"{where} normalized_driver_waveform"
        for key in ("index_1", "index_2", "values"):
            if _one(wf, key, ww) is None:
                raise KitError(f"{ww}: {key} is missing")
        waveform = DriverWaveform(
            template=_str(wf.args[0]) if wf.args else "",
            name=_str(_one(wf, "driver_waveform_name", ww)),
            index_1=_floats(_one(wf, "index_1", ww), f"{ww} index_1"),
            index_2=_floats(_one(wf, "index_2", ww), f"{ww} index_2"),
            values=tuple(_floats(r, f"{ww} values") for r in _one(wf, "values", ww)))

    templates = table_templates(g, where)

    thresholds = {k: _float(g, k, where, True) for k in THRESHOLDS}
    doc = _one(g, "default_operating_conditions", where)
    return HeaderFacts(
        library_name=_str(g.args[0]) if g.args else "",
        delay_model=_str(_one(g, "delay_model", where)),
        time_unit=_unit(g, "time_unit", where, True),
        voltage_unit=_unit(g, "voltage_unit", where, False),
        current_unit=_unit(g, "current_unit", where, False),
        pulling_resistance_unit=_unit(g, "pulling_resistance_unit", where, False),
        leakage_power_unit=_unit(g, "leakage_power_unit", where, False),
        capacitive_load_unit=_unit(g, "capacitive_load_unit", where, True),
        **thresholds,
        slew_derate_from_library=_float(g, "slew_derate_from_library", where, False),
        nom_process=_float(g, "nom_process", where, False),
        nom_voltage=_float(g, "nom_voltage", where, False),
        nom_temperature=_float(g, "nom_temperature", where, False),
        default_operating_conditions=_str(doc),
        operating_conditions=conditions,
        voltage_map=vmap,
        normalized_driver_waveform=waveform,
        lu_table_templates=templates,
        defines=tuple((d.attribute_name, d.group_name, d.attribute_type) for d in g.defines),
    )


@dataclass(frozen=True)
class TableIndex:
    """A timing table's grid: its name (cell_rise, ...), template and index values.
    An index the table group does not state is None: its template's index applies
    (HeaderFacts.lu_table_templates). The table's values are never kept."""
    table: str
    template: str
    index_1: tuple[float, ...] | None
    index_2: tuple[float, ...] | None
    index_3: tuple[float, ...] | None


@dataclass(frozen=True)
class TimingStructure:
    related_pin: str
    timing_type: str | None         # Liberty's absence means combinational
    timing_sense: str | None
    when: str | None
    related_output_pin: str | None
    tables: tuple[TableIndex, ...]
    other_groups: tuple[str, ...]   # subgroups that are not NLDM tables
    other_attributes: dict[str, str]  # e.g. violation_delay_degrade_pct, sim_opt, as text

    @property
    def table_names(self) -> tuple[str, ...]:
        return tuple(t.table for t in self.tables)


@dataclass(frozen=True)
class PinStructure:
    name: str
    direction: str
    function: str | None
    clock: bool
    related_power_pin: str | None
    related_ground_pin: str | None
    nextstate_type: str | None
    power_down_function: str | None
    timing: tuple[TimingStructure, ...]


@dataclass(frozen=True)
class CellStructure:
    """A cell's structure as the kit states it: never its numbers, area aside."""
    name: str
    area: float                        # um^2
    cell_footprint: str | None
    pg_pins: list[dict[str, str]]      # name, pg_type, voltage_name[, related_bias_pin]
    pins: dict[str, PinStructure]      # in the kit's order
    ff: dict[str, Any] | None          # names, clocked_on, next_state, clear, ...
    test_cell: dict[str, Any] | None   # ff and pins (direction, function, signal_type)
    attributes: dict[str, str]         # other cell-level attributes with string values


FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset",
                 "clear_preset_var1", "clear_preset_var2")

#: Cell-level attributes read into named fields or left out on purpose
#: (cell_leakage_power is a kit number).
_CELL_NAMED = {"area", "cell_footprint", "cell_leakage_power"}


def _ff(group: Group, where: str) -> dict[str, Any] | None:
    ffs = group.get_groups("ff")
    if not ffs:
        return None
    if len(ffs) > 1:
        raise KitError(f"{where}: {len(ffs)} ff groups")
    ff = ffs[0]
    out: dict[str, Any] = {"names": tuple(_str(a) for a in ff.args)}
    for key in FF_ATTRIBUTES:
        v = _one(ff, key, f"{where} ff")
        if v is not None:
            out[key] = _str(v)
    return out


def _bool(v: Any, what: str) -> bool:
    s = _str(v)
    if s is None:
        return False
    if s.lower() == "true":
        return True
    if s.lower() == "false":
        return False
    raise KitError(f"{what} is {v!r}, not true or false")


_TIMING_NAMED = {"related_pin", "timing_type", "timing_sense", "when", "related_output_pin"}


def _timing(t: Group, where: str) -> TimingStructure:
    related = _str(_one(t, "related_pin", where))
    if not related:
        raise KitError(f"{where}: a timing group has no related_pin")
    tw = f"{where} timing ({related}, {_str(_one(t, 'timing_type', where))})"
    tables, others = [], []
    for sub in t.groups:
        if sub.group_name not in TABLE_GROUPS:
            others.append(sub.group_name)
            continue
        idx = []
        for n in (1, 2, 3):
            v = _one(sub, f"index_{n}", f"{tw} {sub.group_name}")
            idx.append(_floats(v, f"{tw} {sub.group_name} index_{n}") if v is not None else None)
        tables.append(TableIndex(sub.group_name, _str(sub.args[0]) if sub.args else "", *idx))
    return TimingStructure(
        related_pin=related,
        timing_type=_str(_one(t, "timing_type", tw)),
        timing_sense=_str(_one(t, "timing_sense", tw)),
        when=_str(_one(t, "when", tw)),
        related_output_pin=_str(_one(t, "related_output_pin", tw)),
        tables=tuple(tables),
        other_groups=tuple(others),
        other_attributes={a.name: _str(a.value) for a in t.attributes
                          if a.name not in _TIMING_NAMED})


def cell_structure(corner: str, cell: str, lib_dir: Path | str | None = None) -> CellStructure:
    """The structure of one cell at a shipped corner."""
    path = _corner_path(corner, lib_dir)
    where = f"{path.name} cell ({cell})"
    g = cell_group(corner, cell, lib_dir)

    pg_pins = []
    for p in g.get_groups("pg_pin"):
        name = _str(p.args[0]) if p.args else None
        pw = f"{where} pg_pin ({name})"
        entry = {"name": name}
        for key in ("pg_type", "voltage_name"):
            v = _one(p, key, pw)
            if v is None:
                raise KitError(f"{pw}: {key} is missing")
            entry[key] = _str(v)
        bias = _one(p, "related_bias_pin", pw)
        if bias is not None:
            entry["related_bias_pin"] = _str(bias)
        pg_pins.append(entry)

    pins: dict[str, PinStructure] = {}
    for p in g.get_groups("pin"):
        name = _str(p.args[0]) if p.args else None
        pw = f"{where} pin ({name})"
        direction = _str(_one(p, "direction", pw))
        if not direction:
            raise KitError(f"{pw}: direction is missing")
        if name in pins:
            raise KitError(f"{pw}: pin appears twice")
        pins[name] = PinStructure(
            name=name, direction=direction,
            function=_str(_one(p, "function", pw)),
            clock=_bool(_one(p, "clock", pw), f"{pw} clock"),
            related_power_pin=_str(_one(p, "related_power_pin", pw)),
            related_ground_pin=_str(_one(p, "related_ground_pin", pw)),
            nextstate_type=_str(_one(p, "nextstate_type", pw)),
            power_down_function=_str(_one(p, "power_down_function", pw)),
            timing=tuple(_timing(t, pw) for t in p.get_groups("timing")))
    if not pins:
        raise KitError(f"{where}: no pin groups")

    test_cell = None
    tcs = g.get_groups("test_cell")
    if len(tcs) > 1:
        raise KitError(f"{where}: {len(tcs)} test_cell groups")
    if tcs:
        tcw = f"{where} test_cell"
        tpins = {}
        for p in tcs[0].get_groups("pin"):
            name = _str(p.args[0]) if p.args else None
            tpins[name] = {k: _str(_one(p, k, f"{tcw} pin ({name})"))
                           for k in ("direction", "function", "signal_type")
                           if _one(p, k, f"{tcw} pin ({name})") is not None}
        test_cell = {"ff": _ff(tcs[0], tcw), "pins": tpins}

    attributes = {}
    for a in g.attributes:
        if a.name in _CELL_NAMED or isinstance(a.value, (int, float, list)):
            continue
        attributes[a.name] = _str(a.value)

    return CellStructure(
        name=cell,
        area=_float(g, "area", where, True),
        cell_footprint=_str(_one(g, "cell_footprint", where)),
        pg_pins=pg_pins, pins=pins, ff=_ff(g, where), test_cell=test_cell,
        attributes=attributes)


def clear_caches() -> None:
    """Forget every file text, layout and cell position read so far."""
    _text_cached.cache_clear()
    _layout_cached.cache_clear()
    _cell_span_cached.cache_clear()
