"""The characteriser's table runs against the same points at a 2 ps maximum step.

One edge of the extracted tarc_fa_mirror_x1 at the slow-input, small-load table corner, where a
step tied to the print step once put output slews 20 % off, and at mid-table. Each delay and
slew must be within 2 % or 1 ps of the fine-step run. The fixed step that the characteriser had
before is kept as a patch in tests/faults/, applied to a copy of tarc, which this test must catch.

These run after `tarc pex` (make built); a missing file fails."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_fa_mirror_x1"
PATCH = ROOT / "tests" / "faults" / "table_fixed_step.patch"
KIT = os.environ.get("PDK_ROOT", "")
REL, ABS = 0.02, 1e-3      # 2 %, or 1 ps in ns
# B rising with A low and CI high: CO rises and S falls, both loaded alike. Of six edges tried
# at the table corner, this one put S's slew furthest off under the fixed step (1.74 ps, 5.3 %).
PIN, SIDE, RISING = "B", {"A": 0, "CI": 1}, True


def fine(text):
    """The same deck with every step at 2 ps or less and ngspice's default tolerances."""
    from tarc.spice import CONTROLLED

    text = text.replace(CONTROLLED + "\n", "")
    return re.sub(r"^tran (\S+) (\S+)$", lambda match: f"tran 1e-12 {match.group(2)} 0 2e-12", text, flags=re.M)


def points(folder, reference=False):
    """Delay and slew of each moving output at both table points, as the characteriser takes them."""
    from tarc import cellspec, characterise, spice, sweep
    from tarc.corners import Corner

    tt = Corner("tt", "tt", 1.2, 25)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise AssertionError(f"{netlist.relative_to(ROOT)} is missing; run make extract first")
    spec = cellspec.load(ROOT, CELL)
    plan = characterise.Plan(spec, tt, netlist, folder)
    before = dict(SIDE, **{PIN: 0 if RISING else 1})
    start = plan.session("start")
    start.states = [before]
    values, _ = sweep.operating_points(start, KIT)
    plan.nodes[characterise.state_key(before)] = values[0]["nodes"]
    session = plan.session("table")
    session.start = plan.start(PIN, characterise.state_key(SIDE), RISING)
    corner_point = (characterise.SLEWS[-1], characterise.LOADS[0])
    mid_point = (characterise.SLEWS[characterise.MID[0]], characterise.LOADS[characterise.MID[1]])
    for slew, load in (corner_point, mid_point):
        session.transients.append(plan.transient(("grid", PIN, characterise.state_key(SIDE), RISING, (0, 0)),
                                                 PIN, SIDE, RISING, slew, load, 0))
    text = spice.deck(session, KIT)
    if reference:
        text = fine(text)
    log, _ = spice.ngspice(session.folder, text, KIT, session.label)
    measured = spice.parse(log)
    found = {}
    for index, (transient, name) in enumerate(zip(session.transients, ("corner", "mid"))):
        point = characterise._point(transient, measured.get(index, {}), spec, tt)
        if point is None:
            raise AssertionError(f"{name}: the run did not settle; see {session.folder}")
        for output in transient.moving:
            found[(name, output, "delay")] = point.delay[output]
            found[(name, output, "slew")] = point.slew[output]
    return found


def misses(folder):
    """Figures of the table runs more than 2 % and 1 ps from the fine-step runs."""
    ours = points(Path(folder) / "ours")
    fine_step = points(Path(folder) / "fine", reference=True)
    found = []
    for key, value in sorted(ours.items()):
        error = abs(value - fine_step[key])
        if error > max(REL * abs(fine_step[key]), ABS):
            found.append(f"{' '.join(key)}: {value * 1e3:.2f} ps against {fine_step[key] * 1e3:.2f} ps")
    return found, ours


def test_table_runs_agree_with_a_two_picosecond_step(tmp_path):
    found, ours = misses(tmp_path)
    # Both outputs move at both points.
    assert len(ours) == 8
    assert not found, "; ".join(found)


def test_the_fixed_step_of_before_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "tarc", copy / "tarc")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, __file__, str(tmp_path / "runs"), str(copy)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "corner" in result.stdout and "slew" in result.stdout, result.stdout


if __name__ == "__main__":
    import tarc

    # The planted copy must be the one imported, not the installed tarc.
    if Path(tarc.__file__).resolve().parents[1] != Path(sys.argv[2]).resolve():
        print(f"imported {tarc.__file__}, not the copy")
        sys.exit(2)
    found, _ = misses(sys.argv[1])
    print("\n".join(found))
    sys.exit(1 if found else 0)
