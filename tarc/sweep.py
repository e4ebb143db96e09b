"""Operating points of many input states in one ngspice session.

A dc sweep of an index source walks the states, with every driven node a B-source of the index.
In Gray order one input flips per step, so each point starts from the one before; on
tarc_cc_manch4 that took 10 CPU-s for 512 states against 247 CPU-s for 512 separate .op runs,
with the same VDD current within 0.07 %."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import TarcError
from .cellspec import virtual_grounds
from .spice import _lib_lines, ngspice
from .wrdata import table

ROWS = "rows.txt"
NODES = "nodes.raw"    # every vector at every state, where a sweep keeps its node voltages


def vector(state):
    return "".join(f"{name}{level}" for name, level in state.items())


@dataclass
class Sweep:
    """Operating points of one subcircuit over a list of states, in one ngspice session."""

    label: str
    cell: str
    netlist: Path
    ports: list
    driven: list           # nodes that each state sets: the inputs, and a footer's VGND
    outputs: list
    states: list           # {node: 0 or 1} over driven, in sweep order
    vdd: float
    models: list           # deck lines that bring the models and the temperature
    folder: Path
    nodes: bool = False    # also keep every node's voltage, to start transients from
    substeps: int = 1      # points per state; more walk a clock's edge slowly enough to follow it
    separate: bool = False # an operating point of its own for each state, from nothing


def gray(inputs):
    """Every state of the inputs, each one input away from the one before; the last input flips fastest."""
    count = len(inputs)
    states = []
    for index in range(2 ** count):
        code = index ^ (index >> 1)
        states.append({name: (code >> (count - 1 - position)) & 1 for position, name in enumerate(inputs)})
    return states


def separate_deck(sweep):
    """Each state's operating point found from nothing, one after the other in one session.

    A gated cell in standby floats its virtual grounds, and a dc sweep from one state to the
    next then stops on nodes of the floating domain, or falls back to source stepping at many
    points (tarc_cc_manch4_gated's schematic netlist took 51 s for 64 states that way, and a walk
    with EN high before each standby state stopped altogether), while each point alone
    converges."""
    if sweep.nodes or sweep.substeps != 1:
        raise TarcError(f"{sweep.label}: separate operating points keep no node voltages and walk no edges")
    vdd = sweep.vdd
    lines = [f"* tarc leak: {sweep.label}, each state on its own"]
    lines += sweep.models
    # Four gmin steps before source stepping took a third of the time of ngspice's default
    # stepping on 64 states of tarc_cc_manch4_gated, with VDD currents within 0.014 % of it.
    # Source stepping alone was faster still but landed 29 % off in one state.
    lines += [".option noopiter gminsteps=4", f".include {sweep.netlist}"]
    lines.append(f"xdut {' '.join(port.lower() for port in sweep.ports)} {sweep.cell}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node.lower()} {node.lower()} 0 0" for node in sweep.driven]
    names = columns(sweep)
    lines.append(".control")
    for index, state in enumerate(sweep.states):
        lines += [f"alter v{node.lower()} = {vdd if state[node] else 0.0:g}" for node in sweep.driven]
        lines.append("op")
        # The vectors take a name that no node of a cell can have: a vector called c1 would
        # stand for the node c1 in every later v(c1).
        lines += [f"let tarc_column_{column} = {name}" for column, name in enumerate(names)]
        values = " ".join(f"$&tarc_column_{column}" for column in range(len(names)))
        lines.append(f'echo "{ROW} {index} {values}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ROW = "TARC_ROW"


def read_separate_rows(text, names, states, label):
    """One {column: value} per state from the rows that a separate deck echoes; anything short,
    garbled, out of order or not finite fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != ROW:
            continue
        try:
            index, numbers = int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise TarcError(f"{label}: unreadable operating point: {line.strip()}") from None
        if index != len(rows) or len(numbers) != len(names) or index > len(states) - 1:
            raise TarcError(f"{label}: operating point {index} does not fit the sweep: {line.strip()}")
        if not all(math.isfinite(number) for number in numbers):
            raise TarcError(f"{label}: state {vector(states[index])} has no finite result")
        rows.append(dict(zip(names, numbers)))
    if len(rows) != len(states):
        missing = states[len(rows)]
        raise TarcError(f"{label}: {len(rows)} operating points for {len(states)} states; "
                        f"none for {vector(missing)}")
    return rows


