"""Precharged (clocked) cells: their arcs, legal states, sweeps, decks, setup and hold, and views,
on a one-bit domino gate of the kit's devices."""

import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.types import parse_boolean_function

from tarc import TarcError
from tarc import characterise as ch
from tarc import constraint, liberty, spice, sweep, verilog
from tarc.cellspec import CellSpec, clocked
from tarc.corners import Corner

from standin import EveryInput

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "tarc_case_domino.spice"
TT = Corner("tt", "tt", 1.2, 25)
SS = Corner("ss", "ss", 1.08, 125, "wcs", "wcs")
KIT = os.environ.get("PDK_ROOT", "")


def domino(late=("CI", "G"), constrained=("G",), legal=None):
    functions = {"C": "ADD&(G|CI)"}
    return CellSpec("tarc_case_domino", ["G", "CI", "ADD"], ["C"],
                    {key: parse_boolean_function(text) for key, text in functions.items()}, functions,
                    ["C", "G", "CI", "ADD", "VDD", "VSS"], 1.0, EveryInput(), clock="ADD", late=tuple(late),
                    constrained=tuple(constrained), legal=parse_boolean_function(legal) if legal else None)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    spec = domino()
    plan = ch.Plan(spec, TT, NETLIST, tmp_path_factory.mktemp("domino"))
    return spec, ch.characterise([plan], KIT, workers=2)[0]


# arcs and states

def test_the_clock_has_both_edges_and_late_inputs_rise_while_it_is_high():
    arcs = {arc.pin: arc for arc in domino().arcs()}
    assert not arcs["ADD"].rising and arcs["ADD"].positive and not arcs["ADD"].negative
    for pin in ("CI", "G"):
        assert arcs[pin].rising
        assert all(state["ADD"] == 1 for state in arcs[pin].positive) and not arcs[pin].negative


def test_an_input_neither_late_nor_clock_gets_no_arc():
    assert {arc.pin for arc in domino(late=("CI",)).arcs()} == {"ADD", "CI"}


@pytest.mark.parametrize("legal, count", [("!(G&CI)", 6), ("!(CI&G)", 6), (None, 8)])
def test_illegal_states_are_left_out(legal, count):
    spec = domino(legal=legal)
    states = list(spec.states())
    assert len(states) == count
    assert all(not (state["G"] and state["CI"]) for state in states) or legal is None
    for arc in spec.arcs():
        for state in arc.positive:
            assert spec.allowed({**state, arc.pin: 0}) and spec.allowed({**state, arc.pin: 1})


def project(tmp_path, cell, clocked_text):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "schem").mkdir()
    (tmp_path / "signoff" / "tarc.toml").write_text(f'[library]\ncells = ["tarc_case_domino"]\n{cell}')
    (tmp_path / "schem" / "clocked.toml").write_text(clocked_text)
    return tmp_path


@pytest.mark.parametrize("cell, table, message", [
    ("", '[tarc_case_domino]\nlate = ["CI"]\n', "needs precharge"),
    ('[[cell]]\nname = "tarc_case_domino"\nprecharge = "!CLK"\n', "", "needs precharge"),
    ('[[cell]]\nname = "tarc_case_domino"\nprecharge = "!ADD"\n', '[tarc_case_domino]\nlate = ["ADD"]\n',
     "late inputs ADD"),
    ('[[cell]]\nname = "tarc_case_domino"\nprecharge = "!ADD"\n', '[tarc_case_domino]\nconstrained = ["X"]\n',
     "constrained inputs X"),
    ('[[cell]]\nname = "tarc_case_domino"\nprecharge = "!ADD"\nlegal = "!(G&"\n', "", "legal cannot be read"),
])
def test_a_clocked_cell_described_wrongly_fails(tmp_path, cell, table, message):
    spec = domino(late=(), constrained=())
    spec.clock = ""
    with pytest.raises(TarcError, match=message):
        clocked(project(tmp_path, cell, table), spec)


