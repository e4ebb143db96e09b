"""Geometry shared by the mirror-adder cells: device bands, channel tracks and wiring helpers."""

import template as t

WN = 0.50
WP = 0.78
PITCH = 0.51
HALF = PITCH / 2
STRIP = 0.08

# Device bands: gates keep 0.30 um from the template's pSD edges (pSD.i, pSD.j).
N_LOW = (0.48, 0.48 + WN)
P_LOW = (3.30 - WP, 3.30)
P_UP = (t.HEIGHT - P_LOW[1], t.HEIGHT - P_LOW[0])
N_UP = (t.HEIGHT - N_LOW[1], t.HEIGHT - N_LOW[0])

# Track centres, from the n side of each channel to the p side. Four tracks need
# WN + WP <= 1.28 um, which is why these cells use 0.50/0.78 um devices.
LOW = [N_LOW[1] + 0.26 + 0.34 * i for i in range(4)]
UP = [t.HEIGHT - y for y in LOW]

POLY_LOW = (N_LOW[0] - 0.18, P_LOW[1] + 0.18)
POLY_UP = (P_UP[0] - 0.18, N_UP[1] + 0.18)


class Wiring:
    """Metal1 helpers bound to one cell."""

    def __init__(self, cell):
        self.cell = cell

    def wire(self, x1, x2, y):
        self.cell.metal(x1, y - STRIP, x2, y + STRIP)

    def strip(self, x, y1, y2):
        self.cell.metal(x - STRIP, y1, x + STRIP, y2)

    def column(self, x, y1, y2):
        self.cell.poly(x - 0.065, y1, x + 0.065, y2)

    def core(self, c):
        """Metal1 of a mirror unit that every cell draws alike; c maps column index to x.

        The internal series nodes' strips, the carry node Cob on the lower channel's outer
        tracks with the x2 node beside it, and the operands' gate contacts: A on track 1
        (columns 2 and 4) and B on track 2 (columns 1 and 5)."""
        wire, strip, cell = self.wire, self.strip, self.cell

        def right(k):
            return c[k] + HALF

        # Strips of the internal series nodes are too small for M1.d; extend them towards the rail.
        strip(right(1), N_LOW[0] - 0.07, N_LOW[1])
        for x in (right(4), right(5)):
            strip(x, N_UP[0], N_UP[1] + 0.07)

        # track 0: Cob (n side) and x2; track 3: Cob (p side) and x2's mirror
        cell.poly_contact(c[0], LOW[0])
        cell.poly_contact(c[0], LOW[3])
        wire(c[0] - 0.13, right(2) + STRIP, LOW[0])
        wire(c[0] - 0.13, right(2) + STRIP, LOW[3])
        strip(right(2), N_LOW[1], LOW[0] + STRIP)
        strip(right(2), LOW[3] - STRIP, P_LOW[0])
        wire(right(3) - STRIP, right(5) + STRIP, LOW[0])
        wire(right(3) - STRIP, right(5) + STRIP, LOW[3])
        for x in (right(3), right(5)):
            strip(x, N_LOW[1], LOW[0] + STRIP)
            strip(x, LOW[3] - STRIP, P_LOW[0])

        for k, track in ((2, 1), (4, 1), (1, 2), (5, 2)):
            cell.poly_contact(c[k], LOW[track])
