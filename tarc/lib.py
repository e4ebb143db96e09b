"""tarc lib: Liberty, Verilog models and datasheets for every cell and corner."""

import shutil
import time

from . import TarcError, cellspec, characterise, datasheet, liberty, verilog
from .corners import corners as project_corners
from .tools import pdk_root, require


def lib(project, cells, only_corner=None, update_views=False, workers=None):
    require("ngspice")
    kit = pdk_root()
    corners = project_corners(project)
    if only_corner:
        corners = [corner for corner in corners if corner.name == only_corner]
        if not corners:
            raise TarcError(f"no corner named {only_corner} in the specification")
    specs = [cellspec.load(project, cell) for cell in cells]
    for spec in specs:
        netlist = project / "build" / "extracted" / f"{spec.name}.spice"
        if not netlist.is_file():
            raise TarcError(f"{spec.name}: {netlist.relative_to(project)} is missing; run tarc pex first")
    for corner in corners:
        characterise.check_axes(characterise.SLEWS, characterise.LOADS, *characterise.kit_axes(kit, corner))

    plans = []
    for corner in corners:
        for spec in specs:
            folder = project / "build" / "lib" / "runs" / spec.name / corner.name
            if folder.exists():
                shutil.rmtree(folder)
            plans.append(characterise.Plan(spec, corner, project / "build" / "extracted" / f"{spec.name}.spice", folder))
    start = time.monotonic()
    results = characterise.characterise(plans, kit, workers)
    wall = time.monotonic() - start

    by_corner = {}
    for plan, result in zip(plans, results):
        by_corner.setdefault(plan.corner.name, []).append((plan.spec, result))
        print(f"lib {plan.spec.name} {plan.corner.name}: {result.runs} runs, {result.cpu:.1f} CPU-s")
    print(f"lib: {sum(r.runs for r in results)} runs, {sum(r.cpu for r in results) / 60:.2f} CPU-min, {wall:.1f} s wall")

    written = []
    for corner in corners:
        path = project / "build" / "lib" / f"{corner.library}.lib"
        liberty.write(corner, by_corner[corner.name], path)
        liberty.read(path)
        written.append(path)
        print(f"lib: {path.relative_to(project)}")

    names = {corner.name for corner in corners}
    if {"tt", "ss"} <= names:
        typical = dict((spec.name, result) for spec, result in by_corner["tt"])
        worst = dict((spec.name, result) for spec, result in by_corner["ss"])
        for spec in specs:
            path = project / "build" / "verilog" / f"{spec.name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.model(spec, typical[spec.name], worst[spec.name]))
            datasheet.write(project, spec, [typical[spec.name], worst[spec.name]], project / "build" / "doc")
            written += [path, project / "build" / "doc" / f"{spec.name}.md"]
            print(f"lib: build/verilog/{spec.name}.v, build/doc/{spec.name}.md")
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
            if path.suffix == ".md":
                shutil.copyfile(path.with_suffix(".png"), target.with_suffix(".png"))
            print(f"update {target.relative_to(project)}")
