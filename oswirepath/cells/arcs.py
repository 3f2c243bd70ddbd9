"""Timing arcs and their side-input states, found from Liberty cell functions."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_NUMBER = re.compile(r"[0-9][A-Za-z0-9_]*")
_SYMBOLS = {
    "!": "not", "'": "postnot",
    "*": "and", "&": "and",
    "+": "or", "|": "or",
    "^": "xor",
    "(": "open", ")": "close",
}
_OPERAND_START = {"name", "const", "not", "open"}


class ArcError(Exception):
    pass


# Outputs that carry a share of the measured output's load while it is measured. FAx1 builds SN
# from CON inside the cell, so where CON switches too SN's edge waits for CON's and its delay
# depends on what CON drives, which NLDM cannot express. CON's arcs are measured with SN bare.
LOADED_WITH = {"FAx1": {"SN": ("CON",)}}

# The share of the measured output's load that its companions carry in the tables. OpenSTA reads
# SN's table at SN's own effective capacitance and never sees CON. The steeper the table rises with
# load, the weaker a driver its delay calculation takes SN for, and with CON at SN's whole load
# chains through SN over long metal 2-3 wires timed some 20% slow. The share was chosen in a flow
# that still gave SN the largest slew of its pin pair (design notes, section Arcs and side states).
# The probe and the pin run keep the whole load.
TABLE_SHARE = {"FAx1": 0.7}


def _base(cell: str) -> str:
    return cell.split("_ASAP7_")[0]


def loaded_with(cell: str) -> dict[str, tuple[str, ...]]:
    """The rule of one cell: each output measured with others loaded, and those others."""
    return LOADED_WITH.get(_base(cell), {})


def table_share(cell: str) -> float:
    """The share of the measured output's load on its companions in the cell's tables."""
    return TABLE_SHARE.get(_base(cell), 1.0)


def companion_loads(cell: str, outputs, measured: str, load: float, share: float = 1.0) -> dict[str, float]:
    """The load on each output while the measured output drives the given load, its companions
    carrying the given share of it."""
    if not 0.0 < share <= 1.0:
        raise ArcError(f"{cell}: companion share {share!r} is not in (0, 1]")
    companions = loaded_with(cell).get(measured, ())
    unknown = [name for name in (measured, *companions) if name not in outputs]
    if unknown:
        raise ArcError(f"{cell}: no output {', '.join(unknown)} among {', '.join(outputs)}")
    return {output: (load if output == measured else load * share if output in companions else 0.0)
            for output in outputs}


def load_convention(cell: str) -> str | None:
    """The comment that a cell's Liberty group carries where an output is measured with another
    output loaded, or None."""
    rules = loaded_with(cell)
    if not rules:
        return None
    share = table_share(cell)
    at = f"at {share:g} of" if share != 1.0 else "at"
    parts = [f"{output} arcs characterised with {' and '.join(others)} {at} {output}'s load"
             for output, others in sorted(rules.items())]
    loaded = {name for others in rules.values() for name in others}
    parts += [f"{name} arcs with {' and '.join(sorted(rules))} bare" for name in sorted(loaded - set(rules))]
    return "/* " + "; ".join(parts) + " */"


def is_load_convention(line: str) -> bool:
    """Whether a line of a cell file is an output-load comment, of this rule or an earlier one."""
    return line.startswith("    /* ") and " arcs characterised with " in line and line.endswith(" */")


@dataclass(frozen=True)
class _Token:
    kind: str
    value: str
    position: int


def _tokens(text: str, label: str) -> list[_Token]:
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
            continue
        if character in _SYMBOLS:
            tokens.append(_Token(_SYMBOLS[character], character, position))
            position += 1
            continue
        match = _NAME.match(text, position) or _NUMBER.match(text, position)
        if match is None:
            raise ArcError(f'{label} "{text}": unknown character {character!r} at column {position + 1}')
        word = match.group()
        if word[0].isdigit():
            if word not in ("0", "1"):
                raise ArcError(f'{label} "{text}": {word!r} is neither a name nor 0 or 1 at column {position + 1}')
            tokens.append(_Token("const", word, position))
        else:
            tokens.append(_Token("name", word, position))
        position = match.end()
    return tokens


class _Parser:
    """Recursive descent in Liberty precedence: inversion, then xor, then and, then or."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text, "function")
        self.index = 0

    def fail(self, problem: str, position: int):
        raise ArcError(f'function "{self.text}": {problem} at column {position + 1}')

    def peek(self) -> _Token | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> _Token | None:
        token = self.peek()
        if token is not None:
            self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ArcError(f'function "{self.text}" is empty')
        tree = self.parse_or()
        token = self.peek()
        if token is not None:
            if token.kind == "close":
                self.fail("unbalanced ')'", token.position)
            self.fail(f"unexpected {token.value!r}", token.position)
        return tree

    def parse_or(self):
        tree = self.parse_and()
        while (token := self.peek()) is not None and token.kind == "or":
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while (token := self.peek()) is not None and (token.kind == "and" or token.kind in _OPERAND_START):
            # A name, constant, inversion or parenthesis right after an operand is a juxtaposed and.
            if token.kind == "and":
                self.take()
            tree = ("and", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_unary()
        while (token := self.peek()) is not None and token.kind == "xor":
            self.take()
            tree = ("xor", tree, self.parse_unary())
        return tree

    def parse_unary(self):
        token = self.peek()
        if token is not None and token.kind == "not":
            self.take()
            return ("not", self.parse_unary())
        tree = self.parse_primary()
        while (token := self.peek()) is not None and token.kind == "postnot":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_primary(self):
        token = self.take()
        if token is None:
            self.fail("operand missing", len(self.text))
        if token.kind == "name":
            return ("name", token.value)
        if token.kind == "const":
            return ("const", int(token.value))
        if token.kind == "open":
            tree = self.parse_or()
            close = self.take()
            if close is None or close.kind != "close":
                self.fail("unbalanced '('", token.position)
            return tree
        self.fail(f"operand missing before {token.value!r}", token.position)


def _names(tree, found: set[str]):
    if tree[0] == "name":
        found.add(tree[1])
    elif tree[0] != "const":
        for child in tree[1:]:
            _names(child, found)


def _value(tree, values: Mapping[str, int]) -> int:
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], values)
    left, right = _value(tree[1], values), _value(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def _check_level(name: str, level, where: str) -> int:
    if isinstance(level, bool) or not isinstance(level, (int, numpy.integer)) or level not in (0, 1):
        raise ArcError(f"{where}: level of {name} is {level!r}, not 0 or 1")
    return int(level)


class Expression:
    def __init__(self, text: str, tree):
        self.text = text
        self._tree = tree
        found: set[str] = set()
        _names(tree, found)
        self._inputs = tuple(sorted(found))

    @property
    def inputs(self) -> tuple[str, ...]:
        return self._inputs

    def evaluate(self, values: Mapping[str, int]) -> int:
        where = f'function "{self.text}"'
        missing = [name for name in self._inputs if name not in values]
        if missing:
            raise ArcError(f"{where}: no level given for {', '.join(missing)}")
        levels = {name: _check_level(name, values[name], where) for name in self._inputs}
        return _value(self._tree, levels)

    def __repr__(self) -> str:
        return f"Expression({self.text!r})"


def parse_function(text: str) -> Expression:
    if not isinstance(text, str):
        raise ArcError(f"function {text!r} is not a string")
    return Expression(text, _Parser(text).parse())


@dataclass(frozen=True, order=True)
class ArcState:
    output: str
    pin: str
    side: tuple[tuple[str, int], ...]
    sense: str

    def __post_init__(self):
        where = f"arc {self.pin} -> {self.output}"
        object.__setattr__(self, "side", tuple(tuple(entry) for entry in self.side))
        if self.sense not in (POSITIVE, NEGATIVE):
            raise ArcError(f"{where}: sense {self.sense!r} is neither {POSITIVE} nor {NEGATIVE}")
        names = [name for name, _ in self.side]
        if names != sorted(set(names)):
            raise ArcError(f"{where}: side inputs {names} are not sorted and distinct")
        if self.pin in names:
            raise ArcError(f"{where}: the pin is also given as a side input")
        for name, level in self.side:
            _check_level(name, level, where)

    @property
    def when(self) -> str:
        return self._condition("!", " * ")

    @property
    def sdf_cond(self) -> str:
        # No blanks: OpenSTA's SDF reader drops a last plain literal that follows a blank, as in
        # "(A2 & ~B1 & B2)", and then finds no arc for the COND that its own write_sdf wrote.
        return self._condition("~", "&")

    def _condition(self, invert: str, join: str) -> str:
        literals = [name if level else invert + name for name, level in self.side]
        if len(literals) <= 1:
            return "".join(literals)
        return "(" + join.join(literals) + ")"

    def side_levels(self) -> dict[str, int]:
        return dict(self.side)


def _toggle(expression: Expression, pin: str, side: Mapping[str, int]) -> str | None:
    low = expression.evaluate({**side, pin: 0})
    high = expression.evaluate({**side, pin: 1})
    if low == high:
        return None
    return POSITIVE if high > low else NEGATIVE


def sense_in_state(function: str, pin: str, side: Mapping[str, int]) -> str:
    expression = parse_function(function)
    where = f'pin {pin} of "{function}"'
    if pin not in expression.inputs:
        raise ArcError(f"{where}: not an input of the function")

    # side must name exactly the other inputs
    expected = set(expression.inputs) - {pin}
    missing = sorted(expected - set(side))
    extra = sorted(set(side) - expected)
    if missing:
        raise ArcError(f"{where}: side state lacks {', '.join(missing)}")
    if extra:
        raise ArcError(f"{where}: side state also gives {', '.join(extra)}")
    for name, level in side.items():
        _check_level(name, level, where)

    sense = _toggle(expression, pin, side)
    if sense is None:
        state = ", ".join(f"{name}={side[name]}" for name in sorted(side))
        raise ArcError(f"{where}: output does not change when the pin toggles with {state}")
    return sense


def arc_states(function: str, output: str) -> list[ArcState]:
    expression = parse_function(function)
    if not isinstance(output, str) or not _NAME.fullmatch(output):
        raise ArcError(f'function "{function}": output name {output!r} is not a pin name')
    if output in expression.inputs:
        raise ArcError(f'output {output}: "{function}" depends on the output itself')
    if not expression.inputs:
        raise ArcError(f'output {output}: "{function}" has no inputs, so there is no arc to characterise')

    states = []
    for pin in expression.inputs:
        others = [name for name in expression.inputs if name != pin]
        found = 0
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            sense = _toggle(expression, pin, side)
            if sense is not None:
                states.append(ArcState(output, pin, tuple(side.items()), sense))
                found += 1
        # A redundant input would leave the pin with no arc at all, which must not pass silently.
        if not found:
            raise ArcError(f'output {output}: input {pin} never controls "{function}"')
    return sorted(states)


def pin_groups(states: list[ArcState]) -> dict[tuple[str, str], list[ArcState]]:
    groups: dict[tuple[str, str], list[ArcState]] = {}
    for state in sorted(states):
        group = groups.setdefault((state.output, state.pin), [])
        if any(other.side == state.side for other in group):
            raise ArcError(f"arc {state.pin} -> {state.output}: side state {state.when or '(none)'} given twice")
        group.append(state)
    return groups


def default_sense(states: list[ArcState]) -> str:
    if not states:
        raise ArcError("no arc states to take a default sense from")
    pairs = sorted({(state.output, state.pin) for state in states})
    if len(pairs) > 1:
        names = ", ".join(f"{pin} -> {output}" for output, pin in pairs)
        raise ArcError(f"default sense over more than one arc: {names}")
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else NON_UNATE


def parse_when(text: str, inputs: Sequence[str]) -> dict[str, int]:
    label = "when"
    if not isinstance(text, str):
        raise ArcError(f"when {text!r} is not a string")
    if isinstance(inputs, str):
        raise ArcError(f'when "{text}": inputs must be a list of names, not the string {inputs!r}')
    tokens = _tokens(text, label)
    if not tokens:
        return {}

    def fail(problem: str, position: int):
        raise ArcError(f'{label} "{text}": {problem} at column {position + 1}')

    # one optional pair of parentheses around the whole product
    if tokens[0].kind == "open":
        if tokens[-1].kind != "close":
            fail("unbalanced '('", tokens[0].position)
        tokens = tokens[1:-1]
        if not tokens:
            fail("empty parentheses", 0)
    for token in tokens:
        if token.kind in ("open", "close"):
            fail(f"unexpected {token.value!r}", token.position)

    levels: dict[str, int] = {}
    index = 0
    while True:
        level = 1
        if index < len(tokens) and tokens[index].kind == "not":
            level = 0
            index += 1
        if index >= len(tokens):
            fail("name missing", len(text))
        token = tokens[index]
        if token.kind != "name":
            fail(f"expected a name, found {token.value!r}", token.position)
        if token.value not in inputs:
            fail(f"{token.value} is not an input ({', '.join(inputs)})", token.position)
        if token.value in levels:
            fail(f"{token.value} given twice", token.position)
        levels[token.value] = level
        index += 1

        if index == len(tokens):
            return levels
        token = tokens[index]
        if token.value != "*":
            if token.kind in ("name", "not"):
                fail("'*' missing", token.position)
            fail(f"operator {token.value!r} is not allowed, only '*' and '!'", token.position)
        index += 1


def worst_of(tables: Sequence[numpy.ndarray]) -> numpy.ndarray:
    tables = list(tables)
    if not tables:
        raise ArcError("no tables to take the worst of")

    arrays = []
    for index, table in enumerate(tables):
        try:
            array = numpy.asarray(table, dtype=float)
        except (TypeError, ValueError) as error:
            raise ArcError(f"table {index} is not numeric: {error}") from None
        if array.ndim == 0 or array.size == 0:
            raise ArcError(f"table {index} has no entries (shape {array.shape})")
        if arrays and array.shape != arrays[0].shape:
            raise ArcError(f"table {index} has shape {array.shape}, table 0 has {arrays[0].shape}")

        # A failed measurement arrives as NaN or inf, so we stop here rather than let it into the default arc.
        bad = numpy.argwhere(~numpy.isfinite(array))
        if len(bad):
            entry = tuple(int(i) for i in bad[0])
            raise ArcError(f"table {index} entry {entry} is {array[entry]}, not a measured value")
        arrays.append(array)

    return numpy.max(numpy.stack(arrays), axis=0)
