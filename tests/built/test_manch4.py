"""tarc_cc_manch4's characterisation against direct simulation of the extracted slice.

These run after `tarc lib` (make built), on build/extracted and build/lib; a missing file fails."""

import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tarc import cellspec
from tarc.characterise import LOADS, SLEWS
from tarc.corners import Corner, kit_liberty
from tarc.spice import _lib_lines, spiceinit

from tables import lookup

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_cc_manch4"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
MID_SLEW, MID_LOAD = SLEWS[2], LOADS[2]


def built(*parts):
    path = ROOT.joinpath("build", *parts)
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make lib first"
    return path


def cell_group(path, name):
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        if group.args[0] == name:
            return group
    raise AssertionError(f"{path.name} has no cell {name}")


def arc(cell, output, related, table):
    for pin in cell.get_groups("pin"):
        if pin.args[0] != output:
            continue
        for timing in pin.get_groups("timing"):
            if timing.get("related_pin") == related:
                group = timing.get_groups(table)[0]
                return (group.get_array("index_1").flatten(), group.get_array("index_2").flatten(),
                        group.get_array("values"))
    raise AssertionError(f"no {table} from {related} to {output}")


def pin_cap(cell, name):
    for pin in cell.get_groups("pin"):
        if pin.args[0] == name:
            return float(pin.get("capacitance"))
    raise AssertionError(f"no pin {name}")


def simulate(folder, lines, measures):
    """One ngspice run at tt; returns the measured values by name, failing on any missing."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(KIT))
    deck = ["* tarc test", *_lib_lines(KIT, TT), ".temp 25", *lines]
    deck += [f".meas tran {name} {spec}" for name, spec in measures.items()] + [".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for name in measures:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"{name} was not measured; see {folder}"
        values[name] = float(match.group(1)) * 1e9
    return values


def ramp(node, slew):
    """A straight rising ramp of the given 20 to 80 % time, starting at 0.5 ns."""
    full = slew / 0.6
    return f"v{node} {node} 0 pwl(0 0 0.5n 0 {0.5 + full}n {TT.vdd})"


def test_next_switch_on_is_the_slower_side_state_for_ci_to_c1(tmp_path):
    """Review R4: CI to C1 does not depend on A1 or B1, but bit 1's transmission gate loads the
    node that C1 is buffered from. The candidates must hold A1 and B1, the run with the gate on
    must be slower than with it off, and the Liberty table at mid-table must hold the slower."""
    spec = cellspec.load(ROOT, CELL)
    candidates = spec.candidates("CI", "C1")
    assert {"A1", "B1"} <= set(candidates)

    netlist = built("extracted", f"{CELL}.spice")
    ports = spec.ports
    delays = {}
    for name, levels in (("on", {"A0": 1, "A1": 1}), ("off", {"A0": 1})):
        lines = [f".include {netlist}", f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
                 f"vvdd vdd 0 {TT.vdd}", "vvss vss 0 0", ramp("ci", MID_SLEW)]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {TT.vdd * levels.get(pin, 0)}" for pin in spec.inputs if pin != "CI"]
        lines += [f"c{output.lower()} {output.lower()} 0 {MID_LOAD}p" for output in spec.outputs]
        lines += [".tran 2p 4n"]
        half = TT.vdd / 2
        delays[name] = simulate(tmp_path / name, lines, {
            "d": f"trig v(ci) val={half} rise=1 targ v(c1) val={half} rise=1"})["d"]
    assert delays["on"] > 1.03 * delays["off"], delays

    cell = cell_group(built("lib", f"{TT.library}.lib"), CELL)
    table = lookup(arc(cell, "C1", "CI", "cell_rise"), MID_SLEW, MID_LOAD)
    assert table == pytest.approx(delays["on"], rel=0.02)


def test_liberty_carry_chain_against_a_transient_of_two_slices(tmp_path):
    """Review R7: CI to CO of two chained slices, loaded as in tarc_add8 (every C and P pin on a
    tarc_sum4, the lower CO also on the upper CI, the upper CO on a register's D), against the
    hand sum of the two Liberty arcs at the loads that the Liberty pins give."""
    cell = cell_group(built("lib", f"{TT.library}.lib"), CELL)
    kit = parse_liberty(kit_liberty(KIT, TT).read_text())
    kit_cells = {group.args[0]: group for group in kit.get_groups("cell")}
    sum_c0 = pin_cap(cell_group(built("lib", f"{TT.library}.lib"), "tarc_sum4"), "C0")
    register_d = pin_cap(kit_cells["sg13g2_dfrbp_1"], "D")
    carry_in = pin_cap(cell, "CI")

    slew = MID_SLEW
    sums = {}
    for edge, (delay_table, slew_table) in (("rise", ("cell_rise", "rise_transition")),
                                           ("fall", ("cell_fall", "fall_transition"))):
        first_load = carry_in + sum_c0
        first = lookup(arc(cell, "CO", "CI", delay_table), slew, first_load)
        between = lookup(arc(cell, "CO", "CI", slew_table), slew, first_load)
        second = lookup(arc(cell, "CO", "CI", delay_table), between, register_d)
        sums[edge] = first + second

    manch4, sums_row = built("extracted", f"{CELL}.spice"), built("extracted", "tarc_sum4.spice")
    lines = [f".include {manch4}", f".include {sums_row}", f"vvdd vdd 0 {TT.vdd}", "vvss vss 0 0"]
    carries = ["ci", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "co"]
    for slice_, base in (("low", 0), ("high", 4)):
        outputs = [carries[base + k] for k in (1, 2, 3, 4)] + [f"p{base + k}" for k in range(4)]
        inputs = [f"a{base + k}" for k in range(4)] + [f"b{base + k}" for k in range(4)] + [carries[base]]
        lines.append(f"x{slice_} {' '.join(outputs + inputs)} vdd vss {CELL}")
        bits = range(base, base + 4)
        lines.append(f"xsum_{slice_} {' '.join(f's{bit}' for bit in bits)} {' '.join(f'p{bit}' for bit in bits)} "
                     f"{' '.join(carries[bit] for bit in bits)} vdd vss tarc_sum4")
    for bit in range(8):
        lines += [f"va{bit} a{bit} 0 {TT.vdd}", f"vb{bit} b{bit} 0 0"]
    # CI rises at 0.5 ns and falls at 4 ns, both as straight ramps of the table's slew.
    full = slew / 0.6
    lines += [f"cd co 0 {register_d}p",
              f"vci ci 0 pwl(0 0 0.5n 0 {0.5 + full}n {TT.vdd} 4n {TT.vdd} {4 + full}n 0)", ".tran 5p 8n"]
    half = TT.vdd / 2
    direct = simulate(tmp_path / "chain", lines, {
        "rise": f"trig v(ci) val={half} rise=1 targ v(co) val={half} rise=1",
        "fall": f"trig v(ci) val={half} fall=1 targ v(co) val={half} fall=1"})
    for edge in ("rise", "fall"):
        assert sums[edge] == pytest.approx(direct[edge], rel=0.10), (edge, sums, direct)
