"""Liberty writer."""

from __future__ import annotations

import dataclasses
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import __version__
from .kit import CellStructure, HeaderFacts, PinStructure, TimingStructure

LIBRARY_PREFIX = "wotau_sky130_fd_sc_hd__"

TABLE_NAMES = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint",
)

#: Timing groups that may be written with one of their two constraint tables
PARTIAL_TIMING_TYPES = ("setup_rising", "hold_rising")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

UNITS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit",
)

_PLAIN_NAME = re.compile(r"^[A-Za-z0-9_]+$")

#: Data edges of the metastability constants, and the cell attributes that carry them
META_EDGES = ("rise", "fall")
META_DEFINES = (("wotau_tau_rise", "float"), ("wotau_t0_rise", "float"),
                ("wotau_tau_fall", "float"), ("wotau_t0_fall", "float"),
                ("wotau_tau_fit_rise", "float"), ("wotau_t0_fit_rise", "float"),
                ("wotau_tau_fit_fall", "float"), ("wotau_t0_fit_fall", "float"),
                ("wotau_tau_latch", "float"), ("wotau_tau_slave", "float"),
                ("wotau_condition", "string"))
#: Names of one edge's four figures in EdgeConstants, and the attribute each makes
_EDGE_FIGURES = (("tau", "tau_ps"), ("t0", "t0_ps"), ("tau_fit", "tau_fit_ps"),
                 ("t0_fit", "t0_fit_ps"))
_CONDITION = re.compile(r"^tau and T0 in ps; CLK and D transition (\S+) ps; Q load (\S+) fF"
                        r"(?:; sign-off with CLK held high, or high for (\S+) ps or longer "
                        r"and then low)?$")


class LibertyError(Exception):
    """A library cannot be written from what it was given."""


def _number(value: float) -> str:
    """Ten significant digits, with -0 written as 0."""
    text = format(float(value), ".10g")
    return "0" if text == "-0" else text


def _numbers(values: Iterable[float]) -> str:
    return ", ".join(_number(v) for v in values)


def _finite(values: Iterable[float], what: str) -> tuple[float, ...]:
    try:
        items = list(values)
    except TypeError as e:
        raise LibertyError(f"{what}: {values!r} is not a list of numbers") from e
    out = []
    for v in items:
        try:
            x = float(v)
        except (TypeError, ValueError) as e:
            raise LibertyError(f"{what}: {v!r} is not a number") from e
        if not math.isfinite(x):
            raise LibertyError(f"{what}: holds {x}")
        out.append(x)
    return tuple(out)


# Measured input


@dataclass(frozen=True)
class Table:
    """One NLDM table in library units (ns, pF). values[i][j] belongs to index_1[i]
    and index_2[j]. A one-dimensional table has an empty index_2 and a single row of
    len(index_1) values, as Liberty writes it."""

    name: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self) -> None:
        if self.name not in TABLE_NAMES:
            raise LibertyError(f"table {self.name!r} is not one of {', '.join(TABLE_NAMES)}")
        where = f"table {self.name}"
        index_1 = _finite(self.index_1, f"{where} index_1")
        index_2 = _finite(self.index_2, f"{where} index_2")
        if not index_1:
            raise LibertyError(f"{where}: index_1 is empty")
        for axis, index in (("index_1", index_1), ("index_2", index_2)):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: {axis} {index} does not increase")
        try:
            given = list(self.values)
        except TypeError as e:
            raise LibertyError(f"{where}: values {self.values!r} are not rows") from e
        rows = tuple(_finite(row, f"{where} values row {n}") for n, row in enumerate(given))
        shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            lengths = ", ".join(str(len(row)) for row in rows) or "none"
            raise LibertyError(f"{where}: values have rows of length {lengths} where its "
                               f"indices ask for {shape[0]} rows of {shape[1]}")
        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", rows)

    @property
    def dimensions(self) -> int:
        return 2 if self.index_2 else 1


@dataclass
class Arc:
    """The measured tables of one timing group, found in the kit's cell by pin,
    related pin and timing type."""

    pin: str
    related_pin: str
    timing_type: str | None
    timing_sense: str | None
    tables: list[Table] = field(default_factory=list)


@dataclass(frozen=True)
class EdgeConstants:
    """The sign-off tau and T0 (ps) of one data edge, and the slope fit's."""
    tau_ps: float
    t0_ps: float
    tau_fit_ps: float
    t0_fit_ps: float


