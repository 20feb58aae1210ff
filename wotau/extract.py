"""Magic RC extraction of the flip-flops."""

from __future__ import annotations

import ctypes
import functools
import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import CELLS, ROOT, kit

#: Magic's executable; a test points it at another program.
MAGIC = "magic"

TEMPLATE = ROOT / "decks" / "extract.tcl"

_ADDR_NO_RANDOMIZE = 0x0040000


class ExtractError(RuntimeError):
    """An extraction that did not give a usable netlist."""


def _kit_path(path_of) -> Path:
    """A path from kit.py; a kit that is missing is an ExtractError here too."""
    try:
        return path_of()
    except kit.KitError as exc:
        raise ExtractError(str(exc)) from exc


def _check_cell(cell: str) -> None:
    if cell not in CELLS:
        raise ExtractError(f"unknown cell {cell!r}; the cells are {', '.join(CELLS)}")


# ------------------------------------------------------------------------ SPICE text


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with ``+`` continuations joined to the line they continue."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckt_lines(lines: list[str]) -> list[int]:
    return [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]


def _ports(subckt_line: str) -> list[str]:
    """Ports of a ``.subckt`` line (parameters ``name=value`` are not ports)."""
    fields = subckt_line.split()[2:]
    return [f for f in fields if "=" not in f]


