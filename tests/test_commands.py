import json
import os
import shutil
import stat
from pathlib import Path

import pytest

from tarc.cli import main

ROOT = Path(__file__).resolve().parents[1]


def project(tmp_path, cells):
    (tmp_path / "signoff").mkdir(parents=True)
    names = ", ".join(f'"{cell}"' for cell in cells)
    (tmp_path / "signoff" / "tarc.toml").write_text(f"[library]\ncells = [{names}]\n")
    for folder in ("schem", "layout"):
        (tmp_path / folder).mkdir()
    return tmp_path


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def run(monkeypatch, folder, *argv):
    monkeypatch.chdir(folder)
    return main(list(argv))


def test_unknown_cell_fails(monkeypatch, capsys):
    assert run(monkeypatch, ROOT, "netlist", "tarc_nosuch_x1") == 1
    assert "not a cell of this library" in capsys.readouterr().err


def test_no_cell_and_no_all_fails(monkeypatch, capsys):
    assert run(monkeypatch, ROOT, "build") == 1
    assert "--all" in capsys.readouterr().err


def test_outside_the_project_fails(monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, "netlist", "--all") == 1
    assert "signoff/tarc.toml" in capsys.readouterr().err


def test_missing_schematic_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path, ["tarc_lost_x1"])
    assert run(monkeypatch, folder, "netlist", "--all") == 1
    assert "schematic schem/tarc_lost_x1.sch is missing" in capsys.readouterr().err


def test_garbled_schematic_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path, ["tarc_junk_x1"])
    (folder / "schem" / "tarc_junk_x1.sch").write_text("garbage\nC {nonsense\n")
    monkeypatch.setenv("HOME", str(tmp_path))
    assert run(monkeypatch, folder, "netlist", "--all") == 1
    assert "holds no devices" in capsys.readouterr().err


def test_missing_xschem_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(monkeypatch, ROOT, "netlist", "--all") == 1
    assert "xschem is not on PATH" in capsys.readouterr().err


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run(monkeypatch, ROOT, "netlist", "--all") == 1
    assert "ihp-sg13g2 is not under PDK_ROOT" in capsys.readouterr().err


def test_unset_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run(monkeypatch, ROOT, "build", "--all") == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_failing_generator_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path, ["tarc_broken_x1"])
    (folder / "layout" / "tarc_broken_x1.py").write_text("raise SystemExit('drawing failed')\n")
    assert run(monkeypatch, folder, "build", "--all") == 1
    err = capsys.readouterr().err
    assert "layout/tarc_broken_x1.py exited 1" in err and "drawing failed" in err


def test_missing_generator_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path, ["tarc_absent_x1"])
    assert run(monkeypatch, folder, "build", "--all") == 1
    assert "generator layout/tarc_absent_x1.py is missing" in capsys.readouterr().err


def test_missing_signoff_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(monkeypatch, ROOT, "check", "drc", "--all") == 1
    assert "signoff is not on PATH" in capsys.readouterr().err


def test_check_needs_all(monkeypatch, capsys):
    assert run(monkeypatch, ROOT, "check", "lvs") == 1
    assert "--all" in capsys.readouterr().err


