"""tarc leak: the operating point of every input state, and its check against a transient tail."""

import json
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import TarcError, cellspec, composite
from .block import TOPOLOGIES
from .characterise import MID, SLEWS, pool_map
from .corners import corner_named
from .lef import symbol_directions
from .netlist import subckt_ports, subckts
from .project import build_dir, cells as library_cells, config, pending_keys, read_toml
from .spice import START, _lib_lines, parse
from .switch import is_switch
from .sweep import CLOCK_SUBSTEPS, Sweep, gray, rank, read_rows, session, simulate, supply, vector  # noqa: F401  (read_rows for tests)
from .tools import bench_environment, pdk_root, require

TOPOLOGY_NETLISTS = Path("schem") / "topologies.spice"
BITS = 4
CLOCK = "ADD"           # a precharged topology's clock: outputs are its precharge levels while it is low
ENABLE = "EN"           # a gated topology's enable: its slices' outputs are 0 while it is low
RAIL = 0.1              # a gated output in standby lies within 10 % of VDD of a rail
COMPOSED = 0.05         # direct 8-bit operating point against the composed one
SETTLE = 0.05           # change of the tail current over the last decade
TAILS = (10e-6, 100e-6, 1e-3, 10e-3)   # s, transient lengths tried in turn
MAX_STEP = 0.1e-6       # s


@dataclass
class Subject:
    name: str
    kind: str              # cell, gated, footer or topology
    netlist: Path
    cell: str
    ports: list
    inputs: list
    outputs: list
    driven: list
    value: object = None   # (output, state) -> 0 or 1
    plain: str = ""        # a gated cell's ungated counterpart
    clock: str = ""        # a precharged cell's clock
    legal: object = None   # state -> whether the cell may see it
    enable: str = ""       # a gated topology's enable
    rails: list = field(default_factory=list)   # a gated cell's virtual grounds, which float in standby


@dataclass
class Table:
    subject: Subject
    states: list
    values: list           # each state's columns as ngspice wrote them
    currents: list         # A
    cpu: float
    summary: dict = field(default_factory=dict)
    source: str = ""       # the cell whose sweep it is, for a topology that is one cell


# states

def walk(start, end):
    """States from start to end, flipping one input at a time in the inputs' order."""
    states = [dict(start)]
    for name in start:
        if states[-1][name] != end[name]:
            states.append({**states[-1], name: end[name]})
    return states


def propagating(inputs):
    """States in which every bit propagates (A xor B = 1), in Gray order, EN first if there is one."""
    pairs = {name: "B" + name[1:] for name in inputs if name.startswith("A") and "B" + name[1:] in inputs}
    free = sorted((name for name in inputs if name not in pairs.values()), key=lambda name: name != "EN")
    states = []
    for state in gray(free):
        full = dict(state)
        for a, b in pairs.items():
            full[b] = 1 - state[a]
        states.append({name: full[name] for name in inputs})
    return states


def adder(state, bits):
    """Sums and carry-out of a bits-wide adder in a state of A0.., B0.. and CI."""
    carry = state["CI"]
    result = {}
    for bit in range(bits):
        a, b = state[f"A{bit}"], state[f"B{bit}"]
        result[f"S{bit}"] = a ^ b ^ carry
        carry = (a & b) | (carry & (a ^ b))
    result["CO"] = carry
    return result


def adder_inputs(bits):
    return [f"A{bit}" for bit in range(bits)] + [f"B{bit}" for bit in range(bits)] + ["CI"]


def adder_outputs(bits):
    return [f"S{bit}" for bit in range(bits)] + ["CO"]


def clocked_adder(state, bits):
    """A precharged adder's outputs: the sums and carry-out while ADD is high. While it is low the
    carries out of the bits are low, so S0 still takes CI and every other sum is A xor B."""
    if state[CLOCK]:
        return adder(state, bits)
    result = {f"S{bit}": state[f"A{bit}"] ^ state[f"B{bit}"] for bit in range(bits)}
    result["S0"] ^= state["CI"]
    result["CO"] = 0
    return result


