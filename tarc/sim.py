"""tarc sim: energy, transitions and add time of the 8-bit adders on their extracted netlists."""

import json
import math
import os
import re
import resource
import subprocess
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import TarcError, composite, liberty, study
from .block import TOPOLOGIES
from .corners import corner_named
from .leak import TOPOLOGY_NETLISTS
from .netlist import blocks
from .nodecap import capacitances
from .operands import read as read_operands
from .project import build_dir, cells as library_cells
from .spice import _lib_lines, ngspice
from .tools import pdk_root, require
from .wrdata import table

BITS = 8
LISTS = {"random": "operands_random.txt", "longcarry": "operands_longcarry.txt"}
LISTED = 200            # operations in each list file
VECTORS = "vectors"     # the deck of the full-propagate vectors, one per topology and corner
INPUTS = [f"a{bit}" for bit in range(BITS)] + [f"b{bit}" for bit in range(BITS)] + ["ci"]
OUTPUTS = [f"s{bit}" for bit in range(BITS)] + ["co"]
CURRENTS = ["i(vvdd)", "i(vvdrive)", "i(vvcopy)"]
WAVES = "waves.txt"

# One period serves both corners, so tt and ss energies cover the same windows. Every run
# reports its slowest settling and fails when a carry or sum node has not settled by the
# end of a window.
PERIOD = 10e-9          # s
EDGE = 50e-12           # s, ramp of the ideal sources into the drivers
SETTLE = 0.1            # share of a node's own swing within which it must end each window

# With ngspice's defaults (trapezoidal, trtol 7) energies and delays moved by 5 % with the
# maximum step. Gear at trtol 1 with steps up to 2 ns came within 2 % of gear at reltol 1e-4
# with a 20 ps step on every figure (mirror at tt, kit, ripple and manchester at ss, five
# operations each).
OPTIONS = [".option method=gear trtol=1"]
MAX_STEP = 2e-9         # s

# Carry nodes, one per bit (the carry out of that bit), as the deck names them, each with
# True where the node holds the carry inverted. Ripple and Manchester chains alternate
# polarity inside their slices.
CARRIES = {
    "kit": [
        ("xdut.xlow.xadder.c1", False), ("xdut.xlow.xadder.c2", False), ("xdut.xlow.xadder.c3", False),
        ("xdut.c4", False),
        ("xdut.xhigh.xadder.c1", False), ("xdut.xhigh.xadder.c2", False), ("xdut.xhigh.xadder.c3", False),
        ("co", False),
    ],
    "mirror": [
        ("xdut.xlow.c1", False), ("xdut.xlow.c2", False), ("xdut.xlow.c3", False),
        ("xdut.c4", False),
        ("xdut.xhigh.c1", False), ("xdut.xhigh.c2", False), ("xdut.xhigh.c3", False),
        ("co", False),
    ],
    "ripple": [
        ("xdut.xlow.xslice.c1b", True), ("xdut.xlow.xslice.c2", False),
        ("xdut.xlow.xslice.c3b", True), ("xdut.xlow.xslice.c4", False),
        ("xdut.xhigh.xslice.c1b", True), ("xdut.xhigh.xslice.c2", False),
        ("xdut.xhigh.xslice.c3b", True), ("xdut.xhigh.xslice.c4", False),
    ],
    "manchester": [
        ("xdut.xlow.xslice.n1", False), ("xdut.xlow.xslice.n2", False),
        ("xdut.xlow.xslice.n3", True), ("xdut.xlow.xslice.n4", True),
        ("xdut.xhigh.xslice.n1", False), ("xdut.xhigh.xslice.n2", False),
        ("xdut.xhigh.xslice.n3", True), ("xdut.xhigh.xslice.n4", True),
    ],
    # the precharged nodes, high while their carry is low
    "dynamic": [(f"xdut.{half}.xslice.n{bit}", True) for half in ("xlow", "xhigh") for bit in range(1, 5)],
}
CARRIES["manchester_gated"] = CARRIES["manchester"]
SUMS = [f"s{bit}" for bit in range(BITS)]

# A gated topology is timed and its energy taken while it is awake: its enable is held high by
# a source of its own, outside every supply that the figures count.
HELD = {"manchester_gated": {"en": 1}}

# The dynamic adder precharges while its clock ADD is low and evaluates while it is high. In each
# window ADD falls as the operands change and rises half a period later, so P and G have half a
# period to settle, as the inverted clock gives them in tarc_add8.
CLOCKS = {"dynamic": ("add", "tarc_cc_dyn4")}
PROPAGATES = {"dynamic": [f"xdut.{half}.{kind}{bit}" for half in ("xlow", "xhigh") for kind in "pg"
                          for bit in range(4)]}
