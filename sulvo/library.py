"""The cell library: ports and Liberty functions from cells/library.toml."""

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, SulvoError

LIBRARY = ROOT / "cells" / "library.toml"
RAILS = ["VDD", "VSS"]
KEYS = {"description", "inputs", "outputs", "function", "library"}

# Liberty binds ! first, then ^, then &, then |
BINARY = {"|": 1, "&": 2, "^": 3}
TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()])|(\S)")

# a TOML key, bare, quoted or dotted
KEY = r"""(?:[A-Za-z0-9_-]+|"(?:[^"\\]|\\.)*"|'[^']*')(?:\s*\.\s*(?:[A-Za-z0-9_-]+|"(?:[^"\\]|\\.)*"|'[^']*'))*"""
HEADER = re.compile(rf"\s*\[\s*({KEY})\s*\]\s*(?:#.*)?")
ASSIGNMENT = re.compile(rf"\s*({KEY})\s*=")


class ExpressionError(SulvoError):
    pass


class UnknownCell(SulvoError):
    """A name that the library file does not hold."""


class LibraryError(SulvoError):
    def __init__(self, path, line, message):
        self.path, self.line = path, line
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Expression:
    op: str
    args: tuple = ()
    name: str = ""

    def evaluate(self, values):
        if self.op == "name":
            if self.name not in values:
                raise ExpressionError(f"no value for {self.name}")
            return bool(values[self.name])
        if self.op == "const":
            return self.name == "1"
        if self.op == "!":
            return not self.args[0].evaluate(values)
        left, right = (arg.evaluate(values) for arg in self.args)
        if self.op == "&":
            return left and right
        if self.op == "|":
            return left or right
        return left != right

    def names(self):
        if self.op == "name":
            return {self.name}
        return set().union(*(arg.names() for arg in self.args))


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol, other = match.groups()
        if other:
            raise ExpressionError(f"unexpected character '{other}' at column {match.start(4) + 1} of '{text}'")
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant))
        elif symbol:
            tokens.append((symbol, symbol))
    return tokens


def parse(text):
    """Parse a Liberty boolean function (! & | ^, parentheses, names, 0 and 1)."""
    if not isinstance(text, str):
        raise ExpressionError(f"function is not a string: {text!r}")
    tokens = _tokens(text)
    if not tokens:
        raise ExpressionError("empty function")
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        token = tokens[position]
        position += 1
        return token

    def operand():
        kind = peek()
        if kind is None:
            raise ExpressionError(f"'{text}' ends where an operand is expected")
        kind, value = take()
        if kind == "!":
            return Expression("!", (operand(),))
        if kind == "(":
            inner = binary(1)
            if peek() != ")":
                raise ExpressionError(f"'{text}' has an unclosed parenthesis")
            take()
            return inner
        if kind in ("name", "const"):
            return Expression(kind, name=value)
        raise ExpressionError(f"'{text}' has '{value}' where an operand is expected")

    def binary(level):
        if level > max(BINARY.values()):
            return operand()
        left = binary(level + 1)
        while BINARY.get(peek()) == level:
            op = take()[0]
            left = Expression(op, (left, binary(level + 1)))
        return left

    try:
        tree = binary(1)
    except RecursionError:
        raise ExpressionError(f"'{text[:40]}...' is nested too deeply") from None
    if position < len(tokens):
        raise ExpressionError(f"'{text}' has '{tokens[position][1]}' after a complete expression")
    return tree


