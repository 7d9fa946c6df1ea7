# ------------------------------------------------------------------------------
# frame.py     Rails, wells, implants and markers of a row cell
# ------------------------------------------------------------------------------

from prelix import template as t
from prelix.stick.shapes import CellLayout, Rect


def rails(layout):
    width, height = layout.width, layout.height
    half_met1 = t.MET1_RAIL_WIDTH / 2
    half_li1 = t.LI1_RAIL_WIDTH / 2
    for name, use, y in (("VGND", "GROUND", 0.0), ("VPWR", "POWER", height)):
        layout.add_pin(name, "INOUT", use, t.MET1, Rect(0, y - half_met1, width, y + half_met1))
        layout.add(t.LI1, Rect(0, y - half_li1, width, y + half_li1))

        # rail mcons on the site grid
        x = t.RAIL_MCON_X0
        while x + t.MCON_SIZE / 2 <= width + 1e-9:
            half = t.MCON_SIZE / 2
            layout.add(t.MCON, Rect(x - half, y - half, x + half, y + half))
            x += t.RAIL_MCON_PITCH


def wells(layout):
    width = layout.width
    layout.add(t.NWELL, Rect(-t.NWELL_SIDE_OVERLAP, t.NWELL_BOTTOM,
                             width + t.NWELL_SIDE_OVERLAP, t.NWELL_TOP))
    layout.add(t.HVTP, Rect(0, t.HVTP_BOTTOM, width, t.HVTP_TOP))
    layout.labels.append((t.NWELL_LABEL, "VPB", width / 2, (t.NWELL_BOTTOM + layout.height) / 2))
    layout.labels.append((t.PWELL_LABEL, "VNB", width / 2, t.N_BAND_BOTTOM / 2))


def logic_implants(layout):
    layout.add(t.NSDM, Rect(0, -t.IMPLANT_OVERHANG, layout.width, t.IMPLANT_EDGE))
    layout.add(t.PSDM, Rect(0, t.IMPLANT_EDGE, layout.width, layout.height + t.IMPLANT_OVERHANG))


def markers(layout):
    outline = Rect(0, 0, layout.width, layout.height)
    layout.add(t.AREAID_SC, outline)
    layout.add(t.PR_BOUNDARY, outline)


def blank(name, sites):
    """A cell of SITES sites holding only the frame, as fill_1 is drawn."""
    layout = CellLayout(name, t.snap(sites * t.SITE_WIDTH), lef_class="CORE SPACER")
    rails(layout)
    wells(layout)
    logic_implants(layout)
    markers(layout)
    return layout
