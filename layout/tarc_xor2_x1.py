"""tarc_xor2_x1: mirror XOR on the double-height template.

The mirror stage fills the lower row, and the two input inverters share their supply diffusion
in the upper row over columns 3 and 4, so that A and B each run as one poly line through both
rows. An, B and Bn come up on columns 0 to 2, left of the inverters, where the upper row has no
Activ. An's two drains run round them to column 0, under the VSS rail and over the VDD rail,
which leaves the channel to B and Bn."""

import sys

from place import STRAP
from xor2 import COLUMNS, LOWER_CHANNEL, OVER_TIE, PAD, STEP, TOP, Mirror, drain, inverter, stage

NAME = "tarc_xor2_x1"
# Contacts of the lines left of the inverters may go anywhere inside An's loop.
LEFT = (4.90, 6.40)
LOOP = (4.48, 6.94)         # An's two tracks, over the VDD rail and under the VSS rail
PINS = {"X": ((0.48, 1.68), (0.96, 1.68)), "A": ((2.40, 1.68), (2.88, 1.68)), "B": ((1.44, 5.88), (1.92, 5.88))}


def describe(pins=PINS):
    cell = Mirror(NAME)
    c0, c1, c2, c3, c4 = COLUMNS
    stage(cell, "X", "A", "An")
    inverter(cell, c3, "A", ["An", "VDD"], ["An", "VSS"])
    inverter(cell, c4, "B", ["VDD", "Bn"], ["VSS", "Bn"])

    cell.line("A", (c3, OVER_TIE), (c3, TOP))
    cell.contact("A", c3, LOWER_CHANNEL)
    cell.line("An", (c0, OVER_TIE), (c0, LEFT[1] + PAD))
    cell.contact("An", c0, LEFT)
    cell.line("B", (c1, OVER_TIE), (c1, LEFT[1] + PAD))
    cell.contact("B", c1, LEFT)
    # Bn steps left to clear the A inverter's Activ.
    cell.line("Bn", (c2, OVER_TIE), (c2 - STEP, OVER_TIE), (c2 - STEP, LEFT[1] + PAD))
    cell.contact("Bn", c2 - STEP, LEFT)

    # An's loop
    an = drain(c3, -1)
    low, high = LOOP
    cell.track("An", c0 - STRAP, an + STRAP, low)
    cell.track("An", c0 - STRAP, an + STRAP, high)
    cell.strap("An", c0, low - STRAP, high + STRAP)

    for net, (first, second) in pins.items():
        cell.pin(net, first, second)
    return cell


ORDER = ["X", "A", "An", "Bn", "B"]


def main(path):
    drawn, _ = describe().draw(ORDER)
    drawn.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
