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
from prelix.stick import build, frame, read, tap
from prelix.stick.shapes import CellLayout, Rect, write_gds
from prelix.views import lef

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


@pytest.fixture(scope="module")
def inverter():
    return build.layout_for("prelix__inv_1", "inverter", CASES / "inv_two_fingers.spice")[0]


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
    assert any(_covers_access_point(rect, t.grid_x(k), low) and _covers_access_point(rect, t.grid_x(k), high)
               for rect in rects for k in range(3) for low, high in t.PIN_TRACK_PAIRS)


def test_head_clear_of_output_li1(inverter):
    head = next(r for r in inverter.rects(t.LICON) if abs(r.centre[1] - t.GATE_ROW_Y) < 1e-6)
    head_li1 = Rect(head.x0, t.HEAD_LI1_BOTTOM, head.x1, t.HEAD_LI1_TOP)
    for strip in inverter.pins["Y"].rects:
        apart_x = max(head_li1.x0 - strip.x1, strip.x0 - head_li1.x1)
        apart_y = max(head_li1.y0 - strip.y1, strip.y0 - head_li1.y1)
        assert max(apart_x, apart_y) >= t.LI1_SPACE - 1e-9


def test_shapes_on_grid(inverter):
    for rects in inverter.shapes.values():
        for rect in rects:
            for value in (rect.x0, rect.y0, rect.x1, rect.y1):
                assert abs(value / t.DBU - round(value / t.DBU)) < 1e-6


def test_nand2_routes_in_kit_width():
    layout, report = build.layout_for("nand2", "nand", CASES / "nand2_unrouted.spice")
    assert layout.width == pytest.approx(1.38)
    assert "router passes" in report


def test_net_that_cannot_close_fails_with_its_name():
    schematic = read.read(CASES / "nor3.spice", "nor3")
    with pytest.raises(build.BuildError, match=r"nets [A-C, ]*Y[ ,A-C]* still share"):
        build.draw_schematic(schematic, attempts=1, passes=2)


def test_long_channel_device_drawn_at_its_length():
    layout, _ = build.layout_for("inv_long", "inverter", CASES / "inv_long.spice")
    gates = [rect for rect in layout.rects(t.POLY) if rect.height > 1.5]
    assert [rect.width for rect in gates] == [pytest.approx(1.0)]


@pytest.mark.parametrize("case, message", [
    ("inv_no_length.spice", "no l= parameter"),
    ("inv_garbled_length.spice", "is not a number"),
])
def test_garbled_or_missing_length_fails(case, message):
    with pytest.raises(read.NetlistError, match=message):
        build.layout_for("prelix__inv_1", "inverter", CASES / case)


def test_counts_printed_for_every_cell(tmp_path):
    (tmp_path / "sizes.toml").write_text('[prelix__inv_1]\nfamily = "inverter"\n'
                                         '[prelix__fill_1]\nfamily = "fill"\n')
    (tmp_path / "prelix__inv_1.spice").write_text((CASES / "inv_two_fingers.spice").read_text())
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "prelix.stick.build", "--sizes", str(tmp_path / "sizes.toml"),
         "--schematics", str(tmp_path), "--out", str(tmp_path)],
        capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any("prelix__inv_1" in line and "placement 1 " in line and "router passes" in line
               for line in lines)
    assert any("prelix__fill_1" in line for line in lines)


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
    assert t.IMPLANT_EDGE - island.y1 >= t.IMPLANT_SPACE - 1e-9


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


def test_gds_unit_is_the_kits_and_shapes_stay_on_grid(inverter, tmp_path):
    path = tmp_path / "inv.gds"
    write_gds(inverter, path)
    unit, precision = gdstk.gds_units(str(path))
    assert (unit, precision) == (pytest.approx(1e-6), pytest.approx(1e-9))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert round(x / t.DBU, 6) == round(x / t.DBU) and round(y / t.DBU, 6) == round(y / t.DBU)