@dataclass(frozen=True)
class Metastability:
    """tau and T0 of a cell's fitted data edges ("rise" is D rising), the master latch's
    own tau at its saddle, the CLK and D transition (ps) and the Q load (fF) of the fit,
    and the slave latch's own tau and the shortest CLK high phase (ps) that the sign-off
    constants hold for. A file written before the slave was measured has neither."""
    edges: dict[str, EdgeConstants]
    tau_latch_ps: float
    slew_ps: float
    load_ff: float
    tau_slave_ps: float | None = None
    high_ps: float | None = None

    def __post_init__(self) -> None:
        if not isinstance(self.edges, dict) or not self.edges:
            raise LibertyError(f"metastability of no edge: {self.edges!r}")
        unknown = sorted(set(self.edges) - set(META_EDGES))
        if unknown:
            raise LibertyError(f"metastability edges {unknown} are not among "
                               f"{', '.join(META_EDGES)}")
        for edge, constants in self.edges.items():
            if not isinstance(constants, EdgeConstants):
                raise LibertyError(f"metastability of {edge}: {constants!r} is not tau and T0")
            _positive([getattr(constants, field) for _, field in _EDGE_FIGURES],
                      f"tau and T0 of {edge}")
            if constants.tau_ps < constants.tau_fit_ps:
                raise LibertyError(f"the sign-off tau of {edge}, {constants.tau_ps} ps, is "
                                   f"below the fit's {constants.tau_fit_ps} ps")
        _positive((self.tau_latch_ps,), "tau_latch")
        _positive((self.slew_ps, self.load_ff), "transition and load of the fit")
        if (self.tau_slave_ps is None) != (self.high_ps is None):
            raise LibertyError(f"the slave's tau {self.tau_slave_ps!r} and the high phase "
                               f"{self.high_ps!r} come together")
        if self.tau_slave_ps is not None:
            _positive((self.tau_slave_ps, self.high_ps), "the slave's tau and the high phase")
            for edge, constants in self.edges.items():
                if constants.tau_ps < max(self.tau_latch_ps, self.tau_slave_ps):
                    raise LibertyError(f"the sign-off tau of {edge}, {constants.tau_ps} ps, is "
                                       f"below a latch's own tau")

    def values(self) -> dict[str, float]:
        """Each attribute's value, in the order the writer puts them."""
        figures = {f"wotau_{name}_{edge}": getattr(constants, field)
                   for edge, constants in self.edges.items() for name, field in _EDGE_FIGURES}
        figures["wotau_tau_latch"] = self.tau_latch_ps
        if self.tau_slave_ps is not None:
            figures["wotau_tau_slave"] = self.tau_slave_ps
        return {name: figures[name] for name, _ in META_DEFINES if name in figures}

    @property
    def condition(self) -> str:
        text = (f"tau and T0 in ps; CLK and D transition {_number(self.slew_ps)} ps; "
                f"Q load {_number(self.load_ff)} fF")
        if self.high_ps is not None:
            text += (f"; sign-off with CLK held high, or high for {_number(self.high_ps)} ps "
                     "or longer and then low")
        return text


def _positive(values, what: str) -> None:
    for value in _finite(values, what):
        if value <= 0:
            raise LibertyError(f"{what}: {value} is not above 0")


@dataclass
class MeasuredCell:
    """A cell's measured figures: (rise, fall) capacitance in pF per input pin, its
    arcs, and its metastability constants if any edge was fitted."""

    name: str
    capacitance: dict[str, tuple[float, float]]
    arcs: list[Arc] = field(default_factory=list)
    metastability: Metastability | None = None


# Header


def library_name(corner_name: str) -> str:
    return LIBRARY_PREFIX + corner_name


def header_at_corner(header: HeaderFacts, corner_name: str, voltage: float,
                     temperature: float) -> HeaderFacts:
    """The kit's header facts moved to another corner: its operating conditions,
    nominal voltage and temperature, and every supply that the kit holds at its VDD."""
    kit_vdd = header.operating_conditions.voltage
    supplies = {}
    for name, volts in header.voltage_map.items():
        if volts == 0.0:
            supplies[name] = 0.0
        elif volts == kit_vdd:
            supplies[name] = float(voltage)
        else:
            raise LibertyError(f"voltage_map {name} is {volts} V, neither 0 nor the kit's "
                               f"VDD of {kit_vdd} V, so it has no value at {corner_name}")
    conditions = dataclasses.replace(header.operating_conditions, name=corner_name,
                                     voltage=float(voltage), temperature=float(temperature))
    return dataclasses.replace(
        header, operating_conditions=conditions, voltage_map=supplies,
        nom_voltage=float(voltage), nom_temperature=float(temperature),
        default_operating_conditions=corner_name)


def _unit_text(unit: tuple[float, str]) -> str:
    value, name = unit
    return f"{_number(value)}{name}"


