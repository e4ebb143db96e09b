import math
import os
from pathlib import Path

import pytest
from liberty.types import parse_boolean_function

from tarc import TarcError
from tarc import characterise as ch
from tarc.cellspec import CellSpec, Stages
from tarc.corners import Corner
from tarc.netlist import parse

from standin import EveryInput

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")


def spec(name, inputs, functions, stages=None):
    parsed = {output: parse_boolean_function(text) for output, text in functions.items()}
    outputs = list(functions)
    return CellSpec(name, inputs, outputs, parsed, dict(functions), outputs + inputs + ["VDD", "VSS"], 1.0,
                    stages or EveryInput())


def run(cell, tmp_path, corner=TT):
    plan = ch.Plan(cell, corner, CASES / f"{cell.name}.spice", tmp_path / cell.name)
    return ch.characterise([plan], KIT, workers=2)[0]


def at(table, slew, load):
    return table[ch.SLEWS.index(slew)][ch.LOADS.index(load)]


@pytest.fixture(scope="module")
def rcinv(tmp_path_factory):
    cell = spec("tarc_case_rcinv", ["A"], {"Y": "!A"})
    return run(cell, tmp_path_factory.mktemp("rcinv"))


def test_delay_and_slew_of_an_rc_inverter_by_hand(rcinv):
    # After the input's 50 % point one switch closes and R charges C: t50 = R C ln 2, t20-80 = R C ln 4.
    table = rcinv.tables[0]
    assert table.sense == "negative_unate"
    for load in (0.0234, 0.0648, 0.3):
        rc = 10e3 * (load + 0.010) * 1e-12 * 1e9
        assert at(table.rise["delay"], 0.0186, load) == pytest.approx(rc * math.log(2), rel=0.10)
        assert at(table.fall["delay"], 0.0186, load) == pytest.approx(rc * math.log(2), rel=0.10)
        assert at(table.rise["slew"], 0.0186, load) == pytest.approx(rc * math.log(4), rel=0.10)


def test_energy_of_an_rc_inverter_is_its_own_cv2(rcinv):
    # Rising: the supply gives (C_load + 10 fF) V^2, of which C_load V^2 is the load's; falling: nothing.
    table = rcinv.tables[0]
    own = 0.010 * 1.2 ** 2
    for load in (0.0234, 0.3):
        assert at(table.rise["energy"], 0.0186, load) == pytest.approx(own, rel=0.10)
        assert abs(at(table.fall["energy"], 0.0186, load)) < 0.1 * own


def test_leakage_of_an_rc_inverter_by_hand(rcinv):
    # One switch is off in each state: 1.2 V over 1e12 ohm.
    for value in rcinv.leakage.values():
        assert value == pytest.approx(1.2 ** 2 / 1e12 * 1e12, rel=0.05)


def test_switch_outside_the_logic_cone_is_a_side_state(tmp_path):
    ports, devices = parse(CASES / "tarc_case_sidecap.spice", "tarc_case_sidecap")
    stages = Stages(devices)
    assert stages.near("Y", ["A", "E"]) == {"A", "E"}
    cell = spec("tarc_case_sidecap", ["A", "E"], {"Y": "A"}, stages)
    cell.ports = ports
    plan = ch.Plan(cell, TT, CASES / "tarc_case_sidecap.spice", tmp_path / "sidecap")
    ch.characterise([plan], KIT, workers=2)
    slow = plan.mid[("A", (("E", 1),), True)].delay["Y"]
    fast = plan.mid[("A", (("E", 0),), True)].delay["Y"]
    assert slow > 1.1 * fast
    assert plan.choice[("A", "Y", True)] == ((("E", 1),), True)
    assert plan.choice[("A", "Y", False)][0] == (("E", 1),)


