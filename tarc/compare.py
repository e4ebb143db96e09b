"""tarc compare: the study's report in Markdown, from the runs of tarc sim and tarc leak."""

import json
import re
from pathlib import Path

from . import TarcError, composite
from .block import TOPOLOGIES
from .corners import corners as project_corners
from .leak import TOPOLOGY_NETLISTS
from .project import cells as library_cells
from .sim import CLOCKS, HELD, commit

OPERAND_LISTS = ("random", "longcarry")
BITS = 8

# The reference study: 32-bit adders in a 2 um CMOS process at 5 V, simulated in Hspice.
REFERENCE = {
    "energy_pj": {"RCA": (75.05, 77.13), "ATLAS": (65.50, 66.54), "SDA": (158.70, 161.14)},
    "add_time_ns": {"RCA": 23.08, "ATLAS": 16.97, "SDA": 15.1},
    "energy_time": {"RCA": 2314.12, "ATLAS": 1468.02, "SDA": 3445.17},
    "transitions": {"random": (0.72, 1.21), "longcarry": (1.29, 1.75)},
    "bounds": (0.75, 1.25),
}


def _load(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TarcError(f"{what} {path} is missing") from None
    except json.JSONDecodeError as error:
        raise TarcError(f"{what} {path} cannot be read: {error}") from None


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TarcError(f"{path} is missing") from None
    match = re.search(rf"^MACRO {re.escape(cell)}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.M | re.S)
    if not match:
        raise TarcError(f"{path} gives no size for {cell}")
    return float(match.group(1)) * float(match.group(2))


def areas(project, pdk_root):
    """Cell area of each topology's 8-bit adder in um2: the sum of its cells' LEF areas, no wiring."""
    blocks = composite.blocks(project, sources=(TOPOLOGY_NETLISTS, composite.NETLISTS))
    ours = set(library_cells(project))
    result = {}
    for topology in TOPOLOGIES:
        name = f"{topology}_add{BITS}"
        if name not in blocks:
            raise TarcError(f"{TOPOLOGY_NETLISTS} has no .subckt {name}")
        cells = composite._expand(name, blocks, [])
        kit = [cell for cell in cells if cell not in ours]
        total = composite.kit_area(pdk_root, kit) if kit else 0.0
        for cell in cells:
            if cell in ours:
                total += lef_area(project / "build" / "lef" / f"{cell}.lef", cell)
        result[topology] = total
    return result


def leakage(project, corner):
    """Each topology's 8-bit worst and least standby leakage in nA, as tarc leak checked them, and
    a gated topology's worst with EN high as its third figure."""
    report = _load(project / "build" / "leak" / f"{corner}.json", f"tarc leak's report for {corner}")
    found = {}
    for topology in TOPOLOGIES:
        try:
            entry = report["add8"][topology]
            checks = entry["checks"]
            found[topology] = (checks["worst"]["direct_na"], checks["least"]["direct_na"])
            if topology in HELD:
                found[topology] += (entry["active"]["checks"]["worst"]["direct_na"],)
        except (KeyError, TypeError):
            raise TarcError(f"build/leak/{corner}.json has no 8-bit leakage of {topology}") from None
    return found


def _number(value, digits):
    return f"{value:.{digits}f}"


def simulations(project, corner, ops):
    """tarc sim's records of one corner and operand list, by topology."""
    found = {}
    for topology in TOPOLOGIES:
        path = project / "build" / "sim" / corner / f"{topology}_{ops}.json"
        record = _load(path, f"tarc sim's record of {topology} at {corner} ({ops})")
        missing = [key for key in ("energy_per_add_fj", "estimate_fj", "input_energy_fj", "transitions_per_add",
                                   "add_time_ns", "edp_fj_ns", "operations", "commit") if key not in record]
        if missing:
            raise TarcError(f"{path} has no {', '.join(missing)}")
        if record.get("corner") != corner or record.get("ops") != ops or record.get("topology") != topology:
            raise TarcError(f"{path} holds the run of {record.get('topology')} at {record.get('corner')} "
                            f"({record.get('ops')})")
        if topology in CLOCKS and not {"add_time_parts", "precharge_ns"} <= set(record):
            raise TarcError(f"{path} has no parts of the clocked add time or no precharge time")
        found[topology] = record
    counts = {record["operations"] for record in found.values()}
    if len(counts) != 1:
        raise TarcError(f"the {corner} {ops} runs differ in length: {sorted(counts)} operations")
    return found


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def report(project, pdk_root, corners=None):
    """The study as Markdown lines."""
    names = corners or [corner.name for corner in project_corners(project)]
    cells = areas(project, pdk_root)
    runs = {(corner, ops): simulations(project, corner, ops) for corner in names for ops in OPERAND_LISTS}
    leaks = {corner: leakage(project, corner) for corner in names}
    commits = sorted({record["commit"] for found in runs.values() for record in found.values()})
    counts = sorted({record["operations"] for found in runs.values() for record in found.values()})

    lines = ["<!-- Generated by tarc compare; do not edit. -->", "# tarc adder study", "",
             f"Written by `tarc compare` on commit {commit(project)} from `tarc sim --corner CORNER --ops LIST "
             f"--n {', '.join(map(str, counts))}` on commit {', '.join(commits)} (a + marks a tree with files "
             "that differ from the commit) and `tarc leak --states all` at "
             f"{' and '.join(names)}. Every figure is for an 8-bit adder of extracted cells: two 4-bit slices "
             "with the carry chained, driven through sg13g2_buf_1 and loaded by sg13g2_inv_1.", "",
             "Standby leakage is the deciding figure: the worst and least of all 2^17 input states, composed "
             "from the 4-bit tables and checked by a direct operating point at each. Energy per add is the "
             "charge that the adder draws from its own supply over each operation, times VDD. The node-count "
             "estimate counts only the carry and sum nodes, each move at half its capacitance times VDD "
             "times its own swing, so it leaves out the cells' inner nodes. Area is the sum of the cells' "
             "LEF areas, without wiring.", "",
             "The dynamic adder precharges while ADD is low and evaluates while it is high. In each 10 ns "
             "operation ADD falls as the operands change and rises 5 ns later, so its energy per add holds one "
             "precharge and one evaluation, and ADD's driver counts in its input energy. Its leakage covers "
             "every input state with ADD low and with ADD high, each evaluated state after its own precharge. "
             "Its add time is the sum of review S3 (the parts are given under each table), and the "
             "precharge time must fit in the same cycle.", ""]
    gated = [topology for topology in TOPOLOGIES if topology in HELD]
    for topology in gated:
        lines += [f"The {topology.replace('_', ' ')} adder's slices have a footer of their own and hold their "
                  "outputs at 0 while EN is low. Its leakage is its standby leakage, over every input state with EN "
                  "low, and each slice's two virtual grounds are joined, as in the block, without the block's extra "
                  "tarc_sleep_ft_x4. Its energy per add and add time are taken with EN held high by a source of "
                  "its own.", ""]
    for corner in names:
        for ops in OPERAND_LISTS:
            found = runs[(corner, ops)]
            count = next(iter(found.values()))["operations"]
            lines += [f"## {corner}, {ops} operands ({count} operations)", ""]
            rows = []
            for topology in TOPOLOGIES:
                record, (worst, least) = found[topology], leaks[corner][topology][:2]
                moves = record["transitions_per_add"]
                precharge = _number(record["precharge_ns"], 3) if topology in CLOCKS else "none"
                rows.append([topology, _number(worst, 3), _number(least, 3), _number(record["energy_per_add_fj"], 1),
                             _number(record["estimate_fj"], 1), _number(record["input_energy_fj"], 1),
                             _number(moves["carry"], 2), _number(moves["sum"], 2), _number(record["add_time_ns"], 3),
                             precharge, _number(record["edp_fj_ns"], 0), _number(cells[topology], 1)])
            lines += _table(["topology", "leakage worst (nA)", "leakage least (nA)", "energy per add (fJ)",
                             "node-count estimate (fJ)", "input energy (fJ)", "carry moves per node",
                             "sum moves per node", "add time (ns)", "precharge (ns)", "energy-delay (fJ ns)",
                             "area (um2)"], rows)
            lines.append("")
            for topology in gated:
                worst = leaks[corner][topology][2]
                lines += [f"With EN high the {topology.replace('_', ' ')} adder's worst state draws "
                          f"{_number(worst, 3)} nA, {_number(worst / leaks[corner][topology][0], 0)} times its "
                          "standby worst.", ""]
            for topology in CLOCKS:
                parts = found[topology]["add_time_parts"]
                lines += [f"The {topology} adder's add time is {_number(parts['operands_ns'], 3)} ns from the operands "
                          f"to the last P or G ({parts['operands_window']}), plus {_number(parts['setup_ns'], 3)} ns "
                          f"of setup to ADD (the greatest in the Liberty is {parts['setup_pin']}'s "
                          f"{_number(parts['setup_liberty_ns'], 3)} ns, and a negative setup counts as zero), plus "
                          f"{_number(parts['evaluation_ns'], 3)} ns from ADD rising to the last sum or carry-out "
                          f"({parts['evaluation_window']}). Its precharge, from ADD falling until every carry is "
                          f"under a tenth of VDD, took {_number(found[topology]['precharge_ns'], 3)} ns "
                          f"({found[topology]['precharge_window']}).", ""]

    carry_random, sum_random = REFERENCE["transitions"]["random"]
    carry_biased, sum_biased = REFERENCE["transitions"]["longcarry"]
    carry_bound, sum_bound = REFERENCE["bounds"]
    lines += ["## The reference study", "",
              "The reference document simulated 32-bit adders in a 2 um CMOS process at 5 V. Its figures are "
              "printed beside ours for orientation, never as pass marks: the process, supply, width and operand "
              "lists all differ. Its biased list matched carry statistics of real programs, where ours only "
              "doubles the random list's mean longest propagate run.", ""]
    rows = []
    for name, ours in (("RCA", "kit, mirror, ripple"), ("ATLAS", "manchester, manchester_gated"), ("SDA", "dynamic")):
        random_pj, biased_pj = REFERENCE["energy_pj"][name]
        rows.append([name, ours, _number(random_pj, 2), _number(biased_pj, 2), _number(random_pj / 32, 2),
                     _number(REFERENCE["add_time_ns"][name], 2), _number(REFERENCE["energy_time"][name], 0)])
    lines += _table(["adder", "nearest here", "energy per 32-bit add, random (pJ)", "biased (pJ)",
                     "random, per bit (pJ)", "max add time (ns)", "energy x time"], rows)
    lines += ["", f"Its transitions per node and add were {carry_random} (carry) and {sum_random} (sum) for random "
              f"operands, {carry_biased} and {sum_biased} for biased ones, against analytic bounds of {carry_bound} "
              f"and {sum_bound} for random operands. Ours, averaged over the topologies:", ""]
    rows = []
    for corner in names:
        for ops in OPERAND_LISTS:
            found = runs[(corner, ops)]
            carry = sum(record["transitions_per_add"]["carry"] for record in found.values()) / len(found)
            total = sum(record["transitions_per_add"]["sum"] for record in found.values()) / len(found)
            rows.append([corner, ops, _number(carry, 2), _number(total, 2)])
    lines += _table(["corner", "operands", "carry moves per node", "sum moves per node"], rows)
    lines.append("")
    return lines


def compare(project, pdk_root, corners=None):
    print("\n".join(report(project, pdk_root, corners)))
