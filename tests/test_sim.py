import os
import re
from pathlib import Path

import pytest

from tarc import TarcError, composite, liberty, sim
from tarc.cli import main
from tarc.corners import Corner
from tarc.block import TOPOLOGIES
from tarc.leak import TOPOLOGY_NETLISTS
from tarc.project import cells as library_cells
from tarc.spice import _lib_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
KIT_CELLS = Path(KIT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SOURCES = (TOPOLOGY_NETLISTS, composite.NETLISTS)


def hierarchy(name, tmp_path, leaves):
    """NAME's blocks from the committed netlists, after the lines that bring its leaf cells."""
    blocks = composite.blocks(ROOT, SOURCES)
    order = []
    composite._expand(name, blocks, order)
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f"* {name}"] + leaves + [blocks[block].text for block in order]) + "\n")
    return path


def plan(topology, operations, netlists, folder, loaded=None, ops="random"):
    operations = [vector for vector, _ in sim.PROPAGATE] if ops == sim.VECTORS else [(0, 0, 0)] + operations
    return sim.Deck(label=f"{topology} tt {ops}", topology=topology, corner=TT, ops=ops, seed=1,
                    operations=operations, netlists=netlists, loaded=loaded,
                    models=_lib_lines(KIT, TT) + [".temp 25"], folder=folder, pdk_root=KIT)


# node table

def schematic_stand_in(cell):
    """A .subckt whose ports are every net labelled in the cell's schematic."""
    labels = sorted(set(re.findall(r"lab=(\w+)", (ROOT / "schem" / f"{cell}.sch").read_text())))
    return f".subckt {cell} {' '.join(labels)}\n.ends"


@pytest.mark.parametrize("topology", [topology for topology in sim.CARRIES if topology in TOPOLOGIES])
def test_every_node_of_the_table_is_a_net_of_the_topology(topology, tmp_path):
    ours = [schematic_stand_in(cell) for cell in library_cells(ROOT)]
    netlist = hierarchy(f"{topology}_add8", tmp_path, ours)
    assert sim.missing_nodes(topology, netlist) == []
    assert len(sim.CARRIES[topology]) == 8


def test_a_misnamed_node_is_reported(tmp_path, monkeypatch):
    netlist = hierarchy("mirror_add8", tmp_path, [])
    monkeypatch.setitem(sim.CARRIES, "mirror", [("xdut.xlow.c9", False)] + sim.CARRIES["mirror"][1:])
    assert sim.missing_nodes("mirror", netlist) == ["xdut.xlow.c9"]


def test_node_levels_follow_the_chain_polarity():
    levels = sim.expected("ripple", (0xFF, 0x00, 1))
    assert levels["xdut.xlow.xslice.c1b"] == 0 and levels["xdut.xlow.xslice.c2"] == 1
    assert levels["xdut.xhigh.xslice.c4"] == 1
    assert [levels[f"s{bit}"] for bit in range(8)] == [0] * 8
    levels = sim.expected("manchester", (0x01, 0x01, 0))
    assert levels["xdut.xlow.xslice.n1"] == 1 and levels["xdut.xlow.xslice.n2"] == 0
    assert levels["xdut.xlow.xslice.n3"] == 1


# deck

def test_deck_of_two_operations(tmp_path):
    text = sim.deck(plan("kit", [(0x12, 0x34, 1), (0xFF, 0x01, 0)], ["kit_add8.spice"], tmp_path))
    lines = text.splitlines()
    assert lines[0] == "* tarc sim: kit_add8 at tt, 2 random operations"
    assert f"xdut {' '.join(sim.INPUTS + sim.OUTPUTS)} vdd vss kit_add8" in lines
    assert sim.INPUTS[-1] == "ci" and sim.OUTPUTS[-1] == "co"
    assert sum(line.startswith("xdrive_") for line in lines) == 17
    assert sum(line.startswith("xcopy_") for line in lines) == 17
    assert sum(line.startswith("xload_") for line in lines) == 9
    assert "vci_in ci_in 0 pwl(0 0 1e-08 0 1.005e-08 1.2 2e-08 1.2 2.005e-08 0 4e-08 0)" in lines
    assert "tran 1e-11 3.01e-08 0 2e-09" in lines
    assert "save i(vvdd) i(vvdrive) i(vvcopy)" in text
    assert "v(xdut.xlow.xadder.c1)" in text


