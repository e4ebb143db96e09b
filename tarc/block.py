"""tarc block: tarc_add8 through ORFS, then each topology's path at tt and ss in OpenSTA."""

import json
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from . import TarcError
from .corners import corners as project_corners, kit_liberty
from .tools import pdk_root, require, tail

DESIGN = "tarc_add8"
TOPOLOGIES = ("kit", "mirror", "ripple", "manchester", "dynamic")


def results_dir(project):
    return project / "build" / "block" / "results" / "ihp-sg13g2" / DESIGN / "base"


def _views(project, cells, corners):
    needed = [project / "build" / "lef" / "tarc_site.lef"]
    for cell in cells:
        needed += [project / "build" / "lef" / f"{cell}.lef", project / "build" / "gds" / f"{cell}.gds"]
    needed += [project / "build" / "lib" / f"{corner.library}.lib" for corner in corners]
    missing = [str(path.relative_to(project)) for path in needed if not path.is_file()]
    if missing:
        raise TarcError(f"views missing for the block: {', '.join(missing)}; run tarc build and tarc lib")


def _flow(project, workers):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise TarcError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    work = project / "build" / "block"
    # ORFS remakes a stage only when a file that its Makefile knows has changed, and our hooks
    # (floorplan, tracks, routing) are not among them, so every run starts from synthesis.
    for part in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={project / 'block' / 'config.mk'}", f"TARC_ROOT={project}",
               f"WORK_HOME={work}", f"NUM_CORES={workers}"]
    # The flow is a make of its own: flags of a make that runs tarc (such as the project's
    # --jobs) must not reach it, since its stages depend on each other's outputs.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(env, TMPDIR="/tmp"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise TarcError(f"the ORFS flow stopped (exit {result.returncode}); {log}:\n{tail(log)}")
    return time.monotonic() - start, cpu


def _check_cells(project, cells):
    netlist = results_dir(project) / "6_final.v"
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise TarcError(f"the flow wrote no {netlist.relative_to(project)}") from None
    unused = [cell for cell in cells if not re.search(rf"^\s*{cell}\s", text, re.M)]
    if unused:
        raise TarcError(f"the routed block does not use {', '.join(unused)}")


PATH_BLOCK = re.compile(r"TARC_PATH_BEGIN (\S+) (\S+)\n(.*?)TARC_PATH_END \1 \2", re.S)


def parse_paths(text):
    """Startpoint, endpoint, arrival, required and slack of each topology's reported path."""
    found = {}
    for topology, corner, report in PATH_BLOCK.findall(text):
        figures = {}
        for key, pattern in (("startpoint", r"^Startpoint: (\S+)"), ("endpoint", r"^Endpoint: (\S+)"),
                             ("arrival_ns", r"^\s*(-?[0-9.]+)\s+data arrival time"),
                             ("required_ns", r"^\s*(-?[0-9.]+)\s+data required time"),
                             ("slack_ns", r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)")):
            match = re.search(pattern, report, re.M)
            if match is None:
                raise TarcError(f"OpenSTA's report for {topology} at {corner} has no {key.split('_')[0]}")
            value = match.group(1)
            figures[key] = value if key in ("startpoint", "endpoint") else float(value)
        found.setdefault(corner, {})[topology] = figures
    return found


def corner_paths(text, corner):
    """Every topology's path at one corner from OpenSTA's output, or a failure naming what is missing."""
    found = parse_paths(text).get(corner, {})
    missing = [topology for topology in TOPOLOGIES if topology not in found]
    if missing:
        raise TarcError(f"OpenSTA reported no path for {', '.join(missing)} at {corner}")
    return found


def _paths(project, corners, kit):
    results = results_dir(project)
    spef = results / "6_final.spef"
    paths = {}
    for corner in corners:
        libs = [kit_liberty(kit, corner), project / "build" / "lib" / f"{corner.library}.lib"]
        env = dict(os.environ, TARC_LIBS=" ".join(str(lib) for lib in libs),
                   TARC_NETLIST=str(results / "6_final.v"), TARC_SDC=str(results / "6_final.sdc"),
                   TARC_SPEF=str(spef) if spef.is_file() else "", TARC_CORNER=corner.name)
        log = project / "build" / "block" / f"paths_{corner.name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["sta", "-no_init", "-exit", str(project / "block" / "paths.tcl")],
                                    cwd=project, stdout=handle, stderr=subprocess.STDOUT, env=env)
        text = log.read_text()
        if result.returncode != 0 or "Error" in text:
            raise TarcError(f"OpenSTA failed at {corner.name}; {log}:\n{tail(log)}")
        paths[corner.name] = corner_paths(text, corner.name)
    return paths, spef.is_file()


def block(project, cells, workers=None):
    for tool in ("make", "openroad", "yosys", "sta", "klayout"):
        require(tool)
    kit = pdk_root()
    corners = project_corners(project)
    _views(project, cells, corners)
    wall, cpu = _flow(project, workers or os.cpu_count() or 1)
    print(f"block: ORFS flow in {wall:.0f} s wall, {cpu / 60:.2f} CPU-min")
    _check_cells(project, cells)
    paths, with_spef = _paths(project, corners, kit)
    parasitics = "the flow's SPEF" if with_spef else "no parasitics (the flow wrote no SPEF)"
    print(f"block: register-to-register paths of {DESIGN}, OpenSTA with {parasitics}")
    print(f"{'topology':10} {'corner':6} {'arrival ns':>10} {'slack ns':>9}  endpoint")
    for corner, found in paths.items():
        for topology in TOPOLOGIES:
            figures = found[topology]
            print(f"{topology:10} {corner:6} {figures['arrival_ns']:10.3f} {figures['slack_ns']:9.3f}  {figures['endpoint']}")
    report = {"design": DESIGN, "parasitics": "spef" if with_spef else "none", "paths": paths,
              "flow_wall_s": round(wall, 1), "flow_cpu_s": round(cpu, 1)}
    (project / "build" / "block" / "paths.json").write_text(json.dumps(report, indent=2) + "\n")
    print("block: build/block/paths.json")
