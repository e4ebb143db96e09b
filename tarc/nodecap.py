"""Whole capacitance of named nodes, from the charge that a forced ramp up and down puts on them."""

import math
import re
from pathlib import Path

from . import TarcError
from .netlist import blocks
from .spice import _lib_lines, ngspice

RAMP = 1e-9            # s, 0 to VDD and back
HOLD = 1e-9            # s, before, between and after the ramps
STEPS = 50             # time steps per ramp, at most
ON = 1e-3              # ohm, the forcing source joined to its node
OFF = 1e15             # ohm, the forcing source parted from its node
SETTLE = 0.02          # change of the charge with holds half as long
SUPPLIES = ("VDD", "VSS")


# netlist

def resolve(found, cell, held, node):
    """The node's name in ngspice's flattened circuit, checked against the netlist.

    A top-level net is a port of cell; a deeper one is xdut.INSTANCE...NET, where NET is a
    net of the innermost subcircuit that is not one of its ports, since a port is the same
    node as the net above it."""
    name = node.lower()
    parts = name.split(".")
    block = found[cell.lower()]
    if len(parts) == 1:
        if name not in block.ports:
            raise TarcError(f"{node} is not a port of {cell}")
        if name in held:
            raise TarcError(f"{node} is held by a source, so its capacitance cannot be read")
        return name
    if parts[0] != "xdut":
        raise TarcError(f"{node}: a hierarchical name starts at xdut")
    for part in parts[1:-1]:
        model = block.instances.get(part)
        if model is None or model not in found:
            raise TarcError(f"{node}: {block.name} has no subcircuit instance {part}")
        block = found[model]
    if parts[-1] in block.ports:
        raise TarcError(f"{node}: {parts[-1]} is a port of {block.name}; name the net it joins above")
    if parts[-1] not in block.nets:
        raise TarcError(f"{node}: {block.name} has no net {parts[-1]}")
    return name


# deck

def times():
    """Corners of the forcing waveform: low hold, ramp up, high hold, ramp down, low hold."""
    rise = HOLD
    top = rise + RAMP
    fall = top + HOLD
    bottom = fall + RAMP
    return rise, top, fall, bottom, bottom + HOLD


def deck(netlist, cell, ports, names, corner, state, pdk_root, label):
    vdd = corner.vdd
    rise, top, fall, bottom, end = times()
    wave = f"0 0 {rise:.6g} 0 {top:.6g} {vdd:g} {fall:.6g} {vdd:g} {bottom:.6g} 0 {end:.6g} 0"
    lines = [f"* tarc nodecap: {label}, {corner.name} {vdd:g} V {corner.temp:g} C"]
    lines += _lib_lines(pdk_root, corner)
    lines += [f".temp {corner.temp:g}", ".option noopiter", f".include {Path(netlist).resolve()}"]
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin, level in state.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}")

    # Every node has its own forcing source, parted from it by OFF until its turn.
    for index, name in enumerate(names):
        lines += [f"vforce{index} force{index} 0 pwl({wave})", f"rforce{index} force{index} {name} {OFF:g}"]
    lines.append(".control")

    step = RAMP / STEPS
    points = {"up": f"integ i(vforce{{index}}) from={rise:.6g} to={fall:.6g}",
              "down": f"integ i(vforce{{index}}) from={fall:.6g} to={end:.6g}",
              "high": f"find i(vforce{{index}}) at={fall:.6g}",
              "low": f"find i(vforce{{index}}) at={end:.6g}",
              "uphalf": f"integ i(vforce{{index}}) from={rise:.6g} to={top + HOLD / 2:.6g}",
              "downhalf": f"integ i(vforce{{index}}) from={fall:.6g} to={bottom + HOLD / 2:.6g}",
              "highhalf": f"find i(vforce{{index}}) at={top + HOLD / 2:.6g}",
              "lowhalf": f"find i(vforce{{index}}) at={bottom + HOLD / 2:.6g}"}
    for index in range(len(names)):
        # The run goes a step past the last hold, whose end can otherwise fall a rounding error
        # short of the last time point.
        lines += [f"alter rforce{index} = {ON:g}", f"tran {step:.6g} {end + step:.6g} 0 {step:.6g}"]
        for measure, spec in points.items():
            lines.append(f"meas tran {measure}{index} {spec.format(index=index)}")
            lines.append(f'echo "NODECAP {index} {measure} $&{measure}{index}"')
        lines.append(f"alter rforce{index} = {OFF:g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^NODECAP (\d+) (\w+)\s*(\S*)$")
