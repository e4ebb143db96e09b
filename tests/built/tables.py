"""Liberty table reading shared by the built tests."""

import numpy as np


def lookup(table, slew, load):
    """Bilinear interpolation in a Liberty table, as a timer reads it."""
    slews, loads, values = table
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def liberty_arc(path, cell, output, related, kind):
    """One table of a Liberty file (cell_rise, fall_transition ...) as (slews, loads, values)."""
    from liberty.parser import parse_liberty

    assert path.is_file(), f"{path} is missing"
    group = next((group for group in parse_liberty(path.read_text()).get_groups("cell") if group.args[0] == cell), None)
    assert group is not None, f"{path.name} has no cell {cell}"
    for pin in group.get_groups("pin"):
        if pin.args[0] != output:
            continue
        for timing in pin.get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') == related:
                table = timing.get_groups(kind)[0]
                return (table.get_array("index_1").flatten(), table.get_array("index_2").flatten(),
                        table.get_array("values"))
    raise AssertionError(f"{path.name}: {cell} has no {kind} from {related} to {output}")


def edge_points(spec, corner, netlist, folder, pin, side, rising, points, kit, edit=None):
    """The characteriser's own table runs of one edge in one side state, a Point for each
    (slew ns, load pF), every run started from the operating point of the state before the edge,
    as the characteriser starts its grids. edit, if given, rewrites the deck's text first."""
    from tarc import characterise, spice, sweep

    if not netlist.is_file():
        raise AssertionError(f"{netlist} is missing; run make extract first")
    plan = characterise.Plan(spec, corner, netlist, folder)
    before = dict(side, **{pin: 0 if rising else 1})
    start = plan.session("start")
    start.states = [before]
    values, _ = sweep.operating_points(start, kit)
    plan.nodes[characterise.state_key(before)] = values[0]["nodes"]
    session = plan.session("table")
    session.start = plan.start(pin, characterise.state_key(side), rising)
    key = ("grid", pin, characterise.state_key(side), rising, (0, 0))
    for slew, load in points:
        session.transients.append(plan.transient(key, pin, side, rising, slew, load, 0))
    text = spice.deck(session, kit)
    if edit is not None:
        text = edit(text)
    log, _ = spice.ngspice(session.folder, text, kit, session.label)
    measured = spice.parse(log)
    found = []
    for index, transient in enumerate(session.transients):
        point = characterise._point(transient, measured.get(index, {}), spec, corner)
        if point is None:
            raise AssertionError(f"{pin} {'rising' if rising else 'falling'} at {points[index]} did not settle; "
                                 f"see {session.folder}")
        found.append(point)
    return found
