import os
import re
from pathlib import Path

import pytest

from tarc import TarcError, composite, sim
from tarc.cli import main
from tarc.corners import Corner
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


def plan(topology, operations, netlists, folder, loaded=None):
    return sim.Deck(label=f"{topology} tt random", topology=topology, corner=TT, ops="random", seed=1,
                    operations=[(0, 0, 0)] + operations, netlists=netlists, loaded=loaded,
                    models=_lib_lines(KIT, TT) + [".temp 25"], folder=folder, pdk_root=KIT)


# node table

def schematic_stand_in(cell):
    """A .subckt whose ports are every net labelled in the cell's schematic."""
    labels = sorted(set(re.findall(r"lab=(\w+)", (ROOT / "schem" / f"{cell}.sch").read_text())))
    return f".subckt {cell} {' '.join(labels)}\n.ends"


@pytest.mark.parametrize("topology", list(sim.CARRIES))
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
    assert ("vci_in ci_in 0 pwl(0 0 1e-08 0 1.005e-08 1.2 2e-08 1.2 2.005e-08 0 5e-08 0 5.005e-08 1.2 "
            "6e-08 1.2 6.005e-08 0 1e-07 0 1.0005e-07 1.2 1.1e-07 1.2 1.1005e-07 0 1.8e-07 0)") in lines
    assert "tran 1e-11 1.701e-07 0 2e-09" in lines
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

def test_kit_adder_on_the_kit_netlists(monkeypatch, tmp_path):
    """Two random operations through the kit adder, on the kit's own (not extracted) cell netlists
    so that the run needs nothing from build/. The node capacitances are stood in for here; the
    estimate's own test and tests/test_nodecap.py cover them."""
    monkeypatch.setattr(sim, "capacitances", lambda netlist, cell, ports, names, *rest: {name: 5e-15 for name in names})
    leaves = [f".include {KIT_CELLS}"]
    netlists = [hierarchy(name, tmp_path, leaves if index == 0 else [])
                for index, name in enumerate(("kit_add8", "sim_driver", "sim_load"))]
    result = sim.simulate(plan("kit", [(0x5A, 0x3C, 1), (0xFF, 0x01, 0)], netlists, tmp_path / "run"))
    assert 10 < result["energy_per_add_fj"] < 1000
    assert 0 < result["input_energy_fj"] < result["energy_per_add_fj"]
    assert 0.1 < result["add_time_ns"] < 5
    assert result["settling_ns"] < sim.PERIOD * 1e9 / 2
    assert len(result["nodes"]) == 16
    for row in result["nodes"]:
        assert abs(row["low_v"]) < 0.05 and abs(row["high_v"] - 1.2) < 0.05
    assert result["cpu_s"] > 0


def test_node_count_estimate_by_hand(monkeypatch, tmp_path):
    """0.5 moves per add on a 10 fF node with a full swing at 1.2 V is 0.5 * 10 * 1.2 * 1.2 / 2 = 3.6 fJ,
    and 1.0 move on a 4 fF node that swings 0.6 V is 1.0 * 4 * 1.2 * 0.6 / 2 = 1.44 fJ."""
    seen = {}

    def stand_in(netlist, cell, ports, names, corner, state, root, folder):
        seen.update(cell=cell, names=names, state=state)
        return {"xdut.xadd.xlow.c1": 10e-15, "S0": 4e-15}

    monkeypatch.setattr(sim, "capacitances", stand_in)
    result = {"nodes": [{"node": "xdut.xlow.c1", "per_add": 0.5, "low_v": 0.0, "high_v": 1.2},
                        {"node": "s0", "per_add": 1.0, "low_v": 0.3, "high_v": 0.9}]}
    total = sim.estimate(plan("mirror", [], [], tmp_path, loaded=tmp_path / "study.spice"), result)
    assert total == pytest.approx(3.6 + 1.44)
    assert seen["cell"] == "study_mirror" and seen["names"] == ["xdut.xadd.xlow.c1", "S0"]
    assert set(seen["state"].values()) == {0}
