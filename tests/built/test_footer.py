"""tarc_sleep_ft_x4's Liberty figures against second simulations of the extracted footer.

signoff's footer bench judges on-resistance, off current and wake-up; EN's capacitance and the
leakage states are ours alone, so they are checked here by other means."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from tarc.corners import Corner
from tarc.spice import _lib_lines, spiceinit

ROOT = Path(__file__).resolve().parents[2]
CELL = "tarc_sleep_ft_x4"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")


def built(*parts):
    path = ROOT.joinpath("build", *parts)
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make lib first"
    return path


def footer_group():
    library = parse_liberty(built("lib", f"{TT.library}.lib").read_text())
    for group in library.get_groups("cell"):
        if group.args[0] == CELL:
            return group
    raise AssertionError(f"the tt Liberty has no {CELL}")


def simulate(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(KIT))
    lines = ["* tarc_sleep_ft_x4 second simulation"] + _lib_lines(KIT, TT)
    lines += [f".temp {TT.temp:g}", f".include {built('extracted', CELL + '.spice')}"] + body + [".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_en_capacitance_against_small_signal(tmp_path):
    """Charge over swing equals C(V) averaged over the swing; take C(V) from .ac at five biases."""
    pin = next(group for group in footer_group().get_groups("pin") if group.args[0] == "EN")
    liberty = float(pin["capacitance"])

    biases = np.linspace(0.0, TT.vdd, 5)
    body = ["xdut vgnd en vdd 0 tarc_sleep_ft_x4", f"vvdd vdd 0 {TT.vdd:g}", "vvgnd vgnd 0 0",
            "ven en 0 dc 0 ac 1", ".control"]
    for index, bias in enumerate(biases):
        body += [f"alter ven dc = {bias:g}", "ac lin 1 1meg 1meg",
                 f"let c{index} = -imag(i(ven)) / (2 * pi * 1e6)", f'echo "CAP {index} $&c{index}"']
    body += ["quit", ".endc"]
    text = simulate(tmp_path, body)
    found = dict((int(index), float(value)) for index, value in re.findall(r"^CAP (\d+) (\S+)", text, re.M))
    assert sorted(found) == list(range(len(biases))), text[-2000:]
    values = np.array([found[index] for index in range(len(biases))]) * 1e12
    mean = np.trapezoid(values, biases) / TT.vdd
    assert 0.85 < liberty / mean < 1.15, (liberty, mean, values)


def test_off_leakage_against_the_bench_off_current(tmp_path):
    """EN low with VGND at VDD: the Liberty state is VDD times the footer's off current, plus EN's own."""
    states = {group["when"]: float(group["value"]) for group in footer_group().get_groups("leakage_power")}
    assert set(states) == {"!EN", "EN"}, states

    body = ["xdut vgnd en vdd 0 tarc_sleep_ft_x4", f"vvdd vdd 0 {TT.vdd:g}", f"vvgnd vgnd 0 {TT.vdd:g}",
            "ven en 0 0", ".control", "op", "let ioff = -i(vvgnd)", 'echo "IOFF $&ioff"', "quit", ".endc"]
    text = simulate(tmp_path, body)
    match = re.search(r"^IOFF (\S+)", text, re.M)
    assert match, text[-2000:]
    power = float(match.group(1)) * TT.vdd * 1e12
    assert 0.9 < states["!EN"] / power < 1.1, (states, power)
