"""The characteriser's step-controlled table runs: their decks, their start solutions, and the
node voltages that the leakage sweep keeps for them."""

import os
from pathlib import Path

import pytest

from tarc import TarcError
from tarc import characterise as ch
from tarc import spice, sweep
from liberty.types import parse_boolean_function

from tarc.cellspec import CellSpec
from tarc.corners import Corner
from tarc.spice import Session, Transient

from standin import EveryInput

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
SS = Corner("ss", "ss", 1.08, 125)
KIT = os.environ.get("PDK_ROOT", "")
CHAIN = ["Y", "A", "B", "C", "D", "E", "VDD", "VSS"]


def session(tmp_path, transients=(), states=(), start=None):
    return Session(label="case", cell="tarc_case_chain", netlist=CASES / "tarc_case_chain.spice", ports=CHAIN,
                   inputs=["A", "B", "C", "D", "E"], outputs=["Y"], corner=TT, folder=tmp_path,
                   transients=list(transients), states=list(states), start=dict(start or {}))


def edge(state, print_step=0.04, coarse=False):
    return Transient(key=("grid",), pin="A", rising=True, state=state, slew=0.1, load=0.01, moving={"Y": True},
                     tstop=1.0, coarse=coarse, print_step=print_step)


LOW = {"A": 0, "B": 1, "C": 1, "D": 1, "E": 1}


def inverter_plan(tmp_path):
    cell = CellSpec("tarc_case_inv", ["A"], ["Y"], {"Y": parse_boolean_function("!A")}, {"Y": "!A"},
                    ["Y", "A", "VDD", "VSS"], 1.0, EveryInput())
    return ch.Plan(cell, TT, CASES / "tarc_case_inv.spice", tmp_path)


# decks

def test_a_table_deck_lets_the_truncation_error_set_the_step(tmp_path):
    text = spice.deck(session(tmp_path, [edge(LOW)]), KIT)
    assert spice.CONTROLLED in text
    assert "tran 4e-11 1e-09\n" in text
    # The level is read just inside the run's end, not a whole print step before it.
    assert "at=9.9996e-10" in text


def test_a_selection_deck_keeps_the_fixed_step(tmp_path):
    text = spice.deck(session(tmp_path, [edge(LOW, print_step=0.0, coarse=True)]), KIT)
    assert spice.CONTROLLED not in text
    assert "tran 1e-11 1e-09\n" in text


def test_fixed_and_controlled_runs_in_one_deck_fail(tmp_path):
    with pytest.raises(TarcError, match="one deck"):
        spice.deck(session(tmp_path, [edge(LOW), edge(LOW, print_step=0.0)]), KIT)


def test_the_start_solution_holds_every_node_but_the_driven_ones(tmp_path):
    start = {f"xdut.n{index}": 0.1 * index for index in range(8)} | {"a": 0.0, "vdd": 1.2, "y": 1.2}
    text = spice.deck(session(tmp_path, [edge(LOW), edge(LOW)], start=start), KIT)
    lines = [line for line in text.splitlines() if line.startswith((".ic", "+ "))]
    held = " ".join(lines)
    assert lines[0].startswith(".ic ") and len(lines) == 2
    assert "v(xdut.n7)=0.7" in held and "v(y)=1.2" in held
    assert "v(a)=" not in held and "v(vdd)=" not in held


@pytest.mark.parametrize("order", [0, 1])
def test_a_start_solution_under_two_states_fails_in_either_order(tmp_path, order):
    high = dict(LOW, B=0)
    runs = [edge(LOW), edge(high)] if order == 0 else [edge(high), edge(LOW)]
    with pytest.raises(TarcError, match="one input state"):
        spice.deck(session(tmp_path, runs, start={"xdut.y1": 1.2}), KIT)


def test_a_start_solution_beside_operating_points_fails(tmp_path):
    with pytest.raises(TarcError, match="one input state"):
        spice.deck(session(tmp_path, [edge(LOW)], states=[LOW], start={"xdut.y1": 1.2}), KIT)


# run lengths

