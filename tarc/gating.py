"""The gating bench: what the footers of tarc_cc_manch4_gated buy in standby leakage and cost in add time."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import TarcError
from .cellspec import CellSpec, read_functions
from .characterise import ATTEMPTS, MID, SETTLED, SLEWS, pool_map, stop_time
from .corners import Corner, corners as project_corners
from .leak import RAIL, extremes, off_rail
from .lef import symbol_directions
from .netlist import _device, logical, subckts
from .project import build_dir, read_toml
from .sim import commit, read_waves
from .spice import START, _lib_lines, _pwl, ngspice
from .sweep import Sweep, gray, simulate, supply, vector
from .tools import bench_environment, pdk_root, require

GATED = "tarc_cc_manch4_gated"
PLAIN = "tarc_cc_manch4"
ENABLE = "EN"
ROWS = ("VGND", "VGND1")
SUPPLIES = ("VDD", "VSS")
VECTORS = Path("tests") / "cases" / "gating_vectors.txt"
SLEW = SLEWS[MID[0]]     # ns, 20 to 80 %, the characteriser's mid-table slew
LOAD = 0.010             # pF on every output, about a tarc_sum4 input with its wire
STEP = 0.001             # ns, the print step, which also bounds ngspice's time step
WAVES = "waves_{}.txt"

WIDTHS = (1.48, 2.96, 4.44, 5.92, 8.88, 11.84)   # um of footer in both rows together
SWEEP_CORNERS = ("tt", "ss")
SWEEP_FILE = Path("schem") / "footer_sweep.toml"
SWEEP_COMMAND = "python3 bench/gating.py --sweep"
SWEEP_JOBS = 2


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list           # EN left out
    outputs: list
    gated: bool = False


@dataclass
class Transition:
    name: str
    first: dict            # input -> 0 or 1, EN left out
    second: dict
    before: dict = None    # output -> 0 or 1 in the first state
    after: dict = None

    @property
    def pin(self):
        return next(name for name in self.first if self.first[name] != self.second[name])

    @property
    def rising(self):
        return self.second[self.pin] == 1


@dataclass
class Figures:
    cell: str
    corner: str
    states: int
    leak_state: dict
    leak_a: float
    add_ns: float
    add_transition: str
    add_output: str
    cpu: float
    gated: bool = False


class Unsettled(TarcError):
    """An output that had not reached its level by the end of the run, which a longer run may fix."""


# vectors

def read_vectors(path, shown=None):
    """The inputs line and the transitions of a vector file."""
    shown = shown or path
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TarcError(f"{shown} is missing") from None
    inputs, transitions = None, []
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if inputs is None:
            match = re.fullmatch(r"inputs\s*=\s*(.+)", line)
            if not match:
                raise TarcError(f"{shown}:{number}: the first line must name the inputs, not '{line}'")
            inputs = match.group(1).split()
            if len(set(inputs)) != len(inputs):
                raise TarcError(f"{shown}:{number}: an input is named twice")
            continue
        words = line.split(None, 1)
        sides = words[1].split("->") if len(words) == 2 else []
        bits = [side.replace(" ", "").replace("\t", "") for side in sides]
        if len(bits) != 2 or not all(re.fullmatch(f"[01]{{{len(inputs)}}}", side) for side in bits):
            raise TarcError(f"{shown}:{number}: not a name and two states of {len(inputs)} bits: '{line}'")
        first, second = ({name: int(bit) for name, bit in zip(inputs, side)} for side in bits)
        moved = [name for name in inputs if first[name] != second[name]]
        if len(moved) != 1:
            raise TarcError(f"{shown}:{number}: {words[0]} changes {len(moved)} inputs, not one")
        if any(words[0] == transition.name for transition in transitions):
            raise TarcError(f"{shown}:{number}: {words[0]} is named twice")
        transitions.append(Transition(words[0], first, second))
    if inputs is None or not transitions:
        raise TarcError(f"{shown} holds no transitions")
    return inputs, transitions


def expect(transitions, value, outputs):
    """Each transition's output levels before and after, from the ungated function."""
    for transition in transitions:
        transition.before = {output: value(output, transition.first) for output in outputs}
        transition.after = {output: value(output, transition.second) for output in outputs}
        if transition.before == transition.after:
            raise TarcError(f"{transition.name}: no output changes")
    return transitions


