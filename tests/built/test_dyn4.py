"""tarc_cc_dyn4 on its extracted netlist: every legal vector as a precharge and an evaluation, with
CI also arriving late (review S1), and two slices chained on one ADD (review S2), at tt and ss.

A logic miss fails unless signoff/pending lists it as plan:logic:tarc_cc_dyn4:CORNER:VECTOR.
These run after `tarc pex` (make built); a missing file fails."""

import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from tarc.corners import Corner
from tarc.spice import _lib_lines, spiceinit

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_cc_dyn4"
KIT = os.environ.get("PDK_ROOT", "")
CORNERS = [Corner("tt", "tt", 1.2, 25), Corner("ss", "ss", 1.08, 125, "wcs", "wcs")]
PORTS = ["C1", "C2", "C3", "CO"] + [f"P{n}" for n in range(4)] + [f"G{n}" for n in range(4)] + ["CI", "ADD", "VDD", "VSS"]
PRECHARGE, EVALUATE, LATE = 2.0, 3.0, 1.0   # ns per vector; CI's late rise comes LATE into evaluation
RAMP = 0.05                                 # ns
LOAD = 0.0648e-12                           # F on every output


def extracted():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make extract first"
    return path


def carries(p, g, ci):
    """C1, C2, C3 and CO of one evaluation."""
    out, carry = [], ci
    for n in range(4):
        carry = g[n] | (p[n] & carry)
        out.append(carry)
    return out


def legal():
    """Every vector with no P[i] and G[i] both high, as (P, G, CI)."""
    for bits in itertools.product((0, 1, 2), repeat=4):
        # per bit: 0 neither, 1 propagate, 2 generate
        p = [1 if bit == 1 else 0 for bit in bits]
        g = [1 if bit == 2 else 0 for bit in bits]
        for ci in (0, 1):
            yield p, g, ci


