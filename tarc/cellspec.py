"""What the characteriser knows of a cell: pins, functions and which inputs touch each output."""

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import parse_boolean_function

from . import TarcError
from .lef import Abstract, symbol_directions
from .netlist import parse

SUPPLIES = ("VDD", "VSS")
FUNCTIONS = Path("schem") / "functions.toml"


@dataclass
class Arc:
    pin: str
    output: str
    side: list
    # side states as {input: 0 or 1} over every input but pin, grouped by sense;
    # inputs outside side are held at 0
    positive: list = field(default_factory=list)
    negative: list = field(default_factory=list)


@dataclass
class CellSpec:
    name: str
    inputs: list
    outputs: list
    functions: dict
    texts: dict
    ports: list
    area: float
    fanin: dict

    def value(self, output, state):
        """The output's level for a full input state {pin: 0 or 1}."""
        symbols = self.functions[output].free_symbols
        result = self.functions[output].subs({symbol: bool(state[symbol.name]) for symbol in symbols})
        return 1 if bool(result) else 0

    def states(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def arcs(self):
        """Every input to every output that it can change, with its sensitising side states."""
        arcs = []
        for output in self.outputs:
            for pin in self.inputs:
                if pin not in self.fanin[output]:
                    continue
                side = [name for name in self.inputs if name in self.fanin[output] and name != pin]
                arc = Arc(pin, output, side)
                for levels in itertools.product((0, 1), repeat=len(side)):
                    state = {name: 0 for name in self.inputs}
                    state.update(zip(side, levels))
                    low = self.value(output, {**state, pin: 0})
                    high = self.value(output, {**state, pin: 1})
                    if low == high:
                        continue
                    state.pop(pin)
                    (arc.positive if high else arc.negative).append(state)
                if arc.positive or arc.negative:
                    arcs.append(arc)
        return arcs


def structural_fanin(devices, inputs, outputs):
    """Input pins that reach each output through channel-connected stages and their gates."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in (device["drain"], device["source"]) if net not in SUPPLIES]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])

    gates = {}
    for device in devices:
        for net in (device["drain"], device["source"]):
            if net not in SUPPLIES:
                gates.setdefault(find(net), set()).add(device["gate"])

    result = {}
    for output in outputs:
        seen = set()
        found = set()
        todo = [find(output)]
        while todo:
            stage = todo.pop()
            if stage in seen:
                continue
            seen.add(stage)
            for gate in gates.get(stage, ()):
                if gate in inputs:
                    found.add(gate)
                elif gate not in SUPPLIES:
                    todo.append(find(gate))
        result[output] = found
    return result


def load(project, cell):
    """The cell's description, from its symbol, functions, schematic netlist and layout."""
    project = Path(project)
    directions = symbol_directions(project / "schem" / f"{cell}.sym")
    inputs = [pin for pin, way in directions.items() if way == "in"]
    outputs = [pin for pin, way in directions.items() if way == "out"]
    try:
        with open(project / FUNCTIONS, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise TarcError(f"{FUNCTIONS} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TarcError(f"{FUNCTIONS} cannot be read: {error}") from None
    texts = table.get(cell)
    if not texts:
        raise TarcError(f"{cell}: {FUNCTIONS} gives no functions")
    if sorted(texts) != sorted(outputs):
        raise TarcError(f"{cell}: {FUNCTIONS} gives functions for {sorted(texts)}, the symbol's outputs are {sorted(outputs)}")
    functions = {}
    for output, text in texts.items():
        try:
            functions[output] = parse_boolean_function(text)
        except Exception as error:  # the parser raises its own grammar errors
            raise TarcError(f"{cell}: function of {output} cannot be read: {text} ({error})") from None
        unknown = sorted(symbol.name for symbol in functions[output].free_symbols if symbol.name not in inputs)
        if unknown:
            raise TarcError(f"{cell}: function of {output} names {', '.join(unknown)}, which are not inputs")

    ports, devices = parse(project / "build" / "netlist" / f"{cell}.spice", cell)
    fanin = structural_fanin(devices, set(inputs), outputs)
    for output in outputs:
        cone = {symbol.name for symbol in functions[output].free_symbols}
        fanin[output] |= cone
    area = Abstract(project / "build" / "gds" / f"{cell}.gds", cell).width * 7.56 / 1000
    return CellSpec(cell, inputs, outputs, functions, texts, ports, area, fanin)