def test_a_clocked_cell_is_read_from_signoff_and_its_own_table(tmp_path):
    spec = domino(late=(), constrained=())
    spec.clock = ""
    root = project(tmp_path, '[[cell]]\nname = "tarc_case_domino"\nprecharge = "!ADD"\nlegal = "!(G&CI)"\n',
                   '[tarc_case_domino]\nlate = ["CI", "G"]\nconstrained = ["G"]\n')
    clocked(root, spec)
    assert (spec.clock, spec.late, spec.constrained) == ("ADD", ("CI", "G"), ("G",))
    assert not spec.allowed({"G": 1, "CI": 1, "ADD": 0})


# sweeps and decks

@pytest.mark.parametrize("inputs", [["G", "CI", "ADD"], ["ADD", "CI", "G"]])
def test_every_evaluated_state_follows_its_own_precharge(inputs):
    session = spice.Session(label="case", cell="c", netlist=NETLIST, ports=[], inputs=inputs, outputs=[], corner=TT,
                            folder=Path("."), clock="ADD")
    states = [dict(zip(inputs, levels)) for levels in __import__("itertools").product((0, 1), repeat=3)]
    order = sorted(states, key=lambda state: sweep.place(state, session))
    for index, state in enumerate(order):
        if state["ADD"]:
            assert order[index - 1] == {**state, "ADD": 0}


def test_a_late_edge_comes_after_the_clock_has_evaluated(tmp_path):
    spec = domino()
    plan = ch.Plan(spec, TT, NETLIST, tmp_path)
    run = plan.transient(("grid", "CI", (), True, (0, 0)), "CI", {"G": 0, "ADD": 1}, True, 0.0186, 0.001, 0)
    assert run.prelude == pytest.approx(ch.stop_time(TT, 0.0, 0.001, 0) - ch.START)
    assert run.initial() == {"G": 0, "CI": 0, "ADD": 0}
    session = plan.session("grid")
    session.transients = [run]
    text = spice.deck(session, KIT)
    edge = (ch.START + spice.CLOCK_RAMP + run.prelude) * 1e-9
    assert f"alter @vadd[pwl] = [ 0 0 1e-10 0 2e-10 1.2 1 1.2 ]" in text
    assert f"alter @vci[pwl] = [ 0 0 {edge:.6g} 0" in text
    assert f"td={edge:.6g}" in text
    unclocked = plan.transient(("grid", "ADD", (), True, (0, 0)), "ADD", {"G": 1, "CI": 0}, True, 0.0186, 0.001, 0)
    assert unclocked.prelude == 0.0


# the characterised gate

def test_tables_of_a_clocked_gate(characterised):
    spec, result = characterised
    tables = {table.pin: table for table in result.tables}
    assert tables["ADD"].fall is not None and tables["CI"].fall is None and tables["G"].fall is None
    assert not result.misses
    # Evaluating through the foot is slower than a late input once the foot is on.
    row, column = ch.mid_index(result.slews)
    assert tables["ADD"].rise["delay"][row][column] > 0.05
    # With the clock high and both inputs low the keeper holds the node, so C stays low.
    assert ch.state_key({"G": 0, "CI": 0, "ADD": 1}) in result.leakage


def test_a_clocked_gates_liberty_and_model(characterised, tmp_path):
    spec, result = characterised
    result.constraints = [constraint.Constraint("G", "setup", "C", {"G": 1, "CI": 0, "ADD": 1}, -0.2),
                          constraint.Constraint("G", "hold", "C", {"G": 1, "CI": 0, "ADD": 1}, 0.25)]
    path = tmp_path / "case.lib"
    liberty.write(TT, [(spec, result)], path)
    text = path.read_text()
    assert "clock : true;" in text
    assert text.count("combinational_rise") == 2 and "setup_rising" in text and "hold_rising" in text
    assert re.search(r"fall_constraint \(scalar\) \{\s*values \( \\\s*\"-0.2", text)
    liberty.read(path)
    legal = domino(legal="!(G&CI)")
    model = verilog.model(legal, result, result)
    assert "assign C = ADD ? (int_legal ? int_C : 1'bx) : 1'b0;" in model