def test_signoff_without_verdict_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path / "p", ["tarc_a_x1"])
    fake_tool(tmp_path / "bin", "signoff", "echo 'crashed half way'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert run(monkeypatch, folder, "check", "drc", "--all") == 1
    assert "no verdict" in capsys.readouterr().err


def fake_signoff(monkeypatch, tmp_path, checks, verdict, code):
    """A stand-in for signoff that writes a report with the given checks and prints a verdict."""
    folder = project(tmp_path / "p", ["tarc_a_x1"])
    report = folder / "build" / "signoff" / "tarc"
    script = (f"mkdir -p {report}\n"
              f"echo '{json.dumps({'checks': checks})}' > {report}/report.json\n"
              f"echo '{verdict}'\nexit {code}\n")
    fake_tool(tmp_path / "bin", "signoff", script)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_report_without_the_section_fails(monkeypatch, tmp_path, capsys):
    folder = fake_signoff(monkeypatch, tmp_path, {"lvs": {"status": "pass"}}, "SIGNOFF PARTIAL tarc", 0)
    assert run(monkeypatch, folder, "check", "drc", "--all") == 1
    assert "no drc section" in capsys.readouterr().err


def test_check_passes_signoffs_exit_code_on(monkeypatch, tmp_path, capsys):
    folder = fake_signoff(monkeypatch, tmp_path, {"drc": {"status": "fail"}}, "SIGNOFF FAIL tarc", 1)
    assert run(monkeypatch, folder, "check", "drc", "--all") == 1
    assert "SIGNOFF FAIL" in capsys.readouterr().out


def test_check_passes_a_clean_verdict_on(monkeypatch, tmp_path, capsys):
    folder = fake_signoff(monkeypatch, tmp_path, {"drc": {"status": "pass"}}, "SIGNOFF PARTIAL tarc", 0)
    assert run(monkeypatch, folder, "check", "drc", "--all") == 0
    assert "tarc check drc: SIGNOFF PARTIAL" in capsys.readouterr().out


def test_second_extraction_is_not_built(monkeypatch, capsys):
    assert run(monkeypatch, ROOT, "pex", "--tool", "klayout-pex", "--all") == 1
    assert "not built yet" in capsys.readouterr().err


def test_extraction_without_output_fails(monkeypatch, tmp_path, capsys):
    folder = project(tmp_path / "p", ["tarc_a_x1"])
    fake_tool(tmp_path / "bin", "signoff", "echo extracted\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert run(monkeypatch, folder, "pex", "tarc_a_x1") == 1
    assert "wrote no build/extracted/tarc_a_x1.spice" in capsys.readouterr().err
    # --all also needs the composites' and topologies' netlists, for their kit cells
    assert run(monkeypatch, folder, "pex", "--all") == 1
    assert "schem/topologies.spice is missing" in capsys.readouterr().err


def lib_project(tmp_path, functions):
    folder = project(tmp_path / "p", ["tarc_fa_mirror_x1"])
    shutil.copy(ROOT / "schem" / "tarc_fa_mirror_x1.sym", folder / "schem")
    (folder / "schem" / "functions.toml").write_text(functions)
    return folder


@pytest.mark.parametrize("functions, message", [
    ("", "gives no functions"),
    ('[tarc_fa_mirror_x1]\nS = "A^B^CI"\n', "symbol's outputs"),
    ('[tarc_fa_mirror_x1]\nS = "A^B^D"\nCO = "A&B"\n', "names D, which are not inputs"),
    ('[tarc_fa_mirror_x1]\nS = "A^^B"\nCO = "A&B"\n', "cannot be read"),
    ('[tarc_fa_mirror_x1\n', "cannot be read"),
])
def test_lib_refuses_bad_functions(monkeypatch, tmp_path, capsys, functions, message):
    folder = lib_project(tmp_path, functions)
    (folder / "signoff" / "tarc.toml").write_text(
        '[library]\ncells = ["tarc_fa_mirror_x1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    assert run(monkeypatch, folder, "lib") == 1
    assert message in capsys.readouterr().err


def test_lib_without_extracted_netlist_fails(monkeypatch, tmp_path, capsys, fa_gds):
    folder = lib_project(tmp_path, '[tarc_fa_mirror_x1]\nS = "A^B^CI"\nCO = "(A&B)|(A&CI)|(B&CI)"\n')
    (folder / "signoff" / "tarc.toml").write_text(
        '[library]\ncells = ["tarc_fa_mirror_x1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    shutil.copy(ROOT / "schem" / "tarc_fa_mirror_x1.sch", folder / "schem")
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copy(fa_gds, folder / "build" / "gds")
    monkeypatch.setenv("HOME", str(tmp_path))
    assert run(monkeypatch, folder, "netlist", "--all") == 0
    assert run(monkeypatch, folder, "lib") == 1
    assert "build/extracted/tarc_fa_mirror_x1.spice is missing" in capsys.readouterr().err


def test_lib_without_a_corner_fails(monkeypatch, tmp_path, capsys):
    folder = lib_project(tmp_path, '[tarc_fa_mirror_x1]\nS = "A^B^CI"\nCO = "A&B"\n')
    assert run(monkeypatch, folder, "lib") == 1
    assert "names no corner" in capsys.readouterr().err


def test_building_one_cell_keeps_the_others_in_the_merged_gds(monkeypatch, tmp_path):
    import klayout.db as db

    from tarc import build as builder

    folder = project(tmp_path, ["tarc_first_x1", "tarc_second_x1"])
    gds = folder / "build" / "gds"
    gds.mkdir(parents=True)

    def draw(name):
        layout = db.Layout()
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 480, 480))
        layout.write(str(gds / f"{name}.gds"))

    draw("tarc_first_x1")
    monkeypatch.setattr(builder, "_generate", lambda job: draw(job[1]))
    monkeypatch.setattr(builder.lef, "write", lambda gds_path, cell, symbol: "")
    builder.build(folder, ["tarc_second_x1"])

    merged = db.Layout()
    merged.read(str(folder / "build" / "cells.gds"))
    assert sorted(cell.name for cell in merged.each_cell()) == ["tarc_first_x1", "tarc_second_x1"]


def test_pex_all_extracts_the_kit_cells_of_the_composites_and_topologies(monkeypatch, tmp_path):
    folder = project(tmp_path / "project", ["tarc_case_inv"])
    (folder / "schem" / "composites.spice").write_text(
        ".subckt kit_inv Y A VDD VSS\nXi Y A VDD VSS sg13g2_inv_1\n.ends\n")
    (folder / "schem" / "topologies.spice").write_text(
        ".subckt pair_add4 Y A VDD VSS\nXa Y n VDD VSS tarc_case_inv\nXb n A VDD VSS sg13g2_buf_1\n.ends\n"
        ".subckt later_add4 Y A VDD VSS\nXa Y A VDD VSS tarc_case_later\n.ends\n")
    # a cell of ours drawn as a schematic but not in the library yet is not extracted as a kit cell
    (folder / "schem" / "tarc_case_later.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    tools = tmp_path / "tools"
    log = tmp_path / "signoff.args"
    fake_tool(tools, "signoff", f'echo "$@" > {log}\nshift 2\nmkdir -p build/extracted\n'
                                'for cell in "$@"; do printf ".subckt $cell\\n.ends\\n" > build/extracted/$cell.spice; done\n')
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    assert run(monkeypatch, folder, "pex", "--tool", "magic", "--all") == 0
    assert log.read_text().split() == ["extract", "signoff/tarc.toml", "tarc_case_inv", "sg13g2_buf_1", "sg13g2_inv_1"]
    assert run(monkeypatch, folder, "pex", "--tool", "magic", "tarc_case_inv") == 0
    assert log.read_text().split() == ["extract", "signoff/tarc.toml", "tarc_case_inv"]