def _check_header(corner_name: str, header: HeaderFacts) -> None:
    conditions = header.operating_conditions
    if conditions.name != corner_name:
        raise LibertyError(f"header facts are for operating conditions {conditions.name}, "
                           f"not corner {corner_name}")
    if header.delay_model != "table_lookup":
        raise LibertyError(f"delay_model is {header.delay_model!r}; the tables written "
                           "are table_lookup")
    if header.default_operating_conditions not in (None, corner_name):
        raise LibertyError(f"default_operating_conditions is "
                           f"{header.default_operating_conditions}, not {corner_name}")
    nominal = (("nom_voltage", header.nom_voltage, conditions.voltage),
               ("nom_temperature", header.nom_temperature, conditions.temperature),
               ("nom_process", header.nom_process, conditions.process))
    for key, value, expected in nominal:
        if value is not None and value != expected:
            raise LibertyError(f"{key} is {value} but operating conditions "
                               f"{corner_name} say {expected}")
    for name, volts in header.voltage_map.items():
        if volts not in (0.0, conditions.voltage):
            raise LibertyError(f"voltage_map {name} is {volts} V, neither 0 nor "
                               f"{corner_name}'s {conditions.voltage} V")


def _header_attributes(corner_name: str, header: HeaderFacts) -> list[Attribute]:
    attrs = [Attribute("delay_model", header.delay_model)]

    # Add units
    for key in UNITS:
        unit = getattr(header, key)
        if unit is not None:
            attrs.append(Attribute(key, EscapedString(_unit_text(unit))))
    load_value, load_unit = header.capacitive_load_unit
    attrs.append(Attribute("capacitive_load_unit", [_number(load_value), load_unit]))

    # Add thresholds and derate
    for key in THRESHOLDS:
        attrs.append(Attribute(key, _number(getattr(header, key))))
    if header.slew_derate_from_library is not None:
        attrs.append(Attribute("slew_derate_from_library",
                               _number(header.slew_derate_from_library)))

    # Add nominal corner
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        value = getattr(header, key)
        if value is not None:
            attrs.append(Attribute(key, _number(value)))
    attrs.append(Attribute("default_operating_conditions", EscapedString(corner_name)))

    # Add supplies
    for name, volts in header.voltage_map.items():
        attrs.append(Attribute("voltage_map", [name, _number(volts)]))
    return attrs


def _operating_conditions(header: HeaderFacts) -> Group:
    conditions = header.operating_conditions
    attrs = [Attribute("process", _number(conditions.process)),
             Attribute("voltage", _number(conditions.voltage)),
             Attribute("temperature", _number(conditions.temperature))]
    if conditions.tree_type is not None:
        attrs.append(Attribute("tree_type", EscapedString(conditions.tree_type)))
    return Group("operating_conditions", [EscapedString(conditions.name)], attrs)


def _template_group(header: HeaderFacts, name: str) -> Group:
    template = header.lu_table_templates.get(name)
    if template is None:
        raise LibertyError(f"lu_table_template {name} is not in the kit's header")
    attrs = [Attribute(f"variable_{n}", variable)
             for n, variable in enumerate(template.variables, start=1)]
    return Group("lu_table_template", [EscapedString(name)], attrs)


def _driver_waveform(header: HeaderFacts) -> Group:
    waveform = header.normalized_driver_waveform
    attrs = []
    if waveform.name is not None:
        attrs.append(Attribute("driver_waveform_name", EscapedString(waveform.name)))
    attrs.append(Attribute("index_1", [EscapedString(_numbers(waveform.index_1))]))
    attrs.append(Attribute("index_2", [EscapedString(_numbers(waveform.index_2))]))
    attrs.append(Attribute("values", [EscapedString(_numbers(row)) for row in waveform.values]))
    return Group("normalized_driver_waveform", [EscapedString(waveform.template)], attrs)


# Cells


def _kit_groups(pin: PinStructure) -> dict[tuple[str, str | None], list[int]]:
    keys: dict[tuple[str, str | None], list[int]] = {}
    for n, timing in enumerate(pin.timing):
        keys.setdefault((timing.related_pin, timing.timing_type), []).append(n)
    return keys


def _match_arcs(structure: CellStructure, measured: MeasuredCell) -> dict[tuple[str, int], Arc]:
    """Each measured arc against the one kit timing group it belongs to."""
    where = f"cell {structure.name}"
    matched: dict[tuple[str, int], Arc] = {}
    for arc in measured.arcs:
        what = f"{where} arc {arc.pin}-{arc.related_pin} {arc.timing_type}"
        pin = structure.pins.get(arc.pin)
        if pin is None:
            raise LibertyError(f"{what}: the kit's cell has no pin {arc.pin}")
        hits = _kit_groups(pin).get((arc.related_pin, arc.timing_type), [])
        if not hits:
            raise LibertyError(f"{what}: the kit's pin {arc.pin} has no such timing group")
        if len(hits) > 1:
            raise LibertyError(f"{what}: the kit's pin {arc.pin} has {len(hits)} such timing "
                               "groups, which an arc cannot tell apart")
        key = (arc.pin, hits[0])
        if key in matched:
            raise LibertyError(f"{what}: measured twice")
        matched[key] = arc
    return matched