MEASURES = ("up", "down", "high", "low", "uphalf", "downhalf", "highhalf", "lowhalf")


def read(text, names, label, folder):
    """The measures of every node from ngspice's output; a missing or unreadable one fails."""
    values = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("NODECAP"):
            continue
        match = LINE.match(line)
        if not match:
            raise TarcError(f"{label}: cannot read '{line}' in {folder}")
        index, measure = int(match.group(1)), match.group(2)
        if index >= len(names) or measure not in MEASURES:
            raise TarcError(f"{label}: cannot read '{line}' in {folder}")
        try:
            value = float(match.group(3))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TarcError(f"{label}: no {measure} for {names[index]} in {folder}")
        values[index, measure] = value
    for index, name in enumerate(names):
        for measure in MEASURES:
            if (index, measure) not in values:
                raise TarcError(f"{label}: no {measure} for {name} in {folder}")
    return [{measure: values[index, measure] for measure in MEASURES} for index in range(len(names))]


def _charge(up, down, high, low, hold):
    """The capacitive charge of one swing.

    On a ramp this slow the driver's current is the same function of the node's voltage on
    the way up and on the way down, so it cancels in the difference, while the capacitive
    charge changes sign. Each hold's conduction is taken off at the current that ends it."""
    return (-(up - high * hold) + (down - low * hold)) / 2


def capacitance(measured, vdd, label):
    """One node's capacitance from its measures, checked against the same figure with holds
    half as long."""
    charge = _charge(measured["up"], measured["down"], measured["high"], measured["low"], HOLD)
    if not charge > 0:
        raise TarcError(f"{label}: the ramp put {charge:.4g} C on the node, not a capacitance")
    half = _charge(measured["uphalf"], measured["downhalf"], measured["highhalf"], measured["lowhalf"], HOLD / 2)
    if abs(half - charge) > SETTLE * charge:
        raise TarcError(f"{label}: the node had not settled in its holds ({half:.4g} C with half of "
                        f"them, {charge:.4g} C in full)")
    return charge / vdd


def capacitances(netlist, cell, ports, nodes, corner, state, pdk_root, folder):
    """{node: F}, the whole capacitance of each node of instance xdut of cell for a swing from
    0 to VDD, with the inputs held at state ({pin: 0 or 1}) and the outputs unloaded.

    Ports that state does not name are left open as outputs. Each node in turn is forced from
    0 to VDD and back, all in one ngspice session. We take the charge of a ramp rather than
    C(V) from .ac at a few biases, because a node that drives an inverter has a narrow Miller
    peak at the inverter's threshold: on a Manchester chain node five biases read 11.2 fF
    where 25 biases and the ramp both read 8.6 fF.

    A node joined to its neighbour through a conducting pass gate carries the neighbour's
    charge too, so choose the state accordingly."""
    label = f"{cell} {corner.name}"
    if not nodes:
        raise TarcError(f"{label}: no node to measure")
    names = {port.upper(): port for port in ports}
    missing = [supply for supply in SUPPLIES if supply not in names]
    if missing:
        raise TarcError(f"{label}: {cell} has no {' or '.join(missing)} port")
    for pin, level in state.items():
        if pin.upper() not in names or pin.upper() in SUPPLIES:
            raise TarcError(f"{label}: {pin} is not an input port of {cell}")
        if level not in (0, 1):
            raise TarcError(f"{label}: {pin} is held at {level!r}, not 0 or 1")
    found = blocks(netlist)
    block = found.get(cell.lower())
    if block is None:
        raise TarcError(f"{netlist} holds no .subckt {cell}")
    if block.ports != [port.lower() for port in ports]:
        raise TarcError(f"{label}: ports {list(ports)} are not those of {cell} in {netlist}")
    held = {pin.lower() for pin in state} | {supply.lower() for supply in SUPPLIES}
    flat = [resolve(found, cell, held, node) for node in nodes]
    if len(set(flat)) != len(flat):
        raise TarcError(f"{label}: a node is named twice")

    text, _ = ngspice(folder, deck(netlist, cell, ports, flat, corner, state, pdk_root, label), pdk_root, label)
    measured = read(text, nodes, label, folder)
    return {node: capacitance(values, corner.vdd, f"{label} {node}") for node, values in zip(nodes, measured)}
