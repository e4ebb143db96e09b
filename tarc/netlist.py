"""tarc netlist: xschem schematics to SPICE subcircuits, and the reader of SPICE netlists."""

import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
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


# reading

# Elements by first letter, and how many nodes follow the name. Subcircuit instances
# (X) take every word up to the model instead.
NODES = {"R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2, "B": 2, "F": 2, "H": 2,
         "M": 4, "E": 4, "G": 4, "S": 4, "Q": 3, "J": 3, "W": 2}


@dataclass
class Subckt:
    name: str              # as written
    ports: list            # as written, parameters left out
    lines: list            # between .subckt and .ends, dot lines included
    source: str            # the file that opens it, as messages name it
    head: str              # the .subckt line

    @property
    def text(self):
        return "\n".join([self.head, *self.lines, ".ends"])


@dataclass
class Block:
    """A subcircuit's connections, every name in lower case."""
    name: str
    ports: list
    nets: set              # ports included
    instances: dict        # instance name -> model


def logical(text, source):
    """A netlist's lines with continuations joined; blank and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TarcError(f"{source}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_lines(path, follow=True, shown=None, seen=None):
    """(file, line) for every line of a netlist file.

    With follow, an included file's lines stand in place of its .include, and a file is read
    only once however often it is included. A file is named as shown in messages."""
    path = Path(path)
    shown = shown or path
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TarcError(f"{shown} is missing") from None
    except OSError as error:
        raise TarcError(f"{shown} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TarcError(f"{shown} is not a text file") from None

    found = []
    for line in logical(text, shown):
        words = line.split()
        if follow and words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise TarcError(f"{shown}: cannot read '{line}'")
            included = Path(words[1].strip("'\""))
            found += read_lines(included if included.is_absolute() else path.parent / included, follow, seen=seen)
        else:
            found.append((shown, line))
    return found


def _plain(words):
    words = [word for word in words if "=" not in word]
    lowered = [word.lower() for word in words]
    return words[:lowered.index("params:")] if "params:" in lowered else words


def subckts_of(lines):
    """The .subckt blocks of (file, line) pairs, in order."""
    blocks = []
    current = None
    for source, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise TarcError(f"{source}: cannot read '{line}'")
            current = Subckt(words[1], _plain(words[2:]), [], str(source), line)
        elif keyword == ".ends":
            if current is None:
                raise TarcError(f"{source}: .ends without .subckt")
            blocks.append(current)
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise TarcError(f"{current.source}: .subckt {current.name} has no .ends")
    return blocks


def subckts(paths, follow=True, folder=None):
    """The .subckt blocks of netlist files, in the order read.

    Given a folder, each path is taken inside it and named in messages as given."""
    found = []
    for path in paths:
        full = Path(folder) / path if folder is not None else path
        found += subckts_of(read_lines(full, follow, shown=path))
    return found


def subckt_ports(path, cell):
    """Port order of .subckt cell in a netlist file, whatever the case of its name; includes
    are not read."""
    for subckt in subckts([path], follow=False):
        if subckt.name.lower() == cell.lower():
            return subckt.ports
    raise TarcError(f"{path} holds no .subckt {cell}")


def connections(subckt):
    """The nets and instances of a subcircuit; an element that cannot be read fails."""
    block = Block(subckt.name.lower(), [port.lower() for port in subckt.ports], set(), {})
    block.nets.update(block.ports)
    for line in subckt.lines:
        if line.startswith("."):
            continue
        words = _plain(line.split())
        letter = words[0][0].upper() if words else ""
        if letter == "X" and len(words) >= 3:
            block.instances[words[0].lower()] = words[-1].lower()
            block.nets.update(word.lower() for word in words[1:-1])
        elif letter in NODES and len(words) > NODES[letter]:
            block.nets.update(word.lower() for word in words[1:NODES[letter] + 1])
        else:
            raise TarcError(f"{subckt.source}: cannot read '{line}' in {block.name}")
    return block


def blocks(path):
    """The connections of every .subckt in a netlist file and its includes, by lower-case
    name; the first of a name wins."""
    found = {}
    for subckt in subckts([path]):
        block = connections(subckt)
        found.setdefault(block.name, block)
    return found


# xschem's netlists

def flatten(text, cell):
    """One flat subcircuit for cell from xschem's hierarchical netlist.

    A device XMN1 inside instance x0 becomes XMN1_x0 and an inner net nc1 becomes
    x0_nc1, as xschem's own flattener names them (which also upper-cases everything)."""
    blocks = {subckt.name: subckt for subckt in subckts_of((cell, line) for line in logical(text, cell))}
    if cell not in blocks:
        raise TarcError(f"{cell}: the netlist holds no .subckt {cell}")

    def expand(name, mapping, prefix, suffix, out, depth):
        if depth > 20:
            raise TarcError(f"{cell}: subcircuits nest deeper than 20 levels")
        ports = set(blocks[name].ports)
        for line in blocks[name].lines:
            words = line.split()
            positional = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            model = positional[-1] if positional else ""

            def net(node):
                return mapping[node] if node in ports else prefix + node

            if words[0][0].upper() == "X" and model in blocks:
                actual = [net(node) for node in positional[:-1]]
                inner = blocks[model].ports
                if len(actual) != len(inner):
                    raise TarcError(f"{cell}: {words[0]} connects {len(actual)} nodes to {model}'s {len(inner)} ports")
                expand(model, dict(zip(inner, actual)), prefix + words[0] + "_", "_" + words[0] + suffix,
                       out, depth + 1)
            else:
                out.append(" ".join([words[0] + suffix] + [net(node) for node in positional[:-1]]
                                    + ([model] if model else []) + params))

    body = []
    expand(cell, {port: port for port in blocks[cell].ports}, "", "", body, 0)
    return "\n".join([blocks[cell].head] + body + [".ends"]) + "\n"


def parse(path, cell):
    """Read a cell's netlist; return its ports and devices, or fail on anything unexpected."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TarcError(f"{cell}: xschem wrote no netlist at {path}") from None
    lines = logical(text, path)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise TarcError(f"{cell}: expected one .subckt in {path}, found {len(heads)}")
    words = heads[0].split()
    if len(words) < 2 or words[1] != cell:
        raise TarcError(f"{cell}: the netlist's subcircuit is named {words[1] if len(words) > 1 else 'nothing'}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise TarcError(f"{cell}: the subcircuit in {path} has no .ends")

    subckt, = subckts_of((path, line) for line in lines)
    devices = [_device(line, cell, path) for line in subckt.lines
               if not line.lower().startswith((".include", ".lib", ".param", ".option", ".end"))]
    if not devices:
        raise TarcError(f"{cell}: the subcircuit in {path} holds no devices")
    return subckt.ports, devices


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