def _table_group(table: Table, template_name: str, header: HeaderFacts, what: str) -> Group:
    template = header.lu_table_templates.get(template_name)
    if template is None:
        raise LibertyError(f"{what}: lu_table_template {template_name} is not in the "
                           "kit's header")
    if len(template.variables) != table.dimensions:
        raise LibertyError(f"{what}: template {template_name} has "
                           f"{len(template.variables)} variables but the table has "
                           f"{table.dimensions} dimensions")
    attrs = [Attribute("index_1", [EscapedString(_numbers(table.index_1))])]
    if table.index_2:
        attrs.append(Attribute("index_2", [EscapedString(_numbers(table.index_2))]))
    attrs.append(Attribute("values", [EscapedString(_numbers(row)) for row in table.values]))
    return Group(table.name, [EscapedString(template_name)], attrs)


def _timing_group(kit_timing: TimingStructure, arc: Arc, header: HeaderFacts,
                  what: str, templates: set[str]) -> Group:
    if arc.timing_sense is not None and arc.timing_sense != kit_timing.timing_sense:
        raise LibertyError(f"{what}: measured as {arc.timing_sense} but the kit's timing "
                           f"group is {kit_timing.timing_sense}")
    tables: dict[str, Table] = {}
    for table in arc.tables:
        if not isinstance(table, Table):
            raise LibertyError(f"{what}: {table!r} is not a Table")
        if table.name in tables:
            raise LibertyError(f"{what}: table {table.name} given twice")
        tables[table.name] = table
    kit_tables = kit_timing.table_names
    missing = [name for name in kit_tables if name not in tables]
    extra = [name for name in tables if name not in kit_tables]

    # A constraint group may lose one data edge's table to a search that missed
    if (kit_timing.timing_type in PARTIAL_TIMING_TYPES and tables and not extra
            and all(name in CONSTRAINT_TABLES for name in missing)):
        missing = []
    if missing or extra:
        raise LibertyError(f"{what}: the kit's timing group holds {', '.join(kit_tables)}; "
                           f"missing {', '.join(missing) or 'none'}, not in the kit "
                           f"{', '.join(extra) or 'none'}")

    attrs = [Attribute("related_pin", EscapedString(kit_timing.related_pin))]
    if kit_timing.related_output_pin is not None:
        attrs.append(Attribute("related_output_pin",
                               EscapedString(kit_timing.related_output_pin)))
    if kit_timing.timing_type is not None:
        attrs.append(Attribute("timing_type", kit_timing.timing_type))
    if kit_timing.timing_sense is not None:
        attrs.append(Attribute("timing_sense", kit_timing.timing_sense))
    if kit_timing.when is not None:
        attrs.append(Attribute("when", EscapedString(kit_timing.when)))

    groups = []
    for index in kit_timing.tables:
        if index.table not in tables:
            continue
        groups.append(_table_group(tables[index.table], index.template, header,
                                   f"{what} {index.table}"))
        templates.add(index.template)
    return Group("timing", [], attrs, groups)


def _capacitance(measured: MeasuredCell, pin: str, where: str) -> tuple[float, float]:
    if pin not in measured.capacitance:
        raise LibertyError(f"{where}: input pin {pin} has no measured capacitance")
    pair = _finite(measured.capacitance[pin], f"{where} capacitance of {pin}")
    if len(pair) != 2:
        raise LibertyError(f"{where}: capacitance of {pin} is {pair!r}, not (rise, fall)")
    rise, fall = pair
    if rise <= 0 or fall <= 0:
        raise LibertyError(f"{where}: capacitance of {pin} is {pair!r}; both must be positive")
    return rise, fall


def _pin_group(pin: PinStructure, measured: MeasuredCell, arcs: dict[tuple[str, int], Arc],
               header: HeaderFacts, where: str, templates: set[str]) -> Group:
    attrs = [Attribute("direction", EscapedString(pin.direction))]
    if pin.direction in ("input", "inout"):
        rise, fall = _capacitance(measured, pin.name, where)
        attrs += [Attribute("capacitance", _number((rise + fall) / 2)),
                  Attribute("rise_capacitance", _number(rise)),
                  Attribute("fall_capacitance", _number(fall))]
    if pin.clock:
        attrs.append(Attribute("clock", "true"))
    if pin.function is not None:
        attrs.append(Attribute("function", EscapedString(pin.function)))
    if pin.related_power_pin is not None:
        attrs.append(Attribute("related_power_pin", EscapedString(pin.related_power_pin)))
    if pin.related_ground_pin is not None:
        attrs.append(Attribute("related_ground_pin", EscapedString(pin.related_ground_pin)))

    groups = []
    for n, timing in enumerate(pin.timing):
        arc = arcs.get((pin.name, n))
        if arc is None:
            continue
        what = f"{where} pin {pin.name} timing {timing.related_pin} {timing.timing_type}"
        groups.append(_timing_group(timing, arc, header, what, templates))
    return Group("pin", [EscapedString(pin.name)], attrs, groups)


