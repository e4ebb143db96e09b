"""Figures of the add simulations: settled levels, transitions per node and charge per add."""

import math

from . import TarcError


def _series(times, values, label):
    if len(times) != len(values) or len(times) < 2:
        raise TarcError(f"{label}: a waveform needs two or more points, with a value for each time")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TarcError(f"{label}: the waveform's times do not rise")
    if not all(math.isfinite(value) for value in values):
        raise TarcError(f"{label}: the waveform holds a value that is not finite")


def at(times, values, moment):
    """The waveform's value at a moment inside it, by linear interpolation."""
    if not times[0] <= moment <= times[-1]:
        raise TarcError(f"{moment:.6g} s lies outside the waveform ({times[0]:.6g} to {times[-1]:.6g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (moment - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def settled(times, values, ends, label):
    """The node's lowest and highest level over the moments at which every add has settled."""
    _series(times, values, label)
    if not ends:
        raise TarcError(f"{label}: no settled moment was given")
    levels = [at(times, values, moment) for moment in ends]
    return min(levels), max(levels)


def transitions(values, low, high):
    """Moves of more than half the node's own settled swing (high less low), each counted once.

    A rise is counted when the node has climbed more than half the swing above its lowest level
    since the last counted fall, and a fall likewise, so a glitch under half the swing is never a
    move and a partial-swing node is measured against its own swing."""
    half = (high - low) / 2
    if half <= 0:
        return 0
    count = 0
    last = None
    lowest = highest = values[0]
    for value in values[1:]:
        lowest, highest = min(lowest, value), max(highest, value)
        if last != "rise" and value - lowest > half:
            count, last = count + 1, "rise"
            lowest = highest = value
        elif last != "fall" and highest - value > half:
            count, last = count + 1, "fall"
            lowest = highest = value
    return count


def charges(times, currents, edges, label):
    """Charge in C through a source over each window between consecutive edges, by the trapezoid rule.

    currents are as ngspice gives a source's branch current, so a supply that delivers charge
    reads negative and the charge returned is positive."""
    _series(times, currents, label)
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise TarcError(f"{label}: the windows need two or more rising edges")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise TarcError(f"{label}: the windows ({edges[0]:.6g} to {edges[-1]:.6g} s) leave the waveform")
    result = []
    for start, end in zip(edges, edges[1:]):
        points = [(start, at(times, currents, start))]
        points += [(time, current) for time, current in zip(times, currents) if start < time < end]
        points.append((end, at(times, currents, end)))
        total = 0.0
        for (t0, i0), (t1, i1) in zip(points, points[1:]):
            total += (t1 - t0) * (i0 + i1) / 2
        result.append(-total)
    return result