def test_far_inputs_are_held_and_near_ones_vary():
    # A's own stage gives B; Y's node stage gives E and the stage behind it D; C is two
    # stages from both ends, so it is held at the first level that lets A reach Y (1).
    ports, devices = parse(CASES / "tarc_case_chain.spice", "tarc_case_chain")
    inputs = ["A", "B", "C", "D", "E"]
    cell = spec("tarc_case_chain", inputs, {"Y": "!(!(!(!(A&B)&C)&D)&E)"}, Stages(devices))
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    assert arc.side == ["B", "D", "E"]
    states = arc.positive + arc.negative
    assert states and all(state["C"] == 1 for state in states)
    assert all(state["B"] == 1 and state["D"] == 1 and state["E"] == 1 for state in states)


def test_slowest_side_state_wins_in_either_order():
    # Y = A & (B | C): A sees three sensitising side states; the pick runs over two orders
    # of unequal delays, so the slowest must win whichever state comes first.
    cell = spec("tarc_case_and3", ["A", "B", "C"], {"Y": "A&(B|C)"})
    plan = ch.Plan(cell, TT, None, "unused")
    plan.arcs = [arc for arc in plan.arcs if arc.pin == "A"]
    states = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    for order in ((1.0, 2.0, 1.5), (2.0, 1.0, 1.5)):
        for key, delay in zip(states, order):
            for rising in (True, False):
                plan.mid[("A", key, rising)] = ch.Point(delay={"Y": delay})
        plan.choose()
        slowest = states[order.index(2.0)]
        assert plan.choice[("A", "Y", True)] == (slowest, True)
        assert plan.choice[("A", "Y", False)] == (slowest, False)


def test_missing_measure_stops_the_run(tmp_path):
    cell = spec("tarc_case_stuck", ["A"], {"Y": "A"})
    with pytest.raises(TarcError, match=r"tarc_case_stuck tt: A rising .* no complete measure"):
        run(cell, tmp_path)


def test_garbled_netlist_stops_the_run(tmp_path):
    cell = spec("tarc_case_garbled", ["A"], {"Y": "!A"})
    with pytest.raises(TarcError, match="tarc_case_garbled"):
        run(cell, tmp_path)


def test_axes_span_the_kits_range():
    slews, loads = ch.kit_axes(KIT, TT)
    ch.check_axes(ch.SLEWS, ch.LOADS, slews, loads)


@pytest.mark.parametrize("slews, loads", [
    (ch.SLEWS[:-1] + (2.5075,), ch.LOADS),
    (ch.SLEWS, ch.LOADS[:-1] + (0.3001,)),
    ((0.0185,) + ch.SLEWS[1:], ch.LOADS),
    (ch.SLEWS, (0.0009,) + ch.LOADS[1:]),
    (ch.SLEWS, (0.001, 0.0648, 0.0234, 0.18, 0.3)),
])
def test_axes_just_past_the_kits_range_fail(slews, loads):
    kit_slews, kit_loads = ch.kit_axes(KIT, TT)
    with pytest.raises(TarcError):
        ch.check_axes(slews, loads, kit_slews, kit_loads)


def two_output_plan(y1, y2):
    """Y1 = A & B and Y2 = A & B & C: A moves both at B = C = 1, and Y1 alone at C = 0."""
    cell = spec("tarc_case_two", ["A", "B", "C"], {"Y1": "A&B", "Y2": "A&B&C"})
    plan = ch.Plan(cell, TT, None, "unused")
    plan.arcs = [arc for arc in plan.arcs if arc.pin == "A"]
    for rising in (True, False):
        plan.mid[("A", (("B", 1), ("C", 0)), rising)] = ch.Point(delay={"Y1": y1})
        plan.mid[("A", (("B", 1), ("C", 1)), rising)] = ch.Point(delay={"Y1": y1, "Y2": y2})
    return plan


def test_one_grid_serves_arcs_within_the_share():
    plan = two_output_plan(1.0, 1.0)
    plan.choose()
    assert len({choice for choice in plan.choice.values()}) == 2      # one state, two edges


