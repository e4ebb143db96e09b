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
