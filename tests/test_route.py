import klayout.db as db
import pytest

import route
from route import RouteError, Router

WIDTH, HEIGHT = 6120, 3780


def router():
    grid = Router(WIDTH, HEIGHT, rails=(0, 3780))
    grid.add_rail("VSS", db.Box(0, -220, WIDTH, 220))
    grid.add_rail("VDD", db.Box(0, 3560, WIDTH, 4000))
    return grid


def strap(grid, net, x, y1=480, y2=980):
    grid.add("Metal1", net, db.Box(x - 80, y1, x + 80, y2))


def spacing_violations(grid, layer):
    found = 0
    nets = sorted(grid.nets())
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            found += grid.metal(layer, net).merged().separation_check(
                grid.metal(layer, other).merged(), route.SPACE[layer]).count()
    return found


def test_two_straps_joined_around_a_wall_keep_their_spacing():
    grid = router()
    strap(grid, "a", 1020, 480, 980)
    strap(grid, "a", 4080, 2520, 3300)
    # A wall of another net across the whole channel between them, on Metal1 only.
    grid.add("Metal1", "wall", db.Box(2400, 480, 2560, 3300))
    grid.route(["a"])
    pieces = grid.metal("Metal1", "a").merged() + grid.metal("Metal2", "a").merged()
    assert grid.wiring["a"].vias, "the wall can only be crossed on Metal2"
    assert spacing_violations(grid, "Metal1") == 0 and spacing_violations(grid, "Metal2") == 0
    assert not pieces.is_empty()


def test_metal2_keeps_out_of_the_rails_bands():
    grid = router()
    strap(grid, "a", 1020)
    strap(grid, "a", 4080)
    grid.add("Metal1", "wall", db.Box(2400, 300, 2560, 3400))
    grid.route(["a"])
    metal2 = grid.metal("Metal2", "a")
    assert not metal2.is_empty()
    for rail in (0, 3780):
        band = db.Region(db.Box(0, rail - route.RAIL_KEEPOUT + 1, WIDTH, rail + route.RAIL_KEEPOUT - 1))
        assert (metal2 & band).is_empty()


def test_contacts_of_one_net_keep_their_poly_pads_apart():
    grid = router()
    for x in (1530, 2040):
        grid.column("g", x, 1200, 2300)
        grid.add_poly("g", db.Box(x - 65, 300, x + 65, 3480))
    strap(grid, "g", 3315)
    grid.route(["g"])
    contacts = grid.wiring["g"].contacts
    assert len(contacts) == 2
    (x1, y1), (x2, y2) = contacts
    assert Router._apart(x1 - x2, y1 - y2, route.CONTACT_SPACE)


def test_a_net_walled_in_fails():
    grid = router()
    strap(grid, "a", 1020)
    strap(grid, "a", 4080)
    grid.add("Metal1", "wall", db.Box(2300, -220, 2700, 4000))
    grid.add("Metal2", "wall", db.Box(2300, 0, 2700, 3780))
    with pytest.raises(RouteError, match="a: no path joins its pieces"):
        grid.route(["a"])


def test_a_step_narrower_than_the_wire_is_filled():
    # Two Metal2 runs of one net, offset by one grid cell and overlapping by less than a width,
    # as two branches of a net can meet: the neck between their inner corners is under 0.2 um.
    grid = router()
    grid.wiring["a"] = route.Wiring()
    grid.wiring["a"].metal["Metal2"].insert(db.Box(2040, 1085, 3000, 1285))
    grid.wiring["a"].metal["Metal2"].insert(db.Box(1000, 1170, 2200, 1370))
    assert grid.metal("Metal2", "a").merged().width_check(route.WIRE["Metal2"]).count()
    grid._fill_necks()
    assert grid.metal("Metal2", "a").merged().width_check(route.WIRE["Metal2"]).count() == 0


def test_a_neck_with_no_room_to_fill_fails():
    grid = router()
    grid.wiring["a"] = route.Wiring()
    grid.wiring["a"].metal["Metal2"].insert(db.Box(2040, 1085, 3000, 1285))
    grid.wiring["a"].metal["Metal2"].insert(db.Box(1000, 1170, 2200, 1370))
    # Another net's Metal2 hugging the notches on both sides.
    grid.add("Metal2", "b", db.Box(1000, 800, 2030, 960))
    grid.add("Metal2", "b", db.Box(2210, 1495, 3200, 1700))
    with pytest.raises(RouteError, match="neck .* cannot be widened"):
        grid._fill_necks()
