import math
import os
from pathlib import Path

import pytest

from tarc import TarcError
from tarc import leak, sweep
from tarc.cli import main
from tarc.corners import Corner
from tarc.spice import _lib_lines, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
MODELS = _lib_lines(KIT, TT) + [".temp 25"]


def inverter(name, kind="cell", plain=""):
    """A case cell with input A and output Y; gated ones also have EN and VGND."""
    if kind == "gated":
        return leak.Subject(name, kind, CASES / f"{name}.spice", name, ["Y", "A", "EN", "VGND", "VDD", "VSS"],
                            ["EN", "A"], ["Y"], ["EN", "A"], lambda output, state: state["EN"] & (1 - state["A"]),
                            plain=plain or name.replace("_gated", ""))
    return leak.Subject(name, kind, CASES / f"{name}.spice", name, ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], ["A"],
                        lambda output, state: 1 - state["A"])


def tables(subjects, tmp_path):
    return leak.run_tables(subjects, TT.vdd, MODELS, tmp_path, KIT, 1)


# states

def test_gray_order_visits_every_state_once_one_flip_apart():
    states = leak.gray(["A", "B", "CI"])
    assert states[:4] == [{"A": 0, "B": 0, "CI": 0}, {"A": 0, "B": 0, "CI": 1},
                          {"A": 0, "B": 1, "CI": 1}, {"A": 0, "B": 1, "CI": 0}]
    assert len({tuple(state.values()) for state in states}) == 8
    for before, after in zip(states, states[1:]):
        assert sum(before[name] != after[name] for name in before) == 1
    assert [state["A"] for state in states] == [0] * 4 + [1] * 4


def test_walk_flips_one_input_at_a_time():
    states = leak.walk({"A": 0, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 1})
    assert states == [{"A": 0, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 1}]


def test_propagating_states_hold_a_xor_b_with_en_first():
    states = leak.propagating(["A0", "A1", "B0", "B1", "CI", "EN"])
    assert len(states) == 16
    assert all(state["A0"] != state["B0"] and state["A1"] != state["B1"] for state in states)
    assert [state["EN"] for state in states] == [0] * 8 + [1] * 8


# worst, least and the 8-bit composition

def test_worst_and_least_in_both_orders():
    assert leak.extremes([1.0, 3.0, 2.0]) == (1, 0)
    assert leak.extremes([2.0, 3.0, 1.0]) == (1, 2)


