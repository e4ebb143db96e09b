"""The dynamic adder's add time of review S3 against one direct transient of the full-propagate case.

tarc sim sums the worst operands-to-P-and-G time, the setup that ADD needs and the worst ADD-to-output
time. Here the 8-bit adder goes from all zero to A = FF, B = 00, CI = 1, whose carry runs from CI
through every bit, with ADD rising exactly that operands time plus the setup after the operands.
This reads build/sim/tt/dynamic_random.json from the short study (make built runs after it)."""

import json
import os
from pathlib import Path

import pytest

from tarc import composite, sim
from tarc.corners import Corner
from tarc.leak import TOPOLOGY_NETLISTS
from tarc.project import cells as library_cells
from tarc.spice import _lib_lines, ngspice

ROOT = Path(__file__).resolve().parents[2]
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
BEFORE, AFTER = (0x00, 0x00, 0), (0xFF, 0x00, 1)
TOLERANCE = 0.10


def record():
    path = ROOT / "build" / "sim" / "tt" / "dynamic_random.json"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make study first"
    return json.loads(path.read_text())


def deck(add_rise):
    """Two windows: all zero, evaluated from 2.5 to 7.5 ns, then the full-propagate operands at 10 ns
    with ADD rising at add_rise (its 50 % point), straight from an ideal source. The precharge
    ends before the operands move, so the run times the sum's three parts and nothing else."""
    sources = (TOPOLOGY_NETLISTS, composite.NETLISTS)
    ours = library_cells(ROOT)
    netlists = [composite.netlist(ROOT, KIT, name, sources=sources, ours=ours)[0]
                for name in ("dynamic_add8", "sim_driver", "sim_load")]
    vdd, edge = TT.vdd, sim.EDGE
    lines = ["* dynamic adder, full propagate", *_lib_lines(KIT, TT), ".temp 25", *sim.OPTIONS]
    lines += [f".include {path}" for path in netlists]
    lines.append(f"xdut {' '.join(sim.INPUTS)} add {' '.join(sim.OUTPUTS)} vdd vss dynamic_add8")
    lines += [f"vvdd vdd 0 {vdd:g}", f"vvdrive vdrive 0 {vdd:g}", f"vvload vload 0 {vdd:g}", "vvss vss 0 0"]
    states = [sim.inputs_of(BEFORE), sim.inputs_of(AFTER)]
    for net in sim.INPUTS:
        points = " ".join(f"{time:.6g} {level:g}" for time, level in sim.pwl(net, states, vdd))
        lines += [f"v{net}_in {net}_in 0 pwl({points})", f"xdrive_{net} {net} {net}_in vdrive vss sim_driver"]
    start = add_rise - edge / 2
    quarter = sim.PERIOD / 4
    lines.append(f"vadd add 0 pwl(0 0 {quarter:.6g} 0 {quarter + edge:.6g} {vdd:g} "
                 f"{3 * quarter:.6g} {vdd:g} {3 * quarter + edge:.6g} 0 {start:.6g} 0 {start + edge:.6g} {vdd:g})")
    lines += [f"xload_{net} {net} vload vss sim_load" for net in sim.OUTPUTS]
    saved = " ".join(f"v({net})" for net in ["a0", "add"] + sim.OUTPUTS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran {edge / 5:.6g} {2 * sim.PERIOD:.6g} 0 20p", f"wrdata {sim.WAVES} {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v(a0)", "v(add)"] + [f"v({net})" for net in sim.OUTPUTS]


def run(folder, add_rise):
    text, names = deck(add_rise)
    ngspice(folder, text, KIT, "dynamic full propagate")
    return sim.read_waves(Path(folder) / sim.WAVES, names, "dynamic full propagate")


def test_summed_add_time_against_a_direct_transient(tmp_path):
    found = record()
    parts = found["add_time_parts"]
    half = TT.vdd / 2

    # the operands' 50 % point, which ADD's placement does not move
    times, waves = run(tmp_path / "first", 1.5 * sim.PERIOD)
    applied = sim.crossings(times, waves["v(a0)"], half, sim.PERIOD, 1.5 * sim.PERIOD)[0]

    add_rise = applied + (parts["operands_ns"] + parts["setup_ns"]) * 1e-9
    times, waves = run(tmp_path / "direct", add_rise)
    rise = sim.crossings(times, waves["v(add)"], half, 0.8 * sim.PERIOD, 2 * sim.PERIOD)[0]
    assert rise == pytest.approx(add_rise, abs=2e-12)
    moves = [moment for net in sim.OUTPUTS
             for moment in sim.crossings(times, waves[f"v({net})"], half, min(rise, applied), 2 * sim.PERIOD)]
    assert sim.crossings(times, waves["v(co)"], half, rise, 2 * sim.PERIOD), "CO never rises"
    last = max(moves)
    end = times[-1]
    levels = {net: sim.study.at(times, waves[f"v({net})"], end) for net in sim.OUTPUTS}
    assert all(levels[f"s{bit}"] < 0.1 * TT.vdd for bit in range(8)) and levels["co"] > 0.9 * TT.vdd, levels

    direct = (last - applied) * 1e9
    summed = found["add_time_ns"]
    assert summed == pytest.approx(parts["operands_ns"] + parts["setup_ns"] + parts["evaluation_ns"], abs=1e-9)
    assert abs(direct - summed) <= TOLERANCE * summed, (direct, summed, parts)