# netlists and cells

def check_netlist(path, names, shown=None):
    """The .subckt blocks of names in a netlist, each device and capacitor readable."""
    shown = shown or path
    if not Path(path).is_file():
        raise TarcError(f"{shown} is missing")
    found = {subckt.name.lower(): subckt for subckt in subckts([path], follow=False)}
    for name in names:
        if name.lower() not in found:
            raise TarcError(f"{shown} holds no .subckt {name}")
        for line in found[name.lower()].lines:
            letter = line[0].upper()
            if letter in "XM":
                _device(line, name, shown)
            elif letter in "CR":
                words = line.split()
                if len(words) != 4 or not re.fullmatch(r"[0-9.]+(e[-+]?[0-9]+)?[fpnumk]?", words[3].lower()):
                    raise TarcError(f"{shown}: cannot read '{line}' in {name}")
            elif not line.startswith("."):
                raise TarcError(f"{shown}: cannot read '{line}' in {name}")
    return found


def describe(project, netlist, name, gated=False):
    """A cell's pins from its symbol, in the netlist's port order."""
    ports = next((subckt.ports for subckt in subckts([netlist], follow=False) if subckt.name.lower() == name.lower()), None)
    if ports is None:
        raise TarcError(f"{netlist} holds no .subckt {name}")
    directions = symbol_directions(Path(project) / "schem" / f"{name}.sym")
    if sorted(ports) != sorted(directions):
        raise TarcError(f"{name}: the netlist's ports {ports} are not the symbol's {list(directions)}")
    inputs = [pin for pin, way in directions.items() if way == "in"]
    outputs = [pin for pin, way in directions.items() if way == "out"]
    if gated:
        if ENABLE not in inputs:
            raise TarcError(f"{name}: a gated cell needs the input {ENABLE}, its symbol has {inputs}")
        inputs.remove(ENABLE)
    return Cell(name, Path(netlist), ports, inputs, outputs, gated)


def function(project, cell):
    spec = CellSpec(cell.name, cell.inputs, cell.outputs, *read_functions(project, cell.name, cell.inputs, cell.outputs),
                    ports=cell.ports, area=0.0, stages=None)
    return spec.value


# standby leakage

def standby(cell, vdd, models, folder, root):
    """Every state of the inputs with EN low: (states, currents in A, output levels, CPU-s)."""
    driven = ([ENABLE] if cell.gated else []) + cell.inputs
    states = [({ENABLE: 0} if cell.gated else {}) | state for state in gray(cell.inputs)]
    sweep = Sweep(label=f"{cell.name} standby" if cell.gated else cell.name, cell=cell.name,
                  netlist=Path(cell.netlist).resolve(), ports=cell.ports, driven=driven, outputs=cell.outputs,
                  states=states, vdd=vdd, models=models, folder=Path(folder), separate=cell.gated)
    rows, cpu = simulate(sweep, root)
    currents = [supply(row, state, driven) for state, row in zip(states, rows)]
    levels = [{output: row[f"v({output.lower()})"] for output in cell.outputs} for row in rows]
    return states, currents, levels, cpu


def check_rails(name, vdd, states, levels):
    found = off_rail(vdd, states, levels)
    if found:
        state, output, level = found[0]
        more = f" ({len(found)} outputs and states in all)" if len(found) > 1 else ""
        raise TarcError(f"{name}: {output} at {level:.3f} V in standby {vector(state)} is more than "
                        f"{RAIL * 100:g} % of VDD from a rail{more}")


# add time

