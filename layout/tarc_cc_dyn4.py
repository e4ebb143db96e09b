"""tarc_cc_dyn4: 4-bit precharged Manchester carry slice.

The carry nodes are joined through diffusion, and no metal of a cell crosses the VDD rail, so
the whole dynamic network sits in the lower row: CI, the pass and generate devices and the foot
in its n band, and each node's precharge device and two series keepers in its p band, as three
strips for nodes 0 and 1, nodes 2 and 3, and node 4. Between the strips each carry node's poly
column rises from its contact in the lower channel, across the p band and the rail, to its
inverter in the upper row: a small one for n0, which drives only n0's keepers, and the four
output inverters.

The keepers' gates come down from the inverters' outputs and the precharge gates from ADD, with
their contacts in the upper channel. The n devices under them and under the node columns have
short columns that stop in the lower channel, so one x carries two gates, each with its own
contact. The two fingers of CI and of P0 to P2 lie side by side, their gates joined by a poly
bar, and take one contact."""

import sys

from place import ENDCAP, OUTER, PITCH, Placement

NAME = "tarc_cc_dyn4"
WIDTH = 12.48
X0 = 0.70
# Gate to gate where one column's poly crosses a band in which the other has Activ (Gat.d).
STEP = 0.595
# The widest n finger that the lower band holds: its Activ keeps NW.d from the NWell.
FINGER = 0.96
KEEPER = 0.30
OUTPUT = {"UN": 0.50, "UP": 1.50}
HOLD = {"UN": 0.30, "UP": 0.30}
POLY_SPACE = 0.18
GAT_D = 0.07
POLY_PAD = 0.30
# Under a p device the short column stops a poly space below its endcap; under a node column
# it stops lower, so that both contacts fit in the channel.
UNDER_P = OUTER["LP"][0] - KEEPER - ENDCAP - POLY_SPACE
UNDER_NODE = 2.20


class Stacked(Placement):
    """A placement in which a gate column may cover only part of the lower row."""

    def short_column(self, x, net, top=UNDER_P):
        """Poly of an n device up into the lower channel, stopping at top."""
        x = round(x, 3)
        self.polys.append((x, OUTER["LN"][0] - ENDCAP, top, net))
        self.columns.append((net, x, ("lower", None, top - POLY_PAD / 2)))

    def node_column(self, x, net):
        """Poly of a carry node from its contact in the lower channel, above an n device's short
        column, up to its inverter in the upper row."""
        x = round(x, 3)
        bottom = UNDER_NODE + POLY_SPACE
        self.polys.append((x, bottom, OUTER["UN"][0] + ENDCAP, net))
        self.columns.append((net, x, ("lower", bottom + POLY_PAD / 2, None)))

    def contact_range(self, x, channel):
        if isinstance(channel, tuple):
            name, floor, ceiling = channel
            low, high = super().contact_range(x, name)
            return max(low, floor or low), min(high, ceiling or high)
        return super().contact_range(x, channel)


def p_strip(cell, x, devices):
    """Consecutive p devices gated from the upper channel: (gate, left net, right net) each."""
    for k, (gate, left, right) in enumerate(devices):
        cell.device("LP", x + k * PITCH, gate, [left, right], KEEPER)
        cell.gate_column(x + k * PITCH, gate, ["LP"], "upper")


def n_strip(cell, x, devices):
    """Consecutive n devices on short columns: (gate, left net, right net) each."""
    for k, (gate, left, right) in enumerate(devices):
        cell.device("LN", x + k * PITCH, gate, [left, right], FINGER)
        cell.short_column(x + k * PITCH, gate)


def pair(cell, x, gate, nets, contact, top=UNDER_P):
    """Two fingers of one n device at x and x + PITCH, their gates joined by a bar just past the
    Activ, with one short column, up to top, on the finger given by contact (0 or 1)."""
    cell.device("LN", x, gate, nets, FINGER)
    y = OUTER["LN"][0] + FINGER + GAT_D
    cell.bar(x, x + PITCH, y, gate)
    cell.short_column(x + contact * PITCH, gate, top)