def test_slowest_state_of_each_arc_gets_its_own_grid_past_the_share():
    # Y1 = A & B sees B = 1 at any C; Y2 needs C = 1. Give Y1 a slower state at C = 0,
    # 2.1 % and then 1.9 % slower than the state at C = 1 that Y2 must use.
    for slower, grids in ((1.021, 4), (1.019, 2)):
        cell = spec("tarc_case_two", ["A", "B", "C"], {"Y1": "A&B", "Y2": "A&B&C"})
        plan = ch.Plan(cell, TT, None, "unused")
        plan.arcs = [arc for arc in plan.arcs if arc.pin == "A"]
        for arc in plan.arcs:
            if arc.output == "Y1":
                arc.positive = [{"B": 1, "C": 0}, {"B": 1, "C": 1}]
        for rising in (True, False):
            plan.mid[("A", (("B", 1), ("C", 0)), rising)] = ch.Point(delay={"Y1": slower})
            plan.mid[("A", (("B", 1), ("C", 1)), rising)] = ch.Point(delay={"Y1": 1.0, "Y2": 1.0})
        plan.choose()
        assert len(set(plan.choice.values())) == grids


def test_tables_shrink_just_past_the_budget(monkeypatch):
    for budget, slews in ((2 * 25, ch.SLEWS), (2 * 25 - 1, ch.SLEWS_SHORT)):
        monkeypatch.setattr(ch, "TABLE_RUNS", budget)
        plan = two_output_plan(1.0, 1.0)
        plan.choose()
        assert plan.slews == slews


def leakage_values(plan, levels):
    """One leakage session's measures, with the output at the given levels per state."""
    session = next(session for session in plan.first() if session.states)
    values = {}
    for index, level in enumerate(levels):
        values[index] = {"ivdd": -1e-12, "ia": 0.0, "oy": level}
    return session, values


@pytest.mark.parametrize("error, misses", [(0.119, 0), (0.121, 1)])
def test_an_output_just_past_its_settled_band_is_a_logic_miss(error, misses):
    # Y = !A at 1.2 V: Y must be within 0.12 V of 1.2 V at A = 0 and of 0 V at A = 1.
    cell = spec("tarc_case_rcinv", ["A"], {"Y": "!A"})
    plan = ch.Plan(cell, TT, CASES / "tarc_case_rcinv.spice", "unused")
    session, values = leakage_values(plan, [1.2, error])
    plan.take(session, values)
    assert len(plan.result.misses) == misses
    session, values = leakage_values(plan, [1.2 - error, 0.0])
    plan.take(session, values)
    assert len(plan.result.misses) == 2 * misses


def test_a_stuck_output_is_a_logic_miss_in_its_leakage_run(tmp_path):
    cell = spec("tarc_case_stuck", ["A"], {"Y": "A"})
    plan = ch.Plan(cell, TT, CASES / "tarc_case_stuck.spice", tmp_path / "stuck")
    leakage = [session for session in plan.first() if session.states]
    ch.run_stage([(plan, session) for session in leakage], KIT, 1)
    assert [(state, output) for state, output, _ in plan.result.misses] == [({"A": 1}, "Y")]


def test_a_working_inverter_has_no_logic_miss(rcinv):
    assert rcinv.misses == []


def test_a_leakage_run_without_the_output_level_fails():
    cell = spec("tarc_case_rcinv", ["A"], {"Y": "!A"})
    plan = ch.Plan(cell, TT, CASES / "tarc_case_rcinv.spice", "unused")
    session, values = leakage_values(plan, [1.2, 0.0])
    del values[1]["oy"]
    with pytest.raises(TarcError, match="no oy"):
        plan.take(session, values)


def test_a_kit_without_the_corners_liberty_fails(tmp_path):
    with pytest.raises(TarcError, match="no Liberty for corner tt"):
        ch.kit_axes(tmp_path / "nokit", TT)
    with pytest.raises(TarcError, match="no Liberty for corner ff"):
        ch.kit_axes(KIT, Corner("ff", "ff", 1.32, -40))


