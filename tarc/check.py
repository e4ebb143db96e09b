"""tarc check and tarc pex: signoff's verdicts, passed on."""

import json
import subprocess

from . import TarcError
from .project import CONFIG
from .tools import require

REPORT = ("build", "signoff", "tarc", "report.json")


def _report(project):
    path = project.joinpath(*REPORT)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise TarcError(f"signoff wrote no report at {path}") from None
    except json.JSONDecodeError as error:
        raise TarcError(f"signoff's report {path} cannot be read: {error}") from None


def check(project, group):
    """Run one signoff group on the whole library, print its verdict, and return signoff's exit code."""
    require("signoff")
    command = ["signoff", "run", str(CONFIG), "--only", group]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, end="" if output.endswith("\n") else "\n")
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise TarcError(f"signoff printed no verdict (exit {result.returncode})")
    report = _report(project)
    checks = report.get("checks")
    if not isinstance(checks, (list, dict)):
        raise TarcError("signoff's report has no checks section")
    names = [item.get("name") for item in checks] if isinstance(checks, list) else list(checks)
    if group not in names:
        raise TarcError(f"signoff's report has no {group} section")
    print(f"tarc check {group}: {lines[-1]}")
    return result.returncode


def pex(project, cells, tool):
    if tool == "klayout-pex":
        raise TarcError("the klayout-pex extraction is not built yet; see signoff/pending")
    if tool != "magic":
        raise TarcError(f"unknown extraction tool {tool}")
    require("signoff")
    command = ["signoff", "extract", str(CONFIG), *cells]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, end="" if output.endswith("\n") else "\n")
    if result.returncode != 0:
        raise TarcError(f"signoff extract exited {result.returncode}")
    for cell in cells:
        path = project / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise TarcError(f"{cell}: signoff extract wrote no {path.relative_to(project)}")
        text = path.read_text().lower()
        if f".subckt {cell.lower()}" not in text or ".ends" not in text:
            raise TarcError(f"{cell}: {path.relative_to(project)} holds no complete subcircuit {cell}")
        print(f"pex {cell}: build/extracted/{cell}.spice")
