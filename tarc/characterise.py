"""The characteriser: side states, sessions, and the tables that fill the Liberty files."""

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import TarcError
from .corners import kit_liberty
from .spice import START, Session, Transient, run
from .sweep import operating_points

# Table axes: five of the kit's seven points on each axis, the ends included.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)     # ns, 20 to 80 %
SLEWS_SHORT = (0.0186, 0.3294, 2.5074)              # for cells over the table budget
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)          # pF
MID = (2, 2)                                        # 0.3294 ns, 64.8 fF on the 5 by 5 axes
# A precharged cell's clock arcs discharge every node through one foot, so their slowest side state
# moves across the table (review B14); they also choose at the table's four corners.
CORNERS = ((SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1]))
TABLE_RUNS = 600        # past this many table runs at 5 by 5, a cell gets 5 by 3 tables
SHARE = 0.02            # a grid serves an arc whose slowest mid-table delay it is within 2 % of
ATTEMPTS = 3
SETTLED = 0.1   # an output within 10 % of VDD of its rail has settled


def kit_axes(pdk_root, corner):
    """The slew and load indices of the kit's own delay tables at this corner."""
    from liberty.parser import parse_liberty

    path = kit_liberty(pdk_root, corner)
    library = parse_liberty(path.read_text())
    for template in library.get_groups("lu_table_template"):
        if template.get("variable_1") == "input_net_transition":
            return list(template.get_array("index_1").flatten()), list(template.get_array("index_2").flatten())
    raise TarcError(f"{path.name} has no delay template indexed by input transition")


def check_axes(slews, loads, kit_slews, kit_loads):
    """Our table indices must run from the kit's first index to its last, rising, and no further."""
    for name, ours, kit in (("slew", slews, kit_slews), ("load", loads, kit_loads)):
        if list(ours) != sorted(ours) or len(set(ours)) != len(ours):
            raise TarcError(f"the {name} index does not rise strictly: {list(ours)}")
        if abs(ours[0] - kit[0]) > 1e-9 or abs(ours[-1] - kit[-1]) > 1e-9:
            raise TarcError(f"the {name} index runs from {ours[0]} to {ours[-1]}, "
                            f"the kit's from {kit[0]} to {kit[-1]}")


def mid_index(slews):
    """Where the mid-table point (0.3294 ns, 64.8 fF) sits on a table's axes."""
    return slews.index(SLEWS[MID[0]]), MID[1]


def state_key(state):
    return tuple(sorted(state.items()))


def stop_time(corner, slew, load, attempt, delay=0.0, share=1.0):
    """Transient length in ns: the ramp, the edge's delay at mid-table where known, and a share
    of a settling allowance for the load; it doubles on each retry."""
    settle = 0.5 + 20.0 * load
    if corner.process != "tt":
        settle *= 2
    return (START + slew / 0.6 + delay + share * settle) * 2 ** attempt


# A table run stops after half the settling allowance, and its print step, which bounds the
# step that ngspice's truncation error sets, is a fiftieth of the run with all of it.
TABLE_SETTLE = 0.5
PRINT_STEPS = 50


@dataclass
class Point:
    delay: dict = field(default_factory=dict)     # output -> ns
    slew: dict = field(default_factory=dict)      # output -> ns
    supplied: float = 0.0                         # pJ from VDD over the window
    window: float = 0.0                           # ns
    loads: float = 0.0                            # pJ that the rising outputs' loads took
    moving: tuple = ()
    final: tuple = ()                             # state key after the edge
    vdd: float = 0.0
    charge: float = 0.0                           # pC drawn from the switching input's source

    def energy(self, output, static):
        """Internal energy in pJ, shared evenly among the outputs that move; static is VDD's current in A."""
        internal = self.supplied - static * self.window * 1e-9 * self.vdd * 1e12 - self.loads
        return internal / len(self.moving) if output in self.moving else 0.0


@dataclass
class Result:
    cell: str
    corner: object
    leakage: dict = field(default_factory=dict)       # state key -> pW
    misses: list = field(default_factory=list)        # (state, output, level) off the function
    capacitance: dict = field(default_factory=dict)   # pin -> (rise pF, fall pF)
    tables: list = field(default_factory=list)        # Table entries, one per arc
    slews: tuple = SLEWS
    runs: int = 0
    cpu: float = 0.0
    parts: dict = field(default_factory=dict)         # 'leakage', 'selection', 'tables' -> (runs, CPU-s)
    constraints: list = field(default_factory=list)   # a clocked cell's setup and hold, tarc.constraint.Constraint
    precharge: tuple = ()                             # (ns, state): clock falling to every output low

    def parts_text(self):
        return ", ".join(f"{name} {runs} runs {cpu:.1f} CPU-s" for name, (runs, cpu) in self.parts.items())


