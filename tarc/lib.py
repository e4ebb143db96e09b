"""tarc lib: Liberty, Verilog models and datasheets for every cell and corner."""

import shutil
import time

from . import TarcError, cellspec, characterise, composite, constraint, datasheet, gating, liberty, switch, verilog
from .corners import corners as project_corners
from .project import pending_keys
from .sweep import vector
from .tools import pdk_root, require


def lib(project, cells, only_corner=None, update_views=False, workers=None):
    require("ngspice")
    kit = pdk_root()
    corners = project_corners(project)
    if only_corner:
        corners = [corner for corner in corners if corner.name == only_corner]
        if not corners:
            raise TarcError(f"no corner named {only_corner} in the specification")
    power_switch = {cell: switch.is_switch(project, cell) for cell in cells}
    switches = [switch.load(project, cell) for cell in cells if power_switch[cell]]
    specs = [cellspec.load(project, cell) for cell in cells if not power_switch[cell]]
    for name in cells:
        netlist = project / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise TarcError(f"{name}: {netlist.relative_to(project)} is missing; run tarc pex first")
    for corner in corners:
        characterise.check_axes(characterise.SLEWS, characterise.LOADS, *characterise.kit_axes(kit, corner))

    plans = []
    for corner in corners:
        for spec in specs:
            folder = project / "build" / "lib" / "runs" / spec.name / corner.name
            if folder.exists():
                shutil.rmtree(folder)
            plans.append(characterise.Plan(spec, corner, project / "build" / "extracted" / f"{spec.name}.spice", folder))
    pairs = []

    def companions():
        pairs.extend(_composites(project, kit, plans))
        return [(other, session) for _, other, _ in pairs for session in other.first()]

    start = time.monotonic()
    alongside = [(plan, work) for plan in plans for work in _constraints(plan, kit)]
    results = characterise.characterise(plans, kit, workers, companions, alongside) if plans else []
    switched = {}
    for corner in corners:
        for cell in switches:
            folder = project / "build" / "lib" / "runs" / cell.name / corner.name
            if folder.exists():
                shutil.rmtree(folder)
            netlist = project / "build" / "extracted" / f"{cell.name}.spice"
            switched.setdefault(corner.name, []).append((cell, switch.characterise(cell, netlist, corner, kit, folder)))
    wall = time.monotonic() - start

    _logic(project, results)
    comparisons = _compare(pairs)
    gatings = _gating(project, plans, comparisons)

    by_corner = {}
    for plan, result in zip(plans, results):
        by_corner.setdefault(plan.corner.name, []).append((plan.spec, result))
        print(f"lib {plan.spec.name} {plan.corner.name}: {result.runs} runs, {result.cpu:.1f} CPU-s "
              f"({result.parts_text()})")
    for corner in corners:
        for cell, result in switched.get(corner.name, []):
            print(f"lib {cell.name} {corner.name}: {result.runs} runs and its bench, {result.cpu:.1f} CPU-s")
    every = results + [other.result for _, other, _ in pairs]
    every += [result for found in switched.values() for _, result in found]
    print(f"lib: {sum(r.runs for r in every)} runs, {sum(r.cpu for r in every) / 60:.2f} CPU-min, {wall:.1f} s wall, "
          "kit composites included")

    written = []
    for corner in corners:
        path = project / "build" / "lib" / f"{corner.library}.lib"
        liberty.write(corner, by_corner.get(corner.name, []), path, switched.get(corner.name, []))
        liberty.read(path)
        written.append(path)
        print(f"lib: {path.relative_to(project)}")

    names = {corner.name for corner in corners}
    if {"tt", "ss"} <= names:
        typical = dict((spec.name, result) for spec, result in by_corner.get("tt", []))
        worst = dict((spec.name, result) for spec, result in by_corner.get("ss", []))
        for spec in specs:
            path = project / "build" / "verilog" / f"{spec.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.model(spec, typical[spec.name], worst[spec.name]))
            datasheet.write(project, spec, [typical[spec.name], worst[spec.name]], project / "build" / "doc",
                            comparisons.get(spec.name), gatings.get(spec.name))
            written += [path, project / "build" / "doc" / f"{spec.name}.md"]
            print(f"lib: build/verilog/{spec.name}.v, build/doc/{spec.name}.md")
        for cell in switches:
            path = project / "build" / "verilog" / f"{cell.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.switch_model(cell))
            figures = [dict((c.name, r) for c, r in switched[name])[cell.name] for name in ("tt", "ss")]
            datasheet.write_switch(project, cell, figures, project / "build" / "doc")
            written += [path, project / "build" / "doc" / f"{cell.name}.md"]
            print(f"lib: build/verilog/{cell.name}.v, build/doc/{cell.name}.md")
    elif update_views:
        raise TarcError("--update-views needs both tt and ss")

    if update_views:
        for path in written:
            if path.suffix == ".lib":
                target = project / "views" / "lib" / path.name
            elif path.suffix == ".v":
                target = project / "views" / "verilog" / path.name
            else:
                target = project / "doc" / "cells" / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            if path.suffix == ".md" and path.with_suffix(".png").is_file():
                shutil.copyfile(path.with_suffix(".png"), target.with_suffix(".png"))
            print(f"update {target.relative_to(project)}")


