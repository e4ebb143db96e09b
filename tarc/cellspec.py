"""What the characteriser knows of a cell: pins, functions and which inputs touch each output."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import parse_boolean_function

from . import TarcError
from .lef import Abstract, symbol_directions
from .netlist import parse
from .project import read_toml

SUPPLIES = ("VDD", "VSS")


def virtual_grounds(ports, inputs, outputs):
    """A gated cell's virtual grounds: its ports that are neither a pin of its logic nor a supply."""
    return [port for port in ports if port not in list(inputs) + list(outputs) + list(SUPPLIES)]
FUNCTIONS = Path("schem") / "functions.toml"
CLOCKED = Path("schem") / "clocked.toml"


@dataclass
class Arc:
    pin: str
    output: str
    side: list
    # side states as {input: 0 or 1} over every input but pin, grouped by sense;
    # inputs outside side keep the levels that arcs() holds them at
    positive: list = field(default_factory=list)
    negative: list = field(default_factory=list)
    rising: bool = False     # the pin only rises: a late input of a clocked cell


@dataclass
class CellSpec:
    name: str
    inputs: list
    outputs: list
    functions: dict
    texts: dict
    ports: list
    area: float
    stages: object
    clock: str = ""          # a precharged cell's clock, which evaluates while high
    late: tuple = ()         # inputs that may rise once while the clock is high
    constrained: tuple = ()  # inputs with setup and hold to the clock's rise
    legal: object = None     # the inputs' allowed states, as a function
    _truth: dict = field(default_factory=dict, repr=False, compare=False)

    def value(self, output, state):
        """The output's level for a full input state {pin: 0 or 1}."""
        table = self._truth.setdefault(output, {})
        names = sorted(symbol.name for symbol in self.functions[output].free_symbols)
        key = tuple(state[name] for name in names)
        if key not in table:
            symbols = self.functions[output].free_symbols
            result = self.functions[output].subs({symbol: bool(state[symbol.name]) for symbol in symbols})
            table[key] = 1 if bool(result) else 0
        return table[key]

    def allowed(self, state):
        if self.legal is None:
            return True
        symbols = self.legal.free_symbols
        return bool(self.legal.subs({symbol: bool(state[symbol.name]) for symbol in symbols}))

    def states(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            if self.allowed(state):
                yield state

    def settled(self):
        """Inputs set before a clocked cell evaluates: they get setup and hold, not arcs."""
        if not self.clock:
            return []
        return [pin for pin in self.inputs if pin != self.clock and pin not in self.late]

    def cone(self, output):
        return {symbol.name for symbol in self.functions[output].free_symbols}

    def candidates(self, pin, output):
        """Side inputs whose states an arc is characterised over, in input order."""
        near = self.stages.near(output, self.inputs) | self.stages.own(pin, self.inputs)
        return [name for name in self.inputs if name in near and name != pin]

    def arcs(self):
        """Every input to every output that it can change, with its sensitising side states.

        The side states vary the candidates, and every other input is held. The held inputs take,
        first, the levels under which some candidate state sensitises the arc and the most
        transmission gates of the cell conduct, the first such levels in counting order: a carry
        that passes through more switches, or drives more of them, is the slower one. Then, in the
        same order, every further choice of held levels that gives the internal nets on the gates
        of the input's own stages, other than the controls of transmission gates, a level that the
        choices kept so far never give them, such as the carry into the input's bit at its other
        level, adds its sensitising states."""
        arcs = []
        for output in self.outputs:
            cone = self.cone(output)
            for pin in self.inputs:
                if pin not in cone or pin in self.settled():
                    continue
                side = self.candidates(pin, output)
                held = [name for name in self.inputs if name not in side and name != pin]
                entering = self.stages.entering(pin, self.inputs)
                choices = []
                for fixed in itertools.product((0, 1), repeat=len(held)):
                    choice = self._sensitising(pin, output, side, dict(zip(held, fixed)), entering)
                    if choice is not None:
                        choices.append(choice)
                if not choices:
                    continue
                arc = Arc(pin, output, side, rising=pin in self.late)
                seen = None
                # sorted() keeps counting order among choices with as many gates on.
                for _, states, levels in sorted(choices, key=lambda choice: -choice[0]):
                    if seen is not None and levels <= seen:
                        continue
                    seen = levels | (seen or set())
                    for state, high in states:
                        (arc.positive if high else arc.negative).append(state)
                arcs.append(arc)
        return arcs

    def _sensitising(self, pin, output, side, fixed, entering):
        """The sensitising states of one choice of held levels, as (state, output high with pin
        high), with the most transmission gates on in any of them and the levels that the nets of
        entering take in each, with pin low and high; None where no candidate state sensitises."""
        states, score, levels = [], -1, set()
        rising = pin in self.late
        for values in itertools.product((0, 1), repeat=len(side)):
            state = {**fixed, **dict(zip(side, values))}
            low_state, high_state = {**state, pin: 0}, {**state, pin: 1}
            if not (self.allowed(low_state) and self.allowed(high_state)):
                continue
            # A late input only rises, and only while the clock evaluates.
            if rising and state.get(self.clock) != 1:
                continue
            low, high = self.value(output, low_state), self.value(output, high_state)
            if low == high:
                continue
            states.append((state, high))
            score = max(score, self.stages.gates_on(low_state), self.stages.gates_on(high_state))
            if entering:
                nets_low, nets_high = self.stages.levels(low_state), self.stages.levels(high_state)
                levels.add((tuple(nets_low.get(net) for net in entering),
                            tuple(nets_high.get(net) for net in entering)))
        return (score, states, levels) if states else None


class Stages:
    """Channel-connected stages of a transistor netlist and the gates that drive them.

    rails are a gated cell's virtual grounds: they split stages as the supplies do, but take
    their level from the footer that joins them to VSS."""

    def __init__(self, devices, rails=()):
        self.devices = devices
        self.rails = set(SUPPLIES) | set(rails)
        self._pairs = None
        self._on = {}
        self._levels = {}
        self.parent = {}
        for device in devices:
            ends = [net for net in (device["drain"], device["source"]) if net not in self.rails]
            for net in ends:
                self.find(net)
            if len(ends) == 2:
                self.parent[self.find(ends[0])] = self.find(ends[1])
        self.gates = {}       # stage -> gate nets of its devices
        self.loads = {}       # net -> stages whose devices it gates
        for device in devices:
            gate = device["gate"]
            for net in (device["drain"], device["source"]):
                if net not in self.rails:
                    self.gates.setdefault(self.find(net), set()).add(gate)
                    self.loads.setdefault(gate, set()).add(self.find(net))

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def transmission_gates(self):
        """Pairs of an n and a p device across the same two signal nets."""
        if self._pairs is None:
            ends = {}
            for device in self.devices:
                pair = frozenset((device["drain"], device["source"]))
                if len(pair) == 2 and not pair & self.rails:
                    kind = "n" if "nmos" in device["model"] else "p"
                    ends.setdefault(pair, {}).setdefault(kind, []).append(device)
            self._pairs = [(kinds["n"][0], kinds["p"][0]) for kinds in ends.values() if "n" in kinds and "p" in kinds]
        return self._pairs

    def has_gates(self):
        return bool(self.transmission_gates())

    def levels(self, state):
        """Logic level of every net under a full input state, by switch-level evaluation.

        A device conducts when its gate is at its on level; a net takes the level of the supply
        that conducting devices reach it from, and stays unknown until one does. The levels are
        kept per state; the caller must not change them."""
        key = tuple(sorted(state.items()))
        if key not in self._levels:
            self._levels[key] = self._evaluate(state)
        return self._levels[key]

    def _evaluate(self, state):
        values = {"VDD": 1, "VSS": 0, **state}
        while True:
            parent = {}

            def find(net):
                parent.setdefault(net, net)
                while parent[net] != net:
                    parent[net] = parent[parent[net]]
                    net = parent[net]
                return net

            for device in self.devices:
                if values.get(device["gate"]) == (1 if "nmos" in device["model"] else 0):
                    parent[find(device["drain"])] = find(device["source"])
            reach = {}
            for supply in SUPPLIES:
                reach.setdefault(find(supply), set()).add(values[supply])
            changed = False
            for device in self.devices:
                for net in (device["drain"], device["source"]):
                    levels = reach.get(find(net), set())
                    if net not in values and len(levels) == 1:
                        values[net] = next(iter(levels))
                        changed = True
            if not changed:
                return values

    def gates_on(self, state):
        """How many transmission gates conduct under a full input state."""
        if not self.has_gates():
            return 0
        key = tuple(sorted(state.items()))
        if key not in self._on:
            values = self.levels(state)
            self._on[key] = sum(1 for n, p in self.transmission_gates()
                                if values.get(n["gate"]) == 1 or values.get(p["gate"]) == 0)
        return self._on[key]

    def single(self, stage):
        """An inverter or buffer stage: one gate net drives it."""
        return len(self.gates.get(stage, ())) == 1

    def driver(self, net):
        stage = self.find(net)
        return stage if stage in self.gates else None

    def near(self, output, inputs, depth=2):
        """Inputs on the gates of the output's node stage and of the stages one behind it.

        Inverters and buffers are passed through without counting as a stage."""
        found = set()
        seen = set()
        todo = [(self.driver(output), 0)]
        while todo:
            stage, level = todo.pop()
            if stage is None or (stage, level) in seen:
                continue
            seen.add((stage, level))
            level = level if self.single(stage) else level + 1
            if level > depth:
                continue
            for gate in self.gates.get(stage, ()):
                if gate in inputs:
                    found.add(gate)
                elif gate not in self.rails:
                    todo.append((self.driver(gate), level))
        return found

    def own(self, pin, inputs):
        """Inputs that share a stage with pin, through inverters on either side."""
        found = set()
        for stage in self._reached(pin):
            for gate in self.gates.get(stage, ()):
                if gate in inputs:
                    found.add(gate)
                elif gate not in self.rails:
                    driver = self.driver(gate)
                    if driver is not None and self.single(driver):
                        found |= {name for name in self.gates[driver] if name in inputs}
        found.discard(pin)
        return found

    def entering(self, pin, inputs):
        """Internal nets on the gates of the multi-input stages that pin drives, through inverters,
        other than the controls of transmission gates: in an adder, the carry into pin's bit."""
        controls = {device["gate"] for pair in self.transmission_gates() for device in pair}
        nets = set()
        for stage in self._reached(pin):
            nets |= {gate for gate in self.gates.get(stage, ())
                     if gate not in inputs and gate not in self.rails and gate not in controls}
        return sorted(nets)

    def _reached(self, net):
        """Multi-input stages that net drives, through inverters."""
        stages = set()
        todo = list(self.loads.get(net, ()))
        seen = set()
        while todo:
            stage = todo.pop()
            if stage in seen:
                continue
            seen.add(stage)
            if self.single(stage):
                todo += list(self.loads.get(stage, ()))
            else:
                stages.add(stage)
        return stages


def load(project, cell):
    """The cell's description, from its symbol, functions, schematic netlist and layout."""
    project = Path(project)
    directions = symbol_directions(project / "schem" / f"{cell}.sym")
    inputs = [pin for pin, way in directions.items() if way == "in"]
    outputs = [pin for pin, way in directions.items() if way == "out"]
    functions, texts = read_functions(project, cell, inputs, outputs)
    ports, devices = parse(project / "build" / "netlist" / f"{cell}.spice", cell)
    abstract = Abstract(project / "build" / "gds" / f"{cell}.gds", cell)
    area = abstract.width * abstract.height * 1e-6
    spec = CellSpec(cell, inputs, outputs, functions, texts, ports, area,
                    Stages(devices, virtual_grounds(ports, inputs, outputs)))
    clocked(project, spec)
    return spec


def read_functions(project, cell, inputs, outputs):
    """The cell's output functions from schem/functions.toml, parsed, and their texts."""
    texts = read_toml(Path(project) / FUNCTIONS, FUNCTIONS).get(cell)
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
    return functions, texts


def clocked(project, spec):
    """A precharged cell's clock, late inputs and legal states: the clock and the legal states as
    signoff's [[cell]] entry gives them, the late inputs from schem/clocked.toml."""
    from .project import config

    entry = next((cell for cell in config(project).get("cell", []) if cell.get("name") == spec.name), {})
    table = read_toml(Path(project) / CLOCKED, CLOCKED).get(spec.name, {}) if (Path(project) / CLOCKED).is_file() else {}
    precharge = entry.get("precharge")
    if not precharge and not table:
        return spec
    match = re.fullmatch(r"!\s*(\w+)", precharge or "")
    if not match or match.group(1) not in spec.inputs:
        raise TarcError(f"{spec.name}: a clocked cell needs precharge = \"!CLOCK\" on one of its inputs, not {precharge!r}")
    spec.clock = match.group(1)
    late = table.get("late", [])
    unknown = [pin for pin in late if pin not in spec.inputs or pin == spec.clock]
    if unknown:
        raise TarcError(f"{spec.name}: late inputs {', '.join(unknown)} are not data inputs")
    spec.late = tuple(late)
    constrained = table.get("constrained", [])
    unknown = [pin for pin in constrained if pin not in spec.inputs or pin == spec.clock]
    if unknown:
        raise TarcError(f"{spec.name}: constrained inputs {', '.join(unknown)} are not data inputs")
    spec.constrained = tuple(constrained)
    if entry.get("legal"):
        try:
            spec.legal = parse_boolean_function(entry["legal"])
        except Exception as error:  # the parser raises its own grammar errors
            raise TarcError(f"{spec.name}: legal cannot be read: {entry['legal']} ({error})") from None
    return spec