def slice_table():
    """Every 4-bit state at 1 nA, except three: X (CI = 1, carry-out 0) draws most, Y (carry-out 1) and
    Z (CI = 0, carry-out 0) next, and W (CI = 0) least."""
    states = leak.gray(leak.adder_inputs(4))
    zero = {name: 0 for name in leak.adder_inputs(4)}
    marked = {
        "X": ({**zero, "CI": 1}, 5.0),
        "Y": ({**{name: 1 for name in zero}, "CI": 0}, 4.0),
        "Z": (zero, 4.5),
        "W": ({**zero, "A3": 1}, 0.2),
    }
    currents = []
    for state in states:
        currents.append(next((current for marked_state, current in marked.values() if marked_state == state), 1.0))
    return states, currents, {name: entry[0] for name, entry in marked.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_composition_follows_the_carry_in_both_orders(reverse):
    states, currents, marked = slice_table()
    if reverse:
        states, currents = states[::-1], currents[::-1]
    worst, least = leak.compose(states, currents)
    # X twice would be 10 nA, but X's carry-out is 0, so the upper slice is the best state with CI = 0.
    assert worst == (9.5, marked["X"], marked["Z"])
    assert least[0] == pytest.approx(0.4)
    assert least[1] == marked["W"] and least[2] == marked["W"]
    joined = leak.join(marked["X"], marked["Z"])
    assert joined["CI"] == 1 and joined["A3"] == 0 and len(joined) == 17


@pytest.mark.parametrize("reverse", [False, True])
def test_clocked_composition_keeps_add_shared_in_both_orders(reverse):
    """With ADD low the lower carry-out is 0, so even a lower state that carries with ADD high
    takes an upper state with CI = 0; the two slices never differ in ADD."""
    inputs = leak.adder_inputs(4) + ["ADD"]
    states = leak.gray(inputs)
    zero = {name: 0 for name in inputs}
    carrying = {**{name: 1 for name in leak.adder_inputs(4)}, "ADD": 0}
    # T would be P's upper state if P carried; Q with S is the most that ADD high gives
    marked = {"P": (carrying, 6.0), "Q": ({**zero, "CI": 1, "ADD": 1}, 5.0), "R": (zero, 3.0),
              "S": ({**zero, "ADD": 1}, 2.5), "T": ({**zero, "CI": 1}, 3.5)}
    currents = [next((current for state_, current in marked.values() if state_ == state), 1.0) for state in states]
    if reverse:
        states, currents = states[::-1], currents[::-1]
    carry = lambda state: leak.clocked_adder(state, 4)["CO"]
    worst, _ = leak.compose(states, currents, carry=carry)
    assert worst == (9.0, marked["P"][0], marked["R"][0])
    joined = leak.join(worst[1], worst[2])
    assert joined["ADD"] == 0 and len(joined) == 18


def test_a_precharged_adder_keeps_ci_on_s0():
    state = {"A0": 1, "A1": 1, "A2": 0, "A3": 1, "B0": 1, "B1": 0, "B2": 0, "B3": 1, "CI": 1, "ADD": 0}
    assert leak.clocked_adder(state, 4) == {"S0": 1, "S1": 1, "S2": 0, "S3": 0, "CO": 0}
    assert leak.clocked_adder({**state, "ADD": 1}, 4) == {"S0": 1, "S1": 0, "S2": 1, "S3": 0, "CO": 1}


@pytest.mark.parametrize("start_add, end_add", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_a_clocked_walk_flips_inputs_only_while_add_is_low(start_add, end_add):
    start = {"A0": 1, "B0": 0, "CI": 1, "ADD": start_add}
    end = {"A0": 0, "B0": 1, "CI": 0, "ADD": end_add}
    states, first, last = leak.clocked_walk(start, end)
    assert states[first] == start and states[last] == end and last == len(states) - 1
    for before, after in zip(states, states[1:]):
        flipped = [name for name in before if before[name] != after[name]]
        assert len(flipped) == 1
        assert flipped == ["ADD"] or (before["ADD"] == 0 and after["ADD"] == 0)


def test_adder_sums_and_carry():
    state = {"A0": 1, "A1": 1, "A2": 0, "A3": 1, "B0": 1, "B1": 0, "B2": 0, "B3": 1, "CI": 1}
    # 0b1011 + 0b1001 + 1 = 0b10101
    assert leak.adder(state, 4) == {"S0": 1, "S1": 0, "S2": 1, "S3": 0, "CO": 1}


def test_direct_8_bit_just_past_the_composed_band_fails():
    near = {"worst": {"state": "v", "composed_na": 10.0, "direct_na": 10.0 * (1 + leak.COMPOSED) * 0.999}}
    assert leak.composition_failures("kit", "tt", near) == []
    far = {"worst": {"state": "v", "composed_na": 10.0, "direct_na": 10.0 * (1 + leak.COMPOSED) * 1.001}}
    assert "kit 8-bit tt v" in leak.composition_failures("kit", "tt", far)[0]


# limits, read from the specification

def test_footer_off_current_just_past_each_corner_limit():
    rows = leak.spec_rows(ROOT)
    for corner in ("tt", "ss"):
        limit = leak.limits(rows, "footer.ioff_na", corner)[0]["max"]
        assert leak.footer_failures("tarc_sleep_ft_x4", corner, "EN0VGND1", limit * 0.999, rows) == []
        failures = leak.footer_failures("tarc_sleep_ft_x4", corner, "EN0VGND1", limit * 1.001, rows)
        assert len(failures) == 1 and failures[0].startswith(f"tarc_sleep_ft_x4 {corner} EN0VGND1:")


def test_a_corner_without_a_row_fails():
    with pytest.raises(TarcError, match="no row for footer.ioff_na at corner nokit"):
        leak.footer_failures("tarc_sleep_ft_x4", "nokit", "EN0VGND1", 0.1, leak.spec_rows(ROOT))


def test_standby_share_just_past_the_limit():
    rows = leak.spec_rows(ROOT)
    limit = leak.limits(rows, "gating.leak_ratio", "tt")[0]["max"]
    states = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]
    levels = [{"Y": 0.0}, {"Y": 0.0}]
    under = leak.gated_failures("g", "tt", 1.2, states, [1e-10, limit * 0.999e-9], levels, 1e-9, rows)
    assert under == []
    over = leak.gated_failures("g", "tt", 1.2, states, [1e-10, limit * 1.001e-9], levels, 1e-9, rows)
    assert len(over) == 1 and over[0].startswith("g tt EN0A1: standby share")


def test_a_standby_share_that_signoff_pending_lists_is_printed_and_not_failed(capsys):
    rows = leak.spec_rows(ROOT)
    limit = leak.limits(rows, "gating.leak_ratio", "tt")[0]
    states = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]
    levels = [{"Y": 0.0}, {"Y": 0.0}]
    currents = [1e-10, limit["max"] * 1.5e-9]
    listed = {f"tarc:spec:{limit['name']}"}
    assert leak.gated_failures("g", "tt", 1.2, states, currents, levels, 1e-9, rows, listed=listed) == []
    assert "standby share 0.375" in capsys.readouterr().out
    assert len(leak.gated_failures("g", "tt", 1.2, states, currents, levels, 1e-9, rows, listed={"other"})) == 1