SLICE_OUTPUTS = {"dynamic": ["xdut.xlow.c1", "xdut.xlow.c2", "xdut.xlow.c3", "xdut.c4",
                             "xdut.xhigh.c1", "xdut.xhigh.c2", "xdut.xhigh.c3", "co"]}
PRECHARGED = 0.1        # share of VDD under which every slice output must fall in precharge

# Full-propagate vectors (A, B, CI), each held for one period after the operations; the edge
# into a marked vector is timed. They carry through all eight bits from CI and from bit 0's
# generate, both ways, and turn the whole chain on from all zero and off again.
PROPAGATE = [
    ((0x00, 0x00, 0), False),
    ((0xFF, 0x00, 0), False),
    ((0xFF, 0x00, 1), True),
    ((0xFF, 0x00, 0), True),
    ((0xFF, 0x01, 0), True),
    ((0xFF, 0x00, 0), True),
    ((0x00, 0xFF, 0), False),
    ((0x00, 0xFF, 1), True),
    ((0x00, 0xFF, 0), True),
    ((0x01, 0xFF, 0), True),
    ((0x00, 0xFF, 0), True),
    ((0x00, 0x00, 0), False),
    ((0xFF, 0x01, 0), True),
    ((0x00, 0x00, 0), True),
]


@dataclass
class Deck:
    label: str
    topology: str
    corner: object
    ops: str               # the operand list, or VECTORS
    seed: int
    operations: list       # (A, B, CI) of each window: a list's warm-up operation first, or the vectors
    netlists: list         # the topology's, the driver's and the load's
    loaded: Path           # the topology with its loads, for the node capacitances
    models: list
    folder: Path
    pdk_root: str
    setup: tuple = None    # a clocked topology's (pin, ns): the greatest setup of its P and G to ADD

    @property
    def count(self):
        return len(self.operations) - 1


# logic

def logic(a, b, carry_in):
    """Carries out of every bit and the sums of an 8-bit add."""
    carries, sums = [], []
    carry = carry_in
    for bit in range(BITS):
        x, y = a >> bit & 1, b >> bit & 1
        sums.append(x ^ y ^ carry)
        carry = (x & y) | (carry & (x ^ y))
        carries.append(carry)
    return carries, sums


def inputs_of(operation):
    a, b, carry = operation
    state = {f"a{bit}": a >> bit & 1 for bit in range(BITS)}
    state.update({f"b{bit}": b >> bit & 1 for bit in range(BITS)})
    state["ci"] = carry
    return state


def outputs_of(operation):
    carries, sums = logic(*operation)
    return {**dict(zip(SUMS, sums)), "co": carries[-1]}


def expected(topology, operation):
    """The level (0 or 1) at which every carry and sum node settles in an operation."""
    carries, _ = logic(*operation)
    found = {node: carry ^ inverted for (node, inverted), carry in zip(CARRIES[topology], carries)}
    found.update({node: level for node, level in outputs_of(operation).items() if node in SUMS})
    return found


def nodes(topology):
    """The topology's carry nodes, then its sum nodes."""
    return [node for node, _ in CARRIES[topology]] + SUMS


def inputs(topology):
    """The deck's driven inputs: the operands, and a clocked topology's clock."""
    return INPUTS + ([CLOCKS[topology][0]] if topology in CLOCKS else [])


def probes(topology):
    """Nodes that a clocked topology's add time reads besides the table: P and G, and the slices' outputs."""
    return PROPAGATES.get(topology, []) + [node for node in SLICE_OUTPUTS.get(topology, []) if node not in OUTPUTS]


# netlists

def missing_nodes(topology, netlist):
    """Nodes of the table that the topology's netlist does not hold, followed down from xdut."""
    found = blocks(netlist)
    absent = []
    for node in nodes(topology) + probes(topology):
        *path, net = node.split(".")
        if not path:
            if net not in OUTPUTS:
                absent.append(node)
            continue
        model = f"{topology}_add{BITS}" if path[0] == "xdut" else None
        for instance in path[1:]:
            model = found[model].instances.get(instance) if model in found else None
        if model not in found or net not in found[model].nets:
            absent.append(node)
    return absent


# deck

def timeline(plan):
    """The input states of the run, one per window."""
    return [inputs_of(operation) for operation in plan.operations]


