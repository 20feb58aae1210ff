"""Pending list rows."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

PENDING = ROOT / "signoff" / "pending"

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")
_KEY = re.compile(r"^[A-Za-z][A-Za-z0-9_.:/*+\-]*$")

#: Keys and reasons that name an accuracy gate: the kit median of delays and slews, the
#: held-out offsets of the tau fit, and the replayed paths against STA. Such a gate fails
#: when missed, so it never stands on the list, not even as unbuilt.
GATE_KEYS = re.compile(r"^(wotau:reference\b|gate:|heldout:|held-out:|replay:)", re.IGNORECASE)
GATE_REASONS = (
    (re.compile(r"\bheld[- ]out\b|\bunseen offsets\b", re.IGNORECASE), "the held-out offsets"),
    (re.compile(r"\b(comparison|compared|agreement|agrees) with (Open)?STA\b|"
                r"\breplay\w*\b.*\b(Open)?STA\b|\b(Open)?STA\b.*\breplay\w*\b", re.IGNORECASE),
     "the replay's comparison with STA"),
    (re.compile(r"\bkit median\b|\breference_extracted_pct\b", re.IGNORECASE),
     "the kit median"),
)


class PendingError(ValueError):
    """A pending list that cannot be read, or that names an accuracy gate."""


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


def read(path: Path = PENDING) -> list[Row]:
    """Every row of a pending list; comments and blank lines are skipped, and a row
    without a key and a reason fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"cannot read the pending list {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line)
        if not match or not _KEY.match(match[1]):
            raise PendingError(f"{path}:{number}: not a key and a reason: {line.strip()!r}")
        rows.append(Row(number, match[1], match[2].strip()))
    keys = [row.key for row in rows]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise PendingError(f"{path}: rows {twice} appear twice")
    return rows


def gate_named(row: Row) -> str | None:
    """The accuracy gate that a row names, or None."""
    if GATE_KEYS.match(row.key):
        return f"the key {row.key}"
    for pattern, gate in GATE_REASONS:
        if pattern.search(row.reason):
            return gate
    return None


def check(path: Path = PENDING) -> list[Row]:
    """The rows of a pending list that names no accuracy gate; PendingError otherwise."""
    rows = read(path)
    named = [(row, gate) for row in rows if (gate := gate_named(row))]
    if named:
        lines = [f"  line {row.line}: {row.key} names {gate}" for row, gate in named]
        raise PendingError(f"{path} names an accuracy gate, which fails when missed and is "
                           "never pending:\n" + "\n".join(lines))
    return rows


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else PENDING
    try:
        rows = check(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} row(s), none names an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