def gated_adder(state, bits):
    """A gated adder's outputs: the sums and carry-out while EN is high. While it is low every
    output of the slices is 0, so the sum row gives CI on S0 and 0 elsewhere."""
    if state[ENABLE]:
        return adder(state, bits)
    result = {f"S{bit}": 0 for bit in range(bits)}
    result["S0"] = state["CI"]
    result["CO"] = 0
    return result


def _work(sweep_and_root):
    sweep, root = sweep_and_root
    return simulate(sweep, root)


def pool(sweeps, root, workers):
    """Every sweep's rows and CPU, in the sweeps' order; the sweeps with the most points start first."""
    return pool_map(_work, [(sweep, root) for sweep in sweeps],
                    [len(sweep.states) * sweep.substeps for sweep in sweeps], workers)


# subjects

def cell_subject(project, cell):
    netlist = project / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise TarcError(f"{cell}: build/extracted/{cell}.spice is missing; run tarc pex --tool magic --all")
    ports = subckt_ports(netlist, cell)
    directions = symbol_directions(project / "schem" / f"{cell}.sym")
    if sorted(ports) != sorted(directions):
        raise TarcError(f"{cell}: the extracted ports {ports} are not the symbol's {list(directions)}")
    if is_switch(project, cell):
        inputs = [pin for pin, way in directions.items() if way == "in"]
        if inputs != ["EN"] or "VGND" not in directions:
            raise TarcError(f"{cell}: a footer has the input EN and the rail VGND, "
                            f"its symbol has {list(directions)}")
        return Subject(cell, "footer", netlist, cell, ports, inputs, [], ["EN", "VGND"])
    spec = cellspec.load(project, cell)
    if "EN" in spec.inputs:
        inputs = ["EN"] + [pin for pin in spec.inputs if pin != "EN"]
        return Subject(cell, "gated", netlist, cell, ports, inputs, spec.outputs, inputs, spec.value,
                       plain=cell.replace("_gated", ""),
                       rails=cellspec.virtual_grounds(ports, spec.inputs, spec.outputs))
    return Subject(cell, "cell", netlist, cell, ports, spec.inputs, spec.outputs, spec.inputs, spec.value,
                   clock=spec.clock, legal=spec.allowed if spec.legal is not None else None)


def topology_netlist(project, root, name):
    path, _ = composite.netlist(project, root, name, sources=(TOPOLOGY_NETLISTS, composite.NETLISTS),
                                ours=library_cells(project))
    return path


def topology_subject(project, root, topology):
    cell = f"{topology}_add{BITS}"
    path = topology_netlist(project, root, cell)
    ports = subckt_ports(path, cell)
    clock = CLOCK if CLOCK in ports else ""
    enable = ENABLE if ENABLE in ports else ""
    inputs = adder_inputs(BITS) + [name for name in (clock, enable) if name]
    outputs = adder_outputs(BITS)
    if sorted(ports) != sorted(inputs + outputs + ["VDD", "VSS"]) or (clock and enable):
        raise TarcError(f"{cell}: ports {ports} are not those of a {BITS}-bit adder")
    function = clocked_adder if clock else gated_adder if enable else adder
    return Subject(topology, "topology", path, cell, ports, inputs, outputs, inputs,
                   lambda output, state: function(state, BITS)[output], clock=clock, enable=enable)


def subjects(project, root, names):
    """Cells and topologies to run, in the library's order, each gated cell's counterpart included."""
    cells = library_cells(project)
    names = list(names) or cells + list(TOPOLOGIES)
    unknown = [name for name in names if name not in cells and name not in TOPOLOGIES]
    if unknown:
        raise TarcError(f"neither a cell nor a topology: {', '.join(unknown)}")
    found = {name: cell_subject(project, name) for name in cells if name in names}
    for subject in list(found.values()):
        if subject.kind == "gated" and subject.plain not in found:
            if subject.plain not in cells:
                raise TarcError(f"{subject.name}: its ungated counterpart {subject.plain} is not a cell of the library")
            found[subject.plain] = cell_subject(project, subject.plain)
    ordered = [found[name] for name in cells if name in found]
    ordered += [topology_subject(project, root, name) for name in TOPOLOGIES if name in names]
    return ordered