def pwl(net, states, vdd):
    """Points of a net's source: each state's level from the start of its period, after a ramp."""
    points = [(0.0, states[0][net] * vdd)]
    for index, state in enumerate(states[1:], start=1):
        level = state[net] * vdd
        if level != points[-1][1]:
            points += [(index * PERIOD, points[-1][1]), (index * PERIOD + EDGE, level)]
    return points + [((len(states) + 1) * PERIOD, points[-1][1])]


def clock_pwl(count, vdd):
    """Points of the clock's source: low from each window's start, high from its middle."""
    points = [(0.0, 0.0)]
    for index in range(count):
        middle = index * PERIOD + PERIOD / 2
        points += [(middle, 0.0), (middle + EDGE, vdd)]
        if index + 1 < count:
            points += [((index + 1) * PERIOD, vdd), ((index + 1) * PERIOD + EDGE, 0.0)]
    return points + [((count + 1) * PERIOD, vdd)]


def columns(topology):
    return CURRENTS + [f"v({net})" for net in inputs(topology) + OUTPUTS] + [
        f"v({node})" for node in nodes(topology) + probes(topology) if node not in OUTPUTS]


def deck(plan):
    vdd = plan.corner.vdd
    cell = f"{plan.topology}_add{BITS}"
    states = timeline(plan)
    what = "the full-propagate vectors" if plan.ops == VECTORS else f"{plan.count} {plan.ops} operations"
    lines = [f"* tarc sim: {cell} at {plan.corner.name}, {what}"]
    lines += list(plan.models) + OPTIONS
    lines += [f".include {path}" for path in plan.netlists]
    held = HELD.get(plan.topology, {})
    lines.append(f"xdut {' '.join(inputs(plan.topology) + list(held) + OUTPUTS)} vdd vss {cell}")

    # supplies
    lines += [f"vvdd vdd 0 {vdd:g}", f"vvdrive vdrive 0 {vdd:g}", f"vvcopy vcopy 0 {vdd:g}",
              f"vvload vload 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{net} {net} 0 {level * vdd:g}" for net, level in held.items()]

    # drivers, their unloaded copies and the loads
    for net in inputs(plan.topology):
        shape = pwl(net, states, vdd) if net in INPUTS else clock_pwl(len(states), vdd)
        points = " ".join(f"{time:.6g} {level:g}" for time, level in shape)
        lines.append(f"v{net}_in {net}_in 0 pwl({points})")
        lines.append(f"xdrive_{net} {net} {net}_in vdrive vss sim_driver")
        lines.append(f"xcopy_{net} {net}_copy {net}_in vcopy vss sim_driver")
    for net in OUTPUTS:
        lines.append(f"xload_{net} {net} vload vss sim_load")

    saved = " ".join(columns(plan.topology))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran {EDGE / 5:.6g} {stop(len(states)):.6g} 0 {MAX_STEP:.6g}",
              f"wrdata {WAVES} {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stop(count):
    """End of a run of count states, a little after the last window, because the last time
    point can fall a rounding error short of the stop time."""
    return count * PERIOD + PERIOD / 100


# waveforms

def read_waves(path, names, label):
    """Times and {column: values} of a wrdata table; a missing, short, garbled or foreign table fails."""
    path = Path(path)
    try:
        header, rows = table(path.read_text())
    except FileNotFoundError:
        raise TarcError(f"{label}: ngspice wrote no {path.name}; see {path.parent}") from None
    if header != ["time"] + list(names):
        absent = [name for name in names if name not in header[1:]]
        if absent:
            raise TarcError(f"{label}: {path.name} has no column {absent[0]}")
        raise TarcError(f"{label}: {path.name} does not have exactly the columns time {' '.join(names)}")
    times, values = [], [[] for _ in names]
    for number, _, row in rows:
        if row is None or len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise TarcError(f"{label}: {path.name}:{number} is not a row of {len(names) + 1} finite numbers")
        times.append(row[0])
        for column, value in zip(values, row[1:]):
            column.append(value)
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TarcError(f"{label}: the times in {path.name} do not rise")
    return times, dict(zip(names, values))


