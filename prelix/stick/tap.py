# ------------------------------------------------------------------------------
# tap.py     Well-tie cell drawn on the row template
# ------------------------------------------------------------------------------
"""The tap cell ties nwell to VPWR through an n+ tap and the substrate to
VGND through a p+ tap.

The implants are islands that must keep 0.38 um (nsdm.1, psdm.1) from the
same implant of any cell beside, above or below. The p+ tap's psdm therefore
stops 0.38 um below the neighbours' psdm edge, and strips of the opposite
implant, 0.19 um each side of the rails, separate it from the taps of the
next rows. A p+ tap of 0.07 um2 (psd.10b) does not fit between those limits
in one site, so the cell is two sites wide.
"""

from prelix import template as t
from prelix.stick import frame
from prelix.stick.shapes import CellLayout, Rect

STRIP            = t.IMPLANT_OVERHANG
PTAP_IMPLANT_TOP = t.snap(t.IMPLANT_EDGE - t.IMPLANT_SPACE)  # psdm.1 to the row's psdm
NTAP_IMPLANT_TOP = t.snap(t.CELL_HEIGHT - STRIP)
PTAP_BOTTOM      = t.snap(STRIP + t.IMPLANT_OPPOSITE)
PTAP_TOP         = t.snap(PTAP_IMPLANT_TOP - t.IMPLANT_OPPOSITE)
NTAP_BOTTOM      = t.P_BAND_BOTTOM
NTAP_TOP         = t.snap(NTAP_IMPLANT_TOP - t.IMPLANT_OPPOSITE)


def _tie(layout, bottom, top, rail_y):
    half = t.LICON_SIZE / 2
    left, right = t.CELL_EDGE_DIFF, layout.width - t.CELL_EDGE_DIFF
    layout.add(t.TAP, Rect(left, bottom, right, top))
    x = t.snap(layout.width / 2)
    y = t.snap((bottom + top) / 2)
    licon = layout.add(t.LICON, Rect(x - half, y - half, x + half, y + half))

    # strap to the li1 rail
    if rail_y < y:
        layout.add(t.LI1, Rect(licon.x0, rail_y, licon.x1, licon.y1 + t.LI1_LICON_END))
    else:
        layout.add(t.LI1, Rect(licon.x0, licon.y0 - t.LI1_LICON_END, licon.x1, rail_y))


def draw(name, sites=2):
    layout = CellLayout(name, t.snap(sites * t.SITE_WIDTH), has_wells=False,
                        lef_class="CORE WELLTAP")
    width, height = layout.width, layout.height
    frame.rails(layout)
    layout.add(t.NWELL, Rect(-t.NWELL_SIDE_OVERLAP, t.NWELL_BOTTOM,
                             width + t.NWELL_SIDE_OVERLAP, t.NWELL_TOP))

    # implant islands
    layout.add(t.NSDM, Rect(0, -STRIP, width, STRIP))
    layout.add(t.PSDM, Rect(0, STRIP, width, PTAP_IMPLANT_TOP))
    layout.add(t.NSDM, Rect(0, PTAP_IMPLANT_TOP, width, NTAP_IMPLANT_TOP))
    layout.add(t.PSDM, Rect(0, NTAP_IMPLANT_TOP, width, height + STRIP))
    frame.markers(layout)

    _tie(layout, PTAP_BOTTOM, PTAP_TOP, 0.0)
    _tie(layout, NTAP_BOTTOM, NTAP_TOP, height)
    return layout
