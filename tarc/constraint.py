"""Setup and hold of a precharged cell's inputs to its clock's rise, by bisection in ngspice.

signoff does not simulate these for a precharged cell, since an input may rise during evaluation;
the figures here are for an input that falls. A high input that falls too late before the clock
rises lets the cell evaluate it as high (setup), and one that falls too soon after the rise leaves
its output short of the rail (hold)."""

from dataclasses import dataclass, field
from pathlib import Path

from . import TarcError
from .spice import _lib_lines, ngspice, parse

SLEW = 0.3294           # ns, 20 to 80 %, of the clock and the input alike
LOAD = 0.0648           # pF on every output
STEPS = 10              # bisection steps; the bracket shrinks 1024 times
LOW, HIGH = -0.5, 1.5   # ns, the first bracket of the offset
WINDOW = 2.0            # ns of evaluation after the clock's rise, doubled at ss
FALSE = 0.5             # share of VDD that an output held low must never reach
SETTLED = 0.1           # share of VDD within which an output ends at its rail


@dataclass
class Constraint:
    pin: str
    kind: str               # setup or hold
    output: str             # the output that shows it
    state: dict             # every input's level with the clock high and the pin high
    value: float = 0.0      # ns
    cpu: float = 0.0


@dataclass
class Plan:
    spec: object
    corner: object
    netlist: Path
    folder: Path
    constraints: list = field(default_factory=list)


def sensitised(spec, pin, nearest):
    """The output that pin decides with the clock high, and the first legal state in counting
    order that lets it: the nearest output in the cell's order for setup, the furthest for hold."""
    outputs = spec.outputs if nearest else list(reversed(spec.outputs))
    for output in outputs:
        if pin not in spec.cone(output):
            continue
        for state in spec.states():
            if not state[spec.clock] or not state[pin]:
                continue
            low = {**state, pin: 0}
            if spec.allowed(low) and spec.value(output, state) == 1 and spec.value(output, low) == 0:
                return output, state
    raise TarcError(f"{spec.name}: no legal state lets {pin} decide an output while {spec.clock} is high")


def constraints(spec, pins):
    found = []
    for pin in pins:
        for kind in ("setup", "hold"):
            output, state = sensitised(spec, pin, kind == "setup")
            found.append(Constraint(pin, kind, output, state))
    return found