def test_pwl_holds_each_state_for_a_period():
    states = [{"a0": 0}, {"a0": 1}, {"a0": 1}, {"a0": 0}]
    points = sim.pwl("a0", states, 1.0)
    assert [time for time, _ in points] == pytest.approx([0.0, 1e-8, 1.005e-8, 3e-8, 3.005e-8, 5e-8])
    assert [level for _, level in points] == [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]


# command line

@pytest.mark.parametrize("count", ["0", "201", "2.5", "-1"])
def test_n_outside_the_list_fails(count, capsys):
    assert main(["sim", "--corner", "tt", "--ops", "random", "--n", count]) == 1
    assert "--n takes a whole number from 1 to 200" in capsys.readouterr().err


def test_an_unknown_topology_fails(capsys):
    assert main(["sim", "nokit", "--corner", "tt", "--ops", "random", "--n", "2"]) == 1
    assert "not a topology: nokit" in capsys.readouterr().err


def test_an_unknown_list_fails(capsys):
    assert main(["sim", "--corner", "tt", "--ops", "biased", "--n", "2"]) == 1
    assert "--ops takes random or longcarry" in capsys.readouterr().err


# waveforms

def test_a_waveform_table_is_read():
    times, waves = sim.read_waves(CASES / "sim_waves_ok.txt", ["i(vvdd)", "v(s0)"], "case")
    assert times == [0.0, 1e-9, 2e-9]
    assert waves["v(s0)"] == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("name, message", [
    ("sim_waves_no_column.txt", "has no column v\\(s0\\)"),
    ("sim_waves_truncated.txt", "sim_waves_truncated.txt:4 is not a row of 3 finite numbers"),
    ("sim_waves_absent.txt", "ngspice wrote no sim_waves_absent.txt"),
])
def test_a_missing_or_garbled_table_fails(name, message):
    with pytest.raises(TarcError, match=message):
        sim.read_waves(CASES / name, ["i(vvdd)", "v(s0)"], "case")


# settle rule

def steps(levels, delay=0.0, period=1e-8):
    """A waveform holding each level for a period, with 50 ps moves a delay into each period."""
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:], start=1):
        times += [index * period + delay, index * period + delay + 50e-12]
        values += [values[-1], level]
    times.append(len(levels) * period)
    values.append(levels[-1])
    return times, values


@pytest.mark.parametrize("late, passes", [(0.1199, True), (0.1201, False)])
def test_a_node_must_end_within_a_tenth_of_its_swing(late, passes):
    times, values = steps([0.0, 1.2, late, 0.0])
    ends = [((index + 1) * 1e-8, level) for index, level in enumerate([0, 1, 0, 0])]
    if passes:
        assert sim.settled_levels("case", "n1", times, values, ends) == pytest.approx((0.0, 1.2))
    else:
        with pytest.raises(TarcError, match="n1 ends the window at 30 ns at 0.120 V.*not settled"):
            sim.settled_levels("case", "n1", times, values, ends)


def test_a_node_against_its_logic_fails():
    times, values = steps([0.0, 1.0, 1.2])
    ends = [(1e-8, 0), (2e-8, 1), (3e-8, 0)]
    with pytest.raises(TarcError, match="does not follow its logic"):
        sim.settled_levels("case", "n1", times, values, ends)


def test_a_node_that_never_ends_high_fails():
    times, values = steps([0.0, 0.0])
    with pytest.raises(TarcError, match="never ends a window high"):
        sim.settled_levels("case", "n1", times, values, [(1e-8, 0), (2e-8, 0)])


