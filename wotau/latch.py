"""Latch loops of an extracted cell."""

from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

RAILS = frozenset({"VPWR", "VGND", "VPB", "VNB"})

#: Channel hops from a loop's output back to its storage node, past the first device
FEEDBACK_HOPS = 2


class LatchError(ValueError):
    """A netlist whose latch loops cannot be told apart."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    @property
    def channel(self) -> tuple[str, str]:
        return net(self.drain), net(self.source)


@dataclass(frozen=True)
class Loop:
    """A static gate from storage to output, and a path back from output to storage."""
    storage: str
    output: str
    probe: str          # the storage net's subnode at the gate's nfet gate
    distance: int       # device hops from the data pin


def net(node: str) -> str:
    """The net of an extracted subnode (a_466_413.t4 is on net a_466_413)."""
    return node.split(".", 1)[0]


def devices(text: str, cell: str) -> list[Device]:
    """The MOS devices of the cell's subcircuit."""
    found = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.M | re.S)
    if found is None:
        raise LatchError(f"no .subckt {cell} in the netlist")
    out = []
    for line in found[0].splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if "fet" not in words[5]:
            continue
        out.append(Device(words[0], words[1], words[2], words[3], words[5]))
    if not out:
        raise LatchError(f"{cell} holds no MOS device")
    return out


def _other(device: Device, rail: str) -> str | None:
    """The channel net beside the rail, where the device has one end on it."""
    drain, source = device.channel
    if drain == rail:
        return source
    if source == rail:
        return drain
    return None


def _pulled_up(devs: list[Device], p: Device) -> list[str]:
    """Channel nets of pfet p that reach VPWR through p, directly or through one more pfet
    in series (a gate with a second input, such as a set or reset)."""
    found = []
    drain, source = p.channel
    for here, there in ((drain, source), (source, drain)):
        if here in RAILS:
            continue
        if there == "VPWR" or any(q is not p and "pfet" in q.model and _other(q, "VPWR") == there
                                  for q in devs):
            found.append(here)
    return found


def static_gates(devs: list[Device]) -> list[tuple[str, str, str]]:
    """(input, output, probe subnode) of every gate with a pfet pulling the output up
    from VPWR and an nfet with the output on its channel, both on the same input."""
    found = []
    for p in devs:
        if "pfet" not in p.model:
            continue
        for output in _pulled_up(devs, p):
            for n in devs:
                if "nfet" in n.model and net(n.gate) == net(p.gate) and output in n.channel:
                    found.append((net(p.gate), output, n.gate))
                    break
    return found


def _reach(devs: list[Device], start: set[str], hops: int) -> set[str]:
    """Nets joined to start through at most `hops` channels, never through a rail."""
    seen = set(start)
    frontier = set(start)
    for _ in range(hops):
        nxt = set()
        for d in devs:
            a, b = d.channel
            if a in RAILS or b in RAILS:
                continue
            if a in frontier and b not in seen:
                nxt.add(b)
            if b in frontier and a not in seen:
                nxt.add(a)
        seen |= nxt
        frontier = nxt
    return seen


def _distances(devs: list[Device], data: str) -> dict[str, int]:
    """Device hops from the data pin: gate to channel, and channel to channel."""
    dist = {data: 0}
    queue = deque([data])
    while queue:
        here = queue.popleft()
        for d in devs:
            nets = []
            if net(d.gate) == here:
                nets = list(d.channel)
            elif here in d.channel:
                nets = [x for x in d.channel if x != here]
            for x in nets:
                if x not in RAILS and x not in dist:
                    dist[x] = dist[here] + 1
                    queue.append(x)
    return dist


def loops(devs: list[Device], data: str = "D") -> list[Loop]:
    """Every storage loop, nearest the data pin first."""
    dist = _distances(devs, data)
    found = {}
    for storage, output, probe in static_gates(devs):
        driven = [d for d in devs if net(d.gate) == output]
        start = {x for d in driven for x in d.channel if x not in RAILS}
        # A gate of several fingers is found once a finger, and is one loop
        if (storage, output) not in found and storage in _reach(devs, start, FEEDBACK_HOPS) \
                and storage in dist:
            found[(storage, output)] = Loop(storage, output, probe, dist[storage])
    return sorted(found.values(), key=lambda loop: loop.distance)


def master(netlist: Path, cell: str, data: str = "D") -> Loop:
    """The master latch's loop: of the loops, the one nearest the data pin."""
    found = loops(devices(Path(netlist).read_text(), cell), data)
    if not found:
        raise LatchError(f"{cell}: no storage loop reached from {data}")
    if len(found) > 1 and found[0].distance == found[1].distance:
        raise LatchError(f"{cell}: loops at {found[0].storage} and {found[1].storage} lie "
                         f"equally near {data}, {found[0].distance} hops")
    return found[0]


def slave(netlist: Path, cell: str, data: str = "D") -> Loop:
    """The slave latch's loop: of two or more loops, the one farthest from the data pin."""
    found = loops(devices(Path(netlist).read_text(), cell), data)
    if len(found) < 2:
        raise LatchError(f"{cell}: {len(found)} storage loop(s) reached from {data}, so no "
                         "slave behind a master")
    if found[-1].distance == found[-2].distance:
        raise LatchError(f"{cell}: loops at {found[-2].storage} and {found[-1].storage} lie "
                         f"equally far from {data}, {found[-1].distance} hops")
    return found[-1]
