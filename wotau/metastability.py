"""Metastability constants."""

from __future__ import annotations

import math
import pickle
from dataclasses import dataclass, field, replace
from pathlib import Path
from statistics import median

from .constraint import _figure
from .ngspice import Session, SimulationError, render

#: Condition of every fit: clock and data transition (20-80%) and the load on each output
SLEW_PS = 50.0
LOAD_FF = 2.0

#: Deck times (s): the storing edge, how long it stays high, and the measured edge's 50%
STORE_S = 0.2e-9
STORE_HIGH_S = 1e-9
T1_S = 3e-9

#: Q is read this long after the measured edge until the pilot sets the decision time,
#: and twice as long while Q stands between the rails; the clock stays high past it
DECISION_S = 5e-9
#: The decision must come after t_cq(1 ps) + this many taus (1e-20 s is 18.4 e-folds below 1 ps)
DECISION_TAUS = math.log(1e-12 / 1e-20)

#: Pilot: the bracket is closed to PILOT_RESOLUTION_S, then Q's last crossing is read at
#: two offsets from its middle on each side, and the faster growth is the pilot's tau
PILOT_RESOLUTION_S = 1e-14
PILOT_OFFSETS_S = (1e-12, 1e-13)
#: The decision time is t_cq(1 ps) + PILOT_MARGIN x DECISION_TAUS x the pilot's tau, up to
#: the next PILOT_ROUND_S
PILOT_MARGIN = 1.5
PILOT_ROUND_S = 1e-10
#: The pilot is run again, after the bracket is closed again, while it asks for a longer
#: decision time than the bracket was closed with, at most this many times in all
PILOT_ROUNDS = 4
#: The latest decision time: MAX_PERIODS periods of a CLOCK_PERIOD_S (100 MHz) clock
CLOCK_PERIOD_S = 10e-9
MAX_PERIODS = 8

#: One largest step for every transient of the balance, the steps and the held-out runs
MAX_STEP_S = 1e-12

#: Balance: data offsets from the clock's 50% (negative is earlier) that must fall on
#: either side, the resolution, and the halving limit
BRACKET_S = (-500e-12, 300e-12)
#: Where the early end does not store the new value, it moves twice as early, this many
#: times at most; a short high phase can push the balance point past 500 ps
EARLY_MOVES = 2
RESOLUTION_S = 1e-20
MAX_HALVINGS = 40

#: Steps: d = 10 ps x 10^(-k/4), k = 0 ... 28, and the other side at every fourth k
FIRST_STEP_S = 10e-12
STEPS = 29
OTHER_SIDE_EVERY = 4

#: The data far from the edge on the new-value side, for the nominal CK-to-Q
NOMINAL_SETUP_S = 1e-9

#: Fit rule: the top of the region, the steps a window takes above the floor and the
#: largest RMS residual as a share of tau
FIT_TOP_S = 1e-12
WINDOW_STEPS = 9
MAX_RMS_SHARE = 0.03

#: Second pass: every source time later by a third of the largest step, and the largest
#: difference of the two passes' CK-to-Q, as a share of the pilot tau, of a resolved step
SHIFT_S = 1e-12 / 3
RESOLVED_SHARE = 0.01
#: The first step at or below FIT_TOP_S
FIRST_FIT_STEP = 4

#: Q's crossings counted after the measured edge, at most
MAX_CROSSINGS = 8

#: Q must stand within this share of the swing of a rail at the decision time
RAIL_SHARE = 0.1

#: Held-out offsets a fit and the share of each held-out CK-to-Q it must be within, or ps
HELD_OUT = 4
HELD_OUT_PCT = 5.0
HELD_OUT_PS = 2.0

SIDES = ("new", "old")

#: Low phase: the measured edge's clock falls after half the shortest period whose stage
#: has any settling time, (t_cq,nom + setup) / 2, and stays low
LOW_PHASE_SHARE = 0.5


class FitError(ValueError):
    """A fit that misses its rule; the edge is left out and listed. Carries the floor's k
    where the window rule got as far as finding it."""

    def __init__(self, message: str, floor_k: int | None = None):
        super().__init__(message)
        self.floor_k = floor_k


def step_offset(k: float) -> float:
    """d of step k (s); a half step is an eighth of a decade."""
    return FIRST_STEP_S * 10 ** (-k / 4)


# Points and fits


@dataclass
class Step:
    """One run of the steps deck at t_b - d (side "new") or t_b + d (side "old")."""
    side: str
    k: float
    d_s: float
    crossings: int
    first_ps: float | None
    last_ps: float | None
    level_v: float
    resolved: str | None
    #: The same step with every source time SHIFT_S later; None where it was not run
    shifted_crossings: int | None = None
    shifted_last_ps: float | None = None
    shifted_resolved: str | None = None

    @property
    def crossed(self) -> bool:
        return self.crossings > 0

    @property
    def shifted_crossed(self) -> bool | None:
        return None if self.shifted_crossings is None else self.shifted_crossings > 0

    def valid(self, side: str) -> bool:
        """Q crossed and ended where the fitted side leaves it: the new value on the new
        side, the old value where Q followed the master out and came back."""
        return self.crossed and self.resolved == side

    def shifted_valid(self, side: str) -> bool:
        return bool(self.shifted_crossed) and self.shifted_resolved == side


@dataclass
class Fit:
    side: str
    a_ps: float
    tau_ps: float
    rms_ps: float
    points: list[Step]
    #: Half the 95% confidence interval of tau: Student's t times the slope's standard error
    tau_interval_ps: float | None = None
    #: k of the first unresolved step at or below 1 ps; None where every step resolved
    floor_k: int | None = None
    #: Every resolved step from 1 ps down to the floor, the fitted ones the deepest of them
    above: list[Step] = field(default_factory=list)

    @property
    def fit_from_s(self) -> float:
        return max(p.d_s for p in self.points)

    @property
    def fit_to_s(self) -> float:
        return min(p.d_s for p in self.points)

    def predict_ps(self, d_s: float) -> float:
        return self.a_ps - self.tau_ps * math.log(d_s)


def growth(steps: list[Step], side: str) -> float:
    """Slope (ps per e-fold) of Q's last crossing against -ln d on one side, over the
    steps at or below 1 ps that crossed; 0 with fewer than three such steps."""
    points = [(-math.log(s.d_s), s.last_ps) for s in steps
              if s.side == side and s.crossed and s.d_s <= FIT_TOP_S * (1 + 1e-9)]
    if len(points) < 3:
        return 0.0
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx


def growing_side(steps: list[Step]) -> str:
    """The side whose last crossing grows as -ln d: the one that grows faster, and it
    must grow."""
    rates = {side: growth(steps, side) for side in SIDES}
    side = max(SIDES, key=lambda s: (rates[s], s == "new"))
    if not rates[side] > 0:
        raise FitError(f"neither side's last crossing grows as -ln d "
                       f"(new {rates['new']:.2f}, old {rates['old']:.2f} ps an e-fold)")
    return side


def resolved(step: Step, side: str, pilot_tau_ps: float) -> bool:
    """Q crossed to the side's value in both passes, and their CK-to-Q agree within
    RESOLVED_SHARE of the pilot tau."""
    return (step.valid(side) and step.shifted_valid(side)
            and abs(step.last_ps - step.shifted_last_ps) <= RESOLVED_SHARE * pilot_tau_ps)


def _walk(steps: list[Step], side: str, agrees) -> tuple[list[Step], int | None]:
    """The steps of one side from 1 ps down to the first that is missing or does not agree,
    and that step's k, None where every step agrees."""
    by_k = {int(s.k): s for s in steps if s.side == side and s.k == int(s.k)}
    above = []
    for k in range(FIRST_FIT_STEP, STEPS):
        step = by_k.get(k)
        if step is None or not agrees(step):
            return above, k
        above.append(step)
    return above, None


def resolved_above(steps: list[Step], side: str,
                   pilot_tau_ps: float) -> tuple[list[Step], int | None]:
    """Every resolved step above the floor, and the floor's k. Walking down from 1 ps, the
    floor is the first step that is missing or not resolved."""
    if not (math.isfinite(pilot_tau_ps) and pilot_tau_ps > 0):
        raise FitError(f"the pilot tau {pilot_tau_ps!r} ps cannot judge the two passes")
    return _walk(steps, side, lambda step: resolved(step, side, pilot_tau_ps))


def _window(above: list[Step], floor: int | None, side: str) -> list[Step]:
    """The WINDOW_STEPS resolved steps just above the floor."""
    if len(above) < WINDOW_STEPS:
        at = (f"the floor at {step_offset(floor):.3g} s (k {floor})" if floor is not None
              else "no floor")
        raise FitError(f"{len(above)} resolved steps at or below 1 ps above {at} on the "
                       f"{side}-value side, fewer than {WINDOW_STEPS}", floor)
    return above[-WINDOW_STEPS:]


def window(steps: list[Step], side: str, pilot_tau_ps: float) -> tuple[list[Step], int | None]:
    """The WINDOW_STEPS resolved steps just above the floor, and the floor's k."""
    above, floor = resolved_above(steps, side, pilot_tau_ps)
    return _window(above, floor, side), floor


def fit(steps: list[Step], side: str, pilot_tau_ps: float) -> Fit:
    """t_cq = a - tau ln d over the window, by least squares, first pass's values."""
    from lmfit.models import LinearModel

    above, floor = resolved_above(steps, side, pilot_tau_ps)
    points = _window(above, floor, side)
    x = [math.log(p.d_s) for p in points]
    y = [p.last_ps for p in points]
    model = LinearModel()
    result = model.fit(y, model.make_params(slope=-50.0, intercept=0.0), x=x)
    tau = -result.params["slope"].value
    a = result.params["intercept"].value
    rms = math.sqrt(sum((yi - (a - tau * xi)) ** 2 for xi, yi in zip(x, y)) / len(x))
    if not (math.isfinite(tau) and tau > 0):
        raise FitError(f"the fit's tau is {tau:g} ps", floor)
    if rms > MAX_RMS_SHARE * tau:
        raise FitError(f"RMS residual {rms:.2f} ps over {len(points)} points from "
                       f"{points[0].d_s:.3g} to {points[-1].d_s:.3g} s, above "
                       f"{MAX_RMS_SHARE:.0%} of tau {tau:.2f} ps, {MAX_RMS_SHARE * tau:.2f} ps",
                       floor)
    return Fit(side, a, tau, rms, points, tau_interval_ps(x, y, a, tau), floor, above)