def test_a_list_takes_the_vectors_levels_where_it_never_ends_high():
    times, values = steps([0.0, 0.0])
    ends = [(1e-8, 0), (2e-8, 0)]
    prior = {0: (0.0, 0.01), 1: (1.19, 1.2)}
    assert sim.settled_levels("case", "n1", times, values, ends, prior) == pytest.approx((0.0, 1.2))


@pytest.mark.parametrize("high, passes", [(1.0801, True), (1.0799, False)])
def test_the_vectors_high_just_short_of_the_lists_fails(high, passes):
    times, values = steps([0.0, 1.2])
    ends = [(1e-8, 0), (2e-8, 1)]
    prior = {0: (0.0, 0.0), 1: (high, 1.2)}
    if passes:
        assert sim.settled_levels("case", "n1", times, values, ends, prior) == pytest.approx((0.0, 1.2))
    else:
        with pytest.raises(TarcError, match="n1 ends a window of the full-propagate vectors at 1.080 V"):
            sim.settled_levels("case", "n1", times, values, ends, prior)


# add time

def vector_waves(stuck=None):
    """Ideal waveforms of the full-propagate vectors, every output moving 1 ns after the inputs,
    except a stuck one, all resampled on one time scale."""
    states = [vector for vector, _ in sim.PROPAGATE]
    shapes = {}
    for net in sim.INPUTS:
        shapes[net] = steps([sim.inputs_of(state)[net] * 1.2 for state in states])
    for net in sim.OUTPUTS:
        shapes[net] = steps([sim.outputs_of(states[0] if net == stuck else state)[net] * 1.2 for state in states],
                            delay=1e-9)
    times = sorted({time for shape in shapes.values() for time in shape[0]})
    return times, {f"v({net})": [sim.study.at(*shape, time) for time in times] for net, shape in shapes.items()}


def test_add_time_from_the_first_moving_input_to_the_last_output():
    times, waves = vector_waves()
    delays = sim.add_times("case", times, waves, 1.2, 0)
    assert len(delays) == sum(timed for _, timed in sim.PROPAGATE)
    assert all(entry["delay_ns"] == pytest.approx(1.0, abs=0.01) for entry in delays)


def test_an_output_that_never_moves_fails():
    times, waves = vector_waves(stuck="co")
    with pytest.raises(TarcError, match="co never crosses 0.600 V in A=ff B=00 CI=0 to A=ff B=00 CI=1"):
        sim.add_times("case", times, waves, 1.2, 0)


# a real run

def test_kit_adder_on_the_kit_netlists(tmp_path):
    """Two random operations and the full-propagate vectors through the kit adder, on the kit's own
    (not extracted) cell netlists so that the run needs nothing from build/. The node capacitances
    are stood in for here; the estimate's own test and tests/test_nodecap.py cover them."""
    leaves = [f".include {KIT_CELLS}"]
    netlists = [hierarchy(name, tmp_path, leaves if index == 0 else [])
                for index, name in enumerate(("kit_add8", "sim_driver", "sim_load"))]
    own = plan("kit", [(0x5A, 0x3C, 1), (0xFF, 0x01, 0)], netlists, tmp_path / "run")
    vectors = sim.simulate(plan("kit", [], netlists, tmp_path / "vectors", ops=sim.VECTORS))
    assert len(vectors["add_times"]) == sum(timed for _, timed in sim.PROPAGATE)
    found = {sim.capacitance_name(node): 5e-15 for node in sim.nodes("kit")}
    result = sim.assemble(own, sim.simulate(own, vectors["bounds"]), vectors, found)
    assert 10 < result["energy_per_add_fj"] < 1000
    assert 0 < result["input_energy_fj"] < result["energy_per_add_fj"]
    assert 0.1 < result["add_time_ns"] < 5
    assert result["settling_ns"] < sim.PERIOD * 1e9 / 2
    assert len(result["nodes"]) == 16
    for row in result["nodes"]:
        assert abs(row["low_v"]) < 0.05 and abs(row["high_v"] - 1.2) < 0.05
    assert result["cpu_s"] > 0


