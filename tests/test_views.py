import os
import subprocess
from pathlib import Path

import pytest
from liberty.types import parse_boolean_function

from tarc import liberty, verilog
from tarc.characterise import LOADS, SLEWS, Result, Table
from tarc.cellspec import CellSpec
from tarc.corners import Corner

TT = Corner("tt", "tt", 1.2, 25)
SS = Corner("ss", "ss", 1.08, 125)


def grid(value):
    return [[value + 0.01 * i + 0.001 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def xor_cell():
    functions = {"X": "A^B"}
    parsed = {name: parse_boolean_function(text) for name, text in functions.items()}
    return CellSpec("tarc_case_xor2", ["A", "B"], ["X"], parsed, functions, ["X", "A", "B", "VDD", "VSS"],
                    14.5152, {"X": {"A", "B"}})


def xor_result(corner, scale):
    result = Result("tarc_case_xor2", corner)
    result.leakage = {(("A", a), ("B", b)): 100.0 + 10 * a + b for a in (0, 1) for b in (0, 1)}
    result.capacitance = {"A": (0.002, 0.0021), "B": (0.0019, 0.002)}
    for pin, side in (("A", "B"), ("B", "A")):
        edge = {"delay": grid(0.1 * scale), "slew": grid(0.05), "energy": grid(0.003), "state": {side: 1}}
        result.tables.append(Table(pin, "X", "non_unate", [side], edge, edge))
    return result


def test_liberty_round_trip(tmp_path):
    path = tmp_path / "tt.lib"
    liberty.write(TT, [(xor_cell(), xor_result(TT, 1.0))], path)
    library = liberty.read(path)
    cell = library.get_group("cell", "tarc_case_xor2")
    timings = cell.get_group("pin", "X").get_groups("timing")
    assert sorted((t["related_pin"].value, t["timing_sense"]) for t in timings) == [
        ("A", "non_unate"), ("B", "non_unate")]
    assert timings[0].get_group("cell_rise").get_array("values").shape == (len(SLEWS), len(LOADS))
    assert cell["cell_leakage_power"] == 105.5


def test_virtual_grounds_are_inout_pins_of_the_liberty_and_the_model(tmp_path):
    cell = xor_cell()
    cell.ports = ["X", "A", "B", "VGND", "VGND1", "VDD", "VSS"]
    path = tmp_path / "tt.lib"
    liberty.write(TT, [(cell, xor_result(TT, 1.0))], path)
    group = liberty.read(path).get_group("cell", "tarc_case_xor2")
    assert [group.get_group("pin", name)["direction"] for name in ("VGND", "VGND1")] == ["inout", "inout"]
    assert "VDD" not in [pin.args[0] for pin in group.get_groups("pin")]
    text = verilog.model(cell, xor_result(TT, 1.0), xor_result(SS, 1.5))
    assert "module tarc_case_xor2 (X, A, B, VGND, VGND1);" in text and "\tinout VGND, VGND1;" in text
    assert "inout" not in verilog.model(xor_cell(), xor_result(TT, 1.0), xor_result(SS, 1.5))


def test_verilog_model_simulates_its_function(tmp_path):
    text = verilog.model(xor_cell(), xor_result(TT, 1.0), xor_result(SS, 1.5))
    assert "xor (X, A, B);" in text
    # least tt entry, tt at mid-table (0.1 + 0.02 + 0.002), ss at mid-table (0.15 + 0.02 + 0.002)
    assert "(A => X) = (0.100:0.122:0.172, 0.100:0.122:0.172);" in text
    model = tmp_path / "cell.v"
    model.write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/10ps\nmodule bench; reg a, b; wire x;\n"
        "tarc_case_xor2 dut(.X(x), .A(a), .B(b));\n"
        "initial begin a = 0; b = 0; #1 $display(\"%b\", x); a = 1; #1 $display(\"%b\", x);\n"
        "b = 1; #1 $display(\"%b\", x); end\nendmodule\n")
    run = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(model), str(bench)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True).stdout.split()
    assert out == ["0", "1", "0"]


def test_datasheet_sets_the_cell_against_its_composite(tmp_path):
    from tarc import datasheet
    figures = {"area_um2": 14.5152, "delay_ns": 0.2, "energy_pj": 0.003, "leakage_mean_pw": 105.5,
               "leakage_worst_pw": 111.0, "runs": 10, "cpu_s": 4.0}
    kit = dict(figures, area_um2=29.0304, delay_ns=0.1, runs=12, cpu_s=6.0)
    comparison = {"cell": figures, "composite": kit, "name": "kit_xor2"}
    datasheet.write(tmp_path, xor_cell(), [xor_result(TT, 1.0), xor_result(SS, 1.5)], tmp_path, comparison)
    text = (tmp_path / "tarc_case_xor2.md").read_text()
    assert "| area (um2) | 14.52 | 29.03 | 0.50 |" in text
    assert "| worst delay (ns) | 0.200 | 0.100 | 2.00 |" in text
    assert "| energy per transition (fJ) | 3.00 | 3.00 | 1.00 |" in text
    assert "12 runs in 6 CPU-s at tt" in text
    assert "on an unversioned tree" in text