@dataclass
class Table:
    pin: str
    output: str
    sense: str            # positive_unate, negative_unate or non_unate
    side: list            # inputs that the side states vary
    rise: dict            # 'delay', 'slew', 'energy' -> slews by loads; 'state' -> the side state used
    fall: dict


def _moving(spec, state, pin, rising):
    before = {**state, pin: 0 if rising else 1}
    after = {**state, pin: 1 if rising else 0}
    moving = {}
    for output in spec.outputs:
        old, new = spec.value(output, before), spec.value(output, after)
        if old != new:
            moving[output] = bool(new)
    return moving, after


def _point(run_, values, spec, corner):
    """Turn one transient's measures into a Point; None where it has not settled."""
    vdd = corner.vdd
    point = Point()
    for output, rises in run_.moving.items():
        node = output.lower()
        delay, slew = values.get(f"d{node}"), values.get(f"t{node}")
        if delay is None or slew is None:
            return None
        point.delay[output] = delay * 1e9
        point.slew[output] = slew * 1e9
    final = {**run_.state, run_.pin: 1 if run_.rising else 0}
    for output in spec.outputs:
        level = values.get(f"v{output.lower()}")
        if level is None:
            return None
        target = vdd if spec.value(output, final) else 0.0
        if abs(level - target) > SETTLED * vdd:
            if output in run_.moving:
                return None
            raise TarcError(f"{spec.name} {corner.name}: {output} sits at {level:.3f} V after "
                            f"{run_.pin} {'rises' if run_.rising else 'falls'} in state {final}, "
                            f"where the function gives {target:g} V")
    charge, current = values.get("q"), values.get("c")
    if charge is None or current is None:
        return None
    point.supplied = -charge * vdd * 1e12
    point.window = run_.tstop - START
    # The loads took C V dV from VDD, with dV their actual swing when the window closes; a
    # full C V^2 would charge an output that has not quite settled to the cell.
    point.loads = sum(run_.load * vdd * values[f"v{output.lower()}"]
                      for output, rises in run_.moving.items() if rises)
    point.moving = tuple(run_.moving)
    point.final = state_key(final)
    point.vdd = vdd
    point.charge = abs(current) * 1e12
    return point