def crossings(times, values, level, start, end):
    """Moments from start to end at which the waveform crosses level, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start or t0 > end:
            continue
        v0, v1 = values[index - 1], values[index]
        if (v0 < level) != (v1 < level):
            moment = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if start <= moment <= end:
                found.append(moment)
    return found


# figures

def level_bounds(label, node, times, values, ends):
    """The lowest and highest reading at the window ends [(moment, 0 or 1)] where the node should
    be low, and where high: {0: (min, max), 1: (min, max)}, None for a level that it never ends at."""
    bounds = {}
    for level in (0, 1):
        moments = [moment for moment, wanted in ends if wanted == level]
        bounds[level] = study.settled(times, values, moments, f"{label}: {node}") if moments else None
    return bounds


def settled_levels(label, node, times, values, ends, prior=None):
    """A node's settled low and high, read at the window ends [(moment, 0 or 1)] and at those of
    another deck, whose level_bounds are prior.

    The node must end every window on the side of the level that it should hold, and within
    SETTLE of its swing of the farthest level at which it ends on that side."""
    bounds = level_bounds(label, node, times, values, ends)
    for level in (0, 1):
        other = (prior or {}).get(level)
        if bounds[level] is None and other is None:
            raise TarcError(f"{label}: {node} never ends a window {'high' if level else 'low'}, so it has no swing")
        if other is not None:
            own = bounds[level] or other
            bounds[level] = (min(own[0], other[0]), max(own[1], other[1]))
    low, high = bounds[0][0], bounds[1][1]
    if not bounds[0][1] < bounds[1][0]:
        raise TarcError(f"{label}: {node} ends a window low at {bounds[0][1]:.3f} V and another high at "
                        f"{bounds[1][0]:.3f} V, so it does not follow its logic")
    limit = SETTLE * (high - low)
    for level, target in ((0, low), (1, high)):
        if abs(bounds[level][1 - level] - target) <= limit:
            continue
        readings = [(moment, study.at(times, values, moment)) for moment, wanted in ends if wanted == level]
        moment, reading = max(readings or [(None, target)], key=lambda entry: abs(entry[1] - target))
        where = f"the window at {moment * 1e9:.4g} ns"
        if abs(reading - target) <= limit:
            where, reading = "a window of the full-propagate vectors", bounds[level][1 - level]
        raise TarcError(f"{label}: {node} ends {where} at {reading:.3f} V, more than "
                        f"{SETTLE:.0%} of its swing from its settled {'high' if level else 'low'} {target:.3f} V, "
                        f"so it has not settled within {PERIOD * 1e9:g} ns")
    return low, high


def settling(times, values, swing, windows):
    """The longest time from a window's start until the node stays within SETTLE of its swing of
    where it ends that window."""
    longest = 0.0
    index = 0
    for start, end in windows:
        final = study.at(times, values, end)
        last = start
        while index < len(times) and times[index] <= end:
            if times[index] >= start and abs(values[index] - final) > SETTLE * swing:
                last = times[index]
            index += 1
        longest = max(longest, last - start)
    return longest


def add_times(label, times, waves, vdd, first):
    """Delay of every timed vector, from the first moving input's 50 % point to the last 50 %
    crossing of any sum or the carry-out in its period; the vectors start at state first."""
    half = vdd / 2
    results = []
    for index in range(1, len(PROPAGATE)):
        (before, _), (after, timed) = PROPAGATE[index - 1], PROPAGATE[index]
        if not timed:
            continue
        start, end = (first + index) * PERIOD, (first + index + 1) * PERIOD
        name = "A={:02x} B={:02x} CI={} to A={:02x} B={:02x} CI={}".format(*before, *after)
        old, new = inputs_of(before), inputs_of(after)
        moving = [net for net in INPUTS if old[net] != new[net]]
        applied = []
        for net in moving:
            found = crossings(times, waves[f"v({net})"], half, start, end)
            if not found:
                raise TarcError(f"{label}: input {net} never crosses {half:.3f} V in {name}")
            applied.append(found[0])
        changed = [net for net in OUTPUTS if outputs_of(before)[net] != outputs_of(after)[net]]
        last, output = None, None
        for net in OUTPUTS:
            found = crossings(times, waves[f"v({net})"], half, start, end)
            if net in changed and not found:
                raise TarcError(f"{label}: {net} never crosses {half:.3f} V in {name}")
            if found and (last is None or found[-1] > last):
                last, output = found[-1], net
        if last is None:
            raise TarcError(f"{label}: no sum or carry-out crosses {half:.3f} V in {name}")
        results.append({"vector": name, "inputs": moving, "output": output,
                        "delay_ns": (last - min(applied)) * 1e9})
    return results


def window_names(plan):
    """Each window's name: a list's operations by number, the vectors by their operands."""
    if plan.ops == VECTORS:
        return ["A={:02x} B={:02x} CI={}".format(*vector) for vector in plan.operations]
    return [f"operation {index}" for index in range(len(plan.operations))]


def clocked_times(label, topology, times, waves, vdd, states, names):
    """Review S3's parts of a clocked adder's timing, each the worst over every window after the
    first, with the window that set it (None where no window has the part): operands to the last P
    or G crossing, ADD rising to the last sum or carry-out crossing, and ADD falling to every slice
    output under a tenth of VDD.

    P and G must have settled before ADD rises, and every output that the evaluation moves
    must cross after it, or the deck fails."""
    half = vdd / 2
    clock = waves[f"v({CLOCKS[topology][0]})"]
    worst = {part: (0.0, None) for part in ("operands", "evaluation", "precharge")}
    rows = []
    for index in range(1, len(states)):
        start, middle, end = index * PERIOD, index * PERIOD + PERIOD / 2, (index + 1) * PERIOD
        name = names[index]
        fall = crossings(times, clock, half, start, middle)
        rise = crossings(times, clock, half, middle, end)
        if not fall or not rise:
            raise TarcError(f"{label}: ADD does not fall and rise in the window of {name}")
        fall, rise = fall[0], rise[0]
        row = {"window": name}

        # operands to P and G
        old, new = inputs_of(states[index - 1]), inputs_of(states[index])
        applied = []
        for net in (net for net in INPUTS if old[net] != new[net]):
            found = crossings(times, waves[f"v({net})"], half, start, middle)
            if not found:
                raise TarcError(f"{label}: input {net} never crosses {half:.3f} V in {name}")
            applied.append(found[0])
        settled = None
        for node in PROPAGATES[topology]:
            if crossings(times, waves[f"v({node})"], half, rise, end):
                raise TarcError(f"{label}: {node} crosses {half:.3f} V after ADD rises in {name}")
            found = crossings(times, waves[f"v({node})"], half, start, rise)
            if found and (settled is None or found[-1] > settled):
                settled = found[-1]
        row["operands_ns"] = (settled - min(applied)) * 1e9 if applied and settled is not None else 0.0

        # ADD rising to the sums and the carry-out
        carries, _ = logic(*states[index])
        moved = [f"s{bit}" for bit in range(1, BITS) if carries[bit - 1]] + (["co"] if carries[-1] else [])
        last = None
        for net in OUTPUTS:
            found = crossings(times, waves[f"v({net})"], half, rise, end)
            if net in moved and not found:
                raise TarcError(f"{label}: {net} never crosses {half:.3f} V after ADD rises in {name}")
            if found and (last is None or found[-1] > last):
                last = found[-1]
        row["evaluation_ns"] = (last - rise) * 1e9 if last is not None else 0.0

        # ADD falling to every slice output low
        low = PRECHARGED * vdd
        done = fall
        for node in SLICE_OUTPUTS[topology]:
            values = waves[f"v({node})"]
            if study.at(times, values, fall) <= low:
                continue
            found = crossings(times, values, low, fall, rise)
            if not found:
                raise TarcError(f"{label}: {node} does not fall under {low:.3f} V before ADD rises in {name}")
            done = max(done, found[-1])
        row["precharge_ns"] = (done - fall) * 1e9

        rows.append(row)
        for part in worst:
            if row[f"{part}_ns"] > worst[part][0]:
                worst[part] = (row[f"{part}_ns"], name)
    return worst, rows


def figures(plan, times, waves, prior=None):
    """The figures of one deck from its waveforms: every node's settled levels and settling, the
    clocked parts where the topology has a clock, and then a list's energies and transitions per
    add or the vectors' add times and level bounds. prior holds the vectors' level bounds by node,
    which a list's settled levels take in."""
    label, vdd = plan.label, plan.corner.vdd
    states = plan.operations
    windows = [(index * PERIOD, (index + 1) * PERIOD) for index in range(len(states))]
    levels, bounds = {}, {}
    slowest = (0.0, None)
    for node in nodes(plan.topology):
        values = waves[f"v({node})"]
        ends = [(end, expected(plan.topology, state)[node]) for (_, end), state in zip(windows, states)]
        levels[node] = settled_levels(label, node, times, values, ends, (prior or {}).get(node))
        bounds[node] = level_bounds(label, node, times, values, ends)
        swing = levels[node][1] - levels[node][0]
        slowest = max(slowest, (settling(times, values, swing, windows), node), key=lambda entry: entry[0])
    result = {"settling_ns": slowest[0] * 1e9, "settling_node": slowest[1]}
    if plan.topology in CLOCKS:
        parts, rows = clocked_times(label, plan.topology, times, waves, vdd, states, window_names(plan))
        result.update(clocked=parts, windows=rows)
    if plan.ops == VECTORS:
        if plan.topology not in CLOCKS:
            result["add_times"] = add_times(label, times, waves, vdd, 0)
        result["bounds"] = bounds
        return result

    # energies per add
    count = plan.count
    edges = [index * PERIOD for index in range(1, len(states) + 1)]
    topology = study.charges(times, waves["i(vvdd)"], edges, f"{label}: VDD")
    drivers = study.charges(times, waves["i(vvdrive)"], edges, f"{label}: drivers' supply")
    copies = study.charges(times, waves["i(vvcopy)"], edges, f"{label}: unloaded drivers' supply")
    energies = [charge * vdd * 1e15 for charge in topology]
    inputs_drawn = [(loaded - unloaded) * vdd * 1e15 for loaded, unloaded in zip(drivers, copies)]

    # transitions
    span = [index for index, moment in enumerate(times) if edges[0] <= moment <= edges[-1]]
    inverted = dict(CARRIES[plan.topology])
    table = []
    for node in nodes(plan.topology):
        low, high = levels[node]
        moves = study.transitions([waves[f"v({node})"][index] for index in span], low, high)
        table.append({"node": node, "kind": "carry" if node in inverted else "sum",
                      "inverted": inverted.get(node, False), "transitions": moves, "per_add": moves / count,
                      "low_v": low, "high_v": high})

    def mean(kind):
        chosen = [row["per_add"] for row in table if row["kind"] == kind]
        return sum(chosen) / len(chosen)

    result.update({
        "energy_per_add_fj": sum(energies) / count,
        "input_energy_fj": sum(inputs_drawn) / count,
        "transitions_per_add": {"carry": mean("carry"), "sum": mean("sum")},
        "nodes": table,
        "energies_fj": energies,
        "input_energies_fj": inputs_drawn,
    })
    return result


