"""Corners, new and shipped."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, kit

#: A corner name or value that cannot be used. kit.py parses and formats the names.
CornerError = kit.CornerNameError

#: The corners that WOTAU characterises where the kit ships no Liberty
PROJECT_CORNERS = ("ss_125C_1v62", "tt_125C_1v80", "tt_n40C_1v80")

#: Temperatures a new corner may take (C)
NEW_TEMP_RANGE_C = (-40.0, 125.0)

#: A new corner's VDD and temperature are a shipped file's pair when both lie this close
#: (a Liberty file states its voltage to the millivolt or finer).
SAME_VDD_V = 0.0005
SAME_TEMP_C = 0.5

#: Deck windows (clock periods, settle and gap times) were sized at tt_025C_1v80, whose
#: driver waveform reaches this input transition (ns); a corner whose kit index reaches
#: further stretches them by the same share.
REFERENCE_TRANSITION_NS = 1.5


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float  # V
    temp: float  # C
    #: Share by which the decks stretch their windows at this corner
    time_scale: float = 1.0

    @property
    def name(self) -> str:
        return kit.format_corner_name(self.process, self.vdd, self.temp)

    def model_header(self, pdk_root: str | Path | None = None) -> str:
        return model_header(self, pdk_root)


def parse_name(name: str) -> Corner:
    """``tt_025C_1v80`` -> Corner('tt', 1.80, 25.0)."""
    return Corner(*kit.parse_corner_name(name))


def same_pair(shipped: kit.ShippedCorner, vdd: float, temp: float) -> bool:
    return abs(shipped.vdd - vdd) <= SAME_VDD_V and abs(shipped.temp - temp) <= SAME_TEMP_C


def check_new(process: str, vdd: float, temp: float, shipped: list[kit.ShippedCorner]) -> None:
    """Refuse a new corner: an unknown process, a temperature outside -40 to 125 C, or a
    (VDD, temperature) pair that a shipped file has."""
    if process not in kit.PROCESSES:
        raise CornerError(f"unknown process {process!r}; the kit has {', '.join(kit.PROCESSES)}")
    low, high = NEW_TEMP_RANGE_C
    if not low <= temp <= high:
        raise CornerError(f"a new corner's temperature must lie within {low:g} to {high:g} C, "
                          f"not {temp:g} C")
    for c in shipped:
        if same_pair(c, vdd, temp):
            raise CornerError(f"{vdd:g} V at {temp:g} C is shipped: {c.path.name} has it, so it "
                              "is no new corner")


def nearest_shipped(process: str, vdd: float, temp: float,
                    shipped: list[kit.ShippedCorner]) -> kit.ShippedCorner:
    """The shipped corner of the same process nearest in VDD, then in temperature, then
    first by name."""
    same = [c for c in shipped if c.process == process]
    if not same:
        raise CornerError(f"the kit ships no {process} corner to take a header from")
    return min(same, key=lambda c: (round(abs(c.vdd - vdd), 6), round(abs(c.temp - temp), 6), c.name))


def time_scale(header: kit.HeaderFacts) -> float:
    """How far a corner's decks stretch their windows: its driver waveform's largest input
    transition over tt_025C_1v80's, and never less than 1."""
    waveform = header.normalized_driver_waveform
    if waveform is None or not waveform.index_1:
        raise CornerError(f"{header.library_name}: the header has no driver waveform, whose "
                          "input transitions size the decks' windows")
    return max(1.0, max(waveform.index_1) / REFERENCE_TRANSITION_NS)


@dataclass(frozen=True)
class Setup:
    """What characterising a corner takes from the kit: the corner with its deck time
    scale, the shipped corner whose header and index values it uses, and the header facts
    moved to this corner's VDD and temperature."""
    corner: Corner
    source: str
    header: kit.HeaderFacts
    lib_dir: Path | None = None

    @property
    def new(self) -> bool:
        return self.source != self.corner.name

    def structure(self, cell: str) -> kit.CellStructure:
        """The cell's pins, function and arcs with the source corner's index values."""
        return kit.cell_structure(self.source, cell, self.lib_dir)


def setup(name: str, lib_dir: Path | str | None = None) -> Setup:
    """The set-up of a shipped corner or of a new one that passes check_new."""
    from .liberty import header_at_corner

    corner = parse_name(name)
    shipped = kit.shipped_corners(lib_dir)
    lib_dir = Path(lib_dir) if lib_dir is not None else None
    if any(c.name == corner.name for c in shipped):
        header = kit.header_facts(corner.name, lib_dir)
        source = corner.name
    else:
        check_new(corner.process, corner.vdd, corner.temp, shipped)
        source = nearest_shipped(corner.process, corner.vdd, corner.temp, shipped).name
        header = header_at_corner(kit.header_facts(source, lib_dir), corner.name,
                                  corner.vdd, corner.temp)
    corner = dataclasses.replace(corner, time_scale=time_scale(header))
    return Setup(corner, source, header, lib_dir)


def describe_new(name: str, lib_dir: Path | str | None = None) -> str:
    """What `wotau corners --new` prints for a name that passes."""
    s = setup(name, lib_dir)
    c = s.corner
    if not s.new:
        # a shipped name is refused by the same rule, which names its file
        check_new(c.process, c.vdd, c.temp, kit.shipped_corners(lib_dir))
    return (f"{c.name}: new corner, process {c.process}, {c.vdd:.2f} V, {c.temp:g} C; header "
            f"and index values from {s.source} ({kit.liberty_path(s.source, lib_dir).name}); "
            f"deck windows x{c.time_scale:.3g}\n")


def list_text(lib_dir: Path | str | None = None, lib_root: Path | None = None) -> str:
    """The shipped corners beside the project's new ones, for `wotau corners`."""
    from .liberty import library_name

    shipped = kit.list_corners_text(lib_dir).rstrip("\n").splitlines()
    rows = [("new corner", "process", "VDD V", "temperature C", "header from", "Liberty")]
    folder = Path(lib_root or ROOT / "lib")
    for name in PROJECT_CORNERS:
        s = setup(name, lib_dir)
        path = folder / f"{library_name(name)}.lib"
        rows.append((name, s.corner.process, f"{s.corner.vdd:.2f}", f"{s.corner.temp:g}",
                     s.source, f"lib/{path.name}" if path.is_file() else "not written"))
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    new = ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]
    new.insert(1, "  ".join("-" * w for w in widths))
    width = max(len(line) for line in shipped)
    lines = [f"{'shipped by the kit'.ljust(width)}    new in WOTAU"]
    for i in range(max(len(shipped), len(new))):
        left = shipped[i] if i < len(shipped) else ""
        right = new[i] if i < len(new) else ""
        lines.append(f"{left.ljust(width)}    {right}".rstrip())
    return "\n".join(lines) + "\n"


def model_header(corner: Corner, pdk_root_: str | Path | None = None) -> str:
    """The ngspice model header for a corner: explicit includes, .temp, .param vdd."""
    comb = kit.combined_dir(pdk_root_)
    p = corner.process
    # Explicit includes rather than `.lib sky130.lib.spice tt`: the same devices,
    # parsed in 0.3 s instead of 5 s.
    files = [
        f"continuous/parameters_fet_{p}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{p}.spice",
        f"corners/{p}/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    lines = [f"* model header for {corner.name}: sky130A libs.tech/combined, process {p}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in files:
        path = comb / f
        if not path.is_file():
            raise CornerError(f"model file missing: {path}")
        lines.append(f'.include "{path}"')
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"
