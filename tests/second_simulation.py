"""Second simulations of constraint values."""

import math
import re
import shutil
import subprocess
import time

import pytest

from wotau import characterise, kit, nldm
from wotau.corner import parse_name
from wotau.ngspice import SimulationError, run_jobs

CORNER = "tt_025C_1v80"

#: Full swing of a linear ramp over its 20-80% transition
FULL_SWING = 1 / 0.6

#: Allowed difference (ps) between the product's value and the second simulation's crossing
AGREE_PS = 1.0

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)",
                     re.M)


def ports(cell):
    """The port order of the cell's extracted subcircuit."""
    netlist = characterise.netlist_path(cell)
    found = re.search(rf"^\.subckt {cell} (.*)$", netlist.read_text(), re.M)
    assert found, f"{netlist} has no .subckt line of {cell}"
    return found[1]


def ramp(transition_ns):
    """A ramp's full swing in ngspice units, from its 20-80% transition (ns)."""
    return f"{transition_ns * FULL_SWING:.6g}n"


def product_search(cell, pin, timing_type, edge, related_ns, constrained_ns, folder,
                   what, case=None):
    """The product's own search of one point and one case: its value (ps) and Q's load
    (pF). Fails where the search finds no value."""
    corner = parse_name(CORNER)
    header = kit.header_facts(CORNER)
    thresholds = nldm.Thresholds.from_header(header)
    structure = kit.cell_structure(CORNER, cell)
    load = characterise.constraint_load(cell, structure, header)
    (timing,) = [t for t, name, _, _ in characterise.constraint_arcs(structure, load, header)
                 if name == pin and t.timing_type == timing_type]
    jobs = [job for job in characterise.constraint_jobs(
        cell, load, timing, pin, [related_ns], [constrained_ns], corner, corner.model_header(),
        thresholds, 10.0) if job.arc.edge == edge and (case is None or job.case == case)]
    assert len(jobs) == 1, f"{what}: {len(jobs)} product searches match, not one"

    # Run the search
    print(f"product search of {jobs[0].name} at {related_ns} ns, {constrained_ns} ns, "
          f"Q loaded by {load.load_pf} pF")
    start = time.perf_counter()
    (result,) = run_jobs(jobs, folder, 1, label=what)
    if isinstance(result, SimulationError):
        pytest.fail(f"{what}: the product's search found no value, so there is nothing "
                    f"to compare ({result})")
    value = result.values_ps[0][0]
    print(f"  product value {value:.2f} ps ({result.transients} transients, "
          f"{time.perf_counter() - start:.0f} s)")
    return value, load.load_pf


def run_deck(deck, folder, name):
    """Every ``name = value`` figure of one batch ngspice run of a deck."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    print(f"  {name}: ngspice took {time.perf_counter() - start:.0f} s")
    return figures(done.stdout)


def run_offsets(deck, run, cell, offsets_ps, folder, name, **fields):
    """Figures of one batch run of a deck, the run template repeated for each offset (ps,
    its ``offset`` field) and numbered by its ``n`` field; ``fields`` fill the deck."""
    runs = "\n".join(run.format(offset=f"{offset * 1e-12:.6e}", n=n)
                     for n, offset in enumerate(offsets_ps))
    text = deck.format(header=parse_name(CORNER).model_header(),
                       netlist=characterise.netlist_path(cell), ports=ports(cell), cell=cell,
                       runs=runs, **fields)
    return run_deck(text, folder, name)


def figures(text):
    """The ``name = value`` lines of ngspice's output; a name printed twice fails."""
    found = {}
    for name, value in _FIGURE.findall(text):
        assert name not in found, f"figure {name} printed twice"
        found[name] = float(value)
    return found


def push_outs(found, count, reached):
    """CK-to-Q (ps) of runs ckq0, end0 ... of a deck; a run whose Q did not reach its
    level (``reached`` of its final level is false) counts as never taking it."""
    ckq = []
    for n in range(count):
        assert f"end{n}" in found, f"run {n}: no final level of Q in the second simulation"
        if not reached(found[f"end{n}"]):
            ckq.append(math.inf)
            continue
        assert f"ckq{n}" in found, f"run {n}: Q reached its level but no CK-to-Q was printed"
        ckq.append(found[f"ckq{n}"] * 1e12)
    return ckq


def crossing(values, measured, limit):
    """Where the figure falls to the limit, by linear interpolation between the two runs
    that straddle it; None unless the curve crosses exactly once.

    A larger value is the safe side, for setup and hold alike, so the figure must be
    above the limit below the crossing and at or under it above. An infinite figure (Q
    never took its level) counts as above the limit, and the crossing then lies on the
    run that met it, because there is nothing to interpolate.
    """
    pairs = sorted(zip(values, measured))
    found = None
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if (f0 > limit) == (f1 > limit):
            continue
        if f1 > limit:
            return None
        found = v1 if f0 == float("inf") else v0 + (f0 - limit) / (f0 - f1) * (v1 - v0)
    return found


def agree(what, value_ps, crossing_ps, criterion):
    """Fails unless the second simulation crosses within AGREE_PS of the product's value."""
    if crossing_ps is None:
        print(f"  no single crossing of {criterion}")
    else:
        print(f"  crossing of {criterion} at {crossing_ps:.2f} ps, "
              f"{crossing_ps - value_ps:+.2f} ps from the product's {value_ps:.2f} ps")
    assert crossing_ps is not None and abs(crossing_ps - value_ps) <= AGREE_PS, (
        f"{what} disagrees with the second simulation: the product wrote {value_ps:.2f} ps, "
        f"the second simulation crosses {criterion} at {crossing_ps} ps")