def add_time(plan, own, vectors):
    """A list's add time: the worst vector's, or for a clocked topology review S3's sum of the
    worst parts over the list's windows and the vectors' alike."""
    if plan.topology not in CLOCKS:
        worst = max(vectors["add_times"], key=lambda entry: entry["delay_ns"])
        return {"add_time_ns": worst["delay_ns"], "add_time_vector": worst["vector"], "add_times": vectors["add_times"]}
    parts = {part: max(own["clocked"][part], vectors["clocked"][part], key=lambda entry: entry[0])
             for part in own["clocked"]}
    for part, (_, window) in parts.items():
        if window is None:
            raise TarcError(f"{plan.label}: no window of the list or the vectors gives a {part} time")
    # A negative setup lets a falling P or G arrive just after ADD, but the outputs then wait
    # for it through the evaluation arcs, so it never makes the result come sooner.
    pin, liberty_setup = plan.setup
    setup = max(liberty_setup, 0.0)
    return {"add_time_ns": parts["operands"][0] + setup + parts["evaluation"][0],
            "add_time_vector": f"P and G after {parts['operands'][1]}, evaluation after {parts['evaluation'][1]}",
            "add_time_parts": {"operands_ns": parts["operands"][0], "operands_window": parts["operands"][1],
                               "setup_ns": setup, "setup_pin": pin, "setup_liberty_ns": liberty_setup,
                               "evaluation_ns": parts["evaluation"][0],
                               "evaluation_window": parts["evaluation"][1]},
            "precharge_ns": parts["precharge"][0], "precharge_window": parts["precharge"][1],
            "windows": own["windows"] + vectors["windows"]}


