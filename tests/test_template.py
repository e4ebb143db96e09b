import klayout.db as db
import pytest

import template
from tarc import TarcError, lef

FA = "tarc_fa_mirror_x1"


def region(gds, cell, spec):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    return db.Region(top.begin_shapes_rec(layout.find_layer(*spec))).merged()


def um(value):
    return round(value * 1000)


def test_rails_sit_on_the_three_rows(fa_gds):
    metal = region(fa_gds, FA, template.LAYERS["Metal1"])
    for _, y in template.RAILS:
        rail = db.Region(db.Box(0, um(y - 0.22), um(5.76), um(y + 0.22)))
        assert (rail - metal).is_empty(), f"rail at y = {y} is not fully drawn"
    # Only the rails touch the cell's sides.
    for x in (0, um(5.76) - 1):
        side = (metal & db.Region(db.Box(x, um(-1), x + 1, um(9)))).merged()
        spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in side.each())
        assert spans == [(um(y - 0.22), um(y + 0.22)) for _, y in template.RAILS]


def test_rail_width_and_pin_shapes(fa_gds):
    pins = region(fa_gds, FA, template.LAYERS["Metal1.pin"])
    for _, y in template.RAILS:
        hit = pins & db.Region(db.Box(0, um(y - 0.01), um(5.76), um(y + 0.01)))
        assert hit.bbox().width() == um(5.76)
        rail = pins.interacting(hit)
        assert rail.bbox().height() == um(template.RAIL_WIDTH)


def test_nwell_and_psd_edges(fa_gds):
    nwell = region(fa_gds, FA, template.LAYERS["NWell"])
    assert nwell.bbox() == db.Box(um(-0.24), um(1.75), um(5.76 + 0.24), um(5.81))
    assert len(nwell) == 1
    psd = region(fa_gds, FA, template.LAYERS["pSD"])
    bands = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in psd.each())
    assert bands == [(um(y1), um(y2)) for y1, y2 in template.PSD_BANDS]


def test_tie_strips_under_the_outer_rails(fa_gds):
    activ = region(fa_gds, FA, template.LAYERS["Activ"])
    for y in (0.0, template.HEIGHT):
        strip = db.Region(db.Box(0, um(y - 0.15), um(5.76), um(y + 0.15)))
        assert (strip - activ).is_empty()


def test_width_must_be_whole_sites():
    layout = template.new_layout()
    template.Cell(layout, "ok", 5.76)
    with pytest.raises(ValueError, match="multiple of 0.48"):
        template.Cell(layout, "off", 5.77)
    with pytest.raises(ValueError):
        template.Cell(layout, "none", 0)


def test_every_signal_pin_holds_a_grid_point(fa_gds):
    abstract = lef.Abstract(fa_gds, FA)
    assert abstract.off_grid() == []
    assert set(abstract.pins) == {"A", "B", "CI", "S", "CO", "VDD", "VSS"}


def pad(x, y, half_x=0.145, half_y=0.105):
    return db.Region(db.Box(um(x - half_x), um(y - half_y), um(x + half_x), um(y + half_y)))


def test_grid_point_needs_the_whole_via_enclosure():
    assert lef.via_points(pad(0.96, 1.68)) == [(0.96, 1.68)]
    # Turned by 90 degrees the enclosure fits too.
    assert lef.via_points(pad(0.96, 1.68, 0.105, 0.145)) == [(0.96, 1.68)]


def test_grid_point_just_off_fails():
    assert lef.via_points(pad(0.97, 1.68)) == []
    assert lef.via_points(pad(0.96, 1.69)) == []
    assert lef.via_points(pad(0.96, 1.68, 0.135, 0.105)) == []


def synthetic(tmp_path, pin_x):
    """A blank template cell with one input pad centred at pin_x, y = 1.68."""
    layout = template.new_layout()
    cell = template.Cell(layout, "tarc_grid_probe", 1.92)
    cell.draw_template()
    cell.pin("A", pin_x - 0.145, 1.575, pin_x + 0.145, 1.785)
    gds = tmp_path / "probe.gds"
    cell.write(str(gds))
    symbol = tmp_path / "probe.sym"
    symbol.write_text("B 5 0 0 1 1 {name=A dir=in}\nB 5 0 0 1 1 {name=VDD dir=inout}\nB 5 0 0 1 1 {name=VSS dir=inout}\n")
    return gds, symbol


def test_lef_takes_a_pin_on_the_grid(tmp_path):
    gds, symbol = synthetic(tmp_path, 0.96)
    text = lef.write(gds, "tarc_grid_probe", symbol)
    assert "PIN A" in text and "SITE tarc_DoubleSite" in text


def test_lef_refuses_a_pin_just_off_the_grid(tmp_path):
    gds, symbol = synthetic(tmp_path, 0.97)
    with pytest.raises(TarcError, match="no via point"):
        lef.write(gds, "tarc_grid_probe", symbol)