def tau_interval_ps(x: list[float], y: list[float], a_ps: float, tau_ps: float) -> float:
    """Half the 95% confidence interval of tau from the residuals of t_cq = a - tau x."""
    from scipy.stats import t as student

    n = len(x)
    mean_x = sum(x) / n
    sxx = sum((xi - mean_x) ** 2 for xi in x)
    squares = sum((yi - (a_ps - tau_ps * xi)) ** 2 for xi, yi in zip(x, y))
    return float(student.ppf(0.975, n - 2)) * math.sqrt(squares / (n - 2) / sxx)


def t0_ps(a_ps: float, tau_ps: float, tcq_nom_ps: float) -> float:
    """T0 = 2 exp((a - t_cq,nom) / tau), in ps. a is CK-to-Q at d = 1 s, so the
    exponential is in s."""
    exponent = (a_ps - tcq_nom_ps) / tau_ps
    value = 2 * math.exp(exponent) * 1e12 if exponent < 700 else math.inf
    if not (0 < value < math.inf):
        raise FitError(f"T0 = {value:g} ps is not a positive finite number")
    return value


def mtbf_exponent(tau_ps: float, t0_ps: float, budget_ps: float) -> float:
    """t / tau - ln T0 (T0 in s): ln MTBF less the clock and data rates, which both data
    edges of a crossing share."""
    if not (math.isfinite(tau_ps) and tau_ps > 0 and math.isfinite(t0_ps) and t0_ps > 0):
        raise FitError(f"tau {tau_ps!r} ps and T0 {t0_ps!r} ps must be positive and finite")
    return budget_ps / tau_ps - math.log(t0_ps * 1e-12)


def worse_edge(constants: dict[str, tuple[float, float]], budget_ps: float) -> str:
    """The data edge whose MTBF is smaller at a settling budget, from each edge's (tau, T0)
    in ps; not always the edge with the larger tau, since T0 weighs too."""
    if not constants:
        raise FitError("no data edge to choose the worse of")
    exponents = {edge: mtbf_exponent(tau, t0, budget_ps) for edge, (tau, t0) in constants.items()}
    return min(sorted(exponents), key=lambda edge: exponents[edge])


def decision_needed_s(fitted: Fit) -> float:
    """The latest CK-to-Q the balance must have resolved: t_cq(1 ps) + DECISION_TAUS tau."""
    return (fitted.predict_ps(1e-12) + DECISION_TAUS * fitted.tau_ps) * 1e-12


# Decks and runs


@dataclass(frozen=True)
class Stimulus:
    """How the metastability decks drive and load one cell for one data edge."""
    cell: str
    edge: str
    ports: tuple[str, ...]
    clock: str
    data: str
    output: str
    fixed: dict
    other_outputs: tuple[str, ...]
    corner: object
    header: str
    netlist: Path
    threshold: float
    full_ramp_s: float
    #: The measured edge's high phase, 50% to 50% (s); None holds the clock high to the end
    high_s: float | None = None

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def body(self, tb_s: float) -> str:
        vdd = self.vdd
        old, new = (0.0, vdd) if self.edge == "rise" else (vdd, 0.0)
        fixed = "\n".join(f"V{pin} {pin} 0 {vdd if level else 0:g}"
                          for pin, level in self.fixed.items())
        loads = "\n".join(f"CL_{o} {o} 0 {LOAD_FF * 1e-15:.6e}" for o in self.other_outputs)
        if self.high_s is None:
            note, low_param, fall = "and stays high to the end", "", ""
        else:
            note = f"and falls {self.high_s * 1e12:g} ps later, staying low to the end"
            low_param = f" th={float(self.high_s)!r}"
            fall = f" {{t1+th-tr/2}} {vdd:g} {{t1+th+tr/2}} 0"
        return render("metastability_body.sp", header=self.header, netlist=str(self.netlist),
                      clock_note=note, low_param=low_param, clock_fall=fall,
                      cell=self.cell,
                      tb=repr(float(tb_s)), t1=repr(T1_S), tr=repr(self.full_ramp_s),
                      ts=repr(STORE_S), thigh=repr(STORE_HIGH_S), vdd=f"{vdd:g}",
                      fixed_sources=fixed, cpin=self.clock, dpin=self.data,
                      vold=f"{old:g}", vnew=f"{new:g}", ports=" ".join(self.ports),
                      out=self.output, cload=f"{LOAD_FF * 1e-15:.6e}", other_loads=loads)

    def deck(self, kind: str, tb_s: float) -> str:
        return render(f"{kind}.sp", cell=self.cell, dpin=self.data, edge=self.edge,
                      cpin=self.clock, corner=self.corner.name, body=self.body(tb_s))


class Latch:
    """One ngspice process on a metastability deck, a transient a call."""

    def __init__(self, stimulus: Stimulus, kind: str, tb_s: float, folder: Path,
                 decision_s: float = DECISION_S):
        self.stimulus = stimulus
        self.decision_s = decision_s
        self.count = 0
        self.shift_s = 0.0
        name = f"{stimulus.cell}__{kind}_{stimulus.edge}"
        self.session = Session(name, stimulus.deck(kind, tb_s), folder)

    @property
    def transients(self) -> int:
        return self.session.transients

    def close(self) -> float:
        self.session.close()
        return self.session.cpu_s

    def run(self, params: dict[str, float], shift_s: float = 0.0) -> Step:
        """Q's crossings after the measured edge and its level at the decision time, with
        every source time shift_s later."""
        self.count += 1
        n = self.count
        st = self.stimulus
        vmid = st.threshold * st.vdd
        t1 = T1_S + shift_s
        start = t1 - st.full_ramp_s / 2
        tstop = t1 + self.decision_s + 0.1e-9
        if shift_s or self.shift_s:
            params = dict(params, t1=t1, ts=STORE_S + shift_s)
            self.shift_s = shift_s
        alters = "\n".join(f"alterparam {name}={value!r}" for name, value in params.items())
        crossings = "\n".join(
            f"meas tran c{j}_e{n} when v({st.output})={vmid:g} cross={j} td={start!r}"
            for j in range(1, MAX_CROSSINGS + 1))
        names = tuple(f"c{j}_e{n}" for j in range(1, MAX_CROSSINGS + 1)) + (f"cl_e{n}",)
        lines = self.session.send(
            f"{alters}\nreset\ntran {MAX_STEP_S:.3e} {tstop!r} 0 {MAX_STEP_S:.3e}\n"
            f"meas tran q_e{n} find v({st.output}) at={t1 + self.decision_s!r}\n"
            f"{crossings}\n"
            f"meas tran cl_e{n} when v({st.output})={vmid:g} cross=last td={start!r}\n"
            "destroy all", may_fail=names)
        level = _figure(lines, f"q_e{n}")
        if level is None:
            raise SimulationError(f"{self.session.name}: no level of {st.output} at the decision time")
        times = [_figure(lines, f"c{j}_e{n}") for j in range(1, MAX_CROSSINGS + 1)]
        count = 0
        for t in times:
            if t is None:
                break
            count += 1
        last = _figure(lines, f"cl_e{n}")
        if (count == 0) != (last is None):
            raise SimulationError(f"{self.session.name}: {count} crossing(s) but the last "
                                  f"crossing is {'missing' if last is None else 'found'}")
        first_ps = None if count == 0 else (times[0] - t1) * 1e12
        last_ps = None if last is None else (last - t1) * 1e12
        return Step("", -1, 0.0, count, first_ps, last_ps, level, self._resolved(level))

    def _resolved(self, level: float) -> str | None:
        """Which value Q holds at the decision time: "new", "old", or None between rails."""
        vdd = self.stimulus.vdd
        new_high = self.stimulus.edge == "rise"
        if level >= (1 - RAIL_SHARE) * vdd:
            return "new" if new_high else "old"
        if level <= RAIL_SHARE * vdd:
            return "old" if new_high else "new"
        return None


# Balance


@dataclass
class Pilot:
    """Q's last crossing at the two pilot offsets on the side that grows faster."""
    side: str
    tcq_ps: tuple[float, float]
    tau_ps: float
    decision_s: float


def pilot_tau_ps(tcq_ps: tuple[float, float]) -> float:
    """The slope of CK-to-Q against -ln d between the two pilot offsets."""
    near, far = PILOT_OFFSETS_S
    return (tcq_ps[1] - tcq_ps[0]) / math.log(near / far)


def pilot_decision_s(tcq_1ps_ps: float, tau_ps: float) -> float:
    """t_cq(1 ps) + PILOT_MARGIN x DECISION_TAUS x tau, up to the next PILOT_ROUND_S; past
    MAX_PERIODS clock periods the point has no decision time."""
    needed = (tcq_1ps_ps + PILOT_MARGIN * DECISION_TAUS * tau_ps) * 1e-12
    steps = math.ceil(round(needed / PILOT_ROUND_S, 6))
    decision = round(steps * PILOT_ROUND_S, 15)
    limit = MAX_PERIODS * CLOCK_PERIOD_S
    if decision > limit * (1 + 1e-12):
        raise FitError(f"the pilot's tau {tau_ps:.1f} ps and t_cq(1 ps) {tcq_1ps_ps:.1f} ps ask "
                       f"for a decision time of {decision * 1e9:.1f} ns, past {MAX_PERIODS} "
                       f"periods of {CLOCK_PERIOD_S * 1e9:g} ns ({limit * 1e9:g} ns)")
    return decision


