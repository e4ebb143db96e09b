import os
import re
from pathlib import Path

import pytest

from tarc import TarcError, lef

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
FA = "tarc_fa_mirror_x1"


def kit_antenna(cell):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    block = text[text.index(f"MACRO {cell}\n"):text.index(f"END {cell}\n")]
    figures = {}
    for pin in re.finditer(r"PIN (\w+)(.*?)END \1", block, re.S):
        gate = re.search(r"ANTENNAGATEAREA ([0-9.]+)", pin.group(2))
        diff = re.search(r"ANTENNADIFFAREA ([0-9.]+)", pin.group(2))
        figures[pin.group(1)] = (float(gate.group(1)) if gate else 0.0, float(diff.group(1)) if diff else 0.0)
    return figures


def test_antenna_areas_match_the_kits_own_lef():
    # Second opinion: the kit's LEF for sg13g2_inv_1 and sg13g2_nand2_1.
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        ours = lef.Abstract(KIT / "gds" / "sg13g2_stdcell.gds", cell, height=3.78).antenna()
        theirs = kit_antenna(cell)
        for pin, (gate, diff) in ours.items():
            assert gate == pytest.approx(theirs[pin][0], rel=0.005), (cell, pin)
            if theirs[pin][1]:
                assert diff == pytest.approx(theirs[pin][1], rel=0.005), (cell, pin)


def test_antenna_gate_area_by_hand(fa_gds):
    # A drives eight gates (4 n of 0.50 um, 4 p of 0.78 um) at L = 0.13 um; CI drives six.
    antenna = lef.Abstract(fa_gds, FA).antenna()
    assert antenna["A"][0] == pytest.approx(4 * 0.13 * (0.50 + 0.78), rel=1e-3)
    assert antenna["B"][0] == pytest.approx(4 * 0.13 * (0.50 + 0.78), rel=1e-3)
    assert antenna["CI"][0] == pytest.approx(3 * 0.13 * (0.50 + 0.78), rel=1e-3)


def test_lef_covers_every_metal_shape(fa_gds):
    text = lef.write(fa_gds, FA, ROOT / "schem" / f"{FA}.sym")
    assert "SITE tarc_DoubleSite" in text and "SIZE 5.76 BY 7.56" in text
    for pin in ("A", "B", "CI", "S", "CO"):
        assert f"PIN {pin}\n" in text
    assert text.count("SHAPE ABUTMENT") == 2
    abstract = lef.Abstract(fa_gds, FA)
    for layer in ("Metal1", "Metal2"):
        covered = abstract.obstruction[layer].dup()
        for shapes in abstract.pins.values():
            covered += shapes[layer]
        assert (abstract.metal[layer] - covered).is_empty()


def test_missing_layout_fails(tmp_path):
    with pytest.raises(TarcError, match="missing"):
        lef.Abstract(tmp_path / "none.gds", FA)


def test_garbled_layout_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a stream file")
    with pytest.raises(TarcError, match="cannot be read"):
        lef.Abstract(bad, FA)


def test_symbol_without_pins_fails(tmp_path):
    symbol = tmp_path / "empty.sym"
    symbol.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    with pytest.raises(TarcError, match="no pins"):
        lef.symbol_directions(symbol)


def test_symbol_directions():
    assert lef.symbol_directions(ROOT / "schem" / f"{FA}.sym") == {
        "S": "out", "CO": "out", "A": "in", "B": "in", "CI": "in", "VDD": "inout", "VSS": "inout"}


def case_gds(path, name, pin_y, boxes):
    """A 1.92 um wide cell with pin A on Metal1 from pin_y up 1 um, and (layer, box) shapes."""
    layout = lef.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    shapes = [(lef.BOUNDARY, (0, 0, 1.92, 7.56)), (lef.METAL1, (0.30, pin_y, 0.60, pin_y + 1.0)),
              (lef.METAL1_PIN, (0.30, pin_y, 0.60, pin_y + 1.0))] + boxes
    for spec, corners in shapes:
        top.shapes(layout.layer(*spec)).insert(lef.db.DBox(*corners))
    top.shapes(layout.layer(*lef.METAL1_TEXT)).insert(lef.db.DText("A", lef.db.DTrans(0.45, pin_y + 0.5)))
    layout.write(str(path))
    return path