def test_a_virtual_ground_just_under_half_vdd_in_standby_fails():
    rows = leak.spec_rows(ROOT)
    states = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]
    levels = [{"Y": 0.0}, {"Y": 0.0}]
    high = [{"VGND": 0.601, "VGND1": 1.0}, {"VGND": 1.0, "VGND1": 0.601}]
    assert leak.gated_failures("g", "tt", 1.2, states, [1e-10, 1e-10], levels, 1e-9, rows, high) == []
    low = [{"VGND": 0.599, "VGND1": 1.0}, {"VGND": 1.0, "VGND1": 0.01}]
    failures = leak.gated_failures("g", "tt", 1.2, states, [1e-10, 1e-10], levels, 1e-9, rows, low)
    assert [failure.split(" in standby")[0] for failure in failures] == [
        "g tt EN0A0: VGND at 0.599 V", "g tt EN0A1: VGND1 at 0.010 V"]


def test_standby_output_just_past_a_tenth_of_vdd_from_a_rail():
    rows = leak.spec_rows(ROOT)
    states = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]
    near = [{"Y": 0.12 * 0.999}, {"Y": 1.2 - 0.12 * 0.999}]
    assert leak.gated_failures("g", "tt", 1.2, states, [1e-10, 1e-10], near, 1e-9, rows) == []
    far = [{"Y": 0.12 * 1.001}, {"Y": 1.2 - 0.12 * 1.001}]
    failures = leak.gated_failures("g", "tt", 1.2, states, [1e-10, 1e-10], far, 1e-9, rows)
    assert [failure.split(":")[0] for failure in failures] == ["g tt EN0A0", "g tt EN0A1"]


# the transient's settle rule

def test_settle_rule_at_five_percent():
    assert leak.settled(1.0499, 1.0) and leak.settled(0.9501, 1.0)
    assert not leak.settled(1.0501, 1.0) and not leak.settled(0.9499, 1.0)


def trace(tau, step):
    """A tail current of 1 nA plus a decay that starts step above it, sampled as a run of length end reads it."""
    current = lambda time: 1e-9 * (1 + step * math.exp(-time / tau))
    return lambda end: (current(end / 10), current(end))


def test_settle_runs_until_the_last_decade_is_flat():
    tried = leak.settle(trace(10e-6, 10.0))
    assert [entry[0] for entry in tried] == [10e-6, 100e-6, 1e-3]
    assert leak.settled(*tried[-1][1:])
    assert len(leak.settle(trace(1e-7, 10.0))) == 1