class Plan:
    """All sessions for one cell at one corner."""

    def __init__(self, spec, corner, netlist, folder):
        self.spec = spec
        self.corner = corner
        self.netlist = netlist
        self.folder = Path(folder)
        self.arcs = spec.arcs()
        self.result = Result(spec.name, corner)
        self.static = {}       # state key -> VDD's own leakage current in A
        self.mid = {}          # (pin, key, rising) -> Point
        self.corners = {}      # (pin, key, rising) -> {(slew, load): Point}, a clock pin's corner runs
        self.grids = {}        # (pin, key, rising) -> {(i, j): Point}
        self.choice = {}       # (pin, output, output rises) -> (key, rising)
        self.also = {}         # (pin, output, output rises) -> [(key, rising)], the slowest at each corner
        self.nodes = {}        # state key -> {node: V}, the state's operating point
        self.slews = SLEWS

    def session(self, part):
        return Session(label=f"{self.spec.name}/{self.corner.name}/{part}", cell=self.spec.name,
                       netlist=Path(self.netlist).resolve(), ports=self.spec.ports, inputs=self.spec.inputs,
                       outputs=self.spec.outputs, corner=self.corner, folder=self.folder / part,
                       clock=self.spec.clock)

    def prelude(self, full, load):
        """ns from a clocked cell's evaluation to an edge that meets its result: the settling
        allowance of the load; none where the run starts unclocked."""
        clock = self.spec.clock
        if not clock or not full.get(clock):
            return 0.0
        return stop_time(self.corner, 0.0, load, 0) - START

    def transient(self, key, pin, state, rising, slew, load, attempt):
        moving, _ = _moving(self.spec, state, pin, rising)
        full = {**state, pin: 0 if rising else 1}
        known = self.mid.get((pin, state_key(state), rising)) if key[0] == "grid" else None
        delay = max(known.delay.values(), default=0.0) if known else 0.0
        prelude = self.prelude(full, load)
        clocked = {"clock": self.spec.clock, "prelude": prelude}
        if key[0] in ("mid", "corner"):
            # Selection runs keep a fixed step: step control made them slower.
            return Transient(key=key, pin=pin, rising=rising, state=full, slew=slew, load=load, moving=moving,
                             tstop=stop_time(self.corner, slew, load, attempt, delay) + prelude, attempt=attempt,
                             coarse=True, **clocked)
        full_stop = stop_time(self.corner, slew, load, attempt, delay) + prelude
        return Transient(key=key, pin=pin, rising=rising, state=full, slew=slew, load=load, moving=moving,
                         tstop=stop_time(self.corner, slew, load, attempt, delay, TABLE_SETTLE) + prelude,
                         attempt=attempt, print_step=full_stop / PRINT_STEPS, **clocked)

    def start(self, pin, key, rising):
        """The operating point of the state that a grid's runs start from, from the leakage run:
        the state before the edge, or with a prelude its twin with the clock low."""
        before = {**dict(key), pin: 0 if rising else 1}
        if self.spec.clock and before.get(self.spec.clock):
            before[self.spec.clock] = 0
        before = state_key(before)
        if before not in self.nodes:
            raise TarcError(f"{self.spec.name} {self.corner.name}: no operating point for state {dict(before)}")
        return self.nodes[before]

    def first(self):
        """Leakage over every input state, and every candidate side state at mid-table."""
        sessions = []
        leakage = self.session("leakage")
        leakage.states = list(self.spec.states())
        sessions.append(leakage)
        for pin in self.spec.inputs:
            states = {}
            for arc in self.arcs:
                if arc.pin == pin:
                    for state in arc.positive + arc.negative:
                        states.setdefault(state_key(state), state)
            quiet = {name: 0 for name in self.spec.inputs if name != pin}
            edges = {key: (True, False) for key in states}
            if pin in self.spec.late:
                # A late input rises only while the clock is high; its capacitance both ways
                # comes from edges with every other input low, in precharge.
                edges = {key: (True,) for key in states}
            if not states or pin in self.spec.late:
                # A pin that only sets side states still needs its capacitance.
                states[state_key(quiet)] = quiet
                edges[state_key(quiet)] = (True, False)
            session = self.session(f"mid_{pin}")
            for key, state in states.items():
                for rising in edges[key]:
                    session.transients.append(self.transient(
                        ("mid", pin, key, rising, 0), pin, state, rising, SLEWS[MID[0]], LOADS[MID[1]], 0))
            sessions.append(session)
            if pin == self.spec.clock:
                for slew, load in CORNERS:
                    session = self.session(f"corner_{pin}_{slew:g}_{load:g}")
                    for key, state in states.items():
                        for rising in edges[key]:
                            session.transients.append(self.transient(
                                ("corner", pin, key, rising, (slew, load)), pin, state, rising, slew, load, 0))
                    sessions.append(session)
        return sessions

    def edges(self, arc):
        """The output edges an arc has: a late input's arcs rise only."""
        return (True,) if arc.rising else (True, False)

    def _runs(self, arc, output_rises):
        """Mid-table runs in which the arc moves its output that way: (pin, key, rising)."""
        runs = []
        for positive, states in ((True, arc.positive), (False, arc.negative)):
            rising = output_rises if positive else not output_rises
            runs += [(arc.pin, state_key(state), rising) for state in states]
        return runs

    def choose(self):
        """Grids that give every arc and output edge its slowest side state at mid-table.

        A grid run serves every arc it moves whose slowest mid-table delay it comes within
        SHARE of; runs are picked greedily, most arcs first, so arcs share grids. A clock's
        arcs also take the slowest state at each corner of the table, and a non-unate arc the
        slowest state of the other sense of its input's edge."""
        needs, every = {}, {}
        for arc in self.arcs:
            for output_rises in self.edges(arc):
                runs = self._runs(arc, output_rises)
                slowest = max(self.mid[run].delay[arc.output] for run in runs)
                near = [run for run in runs if self.mid[run].delay[arc.output] >= (1 - SHARE) * slowest]
                needs[(arc.pin, arc.output, output_rises)] = near
                every[(arc.pin, arc.output, output_rises)] = runs
        open_needs = set(needs)
        chosen = []
        while open_needs:
            counts = {}
            for need in open_needs:
                for run in needs[need]:
                    counts[run] = counts.get(run, 0) + 1
            best = max(sorted(counts, key=str), key=lambda run: counts[run])
            chosen.append(best)
            open_needs = {need for need in open_needs if best not in needs[need]}
        for need, runs in needs.items():
            served = [run for run in chosen if run in runs]
            output = need[1]
            run = max(served, key=lambda item: self.mid[item].delay[output])
            self.choice[need] = (run[1], run[2])
            found = set()
            if need[0] == self.spec.clock:
                for point in CORNERS:
                    # a tie keeps the state already chosen, so it takes no grid of its own
                    slowest = max(every[need], key=lambda item: (self.corners[item][point].delay[output],
                                                                 item == run, str(item)))
                    if slowest != run:
                        found.add((slowest[1], slowest[2]))
            # A non-unate arc moves its output through another path for each sense of the input's
            # edge, and which is slower changes across the table: the slower of each sense is kept.
            senses = {}
            for item in every[need]:
                positive = item[2] == need[2]
                if positive not in senses or self.mid[item].delay[output] > self.mid[senses[positive]].delay[output]:
                    senses[positive] = item
            if len(senses) == 2:
                found |= {(item[1], item[2]) for item in senses.values() if item != run}
            self.also[need] = sorted(found, key=str)
            chosen += [(need[0],) + choice for choice in self.also[need] if (need[0],) + choice not in chosen]
        if len(chosen) * len(SLEWS) * len(LOADS) > TABLE_RUNS:
            self.slews = SLEWS_SHORT
        self.result.slews = self.slews

    def second(self):
        """A full grid for every chosen side state and edge."""
        sessions = []
        grids = {(need[0],) + choice for need, choice in self.choice.items()}
        grids |= {(need[0],) + choice for need, choices in self.also.items() for choice in choices}
        for (pin, key, rising) in sorted(grids, key=str):
            state = dict(key)
            edge = "rise" if rising else "fall"
            session = self.session(f"grid_{pin}_{edge}_" + "".join(f"{name}{level}" for name, level in key))
            session.start = self.start(pin, key, rising)
            for i, slew in enumerate(self.slews):
                for j, load in enumerate(LOADS):
                    session.transients.append(self.transient(
                        ("grid", pin, key, rising, (i, j)), pin, state, rising, slew, load, 0))
            sessions.append(session)
        return sessions

    def take(self, session, values):
        """Store one session's results; return the transients that need a longer run."""
        retry = []
        if session.states:
            vdd = self.corner.vdd
            for index, state in enumerate(session.states):
                measured = values.get(index, {})
                # Every source counts: the inputs' drivers feed the gates' leakage too.
                names = ["ivdd"] + [f"i{pin.lower()}" for pin in self.spec.inputs]
                names += [f"o{output.lower()}" for output in self.spec.outputs]
                missing = [name for name in names if measured.get(name) is None]
                if missing:
                    raise TarcError(f"{session.label}: no {', '.join(missing)} for state {state}")
                self.static[state_key(state)] = -measured["ivdd"]
                if "nodes" in measured:
                    self.nodes[state_key(state)] = measured["nodes"]
                power = -measured["ivdd"] * vdd
                for pin in self.spec.inputs:
                    power -= measured[f"i{pin.lower()}"] * (vdd if state[pin] else 0.0)
                self.result.leakage[state_key(state)] = power * 1e12
                # Every input state is a logic vector too.
                for output in self.spec.outputs:
                    level = measured[f"o{output.lower()}"]
                    target = vdd if self.spec.value(output, state) else 0.0
                    if abs(level - target) > SETTLED * vdd:
                        self.result.misses.append((dict(state), output, level))
        for index, transient in enumerate(session.transients):
            point = _point(transient, values.get(index, {}), self.spec, self.corner)
            kind, pin, key, rising, cell = transient.key
            if point is None:
                attempt = transient.attempt
                if attempt + 1 >= ATTEMPTS:
                    edge = "rising" if rising else "falling"
                    raise TarcError(f"{self.spec.name} {self.corner.name}: {pin} {edge} in state {dict(key)} at "
                                    f"{transient.slew} ns, {transient.load} pF gave no complete measure "
                                    f"after {ATTEMPTS} runs; see {session.folder}")
                retry.append(self.transient(transient.key, pin, dict(key), rising,
                                            transient.slew, transient.load, attempt + 1))
                continue
            if kind == "mid":
                self.mid[(pin, key, rising)] = point
            elif kind == "corner":
                self.corners.setdefault((pin, key, rising), {})[cell] = point
            else:
                self.grids.setdefault((pin, key, rising), {})[cell] = point
        self.result.runs += len(session.transients) + len(session.states)
        return retry

    def _energy(self, point, output):
        if point.final not in self.static:
            raise TarcError(f"{self.spec.name} {self.corner.name}: no leakage for state {dict(point.final)}")
        return point.energy(output, self.static[point.final])

    def finish(self):
        spec = self.spec
        vdd = self.corner.vdd
        for pin in spec.inputs:
            rise = [p.charge / vdd for (name, _, rising), p in self.mid.items() if name == pin and rising]
            fall = [p.charge / vdd for (name, _, rising), p in self.mid.items() if name == pin and not rising]
            if not rise or not fall:
                raise TarcError(f"{spec.name} {self.corner.name}: no input charge measured for {pin}")
            self.result.capacitance[pin] = (sum(rise) / len(rise), sum(fall) / len(fall))
        for arc in self.arcs:
            edges = {False: None}
            for output_rises in self.edges(arc):
                need = (arc.pin, arc.output, output_rises)
                key, rising = self.choice[need]
                grids = [self.grids[(arc.pin, other, edge)] for other, edge in [(key, rising)] + self.also.get(need, [])]
                delay, slew, slowest = fill(grids, arc.output, len(self.slews), len(LOADS))
                edges[output_rises] = {
                    "state": dict(key),
                    "delay": delay,
                    "slew": slew,
                    "energy": [[self._energy(point, arc.output) for point in row] for row in slowest],
                }
            if arc.positive and arc.negative:
                sense = "non_unate"
            else:
                sense = "positive_unate" if arc.positive else "negative_unate"
            self.result.tables.append(Table(arc.pin, arc.output, sense, arc.side, edges[True], edges[False]))
        return self.result