def deck(sweep):
    vdd = sweep.vdd
    lines = [f"* tarc leak: {sweep.label}"]
    lines += sweep.models
    # Only the first state starts from nothing; its operating point ends in gmin stepping anyway.
    lines += [".option noopiter", f".include {sweep.netlist}"]
    lines.append(f"xdut {' '.join(port.lower() for port in sweep.ports)} {sweep.cell}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vsweep sweep 0 0"]
    # Each node follows the sweep index through a table; the last point is repeated so that a
    # one-state sweep still has a table of two.
    count = len(sweep.states)
    for node in sweep.driven:
        name = node.lower()
        levels = [vdd if state[node] else 0.0 for state in sweep.states]
        points = ", ".join(f"{index}, {level:g}" for index, level in enumerate(levels + levels[-1:]))
        lines += [f"v{name} {name} {name}_drive 0", f"b{name} {name}_drive 0 v = pwl(v(sweep), {points})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vsweep 0 {count - 1} {1 / sweep.substeps:g}",
              f"wrdata {ROWS} {' '.join(columns(sweep))}"]
    if sweep.nodes:
        lines += ["set filetype=ascii", f"write {NODES}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(sweep):
    return (["i(vvdd)"] + [f"i(v{node.lower()})" for node in sweep.driven]
            + [f"v({output.lower()})" for output in sweep.outputs])


def session(folder, text, pdk_root, label):
    """Run one deck in its own folder, with no table left from an earlier run."""
    (Path(folder) / ROWS).unlink(missing_ok=True)
    (Path(folder) / NODES).unlink(missing_ok=True)
    return ngspice(folder, text, pdk_root, label)


def read_rows(text, names, states, label, substeps=1):
    """One {column: value} per state from wrdata's table, whose points between states are left
    out; anything short, garbled or not finite fails."""
    header, lines = table(text)
    if not header or header[1:] != names:
        raise TarcError(f"{label}: the operating points' columns are not {' '.join(names)}")
    rows = []
    for point, (_, words, numbers) in enumerate(lines):
        if numbers is None:
            raise TarcError(f"{label}: unreadable operating point: {' '.join(words)}")
        index = point / substeps
        if len(numbers) != len(names) + 1 or index > len(states) - 1 or abs(numbers[0] - index) > 1e-6:
            raise TarcError(f"{label}: operating point {index:g} does not fit the sweep: {' '.join(words)}")
        if point % substeps:
            continue
        if not all(math.isfinite(number) for number in numbers):
            raise TarcError(f"{label}: state {vector(states[int(index)])} has no finite result")
        rows.append(dict(zip(names, numbers[1:])))
    if len(rows) != len(states):
        missing = states[len(rows)]
        raise TarcError(f"{label}: {len(rows)} operating points for {len(states)} states; "
                        f"none for {vector(missing)}")
    return rows


def read_nodes(text, count, outputs, label, substeps=1):
    """Node voltages from an ascii raw file of a sweep, one {node: V} per state.

    Kept are the subcircuit's own nodes and the outputs; a device's internal nodes (with '#')
    are left to the operating point. Anything short or garbled fails."""
    lines = text.splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise TarcError(f"{label}: the node voltages are not a raw file ngspice wrote") from None
    names = []
    for line in lines[names_at:names_at + variables]:
        words = line.split()
        if len(words) != 3:
            raise TarcError(f"{label}: unreadable variable in the node voltages: {line.strip()}")
        names.append(words[1].lower())
    if points != (count - 1) * substeps + 1:
        raise TarcError(f"{label}: {points} points of node voltages for {count} states")
    wanted = {f"v({output.lower()})" for output in outputs}
    keep = [index for index, name in enumerate(names)
            if name in wanted or (name.startswith("v(xdut.") and "#" not in name)]
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (variables + 1):
        raise TarcError(f"{label}: the node voltages hold {len(words)} numbers, not {points * (variables + 1)}")
    states = []
    for point in range(points):
        block = words[point * (variables + 1):(point + 1) * (variables + 1)]
        try:
            numbers = [float(word) for word in block]
        except ValueError:
            raise TarcError(f"{label}: unreadable node voltage at point {point}") from None
        if int(numbers[0]) != point or not all(math.isfinite(number) for number in numbers):
            raise TarcError(f"{label}: node voltages of point {point} do not fit the sweep")
        if point % substeps == 0:
            states.append({names[index][2:-1]: numbers[index + 1] for index in keep})
    return states


def simulate(sweep, pdk_root):
    """The sweep's operating points, one {column: value} per state, and the CPU seconds.

    With sweep.nodes, each row also holds 'nodes', every kept node's voltage."""
    if sweep.separate:
        text, cpu = session(sweep.folder, separate_deck(sweep), pdk_root, sweep.label)
        return read_separate_rows(text, columns(sweep), sweep.states, sweep.label), cpu
    _, cpu = session(sweep.folder, deck(sweep), pdk_root, sweep.label)
    folder = Path(sweep.folder)
    try:
        text = (folder / ROWS).read_text()
    except FileNotFoundError:
        raise TarcError(f"{sweep.label}: ngspice wrote no operating points; see {sweep.folder}") from None
    rows = read_rows(text, columns(sweep), sweep.states, sweep.label, sweep.substeps)
    if sweep.nodes:
        try:
            raw = (folder / NODES).read_text()
        except FileNotFoundError:
            raise TarcError(f"{sweep.label}: ngspice wrote no node voltages; see {sweep.folder}") from None
        for row, nodes in zip(rows, read_nodes(raw, len(rows), sweep.outputs, sweep.label, sweep.substeps)):
            row["nodes"] = nodes
    return rows, cpu


def supply(row, state, driven):
    """Current in A that a state draws: VDD's, and what every node held high draws from its driver."""
    current = -row["i(vvdd)"]
    for node in driven:
        if state[node]:
            current -= row[f"i(v{node.lower()})"]
    return current




def rank(state, inputs):
    """A state's place in the Gray sequence of gray(inputs)."""
    code = 0
    for name in inputs:
        code = (code << 1) | state[name]
    position, shift = code, code >> 1
    while shift:
        position ^= shift
        shift >>= 1
    return position


# A clocked cell's sweep walks each edge in eight steps, so that an evaluated node stays on the
# branch that a real evaluation leaves it on: in one step, gmin stepping can land a node that
# only its keeper holds high on its low branch.
CLOCK_SUBSTEPS = 8


def place(state, session):
    """A state's place in the sweep. A clocked cell's states come in Gray order of the other
    inputs, each with the clock low and then high, so that every evaluated state starts from
    its own precharge as it does in the cell."""
    if not session.clock:
        return (rank(state, session.inputs), 0)
    others = [pin for pin in session.inputs if pin != session.clock]
    return (rank(state, others), state[session.clock])


def operating_points(session, pdk_root):
    """A characterisation session's states as one Gray-ordered sweep, with results as tarc.spice.run gives them."""
    order = sorted(range(len(session.states)), key=lambda index: place(session.states[index], session))
    corner = session.corner
    # A cell with a virtual ground floats it in standby, so each state is found on its own, and
    # its transients start from their own operating points.
    separate = bool(virtual_grounds(session.ports, session.inputs, session.outputs))
    planned = Sweep(label=session.label, cell=session.cell, netlist=Path(session.netlist), ports=session.ports,
                    driven=session.inputs, outputs=session.outputs,
                    states=[session.states[index] for index in order], vdd=corner.vdd,
                    models=_lib_lines(pdk_root, corner) + [f".temp {corner.temp:g}"], folder=Path(session.folder),
                    nodes=not separate, substeps=CLOCK_SUBSTEPS if session.clock else 1, separate=separate)
    rows, cpu = simulate(planned, pdk_root)
    values = {}
    for row, index in zip(rows, order):
        entry = {"ivdd": row["i(vvdd)"]}
        entry.update({f"i{pin.lower()}": row[f"i(v{pin.lower()})"] for pin in session.inputs})
        entry.update({f"o{output.lower()}": row[f"v({output.lower()})"] for output in session.outputs})
        if "nodes" in row:
            entry["nodes"] = row["nodes"]
        values[index] = entry
    return values, cpu
