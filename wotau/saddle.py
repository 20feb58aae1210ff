"""Latch tau at its saddle."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING

from .ngspice import Session, SimulationError, advance, render

if TYPE_CHECKING:
    from .latch import Loop
    from .metastability import Stimulus
    from .results import LatchRow

#: D levels the latch is held at
LEVELS = ("low", "high")

#: The two latches, and the CLK level that closes each one's loop
LATCHES = ("master", "slave")
CLOCK_HIGH = {"master": True, "slave": False}

#: Load on every output (F), as in the metastability decks
LOAD_F = 2e-15

#: Forcing sweeps: the coarse step over 0 to VDD and the fine step over its middle bracket
SWEEP_STEP_V = 2e-3
FINE_STEP_V = 10e-6

#: The switch opens over OPEN_EDGE_S from OPEN_S, and the kick of KICK_A for KICK_WIDTH_S
#: (2e-21 C with its edges) starts at KICK_S
OPEN_S = 10e-12
OPEN_EDGE_S = 0.1e-12
KICK_S = 20e-12
KICK_A = 1e-9
KICK_EDGE_S = 0.1e-12
KICK_WIDTH_S = 1.9e-12
KICK_END_S = KICK_S + KICK_WIDTH_S + 2 * KICK_EDGE_S

#: Largest distance from the saddle between the switch opening and the kick
HOLD_V = 1e-6

#: The fit window on |v - v_saddle| and the fewest samples it must hold
WINDOW_V = (10e-6, 1e-3)
MIN_POINTS = 50

#: Transients: the first guess of tau, the stop time and largest step in taus of the
#: estimate, and the most transients one measurement may run
TAU_GUESS_S = 100e-12
STOP_TAUS = 12
STEPS_PER_TAU = 200
GUESS_GROWTH = 4
MAX_TRANSIENTS = 4

_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


class SaddleError(ValueError):
    """A measurement that misses the method; its message is the missed row's reason."""


# Pure parts