def states_of(subject):
    """The states to sweep, in sweep order: legal ones only, and a clocked cell's each evaluated
    after its own precharge."""
    if subject.kind == "footer":
        return [{"EN": 1, "VGND": 0}, {"EN": 0, "VGND": 1}]
    states = [state for state in gray(subject.driven) if subject.legal is None or subject.legal(state)]
    if subject.clock:
        others = [pin for pin in subject.driven if pin != subject.clock]
        states.sort(key=lambda state: (rank(state, others), state[subject.clock]))
    return states


CHUNK = 128             # states of a separate sweep per session, so that the pool shares them out


def chunks(sweep):
    """A sweep as the sessions that run it: a separate one in pieces of CHUNK states, since each
    state starts from nothing anyway, and any other whole."""
    if not sweep.separate or len(sweep.states) <= CHUNK:
        return [sweep]
    return [replace(sweep, states=sweep.states[start:start + CHUNK], label=f"{sweep.label} part {start // CHUNK}",
                    folder=Path(sweep.folder) / f"part{start // CHUNK}")
            for start in range(0, len(sweep.states), CHUNK)]


def sweep_of(subject, vdd, models, folder, states=None, label=None):
    # a gated cell or topology floats its virtual grounds in standby: each state on its own
    return Sweep(label=label or subject.name, cell=subject.cell, netlist=Path(subject.netlist).resolve(),
                 ports=subject.ports, driven=subject.driven, outputs=subject.outputs + subject.rails,
                 states=states or states_of(subject), vdd=vdd, models=models, folder=Path(folder),
                 substeps=CLOCK_SUBSTEPS if subject.clock else 1,
                 separate=subject.kind == "gated" or bool(subject.enable))


# figures

def extremes(currents):
    """Indices of the worst (largest) and least current; the first one wins a tie."""
    indices = range(len(currents))
    return max(indices, key=currents.__getitem__), min(indices, key=currents.__getitem__)


def settled_levels(subject, states, rows):
    """Per output: the highest level read where the function gives 0 and the lowest where it gives 1."""
    levels = {}
    for output in subject.outputs:
        zero = [row[f"v({output.lower()})"] for state, row in zip(states, rows) if not subject.value(output, state)]
        one = [row[f"v({output.lower()})"] for state, row in zip(states, rows) if subject.value(output, state)]
        levels[output] = {"high_at_0_v": max(zero) if zero else None, "low_at_1_v": min(one) if one else None}
    return levels


def group(subject, states, rows, currents):
    worst, least = extremes(currents)
    return {
        "states": len(states),
        "worst": {"state": vector(states[worst]), "current_na": currents[worst] * 1e9},
        "least": {"state": vector(states[least]), "current_na": currents[least] * 1e9},
        "mean_na": sum(currents) / len(currents) * 1e9,
        "settled": settled_levels(subject, states, rows),
    }


def summarise(table):
    subject, states, rows, currents = table.subject, table.states, table.values, table.currents
    if subject.kind in ("gated", "footer") or subject.enable:
        parts = {}
        for name, level in (("standby", 0), ("active", 1)):
            chosen = [index for index, state in enumerate(states) if state["EN"] == level]
            parts[name] = group(subject, [states[i] for i in chosen], [rows[i] for i in chosen],
                                [currents[i] for i in chosen])
    else:
        parts = {"all": group(subject, states, rows, currents)}
    summary = {"kind": subject.kind, "cell": subject.cell, "states": len(states), "cpu_s": table.cpu, "groups": parts}
    if table.source:
        summary["sweep_of"] = table.source
    if subject.kind == "footer":
        standby = next(index for index, state in enumerate(states) if state["EN"] == 0)
        summary["ioff_na"] = -rows[standby]["i(vvgnd)"] * 1e9
        summary["ioff_state"] = vector(states[standby])
    summary["table"] = [
        {"state": vector(state), "current_na": current * 1e9, "vdd_na": -row["i(vvdd)"] * 1e9,
         "drivers_na": {node: -row[f"i(v{node.lower()})"] * 1e9 for node in subject.driven},
         "levels_v": {output: row[f"v({output.lower()})"] for output in subject.outputs}}
        for state, row, current in zip(states, rows, currents)]
    return summary