def test_node_count_estimate_by_hand(tmp_path):
    """0.5 moves per add on a 10 fF node with a full swing at 1.2 V is 0.5 * 10 * 1.2 * 1.2 / 2 = 3.6 fJ,
    and 1.0 move on a 4 fF node that swings 0.6 V is 1.0 * 4 * 1.2 * 0.6 / 2 = 1.44 fJ."""
    result = {"nodes": [{"node": "xdut.xlow.c1", "per_add": 0.5, "low_v": 0.0, "high_v": 1.2},
                        {"node": "s0", "per_add": 1.0, "low_v": 0.3, "high_v": 0.9}]}
    found = {"xdut.xadd.xlow.c1": 10e-15, "S0": 4e-15}
    total = sim.estimate(plan("mirror", [], [], tmp_path, loaded=tmp_path / "study.spice"), result, found)
    assert total == pytest.approx(3.6 + 1.44)


@pytest.mark.parametrize("topology, ports", [("mirror", 28), ("dynamic", 29)])
def test_node_capacitances_of_every_node_with_every_input_low(monkeypatch, tmp_path, topology, ports):
    seen = {}

    def stand_in(netlist, cell, port_names, names, corner, state, root, folder):
        seen.update(cell=cell, ports=port_names, names=names, state=state)
        return {name: 1e-15 for name in names}

    monkeypatch.setattr(sim, "capacitances", stand_in)
    found, _ = sim.node_capacitances(plan(topology, [], [], tmp_path / "list", loaded=tmp_path / "study.spice"))
    assert seen["cell"] == f"study_{topology}" and len(seen["ports"]) == ports
    assert seen["names"] == [sim.capacitance_name(node) for node in sim.nodes(topology)] == list(found)
    assert set(seen["state"].values()) == {0} and ("ADD" in seen["state"]) == (topology == "dynamic")


# the dynamic adder's add time

RAMP = 50e-12


def events_to_wave(events, stop):
    """A waveform through (moment, level) events, each a 50 ps ramp from the level before."""
    times, values = [0.0], [events[0][1]]
    for moment, level in sorted(events[1:]):
        if level != values[-1]:
            times += [moment, moment + RAMP]
            values += [values[-1], level]
    times.append(stop)
    values.append(values[-1])
    return times, values


