"""A grid maze router for Metal1 and Metal2 inside one tarc cell.

The generator places the devices, rails and their own metal, which stays where it is. The
router joins the rest of each net with wires on an 85 nm grid, which holds the device pitch
(0.51 um) and half of it. Each net sees the fixed metal of the others grown by the spacing and
its own half width as a wall. Wires of other nets are a cost instead, which rises on every pass
where two nets still come too close (negotiated congestion), until no two do. The kit's deck
checks the result afterwards."""

import heapq

import numpy as np
import klayout.db as db

STEP = 85

WIRE = {"Metal1": 160, "Metal2": 200}
SPACE = {"Metal1": 180, "Metal2": 210}
# Metal1 beside a line wider than 0.3 um over more than 1 um (the rails) keeps 0.22 um (M1.e).
WIDE_SPACE = 220
LANDING = 290          # a Via1 with 0.05 um of metal on every side, on both metals
VIA = 190
# Metal2 keeps clear of the rails' bands, where the block's grid drops its via stacks.
RAIL_KEEPOUT = 430
EDGE = {"Metal1": 90, "Metal2": 105}   # half a space from the cell's sides, for abutment

CONTACT = 160
POLY_PAD = 300
PAD = (260, 160)       # Metal1 over a poly contact, endcaps along x
# A contact may also sit 110 nm to either side of its column, with its Metal1 endcaps along y,
# so that a diffusion strap of the device beside it can pass through the channel.
OFFSET = 110
SIDE_PAD = (160, 260)
PIN_PAD = 290
PIN_GRID = (480, 420)
# The block's router lands Metal2 (Via1_XY, 0.20 by 0.29 um) on a pin's via point and grows it
# along its vertical track to Metal2's minimum area (0.144 um2): keep the other nets' Metal2 a
# space clear of 0.84 um of that track, centred on the point.
PIN_ACCESS = (200, 840)

# Metal1 runs up and down between the bands and Metal2 along the row, as the block's tracks
# do: a step against a layer's direction costs more.
VIA_COST = 5
TURN_COST = 2
AGAINST = 3
# Metal2 costs more than Metal1 per step: the block's router needs it free over the cell.
METAL2_COST = 2
PASSES = 60
POLY_SPACE = 180
# Two contacts of one net keep their poly pads a poly space apart, and two vias of one net their
# landings a via space apart; both also keep Cnt.b and V1.b.
CONTACT_SPACE = (POLY_PAD, 180)
VIA_SPACE = (LANDING, 220)
MIN_AREA = {"Metal1": 90000, "Metal2": 144000}   # nm2 (M1.d, M2.d)
PAD_WEIGHT = 10        # a contact or pin pad costs as much as this many contested wire steps
WINDOW = 48            # cells beyond the ends of a connection that its search may use
NEIGHBOURHOOD = 1500   # nets with wires this close to a clash are routed again with it
GREED = 1.5            # weight of the distance estimate: faster searches, slightly longer wires
LAYERS = ("Metal1", "Metal2")
MOVES = ((1, 0), (-1, 0), (0, 1), (0, -1))


class RouteError(Exception):
    pass


def _all_but(shapes, net):
    """The union of every net's region in shapes but net's own."""
    region = db.Region()
    for name, shape in shapes.items():
        if name != net:
            region += shape
    return region


