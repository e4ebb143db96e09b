"""Double-height cell template for tarc on IHP SG13G2, in klayout.db."""

import os
import sys

import klayout.db as db

DBU = 0.001

ROW_HEIGHT = 3.78
HEIGHT = 7.56
SITE_WIDTH = 0.48
SITE_NAME = "tarc_DoubleSite"

RAIL_WIDTH = 0.44
RAILS = (("VSS", 0.0), ("VDD", 3.78), ("VSS", 7.56))

# Tie strips as sg13g2_inv_1 draws them: 0.30 um of Activ centred on each
# rail, contacts on a 0.48 um pitch starting 0.16 um from the cell edge.
TIE_WIDTH = 0.30
TIE_CONTACT_START = 0.16
TIE_CONTACT_PITCH = 0.48

# sg13g2_inv_1 in the lower row and its mirror image in the upper row.
NWELL = (1.75, 5.81)
NWELL_OVERHANG = 0.24
PSD_BANDS = ((-0.18, 0.18), (1.76, 3.60), (3.96, 5.80), (7.38, 7.74))
PSD_OVERHANG = 0.07

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
POLY_TO_ACTIV = 0.07
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def load_pcells():
    """Register the kit's SG13_dev PCell library with this KLayout instance."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13_dev PCells cannot be loaded")
    python = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise RuntimeError(f"the kit's KLayout Python folder is missing: {python}")
    sys.path.extend([python, os.path.join(python, "pycell4klayout-api", "source", "python")])
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("sg13g2_pycell_lib did not register the SG13_dev library")


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


class Upside:
    """Draws into a Cell upside down: y becomes HEIGHT - y, so the two rows swap.

    The template is symmetric about the VDD rail, so whatever is clean drawn one way
    up is clean drawn the other."""

    def __init__(self, cell):
        self.cell = cell

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shape(layer, x1, HEIGHT - max(y1, y2), x2, HEIGHT - min(y1, y2))

    def metal(self, x1, y1, x2, y2):
        self.shape("Metal1", min(x1, x2), y1, max(x1, x2), y2)

    def poly(self, x1, y1, x2, y2):
        self.shape("GatPoly", x1, y1, x2, y2)

    def poly_contact(self, x, y, horizontal=True):
        self.cell.poly_contact(x, HEIGHT - y, horizontal)

    def mos(self, kind, x_gate, y_bottom, width, flip=False):
        self.cell.mos(kind, x_gate, HEIGHT - y_bottom - width, width, flip=not flip)

    def pin(self, net, x1, y1, x2, y2):
        self.cell.pin(net, x1, HEIGHT - max(y1, y2), x2, HEIGHT - min(y1, y2))


class Cell:
    """A tarc cell being drawn: the template plus helpers for devices and wires."""

    def __init__(self, layout, name, width):
        sites = width / SITE_WIDTH
        if width <= 0 or abs(sites - round(sites)) > 1e-6:
            raise ValueError(f"{name}: width {width} um is not a multiple of {SITE_WIDTH} um")
        self.layout = layout
        self.name = name
        self.width = round(sites) * SITE_WIDTH
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.rail_gaps = []
        self.pins = []

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    # template

    def gap_in_vdd_tie(self, start, end):
        """Leave the middle tie strip open from start to end so that poly can cross the VDD rail."""
        self.rail_gaps.append((start, end))

    def draw_template(self):
        width = self.width
        self.shape("prBoundary", 0, 0, width, HEIGHT)

        for net, y in RAILS:
            self.pin(net, 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            gaps = self.rail_gaps if net == "VDD" else []
            self._tie_strip(y, gaps)

        for y1, y2 in PSD_BANDS:
            self.shape("pSD", -PSD_OVERHANG, y1, width + PSD_OVERHANG, y2)
        self.shape("NWell", -NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1])

    def _tie_strip(self, y, gaps):
        y1, y2 = y - TIE_WIDTH / 2, y + TIE_WIDTH / 2
        edges = [0.0]
        for gap_start, gap_end in sorted(gaps):
            edges += [gap_start, gap_end]
        edges.append(self.width)
        segments = [(edges[i], edges[i + 1]) for i in range(0, len(edges), 2)]
        for start, end in segments:
            if end - start < 2 * CONT_IN_ACTIV + CONT:
                raise ValueError(f"{self.name}: tie strip piece {start:.3f}..{end:.3f} at y = {y} is too short")
            self.shape("Activ", start, y1, end, y2)
            placed = 0
            x = TIE_CONTACT_START
            while x + CONT <= self.width:
                if x >= start + CONT_IN_ACTIV - 1e-9 and x + CONT <= end - CONT_IN_ACTIV + 1e-9:
                    self.shape("Cont", x, y - CONT / 2, x + CONT, y + CONT / 2)
                    placed += 1
                x += TIE_CONTACT_PITCH
            if placed == 0:
                x = (start + end - CONT) / 2
                self.shape("Cont", x, y - CONT / 2, x + CONT, y + CONT / 2)

    # devices

    def mos(self, kind, x_gate, y_bottom, width, flip=False, fingers=1):
        """Place an SG13_dev nmos or pmos with its first gate centred at x_gate and its Activ from y_bottom.

        width is one finger's; the fingers follow at the PCell's own gate pitch to the right."""
        pcell = self.layout.create_cell(kind, "SG13_dev", {
            "w": f"{width * fingers:.3f}u", "l": "0.13u", "ng": str(fingers), "m": "1"})
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        # The PCell's gate is centred 0.405 um from its origin in x.
        trans = db.Trans(um(x_gate - 0.405), um(y_bottom))
        if flip:
            trans = db.Trans(db.Trans.M0, um(x_gate - 0.405), um(y_bottom + width))
        self.cell.insert(db.CellInstArray(pcell.cell_index(), trans))

    def poly(self, x1, y1, x2, y2):
        self.shape("GatPoly", x1, y1, x2, y2)

    def poly_contact(self, x, y, horizontal=True):
        """Contact on GatPoly at (x, y) with its Metal1 pad; endcaps along x unless horizontal is False."""
        half = CONT / 2
        pad = half + CONT_IN_POLY
        self.shape("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.shape("Cont", x - half, y - half, x + half, y + half)
        if horizontal:
            self.shape("Metal1", x - half - METAL1_ENDCAP, y - half, x + half + METAL1_ENDCAP, y + half)
        else:
            self.shape("Metal1", x - half, y - half - METAL1_ENDCAP, x + half, y + half + METAL1_ENDCAP)

    def metal(self, x1, y1, x2, y2):
        self.shape("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pin(self, net, x1, y1, x2, y2):
        """A Metal1 pin shape; it must hold a via point of the routing grid."""
        self.shape("Metal1", x1, y1, x2, y2)
        self.pins.append((net, (x1, y1, x2, y2)))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        flat = self.layout.create_cell(self.name + "__flat")
        flat.copy_tree(self.cell)
        flat.flatten(True)
        out = new_layout()
        target = out.create_cell(self.name)
        target.copy_tree(flat)
        # Keep only the layers that the kit's decks read; the PCells add markers
        # (HeatTrans, TEXT, Substrate) that say nothing about the cell.
        # Pin shapes and labels are ours alone: the PCells mark every source
        # and drain as a Metal1 pin, which would read as extra ports.
        keep = {out.layer(*value) for value in LAYERS.values()}
        keep -= {out.layer(*LAYERS["Metal1.pin"]), out.layer(*LAYERS["Metal1.text"])}
        for index in list(out.layer_indexes()):
            if index not in keep:
                out.clear_layer(index)
        pin_layer = out.layer(*LAYERS["Metal1.pin"])
        text_layer = out.layer(*LAYERS["Metal1.text"])
        for net, (x1, y1, x2, y2) in self.pins:
            target.shapes(pin_layer).insert(box(x1, y1, x2, y2))
            target.shapes(text_layer).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))
        out.write(path)