# setup and hold

def edge_run(folder, offset, kind, corner=TT):
    """One run of the setup or hold deck with the pin's edge at a fixed offset: the output's peak
    and final level."""
    spec = domino()
    plan = constraint.Plan(spec, corner, NETLIST, folder)
    item = constraint.Constraint("G", kind, "C", {"G": 1, "CI": 0, "ADD": 1})
    text = constraint.deck(plan, item, KIT)
    text = re.sub(r"let low = \S+", f"let low = {offset}", text)
    text = re.sub(r"let high = \S+", f"let high = {offset}", text)
    text = text.replace(f"while step < {constraint.STEPS}", "while step < 1")
    text = text.replace('echo "TARC 0 low $&low"', 'echo "TARC 0 peak $&peak"').replace(
        'echo "TARC 0 high $&high"', 'echo "TARC 0 final $&final"')
    log, _ = spice.ngspice(folder, text, KIT, "case")
    values = spice.parse(log)[0]
    return values["peak"], values["final"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_the_peak_is_watched_from_the_clocks_edge_on(kind):
    """A setup run fails on any output peak once the clock starts to rise, so the window opens
    where the clock's ramp starts, half a ramp before its 50 % point."""
    plan = constraint.Plan(domino(), TT, NETLIST, "unused")
    item = constraint.Constraint("G", kind, "C", {"G": 1, "CI": 0, "ADD": 1})
    text = constraint.deck(plan, item, KIT)
    ramp_start = float(re.search(r"^vadd add 0 pwl\(0 0 (\S+) 0 ", text, re.M).group(1))
    opens = float(re.search(r"meas tran peak max v\(c\) from=(\S+) ", text).group(1))
    assert opens == pytest.approx(ramp_start)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_and_hold_against_runs_on_either_side(tmp_path, kind):
    """The bisection's figure against separate runs 20 ps past it and 20 ps short of it."""
    spec = domino()
    plan = constraint.Plan(spec, TT, NETLIST, tmp_path)
    item = constraint.Constraint("G", kind, "C", {"G": 1, "CI": 0, "ADD": 1})
    value, _ = constraint.measure(plan, item, KIT)
    vdd = TT.vdd
    peak, final = edge_run(tmp_path / "past", value + 0.02, kind)
    short_peak, short_final = edge_run(tmp_path / "short", value - 0.02, kind)
    if kind == "setup":
        assert peak < 0.5 * vdd and final < 0.1 * vdd
        assert short_peak >= 0.5 * vdd or short_final >= 0.1 * vdd
    else:
        assert final > 0.9 * vdd and short_final <= 0.9 * vdd


@pytest.mark.parametrize("printed, message", [
    ("TARC 0 low -0.5\nTARC 0 high 0.2\n", "lies outside"),
    ("TARC 0 low 0.1\nTARC 0 high 1.5\n", "lies outside"),
    ("TARC 0 low 0.1\n", "printed no bracket"),
])
def test_a_bracket_that_never_closed_fails(monkeypatch, tmp_path, printed, message):
    monkeypatch.setattr(constraint, "ngspice", lambda *args: (printed, 0.0))
    plan = constraint.Plan(domino(), TT, NETLIST, tmp_path)
    item = constraint.Constraint("G", "setup", "C", {"G": 1, "CI": 0, "ADD": 1})
    with pytest.raises(TarcError, match=message):
        constraint.measure(plan, item, KIT)


def test_precharge_time_against_the_clocks_fall_arc(characterised, tmp_path):
    """The precharge time to a tenth of VDD lies past the ADD fall arc's 50 % delay at the same
    slew and load, and within that delay plus the fall slew's whole 80 to 20 % span again."""
    spec, result = characterised
    plan = constraint.Plan(spec, TT, NETLIST, tmp_path)
    value, state, _ = constraint.precharge(plan, KIT)
    assert state["ADD"] == 1 and spec.value("C", state) == 1
    table = next(table for table in result.tables if table.pin == "ADD")
    row, column = ch.mid_index(result.slews)
    delay, slew = table.fall["delay"][row][column], table.fall["slew"][row][column]
    assert delay < value < delay + slew


def test_tarc_leak_sweeps_a_clocked_cell_through_its_own_precharges():
    from tarc import leak
    legal = domino(legal="!(G&CI)")
    subject = leak.Subject("tarc_case_domino", "cell", NETLIST, "tarc_case_domino", legal.ports, legal.inputs,
                           legal.outputs, legal.inputs, legal.value, clock="ADD", legal=legal.allowed)
    states = leak.states_of(subject)
    assert len(states) == 6 and not any(state["G"] and state["CI"] for state in states)
    for index, state in enumerate(states):
        if state["ADD"]:
            assert states[index - 1] == {**state, "ADD": 0}
    assert leak.sweep_of(subject, 1.2, [], Path(".")).substeps == sweep.CLOCK_SUBSTEPS


def test_a_clocked_sweep_keeps_a_held_node_on_its_high_branch(tmp_path):
    """With G and CI low and ADD high the keeper alone holds the node, so C must read low in
    every evaluated state that does not discharge it, as it does after a real evaluation. This
    one-node gate stays on its branch even in single steps; tarc_cc_dyn4, whose keeper-held
    nodes did not, is guarded by tarc lib's logic check on every state."""
    from tarc import leak
    spec = domino()
    subject = leak.Subject("tarc_case_domino", "cell", NETLIST, "tarc_case_domino", spec.ports, spec.inputs,
                           spec.outputs, spec.inputs, spec.value, clock="ADD")
    models = spice._lib_lines(KIT, TT) + [".temp 25"]
    table = leak.run_tables([subject], TT.vdd, models, tmp_path, KIT, 1)["tarc_case_domino"]
    for state, row in zip(table.states, table.values):
        assert abs(row["v(c)"] - TT.vdd * spec.value("C", state)) < 0.1 * TT.vdd, state


# the clock's side states across the table (review B14)

@pytest.mark.parametrize("corner_slowest", [{"G": 1, "CI": 0}, {"G": 1, "CI": 1}])
def test_the_clock_also_takes_the_slowest_state_at_each_corner(corner_slowest):
    spec = domino()
    plan = ch.Plan(spec, TT, NETLIST, "unused")
    plan.arcs = [arc for arc in plan.arcs if arc.pin == "ADD"]
    states = plan.arcs[0].positive
    mid_slowest = {"G": 0, "CI": 1}
    for state in states:
        for rising in (True, False):
            key = ch.state_key(state)
            plan.mid[("ADD", key, rising)] = ch.Point(delay={"C": 2.0 if state == mid_slowest else 1.0})
            plan.corners[("ADD", key, rising)] = {
                point: ch.Point(delay={"C": 2.0 if state == corner_slowest and point == ch.CORNERS[0] else 1.0})
                for point in ch.CORNERS}
    plan.choose()
    for output_rises in (True, False):
        need = ("ADD", "C", output_rises)
        assert plan.choice[need][0] == ch.state_key(mid_slowest)
        assert [key for key, _ in plan.also[need]] == [ch.state_key(corner_slowest)]
    plan.start = lambda *unused: {}
    assert len(plan.second()) == 4     # two states, each with both edges


@pytest.mark.parametrize("swap", [False, True])
def test_each_point_takes_the_slowest_grid_and_the_greatest_slew(swap):
    first = {(0, 0): ch.Point(delay={"C": 1.0}, slew={"C": 0.3}), (0, 1): ch.Point(delay={"C": 2.0}, slew={"C": 0.2})}
    second = {(0, 0): ch.Point(delay={"C": 1.5}, slew={"C": 0.1}), (0, 1): ch.Point(delay={"C": 1.8}, slew={"C": 0.4})}
    grids = [second, first] if swap else [first, second]
    delay, slew, slowest = ch.fill(grids, "C", 1, 2)
    assert delay == [[1.5, 2.0]] and slew == [[0.3, 0.4]]
    assert slowest[0][0] is second[(0, 0)] and slowest[0][1] is first[(0, 1)]
