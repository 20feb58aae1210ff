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


def _postprocess(raw: str, cell: str, magic_version: str) -> str:
    """Magic's netlist cut to the cell's one .subckt, kit port order, fixed order."""
    lines = _logical_lines(raw)
    starts = [i for i in _subckt_lines(lines) if lines[i].split()[1:2] == [cell]]
    if not starts:
        raise ExtractError(f"{cell}: Magic's netlist has no .subckt {cell}")
    start = starts[0]
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if stop is None:
        raise ExtractError(f"{cell}: Magic's .subckt {cell} has no .ends")
    body = [line for line in lines[start + 1 : stop] if line.strip() and not line.startswith("*")]
    subckt = reorder_ports(lines[start], cell).strip()
    out = [header_line(cell, magic_version), subckt, *_canonical_body(body), f".ends {cell}"]
    return "\n".join(out) + "\n"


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


def extract_cell(
    cell: str,
    out_dir: Path = ROOT / "netlists",
    run_root: Path = ROOT / "build" / "extract",
    mag_dir: Path | None = None,
) -> Path:
    """Extract ``cell`` with Magic and write ``out_dir/<cell>.spice``; return its path.

    Magic runs in ``run_root/<cell>/`` (emptied first) on a copy of
    ``mag_dir/<cell>.mag`` (the kit's layout unless ``mag_dir`` says otherwise).
    """
    _check_cell(cell)
    mag = Path(mag_dir if mag_dir is not None else _kit_path(kit.mag_dir)) / f"{cell}.mag"
    if not mag.is_file():
        raise ExtractError(f"{cell}: no layout {mag}")
    kit_port_order(cell)  # the kit's SPICE must name the cell before Magic starts
    version = magic_version(MAGIC)
    rc = _kit_path(kit.magicrc)
    if not rc.is_file():
        raise ExtractError(f"{cell}: no Magic startup file {rc}")

    run = Path(run_root) / cell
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

    raw_path = run / f"{cell}.spice"
    if not raw_path.is_file():
        raise ExtractError(f"{cell}: Magic wrote no {raw_path.name} in {run}{_log_tail(log)}")
    raw = raw_path.read_text()
    if not raw.strip():
        raise ExtractError(f"{cell}: Magic's netlist {raw_path} is empty")
    try:
        text = _postprocess(raw, cell, version)
        check_netlist(text, cell)
    except ExtractError as exc:
        raise ExtractError(f"{exc} (run folder {run})") from exc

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