def test_a_tail_that_never_settles_stops_after_four_runs():
    tried = leak.settle(lambda end: (2e-9, 1e-9))
    assert len(tried) == 4 and not leak.settled(*tried[-1][1:])


def test_a_tail_just_past_five_percent_is_not_settled():
    tried = leak.settle(lambda end: (1.0501e-9, 1e-9) if end < 1e-3 else (1.0499e-9, 1e-9))
    assert [entry[0] for entry in tried] == [10e-6, 100e-6, 1e-3]


# results that are missing or garbled

NAMES = ["i(vvdd)", "i(va)", "v(y)"]
STATES = [{"A": 0}, {"A": 1}]


def test_rows_are_read():
    text = " v-sweep i(vvdd) i(va) v(y)\n 0 -1e-11 2e-12 1.2\n 1 -2e-11 -3e-12 1e-7\n"
    rows = leak.read_rows(text, NAMES, STATES, "case")
    assert rows[1] == {"i(vvdd)": -2e-11, "i(va)": -3e-12, "v(y)": 1e-7}
    assert leak.supply(rows[1], STATES[1], ["A"]) == pytest.approx(2.3e-11)
    assert leak.supply(rows[0], STATES[0], ["A"]) == pytest.approx(1e-11)


@pytest.mark.parametrize("text, message", [
    (" v-sweep i(vvdd) i(va) v(y)\n 0 -1e-11 2e-12 1.2\n", "1 operating points for 2 states; none for A1"),
    (" v-sweep i(vvdd) i(va) v(y)\n 0 -1e-11 2e-12 1.2\n 1 nan 2e-12 1.2\n", "state A1 has no finite result"),
    (" v-sweep i(vvdd) i(va) v(y)\n 0 -1e-11 2e-12 1.2\n 1 -1e-11 x 1.2\n", "unreadable"),
    (" v-sweep i(vvdd) i(va) v(y)\n 0 -1e-11 2e-12 1.2\n 1 -1e-11 1.2\n", "does not fit"),
    (" v-sweep i(vvdd) v(y)\n 0 -1e-11 1.2\n 1 -1e-11 1.2\n", "columns are not"),
    ("", "columns are not"),
])
def test_missing_or_garbled_rows_fail(text, message):
    with pytest.raises(TarcError, match=message.replace("(", r"\(")):
        leak.read_rows(text, NAMES, STATES, "case")


def test_a_run_without_rows_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "session", lambda folder, text, root, label: ("", 0.0))
    planned = leak.sweep_of(inverter("tarc_case_inv"), 1.2, MODELS, tmp_path)
    with pytest.raises(TarcError, match="tarc_case_inv: ngspice wrote no operating points"):
        leak.simulate(planned, KIT)