def run(folder, corner, lines, measures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(KIT))
    deck = [f"* {CELL} test", *_lib_lines(KIT, corner), f".temp {corner.temp:g}", f".include {extracted()}",
            *lines, ".control", "tran 5p {stop}n 0 50p".format(stop=measures.pop("stop")), *measures.pop("lines"),
            "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for match in re.finditer(r"^TEST (\S+) (\S+)$", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def pwl(levels, vdd):
    """A source through (time ns, level 0 or 1) corners, with RAMP edges."""
    points, last = [(0.0, levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        if level != last:
            points += [(time, last), (time + RAMP, level)]
            last = level
    return "pwl(" + " ".join(f"{t:.4f}n {vdd * v:g}" for t, v in points) + ")"


def pending_logic():
    path = ROOT / "signoff" / "pending"
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_every_legal_vector_precharges_and_evaluates(tmp_path, corner):
    vdd = corner.vdd
    vectors = []
    for p, g, ci in legal():
        vectors.append((p, g, ci, False))
        if ci:
            vectors.append((p, g, ci, True))
    period = PRECHARGE + EVALUATE
    sources = {name: [(0.0, 0)] for name in PORTS[4:14]}
    measures = []
    for index, (p, g, ci, late) in enumerate(vectors):
        start = index * period
        evaluate = start + PRECHARGE
        for n in range(4):
            sources[f"P{n}"].append((start + 0.1, p[n]))
            sources[f"G{n}"].append((start + 0.1, g[n]))
        sources["CI"].append((start + 0.1, 0 if late else ci))
        if late:
            sources["CI"].append((evaluate + LATE, 1))
        sources["ADD"] += [(start, 0), (evaluate, 1)]
        end = evaluate + EVALUATE - 0.05
        for output in PORTS[:4]:
            measures.append((f"v{index}{output.lower()}", f"find v({output.lower()}) at={end:.4f}n"))
            measures.append((f"l{index}{output.lower()}", f"find v({output.lower()}) at={evaluate - 0.05:.4f}n"))
    lines = [f"xdut {' '.join(port.lower() for port in PORTS)} {CELL}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{name.lower()} {name.lower()} 0 {pwl(levels, vdd)}" for name, levels in sources.items()]
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD:g}" for output in PORTS[:4]]
    script = []
    for name, spec in measures:
        script += [f"meas tran {name} {spec}", f'echo "TEST {name} $&{name}"']
    values = run(tmp_path / corner.name, corner, lines, {"stop": len(vectors) * period + 0.5, "lines": script})

    listed = pending_logic()
    misses = []
    for index, (p, g, ci, late) in enumerate(vectors):
        expected = carries(p, g, ci)
        vector = "".join(f"P{n}{p[n]}" for n in range(4)) + "".join(f"G{n}{g[n]}" for n in range(4)) + f"CI{ci}"
        vector += "late" if late else ""
        for output, want in zip(PORTS[:4], expected):
            level = values.get(f"v{index}{output.lower()}")
            low = values.get(f"l{index}{output.lower()}")
            assert level is not None and low is not None, f"no level of {output} for {vector}"
            # C and CO low in precharge, and the function's level after evaluation.
            wrong = abs(level - want * vdd) > 0.1 * vdd or low > 0.1 * vdd
            key = f"plan:logic:{CELL}:{corner.name}:{vector}"
            if wrong and key not in listed:
                misses.append(f"{key} ({output} {level:.3f} V after evaluation, {low:.3f} V in precharge)")
    assert len(vectors) == 243
    assert not misses, "; ".join(misses[:5]) + f" ... {len(misses)} in all"


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_a_chained_pair_carries_late_and_never_falsely(tmp_path, corner):
    """Review S2: the lower slice generates its carry-out (G3 high) and the upper propagates (every P high), so
    the upper slice's CI rises only once ADD has risen; with the lower slice not generating the
    upper one must keep every carry low."""
    vdd = corner.vdd
    period = PRECHARGE + EVALUATE
    lines = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"vadd add 0 {pwl([(0.0, 0), (PRECHARGE, 1), (period, 0), (period + PRECHARGE, 1)], vdd)}",
             # first evaluation: the lower G3 high; second: low
             f"vgen gen 0 {pwl([(0.0, 1), (period + 0.1, 0)], vdd)}"]
    lower = ["l1", "l2", "l3", "c4", "0", "0", "0", "0", "0", "0", "0", "gen", "0", "add", "vdd", "vss"]
    upper = ["u1", "u2", "u3", "uo", "vdd", "vdd", "vdd", "vdd", "0", "0", "0", "0", "c4", "add", "vdd", "vss"]
    lines += [f"xlower {' '.join(lower)} {CELL}", f"xupper {' '.join(upper)} {CELL}"]
    lines += [f"c{node} {node} 0 {LOAD:g}" for node in ("l1", "l2", "l3", "u1", "u2", "u3", "uo")]
    script = []
    for node in ("u1", "u2", "u3", "uo"):
        script += [f"meas tran first{node} find v({node}) at={period - 0.05:.4f}n",
                   f"meas tran second{node} max v({node}) from={period + PRECHARGE:.4f}n to={2 * period - 0.05:.4f}n",
                   f'echo "TEST first{node} $&first{node}"', f'echo "TEST second{node} $&second{node}"']
    script += [f"meas tran late trig v(add) val={vdd / 2:g} rise=1 targ v(uo) val={vdd / 2:g} rise=1",
               'echo "TEST late $&late"']
    values = run(tmp_path / corner.name, corner, lines, {"stop": 2 * period, "lines": script})
    for node in ("u1", "u2", "u3", "uo"):
        assert values[f"first{node}"] > 0.9 * vdd, (node, values)
        assert values[f"second{node}"] < 0.1 * vdd, (node, values)
    # The upper carry-out follows the lower slice's evaluation, within the evaluation window.
    assert 0 < values["late"] < EVALUATE - 0.05


# signoff's arcs items at ss that it judges against a sample of side states (review B14)

def liberty_table(corner, output, group, edge):
    """The ADD-to-output table of one kind (cell_rise, rise_transition, rise_power ...) from build/lib."""
    from liberty.parser import parse_liberty
    from tarc.corners import Corner as Named

    path = ROOT / "build" / "lib" / f"{Named(corner.name, corner.process, corner.vdd, corner.temp).library}.lib"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make lib first"
    cell = next(found for found in parse_liberty(path.read_text()).get_groups("cell") if found.args[0] == CELL)
    pin = next(found for found in cell.get_groups("pin") if found.args[0] == output)
    for parent in pin.get_groups(group):
        if str(parent["related_pin"]).strip('"') == "ADD":
            return parent.get_groups(edge)[0].get_array("values")
    raise AssertionError(f"no {group} {edge} from ADD to {output}")


def every_state(corner, output, points, rising=True, attempt=0):
    """The characteriser's own transients of ADD's edge in every legal state that moves output,
    at each (slew ns, load pF), with the static currents of every state; a separate run."""
    from tarc import cellspec
    from tarc.characterise import Plan, _point, state_key
    from tarc.spice import run as run_session
    from tarc.sweep import operating_points

    spec = cellspec.load(ROOT, CELL)
    arc = next(found for found in spec.arcs() if found.pin == "ADD" and found.output == output)
    plan = Plan(spec, corner, extracted(), ROOT / "build" / "test_dyn4" / corner.name)
    leakage = plan.session("leakage")
    leakage.states = list(spec.states())
    values, _ = operating_points(leakage, KIT)
    static = {state_key(leakage.states[index]): -entry["ivdd"] for index, entry in values.items()}
    found = {}
    for slew, load in points:
        session = plan.session(f"{'rise' if rising else 'fall'}_{slew:g}_{load:g}")
        for state in arc.positive:
            session.transients.append(plan.transient(("grid", "ADD", state_key(state), rising, (0, 0)), "ADD",
                                                     state, rising, slew, load, attempt))
        values, _ = run_session(session, KIT)
        for index, transient in enumerate(session.transients):
            point = _point(transient, values.get(index, {}), spec, corner)
            assert point is not None, f"ADD {'rise' if rising else 'fall'} in {transient.state} did not settle"
            found[(slew, load, state_key({k: v for k, v in transient.state.items() if k != "ADD"}))] = point
    return found, static


@pytest.mark.parametrize("column", [1, 2], ids=["23.4fF", "64.8fF"])
def test_add_to_c2_holds_the_slowest_of_every_legal_state_at_ss(column):
    """signoff's arcs check reports 332.6 and 495.4 ps as the slowest side state at these points, from
    a sample of states; the table must be the slowest of all 81 (CI and every P high)."""
    from tarc.characterise import LOADS, SLEWS

    corner = CORNERS[1]
    point = (SLEWS[0], LOADS[column])
    found, _ = every_state(corner, "C2", [point])
    slowest = max(found.values(), key=lambda entry: entry.delay["C2"])
    delay = liberty_table(corner, "C2", "timing", "cell_rise")[0][column]
    slew = liberty_table(corner, "C2", "timing", "rise_transition")[0][column]
    assert len(found) == 81
    assert abs(delay - slowest.delay["C2"]) <= max(0.05 * slowest.delay["C2"], 0.002), (delay, slowest.delay)
    greatest = max(entry.slew["C2"] for entry in found.values())
    assert abs(slew - greatest) <= max(0.05 * greatest, 0.002), (slew, greatest)


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending tarc:arcs:tarc_cc_dyn4/ss/energy/C1: one table "
                   "state's energy shared among the outputs that move is 0.72 to 1.54 times the VDD energy of the "
                   "other legal states")
