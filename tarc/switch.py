"""Power switches: cells with no logic function, such as the footer tarc_sleep_ft_x4.

tarc lib gives them a Liberty entry (pin capacitance and leakage by EN), a Verilog model and a
datasheet. The figures come from two ngspice sessions per corner on the extracted netlist: the
switch's own bench under bench/, with our model lines in place of signoff's, and a session of
operating points and edges for the Liberty figures."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import TarcError, spice
from .lef import Abstract, symbol_directions
from .netlist import parse

SUPPLIES = ("VDD", "VSS")
BENCH_FIGURES = ("ron_ohm", "ioff_na", "wake_ns")
BENCH_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Switch:
    name: str
    enable: str            # the pin that turns the switch on when high
    rail: str              # the switched rail, VGND for a footer
    ports: list
    area: float
    bench: Path


@dataclass
class SwitchResult:
    cell: str
    corner: object
    leakage: dict = field(default_factory=dict)        # enable level -> pW
    capacitance: dict = field(default_factory=dict)    # pin -> (rise, fall) in pF
    bench: dict = field(default_factory=dict)          # figure -> value, as the bench prints it
    runs: int = 0
    cpu: float = 0.0


def is_switch(project, cell):
    """A cell whose symbol has no output and one inout pin besides the supplies."""
    directions = symbol_directions(Path(project) / "schem" / f"{cell}.sym")
    outputs = [pin for pin, way in directions.items() if way == "out"]
    rails = [pin for pin, way in directions.items() if way == "inout" and pin not in SUPPLIES]
    return not outputs and len(rails) == 1


def load(project, cell):
    project = Path(project)
    directions = symbol_directions(project / "schem" / f"{cell}.sym")
    inputs = [pin for pin, way in directions.items() if way == "in"]
    rails = [pin for pin, way in directions.items() if way == "inout" and pin not in SUPPLIES]
    if len(inputs) != 1 or len(rails) != 1:
        raise TarcError(f"{cell}: a switch needs one input and one switched rail, the symbol has {inputs} and {rails}")
    bench = project / "bench" / "footer.sp"
    if not bench.is_file():
        raise TarcError(f"{cell}: its bench {bench.relative_to(project)} is missing")
    ports, _ = parse(project / "build" / "netlist" / f"{cell}.spice", cell)
    abstract = Abstract(project / "build" / "gds" / f"{cell}.gds", cell)
    return Switch(cell, inputs[0], rails[0], ports, abstract.width * abstract.height * 1e-6, bench)


def _bench_deck(switch, netlist, corner, kit):
    """The bench with our header: models, temperature, vdd and the extracted cell."""
    text = switch.bench.read_text()
    lines = text.splitlines()
    if not lines:
        raise TarcError(f"{switch.bench} is empty")
    header = [lines[0]] + spice._lib_lines(kit, corner)
    header += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join(header + lines[1:]) + "\n"


def _bench(switch, netlist, corner, kit, folder):
    label = f"{switch.name} {corner.name} bench"
    text, cpu = spice.ngspice(folder, _bench_deck(switch, netlist, corner, kit), kit, label)
    figures = {}
    for line in text.splitlines():
        match = BENCH_FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TarcError(f"{switch.name} {corner.name}: bench line '{line.strip()}' has no number") from None
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise TarcError(f"{label} printed no {', '.join(missing)}; see {folder}")
    return figures, cpu


def _session(switch, netlist, corner, folder):
    """Leakage with the switch off (rail held at VDD) and on (rail at 0 V), and the charge of each pin's edges."""
    inputs = [switch.enable, switch.rail]
    session = spice.Session(label=f"{switch.name}/{corner.name}/switch", cell=switch.name,
                            netlist=Path(netlist).resolve(), ports=switch.ports, inputs=inputs, outputs=[],
                            corner=corner, folder=folder)
    session.states = [{switch.enable: 0, switch.rail: 1}, {switch.enable: 1, switch.rail: 0}]
    edges = [(switch.enable, {switch.enable: 0, switch.rail: 0}), (switch.rail, {switch.enable: 0, switch.rail: 0})]
    for pin, state in edges:
        for rising in (True, False):
            start = dict(state, **{pin: 0 if rising else 1})
            session.transients.append(spice.Transient(key=(pin, rising), pin=pin, rising=rising, state=start,
                                                      slew=0.1, load=0.0, moving={}, tstop=2.0))
    return session


def characterise(switch, netlist, corner, kit, folder):
    result = SwitchResult(switch.name, corner)
    folder = Path(folder)
    result.bench, bench_cpu = _bench(switch, netlist, corner, kit, folder / "bench")
    session = _session(switch, netlist, corner, folder / "switch")
    values, cpu = spice.run(session, kit)
    result.cpu, result.runs = cpu + bench_cpu, len(session.states) + len(session.transients)
    vdd = corner.vdd

    for index, state in enumerate(session.states):
        measured = values.get(index, {})
        names = ["ivdd"] + [f"i{pin.lower()}" for pin in session.inputs]
        missing = [name for name in names if measured.get(name) is None]
        if missing:
            raise TarcError(f"{session.label}: no {', '.join(missing)} for state {state}")
        power = -measured["ivdd"] * vdd
        for pin in session.inputs:
            power -= measured[f"i{pin.lower()}"] * (vdd if state[pin] else 0.0)
        result.leakage[state[switch.enable]] = power * 1e12

    # States and edges are numbered apart, and their measures have names of their own.
    charges = {}
    for index, transient in enumerate(session.transients):
        measured = values.get(index, {})
        if measured.get("c") is None:
            raise TarcError(f"{session.label}: no input charge for {transient.pin} {'rise' if transient.rising else 'fall'}")
        charges[(transient.pin, transient.rising)] = abs(measured["c"]) * 1e12 / vdd
    for pin in session.inputs:
        result.capacitance[pin] = (charges[(pin, True)], charges[(pin, False)])
    return result