def dynamic_waves(states, pg, evaluation, precharge, late=None, stuck=None, vdd=1.2):
    """Ideal waveforms of the dynamic adder over windows of states: in window i the inputs and ADD's
    fall start at its start, P and G move pg[i] later, ADD rises half a period in, the carries and
    the sums that they change follow evaluation[i] after that, and every slice output starts to fall
    precharge[i] after the window's start. late moves P0 in that window after ADD rises; stuck keeps
    that output at its precharge level."""
    shapes = {}
    stop = len(states) * sim.PERIOD
    add = [(0.0, 0)]
    for index in range(len(states)):
        start = index * sim.PERIOD
        if index:
            add.append((start, 0))
        add.append((start + sim.PERIOD / 2, 1))
    shapes["add"] = add
    for net in sim.INPUTS:
        shapes[net] = [(index * sim.PERIOD, sim.inputs_of(state)[net]) for index, state in enumerate(states)]
    probes = sim.PROPAGATES["dynamic"]
    for node in probes:
        half, kind, bit = node.split(".")[1], node[-2], int(node[-1]) + (4 if ".xhigh." in node else 0)
        shapes[node] = []
        for index, (a, b, _) in enumerate(states):
            x, y = a >> bit & 1, b >> bit & 1
            moment = index * sim.PERIOD + (pg[index] if index else 0.0)
            if late == index and node == "xdut.xlow.p0":
                moment = index * sim.PERIOD + sim.PERIOD * 0.6
            shapes[node].append((moment, x ^ y if kind == "p" else x & y))
    for position, node in enumerate(sim.SLICE_OUTPUTS["dynamic"]):
        shapes[node] = []
        for index, state in enumerate(states):
            start = index * sim.PERIOD
            carries, _ = sim.logic(*state)
            shapes[node].append((start + (precharge[index] if index else 0.0), 0))
            if node != stuck:
                shapes[node].append((start + sim.PERIOD / 2 + evaluation[index], carries[position]))
    for bit in range(sim.BITS):
        net = f"s{bit}"
        shapes[net] = []
        for index, state in enumerate(states):
            start = index * sim.PERIOD
            a, b, carry_in = state
            carries, sums = sim.logic(*state)
            propagate = (a >> bit & 1) ^ (b >> bit & 1)
            shapes[net].append((start + (pg[index] if index else 0.0), propagate ^ (carry_in if bit == 0 else 0)))
            if net != stuck:
                shapes[net].append((start + sim.PERIOD / 2 + evaluation[index], sums[bit]))
    carries_out = [(index * sim.PERIOD + (precharge[index] if index else 0.0), 0) for index in range(len(states))]
    for index, state in enumerate(states):
        if "co" != stuck:
            carries_out.append((index * sim.PERIOD + sim.PERIOD / 2 + evaluation[index], sim.logic(*state)[0][-1]))
    shapes["co"] = carries_out
    waves = {name: events_to_wave([(moment, level * vdd) for moment, level in events], stop)
             for name, events in shapes.items()}
    times = sorted({time for shape in waves.values() for time in shape[0]})
    return times, {f"v({name})": [sim.study.at(*shape, time) for time in times] for name, shape in waves.items()}


STATES = [(0x00, 0x00, 0), (0xFF, 0x00, 1), (0x0F, 0xF1, 0), (0x00, 0x00, 0)]
NAMES = ["operation 0", "operation 1", "operation 2", "operation 3"]


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_clocked_add_time_takes_the_worst_of_each_part(first, second):
    pg = [0.0, first, second, 0.1e-9]
    evaluation = [0.0, second + 0.4e-9, first + 0.4e-9, 0.0]
    precharge = [0.0, 0.5e-9, 0.6e-9, 0.7e-9]
    times, waves = dynamic_waves(STATES, pg, evaluation, precharge)
    worst, rows = sim.clocked_times("case", "dynamic", times, waves, 1.2, STATES, NAMES)
    assert worst["operands"][0] == pytest.approx(0.3, abs=1e-6)
    assert worst["operands"][1] == ("operation 2" if second > first else "operation 1")
    assert worst["evaluation"][0] == pytest.approx(0.7, abs=1e-6)
    assert worst["evaluation"][1] == ("operation 1" if second > first else "operation 2")
    # a slice output reaches a tenth of VDD 40 ps into its ramp, 20 ps after ADD's 50 % point
    assert worst["precharge"] == (pytest.approx(0.72, abs=1e-6), "operation 3")
    assert [row["window"] for row in rows] == NAMES[1:]
    assert rows[-1]["evaluation_ns"] == 0.0


def clocked_figures(deck, pg, evaluation, precharge):
    """figures() of a dynamic deck on ideal waveforms, every window with the same three delays."""
    count = len(deck.operations)
    times, waves = dynamic_waves(deck.operations, [pg] * count, [evaluation] * count, [precharge] * count)
    waves["i(vvdd)"] = waves["i(vvdrive)"] = waves["i(vvcopy)"] = [0.0] * len(times)
    for node, _ in sim.CARRIES["dynamic"]:
        waves[f"v({node})"] = [1.2 - value for value in waves[f"v({sim.SLICE_OUTPUTS['dynamic'][0]})"]]
    return sim.figures(deck, times, waves)


