import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from tarc import TarcError, gating
from tarc.corners import Corner
from tarc.leak import adder_inputs
from tarc.spice import _lib_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
MODELS = _lib_lines(KIT, TT) + [".temp 25"]
GATED, PLAIN = "tarc_case_rows_gated", "tarc_case_rows"
VECTORS = Path("tests") / "cases" / "gating_case_vectors.txt"


def project(tmp_path):
    """A project folder with the stand-ins' symbols, functions, vectors and tt corner."""
    folder = tmp_path / "project"
    (folder / "schem").mkdir(parents=True)
    (folder / "signoff").mkdir()
    (folder / VECTORS).parent.mkdir(parents=True)
    for name in (GATED, PLAIN):
        shutil.copy(CASES / f"{name}.sym", folder / "schem")
    shutil.copy(ROOT / VECTORS, folder / VECTORS)
    (folder / "schem" / "functions.toml").write_text(f'[{PLAIN}]\nY1 = "!(A&B)"\nY2 = "A&B"\n')
    (folder / "signoff" / "tarc.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    return folder


def environment(tmp_path, netlist, header=None):
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("\n".join(MODELS) + "\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2"}


def both(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / f"{GATED}.spice").read_text() + (CASES / f"{PLAIN}.spice").read_text())
    return netlist


def run_bench(tmp_path, netlist, header=None):
    gating.bench(environment(tmp_path, netlist, header), project(tmp_path), GATED, PLAIN, VECTORS)


# the vector set

def manch4_function():
    from tarc.cellspec import CellSpec, read_functions
    outputs = ["C1", "C2", "C3", "CO", "P0", "P1", "P2", "P3"]
    inputs = adder_inputs(4)
    return CellSpec(gating.PLAIN, inputs, outputs, *read_functions(ROOT, gating.PLAIN, inputs, outputs),
                    ports=[], area=0.0, stages=None).value, outputs


def test_the_vector_set_enters_the_chain_from_ci_a0_and_b0_on_both_edges():
    names, transitions = gating.read_vectors(ROOT / gating.VECTORS)
    assert sorted(names) == sorted(adder_inputs(4))
    value, outputs = manch4_function()
    gating.expect(transitions, value, outputs)
    assert 10 <= len(transitions) <= 14
    edges = {(transition.pin, transition.rising) for transition in transitions}
    assert edges == {(pin, rising) for pin in ("CI", "A0", "B0") for rising in (True, False)}
    carries = {transition.name: [output for output in ("C1", "C2", "C3", "CO")
                                 if transition.before[output] != transition.after[output]]
               for transition in transitions}
    # propagated through all four bits, and killed in bit 3
    assert carries["ci_propagate_rise"] == ["C1", "C2", "C3", "CO"]
    assert carries["ci_kill3_rise"] == ["C1", "C2", "C3"]
    generated = [t for t in transitions if t.second["A0"] & t.second["B0"] and t.pin != "CI"]
    killed = [t for t in transitions if not (t.second["A0"] | t.second["B0"])]
    assert generated and killed


@pytest.mark.parametrize("text, message", [
    ("a_rise 0 1 -> 1 1\n", "must name the inputs"),
    ("inputs = A B\na_rise 0 1 -> 1\n", "not a name and two states of 2 bits"),
    ("inputs = A B\nboth 0 0 -> 1 1\n", "changes 2 inputs, not one"),
    ("inputs = A B\nnone 0 0 -> 0 0\n", "changes 0 inputs, not one"),
    ("inputs = A B\nx 0 1 -> 1 1\nx 1 1 -> 0 1\n", "x is named twice"),
    ("inputs = A B\n", "holds no transitions"),
])
def test_garbled_vectors_fail(tmp_path, text, message):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(TarcError, match=message):
        gating.read_vectors(path)


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(TarcError, match="vectors.txt is missing"):
        gating.read_vectors(tmp_path / "vectors.txt")


# picking the worst state and the slowest transition