class OnlyNear(Stages):
    """The case's real stages, with S left out of the candidates so that it is held."""

    def near(self, output, inputs):
        return {"A"} & set(inputs)

    def own(self, pin, inputs):
        return set()


def tgload(swapped=False):
    ports, devices = parse(CASES / "tarc_case_tgload.spice", "tarc_case_tgload")
    if swapped:
        # The same gate on the other sense: it conducts with S low.
        for device in devices:
            if device["name"] in ("XMN3", "XMP3"):
                device["gate"] = {"S": "sb", "sb": "S"}[device["gate"]]
    return devices


def test_switch_level_levels_and_transmission_gates():
    stages = Stages(tgload())
    values = stages.levels({"A": 1, "S": 1})
    assert (values["n"], values["sb"], values["Y"], values["m"]) == (0, 0, 1, 0)
    # With the gate off, m is reached from no supply and stays unknown.
    assert stages.levels({"A": 1, "S": 0}).get("m") is None
    assert len(stages.transmission_gates()) == 1
    assert stages.gates_on({"A": 0, "S": 1}) == 1
    assert stages.gates_on({"A": 0, "S": 0}) == 0


@pytest.mark.parametrize("swapped, level", [(False, 1), (True, 0)])
def test_held_input_turns_the_transmission_gate_on_in_either_sense(swapped, level):
    cell = spec("tarc_case_tgload", ["A", "S"], {"Y": "A"}, OnlyNear(tgload(swapped)))
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    assert arc.side == []
    states = arc.positive + arc.negative
    assert states and all(state["S"] == level for state in states)


def test_without_transmission_gates_the_first_sensitising_level_is_held():
    ports, devices = parse(CASES / "tarc_case_sidecap.spice", "tarc_case_sidecap")

    class Held(Stages):
        def near(self, output, inputs):
            return {"A"}

        def own(self, pin, inputs):
            return set()

    cell = spec("tarc_case_sidecap", ["A", "E"], {"Y": "A"}, Held(devices))
    arc = next(arc for arc in cell.arcs() if arc.pin == "A")
    assert all(state["E"] == 0 for state in arc.positive + arc.negative)


class BitOne(Stages):
    """tarc_case_carry2's real stages, with bit 0 and CI left out of A1's candidates so that they
    are held and set the carry into bit 1."""

    def near(self, output, inputs):
        return {"A1", "B1"} & set(inputs)

    def own(self, pin, inputs):
        return set()


def carry2(stages_class=BitOne):
    _, devices = parse(CASES / "tarc_case_carry2.spice", "tarc_case_carry2")
    functions = {"CO": "A1&B1 | (A1|B1)&(A0&B0 | (A0|B0)&CI)"}
    return spec("tarc_case_carry2", ["A0", "B0", "A1", "B1", "CI"], functions, stages_class(devices))


def held_choices(arc):
    return sorted({(state["A0"], state["B0"], state["CI"]) for state in arc.positive + arc.negative})


def test_held_inputs_take_the_carry_into_the_inputs_bit_at_both_levels():
    cell = carry2()
    assert cell.stages.entering("A1", cell.inputs) == ["C1"]
    arc = next(arc for arc in cell.arcs() if arc.pin == "A1")
    assert arc.side == ["B1"]
    # The first held levels in counting order give C1 low; the first that give it high come next,
    # and no further choice gives C1 a level that these two do not.
    assert held_choices(arc) == [(0, 0, 0), (0, 1, 1)]
    levels = {cell.stages.levels(state)["C1"] for state in arc.positive + arc.negative}
    assert levels == {0, 1}
    # B1 high with C1 low and B1 low with C1 high: A1 moves CO in both, and only in those.
    assert sorted((state["B1"], cell.stages.levels(state)["C1"]) for state in arc.positive) == [(0, 1), (1, 0)]