class Clocked:
    """One setup or hold bisection of a clocked cell, or its precharge time, as work for the
    characteriser's pool; its figures go into the cell's result."""

    def __init__(self, result, plan, item, kit):
        self.result, self.plan, self.item = result, plan, item
        self.runs = constraint.STEPS if item is not None else 1

    def call(self, kit):
        if self.item is None:
            return constraint.precharge(self.plan, kit)
        return constraint.measure(self.plan, self.item, kit)

    def take(self, output):
        result = self.result
        if self.item is None:
            value, state, cpu = output
            result.precharge = (value, state)
        else:
            value, cpu = output
            self.item.value, self.item.cpu = value, cpu
            result.constraints.append(self.item)
        result.cpu += cpu
        result.runs += self.runs
        runs, spent = result.parts.get("constraints", (0, 0.0))
        result.parts["constraints"] = (runs + self.runs, spent + cpu)


def _constraints(plan, kit):
    """Setup, hold and precharge time of a clocked cell: none for another."""
    spec = plan.spec
    if not spec.clock:
        return []
    own = constraint.Plan(spec, plan.corner, plan.netlist, plan.folder / "constraints")
    items = constraint.constraints(spec, spec.constrained) + [None]
    return [Clocked(plan.result, own, item, kit) for item in items]


def _composites(project, kit, plans):
    """A plan for each cell's kit composite at tt, at the side states chosen for the cell."""
    names = composite.mapping(project)
    pairs = []
    for plan in plans:
        if plan.corner.name != "tt" or plan.spec.name not in names:
            continue
        name = names[plan.spec.name]
        path, area = composite.netlist(project, kit, name)
        folder = project / "build" / "lib" / "runs" / name / plan.corner.name
        if folder.exists():
            shutil.rmtree(folder)
        other = composite.ComparePlan(plan.spec, plan.corner, path, folder, composite.comparable(plan), name)
        pairs.append((plan, other, area))
    return pairs


def _compare(pairs):
    """Each cell's figures at tt beside its kit composite's."""
    comparisons = {}
    for plan, other, area in pairs:
        ours = composite.summary(plan, plan.choice)
        theirs = composite.summary(other, plan.choice)
        ours["area_um2"], theirs["area_um2"] = plan.spec.area, area
        comparisons[plan.spec.name] = {"cell": ours, "composite": theirs, "name": other.spec.name}
        print(f"lib {other.spec.name} tt: {other.result.runs} runs, {other.result.cpu:.1f} CPU-s "
              f"({other.result.parts_text()})")
    return comparisons


def _gating(project, plans, comparisons):
    """A gated cell's figures at tt beside its ungated counterpart's and that one's kit composite's:
    the arcs from EN are left out, and its leakage is split into standby (EN low) and active."""
    found = {}
    for plan in plans:
        spec = plan.spec
        if plan.corner.name != "tt" or "EN" not in spec.inputs or not spec.name.endswith("_gated"):
            continue
        plain = spec.name[:-len("_gated")]
        if plain not in comparisons:
            raise TarcError(f"{spec.name}: its ungated counterpart {plain} and that one's kit composite were "
                            "not characterised in this run")
        ours = composite.summary(plan, plan.choice, skip=("EN",))
        ours["area_um2"] = spec.area
        for part, level in (("standby", 0), ("active", 1)):
            values = [value for key, value in plan.result.leakage.items() if dict(key)["EN"] == level]
            ours[f"{part}_mean_pw"], ours[f"{part}_worst_pw"] = sum(values) / len(values), max(values)
        found[spec.name] = {"cell": ours, "plain": comparisons[plain]["cell"], "plain_name": plain,
                            "composite": comparisons[plain]["composite"], "name": comparisons[plain]["name"],
                            "sweep": gating.read_sweep(project)}
    return found


def _logic(project, results):
    """Every input state against the function: a miss stops the run unless signoff/pending lists it."""
    listed = pending_keys(project)
    unlisted = []
    for result in results:
        checked = len(result.leakage)
        if not checked:
            raise TarcError(f"{result.cell} {result.corner.name}: no input states were run, so no logic was checked")
        for state, output, level in result.misses:
            key = f"plan:logic:{result.cell}:{result.corner.name}:{vector(state)}"
            print(f"logic miss {result.cell} {result.corner.name} {vector(state)}: {output} at {level:.3f} V"
                  + ("" if key in listed else " (not in signoff/pending)"))
            if key not in listed:
                unlisted.append(key)
        print(f"logic {result.cell} {result.corner.name}: {checked} vectors, {len(result.misses)} misses")
    if unlisted:
        raise TarcError(f"{len(unlisted)} logic misses are not in signoff/pending, first {unlisted[0]}")
