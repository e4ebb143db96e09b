"""tarc_cc_rca4: 4-bit static ripple slice of mirror stages with alternating carry polarity.

Each bit is a mirror unit as in tarc_fa_mirror_x1: carry stage in one row, sum stage in
the other, with poly columns shared by both rows. The carry node of a unit is its column 0
and drives the next unit directly, so no inverter sits in the carry path. Odd bits take
inverted operands from their own inverters, return true sum and carry, and are drawn upside
down, with the carry stage in the upper row. So every carry meets the next unit's CI wire in
the same row, and the Metal2 link between them never crosses a rail, where the block's power
grid drops its via stacks. Bit 0 is on the right. Bit 3's carry node reaches CO through two
inverters beside the unit, so that the load on CO stays off the node that bit 3's sum stage
reads."""

import sys

import template as t
from mirror import HALF, LOW, N_LOW, N_UP, P_LOW, P_UP, PITCH, POLY_LOW, POLY_UP, STRIP, UP, WN, WP, Wiring

NAME = "tarc_cc_rca4"
GRID_X = 0.48
GRID_Y = 0.42
SPACE = 0.18
PAD_X = 0.145          # half a Via1 landing along its endcap direction
PAD_Y = 0.105
SB_JOG = 0.22          # sum node's right vertical, past the last strip
LINK_UNDER = 4.60      # Metal2 of an upper-row link, over the p devices and 0.5 um clear of the VDD rail
# The B inverter of an odd bit has a narrower NMOS, so that its strips end 0.235 um
# under the B pin's via point at y = 1.26 um instead of 0.175 um.
WN_B = 0.44