@pytest.mark.parametrize("setup, used", [(-0.213, 0.0), (0.1, 0.1)])
@pytest.mark.parametrize("slower", ["list", "vectors"])
def test_the_clocked_sum_in_the_record(monkeypatch, tmp_path, setup, used, slower):
    """The record's add time is the worst operands part plus the setup, never below zero, plus the
    worst evaluation, over the list's windows and the vectors' alike."""
    monkeypatch.setattr(sim, "settled_levels", lambda *rest: (0.0, 1.2))
    own = plan("dynamic", [(0x5A, 0x3C, 1), (0x0F, 0xF1, 0)], [], tmp_path)
    vectors = plan("dynamic", [], [], tmp_path, ops=sim.VECTORS)
    for deck in (own, vectors):
        deck.setup = ("G3", setup)
    first, second = (0.35e-9, 0.6e-9), (0.25e-9, 0.7e-9)
    if slower == "vectors":
        first, second = second, first
    result = sim.add_time(own, clocked_figures(own, *first, 0.5e-9), clocked_figures(vectors, *second, 0.5e-9))
    assert result["add_time_ns"] == pytest.approx(0.35 + used + 0.7, abs=1e-6)
    parts = result["add_time_parts"]
    assert parts["setup_pin"] == "G3" and parts["setup_liberty_ns"] == setup
    assert parts["operands_window"].startswith("operation" if slower == "list" else "A=")
    assert parts["evaluation_window"].startswith("A=" if slower == "list" else "operation")
    assert result["precharge_ns"] == pytest.approx(0.52, abs=1e-6)


def test_p_or_g_moving_after_add_rises_fails():
    times, waves = dynamic_waves(STATES, [0.0, 0.2e-9, 0.2e-9, 0.2e-9], [0.0, 0.5e-9, 0.5e-9, 0.0],
                                 [0.0, 0.5e-9, 0.5e-9, 0.5e-9], late=2)
    with pytest.raises(TarcError, match="xdut.xlow.p0 crosses 0.600 V after ADD rises in operation 2"):
        sim.clocked_times("case", "dynamic", times, waves, 1.2, STATES, NAMES)


def test_an_output_that_never_evaluates_fails():
    times, waves = dynamic_waves(STATES, [0.0, 0.2e-9, 0.2e-9, 0.2e-9], [0.0, 0.5e-9, 0.5e-9, 0.0],
                                 [0.0, 0.5e-9, 0.5e-9, 0.5e-9], stuck="co")
    with pytest.raises(TarcError, match="co never crosses 0.600 V after ADD rises in operation 1"):
        sim.clocked_times("case", "dynamic", times, waves, 1.2, STATES, NAMES)


@pytest.mark.parametrize("precharge, passes", [(4.9e-9, True), (5.1e-9, False)])
def test_a_slice_output_must_precharge_before_add_rises(precharge, passes):
    times, waves = dynamic_waves(STATES, [0.0, 0.2e-9, 0.2e-9, 0.2e-9], [0.0, 0.5e-9, 0.5e-9, 0.0],
                                 [0.0, 0.5e-9, 0.5e-9, precharge])
    if passes:
        worst, _ = sim.clocked_times("case", "dynamic", times, waves, 1.2, STATES, NAMES)
        assert worst["precharge"][1] == "operation 3"
    else:
        with pytest.raises(TarcError, match="does not fall under 0.120 V before ADD rises in operation 3"):
            sim.clocked_times("case", "dynamic", times, waves, 1.2, STATES, NAMES)


def test_clock_low_from_each_start_and_high_from_each_middle():
    points = sim.clock_pwl(2, 1.2)
    assert [time for time, _ in points] == pytest.approx([0.0, 5e-9, 5.05e-9, 1e-8, 1.005e-8, 1.5e-8, 1.505e-8, 3e-8])
    assert [level for _, level in points] == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2]


