#!/usr/bin/env python3
"""Capacitance and resistor classes of the extracted netlists."""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from statistics import median

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wotau import CELLS, ROOT, extract, kit, script_commit  # noqa: E402

#: Couplings between two signal nets at least this large (fF) are listed
COUPLING_FF = 0.1


def net_of(node: str) -> str:
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def femtofarads(text: str, line: str) -> float:
    """A capacitor value in fF, as Magic writes it (``0.1234f`` or ``0``).

    A bare number would be farads in SPICE, and no netlist of the flow writes one, so it
    is refused. A negative value is kept, because the netlists before the C-only
    capacitors hold a few small ones.
    """
    number = text[:-1] if text.endswith("f") else text
    try:
        value = float(number)
    except ValueError:
        raise extract.ExtractError(f"garbled capacitor value {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise extract.ExtractError(f"garbled capacitor value {text!r} in {line!r}")
    if number == text and value != 0:
        raise extract.ExtractError(f"capacitor value {text!r} has no f suffix, so it would be "
                                   f"farads, not fF: {line!r}")
    return value


def netlist_caps(text: str) -> dict[tuple[str, str], float]:
    """Capacitors of a written netlist by net pair, in fF."""
    caps: dict[tuple[str, str], float] = {}
    for line in text.splitlines():
        if line[:1].upper() != "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise extract.ExtractError(f"capacitor line with fewer than three fields: {line!r}")
        a, b = net_of(fields[1]), net_of(fields[2])
        if a != b:
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + femtofarads(fields[3], line)
    return caps


def capacitance_section(cell: str, before: str, now: str, conly: str) -> list[str]:
    old, new = netlist_caps(before), netlist_caps(now)
    lumped = extract.lumped_capacitors(conly, cell)
    totals = [extract.net_totals(c) for c in (old, new, lumped)]

    # Fail on a net that one netlist lacks
    for name, found in zip(("before", "now", "C-only"), totals):
        for other, reference in zip(("before", "now", "C-only"), totals):
            absent = sorted(set(reference) - set(found))
            if absent:
                raise extract.ExtractError(f"{cell}: the {name} netlist has no capacitor on "
                                           f"{', '.join(absent)}, which the {other} netlist has")

    lines = [f"### {cell}", "", "| net | before (fF) | now (fF) | C-only (fF) |", "|---|---|---|---|"]
    for net in sorted(totals[2], key=lambda n: (extract.net_kind(n) != "signal", n)):
        lines.append(f"| {net} | {totals[0][net]:.3f} | {totals[1][net]:.3f} | "
                     f"{totals[2][net]:.3f} |")

    # List the large couplings
    # A pair with no capacitor in a netlist couples by 0 fF there, since its nets were found above.
    couplings = sorted((value, key) for key, value in lumped.items()
                       if value >= COUPLING_FF and all(extract.net_kind(n) == "signal" for n in key))
    lines += ["", f"Couplings of {COUPLING_FF} fF or more between two signal nets:", "",
              "| nets | before (fF) | now (fF) | C-only (fF) |", "|---|---|---|---|"]
    for value, key in reversed(couplings):
        lines.append(f"| {key[0]} to {key[1]} | {old.get(key, 0):.3f} | {new.get(key, 0):.3f} | "
                     f"{value:.3f} |")
    return lines + [""]


def network(res_ext: str) -> dict[str, list[tuple[str, str, float]]]:
    """Resistors of a .res.ext by net."""
    nets: dict[str, list[tuple[str, str, float]]] = {}
    for line in res_ext.splitlines():
        m = re.fullmatch(r'resist "([^"]+)" "([^"]+)" (\S+)', line.strip())
        if m and m[1] != m[2]:
            nets.setdefault(net_of(m[1]), []).append((m[1], m[2], float(m[3])))
    return nets


def effective(resistors: list[tuple[str, str, float]], port: str) -> dict[str, float]:
    """Resistance (ohm) from ``port`` to every device terminal (``.tN``) of one net."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)})
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    laplace = np.zeros((size, size))
    for a, b, ohms in resistors:
        g = 1.0 / ohms
        i, j = index[a], index[b]
        laplace[i, i] += g
        laplace[j, j] += g
        laplace[i, j] -= g
        laplace[j, i] -= g
    ground = index[port]
    keep = [i for i in range(size) if i != ground]
    inverse = np.linalg.inv(laplace[np.ix_(keep, keep)])
    position = {n: k for k, n in enumerate(nodes[i] for i in keep)}
    return {n: float(inverse[position[n], position[n]]) for n in nodes
            if n != port and re.search(r"\.t\d+$", n)}


def class_runs(cell: str, root: Path) -> dict[str, str]:
    """The base .res.ext and one a class, that class's resistances doubled."""
    rc, tech = extract.kit_setup(cell)
    mag = kit.mag_dir() / f"{cell}.mag"
    texts = {}
    base = root / cell / "base"
    extract._run_magic(cell, base, mag, rc)
    texts["base"] = (base / f"{cell}.res.ext").read_text()
    for name in extract.CLASSES:
        slug = name.replace(" ", "-")
        setup = root / cell / f"setup-{slug}"
        if setup.exists():
            shutil.rmtree(setup)
        folder = root / cell / slug
        extract._run_magic(cell, folder, mag, extract.tech_rc(rc, tech, setup, (name,), 2))
        texts[name] = (folder / f"{cell}.res.ext").read_text()
    return texts


def resistance_rows(cell: str, texts: dict[str, str]) -> list[tuple[str, str, int, float, float, dict]]:
    """Per port or rail: terminals, median and largest resistance, and class shares."""
    base = network(texts["base"])
    runs = {name: network(text) for name, text in texts.items() if name != "base"}
    rows = []
    for net in [p for p in extract.kit_port_order(cell) if p in base]:
        ref = effective(base[net], net)
        if not ref:
            continue
        total = sum(ref.values())
        shares = {}
        for name, nets in runs.items():
            doubled = effective(nets[net], net)
            shares[name] = (sum(doubled.values()) - total) / total
        rows.append((net, extract.net_kind(net), len(ref), median(ref.values()), max(ref.values()),
                     shares))
    return rows


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", default="b5ff977", help="commit of the netlists before")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "extraction-report")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "extraction")
    args = parser.parse_args()
    commit = script_commit(__file__)
    command = "python3 scripts/extraction_report.py " + " ".join(sys.argv[1:])
    head = f"Made by `{command.strip()}` at commit {commit}; \"before\" is commit {args.before}."

    caps = ["<!-- Generated by scripts/extraction_report.py; do not edit. -->",
            "# Capacitance of the extracted netlists", "", head, "",
            "Each net's total capacitance in the netlist before the C-only capacitors, in the",
            "committed netlist now, and in Magic's C-only extraction of the same layout.", ""]
    res = ["<!-- Generated by scripts/extraction_report.py; do not edit. -->",
           "# Resistor classes between the ports and the devices", "", head, "",
           "For every port, the resistance of Magic's extresist network from the port's",
           "label node to each device terminal of that net, and each class's share of the",
           "sum over the terminals. A share is the relative rise of that sum when Magic",
           "extracts the cell again with the class's resistances doubled, so the shares add",
           "up to one only where the network is linear in each class; their sum is listed.",
           "The network is Magic's as extracted, before the rule of the Extraction guide",
           "sets licon, diffusion and the rails' metal to zero and makes each well one node.", ""]
    classes = list(extract.CLASSES)
    pooled: dict[str, list] = {}
    for number, cell in enumerate(CELLS, 1):
        print(f"cell {number}/{len(CELLS)}: {cell}", flush=True)
        before = subprocess.run(["git", "show", f"{args.before}:netlists/{cell}.spice"], cwd=ROOT,
                                check=True, capture_output=True, text=True).stdout
        now = (ROOT / "netlists" / f"{cell}.spice").read_text()
        texts = class_runs(cell, args.runs)
        conly = (args.runs / cell / "base" / f"{cell}.conly.spice").read_text()
        caps += capacitance_section(cell, before, now, conly)

        res += [f"### {cell}", "",
                "| port | kind | terminals | median (ohm) | largest (ohm) | "
                + " | ".join(classes) + " | sum |",
                "|---|---|---|---|---|" + "---|" * (len(classes) + 1)]
        for net, kind, count, mid, top, shares in resistance_rows(cell, texts):
            pooled.setdefault(kind, []).append((count, shares))
            res.append(f"| {net} | {kind} | {count} | {mid:.0f} | {top:.0f} | "
                       + " | ".join(f"{100 * shares[c]:.0f}%" for c in classes)
                       + f" | {100 * sum(shares.values()):.0f}% |")
        res.append("")

    res += ["### Six cells by kind of net", "",
            "Shares averaged over the ports of each kind, weighted by their terminals.", "",
            "| kind | ports | " + " | ".join(classes) + " |", "|---|---|" + "---|" * len(classes)]
    for kind, entries in pooled.items():
        weight = sum(count for count, _ in entries)
        res.append(f"| {kind} | {len(entries)} | " + " | ".join(
            f"{100 * sum(count * s[c] for count, s in entries) / weight:.0f}%" for c in classes) + " |")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "capacitance.md").write_text("\n".join(caps) + "\n")
    (args.out / "resistance.md").write_text("\n".join(res) + "\n")
    print(f"wrote {args.out / 'capacitance.md'} and {args.out / 'resistance.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
