"""CK-to-Q delay and transition tables."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ngspice import Job, Result, SimulationError, render


#: Clock period less four full input ramps (s) at tt_025C_1v80; the deck's tp and the
#: measure windows use it alike, stretched by the corner's time scale.
TBASE_S = 6e-9

#: Q stands within this share of VDD of its rail just before the next clock edge, or the
#: period was too short for the load and the point fails.
SETTLED_SHARE = 0.02

#: Largest time step (s). meas interpolates linearly between time points, so a coarser
#: step stretches the output transition (by up to 13% at a 20 ps step).
MAX_STEP_S = 2e-12


#: A point's figures: the delays and slews of both edges, and Q's level just before each
#: measured clock edge
FIGURES = ("d1", "d2", "s1", "s2", "q1", "q2")


@dataclass
class CellPorts:
    """How to drive a cell for an arc: its SPICE ports and the level of every other input."""
    cell: str
    ports: list[str]          # kit SPICE port order
    clock: str = "CLK"
    data: str = "D"
    fixed: dict | None = None  # other inputs held at a level, e.g. {"SCE": 0, "DE": 1}


@dataclass
class Thresholds:
    """Delay and slew thresholds as fractions of VDD, from the library header."""
    delay: float = 0.5
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    #: A table transition times this derate is the time between the slew thresholds.
    slew_derate: float = 1.0

    @classmethod
    def from_header(cls, facts) -> "Thresholds":
        """The kit's thresholds; rise and fall must agree, since one deck measures both."""
        pairs = {
            "delay": ("input_threshold_pct_rise", "input_threshold_pct_fall",
                      "output_threshold_pct_rise", "output_threshold_pct_fall"),
            "slew_lo": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
            "slew_hi": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
        }
        values = {}
        for key, names in pairs.items():
            found = {getattr(facts, n) for n in names}
            if len(found) != 1:
                raise SimulationError(f"header thresholds {', '.join(names)} differ: {sorted(found)}")
            values[key] = found.pop() / 100
        derate = facts.slew_derate_from_library
        return cls(values["delay"], values["slew_lo"], values["slew_hi"],
                   1.0 if derate is None else derate)


def _fixed_sources(cp: CellPorts, vdd: float) -> str:
    lines = []
    for pin, level in (cp.fixed or {}).items():
        lines.append(f"V{pin} {pin} 0 {vdd if level else 0}")
    return "\n".join(lines)


def ckq_job(name: str, cp: CellPorts, corner, header: str, netlist: Path, out: str,
            slews_ns: list[float], loads_pf: list[float], th: Thresholds,
            other_outputs: list[str] = ()) -> tuple[Job, list[tuple[int, int]]]:
    """One job: the rising_edge table of ``out`` on the grid slews x loads.

    Both output edges come from one transient a point: edge 1 takes D=1 (out rises for
    Q, falls for Q_N), edge 2 takes D=0.
    """
    vdd = corner.vdd
    tbase = TBASE_S * corner.time_scale
    inverted = out.endswith("_N")
    e1, e2 = ("fall", "rise") if inverted else ("rise", "fall")
    vmid = th.delay * vdd
    lo, hi = th.slew_lo * vdd, th.slew_hi * vdd
    points, blocks = [], []
    for i, s in enumerate(slews_ns):
        for j, c in enumerate(loads_pf):
            k = len(points)
            points.append((i, j))
            tslew = s * 1e-9 * th.slew_derate
            tr = tslew / (th.slew_hi - th.slew_lo)
            tp = 4 * tr + tbase
            ts = 0.2e-9
            blocks.append(render(
                "ckq_point.sp", k=k, tslew=f"{tslew:.6e}", cload=f"{c * 1e-12:.6e}",
                tstep=f"{min(tr / 20, MAX_STEP_S):.3e}", tstop=f"{ts + 2.5 * tp:.6e}",
                out=out, vmid=f"{vmid:.6g}", e1=e1, e2=e2,
                td1=f"{ts + tp - 1e-12:.6e}", td2=f"{ts + 2 * tp - 1e-12:.6e}",
                v1a=f"{(lo if e1 == 'rise' else hi):.6g}", v1b=f"{(hi if e1 == 'rise' else lo):.6g}",
                v2a=f"{(lo if e2 == 'rise' else hi):.6g}", v2b=f"{(hi if e2 == 'rise' else lo):.6g}"))
    loads = "\n".join(f"CL_{o} {o} 0 {loads_pf[0] * 1e-12:.6e}" for o in other_outputs)
    deck = render("ckq.sp", out=out, cell=cp.cell, corner=corner.name, header=header,
                  netlist=str(netlist), tslew0=f"{slews_ns[0] * 1e-9:.6e}",
                  cload0=f"{loads_pf[0] * 1e-12:.6e}", tbase=f"{tbase:.6e}", vdd=f"{vdd:g}",
                  swing=f"{th.slew_hi - th.slew_lo:.6g}",
                  fixed_sources=_fixed_sources(cp, vdd), dpin=cp.data, d0="0", d1=f"{vdd:g}",
                  ports=" ".join(cp.ports), other_loads=loads, sweep="\n".join(blocks))
    needs = [f"ckq_{k}_{m}" for k in range(len(points)) for m in FIGURES]
    return Job(name, deck, needs), points


