import math
import os
from pathlib import Path

import pytest
from liberty.types import parse_boolean_function

from tarc import TarcError
from tarc import characterise as ch
from tarc.cellspec import CellSpec, structural_fanin
from tarc.corners import Corner
from tarc.netlist import parse

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")


def spec(name, inputs, functions, fanin=None):
    parsed = {output: parse_boolean_function(text) for output, text in functions.items()}
    if fanin is None:
        fanin = {output: {s.name for s in parsed[output].free_symbols} for output in parsed}
    outputs = list(functions)
    return CellSpec(name, inputs, outputs, parsed, dict(functions), outputs + inputs + ["VDD", "VSS"], 1.0, fanin)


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
    for load in (0.0234, 0.0648, 0.3):
        rc = 10e3 * (load + 0.010) * 1e-12 * 1e9
        assert at(table.rise["delay"], 0.0186, load) == pytest.approx(rc * math.log(2), rel=0.10)
        assert at(table.fall["delay"], 0.0186, load) == pytest.approx(rc * math.log(2), rel=0.10)
        assert at(table.rise["slew"], 0.0186, load) == pytest.approx(rc * math.log(4), rel=0.10)
    assert not table.positive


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
    fanin = structural_fanin(devices, {"A", "E"}, ["Y"])
    assert fanin == {"Y": {"A", "E"}}
    cell = spec("tarc_case_sidecap", ["A", "E"], {"Y": "A"}, fanin={"Y": {"A", "E"}})
    cell.ports = ports
    plan = ch.Plan(cell, TT, CASES / "tarc_case_sidecap.spice", tmp_path / "sidecap")
    ch.characterise([plan], KIT, workers=2)
    slow = plan.mid[("A", (("E", 1),), True)].delay["Y"]
    fast = plan.mid[("A", (("E", 0),), True)].delay["Y"]
    assert slow > 1.1 * fast
    assert plan.choice[("A", "Y", True, True)] == ((("E", 1),), True)
    assert plan.choice[("A", "Y", True, False)][0] == (("E", 1),)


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
        assert plan.choice[("A", "Y", True, True)] == (slowest, True)
        assert plan.choice[("A", "Y", True, False)] == (slowest, False)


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