def transitions():
    names, found = gating.read_vectors(CASES / "gating_case_vectors.txt")
    return gating.expect(found, lambda output, state: (1 - (state["A"] & state["B"])) if output == "Y1"
                         else state["A"] & state["B"], ["Y1", "Y2"])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_standby_state_and_slowest_transition_in_both_orders(monkeypatch, reverse):
    states = [{"EN": 0, "A": 0, "B": 0}, {"EN": 0, "A": 0, "B": 1}, {"EN": 0, "A": 1, "B": 1}]
    currents = [1e-10, 3e-10, 2e-10]
    found = transitions()
    times = [(100e-12, "Y1"), (300e-12, "Y2"), (200e-12, "Y1"), (150e-12, "Y2")]
    if reverse:
        states, currents, found, times = states[::-1], currents[::-1], found[::-1], times[::-1]
    levels = [{"Y1": 0.0, "Y2": 0.0}] * 3
    monkeypatch.setattr(gating, "standby", lambda *args: (states, currents, levels, 1.0))
    monkeypatch.setattr(gating, "add_times", lambda *args: (times, 2.0))
    cell = gating.Cell(GATED, CASES / f"{GATED}.spice", [], ["A", "B"], ["Y1", "Y2"], True)
    figures = gating.measure(cell, found, 1.2, MODELS, Path("unused"), KIT, "tt", "tt")
    assert figures.leak_state == {"EN": 0, "A": 0, "B": 1} and figures.leak_a == 3e-10
    assert figures.add_transition == "a_fall" and figures.add_output == "Y2"
    assert figures.add_ns == pytest.approx(0.3) and figures.cpu == 3.0


def test_ratios_of_the_two_cells():
    gated = gating.Figures(GATED, "tt", 4, {}, 2e-10, 0.33, "a", "Y1", 1.0, True)
    plain = gating.Figures(PLAIN, "tt", 4, {}, 8e-10, 0.30, "a", "Y1", 1.0)
    leak_ratio, penalty = gating.ratios(gated, plain)
    assert leak_ratio == pytest.approx(0.25) and penalty == pytest.approx(10.0)
    with pytest.raises(TarcError, match="no base for a ratio"):
        gating.ratios(gated, gating.Figures(PLAIN, "tt", 4, {}, 0.0, 0.30, "a", "Y1", 1.0))


# add time from a waveform

def ramp(times, start, end, rising, vdd=1.2):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [low if time <= start else high if time >= end else low + (high - low) * (time - start) / (end - start)
            for time in times]


TIMES = [index * 1e-12 for index in range(1001)]


def waves(y1, y2):
    return {"v(a)": ramp(TIMES, 100e-12, 300e-12, True), "v(y1)": y1, "v(y2)": y2}


def a_rise():
    return next(transition for transition in transitions() if transition.name == "a_rise")


@pytest.mark.parametrize("late", ["Y1", "Y2"])
def test_the_latest_output_crossing_counts_in_both_orders(late):
    y1 = ramp(TIMES, 300e-12, 500e-12 if late == "Y1" else 400e-12, False)
    y2 = ramp(TIMES, 300e-12, 500e-12 if late == "Y2" else 400e-12, True)
    delay, output = gating.add_time(a_rise(), 1.2, TIMES, waves(y1, y2), "case")
    assert output == late and delay == pytest.approx(200e-12)


def test_a_glitch_counts_by_its_last_crossing():
    y1 = ramp(TIMES, 300e-12, 400e-12, False)
    glitch = [level if time < 500e-12 or time > 700e-12 else 1.2 - level
              for time, level in zip(TIMES, ramp(TIMES, 300e-12, 400e-12, True))]
    delay, output = gating.add_time(a_rise(), 1.2, TIMES, waves(y1, glitch), "case")
    assert output == "Y2" and delay == pytest.approx(700e-12 - 200e-12, abs=2e-12)


def test_an_output_that_never_crosses_is_unsettled():
    y1 = ramp(TIMES, 300e-12, 400e-12, False)
    with pytest.raises(gating.Unsettled, match="case: Y2 never crosses 50 %"):
        gating.add_time(a_rise(), 1.2, TIMES, waves(y1, [0.0] * len(TIMES)), "case")


def test_an_output_short_of_its_rail_at_the_end_is_unsettled():
    y1 = ramp(TIMES, 300e-12, 400e-12, False)
    y2 = [level * 0.85 for level in ramp(TIMES, 300e-12, 400e-12, True)]
    with pytest.raises(gating.Unsettled, match="Y2 ends at 1.020 V"):
        gating.add_time(a_rise(), 1.2, TIMES, waves(y1, y2), "case")


def test_an_output_off_its_first_level_fails():
    y1 = [0.3] * len(TIMES)
    with pytest.raises(TarcError, match="Y1 starts at 0.300 V"):
        gating.add_time(a_rise(), 1.2, TIMES, waves(y1, ramp(TIMES, 300e-12, 400e-12, True)), "case")


