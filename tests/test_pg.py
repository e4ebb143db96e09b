import os
import subprocess
import sys

import klayout.db as db
import pytest

import template
from conftest import ROOT
from tarc import lef

PG = "tarc_pg_x1"


@pytest.fixture(scope="module")
def pg_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{PG}.gds"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "layout"))
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{PG}.py"), str(path)], check=True, env=env, cwd=ROOT)
    return path


def region(gds, spec):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(PG).begin_shapes_rec(index)).merged()


def um(value):
    return round(value * 1000)


def test_no_metal2_or_via1(pg_gds):
    assert region(pg_gds, template.LAYERS["Metal2"]).is_empty()
    assert region(pg_gds, template.LAYERS["Via1"]).is_empty()


def test_pins_offer_two_via_points_on_tracks_of_their_own(pg_gds):
    abstract = lef.Abstract(pg_gds, PG)
    assert set(abstract.pins) == {"A", "B", "P", "G", "VDD", "VSS"}
    tracks = {}
    for net in ("A", "B", "P", "G"):
        points = lef.via_points(abstract.pins[net]["Metal1"])
        assert len(points) >= 2, f"{net} offers {points}"
        tracks[net] = {x for x, _ in points}
    for net, xs in tracks.items():
        others = set().union(*(other for name, other in tracks.items() if name != net))
        assert not xs & others, f"{net} shares a track with another pin"


def test_wells_and_implant_on_the_template_edges(pg_gds):
    width = lef.Abstract(pg_gds, PG).width
    assert width % um(template.SITE_WIDTH) == 0
    nwell = region(pg_gds, template.LAYERS["NWell"])
    assert nwell.bbox() == db.Box(um(-0.24), um(1.75), width + um(0.24), um(5.81))
    psd = region(pg_gds, template.LAYERS["pSD"])
    bands = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in psd.each())
    assert bands == [(um(y1), um(y2)) for y1, y2 in template.PSD_BANDS]