def pilot_from(crossings: dict[str, tuple]) -> Pilot:
    """The pilot of the side that grows faster, from each side's last crossings (ps, None
    where Q did not resolve to that side) at the two pilot offsets."""
    slopes = {side: pilot_tau_ps(times) for side, times in crossings.items()
              if None not in times}
    growing = {side: tau for side, tau in slopes.items() if tau > 0}
    if not growing:
        shown = "; ".join(f"{side} side {', '.join('none' if t is None else f'{t:.1f}' for t in times)} ps"
                          for side, times in crossings.items())
        raise FitError(f"the pilot shows no growth: CK-to-Q at {PILOT_OFFSETS_S[0]:g} and "
                       f"{PILOT_OFFSETS_S[1]:g} s, {shown}")
    side = max(growing, key=lambda s: (growing[s], s == "new"))
    times = crossings[side]
    return Pilot(side, times, growing[side], pilot_decision_s(times[0], growing[side]))


@dataclass
class Balance:
    tb_s: float
    halvings: int
    transients: int
    cpu_s: float
    decision_s: float
    pilot: Pilot | None = None


def balance(stimulus: Stimulus, folder: Path, decision_s: float | None = None) -> Balance:
    """The data offset between Q taking the new value and keeping the old one, by halving
    to under RESOLUTION_S. Each offset reaches the circuit as its whole double.

    With no decision time given, a pilot sets it: the halving closes the bracket to
    PILOT_RESOLUTION_S with Q read DECISION_S after the edge (doubled while Q stands between
    the rails, up to the limit), Q's last crossing at the pilot offsets from its middle
    gives a first tau, and the halving goes on with the decision time that tau asks for.
    Where that time is longer than the one the bracket was closed with, the bracket is
    closed again from its ends with the longer time and the pilot run again, at most
    PILOT_ROUNDS times."""
    limit = MAX_PERIODS * CLOCK_PERIOD_S
    piloting = decision_s is None
    latch = Latch(stimulus, "balance", 0.0, folder, DECISION_S if piloting else decision_s)
    pilot = None
    try:
        def run(tb: float, doubling: bool) -> Step:
            step = latch.run({"tb": tb})
            while doubling and step.resolved is None and 2 * latch.decision_s <= limit * (1 + 1e-12):
                latch.decision_s *= 2
                step = latch.run({"tb": tb})
            return step

        def takes_new(offset: float, doubling: bool) -> bool:
            step = run(offset, doubling)
            if step.resolved is None:
                raise SimulationError(
                    f"{latch.session.name}: Q at {step.level_v:.3f} V at the decision time, "
                    f"{latch.decision_s * 1e9:g} ns after the edge, with the data at {offset!r} s, "
                    f"is not within {RAIL_SHARE:.0%} of a rail")
            return step.resolved == "new"

        def close(resolution: float, doubling: bool, early: float, late: float, halvings: int):
            while late - early >= resolution:
                if halvings == MAX_HALVINGS:
                    raise SimulationError(f"{latch.session.name}: the bracket is "
                                          f"{late - early:.3g} s after {MAX_HALVINGS} halvings")
                middle = (early + late) / 2
                if takes_new(middle, doubling):
                    early = middle
                else:
                    late = middle
                halvings += 1
            return early, late, halvings

        def ends() -> tuple[float, float]:
            early, late = BRACKET_S
            moves = 0
            while not takes_new(early, piloting):
                if moves == EARLY_MOVES:
                    raise SimulationError(f"{latch.session.name}: the data {-early * 1e12:g} ps "
                                          "before the edge does not store the new value")
                early *= 2
                moves += 1
            if takes_new(late, piloting):
                raise SimulationError(f"{latch.session.name}: the data {late * 1e12:g} ps after "
                                      "the edge stores the new value")
            return early, late

        if not piloting:
            early, late = ends()
            early, late, halvings = close(RESOLUTION_S, False, early, late, 0)
        else:
            # A run read before the latch resolves shows Q still at its old value, so the
            # bracket holds only where the pilot asks for no longer a time than it was closed with
            for _ in range(PILOT_ROUNDS):
                closed_with = latch.decision_s
                early, late = ends()
                early, late, halvings = close(PILOT_RESOLUTION_S, True, early, late, 0)
                closed_with = max(closed_with, latch.decision_s)
                middle = (early + late) / 2
                crossings = {}
                for side, sign in (("new", -1.0), ("old", 1.0)):
                    times = []
                    for d in PILOT_OFFSETS_S:
                        step = run(middle + sign * d, True)
                        times.append(step.last_ps if step.valid(side) else None)
                    crossings[side] = tuple(times)
                pilot = pilot_from(crossings)
                latch.decision_s = pilot.decision_s
                if pilot.decision_s <= closed_with * (1 + 1e-12):
                    break
            else:
                raise FitError(f"{latch.session.name}: after {PILOT_ROUNDS} pilots the decision "
                               f"time still grows, to {pilot.decision_s * 1e9:.1f} ns")
            early, late, halvings = close(RESOLUTION_S, False, early, late, halvings)
    except (SimulationError, FitError) as error:
        error.transients = latch.transients
        raise
    finally:
        cpu = latch.close()
    return Balance((early + late) / 2, halvings, latch.transients, cpu, latch.decision_s, pilot)


# Steps


@dataclass
class Sweep:
    nominal_ps: float
    steps: list[Step]
    transients: int
    cpu_s: float


def sweep(stimulus: Stimulus, tb_s: float, folder: Path, decision_s: float,
          both_sides: bool = True, side_all: str | None = None) -> Sweep:
    """The nominal CK-to-Q and the log steps in one process: all STEPS on the new side and
    every fourth on the old one, or all STEPS on ``side_all``."""
    latch = Latch(stimulus, "steps", tb_s, folder, decision_s)
    try:
        nominal = latch.run({"side": -1.0, "d": NOMINAL_SETUP_S})
        if nominal.resolved != "new" or nominal.last_ps is None:
            raise SimulationError(f"{latch.session.name}: the data {NOMINAL_SETUP_S * 1e9:g} ns "
                                  "before the balance point does not store the new value")
        plan = []
        if side_all is None:
            plan += [("new", k) for k in range(STEPS)]
            if both_sides:
                plan += [("old", k) for k in range(0, STEPS, OTHER_SIDE_EVERY)]
        else:
            plan += [(side_all, k) for k in range(STEPS)]
        steps = []
        for side, k in plan:
            d = step_offset(k)
            step = latch.run({"side": -1.0 if side == "new" else 1.0, "d": d})
            steps.append(replace(step, side=side, k=k, d_s=d))

        # Run the fitted side's steps at or below 1 ps again on a shifted time grid, after
        # every first-pass step, so that the first pass runs exactly as it did alone
        repeat = side_all or "new"
        for index, step in enumerate(steps):
            if step.side == repeat and step.k >= FIRST_FIT_STEP:
                again = latch.run({"side": -1.0 if repeat == "new" else 1.0, "d": step.d_s},
                                  shift_s=SHIFT_S)
                steps[index] = replace(step, shifted_crossings=again.crossings,
                                       shifted_last_ps=again.last_ps,
                                       shifted_resolved=again.resolved)
    finally:
        cpu = latch.close()
    return Sweep(nominal.last_ps, steps, latch.transients, cpu)


# Low phase


def low_agrees(step: Step, side: str, scale_ps: float) -> bool:
    """The two passes of a low-phase step agree: both resolved within RESOLVED_SHARE of the
    scale, or, on the old side, Q crossed in neither and so never left its old value."""
    if side == "old" and not step.crossed and step.shifted_crossed is False:
        return True
    return resolved(step, side, scale_ps)


def low_walk(steps: list[Step], tau_s_ps: float,
             high_s: float) -> tuple[list[Step], dict[str, int | None]]:
    """The low-phase steps that the sign-off line must lie above, and each side's floor.
    Walking down from 1 ps on each side, the floor is the first step whose two passes do
    not agree within RESOLVED_SHARE of tau_s; of the steps above it, those where Q crossed
    and its last crossing comes after the falling edge count."""
    if not (isinstance(tau_s_ps, (int, float)) and math.isfinite(tau_s_ps) and tau_s_ps > 0):
        raise FitError(f"tau_s {tau_s_ps!r} ps cannot judge the two passes")
    kept, floors = [], {}
    for side in SIDES:
        above, floors[side] = _walk(steps, side,
                                    lambda step: low_agrees(step, side, tau_s_ps))
        kept += [s for s in above if s.crossed and s.last_ps >= high_s * 1e12]
    return kept, floors


def low_steps(steps: list[Step], tau_s_ps: float,
              high_s: float) -> tuple[list[Step], dict[str, int | None]]:
    """low_walk's steps and floors, failing where no step counts."""
    kept, floors = low_walk(steps, tau_s_ps, high_s)
    if not kept:
        raise FitError(f"no low-phase step at or below 1 ps above the floor ends after the "
                       f"clock falls at {high_s * 1e12:.1f} ps (floors at k {floors['new']} "
                       f"and {floors['old']})")
    return kept, floors


@dataclass
class LowOutcome:
    """What the low-phase run of one (cell, corner, edge) gave."""
    cell: str
    edge: str
    high_s: float
    decision_s: float
    tb_s: float | None = None
    nominal_ps: float | None = None
    steps: list[Step] = field(default_factory=list)
    reason: str = ""
    transients: int = 0
    processes: int = 0
    cpu_s: float = 0.0