def foot(cell, x):
    """Two fingers of the foot on full columns of ADD, under two precharge devices."""
    cell.device("LN", x, "ADD", ["foot", "VSS", "foot"], FINGER)
    for k in range(2):
        cell.gate_column(x + k * PITCH, "ADD", ["LN", "LP"], "upper")


def inverter(cell, x, node, up, down, width):
    """A carry node's inverter in the upper row; up and down are the nets on either side of its
    p and n devices."""
    cell.device("UP", x, node, up, width["UP"])
    cell.device("UN", x, node, down, width["UN"])
    cell.node_column(x, node)


def describe():
    cell = Stacked(NAME, WIDTH)

    # n0's inverter
    x = X0
    inverter(cell, x, "n0", ["VDD", "k0"], ["VSS", "k0"], HOLD)

    # nodes 0 and 1: keepers of n0, precharge of n0 and n1, keepers of n1; CI, the foot and G0
    x += STEP
    p_strip(cell, x, [("k0", "VDD", "m0"), ("k0", "m0", "n0"), ("ADD", "n0", "VDD"),
                      ("ADD", "VDD", "n1"), ("C1", "n1", "m1"), ("C1", "m1", "VDD")])
    pair(cell, x, "CI", ["foot", "n0", "foot"], 0)
    foot(cell, x + 2 * PITCH)
    n_strip(cell, x + 4 * PITCH, [("G0", "foot", "n1")])

    # inverters of n1 and n2, each beside a pair of pass fingers: P0, then P1
    x += 5 * PITCH + STEP
    inverter(cell, x, "n1", ["C1", "VDD"], ["C1", "VSS"], OUTPUT)
    inverter(cell, x + 2 * PITCH, "n2", ["VDD", "C2"], ["VSS", "C2"], OUTPUT)
    pair(cell, x, "P0", ["n1", "n0", "n1"], 1)
    pair(cell, x + 2 * PITCH, "P1", ["n1", "n2", "n1"], 1)

    # nodes 2 and 3: keepers and precharge; G1, the foot and G2
    x += 3 * PITCH + STEP
    p_strip(cell, x, [("C2", "VDD", "m2"), ("C2", "m2", "n2"), ("ADD", "n2", "VDD"),
                      ("ADD", "VDD", "n3"), ("C3", "n3", "m3"), ("C3", "m3", "VDD")])
    n_strip(cell, x + PITCH, [("G1", "n2", "foot")])
    foot(cell, x + 2 * PITCH)
    n_strip(cell, x + 4 * PITCH, [("G2", "foot", "n3")])

    # inverters of n3 and n4 over the fingers of P2
    x += 5 * PITCH + STEP
    inverter(cell, x, "n3", ["C3", "VDD"], ["C3", "VSS"], OUTPUT)
    inverter(cell, x + PITCH, "n4", ["VDD", "CO"], ["VSS", "CO"], OUTPUT)
    pair(cell, x, "P2", ["n3", "n2", "n3"], 0, UNDER_NODE)

    # node 4: keepers and precharge; P3 and G3
    x += PITCH + STEP
    p_strip(cell, x, [("CO", "VDD", "m4"), ("CO", "m4", "n4"), ("ADD", "n4", "VDD")])
    n_strip(cell, x + PITCH, [("P3", "n3", "n4"), ("G3", "n4", "foot")])
    return cell


NETS = ["foot", "n0", "n1", "n2", "n3", "n4", "k0"]
PINS = ["ADD", "C1", "C2", "C3", "CO", "CI"] + [f"{name}{n}" for n in range(4) for name in ("P", "G")]


def order():
    return NETS + PINS


def main(path):
    cell = describe()
    drawn, _ = cell.draw(order(), pins=PINS)
    drawn.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
