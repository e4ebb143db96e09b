"""Running the outside tools that tarc drives."""

import os
import shutil
import subprocess
from pathlib import Path

from . import TarcError


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise TarcError(f"{tool} is not on PATH; tarc needs it")
    return path


def pdk_root():
    path = os.environ.get("PDK_ROOT")
    if not path:
        raise TarcError("PDK_ROOT is not set")
    kit = os.path.join(path, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise TarcError(f"the kit ihp-sg13g2 is not under PDK_ROOT ({path})")
    return path


def run(command, cwd, log_path, env=None, timeout=None):
    """Run a command with its output in log_path; return the completed process."""
    with open(log_path, "w") as log:
        try:
            return subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                  env=env, timeout=timeout, check=False)
        except subprocess.TimeoutExpired:
            raise TarcError(f"{command[0]} did not finish within {timeout} s; see {log_path}") from None
        except FileNotFoundError:
            raise TarcError(f"{command[0]} is not on PATH; tarc needs it") from None


def tail(path, lines=15):
    try:
        with open(path, errors="replace") as handle:
            return "".join(handle.readlines()[-lines:])
    except OSError:
        return ""


def bench_environment(environ, *extra):
    """What signoff gives a command bench: the header and netlist to include, the run's folder,
    the corner and VDD, and the other SIGNOFF_ names asked for, by their lower-case names."""
    try:
        found = {"header": Path(environ["SIGNOFF_HEADER"]), "netlist": Path(environ["SIGNOFF_NETLIST"]),
                 "folder": Path(environ["SIGNOFF_DIR"]), "corner": environ["SIGNOFF_CORNER"]}
        found.update({name.lower(): environ[f"SIGNOFF_{name}"] for name in extra})
        vdd = environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise TarcError(f"{error.args[0]} is not set; signoff runs this bench") from None
    try:
        found["vdd"] = float(vdd)
    except ValueError:
        raise TarcError(f"SIGNOFF_VDD is not a number: {vdd}") from None
    if not found["header"].is_file():
        raise TarcError(f"{found['header']} is missing")
    return found