@dataclass
class LowPhaseJob:
    """Balance and steps of both sides of one cell and data edge with the clock falling
    high_s after the measured edge, at a given decision time, as a pool job. With a
    committed balance the steps start from it and must give the committed new-value side's
    first pass again."""
    name: str
    stimulus: Stimulus
    decision_s: float
    committed: Committed | None = None

    def planned(self) -> int:
        """Both bracket ends, their moves and the halving limit, then the nominal and each
        side's steps with their second pass."""
        repeats = STEPS - FIRST_FIT_STEP
        return (2 + EARLY_MOVES + MAX_HALVINGS + 1 + STEPS
                + len(range(0, STEPS, OTHER_SIDE_EVERY)) + repeats + 1 + STEPS + repeats)

    def run(self, folder: Path) -> LowOutcome:
        from .ngspice import advance
        st = self.stimulus
        outcome = LowOutcome(st.cell, st.edge, st.high_s, self.decision_s)
        try:
            if self.committed is not None:
                tb_s = self.committed.tb_s
            else:
                found = balance(st, folder, outcome.decision_s)
                tb_s = found.tb_s
                outcome.transients += found.transients
                outcome.cpu_s += found.cpu_s
                outcome.processes += 1
            outcome.tb_s = tb_s

            # Run the new side as the steps job does, then the old side in full
            first = sweep(st, tb_s, folder, outcome.decision_s)
            outcome.transients += first.transients
            outcome.cpu_s += first.cpu_s
            outcome.processes += 1
            outcome.nominal_ps = first.nominal_ps
            if self.committed is not None:
                moved = first_pass_differences([s for s in first.steps if s.side == "new"],
                                               tuple(s for s in self.committed.steps
                                                     if s.side == "new"))
                if moved:
                    raise SimulationError(
                        f"{self.name}: the new side's first pass from the committed balance "
                        f"differs from the committed points ({len(moved)} steps, {moved[0]})")
            second = sweep(st, tb_s, folder / "old", outcome.decision_s, side_all="old")
            outcome.transients += second.transients
            outcome.cpu_s += second.cpu_s
            outcome.processes += 1
            outcome.steps = [s for s in first.steps if s.side == "new"] + second.steps
        except (SimulationError, FitError) as error:
            outcome.reason = " ".join(str(error).split())
            outcome.transients += getattr(error, "transients", 0)
        advance(self.planned() - outcome.transients)
        return outcome


# One cell, corner and data edge


@dataclass
class EdgeOutcome:
    """What one (cell, corner, edge) gave: a fit, or the reason it has none."""
    cell: str
    edge: str
    tb_s: float | None = None
    nominal_ps: float | None = None
    fitted: Fit | None = None
    t0_ps: float | None = None
    steps: list[Step] = field(default_factory=list)
    decision_s: float | None = None
    pilot_tau_ps: float | None = None
    floor_k: int | None = None
    reason: str = ""
    transients: int = 0
    processes: int = 0
    cpu_s: float = 0.0
    kept_balance: bool = False


@dataclass(frozen=True)
class Committed:
    """A committed balance that the steps may start from, and the first pass it gave."""
    tb_s: float
    decision_s: float
    pilot_tau_ps: float
    steps: tuple = ()


def first_pass_differences(steps: list[Step], committed: tuple) -> list[str]:
    """The first-pass steps whose crossings or last crossing differ from the committed
    points of the same side and k."""
    before = {(s.side, int(s.k)): s for s in committed}
    found = []
    for step in steps:
        old = before.get((step.side, int(step.k)))
        if old is None:
            continue
        same_time = (old.last_ps is None and step.last_ps is None) or (
            old.last_ps is not None and step.last_ps is not None
            and abs(old.last_ps - step.last_ps) <= 1e-6)
        if old.crossings != step.crossings or not same_time:
            found.append(f"{step.side} k {int(step.k)}: {step.crossings} crossing(s) at "
                         f"{step.last_ps} ps, committed {old.crossings} at {old.last_ps} ps")
    return found


@dataclass
class EdgeJob:
    """Balance, steps, side rule, fit and T0 of one cell and data edge, as a pool job. With
    a committed balance the steps start from its t_b and decision time, and the first
    pass must give the committed points again."""
    name: str
    stimulus: Stimulus
    committed: Committed | None = None

    def planned(self) -> int:
        """Both bracket ends and the halving limit, the pilot, the steps of both sides, their
        second pass and the nominal, a second side's steps, and the same again with the
        decision doubled."""
        repeats = STEPS - FIRST_FIT_STEP
        once = (2 + EARLY_MOVES + MAX_HALVINGS + 1 + STEPS
                + len(range(0, STEPS, OTHER_SIDE_EVERY)) + repeats + STEPS + repeats + 1)
        pilots = PILOT_ROUNDS * (2 + EARLY_MOVES + 17 + 2 * len(PILOT_OFFSETS_S))
        return 2 * once + pilots

    def run(self, folder: Path) -> EdgeOutcome:
        from .ngspice import advance
        outcome = EdgeOutcome(self.stimulus.cell, self.stimulus.edge)
        decision = None
        spent = 0
        for attempt in range(2):
            here = folder / f"try{attempt}"
            try:
                if attempt == 0 and self.committed is not None:
                    tb_s, decision = self.committed.tb_s, self.committed.decision_s
                    outcome.pilot_tau_ps = self.committed.pilot_tau_ps
                    outcome.kept_balance = True
                else:
                    found = balance(self.stimulus, here, decision)
                    decision = found.decision_s
                    if found.pilot is not None:
                        outcome.pilot_tau_ps = found.pilot.tau_ps
                    tb_s = found.tb_s
                    spent += found.transients
                    outcome.transients += found.transients
                    outcome.cpu_s += found.cpu_s
                    outcome.processes += 1
                    outcome.kept_balance = False
                outcome.tb_s = tb_s
                first = sweep(self.stimulus, tb_s, here, decision)
                spent += first.transients
                outcome.transients += first.transients
                outcome.cpu_s += first.cpu_s
                outcome.processes += 1
                if outcome.kept_balance:
                    moved = first_pass_differences(first.steps, self.committed.steps)
                    if moved:
                        raise SimulationError(
                            f"{self.name}: the first pass from the committed balance differs "
                            f"from the committed points ({len(moved)} steps, {moved[0]}), so "
                            "the deck, netlist or header changed; measure a fresh balance")
                steps = first.steps
                side = growing_side(steps)
                if side == "old":
                    second = sweep(self.stimulus, tb_s, here / "old", decision, side_all="old")
                    spent += second.transients
                    outcome.transients += second.transients
                    outcome.cpu_s += second.cpu_s
                    outcome.processes += 1
                    steps = [s for s in steps if s.side == "new"] + second.steps
                outcome.steps = steps
                outcome.nominal_ps = first.nominal_ps
                outcome.decision_s = decision
                if outcome.pilot_tau_ps is None:
                    raise FitError("no pilot tau to judge the two passes by")
                fitted = fit(steps, side, outcome.pilot_tau_ps)
                outcome.floor_k = fitted.floor_k
            except (SimulationError, FitError) as error:
                outcome.reason = str(error)
                outcome.fitted = None
                outcome.floor_k = getattr(error, "floor_k", None)
                outcome.transients += getattr(error, "transients", 0)
                if decision is not None:
                    outcome.decision_s = decision
                break
            if decision >= decision_needed_s(fitted):
                outcome.fitted = fitted
                outcome.t0_ps = t0_ps(fitted.a_ps, fitted.tau_ps, first.nominal_ps)
                outcome.reason = ""
                break
            outcome.reason = (f"the decision time {decision * 1e9:g} ns is before t_cq(1 ps) + "
                              f"{DECISION_TAUS:.1f} tau = {decision_needed_s(fitted) * 1e9:.3f} ns")
            decision *= 2
        advance(self.planned() - spent)
        return outcome


# Held-out offsets


def held_out_steps(fitted_k: list[float]) -> list[float]:
    """Four eighth-decade offsets between fitted steps, spread over the fitted range."""
    ks = sorted(fitted_k)
    gaps = [k for k, nxt in zip(ks, ks[1:]) if nxt - k == 1]
    if len(gaps) < HELD_OUT:
        raise FitError(f"{len(gaps)} gaps between fitted steps, fewer than {HELD_OUT}")
    picks = [gaps[round(i * (len(gaps) - 1) / (HELD_OUT - 1))] for i in range(HELD_OUT)]
    return [k + 0.5 for k in picks]


@dataclass
class HeldOut:
    d_s: float
    predicted_ps: float
    simulated_ps: float | None
    nominal_ps: float

    @property
    def error_ps(self) -> float:
        return math.inf if self.simulated_ps is None else self.predicted_ps - self.simulated_ps

    @property
    def bound_ps(self) -> float:
        base = self.simulated_ps if self.simulated_ps is not None else self.predicted_ps
        return max(HELD_OUT_PCT / 100 * base, HELD_OUT_PS)

    @property
    def passed(self) -> bool:
        return abs(self.error_ps) <= self.bound_ps

    @property
    def excess_share(self) -> float:
        """The error as a share of the excess delay t_cq - t_cq,nom."""
        if self.simulated_ps is None:
            return math.inf
        return self.error_ps / (self.simulated_ps - self.nominal_ps)


@dataclass
class HeldOutJob:
    """The held-out gate of one fit in its own process on the steps deck's body: the two
    sides confirmed at plus and minus the smallest fitted step, then the held-out offsets."""
    name: str
    stimulus: Stimulus
    tb_s: float
    a_ps: float
    tau_ps: float
    nominal_ps: float
    side: str
    fitted_k: list[float]
    decision_s: float

    def planned(self) -> int:
        return 2 + HELD_OUT

    def run(self, folder: Path) -> list[HeldOut]:
        ks = held_out_steps(self.fitted_k)
        smallest = step_offset(max(self.fitted_k))
        latch = Latch(self.stimulus, "heldout", self.tb_s, folder, self.decision_s)
        try:
            early = latch.run({"side": -1.0, "d": smallest})
            late = latch.run({"side": 1.0, "d": smallest})
            if early.resolved != "new" or late.resolved != "old":
                raise SimulationError(
                    f"{latch.session.name}: at the balance point -+ {smallest:.3g} s Q ends "
                    f"{early.resolved or 'between rails'} and {late.resolved or 'between rails'}, "
                    "not new and old: the balance point does not carry over")
            found = []
            sign = -1.0 if self.side == "new" else 1.0
            for k in ks:
                d = step_offset(k)
                step = latch.run({"side": sign, "d": d})
                simulated = step.last_ps if step.valid(self.side) else None
                found.append(HeldOut(d, self.a_ps - self.tau_ps * math.log(d), simulated,
                                     self.nominal_ps))
        finally:
            latch.close()
        return found