@pytest.mark.parametrize("text, message", [
    (" time v(a) v(y1) v(y2)\n 0 0 1.2 0\n", "do not rise"),
    (" time v(a) v(y1)\n 0 0 1.2\n 1e-12 0 1.2\n", "has no column v\\(y2\\)"),
    (" time v(a) v(y1) v(y2)\n 0 0 1.2 0\n 1e-12 0 x 0\n", "is not a row of 4 finite numbers"),
    (" time v(a) v(y1) v(y2)\n 0 0 1.2 0\n 1e-12 0 nan 0\n", "is not a row of 4 finite numbers"),
    (" time v(a) v(y1) v(y2)\n 0 0 1.2 0\n 0 0 1.2 0\n", "do not rise"),
    ("", "has no column v\\(a\\)"),
    (None, "ngspice wrote no waves_0.txt"),
])
def test_missing_or_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "waves_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TarcError, match=message):
        gating.read_waves(path, ["v(a)", "v(y1)", "v(y2)"], "case")


def test_a_stuck_output_fails_after_every_attempt(tmp_path):
    cell = gating.Cell("tarc_case_stuck", CASES / "tarc_case_stuck.spice", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"])
    rise = gating.Transition("a_rise", {"A": 0}, {"A": 1}, {"Y": 0}, {"Y": 1})
    with pytest.raises(TarcError, match="tarc_case_stuck a_rise: Y never crosses 50 %"):
        gating.add_times(cell, [rise], 1.2, MODELS, tmp_path, KIT, "tt")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["attempt_0", "attempt_1", "attempt_2"]


# standby outputs near a rail

@pytest.mark.parametrize("offset, fails", [(0.11, False), (0.13, True)])
def test_a_standby_output_just_either_side_of_a_tenth_of_vdd(offset, fails):
    states = [{"EN": 0, "A": 0}, {"EN": 0, "A": 1}]
    levels = [{"Y1": offset, "Y2": 0.0}, {"Y1": 0.0, "Y2": 1.2 - offset}]
    if not fails:
        gating.check_rails("g tt", 1.2, states, levels)
        return
    with pytest.raises(TarcError, match=r"g tt: Y1 at 0.130 V in standby EN0A0 .* \(2 outputs and states in all\)"):
        gating.check_rails("g tt", 1.2, states, levels)


# the footers

def text_of(name):
    return (CASES / f"{name}.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_footers_are_found_and_scaled_with_their_fingers():
    text, drawn = gating.resize(text_of(GATED), GATED, 5.92e-6, "case")
    assert drawn == pytest.approx(2.96e-6)
    found = devices(text)
    assert "w=2.96e-06" in found["XF0"] and "ng=2" in found["XF0"]
    assert "w=1.48e-06" in found["XF1"] and "w=1.48e-06" in found["XF2"]
    # The diffusion's length (0.19 and 0.34 um) stays, so its area doubles and its perimeter
    # grows by the width edges alone.
    assert "ad=2.812e-13" in found["XF1"] and "pd=1.86e-06" in found["XF1"]
    assert "as=5.032e-13" in found["XF1"] and "ps=3.64e-06" in found["XF1"]
    original = devices(text_of(GATED))
    for name in ("XN1", "XN2", "XN3", "XNA2", "XPA2"):
        assert found[name] == original[name]
    again, _ = gating.resize(text, GATED, 2.96e-6, "case")
    assert "w=1.48e-06" in devices(again)["XF0"]
    assert "w=7.4e-07" in devices(again)["XF1"]


def test_a_scaled_footer_sums_to_the_width_in_either_row():
    text, _ = gating.resize(text_of(GATED), GATED, 11.84e-6, "case")
    lines = text.splitlines()
    rows = gating.footers(lines, GATED, "case")
    for indices in rows.values():
        assert sum(gating.width(lines[index], "case") for index in indices) == pytest.approx(5.92e-6)


@pytest.mark.parametrize("change, message", [
    ({"XF0 VGND EN": "XF0 VGND VDD", "XF1 VGND1 EN": "XF1 VGND1 VDD", "XF2 VSS EN": "XF2 VSS VDD"},
     "has no footer .* on VGND or VGND1"),
    ({"XF1 VGND1 EN": "XF1 VGND1 VDD", "XF2 VSS EN": "XF2 VSS VDD"}, "has no footer .* on VGND1$"),
    ({"XF0 VGND EN VSS": "XF0 VGND EN VDD"}, "has no footer .* on VGND$"),
])
def test_a_netlist_without_a_footer_in_each_row_is_refused(change, message):
    text = text_of(GATED)
    for old, new in change.items():
        text = text.replace(old, new)
    with pytest.raises(TarcError, match=message):
        gating.resize(text, GATED, 2.96e-6, "case")


# missing and garbled inputs

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(TarcError, match="cells.spice is missing"):
        run_bench(tmp_path, tmp_path / "cells.spice")


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(TarcError, match="header.spice is missing"):
        run_bench(tmp_path, both(tmp_path), tmp_path / "header.spice")


def test_a_netlist_without_the_gated_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(CASES / f"{PLAIN}.spice", netlist)
    with pytest.raises(TarcError, match=f"cells.spice holds no .subckt {GATED}"):
        run_bench(tmp_path, netlist)


@pytest.mark.parametrize("case, message", [
    ("tarc_case_rows_garbled.spice", "XN2 is not a four-terminal"),
    ("netlist_no_ends.spice", "has no .ends"),
])
def test_a_garbled_netlist_fails(tmp_path, case, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / f"{PLAIN}.spice").read_text() + (CASES / case).read_text())
    with pytest.raises(TarcError, match=message):
        run_bench(tmp_path, netlist)


def test_an_unset_variable_fails(tmp_path):
    environ = environment(tmp_path, both(tmp_path))
    del environ["SIGNOFF_PROCESS"]
    with pytest.raises(TarcError, match="SIGNOFF_PROCESS is not set"):
        gating.bench(environ, project(tmp_path), GATED, PLAIN, VECTORS)


def test_an_ngspice_error_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(MODELS) + "\n.include /nonexistent/models.lib\n")
    with pytest.raises(TarcError, match=f"{GATED} standby: ngspice exited 1"):
        run_bench(tmp_path, both(tmp_path), header)


