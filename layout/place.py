"""Devices in columns on the double-height template, for cells that the router wires.

A cell is described by its devices: a column x, a band, the gate net and the nets on the
diffusion to the left and right of each finger. Neighbours at the device pitch share their
diffusion. Supply diffusion is strapped straight to its rail; every other diffusion and each
gate column is handed to the router as metal of its net."""

import klayout.db as db

import route
import template as t

PITCH = 0.51
SD = 0.255                  # gate centre to the centre of its diffusion contact
ACTIV_HALF = 0.405          # gate centre to the end of a single device's Activ
ENDCAP = 0.18               # poly past Activ
CONTACT_CLEAR = 0.22        # contact centre to the nearest Activ edge (Cnt.e plus half a contact)
STRAP = 0.08
TIE_PIECE = 0.41
BAR = 0.13

# Each band's outer Activ edge, 0.30 um inside the template's pSD edges (pSD.i, pSD.j), and
# the side on which its devices grow: the lower row is the kit's row, the upper row its mirror.
OUTER = {"LN": (0.48, 1), "LP": (3.30, -1), "UP": (4.26, 1), "UN": (7.08, -1)}
WIDTH = {"nmos": 0.50, "pmos": 0.78}
KIND = {"LN": "nmos", "LP": "pmos", "UP": "pmos", "UN": "nmos"}
RAIL_OF = {"LN": 0.0, "LP": t.ROW_HEIGHT, "UP": t.ROW_HEIGHT, "UN": t.HEIGHT}
CHANNELS = {"lower": ("LN", "LP"), "upper": ("UP", "UN")}
SUPPLIES = ("VDD", "VSS")


def nm(value):
    return int(round(value * 1000))


def band_span(band, width):
    edge, sign = OUTER[band]
    return tuple(sorted((round(edge, 3), round(edge + sign * width, 3))))


class Device:
    def __init__(self, band, x, gate, nets, width):
        self.band = band
        self.x = x                  # first gate
        self.gate = gate
        self.nets = nets            # diffusion nets, left to right: fingers + 1 of them
        self.width = width          # per finger
        self.span = band_span(band, width)

    @property
    def fingers(self):
        return len(self.nets) - 1

    def gates(self):
        return [self.x + k * PITCH for k in range(self.fingers)]

    def diffusions(self):
        return [(self.x - SD + k * PITCH, net) for k, net in enumerate(self.nets)]

    def activ(self):
        return (self.x - ACTIV_HALF, self.span[0], self.gates()[-1] + ACTIV_HALF, self.span[1])


