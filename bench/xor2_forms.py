"""Standby leakage over all four input states and the slowest mid-table delay of each XOR and
XNOR form in schem/xor2_forms.spice, at tt and ss, by tarc's characteriser on the schematic
netlists. Run it from the project's root; it writes its runs under build/xor2_forms/."""

import os
import sys
from pathlib import Path

from liberty.types import parse_boolean_function

import forms
from tarc import TarcError
from tarc.cellspec import CellSpec, Stages
from tarc.characterise import LOADS, MID, SLEWS
from tarc.corners import corners
from tarc.netlist import parse
from tarc.tools import pdk_root

FORMS = Path("schem") / "xor2_forms.spice"
FUNCTIONS = {"xor2": ("X", "A^B"), "xnor2": ("Y", "!(A^B)")}


def spec_of(name, path):
    output, text = FUNCTIONS[name.split("_")[0]]
    ports, devices = parse(path, name)
    return CellSpec(name, ["A", "B"], [output], {output: parse_boolean_function(text)}, {output: text}, ports,
                    0.0, Stages(devices))


def measure(project, corner, kit):
    """{form: (worst leakage pW, mean leakage pW, slowest mid-table delay ns, its arc, devices)}."""
    found = {}
    for name, (plan, devices) in forms.simulate(project, corner, kit, FORMS, spec_of, os.cpu_count() or 1).items():
        leakage = list(plan.result.leakage.values())
        output = plan.spec.outputs[0]
        slowest = max(((point.delay[output], pin, rising) for (pin, _, rising), point in plan.mid.items()
                       if output in point.delay), key=lambda entry: entry[0])
        found[name] = (max(leakage), sum(leakage) / len(leakage), *slowest, devices)
    return found


def main():
    project = Path.cwd()
    kit = pdk_root()
    print(f"xor2 forms: leakage over the four input states, and the slowest delay at {SLEWS[MID[0]]} ns, "
          f"{LOADS[MID[1]] * 1000:g} fF")
    print(f"{'form':16} {'corner':6} {'devices':>7} {'worst pW':>9} {'mean pW':>9} {'delay ns':>9}  arc")
    for corner in corners(project):
        for name, (worst, mean, delay, pin, rising, devices) in measure(project, corner, kit).items():
            edge = "rise" if rising else "fall"
            print(f"{name:16} {corner.name:6} {devices:7d} {worst:9.1f} {mean:9.1f} {delay:9.3f}  {pin} {edge}")


if __name__ == "__main__":
    try:
        main()
    except TarcError as error:
        sys.exit(f"xor2 forms: {error}")
