"""Running the outside tools that tarc drives."""

import os
import shutil
import subprocess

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