# specification

def spec_rows(project):
    """The specification's rows, from signoff/tarc.toml and the files it includes."""
    settings = config(project)
    includes = settings.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for name in includes:
        rows += read_toml(Path(project) / name).get("spec", [])
    return rows + settings.get("spec", [])


def limits(rows, figure, corner):
    """The rows that bound a figure at a corner; none is a failure."""
    found = [row for row in rows if row.get("figure") == figure and corner in row.get("corners", [corner])]
    if not found:
        raise TarcError(f"the specification has no row for {figure} at corner {corner}")
    for row in found:
        if "max" not in row and "min" not in row:
            raise TarcError(f"the specification's row {row.get('name')} gives no limit")
    return found


def _beyond(value, row):
    if "max" in row and value > row["max"]:
        return f"over {row['name']}'s {row['max']:g}"
    if "min" in row and value < row["min"]:
        return f"under {row['name']}'s {row['min']:g}"
    return None


def footer_failures(name, corner, state, ioff_na, rows):
    failures = []
    for row in limits(rows, "footer.ioff_na", corner):
        beyond = _beyond(ioff_na, row)
        if beyond:
            failures.append(f"{name} {corner} {state}: footer off current {ioff_na:.4g} nA is {beyond} nA")
    return failures


def off_rail(vdd, states, levels):
    """(state, output, level) for every standby output more than RAIL of VDD from both rails."""
    return [(state, output, level) for state, outputs in zip(states, levels) for output, level in outputs.items()
            if min(abs(level), abs(vdd - level)) > RAIL * vdd]


def gated_failures(name, corner, vdd, states, currents, levels, plain_worst, rows, grounds=None, listed=()):
    """Standby share against the ungated cell's worst state, every standby output near a rail,
    and every virtual ground above half VDD, where an off footer lets it float.

    states, currents, levels ({output: V}) and grounds ({rail: V}) are the standby states' own.
    A share over its row that signoff/pending lists (listed) is printed and not failed."""
    failures = []
    if not states:
        raise TarcError(f"{name} {corner}: no standby state was simulated")
    if not plain_worst > 0:
        raise TarcError(f"{name} {corner}: the ungated cell's worst current {plain_worst:.4g} A is no base for a share")
    worst, _ = extremes(currents)
    ratio = currents[worst] / plain_worst
    for row in limits(rows, "gating.leak_ratio", corner):
        beyond = _beyond(ratio, row)
        if beyond:
            text = f"{name} {corner} {vector(states[worst])}: standby share {ratio:.4g} of the ungated cell's worst is {beyond}"
            if f"tarc:spec:{row['name']}" in listed:
                print(f"leak {text} (listed in signoff/pending)")
            else:
                failures.append(text)
    for state, found in zip(states, grounds or [{}] * len(states)):
        for rail, level in found.items():
            if level < vdd / 2:
                failures.append(f"{name} {corner} {vector(state)}: {rail} at {level:.3f} V in standby is under "
                                "half VDD, so its footer conducts")
    for state, output, level in off_rail(vdd, states, levels):
        failures.append(f"{name} {corner} {vector(state)}: {output} at {level:.3f} V in standby "
                        f"is more than {RAIL * 100:g} % of VDD from a rail")
    return failures


def compose(states, currents, bits=BITS, carry=None):
    """8-bit worst and least from a 4-bit table: (total, lower state, upper state) for each.

    The upper slice's CI is the lower slice's carry-out, carry(state), and a clocked adder's two
    slices share ADD."""
    carry = carry or (lambda state: adder(state, bits)["CO"])
    clocks = sorted({state.get(CLOCK) for state in states}, key=str)
    by_carry = {(clock, level): [] for clock in clocks for level in (0, 1)}
    for state, current in zip(states, currents):
        by_carry[(state.get(CLOCK), state["CI"])].append((current, state))
    if not all(by_carry.values()):
        raise TarcError("the 4-bit table lacks states with CI low or high")
    result = []
    for pick in (max, min):
        upper = {key: pick(entries, key=lambda entry: entry[0]) for key, entries in by_carry.items()}
        totals = []
        for state, current in zip(states, currents):
            above = upper[(state.get(CLOCK), carry(state))]
            totals.append((current + above[0], state, above[1]))
        result.append(pick(totals, key=lambda entry: entry[0]))
    return tuple(result)