def _cell_group(structure: CellStructure, measured: MeasuredCell, header: HeaderFacts,
                templates: set[str]) -> Group:
    where = f"cell {structure.name}"
    if measured.name != structure.name:
        raise LibertyError(f"{where}: measured figures are for {measured.name}")
    unknown = sorted(set(measured.capacitance) - {
        p.name for p in structure.pins.values() if p.direction in ("input", "inout")})
    if unknown:
        raise LibertyError(f"{where}: capacitance given for {', '.join(unknown)}, "
                           "which the kit's cell has as no input pin")
    arcs = _match_arcs(structure, measured)

    attrs = [Attribute("area", _number(structure.area))]
    if structure.cell_footprint is not None:
        attrs.append(Attribute("cell_footprint", EscapedString(structure.cell_footprint)))

    # Refuse a driver waveform name that the header does not define, because tools
    # would then drive the cell with a ramp of unknown shape.
    waveform = header.normalized_driver_waveform
    for key in ("driver_waveform_rise", "driver_waveform_fall"):
        name = structure.attributes.get(key)
        if name is None:
            continue
        if waveform is None or waveform.name != name:
            raise LibertyError(f"{where}: {key} names waveform {name}, which the header "
                               "does not hold")
        attrs.append(Attribute(key, EscapedString(name)))

    # Add the metastability constants of the fitted edges
    if measured.metastability is not None:
        meta = measured.metastability
        if not isinstance(meta, Metastability):
            raise LibertyError(f"{where}: {meta!r} is not a Metastability")
        attrs += [Attribute(name, _number(value)) for name, value in meta.values().items()]
        attrs.append(Attribute("wotau_condition", EscapedString(meta.condition)))

    groups = []
    if structure.ff is not None:
        ff = structure.ff
        ff_attrs = [Attribute(key, EscapedString(ff[key]))
                    for key in ("clocked_on", "next_state", "clear", "preset",
                                "clear_preset_var1", "clear_preset_var2") if key in ff]
        groups.append(Group("ff", [EscapedString(n) for n in ff["names"]], ff_attrs))

    for pg in structure.pg_pins:
        if pg["voltage_name"] not in header.voltage_map:
            raise LibertyError(f"{where}: pg_pin {pg['name']} is on supply "
                               f"{pg['voltage_name']}, which voltage_map lacks")
        pg_attrs = [Attribute("pg_type", pg["pg_type"]),
                    Attribute("voltage_name", EscapedString(pg["voltage_name"]))]
        if "related_bias_pin" in pg:
            pg_attrs.append(Attribute("related_bias_pin", EscapedString(pg["related_bias_pin"])))
        groups.append(Group("pg_pin", [EscapedString(pg["name"])], pg_attrs))

    for pin in structure.pins.values():
        groups.append(_pin_group(pin, measured, arcs, header, where, templates))
    return Group("cell", [EscapedString(structure.name)], attrs, groups)


# Library


def library_group(corner_name: str, header: HeaderFacts,
                  cells: Sequence[tuple[CellStructure, MeasuredCell]],
                  more_templates: Iterable[str] = ()) -> Group:
    """The corner's library as a liberty-parser group tree. more_templates names table
    templates that cells written elsewhere need."""
    if not _PLAIN_NAME.match(corner_name or ""):
        raise LibertyError(f"corner name {corner_name!r} is not a plain name")
    _check_header(corner_name, header)
    if not cells:
        raise LibertyError(f"no cells to write at {corner_name}")
    names = [structure.name for structure, _ in cells]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise LibertyError(f"cell(s) given twice: {', '.join(twice)}")

    templates: set[str] = set(more_templates)
    cell_groups = [_cell_group(structure, measured, header, templates)
                   for structure, measured in cells]
    defines = any(measured.metastability is not None for _, measured in cells)
    return _library(corner_name, header, templates, cell_groups, defines)


def _define_attributes() -> list[Attribute]:
    return [Attribute("define", [name, "cell", kind]) for name, kind in META_DEFINES]


def _library(corner_name: str, header: HeaderFacts, templates: set[str],
             cell_groups: list[Group], defines: bool = False) -> Group:
    attrs = _header_attributes(corner_name, header)
    if defines:
        attrs += _define_attributes()
    groups = [_operating_conditions(header)]
    if header.normalized_driver_waveform is not None:
        templates = templates | {header.normalized_driver_waveform.template}
    groups += [_template_group(header, name) for name in sorted(templates)]
    if header.normalized_driver_waveform is not None:
        groups.append(_driver_waveform(header))
    groups += cell_groups
    return Group("library", [EscapedString(library_name(corner_name))], attrs, groups)


def library_header(corner_name: str, header: HeaderFacts) -> str:
    """The library group up to its first cell as the writer puts it, table templates
    left out: the part that a file must share to keep its cells."""
    if not _PLAIN_NAME.match(corner_name or ""):
        raise LibertyError(f"corner name {corner_name!r} is not a plain name")
    _check_header(corner_name, header)
    text = str(_library(corner_name, header, set(), []))

    # Cut the library's closing brace, where the first cell would start
    return _TEMPLATE_GROUP.sub("", text[:text.rindex("}")])


