"""tarc_cc_manch4: 4-bit static Manchester carry slice after the ATLAS path.

Each bit is one unit across both rows. The lower row holds its propagate and generate logic:
a NAND and a NOR of the operands sharing four gate columns, the inverter that makes G, the NOR
of G and K that makes P, the inverter that makes its complement, and the inverter that buffers
the P pin. The columns of P, its complement, Gb and K go on across the VDD rail, where they gate
the carry stage in the upper row: the transmission gate, the pull-up and the pull-down. Bits 2
and 3 take inverted operands from inverters of their own, so the same unit works in inverse
logic after the restoring inverter. The upper row above each unit's operand columns holds the
carry-in buffer, the restoring inverters and the carry buffers."""

import sys

from place import PITCH, Placement

NAME = "tarc_cc_manch4"
WIDTH = 31.2
UNIT = 13 * PITCH                 # operand columns, five more columns and four breaks
INVERTERS = 4 * PITCH             # the operand inverters of an inverse bit, with room for their pins
X0 = 1.02
# The propagate and generate logic drives only gates inside the cell; narrower devices
# there leak less and leave the lower channel five routing tracks.
LOGIC = {"LN": 0.40, "LP": 0.60}


def bit_origins():
    origins = [X0, X0 + UNIT]
    origins.append(origins[-1] + UNIT + INVERTERS)
    origins.append(origins[-1] + UNIT + INVERTERS)
    return [round(x, 3) for x in origins]


def unit(cell, n, x, cin, cout, a, b):
    """One bit with its first operand column at x; the internal nets take the bit's number."""
    gb, k, g, p, pb = (f"{name}{n}" for name in ("gb", "k", "g", "p", "pb"))
    nand, nor, prop = f"x{n}", f"y{n}", f"z{n}"
    out = f"P{n}"
    a1, b1, b2, a2 = (x + i * PITCH for i in range(4))
    # operand columns: NAND in series on n, NOR in series on p
    cell.device("LN", a1, a, [gb, nand], LOGIC["LN"])
    cell.device("LN", b1, b, [nand, "VSS"], LOGIC["LN"])
    cell.device("LN", b2, b, ["VSS", k], LOGIC["LN"])
    cell.device("LN", a2, a, [k, "VSS"], LOGIC["LN"])
    cell.device("LP", a1, a, ["VDD", gb], LOGIC["LP"])
    cell.device("LP", b1, b, [gb, "VDD"], LOGIC["LP"])
    cell.device("LP", b2, b, ["VDD", nor], LOGIC["LP"])
    cell.device("LP", a2, a, [nor, k], LOGIC["LP"])
    for column, net in ((a1, a), (b1, b), (b2, b), (a2, a)):
        cell.gate_column(column, net, ["LN", "LP"], "lower")

    # the G inverter, its column carrying the carry stage's pull-up
    col_gb = x + 5 * PITCH
    cell.device("LN", col_gb, gb, ["VSS", g], LOGIC["LN"])
    cell.device("LP", col_gb, gb, ["VDD", g], LOGIC["LP"])
    cell.device("UP", col_gb, gb, [cout, "VDD"])
    cell.gate_column(col_gb, gb, ["LN", "UP"], "lower")

    # the NOR of G and K and the inverter of P, their columns carrying the carry stage's
    # pull-down and the transmission gate's n device
    col_g, col_k, col_p = x + 7 * PITCH, x + 8 * PITCH, x + 9 * PITCH
    cell.device("LN", col_g, g, ["VSS", p], LOGIC["LN"])
    cell.device("LN", col_k, k, [p, "VSS"], LOGIC["LN"])
    cell.device("LN", col_p, p, ["VSS", pb], LOGIC["LN"])
    cell.device("LP", col_g, g, [p, prop], LOGIC["LP"])
    cell.device("LP", col_k, k, [prop, "VDD"], LOGIC["LP"])
    cell.device("LP", col_p, p, ["VDD", pb], LOGIC["LP"])
    cell.device("UN", col_k, k, ["VSS", cout])
    cell.device("UN", col_p, p, [cout, cin])
    cell.gate_column(col_g, g, ["LN", "LP"], "lower")
    cell.gate_column(col_k, k, ["LN", "UN"], "lower")
    cell.gate_column(col_p, p, ["LN", "UN"], "lower")

    # the P buffer, its column carrying the transmission gate's p device
    col_pb = x + 11 * PITCH
    cell.device("LN", col_pb, pb, ["VSS", out], LOGIC["LN"])
    cell.device("LP", col_pb, pb, ["VDD", out], LOGIC["LP"])
    cell.device("UP", col_pb, pb, [cout, cin])
    cell.gate_column(col_pb, pb, ["LN", "UP"], "lower")


