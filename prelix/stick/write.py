# ------------------------------------------------------------------------------
# write.py     Shapes of a placed and routed cell
# ------------------------------------------------------------------------------

from prelix import template as t
from prelix.stick import frame
from prelix.stick.place import BANDS
from prelix.stick.route import NM, SPACING, contact_shapes, nm, relation, um
from prelix.stick.shapes import CellLayout, Rect

BRIDGED = ("li1", "met1")
LAYERS = {"li1": t.LI1, "met1": t.MET1, "mcon": t.MCON, "poly": t.POLY, "licon": t.LICON}


class DrawError(ValueError):
    """A drawn cell that breaks a rule the router should have kept."""


def _rect(rect):
    return Rect(um(rect[0]), um(rect[1]), um(rect[2]), um(rect[3]))

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


def _band_range(band, width):
    if band == "n":
        return t.N_BAND_BOTTOM, t.snap(t.N_BAND_BOTTOM + width)
    return t.snap(t.P_BAND_TOP - width), t.P_BAND_TOP


def _diffusion(layout, strip):
    for band in BANDS:
        for node in strip.nodes[band]:
            widths = {side: strip.columns[index].finger(band).width
                      for side, index in (("left", node.left), ("right", node.right))
                      if index is not None}
            narrow = min(widths.values())
            bottom, top = _band_range(band, narrow)
            layout.add(t.DIFF, Rect(node.x0, bottom, node.x1, top))
            if node.width <= narrow + 1e-9:
                continue

            # the wider part keeps poly.4 from the narrower gate's poly
            x0, x1 = node.x0, node.x1
            if widths.get("left", 0) < node.width - 1e-9:
                x0 = t.snap(x0 + t.POLY_TO_DIFF)
            if widths.get("right", 0) < node.width - 1e-9:
                x1 = t.snap(x1 - t.POLY_TO_DIFF)
            bottom, top = _band_range(band, node.width)
            layout.add(t.DIFF, Rect(x0, bottom, x1, top))
        for column in strip.columns:
            finger = column.finger(band)
            if finger is None:
                continue
            bottom, top = _band_range(band, finger.width)
            layout.add(t.DIFF, Rect(column.x - column.length / 2, bottom,
                                    column.x + column.length / 2, top))


def _poly(layout, placement, heads):
    bottom = t.snap(t.N_BAND_BOTTOM - t.POLY_END_CAP)
    top = t.snap(t.P_BAND_TOP + t.POLY_END_CAP)
    head_top = t.snap(t.GATE_ROW_Y + t.HEAD_HEIGHT / 2)
    head_bottom = t.snap(t.GATE_ROW_Y - t.HEAD_HEIGHT / 2)
    for column in placement.columns():
        low = bottom if column.n is not None else head_bottom
        high = top if column.p is not None else head_top
        half = column.length / 2
        layout.add(t.POLY, Rect(column.x - half, low, column.x + half, high))

    y = t.GATE_ROW_Y
    bar = t.POLY_BAR_WIDTH / 2
    licon = t.LICON_SIZE / 2
    for head_group in placement.groups:
        x = um(heads[head_group.name])
        strip = placement.strips[head_group.strip]
        edges = []
        for index in head_group.columns:
            column = strip.columns[index]
            edges += [column.x - column.length / 2, column.x + column.length / 2]
        left = min(edges + [x - t.POLY_WIDTH / 2])
        right = max(edges + [x + t.POLY_WIDTH / 2])
        if right - left > max(column.length for column in
                              (strip.columns[index] for index in head_group.columns)) + 1e-9:
            layout.add(t.POLY, Rect(left, y - bar, right, y + bar))
        layout.add(t.POLY, Rect(x - t.HEAD_WIDTH / 2, y - t.HEAD_HEIGHT / 2,
                                x + t.HEAD_WIDTH / 2, y + t.HEAD_HEIGHT / 2))

        # a head less than poly.2 off a line of its group is joined to it at full height
        head_left, head_right = x - t.HEAD_WIDTH / 2, x + t.HEAD_WIDTH / 2
        for low, high in zip(edges[::2], edges[1::2]):
            if 1e-9 < low - head_right < t.POLY_SPACE - 1e-9:
                layout.add(t.POLY, Rect(head_right, y - t.HEAD_HEIGHT / 2, low, y + t.HEAD_HEIGHT / 2))
            if 1e-9 < head_left - high < t.POLY_SPACE - 1e-9:
                layout.add(t.POLY, Rect(high, y - t.HEAD_HEIGHT / 2, head_left, y + t.HEAD_HEIGHT / 2))
        layout.add(t.LICON, Rect(x - licon, y - licon, x + licon, y + licon))
    if placement.groups:
        layout.add(t.NPC, Rect(0, t.NPC_BOTTOM, layout.width, t.NPC_TOP))

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------


def net_shapes(placement, routing):
    """Every li1, mcon and met1 rect of the cell as {(layer, net): [rect]} in nm."""
    graph = routing.graph
    shapes = {}

    def add(layer, net, rect):
        shapes.setdefault((layer, net), []).append(rect)

    for layer, rect, net in graph.fixed:
        add(layer, net, rect)
    for net, net_route in routing.nets.items():
        for vertex in net_route.vertices:
            for layer, rects in graph.vertices[vertex].shapes.items():
                if layer != "poly":
                    for rect in rects:
                        add(layer, net, rect)
        for edge in net_route.edges:
            item = graph.edges[edge]
            if item.rect is not None:
                add(item.layer, net, item.rect)
    return shapes


