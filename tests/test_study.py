import os
import subprocess
from pathlib import Path

import pytest

from tarc import TarcError, study
from tarc.corners import Corner
from tarc.spice import _lib_lines, spiceinit

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")


def pwl(points, step=1e-12):
    """Samples of a piecewise-linear waveform given as (time, value) corners."""
    times, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(1, round((t1 - t0) / step))
        for index in range(count):
            times.append(t0 + (t1 - t0) * index / count)
            values.append(v0 + (v1 - v0) * index / count)
    times.append(points[-1][0])
    values.append(points[-1][1])
    return times, values


# transitions

def test_full_swing_moves_are_counted():
    _, values = pwl([(0, 0), (1e-10, 1.2), (2e-10, 1.2), (3e-10, 0), (4e-10, 1.2)])
    assert study.transitions(values, 0.0, 1.2) == 3


@pytest.mark.parametrize("height, moves", [(0.59, 0), (0.61, 2)])
def test_a_glitch_either_side_of_half_the_swing(height, moves):
    _, values = pwl([(0, 0), (1e-10, height), (2e-10, 0)])
    assert study.transitions(values, 0.0, 1.2) == moves


def test_a_glitch_down_from_high_is_measured_from_the_top():
    _, values = pwl([(0, 1.2), (1e-10, 1.2 - 0.59), (2e-10, 1.2)])
    assert study.transitions(values, 0.0, 1.2) == 0


def test_a_partial_swing_node_counts_against_its_own_swing():
    """A 0.6 VDD pulse on a node that settles at 0 and 0.6 VDD: two moves, though it never
    reaches a fixed band around VDD/2 with hysteresis."""
    _, values = pwl([(0, 0), (1e-9, 0.72), (5e-9, 0.72), (6e-9, 0)])
    assert study.transitions(values, 0.0, 0.72) == 2


def test_a_node_that_never_moves_between_settled_levels_has_no_transition():
    assert study.transitions([0.0, 0.3, 0.0], 0.5, 0.5) == 0


# settled levels

def test_settled_levels_are_read_at_the_given_moments():
    times, values = pwl([(0, 0), (1e-9, 0), (1.1e-9, 1.2), (3e-9, 1.2), (3.1e-9, 0.1), (4e-9, 0.1)])
    assert study.settled(times, values, [0.9e-9, 2.9e-9, 3.9e-9], "n1") == pytest.approx((0.0, 1.2))


@pytest.mark.parametrize("times, values, ends, message", [
    ([0.0, 1.0], [0.0], [0.5], "a value for each time"),
    ([0.0, 1.0], [0.0, float("nan")], [0.5], "not finite"),
    ([0.0, 0.0], [0.0, 1.0], [0.5], "do not rise"),
    ([0.0, 1.0], [0.0, 1.0], [], "no settled moment"),
    ([0.0, 1.0], [0.0, 1.0], [2.0], "outside the waveform"),
])
def test_missing_or_garbled_waveforms_fail(times, values, ends, message):
    with pytest.raises(TarcError, match=message):
        study.settled(times, values, ends, "n1")


# charge per window

def test_charge_of_a_constant_current_between_samples():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    currents = [-1e-3] * 4
    assert study.charges(times, currents, [0.5e-9, 1.5e-9, 2.5e-9], "vdd") == pytest.approx([1e-12, 1e-12])


@pytest.mark.parametrize("edges, message", [([1e-9], "two or more"), ([2e-9, 1e-9], "two or more"),
                                            ([0.0, 5e-9], "leave the waveform")])
def test_bad_windows_fail(edges, message):
    with pytest.raises(TarcError, match=message):
        study.charges([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], edges, "vdd")


def test_charge_of_an_inverter_against_cv_squared(tmp_path):
    """The inverter's output rises onto 200 fF: VDD delivers about C times VDD, the rest being the
    inverter's own drain charge and its short-circuit current."""
    load = 200e-15
    deck = ["* inverter charging a capacitor"] + _lib_lines(KIT, TT) + [
        f".temp {TT.temp:g}", f".include {CASES / 'tarc_case_inv.spice'}",
        "xinv y a vdd 0 tarc_case_inv", f"vvdd vdd 0 {TT.vdd:g}",
        f"va a 0 pwl(0 {TT.vdd:g} 1n {TT.vdd:g} 1.05n 0)", f"cload y 0 {load:g}",
        ".control", "tran 1p 6n", "wrdata out.txt i(vvdd)", "quit", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(spiceinit(KIT))
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    rows = [line.split() for line in (tmp_path / "out.txt").read_text().splitlines() if line.strip()]
    times, currents = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    charge = study.charges(times, currents, [0.5e-9, 5.9e-9], "vdd")[0]
    assert charge * TT.vdd == pytest.approx(load * TT.vdd ** 2, rel=0.10)
