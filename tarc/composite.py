"""Kit composites: the figures that a cell's datasheet is set against."""

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

from . import TarcError
from .characterise import LOADS, MID, SLEWS, Plan
from .netlist import subckts
from .project import CONFIG, read_toml

COMPOSITES = Path("schem") / "composites.toml"
NETLISTS = Path("schem") / "composites.spice"


def mapping(project):
    return read_toml(project / COMPOSITES, COMPOSITES)


def blocks(project, sources=(NETLISTS,)):
    """The .subckt blocks of the netlist files, by name; the first file that defines a name wins."""
    found = {}
    for subckt in subckts(sources, follow=False, folder=project):
        found.setdefault(subckt.name, subckt)
    return found


def _expand(name, blocks, order):
    """The kit cells that name instantiates, once per instance; the composite blocks that it
    uses are appended to order, inner ones first."""
    cells = []
    for line in blocks[name].lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        model = words[-1]
        cells += _expand(model, blocks, order) if model in blocks else [model]
    if name not in order:
        order.append(name)
    return cells


def kit_cells(project):
    """Every kit cell that a composite or a topology places, sorted."""
    from .leak import TOPOLOGY_NETLISTS
    from .project import cells as library_cells

    found = blocks(project, sources=(TOPOLOGY_NETLISTS, NETLISTS))
    # A cell of ours with a schematic but not yet in the library is no kit cell either.
    ours = set(library_cells(project)) | {path.stem for path in (Path(project) / "schem").glob("*.sch")}
    used = set()
    for name in found:
        used |= set(_expand(name, found, []))
    return sorted(used - ours - set(found))


def kit_area(pdk_root, cells):
    """Area in um2 of kit cells, from the kit's LEF."""
    lef = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    text = lef.read_text()
    sizes = {}
    for match in re.finditer(r"^MACRO (\S+)\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.M | re.S):
        sizes[match.group(1)] = float(match.group(2)) * float(match.group(3))
    missing = [cell for cell in cells if cell not in sizes]
    if missing:
        raise TarcError(f"the kit's LEF has no {', '.join(missing)}")
    return sum(sizes[cell] for cell in cells)


def netlist(project, pdk_root, name, sources=(NETLISTS,), ours=()):
    """build/composite/NAME.spice with the extracted cells it needs; returns it and the kit cells' area.

    sources are the netlist files that hold NAME and the blocks it uses. Cells in ours are the
    library's own, which tarc pex must have extracted; every other cell is the kit's and is
    extracted here when missing."""
    found = blocks(project, sources)
    if name not in found:
        raise TarcError(f"{' or '.join(str(source) for source in sources)} has no .subckt {name}")
    order = []
    cells = _expand(name, found, order)
    extracted = project / "build" / "extracted"
    own = sorted(cell for cell in set(cells) & set(ours) if not (extracted / f"{cell}.spice").is_file())
    if own:
        raise TarcError(f"{name} needs build/extracted/{own[0]}.spice; run tarc pex --tool magic --all")
    kit_cells = set(cells) - set(ours)
    missing = sorted(cell for cell in kit_cells if not (extracted / f"{cell}.spice").is_file())
    if missing:
        result = subprocess.run(["signoff", "extract", str(CONFIG), *missing], cwd=project,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise TarcError(f"signoff extract of {', '.join(missing)} exited {result.returncode}")
        for cell in missing:
            if not (extracted / f"{cell}.spice").is_file():
                raise TarcError(f"signoff extract wrote no build/extracted/{cell}.spice")
    folder = project / "build" / "composite"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    lines = [f"* {name}: from {' and '.join(str(source) for source in sources)}, written by tarc"]
    lines += [f".include {extracted / cell}.spice" for cell in sorted(set(cells))]
    lines += [found[block].text for block in order]
    # Written aside and moved into place, so that a run of another command that reads it at
    # the same time sees the whole file.
    scratch = path.with_name(f"{path.name}.{os.getpid()}")
    scratch.write_text("\n".join(lines) + "\n")
    os.replace(scratch, path)
    return path, kit_area(pdk_root, [cell for cell in cells if cell in kit_cells])


class ComparePlan(Plan):
    """Leakage and mid-table runs of a composite, at the side states chosen for its cell."""

    def __init__(self, spec, corner, netlist, folder, runs, name):
        super().__init__(replace(spec, name=name), corner, netlist, folder)
        self.runs = runs

    def first(self):
        sessions = [session for session in super().first() if session.states]
        by_pin = {}
        for pin, key, rising in self.runs:
            if pin not in by_pin:
                by_pin[pin] = self.session(f"mid_{pin}")
                sessions.append(by_pin[pin])
            by_pin[pin].transients.append(self.transient(("mid", pin, key, rising, 0), pin, dict(key), rising,
                                                         SLEWS[MID[0]], LOADS[MID[1]], 0))
        return sessions


def summary(plan, choice, skip=()):
    """Worst mid-table delay, mean internal energy per transition and leakage of one plan; arcs
    from the pins in skip are left out."""
    delays, energies = [], []
    for (pin, output, _), (key, rising) in choice.items():
        # A static composite has no clock, so a clocked cell is compared on its evaluation arcs.
        if pin == plan.spec.clock or pin in skip:
            continue
        point = plan.mid[(pin, key, rising)]
        delays.append(point.delay[output])
        energies.append(plan._energy(point, output))
    leakage = list(plan.result.leakage.values())
    return {"delay_ns": max(delays), "energy_pj": sum(energies) / len(energies),
            "leakage_mean_pw": sum(leakage) / len(leakage), "leakage_worst_pw": max(leakage),
            "runs": plan.result.runs, "cpu_s": plan.result.cpu}


def comparable(plan):
    """The runs at which a cell and its composite are compared: the cell's chosen side states."""
    return sorted({(need[0],) + choice for need, choice in plan.choice.items() if need[0] != plan.spec.clock}, key=str)

