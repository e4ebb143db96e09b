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
from tables import edge_points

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
    from tarc import cellspec, characterise
    from tarc.corners import Corner

    tt = Corner("tt", "tt", 1.2, 25)
    spec = cellspec.load(ROOT, CELL)
    corner_point = (characterise.SLEWS[-1], characterise.LOADS[0])
    mid_point = (characterise.SLEWS[characterise.MID[0]], characterise.LOADS[characterise.MID[1]])
    runs = edge_points(spec, tt, ROOT / "build" / "extracted" / f"{CELL}.spice", folder, PIN, SIDE, RISING,
                       [corner_point, mid_point], KIT, edit=fine if reference else None)
    found = {}
    for point, name in zip(runs, ("corner", "mid")):
        for output in point.delay:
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