# A corner's run


def stimulus_for(at, cell: str, edge: str, netlists: Path | None = None) -> Stimulus:
    """The cell driven as its CK-to-Q tables drive it: side pins at their functional
    levels, asynchronous pins inactive, every output loaded alike."""
    from . import characterise, nldm
    from . import stimulus as functions
    from .extract import kit_port_order

    structure = at.structure(cell)
    flop = functions.FlipFlop.from_structure(structure)
    th = nldm.Thresholds.from_header(at.header)
    outputs = [pin.name for pin in structure.pins.values() if pin.direction == "output"]
    if "Q" not in outputs:
        raise SimulationError(f"{cell} has no output Q")
    full = SLEW_PS * 1e-12 * th.slew_derate / (th.slew_hi - th.slew_lo)
    return Stimulus(cell, edge, tuple(kit_port_order(cell)), flop.clock, "D", "Q",
                    functions.clocked_levels(flop, "D"),
                    tuple(o for o in outputs if o != "Q"), at.corner,
                    at.corner.model_header(), characterise.netlist_path(cell, netlists),
                    th.delay, full)


def _constraints_ps(measured, edge: str, kinds: tuple[str, ...], slew_ps: float,
                    what: str) -> dict[str, float]:
    """D's constraints of one data edge at the fit's transitions (ps), interpolated in the
    written Liberty's tables of one cell."""
    from .table import Table

    found = {}
    for arc in measured.arcs:
        if arc.pin == "D" and arc.timing_type in kinds:
            for table in arc.tables:
                if table.name == f"{edge}_constraint":
                    found[arc.timing_type] = Table(table.index_1, table.values, table.index_2)
    missing = [kind for kind in kinds if kind not in found]
    if missing:
        raise SimulationError(f"{measured.name} has no D {' or '.join(missing)} "
                              f"{edge}_constraint table to give {what}")
    x = slew_ps / 1000
    return {kind: 1000 * found[kind].at(x, x) for kind in kinds}


def window_ps(measured, edge: str, slew_ps: float = SLEW_PS) -> float:
    """T_w: the setup plus the hold of D for this data edge at the fit's transitions."""
    found = _constraints_ps(measured, edge, ("setup_rising", "hold_rising"), slew_ps, "T_w")
    return found["setup_rising"] + found["hold_rising"]


def high_phase_s(measured, edge: str, tcq_nom_ps: float, slew_ps: float = SLEW_PS) -> float:
    """The low-phase run's high phase: half of t_cq,nom plus D's setup for this edge."""
    setup = _constraints_ps(measured, edge, ("setup_rising",), slew_ps,
                            "the low phase's clock")["setup_rising"]
    high = LOW_PHASE_SHARE * (tcq_nom_ps + setup) * 1e-12
    if not (math.isfinite(high) and high > 0):
        raise SimulationError(f"t_cq,nom {tcq_nom_ps!r} ps and setup {setup!r} ps give a high "
                              f"phase of {high!r} s")
    return high


def _written_cells(corner_name: str) -> dict:
    """The cells of the corner's Liberty in lib/, each as read once."""
    from . import CELLS, liberty
    library = _library_path(corner_name)
    return {m.name: m for m in liberty.read_measured(library, corner_name, CELLS)}


def signoff_constants(fitted: Fit, tau_latch_ps: float, tau_slave_ps: float,
                      tcq_nom_ps: float, low: list[Step]) -> tuple:
    """(tau_s, a_s, T0_s, a_low) in ps. tau_s is the largest of the fit's tau and the two
    latches' own. The line of slope tau_s lies above every resolved step of the clock held
    high from 1 ps down to the floor, and a_low puts it above every low-phase step given;
    a_s is the larger of the two intercepts."""
    for name, value in (("tau_latch", tau_latch_ps), ("the slave's tau", tau_slave_ps)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"{name} {value!r} ps is not a positive finite number")
    if not low:
        raise FitError("no low-phase step to hold the sign-off line above")
    if not fitted.above:
        raise FitError("no resolved step of the clock held high to hold the sign-off line above")
    tau_s = max(fitted.tau_ps, tau_latch_ps, tau_slave_ps)
    a_high = max(step.last_ps + tau_s * math.log(step.d_s) for step in fitted.above)
    a_low = max(step.last_ps + tau_s * math.log(step.d_s) for step in low)
    a_s = max(a_high, a_low)
    return tau_s, a_s, t0_ps(a_s, tau_s, tcq_nom_ps), a_low


@dataclass(frozen=True)
class LowPhase:
    """What the sign-off takes from an edge's low-phase run: its high phase and the steps
    the line must lie above, or the reason it gives none."""
    high_s: float | None
    steps: tuple = ()
    reason: str = ""


def low_phase_of(row, points, tau_s_ps: float, expected_high_s: float) -> LowPhase:
    """An edge's low phase from its low_phase.csv row and points, where it ran at the high
    phase that the rule gives now."""
    if row is None:
        return LowPhase(None, reason="no low-phase run (wotau metastability --low-phase)")
    if row.status != "measured":
        return LowPhase(row.high_s, reason=f"the low-phase run missed: {row.reason}")
    if not math.isclose(row.high_s, expected_high_s, rel_tol=1e-9):
        return LowPhase(row.high_s, reason=(
            f"the low-phase run had the clock high for {row.high_s * 1e12:.3f} ps, where "
            f"t_cq,nom and setup now give {expected_high_s * 1e12:.3f} ps; run "
            "wotau metastability --low-phase again"))
    try:
        kept, _ = low_steps(steps_from_points(points), tau_s_ps, row.high_s)
    except FitError as error:
        return LowPhase(row.high_s, reason=str(error))
    return LowPhase(row.high_s, tuple(kept))


def result_row(cell: str, edge: str, fitted: Fit | None, t0: float | None, t_w: float | None,
               reason: str, tb_s, nominal_ps, decision_s, pilot_tau_ps, transients, processes,
               floor_k: int | None = None, tau_latch_ps: float | None = None,
               latch_reason: str = "", tau_slave_ps: float | None = None,
               slave_reason: str = "", low: LowPhase | None = None):
    """One row of metastability.csv. A fit without a latch tau or a low phase beside it is
    a missed row that keeps the fit's figures, since its sign-off constants cannot be
    made."""
    from .results import EdgeResult

    if fitted is None:
        return EdgeResult(cell, edge, "missed", reason or "no fit", tb_s, None, None, None,
                          nominal_ps, None, None, None, None, None, decision_s, pilot_tau_ps,
                          SLEW_PS, LOAD_FF, None, None, None, transients, processes, floor_k)
    status, reason, signoff = "fitted", "", (None, None, None, None)
    low = low or LowPhase(None, reason="no low-phase run (wotau metastability --low-phase)")
    if tau_latch_ps is None:
        reason = f"the fit holds but the cell has no tau_latch: {latch_reason or 'not measured'}"
    elif tau_slave_ps is None:
        reason = f"the fit holds but the cell has no slave tau: {slave_reason or 'not measured'}"
    elif low.reason:
        reason = f"the fit holds but its low phase gives no sign-off: {low.reason}"
    else:
        signoff = signoff_constants(fitted, tau_latch_ps, tau_slave_ps, nominal_ps,
                                    list(low.steps))
    if reason:
        status = "missed"
    tau_s, a_s, t0_s, a_low = signoff
    return EdgeResult(cell, edge, status, reason, tb_s, fitted.tau_ps, t0, fitted.a_ps,
                      nominal_ps, fitted.side, fitted.fit_from_s, fitted.fit_to_s,
                      len(fitted.points), fitted.rms_ps, decision_s, pilot_tau_ps, SLEW_PS,
                      LOAD_FF, t_w,
                      t0 / t_w, t0 * math.exp(-0.1 * nominal_ps / fitted.tau_ps),
                      transients, processes, fitted.floor_k, tau_latch_ps, tau_s, a_s, t0_s,
                      tau_slave_ps, low.high_s, a_low)


def step_points(cell: str, edge: str, steps: list[Step], fitted: Fit | None):
    """Every step of one fit as rows of metastability_points.csv."""
    from .results import StepPoint

    kept = {(p.side, p.k) for p in fitted.points} if fitted else set()
    return [StepPoint(cell, edge, s.side, int(s.k), s.d_s,
                      s.last_ps if s.valid(s.side) else None,
                      s.crossings, s.first_ps, s.last_ps, s.crossed, (s.side, s.k) in kept,
                      s.shifted_crossings,
                      s.shifted_last_ps if s.shifted_valid(s.side) else None,
                      s.shifted_last_ps, s.shifted_crossed)
            for s in steps]


def steps_from_points(points) -> list[Step]:
    """The steps of one fit read back from metastability_points.csv."""
    steps = []
    for p in points:
        if p.crossed and p.last_ps is None:
            raise FitError(f"{p.cell} {p.edge} step {p.side} {p.k}: crossed but no last crossing")
        # A step that crossed and ended on the side it was run on has a CK-to-Q
        resolved = p.side if p.tcq_ps is not None else None
        shifted = p.side if p.shifted_tcq_ps is not None else None
        steps.append(Step(p.side, p.k, p.d_s, p.crossings, p.first_ps, p.last_ps, math.nan,
                          resolved, p.shifted_crossings, p.shifted_last_ps, shifted))
    return steps