def ckq_row_jobs(name: str, cp: CellPorts, corner, header: str, netlist: Path, out: str,
                 slews_ns: list[float], loads_pf: list[float], th: Thresholds,
                 other_outputs: list[str] = ()) -> list[Job]:
    """One job a slew row of the table, so that the rows of one table run side by side."""
    return [ckq_job(f"{name}_row{i}", cp, corner, header, netlist, out, [slew], loads_pf, th,
                    other_outputs)[0]
            for i, slew in enumerate(slews_ns)]


def ckq_rows(results: list[Result], loads_pf: list[float], out: str,
             th: Thresholds, vdd: float) -> dict[str, np.ndarray]:
    """Tables (ns) from the results of ckq_row_jobs, in row order."""
    points = [(0, j) for j in range(len(loads_pf))]
    rows = [ckq_tables(result, points, (1, len(loads_pf)), out, th, vdd) for result in results]
    return {name: np.vstack([row[name] for row in rows]) for name in rows[0]}


def ckq_tables(result: Result, points, shape, out: str, th: Thresholds,
               vdd: float) -> dict[str, np.ndarray]:
    """Liberty tables (ns) from a ckq job: cell_rise, cell_fall, rise_transition, fall_transition.
    Q must have settled before each measured edge."""
    inverted = out.endswith("_N")
    first, second = (vdd, 0.0) if inverted else (0.0, vdd)
    t = {n: np.full(shape, np.nan) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    f = result.figures
    for k, (i, j) in enumerate(points):
        d1, d2, s1, s2, q1, q2 = (f[f"ckq_{k}_{m}"] for m in FIGURES)
        for edge, level, rail in ((1, q1, first), (2, q2, second)):
            if abs(level - rail) > SETTLED_SHARE * vdd:
                raise SimulationError(
                    f"{result.name}: point {k}: {out} is at {level:.4g} V just before clock "
                    f"edge {edge}, more than {SETTLED_SHARE:.0%} of VDD from {rail:g} V; the "
                    "clock period is too short for this load")
        if inverted:
            d1, d2, s1, s2 = d2, d1, s2, s1
        t["cell_rise"][i, j] = d1 * 1e9
        t["cell_fall"][i, j] = d2 * 1e9
        t["rise_transition"][i, j] = s1 * 1e9 / th.slew_derate
        t["fall_transition"][i, j] = s2 * 1e9 / th.slew_derate
    for n, a in t.items():
        if not np.all(np.isfinite(a)) or np.any(a <= 0):
            raise SimulationError(f"{result.name}: {n} has a non-positive or missing entry")
    return t