def grid_at_or_below(x):
    return GRID_X * int((x + 1e-9) // GRID_X)


def grid_in(low, high):
    """A routing-grid x within [low, high], nearest the middle."""
    first = GRID_X * int(-(-(low - 1e-9) // GRID_X))
    if first > high + 1e-9:
        return None
    points = []
    x = first
    while x <= high + 1e-9:
        points.append(round(x, 3))
        x += GRID_X
    middle = (low + high) / 2
    return min(points, key=lambda value: abs(value - middle))


class Unit:
    """Column positions of one bit, with column 0 at x0."""

    def __init__(self, bit, x0):
        self.bit = bit
        self.odd = bit % 2 == 1
        self.flipped = self.odd        # drawn upside down: its rows swap
        self.x0 = x0
        self.c = {k: x0 + 1.02 + (k - 1) * PITCH for k in range(1, 7)}
        self.c[0] = x0
        self.c[-2] = x0 - 1.02
        self.c[-3] = x0 - 1.53
        self.a_inverter = x0 - 0.66
        self.b_inverter = self.c[5] + 1.02
        # The operand inverters' outputs jog away from their gates, far enough that a
        # pin pad on the routing grid always fits between the jog and the carry node.
        self.a_vertical = self.a_inverter - 0.68
        self.b_vertical = self.b_inverter + 0.82
        if self.odd:
            self.s_vertical = grid_at_or_below(self.c[-3] - 0.13 - SPACE - 0.105)
        else:
            self.s_vertical = grid_at_or_below(self.c[-2] - 0.08 - SPACE - 0.105)
        if bit == 3:
            # CO buffer: the first inverter's rail strip keeps SPACE from the A inverter's
            # output jog, the second's from the first one's output vertical, and CO's pin
            # keeps SPACE from the second one's gate contact.
            self.co_first = self.a_vertical - STRIP - SPACE - HALF - STRIP
            self.co_vertical = self.co_first - 0.68
            self.co_second = self.co_vertical - STRIP - SPACE - HALF - STRIP
            self.co_pin = grid_at_or_below(self.co_second - 0.13 - SPACE - 0.105)

    def left(self, k):
        return self.c[k] - HALF

    def right(self, k):
        return self.c[k] + HALF

    def _left_edges(self):
        """Leftmost Metal1 edge in the unit's sum row and carry row."""
        if self.bit == 3:
            lower = self.co_pin - 0.105
        else:
            lower = self.a_vertical - STRIP if self.odd else self.x0 - PAD_X
        return self.s_vertical - 0.105, lower

    def _right_edges(self):
        """Rightmost Metal1 edge in the unit's sum row and carry row."""
        upper = self.right(6) + SB_JOG + STRIP
        lower = self.b_vertical + STRIP if self.odd else (self.pads()["A"] or self.c[5] + 0.94) + PAD_X
        return upper, lower

    def _activ_left(self):
        upper = self.c[-3 if self.odd else -2] - 0.405
        if self.bit == 3:
            lower = self.co_second - 0.405
        else:
            lower = self.a_inverter - 0.405 if self.odd else self.c[1] - 0.405
        return upper, lower

    def _activ_right(self):
        return self.c[6] + 0.405, (self.b_inverter if self.odd else self.c[5]) + 0.405

    def _frame(self, pair):
        """(upper, lower) as drawn into the cell's rows."""
        return pair[::-1] if self.flipped else pair

    def left_edges(self):
        """Leftmost Metal1 edge in the cell's upper and lower row."""
        return self._frame(self._left_edges())

    def right_edges(self):
        return self._frame(self._right_edges())

    def activ_left(self):
        return self._frame(self._activ_left())

    def activ_right(self):
        return self._frame(self._activ_right())

    def pads(self):
        """Routing-grid x of each pin pad, or None where none fits."""
        c = self.c
        carry_start = self.x0 - 0.13
        if self.odd:
            a_low = self.a_vertical + STRIP + SPACE + PAD_X
            a_wire_end = c[4] + 0.13
            b_high = self.b_vertical - STRIP - SPACE - PAD_X
            return {"A": grid_in(a_low, carry_start - SPACE - PAD_X),
                    "B": grid_in(a_wire_end + SPACE + PAD_X, b_high)}
        return {"A": grid_in(c[5] + 0.13 + SPACE + PAD_X, c[5] + 0.94),
                "B": grid_in(self.x0 + 0.455, c[2] - 0.13 - SPACE - PAD_X),
                "CI": grid_in(c[3] + 0.15, c[6] - 0.2)}


def fits(left, right):
    """Whether unit right (to the right) clears unit left in both rows."""
    metal = all(a - b >= SPACE - 1e-9 for a, b in zip(right.left_edges(), left.right_edges()))
    activ = all(a - b >= 0.21 - 1e-9 for a, b in zip(right.activ_left(), left.activ_right()))
    return metal and activ and all(value is not None for value in left.pads().values())


def place():
    """Column 0 of each bit, right to left, as close as the units' edges and pads allow."""
    units = [Unit(0, 0.0)]
    while any(value is None for value in units[0].pads().values()):
        units[0] = Unit(0, round(units[0].x0 + 0.005, 3))
    for bit in range(1, 4):
        x0 = units[-1].x0 - 4.0
        while not fits(Unit(bit, x0), units[-1]):
            x0 = round(x0 - 0.005, 3)
        units.append(Unit(bit, x0))
    # Move every column by whole grid steps, so that the pads stay on the grid.
    left = min(min(unit.left_edges()) for unit in units) - 0.09
    shift = GRID_X * int(-(-(-left) // GRID_X))
    placed = [Unit(unit.bit, round(unit.x0 + shift, 3)) for unit in units]
    right = max(max(unit.right_edges()) for unit in placed) + 0.09
    return placed, round(GRID_X * int(-(-right // GRID_X)), 3)


def draw_unit(cell, wiring, unit):
    wire, strip, column = wiring.wire, wiring.strip, wiring.column
    c, odd = unit.c, unit.odd
    left, right = unit.left, unit.right

    # devices
    for k in range(1, 6):
        cell.mos("nmos", c[k], N_LOW[0], WN)
        cell.mos("pmos", c[k], P_LOW[0], WP)
    outputs = [-3, -2] if odd else [-2]
    for k in outputs + list(range(0, 7)):
        cell.mos("pmos", c[k], P_UP[0], WP)
        cell.mos("nmos", c[k], N_UP[0], WN)
    if odd:
        cell.mos("nmos", unit.a_inverter, N_LOW[0], WN)
        cell.mos("pmos", unit.a_inverter, P_LOW[0], WP)
        cell.mos("nmos", unit.b_inverter, N_LOW[0], WN_B)
        cell.mos("pmos", unit.b_inverter, P_LOW[0], WP)

    # poly: columns 1 to 5 cross the VDD rail, column 0 from its lower contacts to the
    # sum stage's Cob device, the rest stay in one row
    for k in range(1, 6):
        column(c[k], POLY_LOW[0], POLY_UP[1])
    column(c[0], LOW[0] - 0.15, POLY_UP[1])
    for k in outputs + [6]:
        column(c[k], POLY_UP[0], POLY_UP[1])
    if odd:
        for x in (unit.a_inverter, unit.b_inverter):
            column(x, POLY_LOW[0], POLY_LOW[1])

    # rail strips
    rails_low = [(left(1), N_LOW[1]), (right(4), N_LOW[1])]
    if odd:
        rails_low += [(unit.a_inverter + HALF, N_LOW[1]), (unit.b_inverter - HALF, N_LOW[0] + WN_B)]
    for x, top in rails_low:
        strip(x, 0.0, top)
        strip(x, P_LOW[0], t.ROW_HEIGHT)
    rails_up = [right(1), right(3), right(-2) if not odd else left(-2)]
    for x in rails_up:
        strip(x, t.ROW_HEIGHT, P_UP[1])
        strip(x, N_UP[0], t.HEIGHT)

    wiring.core(c)

    pads = unit.pads()
    n = unit.bit
    if odd:
        # A through the inverter on the left, B through the one on the right
        ax, bx = unit.a_inverter, unit.b_inverter
        for strip_x, vertical, top in ((ax - HALF, unit.a_vertical, N_LOW[1]),
                                       (bx + HALF, unit.b_vertical, N_LOW[0] + WN_B)):
            low, high = sorted((strip_x, vertical))
            cell.metal(low - STRIP, top - 0.16, high + STRIP, top)
            cell.metal(low - STRIP, P_LOW[0], high + STRIP, P_LOW[0] + 0.16)
            strip(vertical, top - 0.16, P_LOW[0] + 0.16)
        wire(unit.a_vertical - STRIP, c[4] + 0.13, LOW[1])
        wire(c[1] - 0.13, unit.b_vertical + STRIP, LOW[2])
        cell.poly_contact(ax, LOW[3])
        cell.pin(f"A{n}", min(pads["A"] - PAD_X, ax - 0.13), 2.10 - PAD_Y, max(pads["A"] + PAD_X, ax + 0.13), LOW[3] + STRIP)
        cell.poly_contact(bx, LOW[0])
        # wide enough for M1.d: the pad is only 0.205 um tall
        b_low, b_high = min(pads["B"] - PAD_X, bx - 0.13), max(pads["B"] + PAD_X, bx + 0.13)
        b_high = max(b_high, b_low + 0.46)
        cell.pin(f"B{n}", b_low, 1.26 - PAD_Y, b_high, 1.26 + PAD_Y)
    else:
        wire(c[2] - 0.13, pads["A"] + PAD_X, LOW[1])
        cell.pin(f"A{n}", pads["A"] - PAD_X, LOW[1] - STRIP, pads["A"] + PAD_X, 1.68 + PAD_Y)
        wire(pads["B"] - PAD_X, c[5] + 0.13, LOW[2])
        cell.pin(f"B{n}", pads["B"] - PAD_X, 1.68 - PAD_Y, pads["B"] + PAD_X, LOW[2] + STRIP)

    # upper channel: z3 next to the bands, from the Cob device's island to column 2
    z3_start = c[0] + HALF
    wire(z3_start - STRIP, right(2) + STRIP, UP[0])
    wire(z3_start - STRIP, right(2) + STRIP, UP[3])
    for x in (z3_start, left(1), right(2)):
        strip(x, UP[0] - STRIP, N_UP[0])
        strip(x, P_UP[1], UP[3] + STRIP)

    # sum node: both ends of the sum stage, joined on track 1 and taken to the output stage
    strip(left(0), P_UP[0], N_UP[1])
    sb_right = right(6) + SB_JOG
    cell.metal(right(6) - STRIP, N_UP[0], sb_right + STRIP, N_UP[0] + 0.16)
    cell.metal(right(6) - STRIP, P_UP[1] - 0.16, sb_right + STRIP, P_UP[1])
    strip(sb_right, P_UP[1] - 0.16, N_UP[0] + 0.16)
    wire(c[-2] - 0.13, sb_right + STRIP, UP[1])
    cell.poly_contact(c[-2], UP[1], horizontal=odd)

    # CI on track 2 between columns 3 and 6
    cell.poly_contact(c[3], UP[2])
    cell.poly_contact(c[6], UP[2])
    wire(c[3] - 0.13, c[6] + 0.13, UP[2])
    if n == 0:
        cell.pin("CI", pads["CI"] - PAD_X, 5.46 - PAD_Y, pads["CI"] + PAD_X, UP[2] + STRIP)

    # output stage
    sv = unit.s_vertical
    if odd:
        # second inverter: its input is the first one's drain, on the tracks next to the bands
        xb = right(-2)
        strip(xb, UP[0] - STRIP, N_UP[0])
        strip(xb, P_UP[1], UP[3] + STRIP)
        for track in (0, 3):
            cell.poly_contact(c[-3], UP[track])
            wire(c[-3] - 0.13, xb + STRIP, UP[track])
        s_strip = left(-3)
    else:
        s_strip = left(-2)
    cell.metal(sv - 0.105, N_UP[0], s_strip + STRIP, N_UP[0] + 0.16)
    cell.metal(sv - 0.105, P_UP[1] - 0.16, s_strip + STRIP, P_UP[1])
    cell.pin(f"S{n}", sv - 0.105, P_UP[0], sv + 0.105, N_UP[1])

    if n == 3:
        draw_co_buffer(cell, wiring, unit)


def draw_co_buffer(cell, wiring, unit):
    """Two inverters from bit 3's carry node to CO, left of the unit in its carry row."""
    wire, strip, column = wiring.wire, wiring.strip, wiring.column
    first, second = unit.co_first, unit.co_second
    for x in (first, second):
        cell.mos("nmos", x, N_LOW[0], WN)
        cell.mos("pmos", x, P_LOW[0], WP)
        column(x, POLY_LOW[0], POLY_LOW[1])
        strip(x + HALF, 0.0, N_LOW[1])
        strip(x + HALF, P_LOW[0], t.ROW_HEIGHT)
    # each output jogs left from its drain to a vertical between the bands
    for x, vertical, width in ((first, unit.co_vertical, STRIP), (second, unit.co_pin, 0.105)):
        cell.metal(vertical - width, N_LOW[1] - 0.16, x - HALF + STRIP, N_LOW[1])
        cell.metal(vertical - width, P_LOW[0], x - HALF + STRIP, P_LOW[0] + 0.16)
        if width == STRIP:
            strip(vertical, N_LOW[1] - 0.16, P_LOW[0] + 0.16)
    cell.pin("CO", unit.co_pin - 0.105, N_LOW[1] - 0.16, unit.co_pin + 0.105, P_LOW[0] + 0.16)
    # the first inverter's output drives the second's gate on track 1
    cell.poly_contact(second, LOW[1])
    wire(second - 0.13, unit.co_vertical + STRIP, LOW[1])
    # the carry node comes over Metal2 from the Cob wire at column 0 to the first gate on track 2
    cell.poly_contact(first, LOW[2])
    over = P_LOW[0] + 0.40
    # The first gate's landing is an island of its own, so it is wide enough for M1.d.
    for x, track, half in ((unit.c[0], 3, PAD_X), (first, 2, 0.23)):
        low = (LOW[track] - STRIP, LOW[track] - STRIP + 0.21)
        y = sum(low) / 2
        cell.metal(x - half, low[0], x + half, low[1])
        cell.shape("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        cell.shape("Metal2", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)
        cell.shape("Metal2", x - 0.10, y, x + 0.10, over + 0.10)
    cell.shape("Metal2", first - 0.10, over - 0.10, unit.c[0] + 0.10, over + 0.10)


def via_stack(cell, x, landing):
    """Via1 at x on a Metal1 landing (y1, y2) that widens a wire, with its Metal2 pad."""
    y = sum(landing) / 2
    cell.metal(x - PAD_X, landing[0], x + PAD_X, landing[1])
    cell.shape("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    cell.shape("Metal2", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)
    return y


def link(cell, source, target):
    """Metal2 from a unit's carry node (its Cob wire at column 0) to the next unit's CI wire.

    Both ends are in the carry row of the source, which is the sum row of the target."""
    x1, x2 = source.c[0], target.c[5]
    if not source.flipped:
        # lower row: Cob wire on track 3, the upside-down target's CI wire on track 2
        y1 = via_stack(cell, x1, (LOW[3] - STRIP, LOW[3] - STRIP + 0.21))
        y2 = via_stack(cell, x2, (LOW[2] - STRIP, LOW[2] - STRIP + 0.21))
        # as wide as the pad above it, which would otherwise leave a notch under the pad
        cell.shape("Metal2", x1 - PAD_X, y2 - 0.10, x1 + PAD_X, y1)
        cell.shape("Metal2", x2, y2 - 0.10, x1, y2 + 0.10)
        return
    # upper row: the source's A pin sits beside its Cob wire, so the link runs under it,
    # over the p devices
    y1 = via_stack(cell, x1, (UP[3] + STRIP - 0.21, UP[3] + STRIP))
    y2 = via_stack(cell, x2, (UP[2] + STRIP - 0.21, UP[2] + STRIP))
    under = LINK_UNDER
    cell.shape("Metal2", x1 - 0.10, under - 0.10, x1 + 0.10, y1)
    cell.shape("Metal2", x2 - 0.10, under - 0.10, x2 + 0.10, y2)
    cell.shape("Metal2", x2 - 0.10, under - 0.10, x1 + 0.10, under + 0.10)


def draw():
    t.load_pcells()
    units, width = place()
    layout = t.new_layout()
    cell = t.Cell(layout, NAME, width)
    for unit in units:
        cell.gap_in_vdd_tie(unit.c[0] - 0.135, unit.c[5] + 0.135)
    cell.draw_template()
    for unit in units:
        target = t.Upside(cell) if unit.flipped else cell
        draw_unit(target, Wiring(target), unit)
    for source, target in zip(units, units[1:]):
        link(cell, source, target)
    return cell


def main(path):
    draw().write(path)


if __name__ == "__main__":
    main(sys.argv[1])
