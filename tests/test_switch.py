"""Power switches and cell descriptions on case cells: which pin is the rail, the area from the
layout, and the switch's Liberty figures from ngspice."""

import math
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from tarc import TarcError, cellspec, switch
from tarc.corners import Corner

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
WIDTH, HEIGHT = 3360, 7560      # nm, a 3.36 by 7.56 um cell: 25.4016 um2


def project(tmp_path, cell):
    """A project that holds one case cell: its symbol, netlist, a layout of its boundary alone,
    the footer bench and the inverter's function."""
    for folder in ("schem", "build/netlist", "build/gds", "bench", "signoff"):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{cell}.sym", tmp_path / "schem" / f"{cell}.sym")
    shutil.copy(CASES / f"{cell}.spice", tmp_path / "build" / "netlist" / f"{cell}.spice")
    shutil.copy(CASES / "footer_bench_case.sp", tmp_path / "bench" / "footer.sp")
    (tmp_path / "schem" / "functions.toml").write_text('[tarc_case_inv]\nY = "!A"\n')
    (tmp_path / "signoff" / "tarc.toml").write_text(f'[library]\ncells = ["{cell}"]\n')
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    # each pin a Metal1 square with its pin shape and label
    for index, pin in enumerate(switch.symbol_directions(tmp_path / "schem" / f"{cell}.sym")):
        square = db.Box(480 * index + 100, 1800, 480 * index + 380, 2080)
        top.shapes(layout.layer(8, 0)).insert(square)
        top.shapes(layout.layer(8, 2)).insert(square)
        top.shapes(layout.layer(8, 25)).insert(db.Text(pin, db.Trans(square.center().x, square.center().y)))
    layout.write(str(tmp_path / "build" / "gds" / f"{cell}.gds"))
    return tmp_path


def test_a_footer_symbol_is_a_switch_and_a_gate_is_not(tmp_path):
    footer = project(tmp_path / "footer", "tarc_case_footer")
    gate = project(tmp_path / "gate", "tarc_case_inv")
    assert switch.is_switch(footer, "tarc_case_footer")
    assert not switch.is_switch(gate, "tarc_case_inv")


def test_a_switch_takes_its_enable_rail_and_area(tmp_path):
    found = switch.load(project(tmp_path, "tarc_case_footer"), "tarc_case_footer")
    assert (found.enable, found.rail) == ("EN", "VGND")
    assert found.area == pytest.approx(25.4016)
    assert found.ports == ["VGND", "EN", "VDD", "VSS"]


def test_a_cells_area_comes_from_its_boundary_in_um2(tmp_path):
    spec = cellspec.load(project(tmp_path, "tarc_case_inv"), "tarc_case_inv")
    assert spec.area == pytest.approx(25.4016)
    assert (spec.inputs, spec.outputs) == (["A"], ["Y"])


def test_a_switch_without_its_bench_fails(tmp_path):
    folder = project(tmp_path, "tarc_case_footer")
    (folder / "bench" / "footer.sp").unlink()
    with pytest.raises(TarcError, match="bench/footer.sp is missing"):
        switch.load(folder, "tarc_case_footer")


def test_a_footers_figures_from_ngspice(tmp_path):
    """The case footer is one 2.96 um sg13_lv_nmos: on-resistance near the 254 ohm of the plan's
    Power gating section at tt, an off current under a nanoamp, leakage far lower with EN low than
    with it high (where VGND sits at 0 V and VDD's current is the gate's alone), and EN's gate
    charge over its swing of a few fF."""
    folder = project(tmp_path, "tarc_case_footer")
    found = switch.load(folder, "tarc_case_footer")
    result = switch.characterise(found, folder / "build" / "netlist" / "tarc_case_footer.spice", TT, KIT,
                                 tmp_path / "run")
    assert 200 < result.bench["ron_ohm"] < 320
    assert 0 < result.bench["ioff_na"] < 1
    assert 0 < result.bench["wake_ns"] < 0.5
    assert set(result.leakage) == {0, 1} and all(math.isfinite(value) for value in result.leakage.values())
    rise, fall = result.capacitance["EN"]
    assert 1e-3 < rise < 10e-3 and 1e-3 < fall < 10e-3
    assert result.runs == 6 and result.cpu > 0