@functools.lru_cache(maxsize=None)
def _kit_ports(cell: str, spice_path: str) -> tuple[str, ...]:
    path = Path(spice_path)
    if not path.is_file():
        raise ExtractError(f"the kit's SPICE library {path} is missing")
    for line in _logical_lines(path.read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return tuple(_ports(line))
    raise ExtractError(f"no .subckt {cell} in {path}")


def kit_port_order(cell: str) -> list[str]:
    """The cell's ports in the kit's SPICE order (the ``.subckt <cell> ...`` line)."""
    _check_cell(cell)
    return list(_kit_ports(cell, str(_kit_path(kit.spice_library))))


def _port_difference(found: list[str], cell: str) -> str:
    """Empty when ``found`` has exactly the kit's ports, else what is wrong."""
    kit = kit_port_order(cell)
    problems = []
    missing = [p for p in kit if p not in found]
    extra = [p for p in found if p not in kit]
    doubled = sorted({p for p in found if found.count(p) > 1})
    if missing:
        problems.append("missing " + " ".join(missing))
    if extra:
        problems.append("extra " + " ".join(extra))
    if doubled:
        problems.append("repeated " + " ".join(doubled))
    if problems:
        return f"ports of {cell} differ from the kit's ({' '.join(kit)}): " + "; ".join(problems)
    return ""


def reorder_ports(text: str, cell: str) -> str:
    """``text`` with the ``.subckt <cell>`` line's ports in the kit's order.

    Continuation lines are joined. The port set must be the kit's.
    """
    kit = kit_port_order(cell)
    lines = _logical_lines(text)
    hits = [i for i in _subckt_lines(lines) if lines[i].split()[1:2] == [cell]]
    if not hits:
        raise ExtractError(f"no .subckt {cell} line to reorder")
    for i in hits:
        fields = lines[i].split()
        found = _ports(lines[i])
        wrong = _port_difference(found, cell)
        if wrong:
            raise ExtractError(wrong)
        params = [f for f in fields[2:] if "=" in f]
        lines[i] = " ".join([fields[0], cell, *kit, *params])
    return "\n".join(lines) + "\n"


def check_netlist(text: str, cell: str) -> None:
    """Raise ExtractError unless ``text`` is one extracted ``.subckt`` of ``cell``.

    It must hold exactly one ``.subckt``, named ``cell``, closed by ``.ends``, whose
    ports are the kit's ports in the kit's order, with at least one transistor (X), one
    resistor (R) and one capacitor (C).
    """
    _check_cell(cell)
    if not text.strip():
        raise ExtractError(f"{cell}: the netlist is empty")
    lines = _logical_lines(text)
    starts = _subckt_lines(lines)
    if not starts:
        raise ExtractError(f"{cell}: the netlist has no .subckt")
    if len(starts) > 1:
        names = [lines[i].split()[1] if len(lines[i].split()) > 1 else "?" for i in starts]
        raise ExtractError(f"{cell}: the netlist has {len(starts)} .subckt ({' '.join(names)}), expected one")
    head = lines[starts[0]].split()
    if len(head) < 2 or head[1] != cell:
        raise ExtractError(f"{cell}: the .subckt is named {head[1] if len(head) > 1 else 'nothing'}")
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends or ends[0] < starts[0]:
        raise ExtractError(f"{cell}: the .subckt has no .ends")
    found = _ports(lines[starts[0]])
    wrong = _port_difference(found, cell)
    if wrong:
        raise ExtractError(wrong)
    kit = kit_port_order(cell)
    if found != kit:
        raise ExtractError(f"{cell}: ports in the order {' '.join(found)}, the kit's is {' '.join(kit)}")
    body = lines[starts[0] + 1 : ends[0]]
    count = {k: sum(1 for line in body if line[:1].upper() == k) for k in "XRC"}
    for letter, what in (("X", "transistor"), ("R", "resistor"), ("C", "capacitor")):
        if count[letter] == 0:
            raise ExtractError(f"{cell}: the netlist has no {what} ({letter} element)")


def header_line(cell: str, magic_version: str) -> str:
    """The netlist's first line, which names its generator."""
    return (
        f"* Generated by wotau extract (Magic {magic_version}, decks/extract.tcl) "
        f"from {cell}.mag; do not edit."
    )


def _canonical_body(body: list[str]) -> list[str]:
    """Devices and resistors as Magic wrote them, then capacitors sorted and renumbered.

    Magic writes the coupling capacitors in hash-table order, and either terminal of
    one may come first. Each capacitor's two terminals are put in name order, the
    capacitors are sorted by terminals and value and numbered C0, C1, ...: the same
    text on every run.
    """
    caps = []
    for line in body:
        if line[:1].upper() == "C":
            fields = line.split()[1:]
            if len(fields) < 3:
                raise ExtractError(f"capacitor line with fewer than three fields: {line!r}")
            caps.append(sorted(fields[:2]) + fields[2:])
    rest = [line for line in body if line[:1].upper() != "C"]
    caps.sort()
    return rest + [f"C{i} " + " ".join(fields) for i, fields in enumerate(caps)]


#: How the written netlist gives each kind of net its resistors
NETWORKS = {
    "extracted": "Magic's extresist network",
    "ideal metal": "extresist network extracted with metal of no resistance",
    "ideal contacts": "extresist network extracted with licon to diffusion and diffusion of "
                      "no resistance",
    "ideal contacts and metal": "extresist network extracted with licon to diffusion, "
                                "diffusion and metal of no resistance",
    "shorted": "one node, no resistor",
}


def header_lines(cell: str, magic_version: str, rule=None) -> list[str]:
    """The netlist's first lines: its generator, then how its parts were made."""
    rule = RULE if rule is None else rule
    lines = [
        header_line(cell, magic_version),
        f"* Signal nets: {NETWORKS[rule['signal']]}.",
        f"* VPWR and VGND: {NETWORKS[rule['rail']]}.",
        f"* VPB and VNB: {NETWORKS[rule['well']]}.",
    ]
    if "bare" in rule and rule["bare"] != {k: rule[k] for k in ("signal", "rail", "well")}:
        lines += [
            "* Nets on which a device whose model has no source or drain resistance has its",
            f"* source or drain: {NETWORKS[rule['bare']['signal']]}.",
        ]
    return lines + [
        "* Capacitors: Magic's C-only extraction, each net's share spread over its subnodes",
        "* by extresist's substrate capacitance, couplings between signal nets kept.",
    ]


def _postprocess(runs: dict[str, tuple[str, str]], conly: str, cell: str, magic_version: str,
                 rule=None) -> str:
    """The written netlist: header, the .subckt line in kit port order, a fixed order."""
    lines = _logical_lines(runs["extracted"][0])
    starts = [i for i in _subckt_lines(lines) if lines[i].split()[1:2] == [cell]]
    if not starts:
        raise ExtractError(f"{cell}: Magic's netlist has no .subckt {cell}")
    body, _ = rc_netlist(runs, conly, cell, RULE if rule is None else rule)
    subckt = reorder_ports(lines[starts[0]], cell).strip()
    out = [*header_lines(cell, magic_version, rule), subckt, *_canonical_body(body), f".ends {cell}"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ resistor classes

#: Resistor classes, in the order reports list them
CLASSES = ("diffusion contact", "diffusion", "poly", "local interconnect", "metal contact",
           "metal", "well", "substrate")

#: Supply nets, and the nets whose pin is a well
RAILS = ("VPWR", "VGND")
WELLS = ("VPB", "VNB")

#: Each net kind and the network the written netlist gives it: Magic's as extracted, one
#: extracted with some classes of no resistance, or one node. "bare" holds the networks of
#: nets on which a device whose model has no source or drain resistance of its own has
#: its source or drain.
RULE = {
    "signal": "ideal contacts", "rail": "ideal contacts and metal", "well": "shorted",
    "bare": {"signal": "extracted", "rail": "ideal metal", "well": "shorted"},
}

#: The classes of no resistance in each extra Magic run
IDEAL_RUNS = {
    "ideal metal": ("metal",),
    "ideal contacts": ("diffusion contact", "diffusion"),
    "ideal contacts and metal": ("diffusion contact", "diffusion", "metal"),
}


def net_kind(net: str) -> str:
    if net in RAILS:
        return "rail"
    if net in WELLS:
        return "well"
    return "signal"


def tech_class(keyword: str, types: str) -> str:
    """The class of one ``resist`` or ``contact`` line of the technology file."""
    if keyword == "contact":
        names = set(types.split(","))
        if names & {"pc", "xpc"}:
            return "poly"
        if all(re.fullmatch(r"(mv)?[np](d|s|di|dilvt|dihvt|ndi)c|nndic", n) for n in names):
            return "diffusion contact"
        if names <= {"mcon", "m2c", "m3c", "mimcc", "mim2cc", "via3", "via4", "mrdlc"}:
            return "metal contact"
    else:
        layers, _, plane = types.partition("/")
        if plane == "well":
            return "substrate" if ("pwell" in layers or "rpw" in layers) else "well"
        if plane == "dwell":
            return "well"
        if plane == "locali":
            return "local interconnect"
        if plane.startswith("metal"):
            return "metal"
        if plane == "active":
            if "diff" in layers or re.search(r"\b[np]sd\b", layers):
                return "diffusion"
            if "poly" in layers or layers in ("rmp", "mrp1"):
                return "poly"
    raise ExtractError(f"technology file: no resistor class for '{keyword} {types}'")


def scaled_tech(text: str, scaled: str, factor: float) -> str:
    """The technology file with every resistance of class ``scaled`` times ``factor``."""
    lines = text.splitlines(keepends=True)
    start = next((i for i, line in enumerate(lines) if line.strip() == "extract"), None)
    if start is None:
        raise ExtractError("technology file has no extract section")
    stop = next(i for i in range(start + 1, len(lines)) if lines[i].strip() == "end")
    found = 0
    for i in range(start + 1, stop):
        fields = lines[i].split()
        if len(fields) < 3 or fields[0] not in ("resist", "contact") or not fields[2].isdigit():
            continue
        if tech_class(fields[0], fields[1]) != scaled:
            continue
        # Magic reads these values as integers
        value = int(fields[2]) * factor
        if value != int(value):
            raise ExtractError(f"technology file: {fields[2]} times {factor} is not an integer")
        lines[i] = lines[i].replace(fields[2], str(int(value)), 1)
        found += 1
    if not found:
        raise ExtractError(f"technology file has no resistance of class {scaled}")
    return "".join(lines)


# ------------------------------------------------------------------ device models

def _model_text(model: str) -> str:
    """The ``.subckt model`` of the kit: from the continuous models, else from the model's
    own tt file."""
    combined = _kit_path(kit.combined_dir)
    start = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.M)
    for path in (combined / "continuous" / "models_fet.spice",
                 combined.parent.parent / "libs.ref" / "sky130_fd_pr" / "spice"
                 / f"{model}__tt.pm3.spice"):
        text = path.read_text() if path.is_file() else ""
        found = start.search(text)
        if found:
            return text[found.start():].split("\n.ends", 1)[0]
    raise ExtractError(f"no model file of the kit defines {model}")


@functools.lru_cache(maxsize=None)
def holds_sd_resistance(model: str) -> bool:
    """Whether the model gives its source and drain a resistance of its own.

    That is the case where the subcircuit's default nrs and nrd are not zero, since the
    model's sheet resistance rsh then acts over them.
    """
    head = "\n".join(_logical_lines(_model_text(model))[:3])
    defaults = {}
    for name in ("nrd", "nrs"):
        m = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|\S+)", head)
        if not m:
            raise ExtractError(f"the model {model} gives no default {name}")
        defaults[name] = m[1].strip("{}' ")
    return all(value not in ("0", "0.0") for value in defaults.values())