def join(lower, upper, bits=BITS):
    """The 8-bit state of a lower and an upper slice's states."""
    state = {}
    for letter in "AB":
        for bit in range(bits):
            state[f"{letter}{bit}"] = lower[f"{letter}{bit}"]
        for bit in range(bits):
            state[f"{letter}{bit + bits}"] = upper[f"{letter}{bit}"]
    state["CI"] = lower["CI"]
    names = adder_inputs(2 * bits)
    for shared in (CLOCK, ENABLE):
        if shared in lower:
            state[shared] = lower[shared]
            names.append(shared)
    return {name: state[name] for name in names}


def clocked_walk(start, end):
    """States from start to end for a precharged adder: each end state with ADD high comes after
    its own precharge, and the inputs flip one at a time only while ADD is low."""
    first, last = {**start, CLOCK: 0}, {**end, CLOCK: 0}
    states = [first, start, first] if start[CLOCK] else [first]
    states += walk(first, last)[1:]
    if end[CLOCK]:
        states.append(end)
    return states, (1 if start[CLOCK] else 0), len(states) - 1


def composition_failures(topology, corner, checks):
    failures = []
    for kind, check in checks.items():
        if abs(check["direct_na"] - check["composed_na"]) > COMPOSED * abs(check["composed_na"]):
            failures.append(f"{topology} 8-bit {corner} {check['state']}: direct {check['direct_na']:.4g} nA "
                            f"against composed {check['composed_na']:.4g} nA ({kind}), "
                            f"more than {COMPOSED * 100:g} % apart")
    return failures


# the command

def _print(name, summary, corner):
    taken = f", the sweep of {summary['sweep_of']}" if "sweep_of" in summary else ""
    print(f"leak {name} {corner}: {summary['states']} states, {summary['cpu_s']:.1f} CPU-s{taken}")
    if "ioff_na" in summary:
        print(f"  off current {summary['ioff_na']:.4g} nA ({summary['ioff_state']})")
    for part, figures in summary["groups"].items():
        prefix = "" if part == "all" else f"{part} "
        for kind in ("worst", "least"):
            print(f"  {prefix}{kind:5} {figures[kind]['current_na']:10.4g} nA  {figures[kind]['state']}")
        print(f"  {prefix}mean  {figures['mean_na']:10.4g} nA")
        for output, levels in figures["settled"].items():
            high = "-" if levels["high_at_0_v"] is None else f"{levels['high_at_0_v']:.4f} V"
            low = "-" if levels["low_at_1_v"] is None else f"{levels['low_at_1_v']:.4f} V"
            print(f"  {prefix}{output}: at most {high} where 0, at least {low} where 1")


def stands_for(subject, chosen):
    """The cell among chosen that a topology's 4-bit adder is, wired port for port; else None."""
    if subject.kind != "topology":
        return None
    cells = {other.cell.lower(): other for other in chosen if other.kind == "cell"}
    block = next((found for found in subckts([subject.netlist]) if found.name.lower() == subject.cell.lower()), None)
    if block is None or len(block.lines) != 1:
        return None
    words = [word.lower() for word in block.lines[0].split() if "=" not in word]
    if not words[0].startswith("x") or words[-1] not in cells:
        return None
    cell = cells[words[-1]]
    if words[1:-1] != [port.lower() for port in cell.ports] or sorted(cell.driven) != sorted(subject.driven):
        return None
    return cell


def borrowed(subject, table):
    """A topology's table taken from the one cell that it is, in the topology's own state order."""
    rows = {tuple(sorted(state.items())): (row, current)
            for state, row, current in zip(table.states, table.values, table.currents)}
    states = gray(subject.driven)
    taken = [rows[tuple(sorted(state.items()))] for state in states]
    return Table(subject, states, [row for row, _ in taken], [current for _, current in taken], 0.0,
                 source=table.subject.name)