def test_add_to_c1_energy_against_the_cycles_own_at_ss():
    """For every legal state in which ADD moves C1, the table's rise plus fall energy of every output
    that moves, summed, against the cycle's energy from VDD less leakage and the loads' CV2, within
    the factor of 1.35 that signoff allows. signoff's own figure also counts ADD's driver, whose
    charge the Liberty holds as ADD's capacitance."""
    from tarc.characterise import LOADS, SLEWS

    corner = CORNERS[1]
    point = (SLEWS[0], LOADS[0])
    rises, static = every_state(corner, "C1", [point])
    falls, _ = every_state(corner, "C1", [point], rising=False, attempt=2)
    table = {output: liberty_table(corner, output, "internal_power", "rise_power")[0][0]
             + liberty_table(corner, output, "internal_power", "fall_power")[0][0] for output in PORTS[:4]}
    ratios = []
    for key, rise in rises.items():
        fall = falls[key]
        cycle = sum(edge.energy(edge.moving[0], static[edge.final]) * len(edge.moving) for edge in (rise, fall))
        modelled = sum(table[output] for output in rise.moving)
        ratios.append((modelled / cycle, dict(key[2])))
    assert len(ratios) == 81
    low, high = min(ratios, key=lambda entry: entry[0]), max(ratios, key=lambda entry: entry[0])
    assert 1 / 1.35 <= low[0] and high[0] <= 1.35, (low, high)
