"""A held side input that sets the carry into an arc's bit: the table must hold its slower level.

tarc_cc_rca4, A2 falling as a straight ramp of 2.5074 ns (20 to 80 %) with 1 fF on every output,
in the state A1 = B1 = 1, A3 = 1 and every other input low. Bits 0 and 1 carry into bit 2, A2's
fall turns bit 2 from propagate to kill, and bit 3 propagates, so CO falls. The committed
Liberty's A2-to-CO cell_fall at that point must be within 5 % or 2 ps of the characteriser's own
run of this state, as signoff's arcs check judges a table: a timing group without `when` holds
the slowest sensitising side state.

These run after `tarc pex` (make built); a missing file fails."""

import os
from pathlib import Path

import pytest
from tables import edge_points, liberty_arc, lookup

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_cc_rca4"
KIT = os.environ.get("PDK_ROOT", "")
PIN, OUTPUT = "A2", "CO"
SIDE = {"CI": 0, "A0": 0, "B0": 0, "A1": 1, "B1": 1, "B2": 0, "A3": 1, "B3": 0}
REL, ABS = 0.05, 0.002      # 5 %, or 2 ps in ns


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_a2_to_co_fall_at_slow_input_holds_the_carry_into_bit_2(tmp_path, name):
    from tarc import cellspec
    from tarc.characterise import LOADS, SLEWS
    from tarc.corners import corner_named

    corner = corner_named(ROOT, name)
    spec = cellspec.load(ROOT, CELL)
    assert spec.value(OUTPUT, {**SIDE, PIN: 1}) == 1 and spec.value(OUTPUT, {**SIDE, PIN: 0}) == 0
    slew, load = SLEWS[-1], LOADS[0]
    point = edge_points(spec, corner, ROOT / "build" / "extracted" / f"{CELL}.spice", tmp_path, PIN, SIDE,
                        False, [(slew, load)], KIT)[0]
    run = point.delay[OUTPUT]
    table = lookup(liberty_arc(ROOT / "views" / "lib" / f"{corner.library}.lib", CELL, OUTPUT, PIN, "cell_fall"),
                   slew, load)
    assert abs(table - run) <= max(REL * run, ABS), f"{name}: table {table:.4f} ns, this state {run:.4f} ns"
