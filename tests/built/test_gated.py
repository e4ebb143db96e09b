"""tarc_cc_manch4_gated in standby, from tarc leak's own sweep of the extracted cell.

Review R1 found a gated slice without isolation drawing 82 uA in one standby state, where its
CI switch conducted into the driver and the floating outputs drew crowbar current downstream.
That state is kept in tests/cases and read back from both corners' sweeps."""

import json
from pathlib import Path

import pytest

from tarc.project import cells

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_cc_manch4_gated"
PLAIN = "tarc_cc_manch4"


def r1_state():
    state = {}
    for line in (ROOT / "tests" / "cases" / "gated_r1_state.txt").read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            state[words[0]] = int(words[1])
    return state


def report(corner):
    path = ROOT / "build" / "leak" / f"{corner}.json"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make leak first"
    return json.loads(path.read_text())


@pytest.mark.skipif(CELL not in cells(Path(__file__).resolve().parents[2]),
                    reason="tarc_cc_manch4_gated is not a cell of the library yet (signoff/pending)")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_r1_state_stays_isolated_in_standby(corner):
    found = report(corner)
    subjects = found["subjects"]
    vdd = found["vdd"]
    wanted = "".join(f"{name}{level}" for name, level in r1_state().items())
    rows = {row["state"]: row for row in subjects[CELL]["table"]}
    # tarc leak names a state in the sweep's input order, EN first
    key = next(state for state in rows if sorted(_pairs(state)) == sorted(_pairs(wanted)))
    row = rows[key]
    for output, level in row["levels_v"].items():
        assert abs(level) < 0.1 * vdd, (corner, output, level)
    plain_worst = subjects[PLAIN]["groups"]["all"]["worst"]["current_na"]
    assert row["current_na"] < plain_worst, (corner, row["current_na"], plain_worst)


def _pairs(state):
    """A state's vector as (input, level) pairs: EN0A01 gives EN 0, A0 1."""
    found, index = [], 0
    names = ["EN", "CI"] + [f"{letter}{bit}" for letter in "AB" for bit in range(4)]
    while index < len(state):
        name = next(name for name in names if state.startswith(name, index))
        index += len(name)
        found.append((name, int(state[index])))
        index += 1
    return found
