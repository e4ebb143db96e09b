"""The mirror stage that tarc_xor2_x1 and tarc_xnor2_x1 share, and the poly lines that leave it.

The stage fills the lower row in five columns: one p strip on the first four, around the output,
and two n strips, each a series pair under one end of it. The n device under column 1 takes its
gate from column 2's p device through a poly step in the channel, and column 4's n device, which
has no p device above it, steps out past the p strip to cross into the upper row."""

from place import ENDCAP, OUTER, PITCH, SD, STRAP, Placement

WIDTH = 3.36
# Five lines cross the VDD rail, which opens one gap in its tie strip from column 0 to column
# 4. Column 0 sits where the pieces left at both ends keep the 0.41 um of Act.d.
X0 = 0.68
COLUMNS = [round(X0 + k * PITCH, 3) for k in range(5)]
# A poly line steps aside by whole routing grid steps, so its contacts stay on the grid.
STEP = 0.085
HALF = 0.065                # half the poly width
PAD = 0.15                  # half a poly contact's pad

STAGE = {"LN": 0.74, "LP": 1.12}
INVERTER = {"UP": 0.78, "UN": 0.50}

# Poly steps just over the lower n Activ and under and over the VDD tie strip, each Gat.d
# (0.07 um) clear of the Activ on both sides.
LOW_STEP = 1.375
UNDER_TIE = 3.465
OVER_TIE = 4.105
BOTTOM = OUTER["LN"][0] - ENDCAP
TOP = OUTER["UN"][0] + ENDCAP
P_FOOT = OUTER["LP"][0] - STAGE["LP"] - ENDCAP

# The upper channel between the inverters' Activ, and the contact centres that keep 0.22 um
# from it; the same for the lower channel.
UPPER_EDGES = (OUTER["UP"][0] + INVERTER["UP"], OUTER["UN"][0] - INVERTER["UN"])
UPPER_CHANNEL = (UPPER_EDGES[0] + 0.22, UPPER_EDGES[1] - 0.22)
LOWER_CHANNEL = (OUTER["LN"][0] + STAGE["LN"] + 0.22, OUTER["LP"][0] - STAGE["LP"] - 0.22)

# A Via1 with its Metal1 endcaps along the pin and its side enclosure across it.
VIA_ALONG = 0.145
VIA_ACROSS = 0.105


class Mirror(Placement):
    """A placement whose poly lines may step aside, with contacts in given ranges and Metal1
    pins drawn as bars over two via points of the block's grid."""

    def __init__(self, name):
        super().__init__(name, WIDTH)
        self.pin_bars = []

    def line(self, net, *points):
        """Poly of net through points, each step either vertical or horizontal."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                self.polys.append((round(x1, 3), min(y1, y2), max(y1, y2), net))
            else:
                self.bars.append((round(min(x1, x2) - HALF, 3), round(max(x1, x2) + HALF, 3),
                                  y1 - HALF, y1 + HALF, net))

    def contact(self, net, x, span):
        self.columns.append((net, round(x, 3), span))

    def contact_range(self, x, channel):
        if isinstance(channel, tuple):
            return channel
        return super().contact_range(x, channel)

    def strap(self, net, x, y1, y2):
        """Metal1 of net one strap wide, up and down at x."""
        self.wire(net, round(x - STRAP, 3), y1, round(x + STRAP, 3), y2)

    def track(self, net, x1, x2, y):
        """Metal1 of net one strap wide, along y."""
        self.wire(net, x1, round(y - STRAP, 3), x2, round(y + STRAP, 3))

    def pin(self, net, first, second):
        """A Metal1 bar of net from one grid point to the next along x or y."""
        (x1, y1), (x2, y2) = sorted((first, second))
        if y1 == y2:
            box = (x1 - VIA_ALONG, y1 - VIA_ACROSS, x2 + VIA_ALONG, y1 + VIA_ACROSS)
        else:
            box = (x1 - VIA_ACROSS, y1 - VIA_ALONG, x1 + VIA_ACROSS, y2 + VIA_ALONG)
        box = tuple(round(value, 3) for value in box)
        self.wire(net, *box)
        self.pin_bars.append((net, box))

    def draw(self, order):
        drawn, router = super().draw(order, pins=())
        drawn.pins += self.pin_bars
        return drawn, router


def stage(cell, out, first, second, columns=COLUMNS):
    """The mirror stage and its poly lines up to the step over the VDD tie strip.

    first gates the pull-down's pair with B and the pull-up's pair with Bn, second the other
    two pairs. Columns 0 and 3 carry second and first, column 1 B on its p device and Bn on
    its n device, and column 4 B."""
    c0, c1, c2, c3, c4 = columns
    cell.device("LN", c0, second, [out, "s2"], STAGE["LN"])
    cell.device("LN", c1, "Bn", ["s2", "VSS"], STAGE["LN"])
    cell.device("LN", c3, first, [out, "s1"], STAGE["LN"])
    cell.device("LN", c4, "B", ["s1", "VSS"], STAGE["LN"])
    cell.device("LP", c0, second, ["VDD", "t1"], STAGE["LP"])
    cell.device("LP", c1, "B", ["t1", out], STAGE["LP"])
    cell.device("LP", c2, "Bn", [out, "t2"], STAGE["LP"])
    cell.device("LP", c3, first, ["t2", "VDD"], STAGE["LP"])

    cell.line(second, (c0, BOTTOM), (c0, OVER_TIE))
    cell.line("Bn", (c1, BOTTOM), (c1, LOW_STEP), (c2, LOW_STEP), (c2, OVER_TIE))
    cell.line("B", (c1, P_FOOT), (c1, OVER_TIE))
    cell.line(first, (c3, BOTTOM), (c3, OVER_TIE))

    # Column 4 steps right to pass the p strip's Activ, and back under the tie strip to gate
    # the B inverter above.
    cell.line("B", (c4, BOTTOM), (c4, LOW_STEP), (c4 + STEP, LOW_STEP), (c4 + STEP, UNDER_TIE),
              (c4, UNDER_TIE), (c4, TOP))
    cell.contact("B", c4, UPPER_CHANNEL)


def inverter(cell, x, gate, up, down):
    """An input inverter in the upper row; up and down are the nets beside its p and n devices."""
    cell.device("UP", x, gate, up, INVERTER["UP"])
    cell.device("UN", x, gate, down, INVERTER["UN"])


def drain(x, side):
    """The diffusion beside the gate at x, on the side given (-1 left, 1 right)."""
    return round(x + side * SD, 3)
