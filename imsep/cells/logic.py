"""Cells, their logic, side states and timing groups."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from imsep import config

ROOT = config.ROOT
SUPPLIES = ("VSS", "VDD")


class CellError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")


def compile_function(text, pins):
    """A Liberty function (! ^ & | and parentheses, in that precedence) as a predicate over a pin dict."""
    tokens = [name or symbol for name, symbol in _TOKEN.findall(text)]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operator, lower, combine):
        def parse():
            node = lower()
            while peek() == operator:
                take()
                left, right = node, lower()
                node = (lambda a, b: lambda v: combine(a(v), b(v)))(left, right)
            return node
        return parse

    def factor():
        token = take() if peek() is not None else None
        if token == "!":
            inner = factor()
            return lambda v: not inner(v)
        if token == "(":
            inner = either()
            if peek() != ")":
                raise CellError(f"function {text!r} does not parse")
            take()
            return inner
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise CellError(f"function {text!r} does not parse")
        if token not in pins:
            raise CellError(f"function {text!r} names unknown pin {token}")
        return lambda v: bool(v[token])

    exclusive = binary("^", factor, lambda a, b: a != b)
    both = binary("&", exclusive, lambda a, b: a and b)
    either = binary("|", both, lambda a, b: a or b)
    try:
        tree = either()
    except IndexError:
        raise CellError(f"function {text!r} does not parse") from None
    if position != len(tokens):
        raise CellError(f"function {text!r} does not parse")
    return tree


@dataclass(frozen=True)
class SideState:
    pin: str
    output: str
    sides: tuple          # (pin, level) pairs of the other inputs
    positive: bool        # output follows the input

    def label(self):
        return "_".join(f"{pin}{level}" for pin, level in self.sides) or "none"

    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.sides)


@dataclass
class TimingGroup:
    pin: str
    output: str
    sense: str                       # positive_unate, negative_unate
    states: list = field(default_factory=list)
    conditional: bool = False

    def when(self):
        if not self.conditional:
            return None
        terms = [f"({state.when()})" if len(self.states) > 1 else state.when() for state in self.states]
        return " | ".join(terms)

    def name(self):
        suffix = "" if not self.conditional else "_" + "_or_".join(state.label() for state in self.states)
        return f"{self.pin}_{self.output}{suffix}"


@dataclass
class Cell:
    base: str
    group: str
    ports: list
    functions: dict
    load_scale: float = 1.0

    def load_index(self, x1_loads):
        """The kit's load index for this cell in fF, from its x1 index."""
        return [round(load * self.load_scale, 6) for load in x1_loads]

    @property
    def inputs(self):
        return [p for p in self.ports if p not in SUPPLIES and p not in self.functions]

    @property
    def outputs(self):
        return [p for p in self.ports if p in self.functions]

    def evaluate(self, output, values):
        return compile_function(self.functions[output], self.inputs)(values)

    def side_states(self):
        states = []
        for output in self.outputs:
            predicate = compile_function(self.functions[output], self.inputs)
            for pin in self.inputs:
                others = [p for p in self.inputs if p != pin]
                for levels in itertools.product((0, 1), repeat=len(others)):
                    values = dict(zip(others, levels))
                    low = predicate({**values, pin: 0})
                    high = predicate({**values, pin: 1})
                    if low != high:
                        states.append(SideState(pin, output, tuple(zip(others, levels)), high))
        return states

    def timing_groups(self):
        groups = []
        for output in self.outputs:
            for pin in self.inputs:
                states = [s for s in self.side_states() if s.pin == pin and s.output == output]
                senses = {s.positive for s in states}
                if len(senses) == 1:
                    sense = "positive_unate" if states[0].positive else "negative_unate"
                    groups.append(TimingGroup(pin, output, sense, states))
                else:
                    for positive in (True, False):
                        chosen = [s for s in states if s.positive == positive]
                        sense = "positive_unate" if positive else "negative_unate"
                        groups.append(TimingGroup(pin, output, sense, chosen, conditional=True))
        return groups


def load(path=None):
    """config/cells.toml, checked entry by entry; every error names the file and the cell."""
    path = Path(path or ROOT / "config" / "cells.toml")
    try:
        data = config.read_toml(path, "cell configuration")
    except config.ConfigError as error:
        raise CellError(str(error)) from None
    cells = {}
    for base, entry in data.items():
        where = f"{path}: cell {base}"
        if not isinstance(entry, dict):
            raise CellError(f"{where} is not a table")
        for key in ("group", "ports", "functions", "load_scale"):
            if key not in entry:
                raise CellError(f"{where} has no {key}")
        if not isinstance(entry["group"], str):
            raise CellError(f"{where}: group = {entry['group']!r} is not a string")
        ports = entry["ports"]
        if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
            raise CellError(f"{where}: ports = {ports!r} is not a list of pin names")
        if not set(SUPPLIES) <= set(ports) or len(set(ports)) != len(ports):
            raise CellError(f"{where}: ports = {ports!r} must hold VSS and VDD and no pin twice")
        functions = entry["functions"]
        if not isinstance(functions, dict) or not functions or not all(
                isinstance(text, str) for text in functions.values()):
            raise CellError(f"{where}: functions must be a table of output = \"function\"")
        scale = entry["load_scale"]
        if not config.is_number(scale) or not scale > 0:
            raise CellError(f"{where}: load_scale = {scale!r} is not a positive number")
        cell = Cell(base, entry["group"], list(ports), dict(functions), scale)
        for output, text in cell.functions.items():
            if output not in cell.ports:
                raise CellError(f"{where}: output {output} is not a port")
            try:
                compile_function(text, cell.inputs)
            except CellError as error:
                raise CellError(f"{where}: {error}") from None
        cells[base] = cell
    if not cells:
        raise CellError(f"{path} holds no cell")
    return cells


def group_cells(cells, group):
    chosen = [cell for cell in cells.values() if cell.group == group]
    if not chosen:
        groups = ", ".join(sorted({cell.group for cell in cells.values()}))
        raise CellError(f"no cell is in group {group!r}; the groups are {groups}")
    return chosen


def chosen_cells(cells, group, names, path=None):
    """The named cells, or the whole group; an unknown or misplaced name is an error naming the file."""
    path = path or ROOT / "config" / "cells.toml"
    members = group_cells(cells, group)
    if not names:
        return members
    chosen = []
    for name in names:
        if names.count(name) > 1:
            raise CellError(f"cell {name} is given twice")
        if name not in cells:
            raise CellError(f"{path} has no cell {name}; group {group} has "
                            f"{', '.join(cell.base for cell in members)}")
        if cells[name].group != group:
            raise CellError(f"cell {name} is in group {cells[name].group}, not {group}")
        chosen.append(cells[name])
    return chosen
