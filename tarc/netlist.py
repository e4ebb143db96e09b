"""tarc netlist: xschem schematics to SPICE subcircuits."""

import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import TarcError
from .tools import pdk_root, require, run, tail

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def xschem_command(project, cell, out_dir):
    rcfile = os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rcfile):
        raise TarcError(f"the kit's xschemrc is missing: {rcfile}")
    # undo_type memory: parallel xschem runs otherwise share an undo file and
    # some exit 1 without writing a netlist.
    return [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", rcfile,
        "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{project / 'schem'}",
        "-o", str(out_dir),
        "--netlist_filename", f"{cell}.spice",
        str(project / "schem" / f"{cell}.sch"),
    ]


def _logical(text):
    """A netlist's lines with continuations joined; blank and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def flatten(text, cell):
    """One flat subcircuit for cell from xschem's hierarchical netlist.

    A device XMN1 inside instance x0 becomes XMN1_x0 and an inner net nc1 becomes
    x0_nc1, as xschem's own flattener names them (which also upper-cases everything)."""
    blocks = {}
    current = None
    for line in _logical(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise TarcError(f"{cell}: a .subckt line without a name")
            current = words[1]
            blocks[current] = {"head": line, "ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif lower.startswith(".ends"):
            current = None
        elif current is not None:
            blocks[current]["body"].append(line)
    if cell not in blocks:
        raise TarcError(f"{cell}: the netlist holds no .subckt {cell}")

    def expand(name, mapping, prefix, suffix, out, depth):
        if depth > 20:
            raise TarcError(f"{cell}: subcircuits nest deeper than 20 levels")
        ports = set(blocks[name]["ports"])
        for line in blocks[name]["body"]:
            words = line.split()
            positional = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            model = positional[-1] if positional else ""

            def net(node):
                return mapping[node] if node in ports else prefix + node

            if words[0][0].upper() == "X" and model in blocks:
                actual = [net(node) for node in positional[:-1]]
                inner = blocks[model]["ports"]
                if len(actual) != len(inner):
                    raise TarcError(f"{cell}: {words[0]} connects {len(actual)} nodes to {model}'s {len(inner)} ports")
                expand(model, dict(zip(inner, actual)), prefix + words[0] + "_", "_" + words[0] + suffix,
                       out, depth + 1)
            else:
                out.append(" ".join([words[0] + suffix] + [net(node) for node in positional[:-1]]
                                    + ([model] if model else []) + params))

    body = []
    expand(cell, {port: port for port in blocks[cell]["ports"]}, "", "", body, 0)
    return "\n".join([blocks[cell]["head"]] + body + [".ends"]) + "\n"


def parse(path, cell):
    """Read a cell's netlist; return its ports and devices, or fail on anything unexpected."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TarcError(f"{cell}: xschem wrote no netlist at {path}") from None
    lines = _logical(text)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise TarcError(f"{cell}: expected one .subckt in {path}, found {len(heads)}")
    words = heads[0].split()
    if len(words) < 2 or words[1] != cell:
        raise TarcError(f"{cell}: the netlist's subcircuit is named {words[1] if len(words) > 1 else 'nothing'}")
    ports = [word for word in words[2:] if "=" not in word]

    inside = False
    devices = []
    ended = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            ended = True
            inside = False
            continue
        if not inside or lower.startswith((".include", ".lib", ".param", ".option", ".end")):
            continue
        devices.append(_device(line, cell, path))
    if not ended:
        raise TarcError(f"{cell}: the subcircuit in {path} has no .ends")
    if not devices:
        raise TarcError(f"{cell}: the subcircuit in {path} holds no devices")
    return ports, devices


def _device(line, cell, path):
    words = line.split()
    name = words[0]
    if name[0].upper() not in "XM":
        raise TarcError(f"{cell}: unexpected line in {path}: {line}")
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5 or positional[-1] not in DEVICE_MODELS:
        raise TarcError(f"{cell}: {name} is not a four-terminal {' or '.join(DEVICE_MODELS)}: {line}")
    for key in ("w", "l"):
        if key not in params or not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?[munp]?", params[key].lower()):
            raise TarcError(f"{cell}: {name} has no readable {key}: {line}")
    drain, gate, source, bulk, model = positional
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "w": params["w"], "l": params["l"]}


def _one(args):
    project, cell = args
    out_dir = project / "build" / "netlist"
    schematic = project / "schem" / f"{cell}.sch"
    if not schematic.is_file():
        raise TarcError(f"{cell}: schematic {schematic.relative_to(project)} is missing")
    target = out_dir / f"{cell}.spice"
    if target.exists():
        target.unlink()
    log = out_dir / f"{cell}.xschem.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = run(xschem_command(project, cell, out_dir), project, log, env=env)
    if result.returncode == 10:
        raise TarcError(f"{cell}: xschem exited 10, which it does for a schematic with a floating net; {log}")
    if result.returncode != 0:
        raise TarcError(f"{cell}: xschem exited {result.returncode}; {log}:\n{tail(log)}")
    if not target.is_file():
        raise TarcError(f"{cell}: xschem wrote no netlist at {target}")
    target.write_text(f"* {cell}, flattened by tarc netlist from xschem's netlist\n"
                      + flatten(target.read_text(), cell))
    ports, devices = parse(target, cell)
    return cell, len(ports), len(devices)


def netlist(project, cells, workers=None):
    require("xschem")
    pdk_root()
    out_dir = project / "build" / "netlist"
    out_dir.mkdir(parents=True, exist_ok=True)
    # xschem keeps its settings in HOME/.xschem; with none there, parallel
    # runs can exit 1 without a netlist.
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    jobs = [(project, cell) for cell in cells]
    if len(jobs) == 1:
        results = [_one(jobs[0])]
    else:
        with ProcessPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
            results = list(pool.map(_one, jobs))
    for cell, ports, devices in results:
        print(f"netlist {cell}: {ports} ports, {devices} devices -> build/netlist/{cell}.spice")
    return results
