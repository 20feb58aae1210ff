"""Liberty lookup tables."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from typing import Sequence


class TableError(ValueError):
    """A table whose index or values cannot form a lookup table."""


class OutsideIndex(TableError):
    """A lookup point beyond a table's index range."""


def _index(values: Sequence[float], axis: str) -> tuple[float, ...]:
    try:
        index = tuple(float(v) for v in values)
    except (TypeError, ValueError):
        raise TableError(f"{axis} {values!r} is not a list of numbers") from None
    if not index:
        raise TableError(f"{axis} is empty")
    if not all(math.isfinite(v) for v in index):
        raise TableError(f"{axis} {index} holds a value that is not finite")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{axis} {index} is not strictly increasing")
    return index


def _row(values: Sequence[float], length: int, what: str) -> tuple[float, ...]:
    try:
        row = tuple(float(v) for v in values)
    except (TypeError, ValueError):
        raise TableError(f"{what} {values!r} is not a list of numbers") from None
    if len(row) != length:
        raise TableError(f"{what} has {len(row)} values for an index of {length}")
    if not all(math.isfinite(v) for v in row):
        raise TableError(f"{what} {row} holds a value that is not finite")
    return row


def _locate(index: tuple[float, ...], x: float, axis: str) -> tuple[int, int, float]:
    """The two index positions around x and x's fraction of the way between them.
    A point on the grid gets the same position twice, so its entry is returned as is."""
    if not math.isfinite(x):
        raise TableError(f"{axis} = {x} is not a finite lookup point")
    if not (index[0] <= x <= index[-1]):
        raise OutsideIndex(f"{axis} = {x:g} is outside the table's range "
                           f"[{index[0]:g}, {index[-1]:g}]")
    k = bisect.bisect_left(index, x)
    if index[k] == x:
        return k, k, 0.0
    return k - 1, k, (x - index[k - 1]) / (index[k] - index[k - 1])


@dataclass(frozen=True)
class Table:
    """A 1-D or 2-D table: values[i] against index_1, or values[i][j] against index_1
    and index_2. Lookups interpolate linearly along each axis and never extrapolate."""
    index_1: tuple[float, ...]
    values: tuple
    index_2: tuple[float, ...] | None = None

    def __post_init__(self):
        index_1 = _index(self.index_1, "index_1")
        if self.index_2 is None:
            values = _row(self.values, len(index_1), "values")
            index_2 = None
        else:
            index_2 = _index(self.index_2, "index_2")
            rows = tuple(self.values)
            if len(rows) != len(index_1):
                raise TableError(f"values has {len(rows)} rows for an index_1 of {len(index_1)}")
            values = tuple(_row(r, len(index_2), f"values row {i + 1}") for i, r in enumerate(rows))
        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", values)

    @property
    def dimensions(self) -> int:
        return 1 if self.index_2 is None else 2

    def points(self) -> list[tuple[tuple[float, ...], float]]:
        """Every entry with its index point, row by row."""
        if self.index_2 is None:
            return [((x,), v) for x, v in zip(self.index_1, self.values)]
        return [((x, y), v) for x, row in zip(self.index_1, self.values)
                for y, v in zip(self.index_2, row)]

    def at(self, x: float, y: float | None = None) -> float:
        if (y is None) != (self.index_2 is None):
            raise TableError(f"a {self.dimensions}-D table looked up with "
                             f"{1 if y is None else 2} coordinate(s)")
        i0, i1, s = _locate(self.index_1, float(x), "index_1")
        if self.index_2 is None:
            return (1 - s) * self.values[i0] + s * self.values[i1]
        j0, j1, t = _locate(self.index_2, float(y), "index_2")
        low = (1 - t) * self.values[i0][j0] + t * self.values[i0][j1]
        high = (1 - t) * self.values[i1][j0] + t * self.values[i1][j1]
        return (1 - s) * low + s * high
