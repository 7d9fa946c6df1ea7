# ------------------------------------------------------------------------------
# draw.py     Column placement, contacts and li1 for one stage
# ------------------------------------------------------------------------------
"""Draws the ordered gate columns of a single-stage cell on the template.

Gates with a contact between them sit at the contacted pitch (0.42 um) and
gates that share plain diffusion at 0.36 um. Supply contacts strap to the li1
rails. A signal net contacted in both bands at one column gets a vertical
li1 strip, which is its pin. Every gate group gets one poly head in the
gate-contact row, with an li1 pin over two met1 tracks.
"""

from dataclasses import dataclass

from prelix import template as t
from prelix.stick import frame, heads
from prelix.stick.shapes import CellLayout, Rect


class DrawError(ValueError):
    """A cell that the single-stage drawer cannot lay out."""


@dataclass
class Column:
    gate: str
    n: object = None        # Finger or None
    p: object = None


@dataclass
class Strip:
    columns: list
    n_nets: list            # k + 1 nets, None where the band is absent
    p_nets: list


BANDS = ("n", "p")
SUPPLY = {"n": "VGND", "p": "VPWR"}
RAIL_Y = {"n": 0.0, "p": t.CELL_HEIGHT}
PIN_TRACK_LOW, PIN_TRACK_HIGH = 2, 3          # tracks 0.85 and 1.19 um


def _band_range(band, width):
    if band == "n":
        return t.N_BAND_BOTTOM, t.snap(t.N_BAND_BOTTOM + width)
    return t.snap(t.P_BAND_TOP - width), t.P_BAND_TOP


def _finger(column, band):
    return column.n if band == "n" else column.p


def _nets(strip, band):
    return strip.n_nets if band == "n" else strip.p_nets


# ------------------------------------------------------------------------------
# Contact choice
# ------------------------------------------------------------------------------

def _terminal_counts(strips):
    counts = {}
    for strip in strips:
        for band in BANDS:
            for index, net in enumerate(_nets(strip, band)):
                if net is None:
                    continue
                left = index > 0 and _finger(strip.columns[index - 1], band) is not None
                right = index < len(strip.columns) and _finger(strip.columns[index], band) is not None
                counts[net] = counts.get(net, 0) + left + right
    return counts


def contacts(strips, ports):
    """Per strip and band, which diffusion nodes get a contact."""
    counts = _terminal_counts(strips)
    gates = {column.gate for strip in strips for column in strip.columns}
    result = []
    for strip in strips:
        chosen = {}
        for band in BANDS:
            flags = []
            nets = _nets(strip, band)
            for index, net in enumerate(nets):
                left = index > 0 and _finger(strip.columns[index - 1], band) is not None
                right = index < len(strip.columns) and _finger(strip.columns[index], band) is not None
                if net is None or not (left or right):
                    flags.append(False)
                    continue
                # a node shared by exactly two series devices and nothing else stays bare
                internal = (left and right and counts.get(net, 0) == 2
                            and net not in ports and net not in gates)
                flags.append(not internal)
            chosen[band] = flags
        result.append(chosen)
    return result


# ------------------------------------------------------------------------------
# Column placement
# ------------------------------------------------------------------------------

def place_columns(strips, chosen):
    """Gate centre x for every column, from a left diffusion edge at 0."""
    centres = []
    cursor = 0.0
    for strip_index, strip in enumerate(strips):
        if strip_index:
            cursor = t.snap(cursor + t.DIFF_SPACE)
        x = cursor + t.DIFF_END + t.POLY_WIDTH / 2
        row = []
        for index in range(len(strip.columns)):
            if index:
                contacted = any(chosen[strip_index][band][index] for band in BANDS)
                x += t.CONTACTED_PITCH if contacted else t.SHARED_PITCH
            row.append(t.snap(x))
        centres.append(row)
        cursor = t.snap(x + t.POLY_WIDTH / 2 + t.DIFF_END)
    return centres, cursor


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _node_x(centres, index):
    """Centre of diffusion node INDEX of a strip (between gates)."""
    if index == 0:
        return t.snap(centres[0] - t.POLY_WIDTH / 2 - t.LICON_TO_GATE - t.LICON_SIZE / 2)
    if index == len(centres):
        return t.snap(centres[-1] + t.POLY_WIDTH / 2 + t.LICON_TO_GATE + t.LICON_SIZE / 2)
    return t.snap((centres[index - 1] + centres[index]) / 2)


