"""Input levels from a cell's function."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    """A Liberty function that cannot be read or gives no usable stimulus."""


# Liberty boolean expressions


def _tokens(text: str) -> list[str]:
    tokens, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read {text!r} at {pos}")
        pos = m.end()
        token = m.group(1) or m.group(2) or m.group(3)
        if token is None:
            continue
        if m.group(3) and token not in "!'&*|+^()":
            raise FunctionError(f"{text!r}: unknown operator {token!r}")
        tokens.append(token)
    return tokens


class _Parser:
    """Precedence: ! and ' first, then AND (&, * or a space), then ^, then OR (|, +)."""

    def __init__(self, text: str, levels: dict[str, int]):
        self.text, self.levels = text, levels
        self.tokens = _tokens(text)
        self.pos = 0

    def _peek(self) -> str | None:
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def _take(self) -> str:
        token = self._peek()
        if token is None:
            raise FunctionError(f"{self.text!r} ends too soon")
        self.pos += 1
        return token

    def value(self) -> int:
        result = self._or()
        if self._peek() is not None:
            raise FunctionError(f"{self.text!r}: unexpected {self._peek()!r}")
        return result

    def _or(self) -> int:
        result = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            result |= self._xor()
        return result

    def _xor(self) -> int:
        result = self._and()
        while self._peek() == "^":
            self._take()
            result ^= self._and()
        return result

    def _and(self) -> int:
        result = self._unary()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", "^", ")", "'"):
                return result
            result &= self._unary()

    def _unary(self) -> int:
        token = self._take()
        if token == "!":
            result = 1 - self._unary()
        elif token == "(":
            result = self._or()
            if self._take() != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parentheses")
        elif token in ("0", "1"):
            result = int(token)
        elif token[0].isalpha() or token[0] == "_":
            if token not in self.levels:
                raise FunctionError(f"{self.text!r}: no level for {token}")
            result = self.levels[token]
        else:
            raise FunctionError(f"{self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            result = 1 - result
        return result


def evaluate(expression: str, levels: dict[str, int]) -> int:
    """A Liberty boolean expression at 0/1 levels."""
    return _Parser(expression, levels).value()


def names(expression: str) -> set[str]:
    return {t for t in _tokens(expression) if t[0].isalpha() or t[0] == "_"}


# Flip-flop stimulus


@dataclass(frozen=True)
class FlipFlop:
    """The kit's ff group and the cell's input pins, as the stimulus needs them."""
    inputs: tuple[str, ...]
    clock: str
    next_state: str
    state: str
    clear: str | None = None
    preset: str | None = None

    @classmethod
    def from_structure(cls, structure) -> "FlipFlop":
        ff = structure.ff
        if not ff or "next_state" not in ff or "clocked_on" not in ff:
            raise FunctionError(f"{structure.name}: the kit gives no ff group with "
                                "next_state and clocked_on")
        inputs = tuple(p.name for p in structure.pins.values() if p.direction == "input")
        flop = cls(inputs, ff["clocked_on"], ff["next_state"], ff["names"][0],
                   ff.get("clear"), ff.get("preset"))
        if flop.clock not in inputs:
            raise FunctionError(f"{structure.name}: clock {flop.clock} is no input pin")
        return flop

    @property
    def asynchronous(self) -> tuple[str, ...]:
        used = set()
        for expression in (self.clear, self.preset):
            if expression:
                used |= names(expression)
        return tuple(p for p in self.inputs if p in used)

    @property
    def synchronous(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if p != self.clock and p not in self.asynchronous)

    def inactive(self) -> dict[str, int]:
        """Levels of the asynchronous pins at which neither clear nor preset acts."""
        pins = self.asynchronous
        for combo in itertools.product((1, 0), repeat=len(pins)):
            levels = dict(zip(pins, combo))
            if not any(evaluate(e, levels) for e in (self.clear, self.preset) if e):
                return levels
        raise FunctionError(f"no levels of {pins} leave clear and preset inactive")

    def next(self, levels: dict[str, int], state: int) -> int:
        return evaluate(self.next_state, {**levels, self.state: state})


@dataclass(frozen=True)
class Case:
    """The levels of one constraint run.

    store: synchronous inputs at the clock edge before the measured one, which stores
    ``stored`` whatever the state was. side: the other synchronous inputs at the
    measured edge. Q goes from ``stored`` to ``expected`` on the safe side; where the two
    are equal, the safe side has no output edge and the glitch bound applies.
    """
    pin: str
    store: tuple[tuple[str, int], ...]
    side: tuple[tuple[str, int], ...]
    stored: int
    expected: int

    @property
    def pushout(self) -> bool:
        return self.stored != self.expected

    def label(self) -> str:
        side = " ".join(f"{p}={v}" for p, v in self.side) or "no side pin"
        return f"{side}, Q {self.stored} to {self.expected}"


def _store(flop: FlipFlop, before: dict[str, int], pin: str, stored: int) -> dict[str, int]:
    """The levels nearest to ``before`` that store ``stored`` from either state.

    Fewest pins changed first; then the constrained pin changed where it can be, so that
    it alone moves where it can; then the pins earliest in the cell's pin order changed.
    """
    pins = list(before)
    best = None
    for combo in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, combo))
        if any(flop.next(levels, s) != stored for s in (0, 1)):
            continue
        changed = [p for p in pins if levels[p] != before[p]]
        key = (len(changed), pin not in changed, [pins.index(p) for p in changed])
        if best is None or key < best[0]:
            best = (key, levels)
    if best is None:
        raise FunctionError(f"no input levels store {stored} from either state")
    return best[1]