@dataclass
class CellSpec:
    name: str
    description: str
    inputs: list
    outputs: list
    functions: dict
    text: dict
    library: bool = True

    @property
    def ports(self):
        """Subcircuit port order: inputs, outputs, then the rails."""
        return self.inputs + self.outputs + RAILS

    def outputs_for(self, values):
        return {output: self.functions[output].evaluate(values) for output in self.outputs}

    def vectors(self):
        """Every input vector, first input as the most significant bit."""
        for bits in itertools.product((False, True), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


def _key_path(text):
    """The parts of a TOML key as written (INV.function -> ("INV", "function")), or None."""
    try:
        table = tomllib.loads(f"{text} = 0")
    except tomllib.TOMLDecodeError:
        return None
    parts = []
    while isinstance(table, dict):
        key = next(iter(table))
        parts.append(key)
        table = table[key]
    return tuple(parts)


def _places(text):
    """Line of each table header and key, by its full key path ([INV] function = ... -> ("INV", "function"))."""
    places = {}
    table = ()
    quote = None
    for number, line in enumerate(text.split("\n"), 1):
        if quote:
            if quote in line:
                quote = None
            continue
        header = HEADER.fullmatch(line)
        assignment = ASSIGNMENT.match(line)
        if header:
            table = _key_path(header.group(1))
            if table:
                places.setdefault(table, number)
        elif assignment and table is not None:
            key = _key_path(assignment.group(1))
            if key:
                places.setdefault(table + key, number)

        # the line opens a multi-line string
        for mark in ('"""', "'''"):
            if line.count(mark) % 2:
                quote = mark
                break
    return places


def _line(places, keys):
    """Line of keys, else of the nearest table or key holding them; 0 if none is found."""
    while keys:
        if keys in places:
            return places[keys]
        keys = keys[:-1]
    return 0


def _names(fault, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        raise fault(f"{key} must be a non-empty list of port names", key)
    for name in value:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise fault(f"{key} has an unusable port name '{name}'", key)
        if name in RAILS:
            raise fault(f"{name} is a rail, not a signal port", key)
    return list(value)


def _cell(path, name, table, places):
    def fault(message, *keys):
        return LibraryError(path, _line(places, (name, *keys)), f"cell {name}: {message}")

    if not isinstance(table, dict):
        raise LibraryError(path, _line(places, (name,)), f"cell {name} is not a table")
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise fault(f"unknown key {', '.join(unknown)}", unknown[0])
    for key in ("description", "inputs", "outputs", "function"):
        if key not in table:
            raise fault(f"no {key}")
    description = table["description"]
    if not isinstance(description, str) or not description.strip():
        raise fault("description must be a non-empty string", "description")
    library = table.get("library", True)
    if not isinstance(library, bool):
        raise fault("library must be true or false", "library")
    inputs = _names(fault, "inputs", table["inputs"])
    outputs = _names(fault, "outputs", table["outputs"])
    ports = inputs + outputs
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        # the line of the second listing
        key = "outputs" if set(repeated) & set(outputs) else "inputs"
        raise fault(f"port {', '.join(repeated)} listed twice", key)

    text = table["function"]
    if not isinstance(text, dict):
        raise fault("function must be a table of output = expression", "function")
    missing = [output for output in outputs if output not in text]
    extra = sorted(set(text) - set(outputs))
    if missing:
        raise fault(f"no function for output {', '.join(missing)}", "function")
    if extra:
        raise fault(f"function for {', '.join(extra)}, which is not an output", "function", extra[0])
    functions = {}
    for output in outputs:
        try:
            tree = parse(text[output])
        except ExpressionError as error:
            raise fault(f"output {output}: {error}", "function", output) from None
        unknown = sorted(tree.names() - set(inputs))
        if unknown:
            raise fault(f"output {output}: unknown name {', '.join(unknown)}", "function", output)
        functions[output] = tree
    return CellSpec(name, description, inputs, outputs, functions, dict(text), library)


def load(path=None):
    """Every cell of the library file, in file order."""
    path = Path(path or LIBRARY)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SulvoError(f"cannot read cell library {path}: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise LibraryError(path, line, "unreadable text (not UTF-8)") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SulvoError(f"cell library {path} is not valid TOML: {error}") from None
    if not data:
        raise SulvoError(f"cell library {path} holds no cells")
    places = _places(text)
    return {name: _cell(path, name, table, places) for name, table in data.items()}


def cell(name, path=None):
    cells = load(path)
    if name not in cells:
        raise UnknownCell(f"{Path(path or LIBRARY)}: no cell {name}; its cells are {' '.join(sorted(cells))}")
    return cells[name]


def ports(path=None):
    """Each cell's ports in subcircuit order."""
    return {name: spec.ports for name, spec in load(path).items()}