def bridges(shapes):
    """Fill the gaps under one spacing between aligned shapes of one net."""
    added = {}
    for (layer, net), rects in shapes.items():
        if layer not in BRIDGED:
            continue
        for index, a in enumerate(rects):
            for b in rects[index + 1:]:
                kind = relation(a, b, SPACING[layer])
                if kind == "near":
                    raise DrawError(f"{net} has two {layer} shapes at a corner closer than "
                                    f"{SPACING[layer]} nm: {a} and {b}")
                if kind != "bridge":
                    continue
                if max(a[0], b[0]) < min(a[2], b[2]):
                    fill = (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1]))
                else:
                    fill = (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3]))
                fill = (min(fill[0], fill[2]), min(fill[1], fill[3]),
                        max(fill[0], fill[2]), max(fill[1], fill[3]))
                added.setdefault((layer, net), []).append(fill)
    for key, rects in added.items():
        shapes[key].extend(rects)
    return shapes


def check_spacing(shapes):
    """Own spacing check of the wiring between different nets and within mcon."""
    problems = []
    items = [(layer, net, rect) for (layer, net), rects in shapes.items() for rect in rects]
    for index, (layer, net, rect) in enumerate(items):
        for other_layer, other_net, other in items[index + 1:]:
            if other_layer != layer:
                continue
            kind = relation(rect, other, SPACING[layer])
            if kind == "ok":
                continue
            if net != other_net or layer == "mcon" and rect != other:
                problems.append(f"{layer} {net} {rect} and {other_net} {other}")
    return problems


def merge_rects(rects):
    """Fewer rects of the same union: runs in one row or column joined, covered ones dropped."""
    rects = sorted(set(rects))
    while True:
        before = len(rects)
        for axis in (0, 1):
            lines = {}
            for rect in rects:
                key = (rect[1], rect[3]) if axis == 0 else (rect[0], rect[2])
                lines.setdefault(key, []).append(rect)
            joined = []
            for key, group in lines.items():
                spans = sorted((r[axis], r[axis + 2]) for r in group)
                low, high = spans[0]
                for start, end in spans[1:]:
                    if start <= high:
                        high = max(high, end)
                        continue
                    joined.append((low, high, key))
                    low, high = start, end
                joined.append((low, high, key))
            rects = sorted({(low, key[0], high, key[1]) if axis == 0 else (key[0], low, key[1], high)
                            for low, high, key in joined})
        rects = [r for r in rects if not any(o != r and o[0] <= r[0] and o[1] <= r[1]
                                             and r[2] <= o[2] and r[3] <= o[3] for o in rects)]
        if len(rects) == before:
            return rects


def check_met1_area(shapes):
    """Every separate piece of signal met1 covers m1.6."""
    problems = []
    for (layer, net), rects in shapes.items():
        if layer != "met1" or net in ("VGND", "VPWR"):
            continue
        for piece in _met1_pieces(rects):
            if _area(piece) < t.MET1_MIN_AREA - 1e-9:
                problems.append(f"met1 of {net} covers {_area(piece):.4f} um2, "
                                f"under {t.MET1_MIN_AREA} (m1.6)")
    return problems


def _met1_pieces(rects):
    pieces = []
    for rect in rects:
        joined = [piece for piece in pieces
                  if any(relation(rect, other, 1) == "merge" for other in piece)]
        merged = [rect]
        for piece in joined:
            pieces.remove(piece)
            merged += piece
        pieces.append(merged)
    return pieces


def _area(rects):
    """Area of a union of rects, in um2, by a sweep over x."""
    xs = sorted({value for rect in rects for value in (rect[0], rect[2])})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect[1], rect[3]) for rect in rects if rect[0] <= left and rect[2] >= right)
        covered, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        total += covered * (right - left)
    return total / NM / NM

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------


def draw(placement, routing):
    """CellLayout of a placed and routed cell."""
    layout = CellLayout(placement.name, placement.width)
    frame.rails(layout)
    frame.wells(layout)
    frame.logic_implants(layout)
    frame.markers(layout)

    for strip in placement.strips:
        _diffusion(layout, strip)
    _poly(layout, placement, routing.heads)
    for node in placement.nodes(contact_only=True):
        licon, _ = contact_shapes(node)
        layout.add(t.LICON, _rect(licon))

    shapes = bridges(net_shapes(placement, routing))
    problems = check_spacing(shapes)
    if problems:
        raise DrawError(f"{placement.name}: spacing broken: {'; '.join(problems[:4])}")
    problems = check_met1_area(shapes)
    if problems:
        raise DrawError(f"{placement.name}: {'; '.join(problems)}")

    # rails come from the frame
    pins = placement.inputs | placement.outputs
    rails = {(layer, rect) for layer, rect, _ in routing.graph.rails}
    for (layer, net), rects in sorted(shapes.items()):
        if layer in BRIDGED:
            rects = merge_rects(rects)
        for rect in sorted(set(rects)):
            if (layer, rect) in rails:
                continue
            if net in pins and layer in ("li1", "met1"):
                direction = "INPUT" if net in placement.inputs else "OUTPUT"
                layout.add_pin(net, direction, "SIGNAL", LAYERS[layer], _rect(rect))
            else:
                layout.add(LAYERS[layer], _rect(rect))
    return layout