def fill(grids, output, rows, columns):
    """Delay, slew and the slowest Point at every table point over one or more grids: the slowest
    grid's delay there, and the greatest slew of any of them."""
    slowest = [[max((grid[(i, j)] for grid in grids), key=lambda point: point.delay[output]) for j in range(columns)]
               for i in range(rows)]
    delay = [[point.delay[output] for point in row] for row in slowest]
    slew = [[max(grid[(i, j)].slew[output] for grid in grids) for j in range(columns)] for i in range(rows)]
    return delay, slew, slowest


def _work(args):
    session, pdk_root = args
    if hasattr(session, "call"):
        return session.call(pdk_root)
    if session.states and not session.transients:
        return operating_points(session, pdk_root)
    return run(session, pdk_root)


def size(session):
    """A session's run count, by which the pool orders its work."""
    if hasattr(session, "call"):
        return session.runs
    return len(session.states) + len(session.transients)


def longest_first(sizes):
    """Indices of the sizes, the greatest first; equal sizes keep their order."""
    return sorted(range(len(sizes)), key=lambda index: -sizes[index])


def pool_map(function, jobs, sizes, workers):
    """function over the jobs in a process pool, the outputs in the jobs' order; the jobs of the
    greatest sizes start first, so that a long one does not end alone."""
    if workers == 1 or len(jobs) <= 1:
        return [function(job) for job in jobs]
    order = longest_first(sizes)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(function, [jobs[index] for index in order]))
    found = [None] * len(jobs)
    for index, output in zip(order, outputs):
        found[index] = output
    return found