def run_tables(chosen, vdd, models, folder, root, workers):
    """Every subject's sweep, in the pool; a topology that is one cell wired pin for pin takes
    that cell's table, since its sweep would be the same one again."""
    aliases = {subject.name: stands_for(subject, chosen) for subject in chosen}
    own = [subject for subject in chosen if aliases[subject.name] is None]
    sweeps = [sweep_of(subject, vdd, models, Path(folder) / subject.name) for subject in own]
    parts = [chunks(sweep) for sweep in sweeps]
    results = iter(pool([part for found in parts for part in found], root, workers))
    tables = {}
    for subject, sweep, found in zip(own, sweeps, parts):
        rows, cpu = [], 0.0
        for _ in found:
            part_rows, part_cpu = next(results)
            rows += part_rows
            cpu += part_cpu
        currents = [supply(row, state, subject.driven) for state, row in zip(sweep.states, rows)]
        tables[subject.name] = Table(subject, sweep.states, rows, currents, cpu)
    for subject in chosen:
        if aliases[subject.name] is not None:
            tables[subject.name] = borrowed(subject, tables[aliases[subject.name].name])
    return {subject.name: tables[subject.name] for subject in chosen}


def check_tables(tables, corner, vdd, rows, listed=()):
    failures = []
    for name, table in tables.items():
        subject = table.subject
        if subject.kind == "footer":
            summary = table.summary
            failures += footer_failures(name, corner, summary["ioff_state"], summary["ioff_na"], rows)
        elif subject.kind == "gated":
            plain = tables.get(subject.plain)
            if plain is None:
                raise TarcError(f"{name} {corner}: its ungated counterpart {subject.plain} was not simulated")
            standby = [index for index, state in enumerate(table.states) if state["EN"] == 0]
            levels = [{output: table.values[i][f"v({output.lower()})"] for output in subject.outputs} for i in standby]
            grounds = [{rail: table.values[i][f"v({rail.lower()})"] for rail in subject.rails} for i in standby]
            failures += gated_failures(name, corner, vdd, [table.states[i] for i in standby],
                                       [table.currents[i] for i in standby], levels, max(plain.currents), rows,
                                       grounds, listed)
    return failures


def eight_bit_sweeps(project, root, tables, vdd, models, folder):
    """Each topology's 8-bit worst and least from its 4-bit table, and a walk from one to the other.

    A gated topology has both for its standby states (EN low) and for its active ones, since its
    two slices share EN."""
    plans = []
    for name, table in tables.items():
        if table.subject.kind != "topology":
            continue
        clock, enable = table.subject.clock, table.subject.enable
        cell = f"{name}_add{2 * BITS}"
        path = topology_netlist(project, root, cell)
        inputs = adder_inputs(2 * BITS) + [shared for shared in (clock, enable) if shared]
        subject = Subject(cell, "topology", path, cell, subckt_ports(path, cell), inputs, adder_outputs(2 * BITS),
                          inputs, clock=clock, enable=enable)
        groups = {"standby": 0, "active": 1} if enable else {"all": None}
        for group_name, level in groups.items():
            chosen = [index for index, state in enumerate(table.states) if level is None or state[enable] == level]
            worst, least = compose([table.states[i] for i in chosen], [table.currents[i] for i in chosen],
                                   carry=lambda state: table.subject.value("CO", state))
            ends = {"worst": join(worst[1], worst[2]), "least": join(least[1], least[2])}
            if clock:
                states, first, last = clocked_walk(ends["worst"], ends["least"])
            else:
                states = walk(ends["worst"], ends["least"])
                first, last = 0, len(states) - 1
            label = cell if level is None else f"{cell}_{group_name}"
            sweep = sweep_of(subject, vdd, models, Path(folder) / label, states=states, label=label)
            plans.append((name, group_name, subject, sweep, {"worst": worst[0], "least": least[0]}, ends,
                          {"worst": first, "least": last}))
    return plans