def write_library(corner_name: str, header: HeaderFacts,
                  cells: list[tuple[CellStructure, MeasuredCell]], generator: str,
                  kept: "Kept | None" = None, measured_by: str | None = None) -> str:
    """The corner's Liberty text. generator is the command that made it; kept holds
    cells of an earlier file that are written again unchanged; measured_by names the
    earlier file's own lines where every table is taken from it."""
    if not generator or "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator {generator!r} cannot go in a one-line comment")
    if measured_by is not None and (not measured_by or "*/" in measured_by or "\n" in measured_by):
        raise LibertyError(f"measured_by {measured_by!r} cannot go in a one-line comment")
    templates = kept.templates if kept else ()
    tree = library_group(corner_name, header, cells, templates)
    first = f"/* Generated by {generator} (wotau {__version__}); do not edit */"
    if measured_by is not None:
        first += f"\n/* {MEASURED_BY}{measured_by} */"
    text = first + "\n" + str(tree) + "\n"
    if kept and kept.cells:
        text = kept.merged(text)
    return text


def write_library_file(path: Path | str, corner_name: str, header: HeaderFacts,
                       cells: list[tuple[CellStructure, MeasuredCell]],
                       generator: str, kept: "Kept | None" = None,
                       measured_by: str | None = None) -> Path:
    """Write the corner's Liberty to path, replacing any earlier file whole."""
    path = Path(path)
    text = write_library(corner_name, header, cells, generator, kept, measured_by)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return path


# Cells kept from an earlier file

_CELL_OPEN = re.compile(r'^  cell \("([^"]+)"\) \{$', re.M)
_TEMPLATE_USE = re.compile(r'^\s+(?:cell_rise|cell_fall|rise_transition|fall_transition|'
                           r'rise_constraint|fall_constraint) \("([^"]+)"\) \{$', re.M)
_TEMPLATE_GROUP = re.compile(r'^  lu_table_template \("[^"]+"\) \{\n(?:    .*\n)*  \}\n', re.M)
_DEFINE_LINE = re.compile(r"^  define \(wotau_\w+, cell, \w+\);\n", re.M)
_META_LINE = re.compile(r"^    wotau_(?:tau|t0)_(?:fit_)?(?:rise|fall) : ", re.M)
_LIBRARY_GROUP = re.compile(r"^  \w+ \(.*\) \{$", re.M)


def _written_by_wotau(text: str) -> bool:
    first = text.split("\n", 1)[0]
    return first.startswith("/* Generated by ") and "(wotau " in first


def _cells(text: str, what: str) -> dict[str, tuple[int, int]]:
    """Spans of the cell groups of a file this writer made, by cell name."""
    spans = {}
    for m in _CELL_OPEN.finditer(text):
        end = text.find("\n  }\n", m.end())
        if end < 0:
            raise LibertyError(f"{what}: cell {m[1]} is not closed")
        if m[1] in spans:
            raise LibertyError(f"{what}: cell {m[1]} appears twice")
        spans[m[1]] = (m.start(), end + len("\n  }\n"))
    return spans


#: Comment lines that the writer itself puts above the library group
MEASURED_BY = "Tables and figures as measured for an earlier file, which said: "
_OWN_LINE = re.compile(r"/\* (?:Generated by |Kept unchanged from an earlier file: |"
                       + re.escape(MEASURED_BY) + r").*\*/\n")


def measured_by(text: str) -> str:
    """What a file written again from this one says of where its tables were measured:
    this file's own measured-by line where it has one, else its own first lines."""
    own = []
    for line in text.split("\n")[:3]:
        if line.startswith(f"/* {MEASURED_BY}"):
            return line[len(f"/* {MEASURED_BY}"):-len(" */")]
        if line.startswith(("/* Generated by ", "/* Kept unchanged ")):
            own.append(line[len("/* "):-len(" */")])
    if not own:
        raise LibertyError("the earlier file has no line saying what wrote it")
    return " ".join(own)
_HEADER_DIFFERS = ("the library header differs from the earlier file's, so its cells cannot "
                   "be kept; characterise every cell")


def _header(text: str, spans) -> str:
    """The library group up to its first cell, without the writer's own comment lines
    and the table templates."""
    start = min((a for a, _ in spans.values()), default=len(text))
    body = text[:start]
    while (own := _OWN_LINE.match(body)) is not None:
        body = body[own.end():]
    return _DEFINE_LINE.sub("", _TEMPLATE_GROUP.sub("", body))


def _with_defines(text: str) -> str:
    """Text whose library declares the metastability attributes exactly when a cell
    carries one."""
    spans = _cells(text, "the new library")
    start = min((a for a, _ in spans.values()), default=len(text))
    head = _DEFINE_LINE.sub("", text[:start])
    if _META_LINE.search(text, start):
        lines = "".join(f"  {attribute.name} ({', '.join(attribute.value)});\n"
                        for attribute in _define_attributes())
        first_group = _LIBRARY_GROUP.search(head)
        if first_group is None:
            raise LibertyError("the new library has no group to put the defines before")
        head = head[:first_group.start()] + lines + head[first_group.start():]
    return head + text[start:]