# Commands


def _library_path(corner_name: str) -> Path:
    from . import ROOT, liberty
    return ROOT / "lib" / f"{liberty.library_name(corner_name)}.lib"


def refit_outcome(row, points) -> tuple:
    """Side rule, fit and T0 again from one edge's committed points, with no ngspice.
    Returns (Fit or None, T0 or None, reason, the floor's k)."""
    steps = steps_from_points(points)
    try:
        side = growing_side(steps)
        if row.pilot_tau_ps is None:
            raise FitError("no pilot tau to judge the two passes by")
        fitted = fit(steps, side, row.pilot_tau_ps)
    except FitError as error:
        return None, None, str(error), error.floor_k
    if row.decision_s < decision_needed_s(fitted):
        return None, None, (f"the decision time {row.decision_s * 1e9:g} ns is before "
                            f"t_cq(1 ps) + {DECISION_TAUS:.1f} tau = "
                            f"{decision_needed_s(fitted) * 1e9:.3f} ns"), fitted.floor_k
    try:
        return fitted, t0_ps(fitted.a_ps, fitted.tau_ps, row.tcq_nom_ps), "", fitted.floor_k
    except FitError as error:
        return None, None, str(error), fitted.floor_k


def plot(path: Path, cell: str, corner_name: str, edge: str, steps: list[Step],
         fitted: Fit | None, held: list[HeldOut] = ()) -> Path:
    """CK-to-Q against the offset: every step that resolved, the fitted region, the fitted
    line and the held-out points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for side, marker in (("new", "o"), ("old", "s")):
        shown = [s for s in steps if s.side == side and s.valid(side)]
        if shown:
            axes.semilogx([s.d_s for s in shown], [s.last_ps for s in shown], marker,
                          mfc="none", color="0.45", label=f"{side}-value side")
    if fitted is not None:
        xs = [p.d_s for p in fitted.points]
        axes.semilogx(xs, [p.last_ps for p in fitted.points], "o", color="C0",
                      label=f"fitted ({len(xs)} points)")
        line = [fitted.fit_from_s * 10 ** (-i / 20) for i in
                range(int(20 * math.log10(fitted.fit_from_s / fitted.fit_to_s)) + 1)]
        axes.semilogx(line, [fitted.predict_ps(d) for d in line], "-", color="C0",
                      label=f"tau {fitted.tau_ps:.2f} ps, RMS {fitted.rms_ps:.2f} ps")
    if held:
        axes.semilogx([h.d_s for h in held if h.simulated_ps is not None],
                      [h.simulated_ps for h in held if h.simulated_ps is not None], "x",
                      color="C3", label="held-out offsets")
    axes.set_xlabel("offset from the balance point d (s)")
    axes.set_ylabel("CK-to-Q, clock 50% to Q's last 50% (ps)")
    axes.set_title(f"{cell.removeprefix('sky130_fd_sc_hd__')} at {corner_name}, D {edge}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


@dataclass
class CornerRun:
    corner: str
    rows: list
    held: dict
    plots: list
    library: Path | None
    costs: dict = field(default_factory=dict)   # (cell, edge): (transients, processes, cpu_s)


def _merge(existing: list, fresh: list, cells: set[str]) -> list:
    """Rows of the cells run now replace theirs; the other cells' rows stay."""
    return [row for row in existing if row.cell not in cells] + fresh


def _write_files(corner_name: str, rows: list, points: list, command: str) -> None:
    from . import characterise, head_commit
    from . import results as files

    line = files.first_line(command, head_commit())
    files.write(files.results_path(corner_name, characterise.RESULTS), rows, line)
    files.write_points(files.points_path(corner_name, characterise.RESULTS), points, line)


def cell_latch_taus(corner_name: str) -> dict:
    """Each cell's tau_latch at a corner (the larger of its two D levels) or the reason it
    has none, from results/<corner>/latch_tau.csv; no entry where the file is missing."""
    from . import characterise
    from . import results as files

    path = files.latch_path(corner_name, characterise.RESULTS)
    if not path.exists():
        return {}
    return files.cell_latch_taus(files.read_latch(path))


def committed_balances(rows, points, cells) -> dict:
    """The committed balance, decision time, pilot tau and first-pass steps of each named
    cell's edges, where the results file holds all three figures."""
    found = {}
    for row in rows:
        if row.cell not in cells:
            continue
        if None in (row.t_b_s, row.decision_s, row.pilot_tau_ps):
            continue
        own = [p for p in points if (p.cell, p.edge) == (row.cell, row.edge)]
        found[(row.cell, row.edge)] = Committed(row.t_b_s, row.decision_s, row.pilot_tau_ps,
                                                tuple(steps_from_points(own)))
    return found


def measure(corner_name: str, cells, jobs: int | None = None, command: str = "",
            log=print, keep_balance: bool = False) -> CornerRun:
    """Balance, steps, fit, T0 and held-out offsets of each cell and data edge at a corner;
    writes results/<corner>/, the fits' plots under build/metastability/ and the corner's
    Liberty again with the constants. With keep_balance each edge starts its steps from
    its committed balance, whose first pass must come out as committed."""
    from . import ROOT, characterise
    from . import corner as corners
    from . import results as files
    from .ngspice import run_jobs

    at = corners.setup(corner_name)
    name = at.corner.name
    library = _library_path(name)

    # Check every input before the first simulation
    written = _written_cells(name)
    absent = [cell for cell in cells if cell not in written]
    if absent:
        raise SimulationError(f"{library} holds no {', '.join(absent)}: characterise them first")
    results_file = files.results_path(name, characterise.RESULTS)
    points_file = files.points_path(name, characterise.RESULTS)
    old_rows = files.read(results_file) if results_file.exists() else []
    old_points = files.read_points(points_file) if points_file.exists() else []
    kept_rows = [row for row in old_rows if row.cell not in set(cells)]
    for row in kept_rows:
        try:
            files.check_result(row, f"{results_file} {row.cell} {row.edge}")
        except files.ResultsError as error:
            raise SimulationError(f"{error}; the file is in an earlier form, so run every "
                                  "cell of the corner together") from None
    windows = {(cell, edge): window_ps(written[cell], edge)
               for cell in cells for edge in ("rise", "fall")}
    kept = committed_balances(old_rows, old_points, set(cells)) if keep_balance else {}
    if keep_balance:
        lacking = [f"{cell} D {edge}" for cell in cells for edge in ("rise", "fall")
                   if (cell, edge) not in kept]
        if lacking:
            raise SimulationError(f"{results_file} holds no balance of {', '.join(lacking)} "
                                  "to keep")
    edge_jobs = [EdgeJob(f"{cell}__{edge}", stimulus_for(at, cell, edge), kept.get((cell, edge)))
                 for cell in cells for edge in ("rise", "fall")]

    run_root = characterise.start_runs(name)
    outcomes = run_jobs(edge_jobs, run_root, jobs, label=f"metastability {name}")

    # Keep the outcomes beside the run, so that a failed write loses no simulation
    with open(run_root / "outcomes.pickle", "wb") as stream:
        pickle.dump(outcomes, stream)

    # Held-out offsets of every fit, each in a process of its own
    held_jobs, held_keys = [], []
    for job, outcome in zip(edge_jobs, outcomes):
        if isinstance(outcome, EdgeOutcome) and outcome.fitted is not None:
            f = outcome.fitted
            held_jobs.append(HeldOutJob(f"{job.name}__heldout", job.stimulus, outcome.tb_s,
                                        f.a_ps, f.tau_ps, outcome.nominal_ps, f.side,
                                        [p.k for p in f.points], outcome.decision_s))
            held_keys.append((outcome.cell, outcome.edge))
    held_found = run_jobs(held_jobs, characterise.start_runs(name), jobs,
                          label=f"held-out {name}") if held_jobs else []
    held = dict(zip(held_keys, held_found))

    latches = cell_latch_taus(name)
    slaves = cell_slave_taus(name)
    low_rows, low_points = committed_low_phases(name)
    rows, points, plots, costs = [], [], [], {}
    for job, outcome in zip(edge_jobs, outcomes):
        cell, edge = job.stimulus.cell, job.stimulus.edge
        if isinstance(outcome, EdgeOutcome):
            costs[(cell, edge)] = (outcome.transients, outcome.processes, outcome.cpu_s)
        if isinstance(outcome, SimulationError):
            rows.append(result_row(cell, edge, None, None, None, str(outcome), None,
                                   None, None, None, getattr(outcome, "transients", 0), 0))
            continue
        f = outcome.fitted
        tau_latch, latch_reason = latches.get(cell, (None, "not measured at this corner"))
        tau_slave, slave_reason = slaves.get(cell, (None, "not measured at this corner"))
        low = edge_low_phase(cell, edge, written[cell], outcome.nominal_ps,
                             (f.tau_ps, tau_latch, tau_slave), low_rows, low_points) if f else None
        rows.append(result_row(cell, edge, f, outcome.t0_ps,
                               windows[(cell, edge)] if f else None, outcome.reason,
                               outcome.tb_s, outcome.nominal_ps, outcome.decision_s,
                               outcome.pilot_tau_ps, outcome.transients, outcome.processes,
                               outcome.floor_k, tau_latch, latch_reason, tau_slave,
                               slave_reason, low))
        points += step_points(cell, edge, outcome.steps, f)
        found = held.get((cell, edge))
        plots.append((ROOT / "build" / "metastability" / name / f"{cell}-{edge}.png", cell,
                      name, edge, outcome.steps, f, found if isinstance(found, list) else ()))

    # Write the figures first, so that nothing simulated is lost to a plot
    done = set(cells)
    fresh = rows
    rows = _merge(old_rows, rows, done)
    points = [p for p in old_points if p.cell not in done] + points
    _write_files(name, rows, points, command)
    lib_path, _ = characterise.rewrite(name, command=f"{command} (constants written again)")
    drawn = [plot(*args) for args in plots]
    return CornerRun(name, fresh, held, drawn, lib_path, costs)