def deck(plan, constraint, pdk_root):
    """One bisection of one constraint in one session.

    The clock's 50 % point is at t0. For setup the pin falls offset before it and the output
    must stay low; for hold it falls offset after it and the output must end high. Either way
    the least offset that passes is the constraint."""
    spec, corner = plan.spec, plan.corner
    vdd = corner.vdd
    ramp = SLEW / 0.6
    window = WINDOW * (1 if corner.process == "tt" else 2)
    t0 = 0.2 + HIGH + ramp
    stop = t0 + HIGH + ramp + window
    lines = [f"* tarc lib: {spec.name}/{corner.name}/{constraint.kind}_{constraint.pin}, "
             f"{corner.name} {vdd:g} V {corner.temp:g} C"]
    lines += _lib_lines(pdk_root, corner)
    lines += [f".temp {corner.temp:g}", ".option noopiter", f".include {Path(plan.netlist).resolve()}"]
    lines.append(f"xdut {' '.join(port.lower() for port in spec.ports)} {spec.name}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    clock = spec.clock.lower()
    half = ramp / 2
    for pin in spec.inputs:
        name = pin.lower()
        if pin == spec.clock:
            lines.append(f"v{name} {name} 0 pwl(0 0 {(t0 - half) * 1e-9:.6g} 0 {(t0 + half) * 1e-9:.6g} {vdd:g})")
        elif pin != constraint.pin:
            lines.append(f"v{name} {name} 0 {vdd if constraint.state[pin] else 0:g}")
        else:
            lines.append(f"v{name} {name} 0 pwl(0 {vdd:g} 1 {vdd:g})")
    for output in spec.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {LOAD * 1e-12:.6g}")

    node = constraint.output.lower()
    sign = -1 if constraint.kind == "setup" else 1
    lines += [".control", f"let low = {LOW:g}", f"let high = {HIGH:g}", "let step = 0",
              f"while step < {STEPS}",
              "let offset = (low + high) / 2",
              # the pin's 50 % point at t0 - offset (setup) or t0 + offset (hold)
              f"let edge = ({t0:g} + {sign} * offset - {half:g}) * 1e-9",
              f"let after = edge + {ramp:g}e-9",
              f"alter @v{constraint.pin.lower()}[pwl] = [ 0 {vdd:g} $&edge {vdd:g} $&after 0 1 0 ]",
              f"tran {0.002:g}n {stop:g}n 0 {0.01:g}n",
              f"meas tran peak max v({node}) from={(t0 - half) * 1e-9:.6g} to={stop * 1e-9:.6g}",
              f"meas tran final find v({node}) at={(stop - 0.01) * 1e-9:.6g}"]
    if constraint.kind == "setup":
        lines.append(f"if peak < {FALSE * vdd:g} & final < {SETTLED * vdd:g}")
    else:
        lines.append(f"if final > {(1 - SETTLED) * vdd:g}")
    lines += ["let high = offset", "else", "let low = offset", "end", "let step = step + 1", "end",
              'echo "TARC 0 low $&low"', 'echo "TARC 0 high $&high"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(plan, constraint, pdk_root):
    """The constraint in ns; a bracket that does not close on a pass and a fail stops the run."""
    folder = Path(plan.folder) / f"{constraint.kind}_{constraint.pin}"
    text, cpu = ngspice(folder, deck(plan, constraint, pdk_root), pdk_root,
                        f"{plan.spec.name}/{plan.corner.name}/{constraint.kind}_{constraint.pin}")
    values = parse(text).get(0, {})
    low, high = values.get("low"), values.get("high")
    if low is None or high is None:
        raise TarcError(f"{plan.spec.name} {plan.corner.name}: {constraint.kind} of {constraint.pin} printed no "
                        f"bracket; see {folder}")
    # A bracket still at either first end never saw both a pass and a fail.
    if abs(high - HIGH) < 1e-9 or abs(low - LOW) < 1e-9:
        raise TarcError(f"{plan.spec.name} {plan.corner.name}: {constraint.kind} of {constraint.pin} lies outside "
                        f"{LOW} to {HIGH} ns; see {folder}")
    return high, cpu


def precharge_deck(plan, state, pdk_root):
    """The cell evaluates state, then the clock falls: the time from its 50 % point until every
    output is below a tenth of VDD."""
    spec, corner = plan.spec, plan.corner
    vdd = corner.vdd
    ramp = SLEW / 0.6
    window = WINDOW * (1 if corner.process == "tt" else 2)
    rise = 0.2
    fall = rise + ramp + window
    stop = fall + ramp + window
    lines = [f"* tarc lib: {spec.name}/{corner.name}/precharge, {corner.name} {vdd:g} V {corner.temp:g} C"]
    lines += _lib_lines(pdk_root, corner)
    lines += [f".temp {corner.temp:g}", ".option noopiter", f".include {Path(plan.netlist).resolve()}"]
    lines.append(f"xdut {' '.join(port.lower() for port in spec.ports)} {spec.name}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin in spec.inputs:
        name = pin.lower()
        if pin == spec.clock:
            lines.append(f"v{name} {name} 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd:g} {fall}n {vdd:g} "
                         f"{fall + ramp}n 0)")
        else:
            lines.append(f"v{name} {name} 0 {vdd if state[pin] else 0:g}")
    for output in spec.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {LOAD * 1e-12:.6g}")
    half = vdd / 2
    lines += [".control", f"tran 0.002n {stop:g}n 0 0.01n"]
    for output in spec.outputs:
        node = output.lower()
        lines += [f"meas tran up{node} find v({node}) at={(fall - 0.01) * 1e-9:.6g}",
                  f"meas tran down{node} trig v({spec.clock.lower()}) val={half:g} fall=1 "
                  f"targ v({node}) val={SETTLED * vdd:g} fall=1",
                  f'echo "TARC 0 up{node} $&up{node}"', f'echo "TARC 0 down{node} $&down{node}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def precharge(plan, pdk_root):
    """ns from the clock's fall to the last output below a tenth of VDD, from the state that
    raises every output, and the CPU seconds."""
    spec = plan.spec
    state = next((state for state in spec.states()
                  if state[spec.clock] and all(spec.value(output, state) for output in spec.outputs)), None)
    if state is None:
        raise TarcError(f"{spec.name}: no legal state raises every output")
    folder = Path(plan.folder) / "precharge"
    text, cpu = ngspice(folder, precharge_deck(plan, state, pdk_root), pdk_root, f"{spec.name}/{plan.corner.name}/precharge")
    values = parse(text).get(0, {})
    times = []
    for output in spec.outputs:
        node = output.lower()
        up, down = values.get(f"up{node}"), values.get(f"down{node}")
        if up is None or down is None or up < (1 - SETTLED) * plan.corner.vdd:
            raise TarcError(f"{spec.name} {plan.corner.name}: {output} did not evaluate high and precharge low; "
                            f"see {folder}")
        times.append(down * 1e9)
    return max(times), state, cpu
