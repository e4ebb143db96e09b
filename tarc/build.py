"""tarc build: GDS from the KLayout generators, and LEF from the GDS."""

import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

import klayout.db as db

from . import TarcError, lef
from .project import cells as project_cells
from .tools import pdk_root, run, tail


def _generate(args):
    project, cell = args
    script = project / "layout" / f"{cell}.py"
    if not script.is_file():
        raise TarcError(f"{cell}: generator layout/{cell}.py is missing")
    gds = project / "build" / "gds" / f"{cell}.gds"
    if gds.exists():
        gds.unlink()
    log = project / "build" / "gds" / f"{cell}.log"
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(project / "layout"), env.get("PYTHONPATH")]))
    # The kit's PCell library writes its preprocessed modules under the temporary folder
    # by fixed names, so generators running side by side need folders of their own.
    scratch = project / "build" / "gds" / f"{cell}.tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = str(scratch)
    result = run([sys.executable, str(script), str(gds)], project, log, env=env)
    if result.returncode != 0:
        raise TarcError(f"{cell}: layout/{cell}.py exited {result.returncode}; {log}:\n{tail(log)}")
    if not gds.is_file():
        raise TarcError(f"{cell}: layout/{cell}.py wrote no {gds}")
    return cell


def _merge(project, cells):
    merged = db.Layout()
    merged.dbu = 0.001
    for cell in cells:
        source = db.Layout()
        source.read(str(project / "build" / "gds" / f"{cell}.gds"))
        top = source.cell(cell)
        if top is None:
            raise TarcError(f"{cell}: build/gds/{cell}.gds has no cell named {cell}")
        target = merged.create_cell(cell)
        target.copy_tree(top)
    merged.write(str(project / "build" / "cells.gds"))


def build(project, cells, update_views=False, workers=None):
    pdk_root()
    for folder in ("gds", "lef"):
        (project / "build" / folder).mkdir(parents=True, exist_ok=True)
    jobs = [(project, cell) for cell in cells]
    if len(jobs) == 1:
        _generate(jobs[0])
    else:
        with ProcessPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
            list(pool.map(_generate, jobs))
    # build/cells.gds is the block's view of the library, so a build of one cell keeps the others.
    merged = [cell for cell in project_cells(project)
              if cell in cells or (project / "build" / "gds" / f"{cell}.gds").is_file()]
    _merge(project, merged)

    lef_dir = project / "build" / "lef"
    (lef_dir / "tarc_site.lef").write_text(lef.site_lef())
    for cell in cells:
        text = lef.write(project / "build" / "gds" / f"{cell}.gds", cell, project / "schem" / f"{cell}.sym")
        (lef_dir / f"{cell}.lef").write_text(text)
        print(f"build {cell}: build/gds/{cell}.gds, build/lef/{cell}.lef")
    print(f"build: build/cells.gds with {len(merged)} cells")

    if update_views:
        views = project / "views" / "lef"
        views.mkdir(parents=True, exist_ok=True)
        for name in ["tarc_site"] + list(cells):
            shutil.copyfile(lef_dir / f"{name}.lef", views / f"{name}.lef")
            print(f"update views/lef/{name}.lef")
