"""MTBF in log space."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

#: The largest natural logarithm whose exponential a double holds
LN_DOUBLE_MAX = math.log(1.7976931348623157e308)
SECONDS_PER_HOUR = 3600.0
#: A year of 365 days
SECONDS_PER_YEAR = 365 * 24 * 3600.0
EDGES = ("rise", "fall")


class MtbfError(ValueError):
    """An input that no MTBF can be computed from."""


def _positive(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MtbfError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise MtbfError(f"{name} is {value!r}; it must be a positive finite number")
    return number


@dataclass(frozen=True)
class Stage:
    """One flip-flop of a chain: its cell's tau (ps) and the settling time it is given (ps)."""
    cell: str
    tau_ps: float
    budget_ps: float

    def __post_init__(self) -> None:
        _positive(self.tau_ps, f"tau of {self.cell}")
        if not (math.isfinite(self.budget_ps) and self.budget_ps >= 0):
            raise MtbfError(f"the budget of {self.cell} is {self.budget_ps!r} ps; it must be "
                            "finite and not below 0")


def ln_mtbf(stages: list[Stage], t0_ps: float, fc_hz: float, fd_hz: float,
            devices: float = 1) -> float:
    """ln MTBF (s) of a chain: the sum of t_i / tau_i over its stages, less ln T0 of the
    first flip-flop, ln fc, ln fd and ln of the number of devices. Nothing is
    exponentiated."""
    if not stages:
        raise MtbfError("a chain needs at least one stage")
    t0 = _positive(t0_ps, "T0") * 1e-12
    fc = _positive(fc_hz, "the clock rate fc")
    fd = _positive(fd_hz, "the data rate fd")
    n = _positive(devices, "the number of devices")
    exponent = sum(s.budget_ps / s.tau_ps for s in stages)
    return exponent - math.log(t0) - math.log(fc) - math.log(fd) - math.log(n)


def chain(cells_and_taus: list[tuple[str, float]], first_budget_ps: float,
          period_ps: float) -> list[Stage]:
    """The stages of a chain on one clock: the first flip-flop settles for
    first_budget_ps, each later one for a whole period."""
    return [Stage(cell, tau, first_budget_ps if i == 0 else period_ps)
            for i, (cell, tau) in enumerate(cells_and_taus)]


def design_ln_mtbf(ln_values: list[float]) -> float:
    """ln MTBF of a design whose crossings fail independently: their failure rates add."""
    if not ln_values:
        raise MtbfError("a design needs at least one crossing")
    for value in ln_values:
        if not math.isfinite(value):
            raise MtbfError(f"ln MTBF {value!r} of a crossing is not finite")
    least = min(ln_values)
    return least - math.log(sum(math.exp(least - v) for v in ln_values))


def settling_ps(target_ln_s: float, tau_ps: float, t0_ps: float, fc_hz: float, fd_hz: float,
                devices: float = 1) -> float:
    """The settling time (ps) of one flip-flop that gives ln MTBF = target_ln_s."""
    tau = _positive(tau_ps, "tau")
    if not math.isfinite(target_ln_s):
        raise MtbfError(f"the target ln MTBF {target_ln_s!r} is not finite")
    rest = (math.log(_positive(t0_ps, "T0") * 1e-12) + math.log(_positive(fc_hz, "fc"))
            + math.log(_positive(fd_hz, "fd")) + math.log(_positive(devices, "devices")))
    return tau * (target_ln_s + rest)


def worse_edge(ln_by_edge: dict[str, float]) -> str:
    """The data edge with the smaller MTBF; it is the one signed off."""
    if not ln_by_edge:
        raise MtbfError("no data edge to choose the worse of")
    for edge, value in ln_by_edge.items():
        if not math.isfinite(value):
            raise MtbfError(f"ln MTBF {value!r} of D {edge} is not finite")
    return min(sorted(ln_by_edge), key=lambda edge: ln_by_edge[edge])


def display(ln_s: float) -> str:
    """An MTBF given as its natural logarithm, in s, h or years, or as 10^X s where its
    value is past the range of a double either way; never inf and never a rounded zero."""
    if not math.isfinite(ln_s):
        raise MtbfError(f"ln MTBF {ln_s!r} is not finite")
    if abs(ln_s) > LN_DOUBLE_MAX - 1:
        return f"10^{ln_s / math.log(10):.2f} s"
    seconds = math.exp(ln_s)
    if seconds < SECONDS_PER_HOUR:
        return f"{seconds:.3g} s"
    if seconds < SECONDS_PER_YEAR:
        return f"{seconds / SECONDS_PER_HOUR:.3g} hours"
    return f"{seconds / SECONDS_PER_YEAR:.3g} years"


def log10_s(ln_s: float) -> float:
    return ln_s / math.log(10)


# Constants from a Liberty


@dataclass(frozen=True)
class EdgeConstants:
    """The tau and T0 (ps) that one data edge is signed off with, and the slope fit's
    where they come from a Liberty (None for constants given on the command line)."""
    tau_ps: float
    t0_ps: float
    tau_fit_ps: float | None = None
    t0_fit_ps: float | None = None
    #: The cell's wotau_condition, which names the clock the constants hold for
    condition: str | None = None

    def describe(self) -> str:
        text = f"tau {self.tau_ps:g} ps, T0 {self.t0_ps:g} ps"
        if self.tau_fit_ps is None or self.t0_fit_ps is None:
            return text
        return f"{text} (fit tau {self.tau_fit_ps:g} ps, T0 {self.t0_fit_ps:g} ps)"


def constants_from_liberty(path: Path | str, corner_name: str, cell: str) -> dict[str, EdgeConstants]:
    """The sign-off tau and T0 of each data edge of a cell in a corner's Liberty
    (wotau_tau_* and wotau_t0_*), with the fit's beside them. A cell without them, or
    with one edge only, fails, because both edges are needed to sign off."""
    from . import CELLS, liberty

    try:
        measured = {m.name: m for m in liberty.read_measured(path, corner_name, CELLS)}
    except liberty.LibertyError as error:
        raise MtbfError(str(error)) from None
    if cell not in measured:
        raise MtbfError(f"{path} holds no cell {cell}")
    meta = measured[cell].metastability
    if meta is None:
        raise MtbfError(f"{path}: {cell} carries no wotau_tau or wotau_t0 attribute")
    missing = [edge for edge in EDGES if edge not in meta.edges]
    if missing:
        raise MtbfError(f"{path}: {cell} carries no tau or T0 of D {' or D '.join(missing)}, "
                        "so the worse edge cannot be chosen")
    return {edge: EdgeConstants(meta.edges[edge].tau_ps, meta.edges[edge].t0_ps,
                                meta.edges[edge].tau_fit_ps, meta.edges[edge].t0_fit_ps,
                                meta.condition)
            for edge in EDGES}