def test_a_run_without_an_operating_point_fails(tmp_path):
    with pytest.raises(TarcError, match="tarc_case_unsolvable: ngspice reported 'simulation"):
        tables([inverter("tarc_case_unsolvable")], tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(TarcError, match="tarc_case_garbled: ngspice"):
        tables([inverter("tarc_case_garbled")], tmp_path)


# simulated cases

def test_inverter_leakage_against_the_lone_devices(tmp_path):
    table = tables([inverter("tarc_case_inv")], tmp_path)["tarc_case_inv"]
    low = table.currents[table.states.index({"A": 0})]

    # With A low the off NMOS holds VDD across drain and source, and the on PMOS holds VDD across
    # its gate oxide, so the supply feeds both: the NMOS drain at Vgs = 0, Vds = VDD, and the PMOS
    # with its gate at 0 and everything else at VDD.
    deck = MODELS + [
        "vd drain 0 1.2", "XN drain 0 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "vs supply 0 1.2", "XP supply 0 supply supply sg13_lv_pmos w=1.12u l=0.13u",
        ".control", "op", "let n = -i(vd)", "let p = -i(vs)",
        'echo "TARC 0 n $&n"', 'echo "TARC 0 p $&p"', "quit", ".endc", ".end"]
    log, _ = leak.session(tmp_path / "lone", "* lone devices\n" + "\n".join(deck) + "\n", KIT, "lone devices")
    lone = parse(log)[0]
    assert lone["n"] > 0 and lone["p"] > 0
    assert low == pytest.approx(lone["n"] + lone["p"], rel=0.25)
    assert table.currents[table.states.index({"A": 1})] > 0


def footer(name):
    return leak.Subject(name, "footer", CASES / f"{name}.spice", name, ["VGND", "EN", "VDD", "VSS"], ["EN"], [],
                        ["EN", "VGND"])


def test_footer_off_current_in_standby(tmp_path):
    found = tables([footer("tarc_case_footer"), footer("tarc_case_footer_on")], tmp_path)
    for table in found.values():
        table.summary = leak.summarise(table)
    summary = found["tarc_case_footer"].summary
    assert summary["ioff_state"] == "EN0VGND1"
    assert 0 < summary["ioff_na"] <= summary["groups"]["standby"]["worst"]["current_na"]
    failures = leak.check_tables(found, "tt", 1.2, leak.spec_rows(ROOT))
    assert len(failures) == 1
    assert failures[0].startswith("tarc_case_footer_on tt EN0VGND1: footer off current")


def test_gated_cells_with_and_without_isolation(tmp_path):
    subjects = [inverter("tarc_case_load"), inverter("tarc_case_load_gated", "gated"),
                inverter("tarc_case_leaky_gated", "gated", plain="tarc_case_load")]
    found = tables(subjects, tmp_path)
    for table in found.values():
        table.summary = leak.summarise(table)
    plain = found["tarc_case_load"].summary["groups"]["all"]
    assert plain["worst"]["current_na"] == pytest.approx(12.0, rel=0.05)
    gated = found["tarc_case_load_gated"].summary["groups"]
    assert gated["standby"]["worst"]["current_na"] < 0.1 * plain["worst"]["current_na"]
    assert gated["standby"]["settled"]["Y"]["high_at_0_v"] < 0.01
    failures = leak.check_tables(found, "tt", 1.2, leak.spec_rows(ROOT))
    assert len(failures) == 1
    assert failures[0].startswith("tarc_case_leaky_gated tt EN0A1: Y at 0.")


def test_transient_tail_of_a_gated_case(tmp_path):
    subject = inverter("tarc_case_load_gated", "gated")
    result = leak.cross_check(subject.cell, subject.netlist, subject.ports, ["A", "EN"], 1.2, MODELS, tmp_path, KIT)
    assert result["edge"] == "EN" and result["state"].startswith("A") and "EN0" in result["state"]
    assert result["before"] == result["state"].replace("EN0", "EN1")
    assert 0.8 < result["ratio"] < 1.25
    assert result["end_s"] == 10e-6 and result["runs"] == 2


# the command

def test_states_other_than_all_fail(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["leak", "--states", "worst", "--corner", "tt"]) == 1
    assert "--states takes only all" in capsys.readouterr().err


def test_a_cell_without_its_extraction_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tarc.toml").write_text(
        '[library]\ncells = ["tarc_lost_x1"]\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    monkeypatch.chdir(tmp_path)
    assert main(["leak", "--states", "all", "--corner", "tt", "tarc_lost_x1"]) == 1
    assert "tarc_lost_x1: build/extracted/tarc_lost_x1.spice is missing" in capsys.readouterr().err


def test_an_unknown_name_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["leak", "--states", "all", "--corner", "tt", "nokit"]) == 1
    assert "neither a cell nor a topology: nokit" in capsys.readouterr().err


def test_the_bench_needs_signoff_environment():
    with pytest.raises(TarcError, match="SIGNOFF_HEADER is not set"):
        leak.bench({}, ROOT)


def test_rank_is_the_place_in_the_gray_sequence():
    inputs = ["A", "B", "C"]
    for index, state in enumerate(sweep.gray(inputs)):
        assert sweep.rank(state, inputs) == index