def constraint_cases(flop: FlipFlop, pin: str, setup: bool, edge: str) -> list[Case]:
    """Every distinct way to make ``pin``'s edge decide what the measured clock edge stores.

    A side pin on which the outcome does not depend rests at 0. Where a side assignment
    lets the safe side move Q, that case is taken; only where it cannot is the case
    without an output edge kept.
    """
    if pin not in flop.synchronous:
        raise FunctionError(f"{pin} is not a synchronous input of {flop.inputs}")
    old, new = (0, 1) if edge == "rise" else (1, 0)
    safe, unsafe = (new, old) if setup else (old, new)
    others = [p for p in flop.synchronous if p != pin]

    def outcome(side: dict[str, int], stored: int):
        decided = flop.next({**side, pin: safe}, stored)
        violated = flop.next({**side, pin: unsafe}, stored)
        return decided, violated

    cases = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, combo))
        # Rest each pin that changes nothing at 0.
        if any(side[p] and all(outcome(side, s) == outcome({**side, p: 0}, s) for s in (0, 1))
               for p in others):
            continue
        found = []
        for stored in (0, 1):
            decided, violated = outcome(side, stored)
            if decided != violated:
                found.append((decided != stored, stored, decided))
        if not found:
            continue
        moving = [f for f in found if f[0]]
        for _, stored, decided in (moving or found)[:1]:
            store = _store(flop, {**side, pin: old}, pin, stored)
            cases.append(Case(pin, tuple(sorted(store.items(), key=lambda kv: flop.inputs.index(kv[0]))),
                              tuple((p, side[p]) for p in others), stored, decided))
    if not cases:
        raise FunctionError(f"no levels of {others} let {pin} decide the stored value")
    return cases


def clocked_levels(flop: FlipFlop, data: str) -> dict[str, int]:
    """Levels of every input but the clock and ``data`` for a CK-to-Q table, in which
    ``data`` alone sets what each clock edge stores."""
    cases = [c for c in constraint_cases(flop, data, True, "rise") if c.pushout]
    if len(cases) != 1:
        raise FunctionError(f"{data} is passed to Q by {len(cases)} side assignments, not one")
    return {**flop.inactive(), **dict(cases[0].side)}