def two_layer_case(path, share=False):
    """Pin A on Metal1 that goes up to Metal2, and an unlabelled Metal1 to Metal2 link.

    With share, the link's Metal2 touches A's Metal2, which makes it part of pin A."""
    boxes = [(lef.VIA1_LAYER, (0.355, 2.80, 0.545, 2.99)), (lef.METAL2, (0.30, 2.75, 0.60, 5.00)),
             (lef.METAL1, (1.30, 2.00, 1.60, 3.00)), (lef.VIA1_LAYER, (1.355, 2.80, 1.545, 2.99)),
             (lef.METAL2, (1.30, 2.75, 1.60, 4.00))]
    if share:
        boxes.append((lef.METAL2, (0.30, 3.80, 1.60, 4.00)))
    return case_gds(path, "tarc_case_m2", 2.00, boxes)


def test_metal2_of_a_pin_is_the_pin_and_other_metal2_is_obstruction(tmp_path):
    abstract = lef.Abstract(two_layer_case(tmp_path / "m2.gds"), "tarc_case_m2")
    assert abstract.pins["A"]["Metal2"].bbox() == lef.db.Box(300, 2750, 600, 5000)
    assert abstract.obstruction["Metal2"].bbox() == lef.db.Box(1300, 2750, 1600, 4000)
    assert abstract.obstruction["Metal1"].bbox() == lef.db.Box(1300, 2000, 1600, 3000)


def test_metal2_joined_to_a_pin_through_metal2_joins_the_pin(tmp_path):
    abstract = lef.Abstract(two_layer_case(tmp_path / "m2.gds", share=True), "tarc_case_m2")
    assert abstract.obstruction["Metal1"].is_empty() and abstract.obstruction["Metal2"].is_empty()
    assert abstract.pins["A"]["Metal1"].area() == 2 * 300 * 1000


def metal2_case(path, y1, y2):
    """One labelled Metal1 pin and one Metal2 box from y1 to y2 across the cell."""
    case_gds(path, "tarc_case_rail", 1.00, [(lef.METAL2, (1.00, y1, 1.20, y2))])
    return lef.Abstract(path, "tarc_case_rail")


@pytest.mark.parametrize("y1, y2, crowded", [
    (4.21, 5.00, False),       # one Metal2 space above the VDD rail's band
    (4.209, 5.00, True),       # just inside it
    (2.00, 3.35, False),       # one space below it
    (2.00, 3.351, True),
    (3.00, 4.60, True),        # across the rail, as a carry link once ran
    (0.43, 1.00, False),       # one space above the lower VSS rail's band
    (0.429, 1.00, True),
    (6.50, 7.13, False),       # one space below the upper VSS rail's band
    (6.50, 7.131, True),
])
def test_metal2_keeps_clear_of_the_rails(tmp_path, y1, y2, crowded):
    assert bool(metal2_case(tmp_path / "rail.gds", y1, y2).metal2_on_rails()) == crowded


def test_lef_refuses_metal2_on_a_rail(tmp_path):
    metal2_case(tmp_path / "rail.gds", 3.00, 4.60)
    symbol = tmp_path / "rail.sym"
    symbol.write_text("v {xschem version=3.4.7 file_version=1.2}\nB 5 -2.5 -2.5 2.5 2.5 {name=A dir=in}\n")
    with pytest.raises(TarcError, match="Metal2 within 0.43 um of a rail's centre"):
        lef.write(tmp_path / "rail.gds", "tarc_case_rail", symbol)