def cell_slave_taus(corner_name: str) -> dict:
    """Each cell's slave tau at a corner, as cell_latch_taus gives the master's."""
    from . import characterise
    from . import results as files

    path = files.latch_path(corner_name, characterise.RESULTS)
    if not path.exists():
        return {}
    return files.cell_latch_taus(files.read_latch(path), "slave")


def low_phase_row(outcome: LowOutcome, tau_s_ps: float | None):
    """One row of low_phase.csv and the outcome's steps as points, the steps that the
    sign-off line must lie above marked as fitted."""
    from .results import LowPhaseRow

    kept, floors = [], {side: None for side in SIDES}
    if not outcome.reason and tau_s_ps is not None:
        kept, floors = low_walk(outcome.steps, tau_s_ps, outcome.high_s)
    counted = {(s.side, s.k) for s in kept}
    status = "missed" if outcome.reason else "measured"
    row = LowPhaseRow(outcome.cell, outcome.edge, status, outcome.reason, outcome.high_s,
                      outcome.decision_s, outcome.tb_s, outcome.nominal_ps, floors["new"],
                      floors["old"], len(kept) if status == "measured" else None,
                      outcome.transients, outcome.processes, outcome.cpu_s)
    points = [replace(point, fitted=(point.side, point.k) in counted)
              for point in step_points(outcome.cell, outcome.edge, outcome.steps, None)]
    return row, points


def low_phase_decision(row, points, masters: dict, slaves: dict) -> tuple:
    """(decision time, tau_s, "") of an edge's low phase from its committed fit and the
    cell's latch taus, or (None, None, the reason) where it has none. The decision time is
    the pilot's rule on t_cq(1 ps) of the fit and tau_s."""
    own = [p for p in points if (p.cell, p.edge) == (row.cell, row.edge)]
    fitted, _, reason, _ = refit_outcome(row, own) if own else (None, None, "no points", None)
    if fitted is None:
        return None, None, f"no fit: {reason or row.reason}"
    taus = (fitted.tau_ps, masters.get(row.cell, (None,))[0], slaves.get(row.cell, (None,))[0])
    if None in taus:
        return None, None, "no latch tau: run wotau latch at this corner first"
    return pilot_decision_s(fitted.predict_ps(1e-12), max(taus)), max(taus), ""


def low_phase(corner_name: str, cells, jobs: int | None = None, command: str = "",
              log=print, keep_balance: bool = False) -> CornerRun:
    """The low-phase run of every committed fit of the cells at a corner; writes
    low_phase.csv and low_phase_points.csv, keeping the other cells' rows, and fits the
    corner again with them. With keep_balance each edge starts from its committed low-phase
    balance and decision time."""
    from . import characterise, head_commit
    from . import corner as corners
    from . import results as files
    from .ngspice import run_jobs

    at = corners.setup(corner_name)
    name = at.corner.name
    written = _written_cells(name)
    rows = files.read(files.results_path(name, characterise.RESULTS))
    points = files.read_points(files.points_path(name, characterise.RESULTS))
    masters, slaves = cell_latch_taus(name), cell_slave_taus(name)
    low_file = files.low_path(name, characterise.RESULTS)
    low_points_file = files.low_points_path(name, characterise.RESULTS)
    old_rows = files.read_low(low_file) if low_file.exists() else []
    old_points = files.read_points(low_points_file) if low_points_file.exists() else []
    line = files.first_line(command or f"wotau.metastability.low_phase({name})", head_commit())

    # Plan each fit's run before the first simulation
    low_jobs, scales = [], {}
    for row in rows:
        if row.cell not in cells:
            continue
        decision, tau_s, reason = low_phase_decision(row, points, masters, slaves)
        if decision is None:
            log(f"  no low phase  {row.cell} D {row.edge}: {reason}")
            continue
        high = high_phase_s(written[row.cell], row.edge, row.tcq_nom_ps)
        stimulus = replace(stimulus_for(at, row.cell, row.edge), high_s=high)
        committed = None
        if keep_balance:
            old = next((r for r in old_rows if (r.cell, r.edge) == (row.cell, row.edge)
                        and r.status == "measured"), None)
            if old is None or not math.isclose(old.high_s, high, rel_tol=1e-9):
                raise SimulationError(f"{low_file} holds no balance of {row.cell} D {row.edge} "
                                      f"at a high phase of {high * 1e12:.3f} ps to keep")
            decision = old.decision_s
            committed = Committed(old.t_b_s, old.decision_s, 0.0, tuple(steps_from_points(
                [p for p in old_points if (p.cell, p.edge) == (row.cell, row.edge)])))
        low_jobs.append(LowPhaseJob(f"{row.cell}__{row.edge}__low", stimulus, decision,
                                    committed))
        scales[(row.cell, row.edge)] = tau_s
    if not low_jobs:
        raise SimulationError(f"no fit of {', '.join(cells)} at {name} to run a low phase for")

    run_root = characterise.start_runs(name)
    outcomes = run_jobs(low_jobs, run_root, jobs, label=f"low phase {name}")
    with open(run_root / "outcomes.pickle", "wb") as stream:
        pickle.dump(outcomes, stream)
    fresh_rows, fresh_points = [], []
    for job, outcome in zip(low_jobs, outcomes):
        st = job.stimulus
        if isinstance(outcome, SimulationError):
            outcome = LowOutcome(st.cell, st.edge, st.high_s, job.decision_s,
                                 reason=" ".join(str(outcome).split()))
        row, found = low_phase_row(outcome, scales[(st.cell, st.edge)])
        fresh_rows.append(row)
        fresh_points += found
        log(f"  {row.status} {row.cell} D {row.edge}: clock high {row.high_s * 1e12:.1f} ps, "
            f"{row.points} step(s) for the sign-off line, floors at k {row.floor_new_k} (new) "
            f"and {row.floor_old_k} (old), {row.transients} transients, {row.cpu_s:.0f} CPU-s "
            f"{row.reason}")

    done = {(r.cell, r.edge) for r in fresh_rows}
    files.write_low(low_file, [r for r in old_rows if (r.cell, r.edge) not in done]
                    + fresh_rows, line)
    files.write_points(low_points_file, [p for p in old_points if (p.cell, p.edge) not in done]
                       + fresh_points, line)
    return refit(name, f"{command} (refit with the low phase)")


def refit(corner_name: str, command: str = "") -> CornerRun:
    """The side rule, fit and T0 of every committed edge again from its points, and the
    counted steps of each low phase."""
    from . import characterise, head_commit
    from . import results as files

    name = corner_name
    results_file = files.results_path(name, characterise.RESULTS)
    rows = files.read(results_file)
    points = files.read_points(files.points_path(name, characterise.RESULTS))
    low = committed_low_phases(name)
    fresh_rows, fresh_points = _refit_rows(name, rows, points, str(results_file), low)
    _write_files(name, fresh_rows, fresh_points, command)
    low_rows, low_points = _refit_low(fresh_rows, low)
    if low_rows:
        line = files.first_line(command or f"wotau.metastability.refit({name})", head_commit())
        files.write_low(files.low_path(name, characterise.RESULTS), low_rows, line)
        files.write_points(files.low_points_path(name, characterise.RESULTS), low_points, line)
    lib_path, _ = characterise.rewrite(name, command=f"{command} (constants written again)")
    return CornerRun(name, fresh_rows, {}, [], lib_path)


def _refit_low(rows, low: tuple[dict, list]) -> tuple[list, list]:
    """Every committed low_phase.csv row and its points again, the floors and the counted
    steps judged on each edge's largest tau in rows; empty where the corner has no low
    phase."""
    low_rows, low_points = low
    scales = {(r.cell, r.edge): max(r.tau_ps, r.tau_latch_ps, r.tau_slave_ps) for r in rows
              if None not in (r.tau_ps, r.tau_latch_ps, r.tau_slave_ps)}
    fresh_rows, fresh_points = [], []
    for (cell, edge), row in low_rows.items():
        steps = steps_from_points([p for p in low_points if (p.cell, p.edge) == (cell, edge)])
        outcome = LowOutcome(cell, edge, row.high_s, row.decision_s, row.t_b_s, row.tcq_nom_ps,
                             steps, row.reason, row.transients, row.processes, row.cpu_s)
        fresh, found = low_phase_row(outcome, scales.get((cell, edge)))
        fresh_rows.append(fresh)
        fresh_points += found
    return fresh_rows, fresh_points


def committed_low_phases(corner_name: str) -> tuple[dict, list]:
    """The corner's low_phase.csv rows by (cell, edge), and its points; empty where the
    files are missing."""
    from . import characterise
    from . import results as files

    path = files.low_path(corner_name, characterise.RESULTS)
    if not path.exists():
        return {}, []
    rows = {(r.cell, r.edge): r for r in files.read_low(path)}
    return rows, files.read_points(files.low_points_path(corner_name, characterise.RESULTS))


def edge_low_phase(cell: str, edge: str, measured, tcq_nom_ps: float, taus: tuple,
                   low_rows: dict, low_points: list) -> LowPhase | None:
    """One edge's low phase as the sign-off takes it, judged on the largest of the fit's and
    the latches' taus; None where one of them is missing."""
    if None in taus:
        return None
    own = [p for p in low_points if (p.cell, p.edge) == (cell, edge)]
    return low_phase_of(low_rows.get((cell, edge)), own, max(taus),
                        high_phase_s(measured, edge, tcq_nom_ps))