def read_wrdata(path: Path | str, names: tuple[str, ...]) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames;
    names are the scale and the vectors in the file's order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SaddleError(f"cannot read {path.name}: {error}") from None
    lines = text.splitlines()
    if not lines:
        raise SaddleError(f"{path.name} is empty")

    # Check the header against the vectors asked for
    header = tuple(word.lower() for word in lines[0].split())
    if header != tuple(name.lower() for name in names):
        raise SaddleError(f"{path.name} has the columns {' '.join(header) or 'none'}, not "
                          f"{' '.join(names)}")

    # Parse every data line
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) or not all(_NUMBER.match(word) for word in words):
            raise SaddleError(f"{path.name} line {number} is not {len(names)} numbers: "
                              f"{line.strip()[:80]!r}")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise SaddleError(f"{path.name} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise SaddleError(f"{path.name} holds {len(columns[names[0]])} data lines, fewer than 2")
    return columns


def zeros(volts: list[float], currents: list[float]) -> list[tuple[float, float, float]]:
    """Every sign change of the forcing current as (low, high, zero): the samples that
    bracket it and the zero, interpolated linearly between them. A run of samples at
    exactly zero current between opposite signs is a zero at its middle."""
    found = []
    last = None
    for index, current in enumerate(currents):
        if current == 0:
            continue
        if last is not None and (current > 0) != (currents[last] > 0):
            low, high = volts[last], volts[index]
            if index == last + 1:
                zero = low - currents[last] * (high - low) / (current - currents[last])
            else:
                zero = (volts[last + 1] + volts[index - 1]) / 2
            found.append((low, high, zero))
        last = index
    return found


def middle_zero(volts: list[float], currents: list[float],
                least: int = 3) -> tuple[float, float, float]:
    """The middle one of an odd count of zeros, at least `least` of them, as in zeros()."""
    found = zeros(volts, currents)
    if len(found) < least or len(found) % 2 == 0:
        listed = ", ".join(f"{zero:.4f} V" for _, _, zero in found) or "none"
        raise SaddleError(f"no middle zero of the forcing current from {volts[0]:g} to "
                          f"{volts[-1]:g} V: {len(found)} sign change(s) ({listed}), where an "
                          f"odd count of at least {least} is needed")
    return found[len(found) // 2]


def window(times: list[float], values: list[float], saddle_v: float, after_s: float,
           limits_v: tuple[float, float] = WINDOW_V) -> list[tuple[float, float]]:
    """(t, ln|v - v_saddle|) of the samples after after_s whose distance from the saddle
    lies within the limits, both included."""
    low, high = limits_v
    return [(t, math.log(abs(v - saddle_v))) for t, v in zip(times, values)
            if t > after_s and low <= abs(v - saddle_v) <= high]


def slope_fit(times: list[float], values: list[float], saddle_v: float, after_s: float,
              limits_v: tuple[float, float] = WINDOW_V,
              least: int = MIN_POINTS) -> tuple[float, int]:
    """tau (s) and the sample count: the least-squares slope of t against ln|v - v_saddle|
    over the window."""
    points = window(times, values, saddle_v, after_s, limits_v)
    if len(points) < least:
        raise SaddleError(f"{len(points)} samples with |v - v_saddle| from {limits_v[0]:g} to "
                          f"{limits_v[1]:g} V after the kick, fewer than {least}")
    mean_x = sum(x for _, x in points) / len(points)
    mean_t = sum(t for t, _ in points) / len(points)
    sxx = sum((x - mean_x) ** 2 for _, x in points)
    if sxx == 0:
        raise SaddleError("every sample of the window lies at one distance from the saddle")
    tau = sum((x - mean_x) * (t - mean_t) for t, x in points) / sxx
    if not (math.isfinite(tau) and tau > 0):
        raise SaddleError(f"the window's slope is {tau:g} s, so the node does not grow away "
                          "from the saddle")
    return tau, len(points)


def held(times: list[float], values: list[float], saddle_v: float,
         start_s: float = OPEN_S + OPEN_EDGE_S, end_s: float = KICK_S) -> float:
    """The largest |v - v_saddle| between the switch opening and the kick; a saddle that
    moves by more than HOLD_V does not hold."""
    found = [abs(v - saddle_v) for t, v in zip(times, values) if start_s < t < end_s]
    if not found:
        raise SaddleError(f"no sample between {start_s:g} and {end_s:g} s to show that the "
                          "saddle holds")
    worst = max(found)
    if worst > HOLD_V:
        raise SaddleError(f"the saddle does not hold: v moves {worst:.3g} V from "
                          f"{saddle_v:.6f} V before the kick, more than {HOLD_V:g} V")
    return worst


def reached(times: list[float], values: list[float], saddle_v: float,
            after_s: float = KICK_END_S) -> float:
    """The largest |v - v_saddle| after the kick."""
    return max((abs(v - saddle_v) for t, v in zip(times, values) if t > after_s), default=0.0)


def probed_netlist(text: str, cell: str, probe: str) -> tuple[str, str]:
    """The netlist with the probe subnode added as the last port of the cell's subcircuit,
    renamed, and the new subcircuit's name."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1] == cell), None)
    if start is None:
        raise SaddleError(f"no .subckt {cell} in the netlist")

    # Join the port list's continuation lines
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    first = next((n for n in range(2, len(words))
                  if "=" in words[n] or words[n].lower() == "params:"), len(words))
    ports, params = words[2:first], words[first:]
    if probe in ports:
        raise SaddleError(f"{probe} is a port of {cell} already")
    stop = next((n for n in range(end, len(lines))
                 if lines[n].split()[:1] and lines[n].split()[0].lower() == ".ends"), None)
    if stop is None:
        raise SaddleError(f"no .ends after .subckt {cell}")
    if not any(probe in line.split() for line in lines[end:stop]):
        raise SaddleError(f"{cell} has no node {probe}")

    # Rename the subcircuit and add the port
    name = f"{cell}__probed"
    body = lines[:start] + [f".subckt {name} {' '.join(ports + [probe] + params)}"]
    body += lines[end:stop]
    body += [f".ends {name}"] + lines[stop + 1:]
    return "\n".join(body) + "\n", name


# Runs


@dataclass
class LatchJob:
    """The saddle and tau of one cell's master or slave latch at one D level, as a pool
    job. The loop is found in the netlist where none is given."""
    name: str
    stimulus: Stimulus
    level: str
    loop: Loop | None = None
    latch: str = "master"

    def planned(self) -> int:
        """The most transients a run can take: the estimates and the measured one."""
        return MAX_TRANSIENTS

    def run(self, folder: Path) -> LatchRow:
        from .results import LatchRow

        st = self.stimulus
        folder = Path(folder) / self.name
        folder.mkdir(parents=True, exist_ok=True)
        found = {"storage": None, "probe": None, "saddle_v": None, "tau_latch_ps": None,
                 "window_points": None, "stop_s": None}
        session = None
        reason = ""
        try:
            if self.level not in LEVELS:
                raise SaddleError(f"level {self.level!r} is not one of {', '.join(LEVELS)}")
            if self.latch not in LATCHES:
                raise SaddleError(f"latch {self.latch!r} is not one of {', '.join(LATCHES)}")
            loop = self.loop
            if loop is None:
                from . import latch as loops
                try:
                    loop = getattr(loops, self.latch)(st.netlist, st.cell)
                except loops.LatchError as error:
                    raise SaddleError(str(error)) from None
            found["storage"], found["probe"] = loop.storage, loop.probe
            session = Session(f"{self.name}__latch", self.deck(folder, loop.probe), folder)
            self.measure(session, folder, found)
        except (SaddleError, SimulationError) as error:
            reason = " ".join(str(error).split())
        finally:
            if session is not None:
                session.close()
        advance(self.planned() - (session.transients if session else 0))
        transients = session.transients if session else 0
        cpu = session.cpu_s if session else None
        if reason:
            return LatchRow(st.cell, self.level, "missed", reason, found["storage"],
                            found["probe"], found["saddle_v"], None, found["window_points"],
                            found["stop_s"], transients, cpu, self.latch)
        return LatchRow(st.cell, self.level, "measured", "", found["storage"], found["probe"],
                        found["saddle_v"], found["tau_latch_ps"], found["window_points"],
                        found["stop_s"], transients, cpu, self.latch)

    def deck(self, folder: Path, probe: str) -> str:
        st = self.stimulus
        vdd = st.vdd
        text, subckt = probed_netlist(Path(st.netlist).read_text(), st.cell, probe)
        netlist = folder / f"{st.cell}__probed.spice"
        netlist.write_text(text)
        fixed = "\n".join(f"V{pin} {pin} 0 {vdd if level else 0:g}"
                          for pin, level in st.fixed.items())
        loads = "\n".join(f"CL_{pin} {pin} 0 {LOAD_F:.6e}"
                          for pin in (st.output, *st.other_outputs))
        high = CLOCK_HIGH[self.latch]
        return render("latch_tau.sp", cell=st.cell, level=self.level, corner=st.corner.name,
                      latch=self.latch.capitalize(), clock="high" if high else "low",
                      clevel=f"{vdd if high else 0:g}",
                      header=st.header, netlist=str(netlist), vdd=f"{vdd:g}",
                      fixed_sources=fixed, cpin=st.clock, dpin=st.data,
                      dlevel=f"{vdd if self.level == 'high' else 0:g}",
                      ports=" ".join(st.ports), subckt=subckt, loads=loads,
                      open=repr(OPEN_S), open_end=repr(OPEN_S + OPEN_EDGE_S),
                      kick=repr(KICK_S), kick_a=repr(KICK_A), kick_edge=repr(KICK_EDGE_S),
                      kick_width=repr(KICK_WIDTH_S))

    def measure(self, session: Session, folder: Path, found: dict) -> None:
        vdd = self.stimulus.vdd
        session.send("set numdgt=15\nset wr_singlescale\nset wr_vecnames")

        # Find the middle zero on the coarse sweep
        coarse = self.sweep(session, folder, "coarse", 0.0, vdd, SWEEP_STEP_V)
        low, high, _ = middle_zero(coarse["v-sweep"], coarse["i(vforce)"])

        # Place it within the fine sweep over its bracket
        fine = self.sweep(session, folder, "fine", low, high, FINE_STEP_V)
        _, _, saddle = middle_zero(fine["v-sweep"], fine["i(vforce)"], least=1)
        found["saddle_v"] = saddle

        # Estimate tau, lengthening the run until the node leaves the window
        guess = TAU_GUESS_S
        estimate = None
        for attempt in range(MAX_TRANSIENTS - 1):
            stop = KICK_END_S + STOP_TAUS * guess
            times, values = self.transient(session, folder, f"estimate{attempt}", saddle,
                                           stop, guess / STEPS_PER_TAU)
            held(times, values, saddle)
            if reached(times, values, saddle) >= WINDOW_V[1]:
                estimate, _ = slope_fit(times, values, saddle, KICK_END_S, least=3)
                break
            guess *= GUESS_GROWTH
        if estimate is None:
            raise SaddleError(f"the node stays within {WINDOW_V[1]:g} V of the saddle for "
                              f"{stop * 1e9:.3g} ns after {MAX_TRANSIENTS - 1} transients")

        # Run the measured transient on the estimate
        stop = KICK_END_S + STOP_TAUS * estimate
        found["stop_s"] = stop
        times, values = self.transient(session, folder, "measured", saddle, stop,
                                       estimate / STEPS_PER_TAU)
        held(times, values, saddle)
        if reached(times, values, saddle) < WINDOW_V[1]:
            raise SaddleError(f"the node stays within {WINDOW_V[1]:g} V of the saddle until "
                              f"{stop * 1e12:.1f} ps, {STOP_TAUS} taus of the estimate "
                              f"{estimate * 1e12:.1f} ps")
        found["window_points"] = len(window(times, values, saddle, KICK_END_S))
        tau, _ = slope_fit(times, values, saddle, KICK_END_S)
        found["tau_latch_ps"] = tau * 1e12

    def sweep(self, session: Session, folder: Path, label: str, start: float, stop: float,
              step: float) -> dict[str, list[float]]:
        path = f"{self.name}__{label}.txt"
        (folder / path).unlink(missing_ok=True)
        session.send(f"dc vforce {start!r} {stop!r} {step!r}\nwrdata {path} i(vforce)\n"
                     "destroy all")
        return read_wrdata(folder / path, ("v-sweep", "i(vforce)"))

    def transient(self, session: Session, folder: Path, label: str, saddle: float,
                  stop: float, step: float) -> tuple[list[float], list[float]]:
        path = f"{self.name}__{label}.txt"
        (folder / path).unlink(missing_ok=True)
        session.send(f"alter vforce dc = {saddle!r}\ntran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
                     f"wrdata {path} v(latch)\ndestroy all")
        columns = read_wrdata(folder / path, ("time", "v(latch)"))
        return columns["time"], columns["v(latch)"]


# A corner's run


def measure(corner_name: str, cells, jobs: int | None = None,
            command: str = "", write: bool = True) -> list[LatchRow]:
    """tau of each cell's master and slave latch at both D levels; writes
    results/<corner>/latch_tau.csv, keeping the rows of the other cells already there,
    unless write is false."""
    from . import characterise, head_commit
    from . import corner as corners
    from . import results as files
    from .metastability import stimulus_for
    from .ngspice import run_jobs

    at = corners.setup(corner_name)
    name = at.corner.name
    cells = list(cells)

    # Check the inputs and the file before the first simulation
    path = files.latch_path(name, characterise.RESULTS)
    old = files.read_latch(path) if path.exists() else []
    line = files.first_line(command or f"wotau.saddle.measure({name})", head_commit())
    latch_jobs = []
    for cell in cells:
        stimulus = stimulus_for(at, cell, "rise")
        latch_jobs += [LatchJob(f"{cell}__{latch}_{level}", stimulus, level, latch=latch)
                       for latch in LATCHES for level in LEVELS]

    outcomes = run_jobs(latch_jobs, characterise.start_runs(name), jobs,
                        label=f"tau_latch {name}")

    rows = []
    for job, outcome in zip(latch_jobs, outcomes):
        if isinstance(outcome, SimulationError):
            outcome = files.LatchRow(job.stimulus.cell, job.level, "missed",
                                     " ".join(str(outcome).split()), None, None, None, None,
                                     None, None, None, None, job.latch)
        rows.append(outcome)
    if write:
        files.write_latch(path, [row for row in old if row.cell not in cells] + rows, line)
    return rows


# Measured again against the committed tau_latch


@dataclass
class LatchCheck:
    """One cell, latch and level measured again: its tau against the committed one, within
    the tolerance of the cell's committed fits."""
    cell: str
    level: str
    committed_ps: float | None
    tau_ps: float | None
    tolerance_ps: float | None
    reason: str = ""
    latch: str = "master"

    @property
    def passed(self) -> bool:
        if None in (self.committed_ps, self.tau_ps, self.tolerance_ps):
            return False
        return abs(self.tau_ps - self.committed_ps) <= self.tolerance_ps


def fit_tolerance_ps(corner_name: str, cell: str) -> tuple[float | None, str]:
    """The tolerance that measuring a fit again is held to, the two fits' 95% intervals of
    tau added, taken as twice the committed interval: the largest of the cell's fitted
    edges. None and the reason where the cell has no fitted edge at the corner."""
    from . import characterise
    from . import results as files
    from .metastability import refit_outcome

    path = files.results_path(corner_name, characterise.RESULTS)
    if not path.is_file():
        return None, f"{path} is missing"
    rows = [r for r in files.read(path) if r.cell == cell and r.status == "fitted"]
    points = files.read_points(files.points_path(corner_name, characterise.RESULTS))
    intervals = []
    for row in rows:
        fitted, _, reason, _ = refit_outcome(row, [p for p in points
                                                   if (p.cell, p.edge) == (cell, row.edge)])
        if fitted is None:
            return None, f"the committed fit of {cell} D {row.edge} does not fit again: {reason}"
        intervals.append(2 * fitted.tau_interval_ps)
    if not intervals:
        return None, f"{path} holds no fit of {cell} to take a tolerance from"
    return max(intervals), ""


def check(corner_name: str, cells, jobs: int | None = None) -> list[LatchCheck]:
    """Measure each cell's tau_latch again on the netlists as they stand, writing nothing."""
    from . import characterise
    from . import results as files

    path = files.latch_path(corner_name, characterise.RESULTS)
    if not path.is_file():
        raise SaddleError(f"{path} is missing: there is no committed tau_latch to measure against")
    committed = {(r.cell, r.latch, r.level): r for r in files.read_latch(path)}
    tolerances = {cell: fit_tolerance_ps(corner_name, cell) for cell in cells}
    found = []
    for row in measure(corner_name, cells, jobs, write=False):
        old = committed.get((row.cell, row.latch, row.level))
        tolerance, reason = tolerances[row.cell]
        if old is None or old.status != "measured":
            reason = f"{path} holds no measured {row.latch} tau of {row.cell} D {row.level}"
        elif row.status != "measured":
            reason = row.reason
        found.append(LatchCheck(row.cell, row.level,
                                old.tau_latch_ps if old is not None else None,
                                row.tau_latch_ps, tolerance, reason, row.latch))
    return found


#: A fitted tau must lie within this factor of tau_latch either way
GROSS_RATIO = 1.5


@dataclass
class GrossCheck:
    """One fitted edge's tau against the cell's tau_latch, within a factor GROSS_RATIO."""
    cell: str
    edge: str
    tau_fit_ps: float | None
    tau_latch_ps: float | None
    reason: str = ""
    #: The pending row that lists an edge with no fit, which has no tau to check
    listed: str = ""

    @property
    def ratio(self) -> float | None:
        if self.tau_fit_ps is None or self.tau_latch_ps is None:
            return None
        return self.tau_fit_ps / self.tau_latch_ps

    @property
    def passed(self) -> bool:
        ratio = self.ratio
        return ratio is not None and 1 / GROSS_RATIO <= ratio <= GROSS_RATIO


def gross(corner_name: str, cell: str, tau_latch_ps: float | None,
          pending_path: Path | None = None) -> list[GrossCheck]:
    """The committed fitted tau of each data edge of the cell against tau_latch. An edge
    with no fit passes nothing: it is listed where the pending list holds its tau row, and
    fails otherwise."""
    from . import characterise, pending
    from . import results as files

    path = files.results_path(corner_name, characterise.RESULTS)
    rows = {(r.cell, r.edge): r for r in files.read(path)} if path.is_file() else {}
    keys = {row.key for row in pending.read(pending_path or pending.PENDING)}
    found = []
    for edge in ("rise", "fall"):
        row = rows.get((cell, edge))
        key = f"tau:{cell}/{corner_name}/{edge}"
        if row is None:
            found.append(GrossCheck(cell, edge, None, tau_latch_ps, f"{path} holds no row"))
        elif row.status != "fitted":
            found.append(GrossCheck(cell, edge, None, tau_latch_ps, f"no fit: {row.reason}",
                                    key if key in keys else ""))
        else:
            found.append(GrossCheck(cell, edge, row.tau_ps, tau_latch_ps))
    return found