def _diffusion(layout, strip, centres, band):
    half = t.POLY_WIDTH / 2
    for index, column in enumerate(strip.columns):
        finger = _finger(column, band)
        if finger is None:
            continue
        previous = index > 0 and _finger(strip.columns[index - 1], band) is not None
        following = index + 1 < len(strip.columns) and _finger(strip.columns[index + 1], band) is not None
        left = centres[index - 1] + half if previous else centres[index] - half - t.DIFF_END
        right = centres[index + 1] - half if following else centres[index] + half + t.DIFF_END
        bottom, top = _band_range(band, finger.width)
        layout.add(t.DIFF, Rect(left, bottom, right, top))


def _node_width(strip, band, index):
    widths = []
    for neighbour in (index - 1, index):
        if 0 <= neighbour < len(strip.columns):
            finger = _finger(strip.columns[neighbour], band)
            if finger is not None:
                widths.append(finger.width)
    return max(widths)


def _licon_y(band, width, to_rail):
    """Licon centre: next to the rail for a strap, away from it for a signal."""
    bottom, top = _band_range(band, width)
    half = t.LICON_SIZE / 2
    low = t.snap(bottom + t.DIFF_LICON_SIDE + half)
    high = t.snap(top - t.DIFF_LICON_SIDE - half)
    if band == "n":
        return low if to_rail else high
    return high if to_rail else low


def draw_cell(name, strips, ports, inputs, outputs):
    """Lay out ordered STRIPS; return the CellLayout."""
    chosen = contacts(strips, ports)
    centres, diffusion_width = place_columns(strips, chosen)
    sites = t.sites_for(diffusion_width + 2 * t.CELL_EDGE_DIFF)
    layout = CellLayout(name, t.snap(sites * t.SITE_WIDTH))

    # signal contacts, grouped by net
    signal = {}
    for strip_index, strip in enumerate(strips):
        for band in BANDS:
            for index, net in enumerate(_nets(strip, band)):
                if chosen[strip_index][band][index] and net != SUPPLY[band]:
                    signal.setdefault(net, []).append((strip_index, index, band))

    shift = _choose_shift(layout.width, diffusion_width, strips, centres, signal)
    centres = [[t.snap(x + shift) for x in row] for row in centres]

    frame.rails(layout)
    frame.wells(layout)
    frame.logic_implants(layout)
    frame.markers(layout)

    half = t.LICON_SIZE / 2
    strips_li1 = []
    for strip_index, strip in enumerate(strips):
        row = centres[strip_index]
        for band in BANDS:
            _diffusion(layout, strip, row, band)
            for index, net in enumerate(_nets(strip, band)):
                if not chosen[strip_index][band][index]:
                    continue
                x = _node_x(row, index)
                to_rail = net == SUPPLY[band]
                y = _licon_y(band, _node_width(strip, band, index), to_rail)
                licon = layout.add(t.LICON, Rect(x - half, y - half, x + half, y + half))
                if to_rail:
                    rail = RAIL_Y[band]
                    if band == "n":
                        layout.add(t.LI1, Rect(licon.x0, rail, licon.x1, licon.y1 + t.LI1_LICON_END))
                    else:
                        layout.add(t.LI1, Rect(licon.x0, licon.y0 - t.LI1_LICON_END, licon.x1, rail))

    # vertical signal strips
    for net, places in sorted(signal.items()):
        columns = {(strip_index, index) for strip_index, index, _ in places}
        bands = {band for _, _, band in places}
        if len(columns) != 1 or bands != set(BANDS):
            raise DrawError(f"{name}: net {net} needs routing that the single-stage drawer "
                            f"does not draw ({len(columns)} columns, bands {sorted(bands)})")
        strip_index, index = columns.pop()
        x = _node_x(centres[strip_index], index)
        strip = strips[strip_index]
        n_y = _licon_y("n", _node_width(strip, "n", index), False)
        p_y = _licon_y("p", _node_width(strip, "p", index), False)
        rect = Rect(x - half, n_y - half - t.LI1_LICON_END, x + half, p_y + half + t.LI1_LICON_END)
        rect = _reach_grid(rect)
        strips_li1.append(rect)
        if net in outputs:
            layout.add_pin(net, "OUTPUT", "SIGNAL", t.LI1, rect)
        else:
            layout.add(t.LI1, rect)

    _gates(layout, strips, centres, strips_li1, inputs)
    return layout