def _refit_rows(name: str, rows, points, where: str,
                low: tuple[dict, list]) -> tuple[list, list]:
    """Every row and its points again from the committed points, latch taus and low
    phases (committed_low_phases)."""
    written = _written_cells(name)
    latches = cell_latch_taus(name)
    slaves = cell_slave_taus(name)
    low_rows, low_points = low
    fresh_rows, fresh_points = [], []
    for row in rows:
        own = [p for p in points if (p.cell, p.edge) == (row.cell, row.edge)]
        if not own:
            if row.status == "fitted":
                raise FitError(f"{where}: {row.cell} {row.edge} is fitted but has no points")
            fresh_rows.append(row)
            continue
        fitted, t0, reason, floor_k = refit_outcome(row, own)
        t_w = window_ps(written[row.cell], row.edge) if fitted else None
        tau_latch, latch_reason = latches.get(row.cell, (None, "not measured at this corner"))
        tau_slave, slave_reason = slaves.get(row.cell, (None, "not measured at this corner"))
        low = edge_low_phase(row.cell, row.edge, written[row.cell], row.tcq_nom_ps,
                             (fitted.tau_ps, tau_latch, tau_slave), low_rows,
                             low_points) if fitted else None
        fresh_rows.append(result_row(row.cell, row.edge, fitted, t0, t_w,
                                     reason or row.reason, row.t_b_s, row.tcq_nom_ps,
                                     row.decision_s, row.pilot_tau_ps, row.transients,
                                     row.processes, floor_k, tau_latch, latch_reason,
                                     tau_slave, slave_reason, low))
        fresh_points += step_points(row.cell, row.edge, steps_from_points(own), fitted)
    return fresh_rows, fresh_points


#: Figures of a row that a refit of its committed points must give again
REFIT_FIGURES = ("status", "side", "floor_k", "points", "fit_from_s", "fit_to_s", "tau_ps",
                 "a_ps", "rms_ps", "t0_ps", "tau_latch_ps", "tau_s_ps", "a_s_ps", "t0_s_ps",
                 "tau_slave_ps", "high_s", "a_low_ps")


def _differ(fresh, committed) -> bool:
    if isinstance(fresh, float) and isinstance(committed, float):
        return not math.isclose(fresh, committed, rel_tol=1e-9, abs_tol=1e-12)
    return fresh != committed


def refit_check(corner_name: str) -> list[tuple[str, str, list[str]]]:
    """Fit every committed edge again from its points and write the corner's Liberty into
    a scratch folder, writing nothing committed. Returns (cell, edge, differences) of every
    row: each figure that the refit or the Liberty read back gives unlike the results file."""
    import tempfile

    from . import characterise, liberty
    from . import results as files

    name = corner_name
    results_file = files.results_path(name, characterise.RESULTS)
    rows = files.read(results_file)
    points = files.read_points(files.points_path(name, characterise.RESULTS))
    low = committed_low_phases(name)
    fresh_rows, _ = _refit_rows(name, rows, points, str(results_file), low)
    low_committed = low[0]
    low_fresh = {(r.cell, r.edge): r for r in _refit_low(fresh_rows, low)[0]}
    found = []
    with tempfile.TemporaryDirectory() as scratch:
        path, _ = characterise.rewrite(name, out_dir=Path(scratch) / "lib",
                                       command="wotau metastability --refit --check")
        carried = {m.name: m.metastability for m in
                   liberty.read_measured(path, name, [r.cell for r in rows])}
        for committed, fresh in zip(rows, fresh_rows):
            differences = [f"{column} {getattr(fresh, column)!r}, committed "
                           f"{getattr(committed, column)!r}"
                           for column in REFIT_FIGURES
                           if _differ(getattr(fresh, column), getattr(committed, column))]
            meta = carried.get(committed.cell)
            edge = meta.edges.get(committed.edge) if meta else None
            if committed.status == "fitted":
                if edge is None:
                    differences.append("the Liberty carries no constants of this edge")
                else:
                    for column, value in (("tau_s_ps", edge.tau_ps), ("t0_s_ps", edge.t0_ps),
                                          ("tau_ps", edge.tau_fit_ps), ("t0_ps", edge.t0_fit_ps),
                                          ("tau_latch_ps", meta.tau_latch_ps),
                                          ("tau_slave_ps", meta.tau_slave_ps)):
                        if _differ(float(value), float(getattr(committed, column))):
                            differences.append(f"the Liberty's {column} {value!r}, committed "
                                               f"{getattr(committed, column)!r}")
            elif edge is not None:
                differences.append("the Liberty carries constants of a missed edge")
            low = low_committed.get((committed.cell, committed.edge))
            again = low_fresh.get((committed.cell, committed.edge))
            if low is not None:
                differences += [f"the low phase's {column} {getattr(again, column)!r}, "
                                f"committed {getattr(low, column)!r}"
                                for column in ("floor_new_k", "floor_old_k", "points")
                                if getattr(again, column) != getattr(low, column)]
            found.append((committed.cell, committed.edge, differences))
    return found


def heldout_gate(corner_name: str, jobs: int | None = None) -> list[tuple]:
    """The held-out gate of every edge whose constants the corner's Liberty carries.
    Returns (cell, edge, HeldOut list or SimulationError)."""
    from . import characterise
    from . import corner as corners
    from . import results as files
    from .ngspice import run_jobs

    at = corners.setup(corner_name)
    name = at.corner.name
    library = _library_path(name)
    carried = {(m.name, edge): constants
               for m in _written_cells(name).values() if m.metastability
               for edge, constants in m.metastability.edges.items()}
    if not carried:
        return []
    rows = {(r.cell, r.edge): r for r in files.read(files.results_path(name, characterise.RESULTS))}
    points = files.read_points(files.points_path(name, characterise.RESULTS))
    jobs_list, keys = [], []
    for (cell, edge), constants in sorted(carried.items()):
        row = rows.get((cell, edge))
        if row is None or row.status != "fitted":
            raise FitError(f"{library} carries tau and T0 of {cell} {edge}, which "
                           f"results/{name}/metastability.csv does not hold as fitted")
        if not (math.isclose(row.tau_ps, constants.tau_fit_ps, rel_tol=1e-9)
                and math.isclose(row.t0_ps, constants.t0_fit_ps, rel_tol=1e-9)):
            raise FitError(f"{library}: {cell} {edge} carries the fit's tau "
                           f"{constants.tau_fit_ps:g} ps and T0 {constants.t0_fit_ps:g} ps, the "
                           f"results file {row.tau_ps:g} and {row.t0_ps:g}")
        fitted_k = [p.k for p in points if (p.cell, p.edge) == (cell, edge) and p.fitted]
        jobs_list.append(HeldOutJob(f"{cell}__{edge}__heldout", stimulus_for(at, cell, edge),
                                    row.t_b_s, row.a_ps, row.tau_ps, row.tcq_nom_ps, row.side,
                                    fitted_k, row.decision_s))
        keys.append((cell, edge))
    found = run_jobs(jobs_list, characterise.start_runs(name), jobs, label=f"held-out {name}")
    return [(cell, edge, result) for (cell, edge), result in zip(keys, found)]


# Measured again against the committed fits


@dataclass
class Recheck:
    """One edge measured again: its tau against the committed tau, within the two fits'
    95% intervals added."""
    cell: str
    edge: str
    committed_tau_ps: float
    committed_interval_ps: float
    tau_ps: float | None
    interval_ps: float | None
    reason: str = ""

    @property
    def tolerance_ps(self) -> float | None:
        if self.interval_ps is None:
            return None
        return self.committed_interval_ps + self.interval_ps

    @property
    def passed(self) -> bool:
        return (self.tau_ps is not None and self.interval_ps is not None
                and abs(self.tau_ps - self.committed_tau_ps) <= self.tolerance_ps)


def committed_fits(corner_name: str, cells) -> dict:
    """The committed fit of each named cell and data edge, fitted again from its points;
    an edge with no committed fit fails."""
    from . import characterise
    from . import results as files

    path = files.results_path(corner_name, characterise.RESULTS)
    if not path.is_file():
        raise FitError(f"{path} is missing: there is no committed fit to measure against")
    rows = {(r.cell, r.edge): r for r in files.read(path)}
    points = files.read_points(files.points_path(corner_name, characterise.RESULTS))
    found = {}
    for cell in cells:
        for edge in ("rise", "fall"):
            row = rows.get((cell, edge))
            if row is None or row.status != "fitted":
                raise FitError(f"{path} holds no fit of {cell} D {edge} to measure against")
            fitted, _, reason, _ = refit_outcome(row, [p for p in points
                                                    if (p.cell, p.edge) == (cell, edge)])
            if fitted is None:
                raise FitError(f"{path}: the committed points of {cell} D {edge} do not fit "
                               f"again: {reason}")
            found[(cell, edge)] = fitted
    return found


def recheck(corner_name: str, cells, jobs: int | None = None) -> list[Recheck]:
    """Each edge of the named cells measured again on the netlists as they stand, writing
    nothing, with its tau against the committed fit's, within the two fits' 95% intervals."""
    from . import characterise
    from . import corner as corners
    from .ngspice import run_jobs

    at = corners.setup(corner_name)
    committed = committed_fits(at.corner.name, cells)
    keys = sorted(committed)
    edge_jobs = [EdgeJob(f"{cell}__{edge}", stimulus_for(at, cell, edge)) for cell, edge in keys]
    outcomes = run_jobs(edge_jobs, characterise.start_runs(at.corner.name), jobs,
                        label=f"metastability again {at.corner.name}")
    checks = []
    for (cell, edge), outcome in zip(keys, outcomes):
        before = committed[(cell, edge)]
        if isinstance(outcome, SimulationError):
            checks.append(Recheck(cell, edge, before.tau_ps, before.tau_interval_ps, None, None,
                                  str(outcome)))
        elif outcome.fitted is None:
            checks.append(Recheck(cell, edge, before.tau_ps, before.tau_interval_ps, None, None,
                                  outcome.reason))
        else:
            checks.append(Recheck(cell, edge, before.tau_ps, before.tau_interval_ps,
                                  outcome.fitted.tau_ps, outcome.fitted.tau_interval_ps))
    return checks
