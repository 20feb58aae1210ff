"""Setup and hold search."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median
from typing import Callable

from .liberty import LibertyError, read_table
from .ngspice import Session, SimulationError, advance, render
from .nldm import MAX_STEP_S, CellPorts, Thresholds

#: Push-out candidates of the definition study (% of CK-to-Q with the data far away)
CANDIDATES_PCT = (1.0, 2.0, 5.0, 10.0)

#: The chosen push-outs, one for setup and one for hold
SETUP_PUSHOUT_PCT = 10.0
HOLD_PUSHOUT_PCT = 10.0

MAX_EVALUATIONS = 12
TOLERANCE_PS = 0.1

#: A bracket wider than the usual seeded one gets the evaluations that halving it down to
#: the tolerance would take, and this many more
WIDE_BRACKET_EXTRA = 3

#: Q's excursion steps from millivolts to the full swing within a fraction of a
#: picosecond, so a glitch-bound search is a bisection and needs more evaluations.
GLITCH_MAX_EVALUATIONS = 18

#: Own check: the bound at the written value is the push-out plus this margin, and the
#: second run sits this far toward the violating side.
CHECK_MARGIN_PS = 1.0
CHECK_STEP_PS = 1.0

#: Glitch bound of a case whose safe side has no output edge: Q stays within this share
#: of the swing of its stored level. The own check allows the second share on top.
GLITCH_BOUND = 0.1
CHECK_MARGIN_SWING = 0.01

#: Clock edge and data settle time around the measured edge (s). This, the high time and
#: the gap below are tt_025C_1v80's; a corner's time scale stretches them.
SETTLE_S = 1e-9

#: Start of the storing clock edge (s)
TSTART_S = 0.2e-9

#: The storing edge takes a fast full-swing ramp, and the clock stays high long enough
#: after it for the slave to take the stored level. A deck checks Q's level just before
#: the measured edge, so a short high time fails loudly instead of moving a value.
STORE_RAMP_S = 20e-12
STORE_HIGH_S = 1e-9

#: The pins move to their levels for the measured edge this long after the storing edge,
#: with the constrained pin's own ramp, as data launched by that edge would.
MOVE_DELAY_S = 0.1e-9

#: Quiet time between the pins' moves and the earliest constrained transition (s). The
#: master keeps a memory of its last move for about a nanosecond: on edfxtp_1 the DE
#: glitch bound at the first grid point came out 0.85 ps below its value with a 2 ns
#: gap when the gap was 0.1 ns, and within 0.1 ps of it with 1 ns.
GAP_S = 1e-9

#: Glitch score: the excursion's share of its bound below which the log turns linear,
#: and the score of an excursion that never ends.
TANGENT_AT = 0.05
CEILING = math.log(1e3)

TIMING_TYPES = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")


class SearchError(SimulationError):
    """A constraint point whose bracket does not hold or whose search ran out of evaluations."""


# Root search


@dataclass
class Search:
    """A finished search: the written value is the safe end of the last bracket."""
    safe: float
    unsafe: float
    evaluations: list[tuple[float, float]] = field(default_factory=list)

    @property
    def value(self) -> float:
        return self.safe


def brent(fn: Callable[[float], float], safe: float, unsafe: float,
          tolerance: float = TOLERANCE_PS, max_evaluations: int = MAX_EVALUATIONS,
          reach: float | None = None) -> Search:
    """Brent's method (zeroin) on fn, which is <= 0 where the criterion is met.

    Both ends are evaluated first: the safe end must meet the criterion and the unsafe
    end miss it. With ``reach``, an end that fails its check is moved out by twice the
    bracket's width, no further than ``reach`` from zero, and the end it leaves becomes
    the other end, so the bracket doubles with each move. Stops when the bracket is at
    most ``tolerance`` wide, and fails past ``max_evaluations`` evaluations, the ends and
    their moves included.

    An interpolated step shorter than the tolerance is lengthened to just under it. Near
    a cliff the interpolation lands on the same side again and again, each time a little
    closer, and the longer step ends that creep with a bracket of one tolerance.
    """
    trace: list[tuple[float, float]] = []

    def f(x: float) -> float:
        if len(trace) >= max_evaluations:
            raise SearchError(f"no bracket of {tolerance:g} within {max_evaluations} "
                              f"evaluations; last {trace[-2:]}")
        y = fn(x)
        if math.isnan(y):
            raise SearchError(f"criterion undecided at {x:g}")
        trace.append((x, y))
        return y

    def moved(end: float, other: float) -> float | None:
        target = end + 2 * (end - other)
        if reach is not None:
            target = max(-reach, min(reach, target))
        return None if reach is None or target == end else target

    fs = f(safe)
    fu = f(unsafe) if fs <= 0 or reach is None else math.nan
    while not (fs <= 0 and fu > 0):
        if fs > 0:
            further = moved(safe, unsafe)
            if further is None:
                raise SearchError(f"the safe end {safe:g} misses the criterion ({fs:g})")
            unsafe, fu = safe, fs
            safe = further
            fs = f(safe)
        else:
            further = moved(unsafe, safe)
            if further is None:
                raise SearchError(f"the unsafe end {unsafe:g} meets the criterion ({fu:g})")
            safe, fs = unsafe, fu
            unsafe = further
            fu = f(unsafe)

    eps = 2.0 ** -52
    a, fa, b, fb = unsafe, fu, safe, fs
    c, fc = a, fa
    d = e = b - a
    while True:
        if abs(fc) < abs(fb):
            a, b, c = b, c, b
            fa, fb, fc = fb, fc, fb
        tol1 = 2 * eps * abs(b) + 0.5 * tolerance
        xm = 0.5 * (c - b)
        if abs(xm) <= tol1 or fb == 0:
            break
        if abs(e) >= tol1 and abs(fa) > abs(fb):
            s = fb / fa
            if a == c:
                p, q = 2 * xm * s, 1 - s
            else:
                q, r = fa / fc, fb / fc
                p = s * (2 * xm * q * (q - r) - (b - a) * (r - 1))
                q = (q - 1) * (r - 1) * (s - 1)
            if p > 0:
                q = -q
            p = abs(p)
            if 2 * p < 3 * xm * q - abs(tol1 * q) and p < abs(0.5 * e * q):
                e, d = d, p / q
            else:
                d = e = xm
        else:
            d = e = xm
        a, fa = b, fb
        if abs(d) < tolerance < abs(2 * xm):
            d = math.copysign(0.999 * tolerance, xm)
        b = b + d if abs(d) > tol1 else b + math.copysign(tol1, xm)
        fb = f(b)
        if (fb > 0) == (fc > 0):
            c, fc = a, fa
            d = e = b - a

    if fb <= 0:
        return Search(b, c, trace)
    return Search(c, b, trace)


# Criteria


def pushout_limit_ps(nominal_ps: float, pct: float) -> float:
    return nominal_ps * (1 + pct / 100)


def evaluation_limit(width_ps: float, tolerance: float = TOLERANCE_PS) -> int:
    """Evaluations a push-out search may take from a bracket width_ps wide."""
    if not width_ps > 0:
        raise SearchError(f"a bracket {width_ps:g} ps wide")
    halvings = math.ceil(math.log2(max(width_ps / tolerance, 1.0)))
    return max(MAX_EVALUATIONS, halvings + WIDE_BRACKET_EXTRA)


def pushout_score(ckq_ps: float, nominal_ps: float, pct: float) -> float:
    """1 - exp(1 - r), with r the push-out over its limit: <= 0 where the criterion is met.

    Near the cliff where Q stops storing, CK-to-Q grows as a - tau ln(t - t_b), so
    exp(-CK-to-Q / tau) falls to zero as a power of the distance to the cliff. Scored in
    that variable (with the limit's own push-out standing in for tau), the score rises
    to 1 as the data nears the cliff and is exactly 1 where Q is not stored, so the
    cliff is no jump that the interpolation must cross. Near the limit the score is
    r - 1 to first order.
    """
    if not math.isfinite(ckq_ps):
        return 1.0
    ratio = (ckq_ps - nominal_ps) / (pct / 100 * nominal_ps)
    return -math.expm1(1.0 - ratio)


def glitch_score(deviation_v: float, bound_v: float) -> float:
    """Logarithm of Q's excursion over its bound, with the push-out score's tangent and
    ceiling: <= 0 where Q stays within the bound."""
    if not math.isfinite(deviation_v):
        return CEILING
    ratio = deviation_v / bound_v
    if ratio >= TANGENT_AT:
        return min(math.log(ratio), CEILING)
    return math.log(TANGENT_AT) + (ratio - TANGENT_AT) / TANGENT_AT


def pass_fail_score(ckq_ps: float) -> float:
    return 1.0 if not math.isfinite(ckq_ps) else -1.0


# Deck geometry


@dataclass(frozen=True)
class Arc:
    """One constraint table: D against a rising CLK, by timing type and data edge."""
    timing_type: str
    edge: str

    def __post_init__(self):
        if self.timing_type not in TIMING_TYPES:
            raise ValueError(f"timing type {self.timing_type!r} is not one of {TIMING_TYPES}")
        if self.edge not in EDGES:
            raise ValueError(f"data edge {self.edge!r} is not one of {EDGES}")

    @property
    def setup(self) -> bool:
        return self.timing_type == "setup_rising"

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"


@dataclass(frozen=True)
class Point:
    """Times of one table point (s): full-swing ramps and the measured edge."""
    trc: float
    trd: float
    #: The corner's time scale, which stretches the settle, high and gap times
    scale: float = 1.0

    @classmethod
    def at(cls, related_ns: float, constrained_ns: float, th: Thresholds,
           scale: float = 1.0) -> "Point":
        swing = th.slew_hi - th.slew_lo
        return cls(related_ns * 1e-9 * th.slew_derate / swing,
                   constrained_ns * 1e-9 * th.slew_derate / swing, scale)

    @property
    def settle(self) -> float:
        return SETTLE_S * self.scale

    @property
    def high(self) -> float:
        """How long the clock stays high after the storing edge (s)."""
        return STORE_HIGH_S * self.scale

    @property
    def far_ps(self) -> float:
        """Offset of the data far on the safe side; also the widest offset the deck allows."""
        return (self.settle + (self.trc + self.trd) / 2) * 1e12

    @property
    def settled(self) -> float:
        """When the clock is low again and the pins' moves after the storing edge are done (s)."""
        low = TSTART_S + 2 * STORE_RAMP_S + self.high
        return max(low, TSTART_S + STORE_RAMP_S + MOVE_DELAY_S + self.trd)

    @property
    def t1(self) -> float:
        """The measured clock edge's 50% point: the earliest constrained transition
        starts a quiet gap after the pins settled."""
        return self.settled + GAP_S * self.scale + self.far_ps * 1e-12 + self.trd / 2

    def tstop(self, data_s: float) -> float:
        """End of a run whose constrained transition crosses 50% at data_s."""
        return max(self.t1 + self.trc / 2, data_s + self.trd / 2) + self.settle


def data_time(arc: Arc, point: Point, value_ps: float) -> float:
    """When the constrained transition crosses 50% for a written value (s)."""
    offset = value_ps * 1e-12
    return point.t1 - offset if arc.setup else point.t1 + offset


def violating_value(value_ps: float) -> float:
    """The value one check step toward the violating side: later data for setup, an
    earlier data change for hold. Both move the value down, whatever its sign."""
    return value_ps - CHECK_STEP_PS


def _between_edges(first: float, then: float) -> str:
    """A level changed after the storing edge, with the constrained pin's ramp."""
    return f"{first:g} {{tmove}} {first:g} {{tmove+trd}} {then:g}"


def data_pwl(arc: Arc, vdd: float, stored_level: int | None = None) -> str:
    """The constrained pin's source, as ngspice PWL pairs.

    The pin holds its level of edge 0 (``stored_level``; the old level if None), takes
    the old level while the clock is low where that differs, and changes at the
    constrained edge: before t1 for setup, after it for hold.
    """
    a, b = (0.0, vdd) if arc.edge == "rise" else (vdd, 0.0)
    start = a if stored_level is None else stored_level * vdd
    at = "t1-off" if arc.setup else "t1+off"
    ramp = f"{{{at}-trd/2}} {a:g} {{{at}+trd/2}} {b:g}"
    if start == a:
        return f"0 {a:g} {ramp}"
    return f"0 {_between_edges(start, a)} {ramp}"


def input_sources(arc: Arc, case, inactive: dict[str, int], vdd: float) -> str:
    """Sources of every input but the clock for one case of a constraint table."""
    store = dict(case.store)
    lines = []
    for pin, level in inactive.items():
        lines.append(f"V{pin} {pin} 0 {level * vdd:g}")
    for pin, level in case.side:
        if store[pin] == level:
            lines.append(f"V{pin} {pin} 0 {level * vdd:g}")
        else:
            lines.append(f"V{pin} {pin} 0 PWL(0 {_between_edges(store[pin] * vdd, level * vdd)})")
    lines.append(f"V{case.pin} {case.pin} 0 PWL({data_pwl(arc, vdd, store[case.pin])})")
    return "\n".join(lines)


# Table search in one ngspice process


@dataclass
class TableResult:
    name: str
    arc: Arc
    values_ps: list[list[float]]
    nominal_ps: list[list[float]]
    evaluations: list[list[int]]
    transients: int
    cpu_s: float
    folder: Path
    case: object = None


class Bench:
    """One interactive ngspice process on one constraint deck, a transient a call."""

    def __init__(self, arc: Arc, case, clock_pin: str, out: str, vdd: float, th: Thresholds,
                 session):
        self.arc, self.case, self.th, self.vdd = arc, case, th, vdd
        self.out, self.clock_pin = out, clock_pin
        self.session = session
        self.count = 0
        self.point: Point | None = None

    @classmethod
    def open(cls, name: str, arc: Arc, case, cp: CellPorts, corner, header: str,
             netlist: Path, out: str, load_pf: float, th: Thresholds, folder: Path,
             other_outputs: tuple[str, ...] = ()) -> "Bench":
        first = Point(1e-11, 1e-11, corner.time_scale)
        loads = "\n".join(f"CL_{o} {o} 0 {load_pf * 1e-12:.6e}" for o in other_outputs)
        deck = render(
            "constraint.sp", timing_type=arc.timing_type, edge=arc.edge, dpin=case.pin,
            cpin=cp.clock, cell=cp.cell, corner=corner.name, header=header,
            netlist=str(netlist), trc0=f"{first.trc:.6e}", trd0=f"{first.trd:.6e}",
            t10=f"{first.t1:.6e}", off0="0", ts=f"{TSTART_S:.6e}", tr0=f"{STORE_RAMP_S:.6e}",
            thigh=f"{first.high:.6e}", tmove=f"{MOVE_DELAY_S:.6e}", vdd=f"{corner.vdd:g}",
            case=case.label(),
            input_sources=input_sources(arc, case, cp.fixed or {}, corner.vdd),
            ports=" ".join(cp.ports), out=out, cload=f"{load_pf * 1e-12:.6e}",
            other_loads=loads)
        return cls(arc, case, cp.clock, out, corner.vdd, th, Session(name, deck, folder))

    def move(self, point: Point) -> None:
        self.point = point
        self.session.send(f"alterparam trc={point.trc!r}\nalterparam trd={point.trd!r}\n"
                          f"alterparam t1={point.t1!r}")

    def _run(self, value_ps: float, measures: list[str], may_fail: tuple[str, ...]) -> list[str]:
        point = self.point
        if abs(value_ps) > point.far_ps:
            raise SearchError(f"offset {value_ps:g} ps is beyond the deck's {point.far_ps:.1f} ps")
        tstop = point.tstop(data_time(self.arc, point, value_ps))
        n = self.count
        return self.session.send(
            f"alterparam off={value_ps * 1e-12!r}\nreset\n"
            f"tran {MAX_STEP_S:.3e} {tstop!r}\n"
            f"meas tran start_e{n} find v({self.out}) at={point.t1 - point.trc / 2!r}\n"
            f"meas tran level_e{n} find v({self.out}) at={tstop - 1e-12!r}\n"
            + "\n".join(measures) + "\ndestroy all", may_fail=may_fail)

    def _levels(self, lines: list[str], value_ps: float) -> float:
        """Q's final level (V), after checking that Q held the stored level up to the
        measured edge."""
        n = self.count
        start = _figure(lines, f"start_e{n}")
        level = _figure(lines, f"level_e{n}")
        if start is None or level is None:
            raise SimulationError(f"{self.session.name}: no level of {self.out} at offset "
                                  f"{value_ps:g} ps")
        if abs(start - self.case.stored * self.vdd) > GLITCH_BOUND * self.vdd:
            raise SimulationError(f"{self.session.name}: {self.out} is at {start:.3f} V before "
                                  f"the measured edge, not at the stored {self.case.stored}")
        return level

    def ckq_ps(self, value_ps: float, flipped: bool = False) -> float:
        """CK-to-Q (ps) with the data at value_ps; infinite where Q misses its final level.

        Q goes from the stored level to the expected one, or with ``flipped`` to the
        other level, which is where the violating side of a case without an output edge
        takes it.
        """
        self.count += 1
        n = self.count
        point = self.point
        vmid = self.th.delay * self.vdd
        final = 1 - self.case.stored if flipped else self.case.expected
        edge = "rise" if final else "fall"
        lines = self._run(value_ps, [
            f"meas tran ckq_e{n} trig v({self.clock_pin}) val={vmid:g} rise=2 "
            f"targ v({self.out}) val={vmid:g} {edge}=1 td={point.t1 - point.trc / 2!r}"],
            may_fail=(f"ckq_e{n}",))
        level = self._levels(lines, value_ps)
        ckq = _figure(lines, f"ckq_e{n}")
        if ckq is None or abs(level - final * self.vdd) > GLITCH_BOUND * self.vdd:
            return math.inf
        return ckq * 1e12

    def deviation(self, value_ps: float) -> float:
        """Q's furthest excursion (V) from its stored level after the measured edge begins.

        Near the root the master can hover past the end of the run, and Q with it; Q's
        level there is part of the excursion, so a hovering Q counts as a miss.
        """
        self.count += 1
        n = self.count
        point = self.point
        kind = "max" if self.case.stored == 0 else "min"
        lines = self._run(value_ps, [
            f"meas tran dev_e{n} {kind} v({self.out}) from={point.t1 - point.trc / 2!r}"],
            may_fail=())
        self._levels(lines, value_ps)
        extreme = _figure(lines, f"dev_e{n}")
        if extreme is None:
            raise SimulationError(f"{self.session.name}: no excursion of {self.out} at "
                                  f"offset {value_ps:g} ps")
        return extreme if self.case.stored == 0 else self.vdd - extreme

    def close(self) -> float:
        self.session.close()
        return self.session.cpu_s


def _figure(lines: list[str], name: str) -> float | None:
    """The figure ``name`` that a measure printed, or None where the measure failed; a
    figure printed twice or with a value that is no number fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)")
    found = [m[1] for m in map(pattern.match, lines) if m]
    if len(found) > 1:
        raise SimulationError(f"figure {name} printed {len(found)} times")
    if not found:
        return None
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"figure {name} = {found[0]!r} is not a number") from None


#: Seeds of the first row and column (ps of value a ps of full-swing ramp): how setup
#: moves as the constrained and the related ramp slow down; hold moves the other way.
#: Taken from the six cells' tables at tt_025C_1v80, where they lay between 0.10 and
#: 0.27 and between -0.15 and -0.07.
CONSTRAINED_SLOPE = 0.2
RELATED_SLOPE = -0.1


def bracket(i: int, j: int, values: list[list[float]], points: list[list[Point]],
            nominal_ps: float, setup: bool = True) -> tuple[float, float]:
    """(safe, unsafe) ends of point (i, j), seeded by the points searched before it.

    The table's first point has no neighbour. Its bracket runs from a quarter of the
    nominal CK-to-Q below zero to half of one above it, each widened by the mean of the
    two ramps. Along the first row and column the second point moves from the first by
    the seed slopes, and each later point carries on half the slope of the two points
    before it, because setup and hold flatten as the ramps slow down. Inner points add
    the row above's step to their left neighbour, which the cells follow to a few ps.
    Each bracket is half its seed's move wide on either side, plus a margin. Where the
    root lies outside, the search moves the bracket out.
    """
    point = points[i][j]
    far = point.far_ps
    if i == 0 and j == 0:
        ramps = (point.trc + point.trd) / 2 * 1e12
        return min(nominal_ps / 2 + ramps, far), max(-nominal_ps / 4 - ramps, -far)
    if i == 0 or j == 0:
        if i == 0:
            line = [(points[0][k].trd, values[0][k]) for k in range(j)]
            ramp, slope = point.trd, CONSTRAINED_SLOPE
        else:
            line = [(points[k][0].trc, values[k][0]) for k in range(i)]
            ramp, slope = point.trc, RELATED_SLOPE
        if len(line) == 1:
            slope = slope if setup else -slope
        else:
            (x0, y0), (x1, y1) = line[-2:]
            slope = 0.5 * (y1 - y0) / ((x1 - x0) * 1e12)
        change = slope * (ramp - line[-1][0]) * 1e12
        seed, half = line[-1][1] + change, 10.0 + 0.5 * abs(change)
    else:
        step = values[i - 1][j] - values[i - 1][j - 1]
        seed, half = values[i][j - 1] + step, 4.0 + 0.03 * abs(step)
    return min(seed + half, far), max(seed - half, -far)


@dataclass
class TableJob:
    """The search of one constraint table, all its points in one ngspice process.

    ``pct`` is the push-out criterion; None searches the pass/fail edge instead. A case
    without an output edge on its safe side takes the glitch bound in place of the
    push-out, and its nominal is the CK-to-Q with the data far on the violating side,
    which only sets the first bracket's scale.
    """
    name: str
    arc: Arc
    case: object
    cp: CellPorts
    corner: object
    header: str
    netlist: Path
    out: str
    related_ns: list[float]
    constrained_ns: list[float]
    load_pf: float
    th: Thresholds
    pct: float | None
    other_outputs: tuple[str, ...] = ()
    max_evaluations: int = MAX_EVALUATIONS

    def planned(self) -> int:
        """Transients the table may take: a nominal run a row and each point's limit."""
        return len(self.related_ns) + sum(self._point_plan(point) for row in self._points()
                                          for point in row)

    def _points(self) -> list[list[Point]]:
        scale = self.corner.time_scale
        return [[Point.at(r, c, self.th, scale) for c in self.constrained_ns]
                for r in self.related_ns]

    def _point_plan(self, point: Point) -> int:
        """The most evaluations a point can take: its limit at the widest bracket."""
        if not self.case.pushout:
            return GLITCH_MAX_EVALUATIONS
        return max(self.max_evaluations, evaluation_limit(2 * point.far_ps))

    def run(self, folder: Path) -> TableResult:
        bench = Bench.open(self.name, self.arc, self.case, self.cp, self.corner, self.header,
                           self.netlist, self.out, self.load_pf, self.th, folder,
                           self.other_outputs)
        shape = (len(self.related_ns), len(self.constrained_ns))
        values = [[math.nan] * shape[1] for _ in range(shape[0])]
        nominal = [[math.nan] * shape[1] for _ in range(shape[0])]
        counts = [[0] * shape[1] for _ in range(shape[0])]
        points = self._points()
        try:
            for i in range(shape[0]):
                row_nominal = self._nominal(bench, points[i][0], i)
                for j in range(shape[1]):
                    nominal[i][j] = row_nominal
                    before = bench.session.transients
                    self._search(bench, i, j, points, values, row_nominal, counts)

                    # Move the bar past what the point left of its plan
                    advance(self._point_plan(points[i][j])
                            - (bench.session.transients - before))
        except SimulationError as error:
            # Keep the cost of a table that missed for the benchmark.
            error.cpu_s = bench.close()
            error.transients = bench.session.transients
            raise
        except BaseException:
            bench.close()
            raise
        cpu = bench.close()
        return TableResult(self.name, self.arc, values, nominal, counts,
                           bench.session.transients, cpu, folder, self.case)

    def _nominal(self, bench: Bench, point: Point, row: int) -> float:
        """CK-to-Q of a clock-transition row, with the data far from the edge."""
        bench.move(point)
        found = row_nominal(bench, self.case)
        if not math.isfinite(found):
            side = "safe" if self.case.pushout else "violating"
            raise SearchError(f"{self.name} row {row}: the data far on the {side} side "
                              "is not stored")
        return found

    def _search(self, bench, i, j, points, values, nominal_ps, counts) -> None:
        point = points[i][j]
        bench.move(point)
        safe, unsafe = bracket(i, j, values, points, nominal_ps, self.arc.setup)
        bound = GLITCH_BOUND * self.corner.vdd
        if not self.case.pushout:
            if self.pct is None:
                raise SearchError(f"{self.name}: a case without an output edge has no "
                                  "pass/fail edge to search")

            def score(v):
                return glitch_score(bench.deviation(v), bound)
        elif self.pct is None:
            def score(v):
                return pass_fail_score(bench.ckq_ps(v))
        else:
            def score(v, pct=self.pct):
                return pushout_score(bench.ckq_ps(v), nominal_ps, pct)
        if self.case.pushout:
            count = max(self.max_evaluations, evaluation_limit(abs(safe - unsafe)))
        else:
            count = GLITCH_MAX_EVALUATIONS
        try:
            search = brent(score, safe, unsafe, max_evaluations=count, reach=point.far_ps)
        except SearchError as error:
            raise SearchError(f"{self.name} point ({i}, {j}): {error}") from None
        values[i][j] = search.value
        counts[i][j] = len(search.evaluations)


def row_nominal(bench: Bench, case) -> float:
    """CK-to-Q (ps) with the data far from the edge at the bench's point: on the safe
    side for a push-out, and on the violating side for a case without an output edge,
    where it only sets the first bracket's scale."""
    far = bench.point.far_ps
    if case.pushout:
        return bench.ckq_ps(far)
    return bench.ckq_ps(-far, flipped=True)


# Definition study


def choose(medians: dict[float, float], working: set[float]) -> float:
    """The candidate with the least median error among those that signoff's arcs finds working."""
    eligible = {pct: m for pct, m in medians.items() if pct in working}
    if not eligible:
        raise ValueError("no candidate is found working")
    if any(not math.isfinite(m) for m in eligible.values()):
        raise ValueError(f"a median is not a number: {eligible}")
    return min(sorted(eligible), key=lambda pct: eligible[pct])


def median_error_pct(own: list[float], kit: list[float]) -> float:
    """Median of |own - kit| / |kit| in percent over paired entries."""
    if len(own) != len(kit) or not own:
        raise ValueError(f"{len(own)} entries against {len(kit)} of the kit's")
    if any(k == 0 for k in kit):
        raise ValueError("a kit entry is zero, so its relative error is undefined")
    return median(abs(o - k) / abs(k) * 100 for o, k in zip(own, kit))


# Written tables


@dataclass(frozen=True)
class WrittenTable:
    """A setup or hold table as a Liberty file holds it (ns)."""
    cell: str
    pin: str
    related_pin: str
    arc: Arc
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}-{self.related_pin}/{self.arc.timing_type}/{self.arc.table}"