def assemble(plan, own, vectors, found):
    """A list's record: its own deck's figures, the add time with the vectors, and the estimate
    from the node capacitances found."""
    result = {key: value for key, value in own.items() if key not in ("clocked", "windows", "bounds")}
    result.update(add_time(plan, own, vectors))
    if vectors["settling_ns"] > result["settling_ns"]:
        result["settling_ns"], result["settling_node"] = vectors["settling_ns"], vectors["settling_node"]
    result["edp_fj_ns"] = result["energy_per_add_fj"] * result["add_time_ns"]
    result["estimate_fj"] = estimate(plan, result, found)
    return result


# running

def capacitance_name(node):
    """A deck's node as it is named inside study_TOPOLOGY, whose adder is the instance xadd."""
    return "xdut.xadd." + node[len("xdut."):] if node.startswith("xdut.") else node.upper()


def node_capacitances(plan):
    """Each carry and sum node's whole capacitance in F, by tarc/nodecap.py with every input low,
    where no pass switch joins two nodes, a gated topology awake, and the CPU seconds."""
    held = HELD.get(plan.topology, {})
    ports = [net.upper() for net in inputs(plan.topology) + list(held) + OUTPUTS] + ["VDD", "VSS"]
    state = {net.upper(): 0 for net in inputs(plan.topology)}
    state.update({net.upper(): level for net, level in held.items()})
    names = [capacitance_name(node) for node in nodes(plan.topology)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = capacitances(plan.loaded, f"study_{plan.topology}", ports, names, plan.corner, state, plan.pdk_root,
                         Path(plan.folder).parent / "capacitance")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def estimate(plan, result, found):
    """The node-count estimate: each node's transitions per add times its whole capacitance, VDD
    and its own swing, over two, summed over the carry and sum nodes."""
    vdd = plan.corner.vdd
    total = 0.0
    for row in result["nodes"]:
        capacitance = found[capacitance_name(row["node"])]
        row["capacitance_ff"] = capacitance * 1e15
        row["estimate_fj"] = row["per_add"] * capacitance * vdd * (row["high_v"] - row["low_v"]) / 2 * 1e15
        total += row["estimate_fj"]
    return total


def simulate(plan, prior=None):
    """Run one deck in its own folder; its figures with the CPU seconds."""
    folder = Path(plan.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    _, cpu = ngspice(folder, deck(plan), plan.pdk_root, plan.label)
    times, waves = read_waves(folder / WAVES, columns(plan.topology), plan.label)
    return {**figures(plan, times, waves, prior), "cpu_s": cpu}


def commit(project):
    """The short commit, with + when the work tree has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=project, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=project, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unversioned"
    return head + ("+" if changes else "")


def count_of(text):
    if not re.fullmatch(r"[0-9]+", str(text)) or not 1 <= int(text) <= LISTED:
        raise TarcError(f"--n takes a whole number from 1 to {LISTED}, not {text!r}")
    return int(text)


def plans(project, root, topologies, corner_name, lists, count):
    """Per topology, the deck of the full-propagate vectors and one deck per operand list, with
    their netlists written and the node table checked."""
    count = count_of(count)
    lists = list(dict.fromkeys(lists))
    if not lists or any(name not in LISTS for name in lists):
        shown = " ".join(lists) or "nothing"
        raise TarcError(f"--ops takes {' or '.join(LISTS)}, or both, not {shown!r}")
    unknown = [name for name in topologies if name not in CARRIES]
    if unknown:
        raise TarcError(f"not a topology: {', '.join(unknown)} (known: {', '.join(CARRIES)})")
    corner = corner_named(project, corner_name)
    operands = {name: read_operands(project / "tests" / "cases" / LISTS[name], LISTED) for name in lists}

    sources = (TOPOLOGY_NETLISTS, composite.NETLISTS)
    ours = library_cells(project)
    helpers = [composite.netlist(project, root, name, sources=sources, ours=ours)[0]
               for name in ("sim_driver", "sim_load")]
    models = _lib_lines(root, corner) + [f".temp {corner.temp:g}"]
    made = []
    for topology in topologies or [name for name in TOPOLOGIES if name in CARRIES]:
        netlist, _ = composite.netlist(project, root, f"{topology}_add{BITS}", sources=sources, ours=ours)
        absent = missing_nodes(topology, netlist)
        if absent:
            raise TarcError(f"{topology}: {netlist} has no node {', '.join(absent)} of the node table")
        loaded, _ = composite.netlist(project, root, f"study_{topology}", sources=sources, ours=ours)
        setup = None
        if topology in CLOCKS:
            clock, cell = CLOCKS[topology]
            found = liberty.setups(project / "views" / "lib" / f"{corner.library}.lib", cell, clock.upper())
            setup = max(found.items(), key=lambda entry: entry[1])
        folder = project / "build" / "sim" / "runs" / corner.name / topology

        def deck_of(ops, operations, seed):
            return Deck(label=f"{topology} {corner.name} {ops}", topology=topology, corner=corner, ops=ops, seed=seed,
                        operations=operations, netlists=[netlist] + helpers, loaded=loaded, models=models,
                        folder=folder / ops, pdk_root=root, setup=setup)

        vectors = deck_of(VECTORS, [vector for vector, _ in PROPAGATE], None)
        decks = [deck_of(name, [(0, 0, 0)] + operations[:count], seed) for name, (operations, seed) in operands.items()]
        made.append((vectors, decks))
    return made


def record(plan, result, revision):
    return {"topology": plan.topology, "cell": f"{plan.topology}_add{BITS}", "corner": plan.corner.name,
            "vdd": plan.corner.vdd, "temp": plan.corner.temp, "ops": plan.ops, "seed": plan.seed,
            "operations": plan.count, "period_ns": PERIOD * 1e9, "edge_ps": EDGE * 1e12, "commit": revision,
            **result}


def show(plan, result):
    print(f"sim {plan.label} n={plan.count}: {result['energy_per_add_fj']:.2f} fJ per add, "
          f"add time {result['add_time_ns']:.3f} ns, {result['cpu_s']:.1f} CPU-s", flush=True)
    print(f"  node-count estimate {result['estimate_fj']:.2f} fJ per add, over the carry and sum nodes")
    print(f"  input energy {result['input_energy_fj']:.2f} fJ per add, energy-delay {result['edp_fj_ns']:.1f} fJ ns, "
          f"settled within {result['settling_ns']:.2f} ns ({result['settling_node']})")
    if "add_time_parts" in result:
        parts = result["add_time_parts"]
        print(f"  add time: P and G {parts['operands_ns']:.3f} ns ({parts['operands_window']}), setup "
              f"{parts['setup_ns']:.3f} ns ({parts['setup_pin']} {parts['setup_liberty_ns']:.3f} ns in its Liberty), "
              f"ADD to the outputs {parts['evaluation_ns']:.3f} ns "
              f"({parts['evaluation_window']}); precharge {result['precharge_ns']:.3f} ns ({result['precharge_window']})")
    for row in result["nodes"]:
        low, high = (round(row[key], 3) + 0.0 for key in ("low_v", "high_v"))
        print(f"  {row['kind']:5} {row['node']:24} {row['per_add']:5.2f} per add, settled {low:.3f} V and {high:.3f} V, "
              f"{row['capacitance_ff']:.2f} fF")
    means = result["transitions_per_add"]
    print(f"  mean  carry {means['carry']:.3f}, sum {means['sum']:.3f} per add", flush=True)


def sim(project, topologies, corner_name, lists, count, workers=None):
    """Run every deck and node-capacitance measurement in the process pool, the longest decks
    first, and write build/sim/CORNER/TOPOLOGY_LIST.json for each topology and list. The vectors
    and the capacitances are taken once per topology and serve every list."""
    require("ngspice")
    root = pdk_root()
    if workers is not None and workers < 1:
        raise TarcError(f"--jobs takes a positive number, not {workers}")
    chosen = plans(project, root, topologies, corner_name, lists, count)
    workers = workers or os.cpu_count() or 1
    revision = commit(project)
    corner = chosen[0][0].corner.name
    folder = build_dir(project, "sim", corner)
    for _, decks in chosen:
        for plan in decks:
            (folder / f"{plan.topology}_{plan.ops}.json").unlink(missing_ok=True)

    # Each topology's vectors deck comes first, since its lists' settled levels take in the
    # vectors' levels; the lists start as their vectors end, the longest first.
    outputs, failures = {}, []
    with ProcessPoolExecutor(max_workers=workers) as executor:
        pending = {}
        for vectors, decks in chosen:
            pending[executor.submit(simulate, vectors)] = ("simulate", vectors, decks)
            pending[executor.submit(node_capacitances, decks[0])] = ("node_capacitances", decks[0], [])
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                kind, plan, decks = pending.pop(future)
                try:
                    outputs[(kind, plan.topology, plan.ops)] = found = future.result()
                except TarcError as error:
                    print(f"sim {plan.label}{'' if kind == 'simulate' else ' node capacitances'}: failed", flush=True)
                    failures.append(str(error))
                    continue
                for listed in sorted(decks, key=lambda item: -len(item.operations)):
                    pending[executor.submit(simulate, listed, found["bounds"])] = ("simulate", listed, [])

    spent, written = 0.0, 0
    for vectors, decks in chosen:
        shared = outputs.get(("simulate", vectors.topology, VECTORS))
        found = outputs.get(("node_capacitances", vectors.topology, decks[0].ops))
        if shared is None or found is None:
            continue
        print(f"sim {vectors.topology} {corner}: full-propagate vectors {shared['cpu_s']:.1f} CPU-s and node "
              f"capacitances {found[1]:.1f} CPU-s, for every list")
        spent += shared["cpu_s"] + found[1]
        for plan in decks:
            own = outputs.get(("simulate", plan.topology, plan.ops))
            if own is None:
                continue
            result = assemble(plan, own, shared, found[0])
            (folder / f"{plan.topology}_{plan.ops}.json").write_text(json.dumps(record(plan, result, revision), indent=1) + "\n")
            show(plan, result)
            spent += own["cpu_s"]
            written += 1
    total = sum(len(decks) for _, decks in chosen)
    print(f"sim {corner} {' '.join(plan.ops for plan in chosen[0][1])}: {written} of {total} "
          f"records, {spent:.1f} CPU-s, build/sim/{corner}/TOPOLOGY_LIST.json")
    if failures:
        raise TarcError("; ".join(failures))
