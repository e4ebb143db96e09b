"""ngspice sessions for the characteriser: one deck, many runs, one thread."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import TarcError

NOT_FOUND = "not found"


@dataclass
class Transient:
    """One input edge at one side state and table point."""

    key: tuple
    pin: str
    rising: bool
    state: dict            # every input's level before the edge, pin included
    slew: float            # ns, 20 to 80 %
    load: float            # pF, on every output
    moving: dict           # output -> True when it rises
    tstop: float           # ns
    attempt: int = 0
    coarse: bool = False   # a selection run, which only ranks side states
    print_step: float = 0.0  # ns; where set, ngspice's truncation error sets the step under it
    clock: str = ""        # with prelude, the clock that rises first: the edge comes from evaluation
    prelude: float = 0.0   # ns from the clock's rise to the edge

    def ramp(self):
        return self.slew / 0.6

    def edge(self):
        """ns from the start of the run to the start of the edge."""
        return START + (CLOCK_RAMP + self.prelude if self.prelude else 0.0)

    def initial(self):
        """Every input's level when the run starts: with a prelude, the clock is still low."""
        return {**self.state, self.clock: 0} if self.prelude else dict(self.state)


@dataclass
class Session:
    label: str             # cell/corner/part, for messages and the run folder
    cell: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    corner: object
    folder: Path
    transients: list = field(default_factory=list)
    states: list = field(default_factory=list)     # full input states for .op
    start: dict = field(default_factory=dict)      # node -> V: every transient's state at its start
    clock: str = ""                                # a precharged cell's clock, for the order of its states


START = 0.1  # ns before the input edge begins
CLOCK_RAMP = 0.1  # ns, the clock's rise before a prelude

# Tolerances for step-controlled runs. The default charge tolerance (1e-14 C) is ten times the
# charge on a 1 fF node, so the step never grew past the print step and the truncation error was
# never judged; abstol at 0.1 nA is far under any switching current.
CONTROLLED = ".option chgtol=1e-18 trtol=1 abstol=1e-10"


def _lib_lines(pdk_root, corner):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner.process
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
    ]


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def _pwl(levels):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in levels) + " ]"


def deck(session, pdk_root):
    corner = session.corner
    vdd = corner.vdd
    lines = [f"* tarc lib: {session.label}, {corner.name} {vdd:g} V {corner.temp:g} C"]
    lines += _lib_lines(pdk_root, corner)
    # Every operating point here ends in gmin stepping anyway; skipping the first plain
    # Newton attempt gives the same solution in about half the time.
    lines += [f".temp {corner.temp:g}", ".option noopiter", f".include {session.netlist}"]
    nodes = " ".join(port.lower() for port in session.ports)
    lines += [f"xdut {nodes} {session.cell}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin in session.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in session.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1f")
    controlled = {bool(run.print_step) for run in session.transients}
    if len(controlled) > 1:
        raise TarcError(f"{session.label}: step-controlled and fixed-step transients in one deck")
    if controlled == {True}:
        lines.append(CONTROLLED)
    if session.start:
        lines += _initial(session)
    lines.append(".control")

    for index, state in enumerate(session.states):
        for pin in session.inputs:
            level = vdd if state[pin] else 0.0
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl([(0, level), (1, level)])}")
        lines.append("op")
        lines.append(f"let q{index} = i(vvdd)")
        lines.append(f'echo "TARC {index} ivdd $&q{index}"')
        for pin in session.inputs:
            lines.append(f"let q{index}{pin.lower()} = i(v{pin.lower()})")
            lines.append(f'echo "TARC {index} i{pin.lower()} $&q{index}{pin.lower()}"')
        for output in session.outputs:
            lines.append(f"let q{index}o{output.lower()} = v({output.lower()})")
            lines.append(f'echo "TARC {index} o{output.lower()} $&q{index}o{output.lower()}"')

    for index, run in enumerate(session.transients):
        lines += _transient(index, run, session, vdd)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _initial(session):
    """.ic lines that start every transient's operating point from its state's solution.

    They hold only while that point is found, so they serve one input state alone."""
    states = {tuple(sorted(run.initial().items())) for run in session.transients}
    if session.states or len(states) != 1:
        raise TarcError(f"{session.label}: a start solution serves only transients of one input state")
    driven = {pin.lower() for pin in session.inputs} | {"vdd", "vss"}
    pairs = [f"v({node})={level:.9g}" for node, level in sorted(session.start.items()) if node not in driven]
    return [".ic " + " ".join(pairs[index:index + 6]) if index == 0 else "+ " + " ".join(pairs[index:index + 6])
            for index in range(0, len(pairs), 6)]