# ------------------------------------------------------------------ capacitors

def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ExtractError(f"garbled value {text!r} in {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ExtractError(f"garbled value {text!r} in {line!r}")
    return value


def _femtofarads(text: str, line: str) -> float:
    """A capacitor value as Magic writes it (``0.1234f`` or ``0``) in fF."""
    if text.endswith("f"):
        text = text[:-1]
    elif text != "0":
        raise ExtractError(f"capacitor value {text!r} is not in fF: {line!r}")
    value = _number(text, line)
    if value < 0:
        raise ExtractError(f"negative capacitor in {line!r}")
    return value


def _net_name(node: str) -> str:
    return node[:-1] if node.endswith("#") else node


def lumped_capacitors(text: str, cell: str) -> dict[tuple[str, str], float]:
    """Capacitors of the C-only netlist by net pair (names in order, without ``#``)."""
    _, body = _subckt_body(text, cell, "the C-only netlist")
    caps: dict[tuple[str, str], float] = {}
    for line in body:
        if line[:1].upper() != "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractError(f"capacitor line with fewer than three fields: {line!r}")
        a, b = _net_name(fields[1]), _net_name(fields[2])
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + _femtofarads(fields[3], line)
    if not caps:
        raise ExtractError(f"{cell}: the C-only netlist has no capacitor")
    return caps


def net_totals(caps: dict[tuple[str, str], float]) -> dict[str, float]:
    total: dict[str, float] = {}
    for (a, b), value in caps.items():
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
    return total


def _node_weights(res_ext: str) -> dict[str, float]:
    """Each subnode's substrate capacitance in aF, as extresist gave it."""
    weights: dict[str, float] = {}
    for line in res_ext.splitlines():
        if line.startswith("rnode "):
            m = re.fullmatch(r'rnode "([^"]+)" \S+ (\S+) \S+ \S+ \S+', line.strip())
            if not m:
                raise ExtractError(f"unreadable .res.ext line: {line!r}")
            weights[m[1]] = weights.get(m[1], 0.0) + _number(m[2], line)
    return weights


def node_net(node: str, nets: set[str]) -> str:
    """The net of an RC netlist node (``Q``, ``Q.t0``, ``a_27_47.n3`` or ``a_5_7#``)."""
    if _net_name(node) in nets:
        return _net_name(node)
    m = re.fullmatch(r"(.+)\.[tn]\d+", node)
    if m and m[1] in nets:
        return m[1]
    raise ExtractError(f"node {node} belongs to no net of the C-only extraction")


def _rank(net: str) -> int:
    return {"signal": 0, "rail": 1, "well": 2}[net_kind(net)] + (net == "VNB")


def place_capacitors(caps: dict[tuple[str, str], float], nodes: dict[str, list[str]],
                     weights: dict[str, float]) -> list[tuple[str, str, float]]:
    """The C-only capacitors placed on the RC netlist's nodes.

    ``nodes`` maps each net to its nodes. A capacitor is spread over the nodes of its
    lower-ranked net (signal, then rail, then well, VNB last) in proportion to their
    weights, and its other end goes to the other net's heaviest node, which for a supply
    is the port itself when that node exists.
    """
    placed: list[tuple[str, str, float]] = []
    for (a, b), value in sorted(caps.items()):
        if value == 0:
            continue
        for net in (a, b):
            if net not in nodes:
                raise ExtractError(f"net {net} of the C-only extraction is not in the RC netlist")
        spread, other = sorted((a, b), key=lambda n: (_rank(n), n))
        shares = {node: weights.get(node, 0.0) for node in nodes[spread]}
        total = sum(shares.values())
        if total <= 0:
            anchor = spread if spread in nodes[spread] else heaviest(nodes[spread], weights)
            shares, total = {anchor: 1.0}, 1.0
        end = other if (net_kind(other) != "signal" and other in nodes[other]) else \
            heaviest(nodes[other], weights)
        for node, weight in sorted(shares.items()):
            if weight > 0:
                placed.append((node, end, value * weight / total))
    return placed


def heaviest(nodes: list[str], weights: dict[str, float]) -> str:
    return max(sorted(nodes), key=lambda node: weights.get(node, 0.0))


def capacitance_misses(written: list[tuple[str, str, float]], node_nets: dict[str, str],
                       caps: dict[tuple[str, str], float]) -> list[str]:
    """Every net total and coupling of ``written`` off the C-only figure.

    The bound is 0.5% of the C-only figure or 0.005 fF, whichever is larger.
    """
    got: dict[tuple[str, str], float] = {}
    for a, b, value in written:
        if a not in node_nets or b not in node_nets:
            return [f"capacitor {a} to {b} on a node of no net"]
        net_a, net_b = node_nets[a], node_nets[b]
        if net_a == net_b:
            continue
        key = tuple(sorted((net_a, net_b)))
        got[key] = got.get(key, 0.0) + value
    misses = []

    def judge(what: str, want: float, have: float) -> None:
        if abs(have - want) > max(0.005 * want, 0.005):
            misses.append(f"{what}: {have:.5f} fF written, {want:.5f} fF in the C-only extraction")

    for key in sorted(set(caps) | set(got)):
        judge(f"coupling {key[0]} to {key[1]}", caps.get(key, 0.0), got.get(key, 0.0))
    want_total, have_total = net_totals(caps), net_totals(got)
    for net in sorted(set(want_total) | set(have_total)):
        judge(f"total of {net}", want_total.get(net, 0.0), have_total.get(net, 0.0))
    return misses


# ------------------------------------------------------------------ the RC netlist

def _subckt_body(text: str, cell: str, what: str) -> tuple[list[str], list[str]]:
    """The ports and the body lines of ``.subckt cell`` in ``text``."""
    lines = _logical_lines(text)
    starts = [i for i in _subckt_lines(lines) if lines[i].split()[1:2] == [cell]]
    if not starts:
        raise ExtractError(f"{cell}: {what} has no .subckt {cell}")
    stop = next((i for i in range(starts[0] + 1, len(lines))
                 if lines[i].lower().startswith(".ends")), None)
    if stop is None:
        raise ExtractError(f"{cell}: the .subckt {cell} of {what} has no .ends")
    body = [line for line in lines[starts[0] + 1:stop] if line.strip() and not line.startswith("*")]
    return _ports(lines[starts[0]]), body


def _devices_and_resistors(body: list[str]):
    devices, resistors = [], []
    for line in body:
        kind = line[:1].upper()
        fields = line.split()
        if kind == "X":
            model = next((i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")), None)
            if model is None or model < 2:
                raise ExtractError(f"device line without a sky130_fd_pr model: {line!r}")
            devices.append((fields[:model], fields[model:]))
        elif kind == "R":
            if len(fields) < 4:
                raise ExtractError(f"resistor line with fewer than three fields: {line!r}")
            resistors.append((fields[1], fields[2], _number(fields[3], line)))
        elif kind != "C":
            raise ExtractError(f"unexpected line in Magic's netlist: {line!r}")
    return devices, resistors


def rc_netlist(runs: dict[str, tuple[str, str]], conly: str, cell: str,
               rule=RULE) -> tuple[list[str], dict]:
    """The written netlist's body: devices, each net's resistors by the rule, C-only capacitors.

    ``runs`` holds Magic's RC netlist and .res.ext of the run ``extracted`` and of each
    other run the rule names. Returns the body lines and figures for the report.
    """
    caps = lumped_capacitors(conly, cell)
    ports, body = _subckt_body(runs["extracted"][0], cell, "Magic's netlist")
    nets = {net for pair in caps for net in pair} | set(ports)
    devices, _ = _devices_and_resistors(body)

    # Nets on which a device with no source or drain resistance of its own has one
    bare = {node_net(terminals[k], nets) for terminals, rest in devices
            if not holds_sd_resistance(rest[0]) for k in (1, 3)}
    kinds = {net: (rule["bare"] if net in bare and "bare" in rule else rule)[net_kind(net)]
             for net in nets}

    # Each net's resistors, subnode weights and device terminals from the run its kind names
    resistors, weights = [], {}
    terminal_runs = {}
    for run in sorted(set(kinds.values()) - {"shorted"}):
        if run not in runs:
            raise ExtractError(f"{cell}: the rule needs the {run} run")
        _, run_body = _subckt_body(runs[run][0], cell, f"the {run} netlist")
        run_devices, run_resistors = _devices_and_resistors(run_body)
        same = len(run_devices) == len(devices) and all(
            a[1] == b[1] and a[0][0] == b[0][0]
            and [node_net(n, nets) for n in a[0][1:]] == [node_net(n, nets) for n in b[0][1:]]
            for a, b in zip(run_devices, devices))
        if not same:
            raise ExtractError(f"{cell}: the {run} run gave other devices")
        terminal_runs[run] = run_devices
        resistors += [r for r in run_resistors if kinds[node_net(r[0], nets)] == run]
        weights.update({node: w for node, w in _node_weights(runs[run][1]).items()
                        if kinds[node_net(node, nets)] == run})
    devices = [
        ([terminals[0], *(terminal_runs.get(kinds[node_net(node, nets)], devices)[d][0][k + 1]
                          for k, node in enumerate(terminals[1:]))], rest)
        for d, (terminals, rest) in enumerate(devices)
    ]

    node_nets = {}
    for terminals, _ in devices:
        for node in terminals[1:]:
            node_nets[node] = node_net(node, nets)
    for a, b, _ in resistors:
        node_nets[a], node_nets[b] = node_net(a, nets), node_net(b, nets)
        if node_nets[a] != node_nets[b]:
            raise ExtractError(f"resistor {a} to {b} joins two nets")

    # Nodes of a shorted net become its port
    name = {node: (node_nets[node] if kinds[node_nets[node]] == "shorted" else node)
            for node in node_nets}
    merged: dict[str, float] = {}
    for node in node_nets:
        merged[name[node]] = merged.get(name[node], 0.0) + weights.get(node, 0.0)
    nodes: dict[str, list[str]] = {}
    for node in sorted(set(name.values())):
        nodes.setdefault(node_nets[node] if node in node_nets else node, []).append(node)
    missing = sorted(set(nodes) - {net for pair in caps for net in pair})
    if missing:
        raise ExtractError(f"{cell}: nets {' '.join(missing)} are missing from the C-only extraction")

    placed = place_capacitors(caps, nodes, merged)
    node_nets.update({net: net for net in nets})
    misses = capacitance_misses(placed, node_nets, caps)
    if misses:
        raise ExtractError(f"{cell}: capacitors off the C-only extraction:\n  " + "\n  ".join(misses))

    out = [" ".join([terminals[0], *(name[n] for n in terminals[1:]), *rest])
           for terminals, rest in devices]
    kept = [(name[a], name[b], ohms) for a, b, ohms in resistors if name[a] != name[b]]
    out += [f"R{i} {a} {b} {ohms:.6g}" for i, (a, b, ohms) in enumerate(kept)]
    out += [f"C {a} {b} {value:.6g}f" for a, b, value in placed]
    figures = {"caps": caps, "node_nets": node_nets, "placed": placed, "resistors": kept,
               "bare": sorted(bare)}
    return out, figures


# ------------------------------------------------------------------------ Magic runs


@functools.lru_cache(maxsize=None)
def magic_version(magic: str = MAGIC) -> str:
    """Magic's version as ``magic --version`` prints it (e.g. 8.3.629)."""
    try:
        done = subprocess.run([magic, "--version"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as exc:
        raise ExtractError(f"cannot run {magic} --version: {exc}") from exc
    version = done.stdout.strip().splitlines()[0] if done.stdout.strip() else ""
    if done.returncode != 0 or not re.fullmatch(r"\d+\.\d+(\.\d+)*", version):
        raise ExtractError(f"{magic} --version gave {done.stdout.strip()!r} (exit {done.returncode})")
    return version


def _no_aslr() -> None:
    """In the child before exec: address-space randomisation off (``setarch -R``).

    Magic walks hash tables keyed by memory address; with randomisation on, a rerun
    orders its output otherwise, and extresist's sums change in the last digit.
    """
    libc = ctypes.CDLL(None, use_errno=True)
    persona = libc.personality(0xFFFFFFFF)
    if persona == -1 or libc.personality(persona | _ADDR_NO_RANDOMIZE) == -1:
        raise OSError(ctypes.get_errno(), "personality(ADDR_NO_RANDOMIZE) failed")


def render_script(cell: str, mag_path: str) -> str:
    """``decks/extract.tcl`` with its fields filled."""
    return string.Template(TEMPLATE.read_text()).substitute(cell=cell, mag_path=mag_path)


def _log_tail(log: Path, lines: int = 15) -> str:
    if not log.is_file():
        return ""
    tail = log.read_text(errors="replace").splitlines()[-lines:]
    return "\n  " + "\n  ".join(tail)


def _run_magic(cell: str, run: Path, mag: Path, rc: Path) -> None:
    """Magic with decks/extract.tcl on a copy of ``mag`` in ``run`` (emptied first)."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    # Magic writes its .ext beside the .mag it loads: a copy here keeps the kit clean.
    local_mag = run / mag.name
    shutil.copyfile(mag, local_mag)
    (run / "extract.tcl").write_text(render_script(cell, local_mag.name))

    env = dict(os.environ)
    env.setdefault("HOME", str(run))  # Magic 8.3 crashes when HOME is unset
    log = run / "magic.log"
    cmd = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"]
    try:
        with log.open("w") as out:
            done = subprocess.run(cmd, cwd=run, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, env=env, preexec_fn=_no_aslr)
    except (OSError, subprocess.SubprocessError) as exc:
        raise ExtractError(f"{cell}: cannot start Magic in {run}: {exc}") from exc
    if done.returncode != 0:
        raise ExtractError(
            f"{cell}: Magic exited with status {done.returncode} in {run} (log {log}){_log_tail(log)}"
        )
    for suffix in (".spice", ".conly.spice", ".res.ext"):
        path = run / f"{cell}{suffix}"
        if not path.is_file() or not path.read_text().strip():
            raise ExtractError(f"{cell}: Magic wrote no {path.name} in {run}{_log_tail(log)}")


def tech_rc(rc: Path, tech: Path, run: Path, classes, factor: float) -> Path:
    """A startup file that loads the technology file with ``classes`` scaled."""
    text = rc.read_text()
    if not re.search(r"^tech load .*$", text, flags=re.M):
        raise ExtractError(f"Magic startup file {rc} has no 'tech load' line")
    run.mkdir(parents=True, exist_ok=True)
    local = tech.read_text()
    for name in classes:
        local = scaled_tech(local, name, factor)
    local_tech = run / tech.name
    local_tech.write_text(local)
    local_rc = run / rc.name
    local_rc.write_text(re.sub(r"^tech load .*$", f"tech load {local_tech}", text, flags=re.M))
    return local_rc


def kit_setup(cell: str) -> tuple[Path, Path]:
    """The kit's Magic startup file and technology file."""
    rc = _kit_path(kit.magicrc)
    if not rc.is_file():
        raise ExtractError(f"{cell}: no Magic startup file {rc}")
    tech = rc.with_name(rc.name.replace(".magicrc", ".tech"))
    if not tech.is_file():
        raise ExtractError(f"{cell}: no technology file {tech}")
    return rc, tech


def extraction_runs(cell: str, run_root: Path, mag: Path) -> dict[str, Path]:
    """Magic on ``mag`` as the kit sets it up, and again for each of IDEAL_RUNS."""
    rc, tech = kit_setup(cell)
    base = Path(run_root) / cell
    _run_magic(cell, base, mag, rc)
    folders = {"extracted": base}
    for run, classes in IDEAL_RUNS.items():
        slug = run.replace(" ", "-")
        setup = base / f"setup-{slug}"
        if setup.exists():
            shutil.rmtree(setup)
        folders[run] = base / slug
        _run_magic(cell, folders[run], mag, tech_rc(rc, tech, setup, classes, 0))
    return folders


def read_runs(cell: str, folders: dict[str, Path]) -> tuple[dict[str, tuple[str, str]], str]:
    """Each run's RC netlist and .res.ext, and the base run's C-only netlist."""
    runs = {run: ((folder / f"{cell}.spice").read_text(), (folder / f"{cell}.res.ext").read_text())
            for run, folder in folders.items()}
    return runs, (folders["extracted"] / f"{cell}.conly.spice").read_text()


def extract_cell(
    cell: str,
    out_dir: Path = ROOT / "netlists",
    run_root: Path = ROOT / "build" / "extract",
    mag_dir: Path | None = None,
) -> Path:
    """Extract ``cell`` with Magic and write ``out_dir/<cell>.spice``; return its path.

    Magic runs in ``run_root/<cell>/`` on a copy of ``mag_dir/<cell>.mag`` (the kit's
    layout unless ``mag_dir`` says otherwise), and once more with ideal metal in a folder
    below it.
    """
    _check_cell(cell)
    mag = Path(mag_dir if mag_dir is not None else _kit_path(kit.mag_dir)) / f"{cell}.mag"
    if not mag.is_file():
        raise ExtractError(f"{cell}: no layout {mag}")
    kit_port_order(cell)  # the kit's SPICE must name the cell before Magic starts
    version = magic_version(MAGIC)
    folders = extraction_runs(cell, run_root, mag)
    base = folders["extracted"]
    try:
        runs, conly = read_runs(cell, folders)
        text = _postprocess(runs, conly, cell, version)
        check_netlist(text, cell)
    except ExtractError as exc:
        raise ExtractError(f"{exc} (run folder {base})") from exc

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.write_text(text)
    return target


def _timed_extract(cell: str) -> tuple[Path, float]:
    start = time.monotonic()
    path = extract_cell(cell)
    return path, time.monotonic() - start


def extract_all(cells=CELLS, jobs: int = 2) -> list[Path]:
    """Extract each cell, ``jobs`` Magic processes at a time; netlist paths in ``cells`` order.

    Every cell is tried; when any fails, one ExtractError lists each failure.
    """
    cells = list(cells)
    for cell in cells:
        _check_cell(cell)
    if jobs < 1:
        raise ExtractError(f"jobs must be at least 1, not {jobs}")
    paths: dict[str, Path] = {}
    failures: list[str] = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(cells)) or 1) as pool:
        futures = {cell: pool.submit(_timed_extract, cell) for cell in cells}
        for done, cell in enumerate(cells, 1):
            try:
                path, seconds = futures[cell].result()
            except ExtractError as exc:
                failures.append(str(exc))
                print(f"extract {done}/{len(cells)} {cell}: failed", file=sys.stderr)
                continue
            paths[cell] = path
            print(f"extract {done}/{len(cells)} {cell}: {seconds:.1f} s", file=sys.stderr)
    if failures:
        raise ExtractError(f"{len(failures)} of {len(cells)} extractions failed:\n" + "\n".join(failures))
    return [paths[cell] for cell in cells]


if __name__ == "__main__":
    extract_all(sys.argv[1:] or CELLS)