def _text(value) -> str:
    if isinstance(value, list):
        return ", ".join(_text(v) for v in value)
    return str(getattr(value, "value", value)).strip('"')


#: The timing_type values that the Liberty Reference Manual lists (timing group, timing_type)
LIBERTY_TIMING_TYPES = frozenset((
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "hold_rising", "hold_falling", "setup_rising", "setup_falling",
    "recovery_rising", "recovery_falling", "skew_rising", "skew_falling",
    "removal_rising", "removal_falling", "min_pulse_width", "minimum_period",
    "max_clock_tree_path", "min_clock_tree_path",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
    "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
))


def cell_constraints(cell_group) -> list[WrittenTable]:
    """Every setup_rising and hold_rising table of a parsed Liberty cell group.

    A timing group without exactly one timing_type, or with one the Liberty format does
    not define, fails. Liberty reads a missing timing_type as combinational, but a
    garbled setup or hold group would then be passed over unseen.
    """
    cell = _text(cell_group.args[0])
    found = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = timing.get_attributes("timing_type")
            if len(kind) != 1:
                raise SimulationError(f"{cell} pin {_text(pin.args[0])}: a timing group has "
                                      f"{len(kind)} timing_type attributes, not one")
            if _text(kind[0]) not in LIBERTY_TIMING_TYPES:
                raise SimulationError(f"{cell} pin {_text(pin.args[0])}: timing_type "
                                      f"{_text(kind[0])!r} is not one the Liberty format defines")
            if _text(kind[0]) not in TIMING_TYPES:
                continue
            related = _text(timing.get_attributes("related_pin")[0])
            for edge in EDGES:
                for group in timing.get_groups(f"{edge}_constraint"):
                    where = f"{cell} pin {_text(pin.args[0])} {_text(kind[0])}"
                    try:
                        table = read_table(group, where)
                    except LibertyError as error:
                        raise SimulationError(str(error)) from None
                    if not table.index_2:
                        raise SimulationError(f"{where} {group.group_name}: no index_2")
                    found.append(WrittenTable(cell, _text(pin.args[0]), related,
                                              Arc(_text(kind[0]), edge), table.index_1,
                                              table.index_2, table.values))
    return found


