"""tarc_sum4: the sum row of the 4-bit adders, four mirror XORs side by side.

Each bit is tarc_xor2_x1 as its generator draws and routes it, with P on A and C on B. The bits'
offsets are not on the router's 85 nm grid, so each bit is routed on its own, stripped of its
template and placed on one template drawn for the whole row.

Every P pin sits in the lower row and every C pin in the upper row, in bit order from the left,
as tarc_cc_manch4 puts its P and carry outputs. With the sum row abutted beside the slice, each
link then stays in its own half of the row and no two of them cross."""

import sys

import klayout.db as db

import template as t
import tarc_xor2_x1 as xor

NAME = "tarc_sum4"
WIDTH = 12.96
PINS = {"A": "P", "B": "C", "X": "S"}
# Bit 1 sits 0.24 um left of the 3.36 um pitch, which leaves 0.27 um of Activ space on either
# side and saves a site. Its X and A bars move right by 0.24 um to stay on the routing grid, and B
# takes a vertical bar, because a level one anywhere near leaves Bn no way out but Metal2.
SHIFTED = {"X": ((0.72, 1.68), (1.20, 1.68)), "A": ((2.64, 1.68), (3.12, 1.68)),
           "B": ((1.68, 5.46), (1.68, 5.88))}
BITS = ((0.0, xor.PINS), (3.12, SHIFTED), (6.24, xor.PINS), (9.60, xor.PINS))


def strip_template(bit):
    """Drop the template that the bit drew for itself, so the row's own can stand alone."""
    top = bit.cell
    for layer in ("prBoundary", "pSD", "NWell"):
        top.shapes(bit.layers[layer]).clear()
    for layer in ("Activ", "Cont", "Metal1"):
        shapes = top.shapes(bit.layers[layer])
        for shape in list(shapes.each()):
            box = shape.dbbox()
            if not any(abs(box.center().y - y) < 1e-3 for _, y in t.RAILS):
                continue
            if layer == "Metal1":
                template = box.left <= 0 and abs(box.height() - t.RAIL_WIDTH) < 1e-6
            else:
                template = box.height() <= t.TIE_WIDTH + 1e-6
            if template:
                shapes.erase(shape)


def main(path):
    t.load_pcells()
    layout = t.new_layout()
    cell = t.Cell(layout, NAME, WIDTH)

    drawn = {}
    for index, (offset, pins) in enumerate(BITS):
        key = tuple(pins.items())
        if key not in drawn:
            placement = xor.describe(pins)
            bit, _ = placement.draw(xor.ORDER)
            # The router may take Metal2 where Metal1 is blocked, and the row must have none.
            if not bit.cell.shapes(bit.layers["Metal2"]).is_empty():
                raise RuntimeError(f"{NAME}: bit {index} was routed with Metal2")
            strip_template(bit)
            copy = layout.create_cell(f"{xor.NAME}_{len(drawn)}")
            copy.copy_tree(bit.cell)
            drawn[key] = (copy, bit.pins, placement.crossings())
        copy, bit_pins, gaps = drawn[key]

        cell.cell.insert(db.CellInstArray(copy.cell_index(), db.Trans(t.um(offset), 0)))
        for start, end in gaps:
            cell.gap_in_vdd_tie(round(start + offset, 3), round(end + offset, 3))
        for net, (x1, y1, x2, y2) in bit_pins:
            if net in PINS:
                cell.pins.append((f"{PINS[net]}{index}", (x1 + offset, y1, x2 + offset, y2)))

    cell.draw_template()
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