def test_operating_points_come_back_in_the_session_order(monkeypatch, tmp_path):
    """The characteriser's states run in Gray order, and each result goes back to its own state."""
    from tarc.spice import Session

    def fake(planned, root):
        rows = [{"i(vvdd)": -float(state["A"] * 2 + state["B"]), "i(va)": 0.0, "i(vb)": 0.0, "v(y)": 0.0,
                 "nodes": {"xdut.n1": float(state["A"] * 2 + state["B"])}} for state in planned.states]
        return rows, 0.0

    monkeypatch.setattr(sweep, "simulate", fake)
    states = [{"A": 1, "B": 1}, {"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}]
    session = Session(label="case", cell="case", netlist=tmp_path / "case.spice", ports=["Y", "A", "B", "VDD", "VSS"],
                      inputs=["A", "B"], outputs=["Y"], corner=TT, folder=tmp_path, states=states)
    values, _ = sweep.operating_points(session, KIT)
    assert [-values[index]["ivdd"] for index in range(len(states))] == [3.0, 0.0, 2.0, 1.0]
    assert [values[index]["nodes"]["xdut.n1"] for index in range(len(states))] == [3.0, 0.0, 2.0, 1.0]


# a topology that is one cell

def alias_subjects(topology):
    path = CASES / "leak_alias.spice"
    cell = leak.Subject("tarc_case_inv", "cell", path, "tarc_case_inv", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], ["A"])
    other = leak.Subject(topology, "topology", path, f"{topology}_add4", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], ["A"])
    return cell, other


def test_a_topology_wired_pin_for_pin_stands_for_its_cell():
    cell, topology = alias_subjects("same")
    assert leak.stands_for(topology, [cell, topology]) is cell
    assert leak.stands_for(cell, [cell, topology]) is None


@pytest.mark.parametrize("topology", ["swapped", "pair"])
def test_a_topology_wired_otherwise_runs_its_own_sweep(topology):
    cell, other = alias_subjects(topology)
    assert leak.stands_for(other, [cell, other]) is None


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_a_borrowed_table_follows_the_topologys_state_order(order):
    cell = leak.Subject("c", "cell", Path("c.spice"), "c", [], order, [], order)
    topology = leak.Subject("t", "topology", Path("t.spice"), "t", [], ["A", "B"], [], ["A", "B"])
    states = sweep.gray(order)
    currents = [1e-9 * (2 * state["A"] + state["B"] + 1) for state in states]
    rows = [{"i(vvdd)": -current} for current in currents]
    table = leak.borrowed(topology, leak.Table(cell, states, rows, currents, 5.0))
    assert table.states == sweep.gray(["A", "B"])
    assert [current * 1e9 for current in table.currents] == pytest.approx([1, 2, 4, 3])
    assert [row["i(vvdd)"] for row in table.values] == [-current for current in table.currents]
    assert table.cpu == 0.0 and table.source == "c"


def test_a_borrowed_table_matches_the_topologys_own_sweep(tmp_path):
    cell, topology = alias_subjects("same")
    both = tables([cell, topology], tmp_path)
    assert both["same"].source == "tarc_case_inv"
    own = tables([topology], tmp_path / "own")["same"]
    assert both["same"].currents == pytest.approx(own.currents, rel=1e-6)


@pytest.mark.parametrize("topology, clock", [("kit", ""), ("dynamic", "ADD")])
def test_the_8_bit_check_sweeps_the_topologys_own_8_bit_adder(monkeypatch, tmp_path, topology, clock):
    asked = []

    def netlist(project, root, name):
        asked.append(name)
        return CASES / "leak_add8_ports.spice"

    monkeypatch.setattr(leak, "topology_netlist", netlist)
    inputs = leak.adder_inputs(4) + ([clock] if clock else [])
    states = leak.gray(inputs)
    currents = [1.0 + 0.01 * index for index in range(len(states))]
    function = leak.clocked_adder if clock else leak.adder
    subject = leak.Subject(topology, "topology", None, f"{topology}_add4", [], inputs, leak.adder_outputs(4), inputs,
                           lambda output, state: function(state, 4)[output], clock=clock)
    table = leak.Table(subject, states, [{}] * len(states), currents, 0.0)
    [(name, group, eight, sweep, totals, ends, positions)] = leak.eight_bit_sweeps(tmp_path, "", {topology: table},
                                                                                    1.2, [], tmp_path)
    assert group == "all"
    assert asked == [f"{topology}_add8"] and name == topology and eight.cell == f"{topology}_add8"
    assert sweep.states[positions["worst"]] == ends["worst"] and sweep.states[positions["least"]] == ends["least"]
    assert totals["worst"] > totals["least"]
    assert sweep.substeps == (leak.CLOCK_SUBSTEPS if clock else 1)