def _reach_grid(rect):
    """Widen an li1 pin so that it covers a site grid line with mcon room."""
    half = t.MCON_SIZE / 2
    for k in range(64):
        x = t.grid_x(k)
        if rect.x0 - 1e-9 <= x - half and x + half <= rect.x1 + 1e-9:
            return rect
    nearest = min((t.grid_x(k) for k in range(64)), key=lambda x: abs(x - rect.centre[0]))
    return Rect(min(rect.x0, nearest - half), rect.y0, max(rect.x1, nearest + half), rect.y1)


def _choose_shift(cell_width, diffusion_width, strips, centres, signal):
    """Offset of the drawing inside the cell, to put signal strips on grid lines."""
    slack = t.snap(cell_width - diffusion_width - 2 * t.CELL_EDGE_DIFF)
    best = None
    steps = int(round(slack / t.DBU))
    for step in range(steps + 1):
        shift = t.snap(t.CELL_EDGE_DIFF + step * t.DBU)
        on_grid = 0
        for places in signal.values():
            strip_index, index, _ = places[0]
            x = _node_x([c + shift for c in centres[strip_index]], index)
            if any(abs(x - t.grid_x(k)) < 1e-6 for k in range(64)):
                on_grid += 1
        centred = abs(step - steps / 2)
        key = (-on_grid, centred, step)
        if best is None or key < best[0]:
            best = (key, shift)
    return best[1]


# ------------------------------------------------------------------------------
# Gates, heads and input pins
# ------------------------------------------------------------------------------

def gate_groups(strips, centres):
    """Runs of neighbouring columns with one gate net: (gate, [x, ...])."""
    groups = []
    for strip_index, strip in enumerate(strips):
        for index, column in enumerate(strip.columns):
            x = centres[strip_index][index]
            if groups and groups[-1][0] == column.gate and groups[-1][2] == strip_index:
                groups[-1][1].append(x)
            else:
                groups.append([column.gate, [x], strip_index])
    return [(gate, xs) for gate, xs, _ in groups]


def _gates(layout, strips, centres, strips_li1, inputs):
    poly_bottom = t.snap(t.N_BAND_BOTTOM - t.POLY_END_CAP)
    poly_top = t.snap(t.P_BAND_TOP + t.POLY_END_CAP)
    half_poly = t.POLY_WIDTH / 2
    for row in centres:
        for x in row:
            layout.add(t.POLY, Rect(x - half_poly, poly_bottom, x + half_poly, poly_top))

    groups = gate_groups(strips, centres)
    lines = [(x, index) for index, (_, xs) in enumerate(groups) for x in xs]
    blocked = [(rect.x0, rect.x1) for rect in strips_li1]
    # head poly 0.105 um and its li1 0.085 um inside the cell edges
    margin = max(t.POLY_SPACE / 2 + t.HEAD_WIDTH / 2, t.LI1_SPACE / 2 + t.LICON_SIZE / 2)
    placed = heads.place_heads(lines, blocked=blocked, bounds=(margin, layout.width - margin))

    half = t.LICON_SIZE / 2
    y = t.GATE_ROW_Y
    bar_half = t.POLY_BAR_WIDTH / 2
    for index, (gate, xs) in enumerate(groups):
        head_x = placed[index]
        left = min(xs + [head_x]) - half_poly
        right = max(xs + [head_x]) + half_poly
        if right - left > t.POLY_WIDTH + 1e-9:
            layout.add(t.POLY, Rect(left, y - bar_half, right, y + bar_half))
        layout.add(t.POLY, Rect(head_x - t.HEAD_WIDTH / 2, y - t.HEAD_HEIGHT / 2,
                                head_x + t.HEAD_WIDTH / 2, y + t.HEAD_HEIGHT / 2))
        licon = layout.add(t.LICON, Rect(head_x - half, y - half, head_x + half, y + half))

        # input pin over two met1 tracks
        low = t.track_y(PIN_TRACK_LOW) - t.MCON_SIZE / 2
        high = t.track_y(PIN_TRACK_HIGH) + t.MCON_SIZE / 2
        rect = Rect(licon.x0, min(low, licon.y0 - t.LI1_LICON_END), licon.x1, max(high, licon.y1))
        rect = _reach_grid(rect)
        if gate in inputs:
            layout.add_pin(gate, "INPUT", "SIGNAL", t.LI1, rect)
        else:
            layout.add(t.LI1, rect)

    if groups:
        layout.add(t.NPC, Rect(0, t.NPC_BOTTOM, layout.width, t.NPC_TOP))