@dataclass
class Kept:
    """Cell groups of an earlier Liberty file of the same corner, kept as they stand."""
    order: tuple[str, ...]
    cells: dict[str, str]
    templates: tuple[str, ...]
    header: str
    origin: str

    @classmethod
    def read(cls, path: Path | str, remade: Iterable[str], order: Sequence[str]) -> "Kept":
        """The cells of path that are not remade; order is the cells' order in a file."""
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise LibertyError(f"cannot read {path} to keep its other cells: {error}") from None
        lines = text.split("\n", 2)
        if not _written_by_wotau(text):
            raise LibertyError(f"{path} was not written by wotau, so its cells cannot be kept")
        origin = " ".join(line.strip("/* ") for line in lines[:2]
                          if line.startswith(("/* Generated by ", "/* Kept unchanged ")))
        spans = _cells(text, str(path))
        unknown = sorted(set(spans) - set(order))
        if unknown:
            raise LibertyError(f"{path} holds cells {unknown} outside {list(order)}")
        remade = set(remade)
        cells = {name: text[a:b] for name, (a, b) in spans.items() if name not in remade}
        templates = sorted({t for body in cells.values() for t in _TEMPLATE_USE.findall(body)})
        return cls(tuple(order), cells, tuple(templates), _header(text, spans), origin)

    def check_header(self, corner_name: str, header: HeaderFacts) -> None:
        """Refuse to keep cells under a header other than the one the writer will write."""
        if self.cells and library_header(corner_name, header) != self.header:
            raise LibertyError(_HEADER_DIFFERS)

    def merged(self, text: str) -> str:
        """The newly written text with the kept cells put back in order."""
        spans = _cells(text, "the new library")
        header = _header(text, spans)
        if header != self.header:
            raise LibertyError(_HEADER_DIFFERS)
        twice = sorted(set(spans) & set(self.cells))
        if twice:
            raise LibertyError(f"cells {twice} are both kept and written anew")
        groups = {name: text[a:b] for name, (a, b) in spans.items()}
        groups.update(self.cells)
        start = min(a for a, _ in spans.values())
        end = max(b for _, b in spans.values())
        body = "".join(groups[name] for name in self.order if name in groups)
        note = (f"/* Kept unchanged from an earlier file: {', '.join(sorted(self.cells))}; "
                f"that file said: {self.origin} */")
        first, rest = text[:start].split("\n", 1)

        # Declare the attributes again, since a kept cell may carry them alone
        return _with_defines(first + "\n" + note + "\n" + rest + body + text[end:])


# Measured figures of a written file


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def _name(group: Group, what: str) -> str:
    if len(group.args) != 1:
        raise LibertyError(f"{what}: a {group.group_name} group without one name")
    return _text(group.args[0])


def _one(group: Group, key: str, what: str):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise LibertyError(f"{what}: {len(found)} {key} attributes where one was expected")
    return found[0]


def _row(value, what: str) -> tuple[float, ...]:
    if isinstance(value, list):
        if len(value) != 1:
            raise LibertyError(f"{what}: {len(value)} rows where one was expected")
        value = value[0]
    text = _text(value)
    try:
        return tuple(float(x) for x in text.split(","))
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a list of numbers") from None


def read_table(group: Group, what: str) -> Table:
    """One table group of a parsed Liberty, as wotau writes it."""
    what = f"{what} {group.group_name}"
    if group.group_name not in TABLE_NAMES:
        raise LibertyError(f"{what}: not a table that wotau writes")
    index_2 = group.get_attributes("index_2")
    if len(index_2) > 1:
        raise LibertyError(f"{what}: {len(index_2)} index_2 attributes")
    index_1 = _row(_one(group, "index_1", what), what)
    index_2 = _row(index_2[0], what) if index_2 else ()
    rows = _one(group, "values", what)
    values = [_row(row, what) for row in (rows if isinstance(rows, list) else [rows])]
    try:
        return Table(group.group_name, index_1, index_2, values)
    except LibertyError as error:
        raise LibertyError(f"{what}: {error}") from None


def _read_arc(pin: str, group: Group, what: str) -> Arc:
    related = _text(_one(group, "related_pin", what))
    kinds = group.get_attributes("timing_type")
    senses = group.get_attributes("timing_sense")
    if len(kinds) > 1 or len(senses) > 1:
        raise LibertyError(f"{what}: a timing group has more than one type or sense")
    kind = _text(kinds[0]) if kinds else None
    where = f"{what} timing {related} {kind}"
    tables = [read_table(table, where) for table in group.groups]
    if not tables:
        raise LibertyError(f"{where}: holds no table")
    return Arc(pin, related, kind, _text(senses[0]) if senses else None, tables)


