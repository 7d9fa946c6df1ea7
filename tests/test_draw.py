# ------------------------------------------------------------------------------
# test_draw.py     Stick step on the first cells, LEF and GDS writers
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import gdstk
import pytest

from prelix import template as t
from prelix.stick import build, draw, frame, tap
from prelix.stick.shapes import write_gds
from prelix.views import lef

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


@pytest.fixture(scope="module")
def inverter():
    return build.layout_for("prelix__inv_1", "inverter", CASES / "inv_two_fingers.spice")


def _covers_access_point(rect, x, track):
    half = t.MCON_SIZE / 2
    y = t.track_y(track)
    return (rect.x0 <= x - half + 1e-9 and x + half <= rect.x1 + 1e-9
            and rect.y0 <= y - half + 1e-9 and y + half <= rect.y1 + 1e-9)


def test_two_finger_inverter_is_three_sites(inverter):
    assert inverter.width == pytest.approx(1.38)
    assert inverter.height == pytest.approx(2.04)


def test_fingers_share_one_head(inverter):
    poly_licons = [r for r in inverter.rects(t.LICON)
                   if abs(r.centre[1] - t.GATE_ROW_Y) < 1e-6]
    assert len(poly_licons) == 1
    assert len([r for r in inverter.rects(t.POLY) if r.height > 1.0]) == 2


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_pins_reach_grid_and_two_tracks(inverter, pin):
    rects = inverter.pins[pin].rects
    assert any(_covers_access_point(rect, t.grid_x(k), 2) and _covers_access_point(rect, t.grid_x(k), 3)
               for rect in rects for k in range(3))


def test_head_clear_of_output_strip(inverter):
    head = next(r for r in inverter.rects(t.LICON) if abs(r.centre[1] - t.GATE_ROW_Y) < 1e-6)
    strip = inverter.pins["Y"].rects[0]
    assert head.x1 + t.LI1_SPACE <= strip.x0 + 1e-9 or strip.x1 + t.LI1_SPACE <= head.x0 + 1e-9


def test_shapes_on_grid(inverter):
    for rects in inverter.shapes.values():
        for rect in rects:
            for value in (rect.x0, rect.y0, rect.x1, rect.y1):
                assert abs(value / t.DBU - round(value / t.DBU)) < 1e-6


def test_unrouted_net_fails_clearly():
    with pytest.raises(draw.DrawError, match="net Y needs routing"):
        build.layout_for("nand2", "inverter", CASES / "nand2_unrouted.spice")


def test_missing_schematic_fails_in_build(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "prelix.stick.build", "prelix__inv_1",
         "--schematics", str(tmp_path), "--out", str(tmp_path)],
        capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "cannot read schematic" in result.stderr


# ------------------------------------------------------------------------------
# Tap and filler
# ------------------------------------------------------------------------------

def test_tap_areas_and_implant_spacing():
    layout = tap.draw("prelix__tap_1")
    assert layout.width == pytest.approx(2 * t.SITE_WIDTH)
    for rect in layout.rects(t.TAP):
        assert rect.width * rect.height >= t.TAP_MIN_AREA
    ptap, ntap = sorted(layout.rects(t.TAP), key=lambda r: r.y0)

    # 0.13 um to the opposite implant on every side (nsd.7, psd.7)
    nsdm = layout.rects(t.NSDM)
    psdm = layout.rects(t.PSDM)
    island = next(r for r in psdm if r.overlaps(ptap))
    assert ptap.y0 - island.y0 >= t.IMPLANT_OPPOSITE - 1e-9
    assert island.y1 - ptap.y1 >= t.IMPLANT_OPPOSITE - 1e-9
    assert min(abs(r.y0 - ntap.y1) for r in psdm if r.y0 > ntap.y1) >= t.IMPLANT_OPPOSITE - 1e-9
    assert any(r.contains_point(ntap.x0, ntap.y0) and r.contains_point(ntap.x1, ntap.y1) for r in nsdm)

    # 0.38 um to the row's psdm (psdm.1)
    assert t.IMPLANT_EDGE - island.y1 >= 0.38 - 1e-9


def test_fill_is_one_site():
    layout = frame.blank("prelix__fill_1", 1)
    assert layout.width == pytest.approx(t.SITE_WIDTH)
    assert not layout.rects(t.DIFF) and not layout.rects(t.POLY)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def test_lef_lists_every_li1_shape(inverter):
    text = lef.cell_text(inverter)
    assert "SIZE 1.380 BY 2.040 ;" in text
    assert f"SITE {t.SITE_NAME} ;" in text
    for rect in inverter.rects(t.LI1):
        assert lef._rect(rect) in text


def test_site_lef():
    text = lef.site_text()
    assert f"SITE {t.SITE_NAME}" in text and "SYMMETRY Y ;" in text
    assert "SIZE 0.460 BY 2.040 ;" in text


def test_gds_layers_and_labels(inverter, tmp_path):
    path = tmp_path / "inv.gds"
    write_gds(inverter, path)
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    assert cell.name == "prelix__inv_1"
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert {t.MET1, t.LI1, t.POLY, t.DIFF, t.LICON, t.NWELL, t.AREAID_SC} <= layers
    labels = {(label.text, label.layer, label.texttype) for label in cell.labels}
    assert ("A", *t.LI1_LABEL) in labels and ("VPWR", *t.MET1_LABEL) in labels