def eight_bit_checks(plans, results, corner):
    """Composed against direct currents at the walk's two ends, printed as they are read. A gated
    topology's checks are its standby ones, with the active ones beside them."""
    composed = {}
    for (name, group_name, subject, sweep, totals, ends, positions), (values, cpu) in zip(plans, results):
        currents = [supply(row, state, subject.driven) for state, row in zip(sweep.states, values)]
        checks = {}
        prefix = "" if group_name == "all" else f"{group_name} "
        for kind, position in positions.items():
            checks[kind] = {"state": vector(ends[kind]), "composed_na": totals[kind] * 1e9,
                            "direct_na": currents[position] * 1e9}
            change = (currents[position] / totals[kind] - 1) * 100
            print(f"leak {name} 8-bit {corner}: {prefix}{kind} composed {totals[kind] * 1e9:.4g} nA, "
                  f"direct {currents[position] * 1e9:.4g} nA ({change:+.2g} %)  {vector(ends[kind])}")
        entry = {"checks": checks, "cpu_s": cpu, "points": len(sweep.states)}
        if group_name == "active":
            composed[name]["active"] = entry
            composed[name]["cpu_s"] += cpu
        else:
            composed[name] = entry
    return composed


def leak(project, names, corner_name, workers=None):
    require("ngspice")
    root = pdk_root()
    corner = corner_named(project, corner_name)
    rows = spec_rows(project)
    chosen = subjects(project, root, names)
    workers = workers or os.cpu_count() or 1
    models = _lib_lines(root, corner) + [f".temp {corner.temp:g}"]
    folder = build_dir(project, "leak", "runs", corner.name)

    tables = run_tables(chosen, corner.vdd, models, folder, root, workers)
    for name, table in tables.items():
        table.summary = summarise(table)
        _print(name, table.summary, corner.name)

    plans = eight_bit_sweeps(project, root, tables, corner.vdd, models, folder)
    composed = eight_bit_checks(plans, pool([plan[3] for plan in plans], root, workers), corner.name)

    failures = check_tables(tables, corner.name, corner.vdd, rows, pending_keys(project))
    for name, entry in composed.items():
        failures += composition_failures(name, corner.name, entry["checks"])
        if "active" in entry:
            failures += composition_failures(name, corner.name, entry["active"]["checks"])
    cpu = sum(table.cpu for table in tables.values()) + sum(entry["cpu_s"] for entry in composed.values())
    print(f"leak {corner.name}: {len(tables) + len(composed)} sessions, {cpu:.1f} CPU-s")

    report = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "cpu_s": cpu,
              "subjects": {name: table.summary for name, table in tables.items()},
              "add8": composed, "failures": failures}
    path = build_dir(project, "leak") / f"{corner.name}.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"leak {corner.name}: {path.relative_to(project)}")
    if failures:
        raise TarcError("; ".join(failures))


# transient cross-check