def test_dynamic_deck_drives_add(tmp_path):
    text = sim.deck(plan("dynamic", [(0x12, 0x34, 1)], ["dynamic_add8.spice"], tmp_path))
    lines = text.splitlines()
    assert f"xdut {' '.join(sim.INPUTS)} add {' '.join(sim.OUTPUTS)} vdd vss dynamic_add8" in lines
    assert "xdrive_add add add_in vdrive vss sim_driver" in lines
    assert "xcopy_add add_copy add_in vcopy vss sim_driver" in lines
    assert "v(add)" in text and "v(xdut.xhigh.g3)" in text and "v(xdut.c4)" in text


def test_gated_deck_holds_en_high_outside_the_counted_supplies(tmp_path):
    text = sim.deck(plan("manchester_gated", [(0x12, 0x34, 1)], ["manchester_gated_add8.spice"], tmp_path))
    lines = text.splitlines()
    assert f"xdut {' '.join(sim.INPUTS)} en {' '.join(sim.OUTPUTS)} vdd vss manchester_gated_add8" in lines
    assert "ven en 0 1.2" in lines
    assert not any(line.startswith(("xdrive_en", "xcopy_en")) for line in lines)
    assert "v(xdut.xlow.xslice.n4)" in text


# the setup that ADD needs

LIBERTY = """library (case) {
  cell (tarc_case_dyn) {
    pin (P0) {
      direction : input;
      timing () { related_pin : "ADD"; timing_type : setup_rising; fall_constraint (scalar) { values ("%s"); } }
      timing () { related_pin : "ADD"; timing_type : hold_rising; fall_constraint (scalar) { values ("0.9"); } }
    }
    pin (G0) {
      direction : input;
      timing () { related_pin : "ADD"; timing_type : setup_rising; fall_constraint (scalar) { values ("%s"); } }
    }
  }
}
"""


@pytest.mark.parametrize("p0, g0", [("-0.20", "-0.25"), ("-0.25", "-0.20")])
def test_the_greatest_setup_is_taken(tmp_path, p0, g0):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY % (p0, g0))
    found = liberty.setups(path, "tarc_case_dyn", "ADD")
    assert found == {"P0": float(p0), "G0": float(g0)}
    assert max(found.items(), key=lambda entry: entry[1]) == (("P0", -0.2) if p0 == "-0.20" else ("G0", -0.2))


def test_a_cell_without_setup_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY.replace("setup_rising", "hold_rising") % ("0.1", "0.1"))
    with pytest.raises(TarcError, match="tarc_case_dyn has no setup to ADD rising"):
        liberty.setups(path, "tarc_case_dyn", "ADD")


def test_a_missing_cell_or_garbled_liberty_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY % ("0.1", "0.1"))
    with pytest.raises(TarcError, match="has no cell nokit_dyn"):
        liberty.setups(path, "nokit_dyn", "ADD")
    path.write_text((LIBERTY % ("0.1", "0.1"))[:200])
    with pytest.raises(TarcError, match="cannot be read"):
        liberty.setups(path, "tarc_case_dyn", "ADD")
    with pytest.raises(TarcError, match="is missing"):
        liberty.setups(tmp_path / "absent.lib", "tarc_case_dyn", "ADD")


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_jobs_under_one_fail(jobs, capsys):
    assert main(["sim", "--corner", "tt", "--ops", "random", "--n", "2", "--jobs", jobs]) == 1
    assert f"--jobs takes a positive number, not {jobs}" in capsys.readouterr().err


def test_a_record_names_its_run_and_reads_back_as_json(tmp_path):
    import json

    deck = plan("ripple", [(0x12, 0x34, 1), (0xFF, 0x01, 0)], [], tmp_path)
    found = json.loads(json.dumps(sim.record(deck, {"energy_per_add_fj": 100.0, "add_time_ns": 1.2}, "abc1234")))
    assert found["topology"] == "ripple" and found["cell"] == "ripple_add8" and found["corner"] == "tt"
    assert found["ops"] == "random" and found["operations"] == 2 and found["commit"] == "abc1234"
    assert found["period_ns"] == pytest.approx(10.0) and found["edge_ps"] == pytest.approx(50.0)
    assert found["energy_per_add_fj"] == 100.0