def test_a_gated_adder_gives_ci_on_s0_in_standby():
    state = {"A0": 1, "A1": 1, "A2": 0, "A3": 1, "B0": 1, "B1": 0, "B2": 0, "B3": 1, "CI": 1, "EN": 0}
    assert leak.gated_adder(state, 4) == {"S0": 1, "S1": 0, "S2": 0, "S3": 0, "CO": 0}
    assert leak.gated_adder({**state, "EN": 1}, 4) == leak.adder(state, 4)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_gated_topology_is_composed_and_checked_per_enable_level(monkeypatch, tmp_path, reverse):
    monkeypatch.setattr(leak, "topology_netlist", lambda project, root, name: CASES / "leak_add8_ports.spice")
    inputs = leak.adder_inputs(4) + ["EN"]
    states = leak.gray(inputs)
    # active states draw about 100 times the standby ones; one of each stands out
    currents = [(1.0 if state["EN"] else 0.01) * (1 + 0.001 * index) for index, state in enumerate(states)]
    loud = {**{name: 0 for name in inputs}, "A1": 1, "EN": 0}
    currents[states.index(loud)] = 0.5
    if reverse:
        states, currents = states[::-1], currents[::-1]
    subject = leak.Subject("gated", "topology", None, "gated_add4", [], inputs, leak.adder_outputs(4), inputs,
                           lambda output, state: leak.gated_adder(state, 4)[output], enable="EN")
    table = leak.Table(subject, states, [{}] * len(states), currents, 0.0)
    plans = leak.eight_bit_sweeps(tmp_path, "", {"gated": table}, 1.2, [], tmp_path)
    assert [plan[1] for plan in plans] == ["standby", "active"]
    standby, active = plans
    assert all(state["EN"] == 0 for state in standby[3].states)
    assert all(state["EN"] == 1 for state in active[3].states)
    # the loud standby state is the lower slice's worst; with EN low its carry-out is 0
    assert standby[5]["worst"]["A1"] == 1 and standby[4]["worst"] == pytest.approx(0.5 + max(
        current for state, current in zip(states, currents) if state["EN"] == 0 and state["CI"] == 0))
    assert active[4]["worst"] > 1.9
    results = [([{"i(vvdd)": -plan[4]["worst"]}] * len(plan[3].states), 1.0) for plan in plans]
    for plan, (rows, _) in zip(plans, results):
        for position, row in enumerate(rows):
            rows[position] = {"i(vvdd)": -(plan[4]["least"] if position == plan[6]["least"] else plan[4]["worst"]),
                              **{f"i(v{name.lower()})": 0.0 for name in plan[2].driven}}
    composed = leak.eight_bit_checks(plans, results, "tt")
    assert composed["gated"]["checks"]["worst"]["composed_na"] == pytest.approx(standby[4]["worst"] * 1e9)
    assert composed["gated"]["active"]["checks"]["worst"]["composed_na"] == pytest.approx(active[4]["worst"] * 1e9)
    assert composed["gated"]["cpu_s"] == 2.0


# separate operating points, for cells whose virtual grounds float in standby

ROWS = ["i(vvdd)", "i(ven)", "v(y)"]
TWO = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]


def test_separate_rows_are_read_in_order():
    text = "noise\nTARC_ROW 0 -1e-10 0 1e-6\nTARC_ROW 1 -2e-10 1e-15 2e-6\n"
    rows = sweep.read_separate_rows(text, ROWS, TWO, "case")
    assert rows[1] == {"i(vvdd)": -2e-10, "i(ven)": 1e-15, "v(y)": 2e-6}