def library_constraints(path: Path) -> list[WrittenTable]:
    """Every setup_rising and hold_rising table of a Liberty file."""
    from liberty.parser import parse_liberty
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    except Exception as error:  # liberty-parser raises several kinds
        raise SimulationError(f"liberty-parser cannot read {path}: {error}") from None
    return [t for cell in library.get_groups("cell") for t in cell_constraints(cell)]


# Own check


@dataclass
class CheckResult:
    """One written value run again: at the value, and one step toward the violating side.

    ``limit`` and the figures are CK-to-Q in ps for a push-out, or Q's excursion from its
    stored level in V for a glitch bound.
    """
    key: str
    point: tuple[int, int]
    value_ps: float
    criterion: str
    limit: float
    margin: float
    at_value: float
    past: float
    unit: str
    case: str = ""

    @classmethod
    def pushout(cls, key, point, value_ps, nominal_ps, pct, at_value_ps, past_ps, case=""):
        return cls(key, point, value_ps, f"{pct:g}% push-out", pushout_limit_ps(nominal_ps, pct),
                   CHECK_MARGIN_PS, at_value_ps, past_ps, "ps", case)

    @classmethod
    def glitch(cls, key, point, value_ps, vdd, at_value_v, past_v, case=""):
        return cls(key, point, value_ps, "glitch bound", GLITCH_BOUND * vdd,
                   CHECK_MARGIN_SWING * vdd, at_value_v, past_v, "V", case)

    @property
    def meets(self) -> bool:
        return self.at_value <= self.limit + self.margin

    @property
    def misses_past(self) -> bool:
        return self.past > self.limit

    @property
    def passed(self) -> bool:
        return self.meets and self.misses_past

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        figure = "CK-to-Q" if self.unit == "ps" else "excursion"
        digits = 2 if self.unit == "ps" else 4
        case = f" [{self.case}]" if self.case else ""
        return (f"{verdict}  {self.key}{case} at {self.point}: value {self.value_ps:.2f} ps, "
                f"{figure} {self.at_value:.{digits}f} {self.unit} (bound "
                f"{self.limit + self.margin:.{digits}f}); at {violating_value(self.value_ps):.2f} ps "
                f"{self.past:.{digits}f} {self.unit} (must exceed {self.limit:.{digits}f})")