class Placement:
    """A cell of devices, poly columns and the router that wires it."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.devices = []
        self.polys = []             # (x, y1, y2, net) of gate poly that the devices do not draw
        self.columns = []           # (net, x, channel) where a contact may go
        self.bars = []              # (x1, x2, y1, y2, net) of poly joining neighbouring gates
        self.metal = []             # (layer, net, (x1, y1, x2, y2)) that the generator draws itself

    def device(self, band, x, gate, nets, width=None):
        width = width or WIDTH[KIND[band]]
        device = Device(band, round(x, 3), gate, list(nets), width)
        self.devices.append(device)
        return device

    def gate_column(self, x, net, bands, channel):
        """Poly of one gate net at x from the outermost to the innermost band named, through the
        channel where its contact goes. A band that it crosses without a device of its own there
        must hold no Activ within Gat.d of it."""
        x = round(x, 3)
        ys = []
        for band in bands:
            ys += [OUTER[band][0]]
        low_band, high_band = CHANNELS[channel]
        ys += [OUTER[low_band][0], OUTER[high_band][0]]
        self.polys.append((x, min(ys) - ENDCAP, max(ys) + ENDCAP, net))
        self.columns.append((net, x, channel))

    def bar(self, x1, x2, y, net):
        """Poly at height y from the gate at x1 to the one at x2, so that the two fingers take
        one contact: give only one of them a column."""
        self.bars.append((round(x1, 3) - 0.065, round(x2, 3) + 0.065, y, y + BAR, net))

    def wire(self, net, x1, y1, x2, y2, layer="Metal1"):
        """Metal of net drawn as given; the router joins the rest of the net to it."""
        self.metal.append((layer, net, (x1, y1, x2, y2)))

    def contact_range(self, x, channel):
        """Lowest and highest contact centre at x in a channel, clear of every Activ near it."""
        low_band, high_band = CHANNELS[channel]
        low, high = OUTER[low_band][0], OUTER[high_band][0]
        for device in self.devices:
            x1, y1, x2, y2 = device.activ()
            if x2 < x - CONTACT_CLEAR or x1 > x + CONTACT_CLEAR:
                continue
            if device.band == low_band:
                low = max(low, y2)
            elif device.band == high_band:
                high = min(high, y1)
        return low + CONTACT_CLEAR, high - CONTACT_CLEAR

    def crossings(self):
        """Poly columns that cross the VDD rail, as tie-strip gaps (start, end), merged."""
        gaps = []
        for x, y1, y2, _ in self.polys:
            if y1 < t.ROW_HEIGHT < y2:
                gaps.append((x - 0.065 - 0.07, x + 0.065 + 0.07))
        gaps.sort()
        # Gaps closer than the shortest tie piece are joined. A piece must hold a contact with its
        # Activ enclosure and, at the strip's 0.30 um, be 0.41 um long for Act.d (0.122 um2).
        merged = []
        for start, end in gaps:
            if merged and start < merged[-1][1] + TIE_PIECE:
                merged[-1] = (merged[-1][0], max(merged[-1][1], end))
            else:
                merged.append((start, end))
        return merged

    def draw(self, order, pins):
        """Draw the template, devices and poly, route the nets (those in order first), and return
        the template cell and the router."""
        t.load_pcells()
        layout = t.new_layout()
        cell = t.Cell(layout, self.name, self.width)
        self.cell = cell
        for start, end in self.crossings():
            cell.gap_in_vdd_tie(round(start, 3), round(end, 3))
        cell.draw_template()

        rails = [nm(y) for _, y in t.RAILS]
        router = route.Router(nm(self.width), nm(t.HEIGHT), x0=self._grid_origin(), rails=rails)
        self.router = router
        for net, y in t.RAILS:
            router.add_rail(net, route.db.Box(0, nm(y - t.RAIL_WIDTH / 2), nm(self.width), nm(y + t.RAIL_WIDTH / 2)))

        for device in self.devices:
            self._device(cell, router, device)
        for x, y1, y2, net in self.polys:
            cell.poly(x - 0.065, y1, x + 0.065, y2)
            router.add_poly(net, route.db.Box(nm(x - 0.065), nm(y1), nm(x + 0.065), nm(y2)))
        for x1, x2, y1, y2, net in self.bars:
            cell.poly(x1, y1, x2, y2)
            router.add_poly(net, route.db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        for net, x, channel in self.columns:
            y_low, y_high = self.contact_range(x, channel)
            router.column(net, nm(x), nm(y_low), nm(y_high))
        for layer, net, (x1, y1, x2, y2) in self.metal:
            router.add(layer, net, route.db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

        try:
            router.route(order, pins=pins)
        finally:
            router.draw(cell.cell, cell.layers)
        for net, box in router.pins.items():
            cell.pins.append((net, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
            cell.shape("Metal1", box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        return cell, router

    def _grid_origin(self):
        xs = {nm(x) % route.STEP for device in self.devices for x in device.gates()}
        xs |= {nm(x) % route.STEP for x, _, _, _ in self.polys}
        if len(xs) != 1:
            raise ValueError(f"{self.name}: gate columns are not on one {route.STEP} nm grid: {sorted(xs)}")
        return xs.pop()

    def _device(self, cell, router, device):
        bottom, top = device.span
        kind = KIND[device.band]
        width = device.width * device.fingers
        pcell = cell.layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:.3f}u", "l": "0.13u", "ng": str(device.fingers), "m": "1"})
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        trans = db.Trans(t.um(device.x - ACTIV_HALF), t.um(bottom))
        cell.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        for x, net in device.diffusions():
            strap = route.db.Box(nm(x - STRAP), nm(bottom), nm(x + STRAP), nm(top))
            if net in SUPPLIES:
                rail = RAIL_OF[device.band]
                strap = route.db.Box(nm(x - STRAP), nm(min(bottom, rail)), nm(x + STRAP), nm(max(top, rail)))
            router.add("Metal1", net, strap)