@pytest.mark.parametrize("text, message", [
    ("TARC_ROW 0 -1e-10 0 1e-6\n", "1 operating points for 2 states; none for EN0A1"),
    ("TARC_ROW 1 -1e-10 0 1e-6\nTARC_ROW 0 -1e-10 0 1e-6\n", "operating point 1 does not fit"),
    ("TARC_ROW 0 -1e-10 0\n", "operating point 0 does not fit"),
    ("TARC_ROW 0 -1e-10 zero 1e-6\n", "unreadable operating point"),
    ("TARC_ROW 0 nan 0 1e-6\nTARC_ROW 1 -1e-10 0 1e-6\n", "state EN0A0 has no finite result"),
    ("", "0 operating points for 2 states"),
])
def test_missing_or_garbled_separate_rows_fail(text, message):
    with pytest.raises(TarcError, match=message):
        sweep.read_separate_rows(text, ROWS, TWO, "case")


def test_separate_points_match_the_sweep_on_a_gated_case(tmp_path):
    subject = inverter("tarc_case_load_gated", "gated")
    states = leak.states_of(subject)
    found = {}
    for separate in (False, True):
        planned = sweep.Sweep(label="case", cell=subject.cell, netlist=subject.netlist, ports=subject.ports,
                              driven=subject.driven, outputs=subject.outputs, states=states, vdd=1.2, models=MODELS,
                              folder=tmp_path / str(separate), separate=separate)
        rows, _ = sweep.simulate(planned, KIT)
        found[separate] = [sweep.supply(row, state, subject.driven) for state, row in zip(states, rows)]
    assert found[True] == pytest.approx(found[False], rel=0.01)
    assert leak.sweep_of(subject, 1.2, MODELS, tmp_path).separate
    assert not leak.sweep_of(inverter("tarc_case_load"), 1.2, MODELS, tmp_path).separate


def test_separate_points_keep_no_nodes(tmp_path):
    planned = sweep.Sweep(label="case", cell="c", netlist=tmp_path, ports=[], driven=[], outputs=[], states=TWO,
                          vdd=1.2, models=[], folder=tmp_path, nodes=True, separate=True)
    with pytest.raises(TarcError, match="keep no node voltages"):
        sweep.separate_deck(planned)


def test_a_separate_sweep_runs_in_pieces_and_a_walked_one_whole(tmp_path):
    states = leak.gray(["EN", "A0", "A1", "A2", "A3", "B0", "B1", "B2"])
    planned = sweep.Sweep(label="case", cell="c", netlist=tmp_path, ports=[], driven=[], outputs=[], states=states,
                          vdd=1.2, models=[], folder=tmp_path, separate=True)
    parts = leak.chunks(planned)
    assert [len(part.states) for part in parts] == [128, 128]
    assert parts[0].states + parts[1].states == states and parts[1].folder == tmp_path / "part1"
    assert leak.chunks(sweep.Sweep(**{**planned.__dict__, "separate": False})) == [
        sweep.Sweep(**{**planned.__dict__, "separate": False})]


def test_separate_points_read_an_output_named_like_a_deck_vector(tmp_path):
    states = [{"A": 0}, {"A": 1}]
    planned = sweep.Sweep(label="case", cell="tarc_case_c1", netlist=CASES / "tarc_case_c1.spice",
                          ports=["C1", "A", "VDD", "VSS"], driven=["A"], outputs=["C1"], states=states, vdd=1.2,
                          models=MODELS, folder=tmp_path, separate=True)
    rows, _ = sweep.simulate(planned, KIT)
    assert [round(row["v(c1)"], 3) for row in rows] == [1.2, 0.0]


def test_a_bench_environment_with_a_garbled_vdd_or_no_header_fails(tmp_path):
    from tarc.tools import bench_environment
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_PROCESS": "ss"}
    found = bench_environment(environ, "PROCESS")
    assert (found["corner"], found["vdd"], found["process"]) == ("ss", 1.08, "ss")
    with pytest.raises(TarcError, match="SIGNOFF_VDD is not a number: 1,08"):
        bench_environment({**environ, "SIGNOFF_VDD": "1,08"})
    with pytest.raises(TarcError, match="missing"):
        bench_environment({**environ, "SIGNOFF_HEADER": str(tmp_path / "none.spice")})
