"""Standby leakage in each input state and mid-table delays of the tarc_pg_x1 forms in
schem/pg_forms.spice, at tt and ss, by tarc's characteriser on the schematic netlists. Run it
from the project's root; it writes its runs under build/pg_forms/."""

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

FORMS = Path("schem") / "pg_forms.spice"
FUNCTIONS = {"P": "A^B", "G": "A&B"}
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def spec_of(name, path):
    ports, devices = parse(path, name)
    functions = {output: parse_boolean_function(text) for output, text in FUNCTIONS.items()}
    return CellSpec(name, ["A", "B"], list(FUNCTIONS), functions, dict(FUNCTIONS), ports, 0.0, Stages(devices))


def slowest(plan, output, pin=None, edge=None):
    """The slowest mid-table delay of output, from pin or any input, for one output edge or
    both: (ns, pin, output edge)."""
    found = []
    for (edge_pin, key, rising), point in plan.mid.items():
        if output not in point.delay or pin not in (None, edge_pin):
            continue
        rises = plan.spec.value(output, {**dict(key), edge_pin: int(rising)})
        if edge in (None, rises):
            found.append((point.delay[output], edge_pin, "rise" if rises else "fall"))
    return max(found)


def measure(project, corner, kit):
    """{form: (leakage pW by (A, B), A to G rising, A to G falling, slowest to P, devices)}."""
    found = {}
    # One ngspice run at a time: the machine is shared.
    for name, (plan, devices) in forms.simulate(project, corner, kit, FORMS, spec_of, 1).items():
        leakage = {(dict(key)["A"], dict(key)["B"]): value for key, value in plan.result.leakage.items()}
        found[name] = (leakage, slowest(plan, "G", "A", 1), slowest(plan, "G", "A", 0), slowest(plan, "P"), devices)
    return found


def main():
    project = Path.cwd()
    kit = pdk_root()
    print(f"pg forms: leakage in each input state (A B), and the slowest delays at {SLEWS[MID[0]]} ns, "
          f"{LOADS[MID[1]] * 1000:g} fF")
    states = " ".join(f"{f'{a}{b} pW':>8}" for a, b in STATES)
    print(f"{'form':8} {'corner':6} {'devices':>7} {states} {'mean pW':>8}  {'A to G rise':>11} {'fall':>6}  slowest to P")
    for corner in corners(project):
        for name, (leakage, rise, fall, p, devices) in measure(project, corner, kit).items():
            values = " ".join(f"{leakage[state]:8.1f}" for state in STATES)
            mean = sum(leakage.values()) / len(leakage)
            print(f"{name:8} {corner.name:6} {devices:7d} {values} {mean:8.1f}  {rise[0]:11.3f} {fall[0]:6.3f}  "
                  f"{p[0]:.3f} ({p[1]}, {p[2]})")


if __name__ == "__main__":
    try:
        main()
    except TarcError as error:
        sys.exit(f"pg forms: {error}")