def _transient(index, run, session, vdd):
    lines = []
    start = run.edge()
    end = start + run.ramp()
    for pin in session.inputs:
        before = vdd if run.state[pin] else 0.0
        levels = [(0, before)]
        if run.prelude and pin == run.clock:
            # The clock evaluates first, so the edge meets the state that evaluation left.
            levels = [(0, 0.0), (START * 1e-9, 0.0), ((START + CLOCK_RAMP) * 1e-9, before)]
        if pin == run.pin:
            after = vdd if run.rising else 0.0
            levels += [(start * 1e-9, before), (end * 1e-9, after), (1, after)]
        else:
            levels += [(1, before)]
        lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl(levels)}")
    for output in session.outputs:
        lines.append(f"alter c{output.lower()} = {run.load * 1e-12:.6g}")
    if run.print_step:
        # Table runs: the truncation error sets the step, under the print step.
        step = run.print_step * 1e-9
        lines.append(f"tran {step:.4g} {run.tstop * 1e-9:.6g}")
        final = run.tstop * 1e-9 - 1e-3 * step
    else:
        # The step follows the run's own timescale. Selection runs only rank side states, and a
        # step four times as long moves a delay by a percent or two.
        if run.coarse:
            step = min(40e-12, max(5e-12, run.tstop * 1e-9 / 100))
        else:
            step = min(20e-12, max(2e-12, run.tstop * 1e-9 / 400))
        lines.append(f"tran {step:.4g} {run.tstop * 1e-9:.6g}")
        # The last time point can fall a rounding error short of tstop.
        final = run.tstop * 1e-9 - step

    name = f"m{index}"
    half = vdd / 2
    edge = "rise" if run.rising else "fall"
    measures = []
    # After a prelude, crossings count from the edge on.
    delay = f" td={start * 1e-9:.6g}" if run.prelude else ""
    for output, rises in run.moving.items():
        node = output.lower()
        out_edge = "rise" if rises else "fall"
        low, high = (0.2 * vdd, 0.8 * vdd) if rises else (0.8 * vdd, 0.2 * vdd)
        measures += [
            (f"{name}d{node}", f"trig v({run.pin.lower()}) val={half:.6g}{delay} {edge}=1 "
                               f"targ v({node}) val={half:.6g}{delay} {out_edge}=1"),
            (f"{name}t{node}", f"trig v({node}) val={low:.6g}{delay} {out_edge}=1 "
                               f"targ v({node}) val={high:.6g}{delay} {out_edge}=1"),
        ]
    for output in session.outputs:
        node = output.lower()
        measures.append((f"{name}v{node}", f"find v({node}) at={final:.6g}"))
    measures += [
        (f"{name}q", f"integ i(vvdd) from={start * 1e-9:.6g} to={run.tstop * 1e-9:.6g}"),
        (f"{name}c", f"integ i(v{run.pin.lower()}) from={start * 1e-9:.6g} to={run.tstop * 1e-9:.6g}"),
    ]
    for vector, spec in measures:
        lines.append(f"meas tran {vector} {spec}")
        short = vector[len(name):]
        lines.append(f'echo "TARC {index} {short} $&{vector}"')
    return lines


LINE = re.compile(r"^TARC (\d+) (\S+)\s*(\S*)\s*$")


def parse(text):
    """Results of a session's log: {index: {measure: value or None}}."""
    results = {}
    for raw in text.splitlines():
        match = LINE.match(raw.strip())
        if not match:
            continue
        index, name, value = int(match.group(1)), match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            number = None
        results.setdefault(index, {})[name] = number
    return results


FAILURES = ("simulation(s) aborted", "Timestep too small", "singular matrix", "Error on line")


def ngspice(folder, text, pdk_root, label):
    """Run one deck in its own folder; return ngspice's output and the CPU seconds it took.

    A non-zero exit or any of FAILURES in the output stops the command."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.log"
    errors = folder / "ngspice.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # Results come on stdout and notes on stderr; one file for both cuts lines apart.
    with open(log, "w") as out, open(errors, "w") as err:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise TarcError("ngspice is not on PATH; tarc needs it") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    both = (text + errors.read_text(errors="replace")).lower()
    if result.returncode != 0:
        raise TarcError(f"{label}: ngspice exited {result.returncode}; see {log}")
    for marker in FAILURES:
        if marker.lower() in both:
            raise TarcError(f"{label}: ngspice reported '{marker}'; see {folder}")
    return text, cpu


def run(session, pdk_root):
    """Run one session in its own folder; return its results and the CPU seconds it took."""
    text, cpu = ngspice(session.folder, deck(session, pdk_root), pdk_root, session.label)
    return parse(text), cpu