def transient_deck(label, cell, netlist, ports, inputs, before, after, edge, vdd, models, end):
    ramp = SLEWS[MID[0]] / 0.6 * 1e-9
    start = START * 1e-9
    lines = [f"* tarc leak: {label}"] + list(models)
    lines += [".option method=gear", f".include {netlist}"]
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin in inputs:
        low, high = (vdd if before[pin] else 0.0), (vdd if after[pin] else 0.0)
        if pin == edge:
            points = f"0 {low:g} {start:.6g} {low:g} {start + ramp:.6g} {high:g}"
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({points})")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {high:g}")
    sources = ["vdd"] + [pin.lower() for pin in inputs if after[pin]]
    lines += [".control", f"tran {end / 1000:.6g} {end:.6g} 0 {MAX_STEP:.6g}"]
    for name in sources:
        for moment, time in (("early", end / 10), ("late", end)):
            lines.append(f"meas tran {moment}_{name} find i(v{name}) at={time:.6g}")
            lines.append(f'echo "TARC 0 {moment}_{name} $&{moment}_{name}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


def settled(early, late):
    """A tail has settled when its current at a tenth of the run differs from the end's by under 5 %."""
    return abs(early - late) < SETTLE * abs(late)


def settle(measure, tails=TAILS):
    """Tail currents (end, early, late) of runs of growing length, up to the first that has settled."""
    tried = []
    for end in tails:
        early, late = measure(end)
        tried.append((end, early, late))
        if settled(early, late):
            break
    return tried


def cross_check(cell, netlist, ports, inputs, vdd, models, folder, root, label=None):
    """.op leakage over the settled transient tail, in the propagating state that draws the most,
    entered by CI's edge (EN falling into standby for a gated cell)."""
    label = label or cell
    folder = Path(folder)
    netlist = Path(netlist).resolve()
    edge = "EN" if "EN" in inputs else "CI"
    if edge not in inputs:
        raise TarcError(f"{label}: no CI or EN input to enter the state by")
    states = propagating(inputs)
    sweep = Sweep(label=f"{label} op", cell=cell, netlist=netlist, ports=ports, driven=inputs, outputs=[],
                  states=states, vdd=vdd, models=models, folder=folder / "op")
    rows, cpu = simulate(sweep, root)
    currents = [supply(row, state, inputs) for state, row in zip(states, rows)]
    candidates = [index for index, state in enumerate(states) if edge != "EN" or state["EN"] == 0]
    chosen = max(candidates, key=currents.__getitem__)
    after = states[chosen]
    before = {**after, edge: 1 - after[edge]}
    spent = [cpu]

    def measure(end):
        name = f"{label} {vector(after)} tail to {end:g} s"
        text, sources = transient_deck(name, cell, netlist, ports, inputs, before, after, edge, vdd, models, end)
        log, used = session(folder / f"tail_{end:g}", text, root, name)
        spent.append(used)
        measured = parse(log).get(0, {})
        missing = [f"{moment}_{source}" for source in sources for moment in ("early", "late")
                   if measured.get(f"{moment}_{source}") is None]
        if missing:
            raise TarcError(f"{name}: no {', '.join(missing)} in {folder / f'tail_{end:g}'}")
        early = -sum(measured[f"early_{source}"] for source in sources)
        late = -sum(measured[f"late_{source}"] for source in sources)
        if not late > 0:
            raise TarcError(f"{name}: the supply current at the end is {late:.4g} A, not a leakage")
        return early, late

    tried = settle(measure)
    end, early, late = tried[-1]
    if not settled(early, late):
        raise TarcError(f"{label} {vector(after)}: the supply current had not settled after {end:g} s "
                        f"({early:.4g} A at a tenth, {late:.4g} A at the end)")
    return {"state": vector(after), "before": vector(before), "edge": edge, "op_a": currents[chosen],
            "tran_a": late, "early_a": early, "end_s": end, "ratio": currents[chosen] / late,
            "runs": len(spent), "cpu_s": sum(spent)}


def bench_cells(netlist):
    """Names of the .subckt blocks in signoff's netlist, in order."""
    names = [subckt.name for subckt in subckts([netlist], follow=False)]
    if not names:
        raise TarcError(f"{netlist} holds no .subckt")
    return names


def bench(environ, project):
    """signoff's leak bench: one op_over_tran line per cell of SIGNOFF_NETLIST, a footer left out."""
    given = bench_environment(environ)
    header, netlist, folder, corner, vdd = (given[name] for name in ("header", "netlist", "folder", "corner", "vdd"))
    root = pdk_root()
    total = 0.0
    for cell in bench_cells(netlist):
        directions = symbol_directions(Path(project) / "schem" / f"{cell}.sym")
        inputs = [pin for pin, way in directions.items() if way == "in"]
        if is_switch(project, cell):
            print(f"# {cell} {corner}: a footer, whose VGND is held by a source, so no tail to check")
            continue
        result = cross_check(cell, netlist, subckt_ports(netlist, cell), inputs, vdd, [f".include {header.resolve()}"],
                             folder / cell, root, label=f"{cell} {corner}")
        total += result["cpu_s"]
        print(f"# {cell} {corner}: {result['state']} entered by {result['edge']} from {result['before']}; "
              f".op {result['op_a'] * 1e9:.4g} nA, tail {result['tran_a'] * 1e9:.4g} nA at {result['end_s']:g} s "
              f"({result['early_a'] * 1e9:.4g} nA at a tenth), {result['runs']} runs, {result['cpu_s']:.1f} CPU-s")
        print(f"op_over_tran = {result['ratio']:.4f}")
    print(f"# {corner}: {total:.1f} CPU-s")