@dataclass
class TableCheck:
    """The own check of a table whose value is the greatest of its cases: every case
    meets its criterion at the value, and at least one misses it one step past."""
    key: str
    cases: list[CheckResult]

    @property
    def passed(self) -> bool:
        return (bool(self.cases) and all(c.meets for c in self.cases)
                and any(c.misses_past for c in self.cases))

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        if len(self.cases) == 1:
            return self.cases[0].line()
        lines = [f"{verdict}  {self.key}, {len(self.cases)} cases"]
        for case in self.cases:
            meets = "meets" if case.meets else "MISSES"
            past = "missed past" if case.misses_past else "still met past"
            lines.append(f"      {meets}, {past}: " + case.line().split("  ", 1)[1])
        return "\n".join(lines)


@dataclass
class CheckJob:
    """The own check of one case of a written table at one grid point, in its own ngspice
    process."""
    name: str
    table: WrittenTable
    case: object
    point: tuple[int, int]
    cp: CellPorts
    corner: object
    header: str
    netlist: Path
    out: str
    load_pf: float
    th: Thresholds
    pct: float
    other_outputs: tuple[str, ...] = ()

    def planned(self) -> int:
        return 3 if self.case.pushout else 2

    def run(self, folder: Path) -> CheckResult:
        i, j = self.point
        value = self.table.values[i][j] * 1000
        bench = Bench.open(self.name, self.table.arc, self.case, self.cp, self.corner,
                           self.header, self.netlist, self.out, self.load_pf, self.th, folder,
                           self.other_outputs)
        try:
            point = Point.at(self.table.index_1[i], self.table.index_2[j], self.th,
                             self.corner.time_scale)
            if not self.case.pushout:
                bench.move(point)
                at_value = bench.deviation(value)
                past = bench.deviation(violating_value(value))
                return CheckResult.glitch(self.table.key, self.point, value, self.corner.vdd,
                                          at_value, past, self.case.label())

            # Take the nominal where the table took it, at the row's first constrained
            # transition.
            bench.move(Point.at(self.table.index_1[i], self.table.index_2[0], self.th,
                                self.corner.time_scale))
            nominal = row_nominal(bench, self.case)
            if not math.isfinite(nominal):
                raise SimulationError(f"{self.name}: the data far from the edge is not stored")
            bench.move(point)
            at_value = bench.ckq_ps(value)
            past = bench.ckq_ps(violating_value(value))
        finally:
            bench.close()
        return CheckResult.pushout(self.table.key, self.point, value, nominal, self.pct,
                                   at_value, past, self.case.label())


def check_point(table: WrittenTable) -> tuple[int, int]:
    """The grid point that the own check runs: the middle of the table."""
    return len(table.index_1) // 2, len(table.index_2) // 2