def deck(cell, runs, vdd, models):
    """One session of transients, each with its own transition and length in ns."""
    driven = ([ENABLE] if cell.gated else []) + cell.inputs
    held = {ENABLE: 1} if cell.gated else {}
    lines = [f"* tarc gating: {cell.name} add time"] + list(models)
    lines += [f".include {Path(cell.netlist).resolve()}"]
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in driven]
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD:g}p" for output in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    edge = START * 1e-9
    ramp = SLEW / 0.6 * 1e-9
    for index, (transition, length) in enumerate(runs):
        pin = transition.pin
        for name in driven:
            first = vdd if (held | transition.first)[name] else 0.0
            second = vdd if (held | transition.second)[name] else 0.0
            levels = [(0, first), (edge, first), (edge + ramp, second), (1, second)] if name == pin else [(0, first), (1, first)]
            lines.append(f"alter @v{name.lower()}[pwl] = {_pwl(levels)}")
        lines.append(f"tran {STEP:g}n {length:.6g}n")
        lines.append(f"wrdata {WAVES.format(index)} {' '.join(columns(cell, transition))}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(cell, transition):
    return [f"v({transition.pin.lower()})"] + [f"v({output.lower()})" for output in cell.outputs]


def crossings(times, values, level):
    """(time, rising) of every crossing of level, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low < level <= high) or (low > level >= high):
            share = (level - low) / (high - low)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), high > low))
    return found


def add_time(transition, vdd, times, waves, label):
    """(s, output): from the moving input's 50 % crossing to the latest 50 % crossing of an output
    that changes. Every output must start and end within SETTLED of VDD of its level."""
    half = vdd / 2
    pin = transition.pin.lower()
    edges = [time for time, rising in crossings(times, waves[f"v({pin})"], half) if rising == transition.rising]
    if not edges:
        raise TarcError(f"{label}: {transition.pin} never crosses 50 %")
    start = edges[0]
    for output, level in transition.before.items():
        found = waves[f"v({output.lower()})"][0]
        if abs(found - level * vdd) > SETTLED * vdd:
            raise TarcError(f"{label}: {output} starts at {found:.3f} V, not within {SETTLED * 100:g} % of VDD "
                            f"of {level}")
    latest = None
    for output, level in transition.after.items():
        if level == transition.before[output]:
            continue
        found = crossings(times, waves[f"v({output.lower()})"], half)
        if not found:
            raise Unsettled(f"{label}: {output} never crosses 50 %")
        if found[-1][0] < start:
            raise TarcError(f"{label}: {output} crosses 50 % before {transition.pin} does")
        if latest is None or found[-1][0] > latest[0]:
            latest = (found[-1][0], output)
    for output, level in transition.after.items():
        found = waves[f"v({output.lower()})"][-1]
        if abs(found - level * vdd) > SETTLED * vdd:
            raise Unsettled(f"{label}: {output} ends at {found:.3f} V, not within {SETTLED * 100:g} % of VDD of {level}")
    return latest[0] - start, latest[1]


def add_times(cell, transitions, vdd, models, folder, root, process):
    """Each transition's add time in s and its output, and the CPU-s; a run whose outputs have not
    settled is run again twice as long, up to ATTEMPTS runs."""
    results, cpu = {}, 0.0
    pending = list(range(len(transitions)))
    for attempt in range(ATTEMPTS):
        place = Path(folder) / f"attempt_{attempt}"
        place.mkdir(parents=True, exist_ok=True)
        for stale in place.glob(WAVES.format("*")):
            stale.unlink()
        length = stop_time(Corner("", process, vdd, 0.0), SLEW, LOAD, attempt)
        runs = [(transitions[index], length) for index in pending]
        _, spent = ngspice(place, deck(cell, runs, vdd, models), root, f"{cell.name} add time")
        cpu += spent
        again = []
        for position, index in enumerate(pending):
            transition = transitions[index]
            label = f"{cell.name} {transition.name}"
            times, waves = read_waves(place / WAVES.format(position), columns(cell, transition), label)
            try:
                results[index] = add_time(transition, vdd, times, waves, label)
            except Unsettled:
                if attempt == ATTEMPTS - 1:
                    raise
                again.append(index)
        pending = again
        if not pending:
            break
    return [results[index] for index in range(len(transitions))], cpu


def slowest(times):
    """Index of the longest add time; the first one wins a tie."""
    return max(range(len(times)), key=lambda index: times[index][0])


# both figures

def measure(cell, transitions, vdd, models, folder, root, process, corner=""):
    states, currents, levels, leak_cpu = standby(cell, vdd, models, Path(folder) / "standby", root)
    if cell.gated:
        check_rails(f"{cell.name} {corner}".strip(), vdd, states, levels)
    worst, _ = extremes(currents)
    times, add_cpu = add_times(cell, transitions, vdd, models, Path(folder) / "add", root, process)
    late = slowest(times)
    return Figures(cell.name, corner, len(states), states[worst], currents[worst], times[late][0] * 1e9,
                   transitions[late].name, times[late][1], leak_cpu + add_cpu, cell.gated)


def _measure(job):
    return measure(*job)


def ratios(gated, plain):
    """leak_ratio and add_penalty_pct of a gated cell's figures against its ungated twin's."""
    if not plain.leak_a > 0:
        raise TarcError(f"{plain.cell}: its worst current {plain.leak_a:.4g} A is no base for a ratio")
    if not plain.add_ns > 0:
        raise TarcError(f"{plain.cell}: its worst add time {plain.add_ns:.4g} ns is no base for a penalty")
    return gated.leak_a / plain.leak_a, 100 * (gated.add_ns / plain.add_ns - 1)


def describe_figures(figures):
    kind = "standby worst" if figures.gated else "worst"
    return (f"# {figures.cell} {figures.corner}: {kind} {vector(figures.leak_state)} at "
            f"{figures.leak_a * 1e9:.4g} nA over {figures.states} states; add time {figures.add_ns * 1e3:.1f} ps "
            f"on {figures.add_transition} ({figures.add_output}); {figures.cpu:.1f} CPU-s")


def pair(project, gated_netlist, plain_netlist, gated_name=GATED, plain_name=PLAIN, vectors=VECTORS):
    """The gated and plain cells, and the transitions with their output levels."""
    gated = describe(project, gated_netlist, gated_name, gated=True)
    plain = describe(project, plain_netlist, plain_name)
    if sorted(gated.inputs) != sorted(plain.inputs) or sorted(gated.outputs) != sorted(plain.outputs):
        raise TarcError(f"{gated_name} has inputs {gated.inputs} and outputs {gated.outputs} besides {ENABLE}, "
                        f"{plain_name} {plain.inputs} and {plain.outputs}")
    names, transitions = read_vectors(Path(project) / vectors, vectors)
    if sorted(names) != sorted(plain.inputs):
        raise TarcError(f"{vectors} names the inputs {names}, {plain_name} has {plain.inputs}")
    expect(transitions, function(project, plain), plain.outputs)
    return gated, plain, transitions


# signoff's bench

def bench(environ, project, gated_name=GATED, plain_name=PLAIN, vectors=VECTORS):
    given = bench_environment(environ, "PROCESS")
    header, netlist, folder, corner, process, vdd = (given[name] for name in ("header", "netlist", "folder", "corner",
                                                                               "process", "vdd"))
    check_netlist(netlist, [gated_name, plain_name])
    require("ngspice")
    root = pdk_root()
    gated, plain, transitions = pair(project, netlist, netlist, gated_name, plain_name, vectors)
    models = [f".include {header.resolve()}"]
    found = [measure(cell, transitions, vdd, models, folder / cell.name, root, process, corner)
             for cell in (gated, plain)]
    leak_ratio, penalty = ratios(*found)
    for figures in found:
        print(describe_figures(figures))
    print(f"leak_ratio = {leak_ratio:.4f}")
    print(f"add_penalty_pct = {penalty:.2f}")
    print(f"# {corner}: {sum(figures.cpu for figures in found):.1f} CPU-s")


# footer sweep

def _number(text, label):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise TarcError(f"{label}: cannot read the value {text}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]


def footers(lines, cell, shown):
    """{row: [index of each footer line]} in a subcircuit's logical lines: an NMOS gated by EN
    between VSS and the row's virtual ground."""
    found = {row: [] for row in ROWS}
    for index, line in enumerate(lines):
        if line[0].upper() not in "XM":
            continue
        device = _device(line, cell, shown)
        if "nmos" not in device["model"] or device["gate"].upper() != ENABLE:
            continue
        ends = {device["drain"].upper(), device["source"].upper()}
        for row in ROWS:
            if ends == {"VSS", row}:
                found[row].append(index)
    empty = [row for row in ROWS if not found[row]]
    if empty:
        raise TarcError(f"{shown}: {cell} has no footer (an NMOS gated by {ENABLE} from VSS) on {' or '.join(empty)}")
    return found


def _parameters(line):
    words = line.split()
    return words, {word.split("=", 1)[0].lower(): index for index, word in enumerate(words) if "=" in word}


def width(line, label):
    """A device line's width in m, its fingers and multiplier counted."""
    words, at = _parameters(line)
    value = _number(words[at["w"]].split("=", 1)[1], label)
    multiplier = _number(words[at["m"]].split("=", 1)[1], label) if "m" in at else 1.0
    return value * multiplier


def scale(line, factor, label):
    """A device line with its width times factor. Drain and source areas scale with it, and each
    perimeter keeps its two ends across the diffusion's own length and scales the rest."""
    words, at = _parameters(line)
    old = _number(words[at["w"]].split("=", 1)[1], label)

    def put(key, value):
        words[at[key]] = f"{words[at[key]].split('=', 1)[0]}={value:.6g}"

    put("w", old * factor)
    for area, perimeter in (("ad", "pd"), ("as", "ps")):
        if perimeter in at and area not in at:
            raise TarcError(f"{label}: {perimeter} without {area} cannot be scaled")
        if area not in at:
            continue
        value = _number(words[at[area]].split("=", 1)[1], label)
        put(area, value * factor)
        if perimeter in at:
            ends = 2 * value / old
            put(perimeter, ends + (_number(words[at[perimeter]].split("=", 1)[1], label) - ends) * factor)
    return " ".join(words)


def resize(text, cell, total, shown):
    """A netlist's text with cell's footers scaled to total m, half in each row; (text, drawn m)."""
    lines = logical(text, shown)
    opening = next((index for index, line in enumerate(lines)
                    if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                    and line.split()[1].lower() == cell.lower()), None)
    if opening is None:
        raise TarcError(f"{shown} holds no .subckt {cell}")
    closing = next((index for index in range(opening + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if closing is None:
        raise TarcError(f"{shown}: .subckt {cell} has no .ends")
    body = lines[opening + 1:closing]
    rows = footers(body, cell, shown)
    drawn = 0.0
    for row, indices in rows.items():
        present = sum(width(body[index], shown) for index in indices)
        drawn += present
        for index in indices:
            body[index] = scale(body[index], total / len(ROWS) / present, shown)
    heading = f"* {cell} from {shown}, footers scaled to {total * 1e6:g} um by {SWEEP_COMMAND}"
    return "\n".join([heading] + lines[:opening + 1] + body + lines[closing:]) + "\n", drawn


def sweep(project, gated_path=None, plain_path=None, widths=WIDTHS, corner_names=SWEEP_CORNERS, jobs=SWEEP_JOBS,
          gated_name=GATED, plain_name=PLAIN, vectors=VECTORS, output=SWEEP_FILE):
    project = Path(project)
    gated_path = gated_path or project / "build" / "extracted" / f"{gated_name}.spice"
    plain_path = plain_path or project / "build" / "extracted" / f"{plain_name}.spice"
    shown = {path: _shown(project, path) for path in (gated_path, plain_path)}
    check_netlist(gated_path, [gated_name], shown[gated_path])
    check_netlist(plain_path, [plain_name], shown[plain_path])
    require("ngspice")
    root = pdk_root()
    known = {corner.name: corner for corner in project_corners(project)}
    missing = [name for name in corner_names if name not in known]
    if missing:
        raise TarcError(f"no corner named {', '.join(missing)} in the specification")
    revision = commit(project)

    folder = build_dir(project, "gating", "sweep")
    text = Path(gated_path).read_text()
    gated_netlists, drawn = [], None
    for total in widths:
        resized, drawn = resize(text, gated_name, total * 1e-6, shown[gated_path])
        path = folder / f"w{total:g}" / f"{gated_name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(resized)
        gated_netlists.append(path)
    gated, plain, transitions = pair(project, gated_netlists[0], plain_path, gated_name, plain_name, vectors)

    work = []
    for name in corner_names:
        corner = known[name]
        models = _lib_lines(root, corner) + [f".temp {corner.temp:g}"]
        work.append((plain, transitions, corner.vdd, models, folder / name / plain_name, root, corner.process, name))
        for total, path in zip(widths, gated_netlists):
            cell = Cell(gated.name, path, gated.ports, gated.inputs, gated.outputs, True)
            work.append((cell, transitions, corner.vdd, models, folder / name / f"w{total:g}", root, corner.process,
                         name))
    found = pool_map(_measure, work, [1] * len(work), jobs)

    tables = {}
    for position, name in enumerate(corner_names):
        chunk = found[position * (len(widths) + 1):(position + 1) * (len(widths) + 1)]
        base, rows = chunk[0], []
        print(describe_figures(base))
        for total, figures in zip(widths, chunk[1:]):
            leak_ratio, penalty = ratios(figures, base)
            rows.append((total, leak_ratio, penalty))
            print(f"gating {name} {total:g} um: leak_ratio {leak_ratio:.4f}, add_penalty_pct {penalty:.2f}  "
                  f"(standby worst {vector(figures.leak_state)}, slowest {figures.add_transition})")
        tables[name] = rows
    cpu = sum(figures.cpu for figures in found)
    print(f"gating sweep: {len(work)} cells and widths, {cpu:.1f} CPU-s")
    text = sweep_text(revision, cpu, drawn * 1e6, [shown[gated_path], shown[plain_path]], tables)
    (project / output).write_text(text)
    print(f"gating sweep: {output}")
    return tables


def read_sweep(project):
    """The footer-width sweep that bench/gating.py --sweep wrote: {corner: [(width um, leak ratio,
    add-time penalty %)]}, with its command, commit and drawn width; a missing or garbled file fails."""
    path = Path(project) / SWEEP_FILE
    if not path.is_file():
        raise TarcError(f"{SWEEP_FILE} is missing; run {SWEEP_COMMAND}")
    table = read_toml(path, SWEEP_FILE)
    try:
        found = {"command": str(table["command"]), "commit": str(table["commit"]),
                 "drawn_um": float(table["drawn_width_um"]), "corners": {}}
        for corner, rows in table.items():
            if not isinstance(rows, dict):
                continue
            widths, ratios, penalties = rows["width_um"], rows["leak_ratio"], rows["add_penalty_pct"]
            if not widths or not len(widths) == len(ratios) == len(penalties):
                raise ValueError(corner)
            found["corners"][corner] = [(float(w), float(r), float(p)) for w, r, p in zip(widths, ratios, penalties)]
    except (KeyError, TypeError, ValueError):
        raise TarcError(f"{SWEEP_FILE} is not the table that bench/gating.py --sweep writes") from None
    if not found["corners"]:
        raise TarcError(f"{SWEEP_FILE} holds no corner")
    if len({tuple(row[0] for row in rows) for rows in found["corners"].values()}) != 1:
        raise TarcError(f"{SWEEP_FILE}: the corners were swept over different widths")
    return found


def _shown(project, path):
    try:
        return str(Path(path).resolve().relative_to(Path(project).resolve()))
    except ValueError:
        return str(path)


def sweep_text(revision, cpu, drawn_um, netlists, tables):
    lines = [f"# Generated by {SWEEP_COMMAND}; do not edit.",
             "# Standby leakage and add time of tarc_cc_manch4_gated against tarc_cc_manch4 over the footers'",
             "# total width, split equally between the two rows.",
             f'command = "{SWEEP_COMMAND}"', f'commit = "{revision}"', f"cpu_s = {cpu:.1f}",
             f"drawn_width_um = {drawn_um:.4g}", "netlists = [" + ", ".join(f'"{path}"' for path in netlists) + "]"]
    for name, rows in tables.items():
        lines += ["", f"[{name}]",
                  "width_um = [" + ", ".join(f"{row[0]:g}" for row in rows) + "]",
                  "leak_ratio = [" + ", ".join(f"{row[1]:.4f}" for row in rows) + "]",
                  "add_penalty_pct = [" + ", ".join(f"{row[2]:.2f}" for row in rows) + "]"]
    return "\n".join(lines) + "\n"
