"""Input pin capacitance."""

from __future__ import annotations

from pathlib import Path

from . import ROOT
from .corner import Corner, parse_name
from .ngspice import Job, Result, SimulationError, render, run_job

SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")

#: Time after a ramp ends for the cell's internal nodes to settle (ns) at tt_025C_1v80,
#: stretched by the corner's time scale. Charge that flows back through the pin while
#: the latches switch is part of the pin's capacitance.
SETTLE_NS = 2.0

#: Time a window opens before its ramp starts (ns).
LEAD_NS = 0.1

#: Edges of a measured pin within its slot: two priming edges, then the measured two.
EDGES_PER_SLOT = 4


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of ``cell`` in the order of its .subckt line in the netlist file."""
    lines: list[str] = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [f for f in fields[2:] if "=" not in f]
    raise SimulationError(f"{netlist}: no .subckt {cell} line")


def _check_inputs(ports: list[str], pins: list[str], levels: dict[str, dict[str, int]]) -> list[str]:
    """Every input that the deck drives, in port order; a caller's mistake raises ValueError."""
    if not pins:
        raise ValueError("no pins to measure")
    if len({p.lower() for p in pins}) != len(pins):
        raise ValueError(f"pins to measure repeat a name: {pins}")
    inputs = set(pins)
    for pin in pins:
        if pin not in levels:
            raise ValueError(f"no levels of the other inputs given for {pin}")
        inputs |= set(levels[pin])
    for pin in inputs:
        if pin not in ports:
            raise ValueError(f"{pin} is not a port ({' '.join(ports)})")
        if pin in SUPPLIES:
            raise ValueError(f"{pin} is a supply, not an input")
    for pin in pins:
        held = levels[pin]
        if pin in held:
            raise ValueError(f"levels for {pin} name {pin} itself")
        missing = sorted(inputs - {pin} - set(held))
        if missing:
            raise ValueError(f"levels for {pin} leave {', '.join(missing)} undriven")
        for other, level in held.items():
            if level not in (0, 1) or isinstance(level, float):
                raise ValueError(f"level of {other} while {pin} is measured is {level!r}, not 0 or 1")
    return [p for p in ports if p in inputs]


def _number(value: float) -> str:
    return f"{value:.12g}"


def _source(pin: str, pins: list[str], levels: dict[str, dict[str, int]], vdd: float,
            ramp: float, phase: float, slot: float) -> str:
    """The PWL source of one input over every slot."""
    points: list[tuple[float, float]] = []
    level = None
    for index, measured in enumerate(pins):
        start = index * slot
        target = 0.0 if pin == measured else levels[measured][pin] * vdd

        # move to this slot's level
        if level is None:
            points.append((0.0, target))
        elif target != level:
            points += [(start, level), (start + ramp, target)]
        level = target
        if pin != measured:
            continue

        # pulse once to store, then rise and fall for the measurement
        for edge in range(EDGES_PER_SLOT):
            begin = start + (edge + 1) * phase
            after = vdd if edge % 2 == 0 else 0.0
            points += [(begin, level), (begin + ramp, after)]
            level = after
    body = " ".join(f"{_number(t)} {_number(v)}" for t, v in points)
    return f"Vin_{pin} {pin} 0 PWL({body})"


def capacitance_job(cell: str, ports: list[str], corner: Corner, header: str, netlist: Path,
                    pins: list[str], levels: dict[str, dict[str, int]], transition_ns: float,
                    load_pf: float) -> Job:
    """One job measuring every pin in ``pins`` of one cell.

    ``levels[pin]`` gives the logic level (0 or 1) of every other input while ``pin`` is
    measured. Ports that are neither supplies nor inputs are outputs and each is loaded
    by ``load_pf``. The ramp's 20-80% time is ``transition_ns``.
    """
    if not transition_ns > 0:
        raise ValueError(f"input transition {transition_ns} ns is not positive")
    if not load_pf >= 0:
        raise ValueError(f"output load {load_pf} pF is negative")
    for supply in SUPPLIES:
        if supply not in ports:
            raise ValueError(f"{cell}: no {supply} port")
    inputs = _check_inputs(ports, pins, levels)
    outputs = [p for p in ports if p not in inputs and p not in SUPPLIES]

    # slot timing
    # All pins run in one transient, each in its own slot, so the models are parsed and
    # the operating point is solved once a cell. A slot has one phase for the other
    # inputs to reach their levels and one phase for each edge of the measured pin.
    vdd = corner.vdd
    ramp = transition_ns * 1e-9 / 0.6
    phase = ramp + SETTLE_NS * 1e-9 * corner.time_scale
    slot = (EDGES_PER_SLOT + 1) * phase
    lead = LEAD_NS * 1e-9
    step = ramp / 20

    sources = "\n".join(_source(p, pins, levels, vdd, ramp, phase, slot) for p in inputs)
    loads = "\n".join(f"Cload_{p} {p} 0 {load_pf * 1e-12:.6e}" for p in outputs)
    deck = render("capacitance.sp", cell=cell, corner=corner.name, header=header,
                  netlist=str(netlist), vdd=f"{vdd:g}", sources=sources,
                  ports=" ".join(ports), loads=loads, tstep=f"{step:.6e}",
                  tstop=_number(len(pins) * slot), tmax=f"{step:.6e}", lead=f"{lead:g}",
                  pins=" ".join(pins), rise_from=_number(3 * phase - lead),
                  slot=_number(slot), phase=_number(phase))
    needs = [_figure(edge, p) for p in pins for edge in ("rise", "fall")]
    return Job(f"capacitance_{cell}_{corner.name}", deck, needs)


def _figure(edge: str, pin: str) -> str:
    # ngspice lowercases the control loop's list of pins, so the printed names are lowercase
    return f"cap_{edge}_{pin.lower()}"


def pin_capacitances(result: Result, pins: list[str]) -> dict[str, tuple[float, float]]:
    """{pin: (rise, fall)} in pF from a capacitance job; a missing or non-positive figure raises."""
    out = {}
    for pin in pins:
        values = []
        for edge in ("rise", "fall"):
            name = _figure(edge, pin)
            if name not in result.figures:
                raise SimulationError(f"{result.name}: figure {name} missing; see {result.folder}")
            value = result.figures[name]
            if not value > 0:
                raise SimulationError(f"{result.name}: {name} = {value} is not positive; see {result.folder}")
            values.append(value * 1e12)
        out[pin] = (values[0], values[1])
    return out


def measure(cell: str, corner: str, pins: list[str], levels: dict[str, dict[str, int]],
            transition_ns: float, load_pf: float, folder: Path,
            netlist: Path | None = None) -> tuple[dict[str, tuple[float, float]], Result]:
    """Measure a cell's pins at a corner with its committed netlist, in run folder ``folder``."""
    where = parse_name(corner)
    netlist = Path(netlist) if netlist else ROOT / "netlists" / f"{cell}.spice"
    ports = subckt_ports(netlist, cell)
    job = capacitance_job(cell, ports, where, where.model_header(), netlist.resolve(),
                          pins, levels, transition_ns, load_pf)
    result = run_job(job, Path(folder))
    return pin_capacitances(result, pins), result