def inverter_pair(cell, x, band_rows, first, second):
    """Two inverters sharing their supply diffusion: (gate, out) each, columns x and x + PITCH."""
    (gate1, out1), (gate2, out2) = first, second
    rows = {"lower": (("LN", "VSS"), ("LP", "VDD")), "upper": (("UN", "VSS"), ("UP", "VDD"))}[band_rows]
    for band, supply in rows:
        cell.device(band, x, gate1, [out1, supply], LOGIC.get(band))
        cell.device(band, x + PITCH, gate2, [supply, out2], LOGIC.get(band))
    bands = [band for band, _ in rows]
    cell.gate_column(x, gate1, bands, band_rows)
    cell.gate_column(x + PITCH, gate2, bands, band_rows)


def strong_inverter(cell, x, gate, out, single=None):
    """A double-strength inverter in the upper row: two fingers with the output between them,
    and optionally an inverter of its own on the right, sharing the supply diffusion."""
    for band, supply in (("UN", "VSS"), ("UP", "VDD")):
        cell.device(band, x, gate, [supply, out, supply])
        if single:
            cell.device(band, x + 2 * PITCH, single[0], [supply, single[1]])
    for k in range(2):
        cell.gate_column(x + k * PITCH, gate, ["UP", "UN"], "upper")
    if single:
        cell.gate_column(x + 2 * PITCH, single[0], ["UP", "UN"], "upper")


def describe():
    cell = Placement(NAME, WIDTH)
    x0, x1, x2, x3 = bit_origins()
    unit(cell, 0, x0, "c0", "n1", "A0", "B0")
    unit(cell, 1, x1, "n1", "n2", "A1", "B1")
    unit(cell, 2, x2, "m2", "n3", "ab2", "bb2")
    unit(cell, 3, x3, "n3", "n4", "ab3", "bb3")
    for n, x in ((2, x2), (3, x3)):
        inverter_pair(cell, x - INVERTERS, "lower", (f"A{n}", f"ab{n}"), (f"B{n}", f"bb{n}"))

    # carry-in buffer above bit 0: a unit inverter, then a double-strength one driving the chain
    for band, supply in (("UN", "VSS"), ("UP", "VDD")):
        cell.device(band, x0, "CI", ["cib", supply])
        cell.device(band, x0 + PITCH, "cib", [supply, "c0", supply])
    cell.gate_column(x0, "CI", ["UP", "UN"], "upper")
    for k in (1, 2):
        cell.gate_column(x0 + k * PITCH, "cib", ["UP", "UN"], "upper")

    # C1 buffer above bit 1
    inverter_pair(cell, x1, "upper", ("n1", "c1b"), ("c1b", "C1"))
    # restoring inverter and the C2 buffer above bit 2's operand inverters
    strong_inverter(cell, x2 - INVERTERS, "n2", "m2", single=("m2", "C2"))
    # C3 buffer above bit 2's operand columns, and the restoring inverter that drives CO above bit 3's
    for band, supply in (("UN", "VSS"), ("UP", "VDD")):
        cell.device(band, x2 + PITCH, "n3", ["C3", supply])
    cell.gate_column(x2 + PITCH, "n3", ["UP", "UN"], "upper")
    strong_inverter(cell, x3, "n4", "CO")
    return cell


NETS = ["c0", "n1", "n2", "m2", "n3", "n4", "cib", "c1b"]
PINS = ["CI", "C1", "C2", "C3", "CO"] + [f"{name}{n}" for n in range(4) for name in ("A", "B", "P")]


def order():
    nets = []
    for n in range(4):
        nets += [f"{name}{n}" for name in ("gb", "k", "g", "p", "pb")]
    for n in (2, 3):
        nets += [f"ab{n}", f"bb{n}"]
    return nets + NETS + PINS


def main(path):
    cell = describe()
    drawn, _ = cell.draw(order(), pins=PINS)
    drawn.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
