"""tarc_xnor2_x1: mirror XNOR on the double-height template.

The mirror stage fills the lower row as in tarc_xor2_x1 with A and An swapped, so A rises on
column 0 and B on column 4, each into its input inverter at one end of the upper row. B, Bn and
An come up between the inverters, stepping aside to clear their Activ and each other's contacts,
and the channel joins them to the inverters on three tracks: An under B's pin and Bn over it."""

import sys

from place import STRAP
from xor2 import COLUMNS, OVER_TIE, PAD, STEP, TOP, UPPER_CHANNEL, UPPER_EDGES, Mirror, drain, inverter, stage

NAME = "tarc_xnor2_x1"
AN_TRACK = 5.355
B_TRACK = 5.78
BN_TRACK = 6.29


def describe():
    cell = Mirror(NAME)
    c0, c1, c2, c3, c4 = COLUMNS
    stage(cell, "Y", "An", "A")
    inverter(cell, c0, "A", ["VDD", "An"], ["VSS", "An"])
    inverter(cell, c4, "B", ["VDD", "Bn"], ["VSS", "Bn"])

    cell.line("A", (c0, OVER_TIE), (c0, TOP))
    cell.contact("A", c0, UPPER_CHANNEL)
    # B's contact keeps a Metal1 space from An's drains and a poly space from Bn's line.
    lines = (("B", c1, c1 + 2 * STEP, B_TRACK), ("Bn", c2, c2 + STEP, BN_TRACK),
             ("An", c3, c3 - STEP, AN_TRACK))
    for net, below, x, track in lines:
        cell.line(net, (below, OVER_TIE), (x, OVER_TIE), (x, track + PAD))
        cell.contact(net, x, (track, track))

    # inverter outputs across the channel and along their tracks
    an, bn = drain(c0, 1), drain(c4, 1)
    cell.strap("An", an, *UPPER_EDGES)
    cell.strap("Bn", bn, *UPPER_EDGES)
    cell.track("An", an - STRAP, c3 - STEP + STRAP, AN_TRACK)
    cell.track("Bn", c2 + STEP - STRAP, bn + STRAP, BN_TRACK)

    cell.pin("Y", (0.96, 1.68), (1.44, 1.68))
    cell.pin("A", (0.48, 5.46), (0.48, 5.88))
    cell.pin("B", (1.92, 5.88), (2.40, 5.88))
    return cell


ORDER = ["Y", "An", "Bn", "B", "A"]


def main(path):
    drawn, _ = describe().draw(ORDER)
    drawn.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