# the bench and the sweep on the stand-ins

def test_the_bench_prints_both_figures(tmp_path, capsys):
    run_bench(tmp_path, both(tmp_path))
    printed = capsys.readouterr().out.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in printed if not line.startswith("#"))
    assert sorted(figures) == ["add_penalty_pct", "leak_ratio"]
    assert float(figures["leak_ratio"]) > 0
    assert [line.split(":")[0] for line in printed if line.startswith("# tarc")] == [f"# {GATED} tt", f"# {PLAIN} tt"]


def test_the_sweep_writes_its_file(tmp_path, capsys):
    folder = project(tmp_path)
    tables = gating.sweep(folder, CASES / f"{GATED}.spice", CASES / f"{PLAIN}.spice", widths=(1.48, 5.92),
                          corner_names=("tt",), jobs=1, gated_name=GATED, plain_name=PLAIN, vectors=VECTORS)
    text = (folder / gating.SWEEP_FILE).read_text()
    assert text.splitlines()[0] == "# Generated by python3 bench/gating.py --sweep; do not edit."
    written = tomllib.loads(text)
    assert written["command"] == "python3 bench/gating.py --sweep" and written["drawn_width_um"] == 2.96
    assert written["tt"]["width_um"] == [1.48, 5.92]
    assert written["tt"]["leak_ratio"] == [round(row[1], 4) for row in tables["tt"]]
    # a wider footer leaks more in standby and slows the slice less
    assert tables["tt"][1][1] > tables["tt"][0][1] and tables["tt"][1][2] < tables["tt"][0][2]


def test_the_sweep_needs_the_extracted_netlists(tmp_path):
    with pytest.raises(TarcError, match=f"build/extracted/{GATED}.spice is missing"):
        gating.sweep(project(tmp_path), gated_name=GATED, plain_name=PLAIN, vectors=VECTORS)


def test_the_sweep_file_reads_back_as_it_was_written(tmp_path):
    tables = {"tt": [(2.96, 0.3, 12.5), (5.92, 0.4, 9.75)], "ss": [(2.96, 0.33, 11.6), (5.92, 0.4, 9.8)]}
    (tmp_path / "schem").mkdir()
    (tmp_path / gating.SWEEP_FILE).write_text(gating.sweep_text("abc1234", 10.0, 5.92, ["a", "b"], tables))
    found = gating.read_sweep(tmp_path)
    assert found["corners"] == tables and found["drawn_um"] == 5.92 and found["commit"] == "abc1234"