def test_a_table_run_stops_after_half_the_settling_allowance():
    full = ch.stop_time(TT, 0.3294, 0.0648, 0, 0.2)
    half = ch.stop_time(TT, 0.3294, 0.0648, 0, 0.2, ch.TABLE_SETTLE)
    assert full - half == pytest.approx(0.5 * (0.5 + 20 * 0.0648))
    assert ch.stop_time(SS, 0.3294, 0.0648, 1, 0.2, 0.5) == pytest.approx(2 * (0.1 + 0.549 + 0.2 + 0.5 * 2 * 1.796))


def test_grid_runs_keep_the_full_runs_print_step_and_selection_runs_none(tmp_path):
    plan = inverter_plan(tmp_path)
    grid = plan.transient(("grid", "A", (), True, (4, 0)), "A", {}, True, 2.5074, 0.001, 0)
    mid = plan.transient(("mid", "A", (), True, 0), "A", {}, True, 0.3294, 0.0648, 0)
    assert grid.tstop == pytest.approx(ch.stop_time(TT, 2.5074, 0.001, 0, 0.0, 0.5))
    assert grid.print_step == pytest.approx(ch.stop_time(TT, 2.5074, 0.001, 0) / 50)
    assert mid.print_step == 0.0 and mid.coarse


def test_a_grid_without_its_operating_point_fails(tmp_path):
    plan = inverter_plan(tmp_path)
    plan.nodes[ch.state_key({"A": 1})] = {"y": 0.0}
    assert plan.start("A", (), False) == {"y": 0.0}
    with pytest.raises(TarcError, match="no operating point for state {'A': 0}"):
        plan.start("A", (), True)


# node voltages of the leakage sweep

RAW = """Title: * case
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(y)\tvoltage
\t2\tv(xdut.n1)\tvoltage
\t3\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t0.0
\t1.2
\t0.5
\t0.9
 1\t1.0
\t0.0
\t0.25
\t0.8
"""


def test_node_voltages_are_read_state_by_state():
    states = sweep.read_nodes(RAW, 2, ["Y"], "case")
    assert states == [{"y": 1.2, "xdut.n1": 0.5}, {"y": 0.0, "xdut.n1": 0.25}]


@pytest.mark.parametrize("text, message", [
    ("", "not a raw file"),
    (RAW.replace("No. Points: 2", "No. Points: 3"), "3 points"),
    (RAW[:-6], "hold 9 numbers, not 10"),
    (RAW.replace("\t0.25", "\t0.2x5"), "unreadable node voltage at point 1"),
    (RAW.replace(" 1\t1.0", " 2\t1.0"), "point 1 do not fit"),
    (RAW.replace("\t2\tv(xdut.n1)\tvoltage", "\t2\tv(xdut.n1)"), "unreadable variable"),
])
def test_missing_short_or_garbled_node_voltages_fail(text, message):
    with pytest.raises(TarcError, match=message):
        sweep.read_nodes(text, 2, ["Y"], "case")


def test_a_sweep_without_its_node_voltages_fails(monkeypatch, tmp_path):
    def fake(folder, text, root, label):
        (Path(folder) / sweep.ROWS).write_text("sweep i(vvdd) i(va) v(y)\n0 0 0 0\n")
        return "", 0.0

    monkeypatch.setattr(sweep, "session", fake)
    planned = sweep.Sweep("case", "case", CASES / "tarc_case_inv.spice", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"],
                          [{"A": 0}], 1.2, [], tmp_path, nodes=True)
    with pytest.raises(TarcError, match="no node voltages"):
        sweep.simulate(planned, KIT)


def test_chain_node_voltages_by_hand(tmp_path):
    """A and B high hold y1 low and n1 at VSS, so y2 is high and y3 is D's inverse: in every state."""
    states = [dict(LOW, A=1, D=0), dict(LOW, A=1, D=1), dict(LOW, A=0)]
    planned = session(tmp_path, states=states)
    values, _ = sweep.operating_points(planned, KIT)
    first, second, third = (values[index]["nodes"] for index in range(3))
    assert first["xdut.y1"] < 0.01 and first["xdut.n1"] < 0.01 and first["xdut.y2"] > 1.19
    assert first["xdut.y3"] > 1.19 and second["xdut.y3"] < 0.01
    assert third["xdut.y1"] > 1.19
    assert first["y"] == pytest.approx(values[0]["oy"])