def _box(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Wiring:
    """What the router added to one net."""

    def __init__(self):
        self.metal = {layer: db.Region() for layer in LAYERS}
        self.poly = db.Region()
        self.vias = []
        self.contacts = []     # (x, y)
        self.pin = None
        # Metal2 kept free over the pin's via point for the block's router; never drawn.
        self.reserved = db.Region()


class Router:
    """Nets, their fixed metal, and the wires that join them. Integer nanometres; the grid
    starts at (x0, 0)."""

    def __init__(self, width, height, x0=0, rails=()):
        self.width = width
        self.height = height
        self.x0 = x0 % STEP
        self.nx = (width - self.x0) // STEP + 1
        self.ny = height // STEP + 1
        self.fixed = {layer: {} for layer in LAYERS}
        self.poly = {}                   # net -> gate poly, which contacts keep clear of
        self.wide = {}                   # rails, spaced by WIDE_SPACE
        self.rails = list(rails)         # rail centres
        self.columns = {}                # net -> [(x, y_low, y_high)] poly columns to contact
        self.wiring = {}
        self._hard = {}
        self._halo = {}
        self._others = {}
        self._contact_cache = {}
        self._pin_cache = {}

    # what the generator drew

    def add(self, layer, net, box):
        self.fixed[layer].setdefault(net, db.Region()).insert(box)

    def add_poly(self, net, box):
        self.poly.setdefault(net, db.Region()).insert(box)

    def add_rail(self, net, box):
        self.add("Metal1", net, box)
        self.wide.setdefault(net, db.Region()).insert(box)

    def column(self, net, x, y_low, y_high):
        """A poly column of net between y_low and y_high where a contact may go."""
        if (x - self.x0) % STEP:
            raise RouteError(f"{net}: column at {x} nm is off the routing grid")
        self.columns.setdefault(net, []).append((x, y_low, y_high))

    def nets(self):
        return set(self.fixed["Metal1"]) | set(self.fixed["Metal2"]) | set(self.columns)

    def metal(self, layer, net):
        region = self.fixed[layer].get(net, db.Region()).dup()
        if net in self.wiring:
            region += self.wiring[net].metal[layer]
        return region

    # grid

    def xy(self, i, j):
        return self.x0 + i * STEP, j * STEP

    def _mask(self, region):
        """Cells whose centre lies strictly inside region."""
        mask = np.zeros((self.nx, self.ny), dtype=bool)
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                i1 = max(0, (box.left - self.x0) // STEP + 1)
                i2 = min(self.nx - 1, -((self.x0 - box.right) // STEP) - 1)
                j1 = max(0, box.bottom // STEP + 1)
                j2 = min(self.ny - 1, -(-box.top // STEP) - 1)
                if i1 <= i2 and j1 <= j2:
                    mask[i1:i2 + 1, j1:j2 + 1] = True
        return mask

    def _cells_in(self, region):
        cells = set()
        for polygon in region.merged().each():
            box = polygon.bbox()
            i1 = max(0, -(-(box.left - self.x0) // STEP))
            i2 = min(self.nx - 1, (box.right - self.x0) // STEP)
            j1 = max(0, -(-box.bottom // STEP))
            j2 = min(self.ny - 1, box.top // STEP)
            for i in range(i1, i2 + 1):
                for j in range(j1, j2 + 1):
                    x, y = self.xy(i, j)
                    if polygon.inside(db.Point(x, y)):
                        cells.add((i, j))
        return cells

    def _grown(self, layer, region, half, wide=None):
        grown = region.sized(SPACE[layer] + half)
        if wide is not None and layer == "Metal1":
            grown += wide.sized(WIDE_SPACE + half)
        return grown

    def _hard_masks(self, net):
        """Walls for net: the fixed metal of every other net, the cell's sides and, on Metal2,
        the rails' bands. Kind 'wire' or 'land' by the half width of what is placed."""
        if net in self._hard:
            return self._hard[net]
        masks = {}
        for kind, halves in (("wire", WIRE), ("land", {layer: LANDING for layer in LAYERS})):
            masks[kind] = {}
            for layer in LAYERS:
                half = halves[layer] // 2
                grown = self._grown(layer, _all_but(self.fixed[layer], net), half, _all_but(self.wide, net))
                edge = EDGE[layer] + half
                grown.insert(db.Box(-10 * self.width, -10 * self.height, edge, 10 * self.height))
                grown.insert(db.Box(self.width - edge, -10 * self.height, 10 * self.width, 10 * self.height))
                if layer == "Metal2":
                    reach = RAIL_KEEPOUT + half
                    for y in self.rails:
                        grown.insert(db.Box(-10 * self.width, y - reach, 10 * self.width, y + reach))
                masks[kind][layer] = self._mask(grown)
        self._hard[net] = masks
        return masks

    def _halo_masks(self, net):
        """Where another net's wire or landing would come too close to this net's wiring."""
        if net not in self._halo:
            wiring = self.wiring.get(net)
            masks = {}
            for kind, halves in (("wire", WIRE), ("land", {layer: LANDING for layer in LAYERS})):
                masks[kind] = {}
                for layer in LAYERS:
                    shapes = None if wiring is None else wiring.metal[layer] + (wiring.reserved if layer == "Metal2" else db.Region())
                    if shapes is None or shapes.is_empty():
                        masks[kind][layer] = None
                    else:
                        masks[kind][layer] = self._mask(self._grown(layer, shapes, halves[layer] // 2))
            self._halo[net] = masks
        return self._halo[net]

    def _crowding(self, net):
        """How many other nets' wiring each cell comes too close to, by kind and layer."""
        counts = {kind: {layer: np.zeros((self.nx, self.ny), dtype=np.int16) for layer in LAYERS}
                  for kind in ("wire", "land")}
        for other in self.wiring:
            if other == net:
                continue
            halo = self._halo_masks(other)
            for kind in counts:
                for layer in LAYERS:
                    if halo[kind][layer] is not None:
                        counts[kind][layer] += halo[kind][layer]
        return counts

    # search

    def _search(self, sources, goals, hard, cost, extra=None, vias=()):
        """Cheapest path from any source to any goal; states are (layer, i, j). extra prices
        arriving at a goal, for the pad that will be drawn there; vias are the net's own, which a
        new via keeps its spacing from. The search stays within WINDOW cells of the sources and
        goals along the row."""
        if not goals or not sources:
            return None
        extra = extra or {}
        ends = list(sources) + list(goals)
        i_min = max(0, min(state[1] for state in ends) - WINDOW)
        i_max = min(self.nx - 1, max(state[1] for state in ends) + WINDOW)
        span = slice(i_min, i_max + 1)
        walls = {layer: hard["wire"][layer][span].tolist() for layer in LAYERS}
        lands = (hard["land"]["Metal1"][span] | hard["land"]["Metal2"][span]).tolist()
        prices = {layer: cost["wire"][layer][span].tolist() for layer in LAYERS}
        via_prices = np.maximum(cost["land"]["Metal1"][span], cost["land"]["Metal2"][span]).tolist()
        width, ny = i_max - i_min + 1, self.ny

        reach = sum(VIA_SPACE) // STEP + 1
        near_via = set()
        for x, y in vias:
            i0, j0 = (x - self.x0) // STEP - i_min, y // STEP
            for di in range(-reach, reach + 1):
                for dj in range(-reach, reach + 1):
                    if not self._apart(di * STEP, dj * STEP, VIA_SPACE):
                        near_via.add((i0 + di, j0 + dj))

        local_goals = {(layer, i - i_min, j): value for (layer, i, j), value in
                       ((goal, extra.get(goal, 0.0)) for goal in goals) if i_min <= i <= i_max}
        if not local_goals:
            return None
        # Distance to the goals' bounding box: never more than to the nearest goal.
        i_low = min(goal[1] for goal in local_goals)
        i_high = max(goal[1] for goal in local_goals)
        j_low = min(goal[2] for goal in local_goals)
        j_high = max(goal[2] for goal in local_goals)

        def estimate(i, j):
            return max(i_low - i, 0, i - i_high) + max(j_low - j, 0, j - j_high)

        heap = []
        best = {}
        parent = {}
        for layer, i, j in sources:
            key = (layer, i - i_min, j, -1)
            best[key] = 0.0
            parent[key] = None
            heapq.heappush(heap, (estimate(i - i_min, j), 0.0, key))
        found = None
        while heap:
            _, spent, key = heapq.heappop(heap)
            if spent > best.get(key, float("inf")):
                continue
            layer, i, j, direction = key
            if (layer, i, j) in local_goals:
                found = key
                break
            wall = walls[layer]
            price = prices[layer]
            vertical = layer == "Metal1"
            for index, (di, dj) in enumerate(MOVES):
                ni, nj = i + di, j + dj
                if ni < 0 or nj < 0 or ni >= width or nj >= ny or wall[ni][nj]:
                    continue
                step = (AGAINST if (dj == 0) == vertical else 1) * (1 if vertical else METAL2_COST) \
                    + (TURN_COST if 0 <= direction != index else 0)
                next_key = (layer, ni, nj, index)
                new = spent + step * price[ni][nj] + local_goals.get(next_key[:3], 0.0)
                if new < best.get(next_key, float("inf")):
                    best[next_key] = new
                    parent[next_key] = key
                    heapq.heappush(heap, (new + GREED * estimate(ni, nj), new, next_key))
            if not lands[i][j] and (i, j) not in near_via:
                next_key = ("Metal2" if vertical else "Metal1", i, j, -1)
                new = spent + VIA_COST * via_prices[i][j] + local_goals.get(next_key[:3], 0.0)
                if new < best.get(next_key, float("inf")):
                    best[next_key] = new
                    parent[next_key] = key
                    heapq.heappush(heap, (new + GREED * estimate(i, j), new, next_key))
        if found is None:
            return None
        path = []
        key = found
        while key is not None:
            path.append((key[0], key[1] + i_min, key[2]))
            key = parent[key]
        return path[::-1]

    def _draw(self, wiring, path):
        """Boxes of a path: straight runs of wire with square ends, and vias with landings."""
        start = 0
        for k in range(1, len(path) + 1):
            if k < len(path) and path[k][0] == path[start][0]:
                continue
            cells = path[start:k]
            layer = cells[0][0]
            half = WIRE[layer] // 2
            segment = [cells[0]]
            for cell in cells[1:] + [None]:
                if cell is not None and (len(segment) < 2 or self._straight(segment[-2], segment[-1], cell)):
                    segment.append(cell)
                    continue
                (x1, y1), (x2, y2) = self.xy(*segment[0][1:]), self.xy(*segment[-1][1:])
                wiring.metal[layer].insert(db.Box(min(x1, x2) - half, min(y1, y2) - half,
                                                  max(x1, x2) + half, max(y1, y2) + half))
                if cell is not None:
                    segment = [segment[-1], cell]
            start = k
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = self.xy(a[1], a[2])
                for layer in LAYERS:
                    wiring.metal[layer].insert(_box(x, y, LANDING, LANDING))
                wiring.vias.append((x, y))

    @staticmethod
    def _straight(a, b, c):
        return (a[1] == b[1] == c[1]) or (a[2] == b[2] == c[2])

    def _states(self, cells_by_layer, hard):
        states = []
        for layer, cells in cells_by_layer.items():
            states += [(layer, i, j) for i, j in cells if not hard["wire"][layer][i, j]]
        return states

    # contacts and pins that the router places

    def _fits(self, box, net, poly_pad=None):
        """Whether Metal1 of net at box keeps clear of the other nets' fixed metal."""
        if box.left < EDGE["Metal1"] or box.right > self.width - EDGE["Metal1"]:
            return False
        if net not in self._others:
            self._others[net] = tuple(_all_but(shapes, net).merged() for shapes in (self.fixed["Metal1"], self.wide, self.poly))
        others, wide, poly = self._others[net]
        if not (db.Region(box).sized(SPACE["Metal1"]) & others).is_empty():
            return False
        if poly_pad is not None and not (db.Region(poly_pad).sized(POLY_SPACE) & poly).is_empty():
            return False
        return (db.Region(box).sized(WIDE_SPACE) & wide).is_empty()

    def _contact_goals(self, net, columns, hard):
        """Cells on the net's open columns where a poly contact's pad fits: state -> (x, y, pad)."""
        goals = {}
        for column in columns:
            key = (net,) + column
            if key not in self._contact_cache:
                x, y_low, y_high = column
                i = (x - self.x0) // STEP
                found = {}
                for j in range(-(-y_low // STEP), y_high // STEP + 1):
                    y = j * STEP
                    for di, dx, size in ((0, 0, PAD), (-1, -OFFSET, SIDE_PAD), (1, OFFSET, SIDE_PAD)):
                        if hard["wire"]["Metal1"][i + di, j]:
                            continue
                        if self._fits(_box(x + dx, y, *size), net, _box(x + dx, y, POLY_PAD, POLY_PAD)):
                            found.setdefault(("Metal1", i + di, j), (x + dx, y, size))
                self._contact_cache[key] = found
            goals.update(self._contact_cache[key])
        return goals

    def _pin_goals(self, net, hard):
        """Pin pads on the block's via grid that fit, keyed by the grid cells inside them."""
        if net not in self._pin_cache:
            goals = {}
            step_x, step_y = PIN_GRID
            for gx in range(step_x, self.width, step_x):
                for gy in range(step_y, self.height, step_y):
                    pad = _box(gx, gy, PIN_PAD, PIN_PAD)
                    if not self._fits(pad, net):
                        continue
                    for i, j in self._cells_in(db.Region(pad)):
                        if not hard["wire"]["Metal1"][i, j]:
                            goals[("Metal1", i, j)] = pad
            self._pin_cache[net] = goals
        return self._pin_cache[net]

    @staticmethod
    def _contact(wiring, x, y, size):
        wiring.metal["Metal1"].insert(_box(x, y, *size))
        wiring.poly.insert(_box(x, y, POLY_PAD, POLY_PAD))
        wiring.contacts.append((x, y))
        return x

    @staticmethod
    def _apart(dx, dy, rule):
        """Whether two squares of side rule[0] with centres dx, dy apart keep rule[1] between them."""
        side, space = rule
        gap_x, gap_y = max(0, abs(dx) - side), max(0, abs(dy) - side)
        return gap_x * gap_x + gap_y * gap_y >= space * space

    def _spaced(self, goals, points, rule):
        """Goals whose point keeps the rule's spacing from every one of points."""
        return {state: where for state, where in goals.items()
                if all(self._apart(where[0] - x, where[1] - y, rule) for x, y in points)}

    # routing one net

    def _pieces(self, net, wiring):
        """Connected pieces of the net's metal as cell sets per layer, oldest metal first."""
        fixed = {layer: self.fixed[layer].get(net, db.Region()) for layer in LAYERS}
        polygons = []
        for layer in LAYERS:
            for polygon in (fixed[layer] + wiring.metal[layer]).merged().each():
                polygons.append((layer, db.Region(polygon)))
        parent = list(range(len(polygons)))

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for x, y in wiring.vias:
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            touching = [k for k, (_, region) in enumerate(polygons) if region.interacting(probe).count()]
            for k in touching[1:]:
                parent[find(k)] = find(touching[0])
        groups = {}
        for k, (layer, region) in enumerate(polygons):
            groups.setdefault(find(k), []).append((layer, region))
        pieces = []
        for members in groups.values():
            cells = {layer: set() for layer in LAYERS}
            for layer, region in members:
                cells[layer] |= self._cells_in(region)
            pieces.append(cells)
        return pieces

    def _route_net(self, net, pin, history, present):
        hard = self._hard_masks(net)
        crowd = self._crowding(net)
        cost = {kind: {layer: 1.0 + history[kind][layer] + present * crowd[kind][layer] for layer in LAYERS}
                for kind in ("wire", "land")}
        pad_cost = {layer: PAD_WEIGHT * (cost["land"][layer] - 1.0) for layer in LAYERS}

        def priced(goals):
            """What a pad drawn at each goal costs, taken at the cell nearest the pad's centre."""
            prices = {}
            for state, where in goals.items():
                if isinstance(where, db.Box):
                    centre = where.center()
                    i = round((centre.x - self.x0) / STEP)
                    j = round(centre.y / STEP)
                else:
                    i, j = state[1], state[2]
                prices[state] = pad_cost[state[0]][i, j]
            return prices

        wiring = Wiring()
        columns = list(self.columns.get(net, []))
        pieces = self._pieces(net, wiring)
        if not pieces:
            # Only columns: contact the first where a pad fits and is least contested.
            goals = self._contact_goals(net, columns[:1], hard)
            if not goals:
                raise RouteError(f"{net}: no poly contact fits on its first column")
            _, y_low, y_high = columns.pop(0)
            middle = (y_low + y_high) // 2
            prices = priced(goals)
            choice = min((prices[state], abs(where[1] - middle), where) for state, where in goals.items())[2]
            self._contact(wiring, *choice)
            pieces = self._pieces(net, wiring)
        while len(pieces) > 1 or columns:
            sources = self._states(pieces[0], hard)
            goals = {}
            for piece in pieces[1:]:
                for state in self._states(piece, hard):
                    goals[state] = None
            contacts = self._spaced(self._contact_goals(net, columns, hard), wiring.contacts, CONTACT_SPACE)
            for state, where in contacts.items():
                goals.setdefault(state, where)
            path = self._search(sources, goals, hard, cost, priced(contacts), wiring.vias)
            if path is None:
                raise RouteError(f"{net}: no path joins its pieces")
            self._draw(wiring, path)
            where = goals[path[-1]]
            if where is not None:
                x = self._contact(wiring, *where)
                columns = [column for column in columns if abs(column[0] - x) > OFFSET]
            pieces = self._pieces(net, wiring)
        if pin:
            goals = self._pin_goals(net, hard)
            sources = self._states(pieces[0], hard)
            path = self._search(sources, goals, hard, cost, priced(goals), wiring.vias)
            if path is None:
                raise RouteError(f"{net}: no pin pad on the via grid can be reached")
            self._draw(wiring, path)
            wiring.pin = goals[path[-1]]
            wiring.metal["Metal1"].insert(wiring.pin)
            wiring.reserved.insert(_box(wiring.pin.center().x, wiring.pin.center().y, PIN_ACCESS[0], PIN_ACCESS[1]))
        return wiring

    # all nets

    def conflicts(self):
        """Pairs of nets whose wiring comes closer than the spacing, with the region where."""
        found = []
        names = sorted(self.wiring)
        def shapes(net, layer):
            wiring = self.wiring[net]
            return wiring.metal[layer] + wiring.reserved if layer == "Metal2" else wiring.metal[layer]

        for layer in LAYERS:
            boxes = {net: shapes(net, layer).bbox() for net in names}
            for index, net in enumerate(names):
                mine = shapes(net, layer)
                if mine.is_empty():
                    continue
                reach = boxes[net].enlarged(SPACE[layer], SPACE[layer])
                for other in names[index + 1:]:
                    theirs = shapes(other, layer)
                    if theirs.is_empty() or not reach.overlaps(boxes[other]):
                        continue
                    close = self._close(mine, theirs, SPACE[layer])
                    if close is not None:
                        found.append((layer, net, other, close))
        # contacts' poly pads, charged to Metal1 where the pads are
        for index, net in enumerate(names):
            mine = self.wiring[net].poly
            if mine.is_empty():
                continue
            for other in names[index + 1:]:
                close = self._close(mine, self.wiring[other].poly, POLY_SPACE)
                if close is not None:
                    found.append(("Metal1", net, other, close))
        return found

    @staticmethod
    def _close(mine, theirs, space):
        """Where two nets' shapes overlap or come closer than space (Euclidean, as the deck
        measures), grown by space; None where they keep it."""
        if theirs.is_empty():
            return None
        where = (mine & theirs).sized(space)
        pairs = mine.separation_check(theirs, space)
        if pairs.count():
            where += pairs.polygons().sized(space)
        return None if where.is_empty() else where

    def route(self, nets, pins=(), fixed=("VDD", "VSS"), passes=PASSES):
        """Route nets in the order given, then every other net, until no two come too close.

        The first pass routes every net; each later one routes again the nets near a clash,
        against the others' wires, at a cost that grows with the pass and with how often a place
        was contested before. The number of passes is fixed, so a run always gives the same wires."""
        order = list(nets) + sorted(net for net in self.nets() if net not in nets and net not in fixed)
        history = {kind: {layer: np.zeros((self.nx, self.ny)) for layer in LAYERS} for kind in ("wire", "land")}
        again = order
        for number in range(passes):
            present = 0.5 * (1.6 ** number)
            for net in again:
                self.wiring.pop(net, None)
                self._halo.pop(net, None)
                self.wiring[net] = self._route_net(net, net in pins, history, present)
                self._halo.pop(net, None)
            clashes = self.conflicts()
            if not clashes:
                self._close_gaps()
                self._fill_necks()
                self._grow_small()
                return
            for layer, _, _, where in clashes:
                mask = self._mask(where)
                for kind in history:
                    history[kind][layer] += mask
            # Only the nets near a clash are routed again, in the order first given.
            near = db.Region()
            for _, _, _, where in clashes:
                near += where.sized(NEIGHBOURHOOD)
            involved = {net for _, net, _, _ in clashes} | {other for _, _, other, _ in clashes}
            for net, wiring in self.wiring.items():
                for layer in LAYERS:
                    if not (wiring.metal[layer] & near).is_empty():
                        involved.add(net)
            again = [net for net in order if net in involved]
        layer, net, other, _ = clashes[0]
        raise RouteError(f"{len(clashes)} clashes left after {passes} passes, first {net} and {other} on {layer}")

    def _close_gaps(self):
        """Fill gaps narrower than the spacing between pieces of one net."""
        for net, wiring in self.wiring.items():
            for layer in LAYERS:
                half = SPACE[layer] // 2
                region = self.metal(layer, net)
                extra = region.sized(half).sized(-half) - region
                if not extra.is_empty():
                    wiring.metal[layer] += extra
            half = POLY_SPACE // 2
            poly = self.poly.get(net, db.Region()) + wiring.poly
            extra = poly.sized(half).sized(-half) - poly
            if not extra.is_empty():
                wiring.poly += extra

    def _fill_necks(self):
        """Fill the notch beside each neck narrower than the wire.

        Where one wire steps aside from another by less than its width, two inner corners face
        each other across a neck narrower than the minimum width. Filling the notch outside one
        of them, a wire width along and as deep as the step is short of a width, moves that
        corner a wire width away from the other."""
        for net, wiring in self.wiring.items():
            for layer in LAYERS:
                width = WIRE[layer]
                for _ in range(20):
                    pairs = self.metal(layer, net).merged().width_check(width)
                    if not pairs.count():
                        break
                    pair = next(iter(pairs.each()))
                    ends = [(a, b) for a in (pair.first.p1, pair.first.p2) for b in (pair.second.p1, pair.second.p2)]
                    one, two = min(ends, key=lambda ends: ends[0].sq_distance(ends[1]))
                    dx, dy = two.x - one.x, two.y - one.y
                    deep = width - min(abs(dx), abs(dy))
                    options = []
                    for corner, sx, sy in ((one, -1 if dx > 0 else 1, -1 if dy > 0 else 1),
                                           (two, 1 if dx > 0 else -1, 1 if dy > 0 else -1)):
                        for along_x in (True, False):
                            reach_x, reach_y = (width, deep) if along_x else (deep, width)
                            x1, x2 = sorted((corner.x, corner.x + sx * reach_x))
                            y1, y2 = sorted((corner.y, corner.y + sy * reach_y))
                            options.append(db.Box(x1 // 5 * 5, y1 // 5 * 5, -(-x2 // 5) * 5, -(-y2 // 5) * 5))
                    fitting = [box for box in options if self._clear(layer, net, box)]
                    if not fitting:
                        raise RouteError(f"{net}: a {layer} neck at {one} cannot be widened")
                    wiring.metal[layer].insert(fitting[0])
                else:
                    raise RouteError(f"{net}: {layer} necks remain after 20 fills")

    def _clear(self, layer, net, box):
        """Whether metal of net at box keeps its spacing from every other net and the cell's sides."""
        if box.left < EDGE[layer] or box.right > self.width - EDGE[layer]:
            return False
        if layer == "Metal2" and any(box.bottom < y + RAIL_KEEPOUT and box.top > y - RAIL_KEEPOUT for y in self.rails):
            return False
        grown = db.Region(box).sized(SPACE[layer])
        for other in self.nets():
            if other != net and not (grown & self.metal(layer, other)).is_empty():
                return False
        if layer == "Metal1":
            wide = db.Region(box).sized(WIDE_SPACE)
            for other, region in self.wide.items():
                if other != net and not (wide & region).is_empty():
                    return False
        return True

    def _grow_small(self):
        """Widen pieces under the minimum area (a lone via landing or contact pad) where they fit."""
        for net, wiring in self.wiring.items():
            for layer in LAYERS:
                for polygon in self.metal(layer, net).merged().each():
                    if polygon.area() >= MIN_AREA[layer]:
                        continue
                    box = polygon.bbox()
                    grown = None
                    for horizontal in (True, False):
                        side = box.width() if horizontal else box.height()
                        other = box.height() if horizontal else box.width()
                        need = -(-MIN_AREA[layer] // other) - side
                        need = -(-need // 10) * 10
                        for left in (need // 2, 0, need):
                            right = need - left
                            if horizontal:
                                candidate = db.Box(box.left - left, box.bottom, box.right + right, box.top)
                            else:
                                candidate = db.Box(box.left, box.bottom - left, box.right, box.top + right)
                            if self._clear(layer, net, candidate):
                                grown = candidate
                                break
                        if grown:
                            break
                    if grown is None:
                        raise RouteError(f"{net}: a {layer} piece at {box.center()} is under the minimum area "
                                         "and cannot grow")
                    wiring.metal[layer].insert(grown)

    # output

    def draw(self, cell, layers):
        """Write the fixed and routed metal, vias, contacts and pins into a klayout.db cell."""
        for layer in LAYERS:
            for net in self.nets():
                for polygon in self.metal(layer, net).merged().each():
                    cell.shapes(layers[layer]).insert(polygon)
        for wiring in self.wiring.values():
            for x, y in wiring.vias:
                cell.shapes(layers["Via1"]).insert(_box(x, y, VIA, VIA))
            for x, y in wiring.contacts:
                cell.shapes(layers["Cont"]).insert(_box(x, y, CONTACT, CONTACT))
            for polygon in wiring.poly.merged().each():
                cell.shapes(layers["GatPoly"]).insert(polygon)

    @property
    def pins(self):
        return {net: wiring.pin for net, wiring in self.wiring.items() if wiring.pin is not None}