def test_a_gated_datasheet_sets_standby_and_active_leakage_against_the_ungated_cell(tmp_path):
    from tarc import datasheet
    plain = {"area_um2": 10.0, "delay_ns": 0.2, "energy_pj": 0.004, "leakage_mean_pw": 100.0,
             "leakage_worst_pw": 200.0, "runs": 10, "cpu_s": 4.0}
    kit = dict(plain, area_um2=8.0, leakage_mean_pw=150.0, leakage_worst_pw=250.0)
    gated = dict(plain, area_um2=12.0, delay_ns=0.23, active_mean_pw=110.0, active_worst_pw=220.0,
                 standby_mean_pw=10.0, standby_worst_pw=25.0)
    gating = {"cell": gated, "plain": plain, "plain_name": "tarc_case_xor2_plain", "composite": kit,
              "name": "kit_xor2"}
    datasheet.write(tmp_path, xor_cell(), [xor_result(TT, 1.0), xor_result(SS, 1.5)], tmp_path, gating=gating)
    text = (tmp_path / "tarc_case_xor2.md").read_text()
    assert "| area (um2) | 12.00 | 10.00 | 1.20 | 8.00 | 1.50 |" in text
    assert "| worst delay (ns) | 0.230 | 0.200 | 1.15 | 0.200 | 1.15 |" in text
    assert "| worst leakage, active (pW) | 220.0 | 200.0 | 1.10 | 250.0 | 0.88 |" in text
    assert "| worst leakage, standby (pW) | 25.0 | 200.0 | 0.12 | 250.0 | 0.10 |" in text
    assert "| mean leakage, standby (pW) | 10.0 | 100.0 | 0.10 | 150.0 | 0.07 |" in text


def test_revision_counts_sources_and_not_the_views_it_rewrites(tmp_path):
    from tarc import datasheet

    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True,
                       env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
                                GIT_COMMITTER_EMAIL="t@t", HOME=str(tmp_path)))

    for name in ("views/lib/a.lib", "doc/cells/a.md", "layout/a.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("one\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "case")
    (tmp_path / "views/lib/a.lib").write_text("two\n")
    (tmp_path / "doc/cells/a.md").write_text("two\n")
    assert not datasheet.revision(tmp_path).endswith("with local changes")
    (tmp_path / "layout/a.py").write_text("two\n")
    assert datasheet.revision(tmp_path).endswith("with local changes")


@pytest.mark.parametrize("choice, expected", [
    ('[tarc_case_xor2]\nchoice = """The mirror form leaks least.\nIt has 12 devices."""\n',
     "The mirror form leaks least. It has 12 devices."),
    ("[other_cell]\nchoice = \"Not this one.\"\n", None),
])
def test_a_datasheet_says_why_the_cell_has_its_circuit(tmp_path, choice, expected):
    from tarc import datasheet
    (tmp_path / "schem").mkdir()
    (tmp_path / "schem" / "circuits.toml").write_text(choice)
    datasheet.write(tmp_path, xor_cell(), [xor_result(TT, 1.0), xor_result(SS, 1.5)], tmp_path)
    text = (tmp_path / "tarc_case_xor2.md").read_text()
    if expected:
        assert f"| outputs | X |\n\n{expected}\n\nDelays" in text
    else:
        assert "Not this one" not in text and "| outputs | X |\n\nDelays" in text


@pytest.mark.parametrize("choice, message", [
    ('[tarc_case_xor2]\nchoice = ""\n', "is not a paragraph"),
    ("[tarc_case_xor2]\nchoice = 3\n", "is not a paragraph"),
    ("[tarc_case_xor2\n", "cannot be read"),
])
def test_an_empty_or_garbled_choice_fails(tmp_path, choice, message):
    from tarc import TarcError, datasheet
    (tmp_path / "schem").mkdir()
    (tmp_path / "schem" / "circuits.toml").write_text(choice)
    with pytest.raises(TarcError, match=message):
        datasheet.write(tmp_path, xor_cell(), [xor_result(TT, 1.0), xor_result(SS, 1.5)], tmp_path)


SWEEP = """# Generated by python3 bench/gating.py --sweep; do not edit.
command = "python3 bench/gating.py --sweep"
commit = "abc1234"
cpu_s = 10.0
drawn_width_um = 5.92
netlists = ["a", "b"]

[tt]
width_um = [2.96, 5.92]
leak_ratio = [0.2000, 0.3000]
add_penalty_pct = [20.00, 10.00]

[ss]
width_um = [2.96, 5.92]
leak_ratio = [0.2500, 0.3500]
add_penalty_pct = [22.00, 11.00]
"""


def test_the_footer_sweep_goes_into_the_gated_datasheet(tmp_path):
    from tarc import datasheet, gating
    (tmp_path / "schem").mkdir()
    (tmp_path / "schem" / "footer_sweep.toml").write_text(SWEEP)
    sweep = gating.read_sweep(tmp_path)
    assert sweep["corners"]["ss"][1] == (5.92, 0.35, 11.0)
    lines = datasheet._sweep_lines(sweep)
    assert "| 5.92 | 0.300 | 10.0 | 0.350 | 11.0 |" in lines
    assert any("on commit abc1234; the cell is drawn with 5.92 um" in line for line in lines)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (SWEEP.replace("leak_ratio = [0.2000, 0.3000]", "leak_ratio = [0.2000]"), "is not the table"),
    (SWEEP.replace('commit = "abc1234"\n', ""), "is not the table"),
    (SWEEP.replace("width_um = [2.96, 5.92]\nleak_ratio = [0.2500", "width_um = [2.96, 8.88]\nleak_ratio = [0.2500"),
     "different widths"),
    (SWEEP.split("[tt]")[0], "holds no corner"),
])
def test_a_missing_or_garbled_footer_sweep_fails(tmp_path, text, message):
    from tarc import TarcError, gating
    (tmp_path / "schem").mkdir()
    if text is not None:
        (tmp_path / "schem" / "footer_sweep.toml").write_text(text)
    with pytest.raises(TarcError, match=message):
        gating.read_sweep(tmp_path)
