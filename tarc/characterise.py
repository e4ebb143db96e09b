"""The characteriser: side states, sessions, and the tables that fill the Liberty files."""

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import TarcError
from .spice import START, Session, Transient, run

# Table axes: five of the kit's seven points on each axis, the ends included.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)     # ns, 20 to 80 %
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)          # pF
MID = (2, 2)
ATTEMPTS = 3
SETTLED = 0.1   # an output within 10 % of VDD of its rail has settled


KIT_LIBERTY = {"tt": "typ", "ss": "slow"}


def kit_axes(pdk_root, corner):
    """The slew and load indices of the kit's own delay tables at this corner."""
    from liberty.parser import parse_liberty

    kind = KIT_LIBERTY.get(corner.process)
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    path = (Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{kind}_{volts}V_{corner.temp:g}C.lib")
    if kind is None or not path.is_file():
        raise TarcError(f"the kit has no Liberty for corner {corner.name} ({path.name})")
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


def state_key(state):
    return tuple(sorted(state.items()))


def stop_time(corner, slew, load, attempt):
    """Transient length in ns: the ramp plus a settling allowance that doubles on each retry."""
    settle = 1.0 + 30.0 * load
    if corner.process != "tt":
        settle *= 2
    return (START + slew / 0.6 + settle) * 2 ** attempt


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
    capacitance: dict = field(default_factory=dict)   # pin -> (rise pF, fall pF)
    tables: list = field(default_factory=list)        # Table entries, one per arc and sense
    runs: int = 0
    cpu: float = 0.0


@dataclass
class Table:
    pin: str
    output: str
    positive: bool
    side: list            # inputs that the side states vary
    states: list          # side states the sense covers
    rise: dict            # 'delay', 'slew', 'energy' -> 5x5 lists; 'state' -> the chosen side state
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
        self.grids = {}        # (pin, key, rising) -> {(i, j): Point}
        self.choice = {}       # (pin, output, positive, output rises) -> (key, rising)

    def session(self, part):
        return Session(label=f"{self.spec.name}/{self.corner.name}/{part}", cell=self.spec.name,
                       netlist=Path(self.netlist).resolve(), ports=self.spec.ports, inputs=self.spec.inputs,
                       outputs=self.spec.outputs, corner=self.corner, folder=self.folder / part)

    def transient(self, key, pin, state, rising, slew, load, attempt):
        moving, _ = _moving(self.spec, state, pin, rising)
        full = {**state, pin: 0 if rising else 1}
        return Transient(key=key, pin=pin, rising=rising, state=full, slew=slew, load=load,
                         moving=moving, tstop=stop_time(self.corner, slew, load, attempt), attempt=attempt)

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
            if not states:
                # A pin that only sets side states still needs its capacitance.
                states = {state_key({name: 0 for name in self.spec.inputs if name != pin}):
                          {name: 0 for name in self.spec.inputs if name != pin}}
            session = self.session(f"mid_{pin}")
            for key, state in states.items():
                for rising in (True, False):
                    session.transients.append(self.transient(
                        ("mid", pin, key, rising, 0), pin, state, rising, SLEWS[MID[0]], LOADS[MID[1]], 0))
            sessions.append(session)
        return sessions

    def choose(self):
        """The slowest side state at mid-table for each arc, sense and output edge."""
        for arc in self.arcs:
            for positive, states in ((True, arc.positive), (False, arc.negative)):
                if not states:
                    continue
                for output_rises in (True, False):
                    rising = output_rises if positive else not output_rises
                    best = None
                    for state in states:
                        key = state_key(state)
                        point = self.mid[(arc.pin, key, rising)]
                        delay = point.delay[arc.output]
                        if best is None or delay > best[0]:
                            best = (delay, key)
                    self.choice[(arc.pin, arc.output, positive, output_rises)] = (best[1], rising)

    def second(self):
        """A full grid for every chosen side state and edge."""
        sessions = []
        for (pin, key, rising) in sorted({(choice[0], choice[1], choice[2]) for choice in
                                          ((p, *self.choice[(p, o, s, r)]) for (p, o, s, r) in self.choice)},
                                         key=str):
            state = dict(key)
            edge = "rise" if rising else "fall"
            session = self.session(f"grid_{pin}_{edge}_" + "".join(f"{name}{level}" for name, level in key))
            for i, slew in enumerate(SLEWS):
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
                missing = [name for name in names if measured.get(name) is None]
                if missing:
                    raise TarcError(f"{session.label}: no {', '.join(missing)} for state {state}")
                self.static[state_key(state)] = -measured["ivdd"]
                power = -measured["ivdd"] * vdd
                for pin in self.spec.inputs:
                    power -= measured[f"i{pin.lower()}"] * (vdd if state[pin] else 0.0)
                self.result.leakage[state_key(state)] = power * 1e12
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
            for positive, states in ((True, arc.positive), (False, arc.negative)):
                if not states:
                    continue
                edges = {}
                for output_rises in (True, False):
                    key, rising = self.choice[(arc.pin, arc.output, positive, output_rises)]
                    grid = self.grids[(arc.pin, key, rising)]
                    edges[output_rises] = {
                        "state": dict(key),
                        "delay": [[grid[(i, j)].delay[arc.output] for j in range(len(LOADS))] for i in range(len(SLEWS))],
                        "slew": [[grid[(i, j)].slew[arc.output] for j in range(len(LOADS))] for i in range(len(SLEWS))],
                        "energy": [[self._energy(grid[(i, j)], arc.output) for j in range(len(LOADS))]
                                   for i in range(len(SLEWS))],
                    }
                self.result.tables.append(Table(arc.pin, arc.output, positive, arc.side, states, edges[True], edges[False]))
        return self.result


def _work(args):
    session, pdk_root = args
    values, cpu = run(session, pdk_root)
    return values, cpu


def _pool(jobs, workers):
    if not jobs:
        return []
    if workers == 1:
        return [_work(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_work, jobs))


def characterise(plans, pdk_root, workers=None):
    """Run every plan's sessions in a process pool, in a fixed order; return the results."""
    workers = workers or os.cpu_count() or 1

    def stage(pairs):
        while pairs:
            outputs = _pool([(session, pdk_root) for _, session in pairs], workers)
            retry = []
            for (plan, session), (values, cpu) in zip(pairs, outputs):
                plan.result.cpu += cpu
                again = plan.take(session, values)
                if again:
                    extra = plan.session(Path(session.folder).name + "_again")
                    extra.transients = again
                    retry.append((plan, extra))
            pairs = retry

    stage([(plan, session) for plan in plans for session in plan.first()])
    for plan in plans:
        plan.choose()
    stage([(plan, session) for plan in plans for session in plan.second()])
    return [plan.finish() for plan in plans]
