"""tarc_fa_mirror_x1: static mirror full adder on the double-height template.

The carry stage and the CO inverter sit in the lower row, the sum stage and the S
inverter in the upper row. Poly columns for Cob, B, A, CI, A and B run through both
rows, so one column gates the same signal in up to four devices, and the rows share
gate order instead of Metal1. Each channel holds four Metal1 tracks, which is why the
devices are 0.50/0.78 um rather than the kit's 0.74/1.12 um.
"""

import sys

import template as t

from mirror import HALF, LOW, N_LOW, N_UP, P_LOW, P_UP, PITCH, POLY_LOW, POLY_UP, STRIP, UP, WN, WP, Wiring

NAME = "tarc_fa_mirror_x1"
WIDTH = 5.76

X1 = 2.40
COL = {k: X1 + (k - 1) * PITCH for k in range(0, 7)}
COL[-2] = COL[0] - 2 * PITCH


def left(k):
    return COL[k] - HALF


def right(k):
    return COL[k] + HALF


def draw():
    t.load_pcells()
    layout = t.new_layout()
    cell = t.Cell(layout, NAME, WIDTH)

    wiring = Wiring(cell)
    wire, strip = wiring.wire, wiring.strip

    # Columns 0 to 5 cross the VDD rail.
    cell.gap_in_vdd_tie(COL[0] - 0.135, COL[5] + 0.135)
    cell.draw_template()

    # Lower row: CO inverter, then the carry stage R -B- x1 -A- Cob -CI- x2 -A- R -B- x2.
    for k in range(0, 6):
        cell.mos("nmos", COL[k], N_LOW[0], WN)
        cell.mos("pmos", COL[k], P_LOW[0], WP)
    # Upper row: S inverter alone, then Sb -Cob- z3 -B- VSS -A- z3 -CI- VSS -A- z2 -B- z1 -CI- Sb.
    for k in [-2] + list(range(0, 7)):
        cell.mos("pmos", COL[k], P_UP[0], WP)
        cell.mos("nmos", COL[k], N_UP[0], WN)

    for k in range(0, 6):
        cell.poly(COL[k] - 0.065, POLY_LOW[0], COL[k] + 0.065, POLY_UP[1])
    for k in (-2, 6):
        cell.poly(COL[k] - 0.065, POLY_UP[0], COL[k] + 0.065, POLY_UP[1])

    # Rail strips: lower row sources of the inverter (right of column 0) and of the parallel pair.
    for x in (right(0), right(4)):
        strip(x, 0.0, N_LOW[1])
        strip(x, P_LOW[0], t.ROW_HEIGHT)
    for x in (right(-2), right(1), right(3)):
        strip(x, t.ROW_HEIGHT, P_UP[1])
        strip(x, N_UP[0], t.HEIGHT)

    wiring.core(COL)

    # A and B pads on the grid
    a_pad = (5.28 - 0.145, LOW[1] - STRIP, 5.28 + 0.145, 1.68 + 0.105)
    wire(COL[2] - 0.13, a_pad[2], LOW[1])
    cell.pin("A", *a_pad)
    wire(COL[1] - 0.145, COL[5] + 0.13, LOW[2])
    cell.pin("B", X1 - 0.145, 1.68 - 0.105, X1 + 0.145, LOW[2] + STRIP)

    # CO: the inverter's drain on both sides of the channel, joined at x = 1.44.
    co = 1.44
    cell.metal(co - 0.105, N_LOW[1] - 0.16, left(0) + STRIP, N_LOW[1])
    cell.metal(co - 0.105, P_LOW[0], left(0) + STRIP, P_LOW[0] + 0.16)
    cell.pin("CO", co - 0.105, N_LOW[1] - 0.16, co + 0.105, P_LOW[0] + 0.16)

    # Upper channel: z3 on the tracks next to the bands, Sb on track 1, CI on track 2.
    wire(right(0) - STRIP, right(2) + STRIP, UP[0])
    wire(right(0) - STRIP, right(2) + STRIP, UP[3])
    for x in (right(0), right(2)):
        strip(x, UP[0] - STRIP, N_UP[0])
        strip(x, P_UP[1], UP[3] + STRIP)

    # Sb: both ends of the sum chain, joined on track 1 and taken to the S inverter's gate.
    strip(left(0), P_UP[0], N_UP[1])
    sb_right = right(6) + 0.30
    cell.metal(right(6) - STRIP, N_UP[0], sb_right + STRIP, N_UP[0] + 0.16)
    cell.metal(right(6) - STRIP, P_UP[1] - 0.16, sb_right + STRIP, P_UP[1])
    strip(sb_right, P_UP[1] - 0.16, N_UP[0] + 0.16)
    wire(COL[-2] - STRIP, sb_right + STRIP, UP[1])
    cell.poly_contact(COL[-2], UP[1], horizontal=False)

    # CI: columns 3 and 6 on track 2, pad on the grid.
    cell.poly_contact(COL[3], UP[2])
    cell.poly_contact(COL[6], UP[2])
    wire(COL[3] - 0.13, COL[6] + 0.13, UP[2])
    cell.pin("CI", 4.32 - 0.145, 5.46 - 0.105, 4.32 + 0.145, UP[2] + STRIP)

    # S: the inverter's drain, joined at x = 0.48.
    s = 0.48
    cell.pin("S", s - 0.105, P_UP[0], s + 0.105, N_UP[1])

    return cell


def main(path):
    draw().write(path)


if __name__ == "__main__":
    main(sys.argv[1])