def _read_cell(group: Group, where: str) -> MeasuredCell:
    name = _name(group, where)
    capacitance: dict[str, tuple[float, float]] = {}
    arcs: list[Arc] = []
    seen: set[str] = set()
    for pin in group.get_groups("pin"):
        pin_name = _name(pin, f"{where}: cell {name}")
        what = f"{where}: cell {name} pin {pin_name}"
        if pin_name in seen:
            raise LibertyError(f"{what}: the pin appears twice")
        seen.add(pin_name)

        # Read an input's capacitance as the writer puts it
        if _text(_one(pin, "direction", what)) in ("input", "inout"):
            try:
                capacitance[pin_name] = tuple(
                    float(_text(_one(pin, key, what)))
                    for key in ("rise_capacitance", "fall_capacitance"))
            except ValueError:
                raise LibertyError(f"{what}: a pin capacitance is not a number") from None

        arcs += [_read_arc(pin_name, timing, what) for timing in pin.get_groups("timing")]
    metastability = _read_metastability(group, f"{where}: cell {name}")
    return MeasuredCell(name, capacitance, arcs, metastability)


def _read_metastability(group: Group, what: str) -> Metastability | None:
    """The metastability attributes of a cell group as the writer puts them."""
    values = {}
    for name, kind in META_DEFINES:
        found = group.get_attributes(name)
        if len(found) > 1:
            raise LibertyError(f"{what}: {len(found)} {name} attributes")
        if found and kind == "float":
            text = _text(found[0])
            try:
                values[name] = float(text)
            except ValueError:
                raise LibertyError(f"{what}: {name} {text!r} is not a number") from None
        elif found:
            values[name] = _text(found[0])
    if not values:
        return None

    # Gather each edge's four figures and read the condition back
    edges = {}
    for edge in META_EDGES:
        names = [f"wotau_{name}_{edge}" for name, _ in _EDGE_FIGURES]
        given = [values.get(name) for name in names]
        if any(value is None for value in given) and any(value is not None for value in given):
            raise LibertyError(f"{what}: {', '.join(names)} are not given together")
        if given[0] is not None:
            edges[edge] = EdgeConstants(*given)
    condition = values.get("wotau_condition")
    match = _CONDITION.match(condition or "")
    tau_latch = values.get("wotau_tau_latch")
    if not edges or match is None or tau_latch is None:
        raise LibertyError(f"{what}: wotau_condition {condition!r}, wotau_tau_latch "
                           f"{tau_latch!r} and {len(edges)} fitted edge(s); a cell carries "
                           "all three or none, and the condition reads 'tau and T0 in ps; "
                           "CLK and D transition <slew> ps; Q load <load> fF'")
    tau_slave = values.get("wotau_tau_slave")
    if (tau_slave is None) != (match[3] is None):
        raise LibertyError(f"{what}: wotau_tau_slave {tau_slave!r} and the condition's high "
                           f"phase {match[3]!r} are not given together")
    try:
        return Metastability(edges, tau_latch, float(match[1]), float(match[2]), tau_slave,
                             None if match[3] is None else float(match[3]))
    except (ValueError, LibertyError) as error:
        raise LibertyError(f"{what}: {error}") from None


def metastability_changes(cell: str, old: Metastability | None,
                          new: Metastability | None) -> list[str]:
    """One line for each attribute whose written value differs between old and new."""
    def written(meta: Metastability | None) -> dict[str, str]:
        if meta is None:
            return {}
        out = {name: _number(value) for name, value in meta.values().items()}
        out["wotau_condition"] = f'"{meta.condition}"'
        return out

    before, after = written(old), written(new)
    return [f"{cell} {name}: {before.get(name, 'none')} becomes {after.get(name, 'none')}"
            for name, _ in META_DEFINES if before.get(name) != after.get(name)]


def read_measured(path: Path | str, corner_name: str, known: Sequence[str]) -> list[MeasuredCell]:
    """The measured figures of every cell of a corner's Liberty that wotau wrote, in the
    file's order. known names the cells the file may hold."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    if not _written_by_wotau(text):
        raise LibertyError(f"{path} was not written by wotau, so its figures cannot be read")

    # Flatten the parser's message, which can span lines
    try:
        library = parse_liberty(text)
    except Exception as error:
        message = " ".join(str(error).split())
        raise LibertyError(f"liberty-parser cannot read {path}: {message}") from None

    # Check the library and its cells
    name = _name(library, str(path))
    if library.group_name != "library" or name != library_name(corner_name):
        raise LibertyError(f"{path} holds library {name}, not {library_name(corner_name)}")
    groups = library.get_groups("cell")
    names = [_name(group, str(path)) for group in groups]
    if not names:
        raise LibertyError(f"{path} holds no cell")
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise LibertyError(f"{path} holds cells {unknown} outside {list(known)}")
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise LibertyError(f"{path} holds cells {twice} twice")
    return [_read_cell(group, str(path)) for group in groups]