def test_a_held_input_that_reaches_no_stage_of_the_input_is_held_once():
    # A0 to CO: A1 and B1 are held. The stage that A0 drives, bit 0's carry, has only inputs on
    # its gates, so no held choice brings a new level and only the first sensitising one is kept.
    class BitZero(Stages):
        def near(self, output, inputs):
            return {"B0", "CI"} & set(inputs)

        def own(self, pin, inputs):
            return set()

    cell = carry2(BitZero)
    arc = next(arc for arc in cell.arcs() if arc.pin == "A0")
    assert arc.side == ["B0", "CI"]
    assert {(state["A1"], state["B1"]) for state in arc.positive + arc.negative} == {(0, 1)}


def test_cpu_parts_add_up_to_the_cells_runs_and_time(rcinv):
    assert set(rcinv.parts) == {"leakage", "selection", "tables"}
    assert sum(runs for runs, _ in rcinv.parts.values()) == rcinv.runs
    assert sum(cpu for _, cpu in rcinv.parts.values()) == pytest.approx(rcinv.cpu)
    # Two leakage states, a rising and a falling selection run, and a 5 by 5 grid of each edge;
    # the slow RC of the large loads outlasts half the settling allowance, so some grid runs retry.
    assert rcinv.parts["leakage"][0] == 2 and rcinv.parts["selection"][0] == 2
    assert rcinv.parts["tables"][0] >= 50


# the pool's order

@pytest.mark.parametrize("sizes, order", [([1, 5, 3], [1, 2, 0]), ([5, 1, 3], [0, 2, 1]), ([2, 2, 7], [2, 0, 1])])
def test_the_longest_sessions_start_first(sizes, order):
    assert ch.longest_first(sizes) == order


class Counted:
    """Work for the pool that gives back its own run count."""

    def __init__(self, runs):
        self.runs = runs

    def call(self, pdk_root):
        return (self.runs, pdk_root)


def test_the_pool_gives_outputs_in_the_jobs_order():
    jobs = [(Counted(runs), "kit") for runs in (1, 9, 4, 6)]
    assert ch._pool(jobs, 2) == [(1, "kit"), (9, "kit"), (4, "kit"), (6, "kit")]


@pytest.mark.parametrize("slower", [0, 1])
def test_a_non_unate_arc_keeps_the_slower_state_of_each_sense(slower):
    """X = A xor B rises when A rises with B low and when A falls with B high; the grid of the
    sense that is slower at mid-table fills the table, and the other sense's joins it at every point."""
    cell = spec("tarc_case_xor2", ["A", "B"], {"X": "A^B"})
    plan = ch.Plan(cell, TT, None, "unused")
    plan.arcs = [arc for arc in plan.arcs if arc.pin == "A"]
    for level in (0, 1):
        for rising in (True, False):
            plan.mid[("A", (("B", level),), rising)] = ch.Point(delay={"X": 1.0 + 0.1 * (level == slower)})
    plan.choose()
    for output_rises in (True, False):
        need = ("A", "X", output_rises)
        chosen, also = plan.choice[need], plan.also[need]
        assert chosen[0] == (("B", slower),)
        assert [key for key, _ in also] == [(("B", 1 - slower),)]
        assert also[0][1] == (output_rises if slower == 1 else not output_rises)


def test_a_virtual_ground_splits_stages_as_a_rail_does():
    ports, devices = parse(CASES / "tarc_case_two_gated.spice", "tarc_case_two_gated")
    merged = Stages(devices)
    assert merged.find("Y") == merged.find("Z")
    stages = Stages(devices, rails=["VGND"])
    assert stages.find("Y") != stages.find("Z")
    assert stages.near("Y", ["A", "B", "EN"]) == {"A"}
    # the footer still sets VGND's level, and through it the outputs'
    on = stages.levels({"A": 1, "B": 0, "EN": 1})
    assert (on["VGND"], on["Y"], on["Z"]) == (0, 0, 1)
    assert "Y" not in stages.levels({"A": 1, "B": 0, "EN": 0})
