"""tarc_pg_x1: propagate and generate cell on the double-height template.

P comes from the mirror stage and input inverters of tarc_xor2_x1, drawn three pitches further
right. G is a NOR2 of An and Bn in the lower row at the left. Its An gate branches off the
stage's An line in the lower channel, under P's Metal1, and its Bn gate crosses the VDD rail
into the upper row, where An's loop encloses it together with the stage's line contacts."""

import sys

from place import PITCH, STRAP
from xor2 import (BOTTOM, LOW_STEP, LOWER_CHANNEL, OVER_TIE, P_FOOT, PAD, STEP, TOP, Mirror, drain, inverter,
                  stage)

NAME = "tarc_pg_x1"
WIDTH = 4.80
# The stage sits three pitches right of tarc_xor2_x1's: two NOR columns and an Activ space. The
# NOR's n strip cannot share the stage's outer n diffusion, which is P, so 4.32 um is too narrow.
X0 = 2.21
COLUMNS = [round(X0 + k * PITCH, 3) for k in range(5)]
NOR_COLUMNS = (round(X0 - 3 * PITCH, 3), round(X0 - 2 * PITCH, 3))
NOR = {"LN": 0.74, "LP": 1.12}
LEFT = (4.90, 6.40)
LOOP = (4.48, 6.94)
LOOP_X = 0.255
# Long runs along the row are drawn here on Metal1, on the 85 nm routing grid: the router
# would take them on Metal2.
BN_TRACK = 5.44
B_TRACK = 5.95


def describe():
    cell = Mirror(NAME)
    cell.width = WIDTH
    c0, c1, c2, c3, c4 = COLUMNS
    stage(cell, "P", "A", "An", COLUMNS)
    inverter(cell, c3, "A", ["An", "VDD"], ["An", "VSS"])
    inverter(cell, c4, "B", ["VDD", "Bn"], ["VSS", "Bn"])

    # G: Bn and An in parallel down, in series up
    bn, an = NOR_COLUMNS
    cell.device("LN", bn, "Bn", ["VSS", "G"], NOR["LN"])
    cell.device("LN", an, "An", ["G", "VSS"], NOR["LN"])
    cell.device("LP", bn, "Bn", ["G", "u1"], NOR["LP"])
    cell.device("LP", an, "An", ["u1", "VDD"], NOR["LP"])
    cell.line("An", (c0, LOW_STEP), (an, LOW_STEP), (an, BOTTOM))
    cell.line("An", (an, LOW_STEP), (an, P_FOOT))
    cell.line("Bn", (bn, BOTTOM), (bn, BN_TRACK + PAD))
    cell.contact("Bn", bn, (BN_TRACK, BN_TRACK))

    # stage lines into the upper row
    cell.line("A", (c3, OVER_TIE), (c3, TOP))
    cell.contact("A", c3, LOWER_CHANNEL)
    cell.line("An", (c0, OVER_TIE), (c0, LEFT[1] + PAD))
    cell.contact("An", c0, LEFT)
    cell.line("B", (c1, OVER_TIE), (c1, B_TRACK + PAD))
    cell.contact("B", c1, (B_TRACK, B_TRACK))
    cell.line("Bn", (c2, OVER_TIE), (c2 - STEP, OVER_TIE), (c2 - STEP, BN_TRACK + PAD))
    cell.contact("Bn", c2 - STEP, (BN_TRACK, BN_TRACK))

    # Bn from its inverter to both contacts, and B between its two lines
    cell.track("Bn", bn - STRAP, drain(c4, 1) + STRAP, BN_TRACK)
    cell.track("B", c1 - STRAP, c4 + STRAP, B_TRACK)

    # An's loop, round the NOR's Bn contact as well
    low, high = LOOP
    end = drain(c3, -1)
    cell.track("An", LOOP_X - STRAP, end + STRAP, low)
    cell.track("An", LOOP_X - STRAP, end + STRAP, high)
    cell.strap("An", LOOP_X, low - STRAP, high + STRAP)

    cell.pin("G", (0.48, 1.68), (0.96, 1.68))
    cell.pin("P", (1.92, 1.68), (2.40, 1.68))
    cell.pin("B", (2.88, 5.88), (3.36, 5.88))
    cell.pin("A", (3.84, 1.68), (4.32, 1.68))
    return cell


ORDER = ["P", "G", "A", "An", "Bn", "B"]


def main(path):
    drawn, router = describe().draw(ORDER)
    # The library keeps Metal2 free over its cells for the block's router.
    used = [net for net in router.nets() if not router.metal("Metal2", net).is_empty()]
    if used:
        raise SystemExit(f"{NAME}: the router used Metal2 for {', '.join(sorted(used))}")
    drawn.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