def _pool(jobs, workers):
    return pool_map(_work, jobs, [size(session) for session, _ in jobs], workers)


def kind(session):
    """Which share of the CPU a session counts to."""
    if session.states:
        return "leakage"
    return "selection" if any(run.coarse for run in session.transients) else "tables"


def run_stage(pairs, pdk_root, workers):
    """Run (plan, session) pairs in the pool and retry what did not settle. A session may also be
    other work with call(pdk_root), runs and take(output), such as a clocked cell's constraints."""
    while pairs:
        outputs = _pool([(session, pdk_root) for _, session in pairs], workers)
        retry = []
        for (plan, session), output in zip(pairs, outputs):
            if hasattr(session, "call"):
                session.take(output)
                continue
            values, cpu = output
            plan.result.cpu += cpu
            part = kind(session)
            runs, spent = plan.result.parts.get(part, (0, 0.0))
            plan.result.parts[part] = (runs + len(session.states) + len(session.transients), spent + cpu)
            again = plan.take(session, values)
            if again:
                extra = plan.session(Path(session.folder).name + "_again")
                extra.transients = again
                extra.start = session.start
                retry.append((plan, extra))
        pairs = retry


def characterise(plans, pdk_root, workers=None, companions=None, alongside=()):
    """Run every plan's sessions in a process pool; return the results.

    alongside are (plan, work) pairs that need no side state and share the pool with the first
    pass. companions, if given, is called once the side states are chosen and returns further
    (plan, session) pairs, which share the pool with the second pass."""
    workers = workers or os.cpu_count() or 1
    first = [(plan, session) for plan in plans for session in plan.first()]
    run_stage(first + list(alongside), pdk_root, workers)
    for plan in plans:
        plan.choose()
    extra = companions() if companions else []
    run_stage([(plan, session) for plan in plans for session in plan.second()] + extra, pdk_root, workers)
    return [plan.finish() for plan in plans]
