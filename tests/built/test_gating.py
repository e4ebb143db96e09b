"""The gating bench against tarc leak's sweep and the Liberty of tarc_cc_manch4, on the extracted slices.

These run after `tarc leak` and `tarc lib` (make built), on build/; a missing file fails."""

import json
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tarc import gating
from tarc.corners import Corner
from tarc.project import cells as library_cells
from tarc.spice import _lib_lines

from tables import lookup

ROOT = Path(__file__).resolve().parents[2]
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
MODELS = _lib_lines(KIT, TT) + [f".temp {TT.temp:g}"]


def built(*parts):
    path = ROOT.joinpath("build", *parts)
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make built first"
    return path


def drawn(cell):
    return pytest.mark.skipif(cell not in library_cells(ROOT), reason=f"{cell} is not a cell of the library yet")


def liberty_arc(cell, output, related, kind):
    library = parse_liberty(built("lib", f"{TT.library}.lib").read_text())
    group = next((group for group in library.get_groups("cell") if group.args[0] == cell), None)
    assert group is not None, f"the tt Liberty has no {cell}"
    for pin in group.get_groups("pin"):
        if pin.args[0] != output:
            continue
        for timing in pin.get_groups("timing"):
            if timing.get("related_pin") == related:
                table = timing.get_groups(kind)[0]
                return (table.get_array("index_1").flatten(), table.get_array("index_2").flatten(),
                        table.get_array("values"))
    raise AssertionError(f"{cell} has no {kind} from {related} to {output}")


@drawn(gating.GATED)
def test_leak_ratio_against_tarc_leak(tmp_path):
    """The bench's standby sweep of both extracted slices against tarc leak's tt figures, within 1 %."""
    subjects = json.loads(built("leak", "tt.json").read_text())["subjects"]
    expected = (subjects[gating.GATED]["groups"]["standby"]["worst"]["current_na"]
                / subjects[gating.PLAIN]["groups"]["all"]["worst"]["current_na"])

    netlist = tmp_path / "cells.spice"
    netlist.write_text(built("extracted", f"{gating.GATED}.spice").read_text()
                       + built("extracted", f"{gating.PLAIN}.spice").read_text())
    gated, plain, _ = gating.pair(ROOT, netlist, netlist)
    worst = [max(gating.standby(cell, TT.vdd, MODELS, tmp_path / cell.name, KIT)[1]) for cell in (gated, plain)]
    assert worst[0] / worst[1] == pytest.approx(expected, rel=0.01)


@drawn(gating.PLAIN)
def test_add_time_of_the_full_propagate_against_the_liberty(tmp_path):
    """tarc_cc_manch4's add time with CI rising through four propagating bits against the Liberty's
    CI-to-CO cell_rise at the bench's slew and load, within 10 %."""
    netlist = built("extracted", f"{gating.PLAIN}.spice")
    plain = gating.describe(ROOT, netlist, gating.PLAIN)
    _, transitions = gating.read_vectors(ROOT / gating.VECTORS)
    rise = [transition for transition in transitions if transition.name == "ci_propagate_rise"]
    gating.expect(rise, gating.function(ROOT, plain), plain.outputs)
    (delay, _), = gating.add_times(plain, rise, TT.vdd, MODELS, tmp_path, KIT, TT.process)[0]

    table = lookup(liberty_arc(gating.PLAIN, "CO", "CI", "cell_rise"), gating.SLEW, gating.LOAD)
    assert delay * 1e9 == pytest.approx(table, rel=0.10)