@pytest.mark.parametrize("case, cell", [("nand2_unrouted.spice", "nand2"),
                                        ("buf_two_stages.spice", "buf"),
                                        ("inv_two_fingers.spice", "prelix__inv_1")])
def test_poly_shapes_touch_or_keep_poly_2(case, cell):
    layout, _ = build.layout_for(cell, "any", CASES / case)
    rects = layout.rects(t.POLY)

    def filled(a, b):
        # the gap between facing shapes is covered by a third shape
        if a.x1 < b.x0 or b.x1 < a.x0:
            gap = Rect(min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1))
        else:
            gap = Rect(max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0))
        return any(r.x0 <= gap.x0 + 1e-9 and gap.x1 <= r.x1 + 1e-9
                   and r.y0 <= gap.y0 + 1e-9 and gap.y1 <= r.y1 + 1e-9 for r in rects)

    for index, a in enumerate(rects):
        for b in rects[index + 1:]:
            apart_x = max(a.x0 - b.x1, b.x0 - a.x1)
            apart_y = max(a.y0 - b.y1, b.y0 - a.y1)
            apart = max(apart_x, apart_y)
            if apart <= 1e-9 or apart >= t.POLY_SPACE - 1e-9:
                continue
            assert min(apart_x, apart_y) < -1e-9 and filled(a, b), (a, b)

# ------------------------------------------------------------------------------
# Diffusion past each gate (poly.7)
# ------------------------------------------------------------------------------


def _short_source_drain(layout):
    """Gate sides, as (x, y), where diffusion runs less than poly.7 past the gate."""
    diffusion = layout.rects(t.DIFF)
    if not diffusion or not layout.rects(t.POLY):
        raise ValueError("layout has no diffusion or no poly")

    def inside(x, y):
        return any(rect.contains_point(x, y) for rect in diffusion)

    reach = [t.snap(step * t.DBU) for step in range(int(round(t.DIFF_PAST_GATE / t.DBU)) + 1)]
    short = []
    for poly in layout.rects(t.POLY):
        x = poly.centre[0]
        rows = int(round(poly.height / t.DBU))
        for row in range(rows):
            # rows between grid points, so a band edge is never sampled
            y = poly.y0 + (row + 0.5) * t.DBU
            if not inside(x, y):
                continue
            for side, edge in ((-1, poly.x0), (+1, poly.x1)):
                if not all(inside(edge + side * (d - t.DBU / 2 if d else 0.0), y) for d in reach):
                    short.append((t.snap(edge), round(y, 4)))
    return short


def _gate_case(left, right, step=None):
    # one 0.15 um gate at x = 1.0, diffusion LEFT and RIGHT past it; STEP adds a
    # wider part from that x to the right end
    layout = CellLayout("gate_case", 3.0)
    layout.add(t.POLY, Rect(1.0, 0.105, 1.15, 0.785))
    layout.add(t.DIFF, Rect(t.snap(1.0 - left), 0.235, t.snap(1.15 + right), 0.655))
    if step is not None:
        layout.add(t.DIFF, Rect(step, 0.235, t.snap(1.15 + right), 0.745))
    return layout


def test_domino_case_keeps_poly_7_at_its_width_step():
    layout, _ = build.layout_for("domino_node", "any", CASES / "domino_node.spice")
    assert _short_source_drain(layout) == []


@pytest.mark.parametrize("left, right, short", [
    (0.25, 0.25, False),
    (0.245, 0.25, True),
    (0.25, 0.245, True),
])
def test_short_source_drain_at_the_limit(left, right, short):
    assert bool(_short_source_drain(_gate_case(left, right))) is short


@pytest.mark.parametrize("step, short", [(0.75, False), (0.755, True)])
def test_short_source_drain_beside_a_width_step(step, short):
    found = _short_source_drain(_gate_case(0.40, 0.25, step=step))
    assert bool(found) is short
    assert all(y > 0.655 for _, y in found)


def test_short_source_drain_without_diffusion_fails():
    with pytest.raises(ValueError, match="no diffusion"):
        _short_source_drain(CellLayout("empty", 1.0))
