# ------------------------------------------------------------------------------
# place.py     Orderings, columns, contacts and head windows
# ------------------------------------------------------------------------------
"""Places the gate columns of a schematic on the row template.

A column is one poly line with an N device, a P device or both on the same
gate net. The gate-contact row has room for one head in height, so two gates
never share an x: a band without a device at a column keeps its diffusion
running under it, and the column's poly stops in the gate-contact row.

A device on a fixed gate (EQIN) is the foot of its domino stack. Its column
must stand next to its VGND node, and a placement with it anywhere else is
refused rather than redrawn.
"""

from dataclasses import dataclass, field

from prelix import template as t
from prelix.stick import group as grouping
from prelix.stick import heads, order

BANDS = ("n", "p")
SUPPLY = {"n": "VGND", "p": "VPWR"}
FIXED_GATES = ("EQIN",)
SHIFTS = ("grid", "centre", "left", "right")


class PlaceError(ValueError):
    """A schematic that cannot be placed on the template."""


@dataclass
class Column:
    gate: str
    length: float
    n: object = None            # Finger or None
    p: object = None
    n_nets: tuple = (None, None)
    p_nets: tuple = (None, None)
    x: float = 0.0

    def finger(self, band):
        return self.n if band == "n" else self.p

    def nets(self, band):
        return self.n_nets if band == "n" else self.p_nets


@dataclass
class Node:
    net: str
    band: str
    left: object                # column index or None at the strip's end
    right: object
    contact: bool = True
    width: float = 0.0
    x0: float = 0.0             # diffusion span
    x1: float = 0.0
    x: float = 0.0              # contact centre


@dataclass
class Strip:
    columns: list
    nodes: dict = field(default_factory=dict)


@dataclass
class HeadGroup:
    name: str
    net: str
    strip: int
    columns: list
    window: tuple = (0.0, 0.0)


@dataclass
class Placement:
    name: str
    width: float
    strips: list
    groups: list
    ports: set
    inputs: set
    outputs: set
    ordering: str
    shift: str

    def nodes(self, contact_only=False):
        for strip in self.strips:
            for band in BANDS:
                for node in strip.nodes[band]:
                    if node.contact or not contact_only:
                        yield node

    def columns(self):
        for strip in self.strips:
            yield from strip.columns

# ------------------------------------------------------------------------------
# Orderings
# ------------------------------------------------------------------------------


def _gate_key(finger):
    if abs(finger.length - t.GATE_LENGTH) < 1e-9:
        return finger.gate
    return f"{finger.gate}@{finger.length:g}"


def _order(fingers, grouped=False):
    devices = {"n": [], "p": []}
    for finger in fingers:
        devices[finger.kind].append(order.Device(finger.name, _gate_key(finger),
                                                 finger.drain, finger.source))
    if devices["n"] and devices["p"]:
        return order.order_gates(devices["n"], devices["p"], grouped)
    band = "n" if devices["n"] else "p"
    strips = order.order_single(devices[band], grouped=grouped)
    if band == "n":
        return strips
    return [[order.Column(c.gate, None, c.n, None, None, c.n_left, c.n_right) for c in strip]
            for strip in strips]


def _mirrored(strips):
    return [[order.Column(c.gate, c.n, c.p, c.n_right, c.n_left, c.p_right, c.p_left)
             for c in reversed(strip)] for strip in reversed(strips)]


def _signature(strips):
    return tuple(tuple((c.gate, c.n.name if c.n else "", c.p.name if c.p else "")
                       for c in strip) for strip in strips)


def _runs(strips):
    """Runs of neighbouring columns on one gate net, one poly head each."""
    return sum(1 for strip in strips for index, column in enumerate(strip)
               if index == 0 or column.gate != strip[index - 1].gate)


def orderings(schematic):
    """Candidate column orders as (label, strips), best first.

    The order with the fewest head runs goes first, so that multi-finger
    devices keep their fingers under one head. Ties keep the whole order
    ahead of the grouped one.
    """
    whole = _order(schematic.fingers)
    grouped = _order(schematic.fingers, grouped=True)
    candidates = [("whole", whole), ("whole mirrored", _mirrored(whole))]
    if _runs(grouped) < _runs(whole):
        candidates = [("grouped", grouped), ("grouped mirrored", _mirrored(grouped))] + candidates
    else:
        candidates += [("grouped", grouped), ("grouped mirrored", _mirrored(grouped))]
    parts = [_order(fingers) for fingers in grouping.groups(schematic.fingers)]
    if len(parts) > 1:
        joined = [strip for part in parts for strip in part]
        candidates.append(("by group", joined))
        candidates.append(("by group reversed", [strip for part in reversed(parts) for strip in part]))

    result, seen = [], set()
    for label, strips in candidates:
        key = _signature(strips)
        if key not in seen:
            seen.add(key)
            result.append((label, strips))
    return result

# ------------------------------------------------------------------------------
# Strips and contacts
# ------------------------------------------------------------------------------


def _columns(strip, fingers):
    columns = []
    for column in strip:
        n = fingers[column.n.name] if column.n else None
        p = fingers[column.p.name] if column.p else None
        lengths = {finger.length for finger in (n, p) if finger is not None}
        if len(lengths) != 1:
            raise PlaceError(f"column {column.gate} pairs devices of different lengths")
        gate = (n or p).gate
        columns.append(Column(gate, lengths.pop(), n, p,
                              (column.n_left, column.n_right), (column.p_left, column.p_right)))
    return columns


def _band_nodes(columns, band):
    present = [index for index, column in enumerate(columns) if column.finger(band) is not None]
    if not present:
        return []
    nodes = [Node(columns[present[0]].nets(band)[0], band, None, present[0])]
    for left, right in zip(present, present[1:]):
        net = columns[left].nets(band)[1]
        if net != columns[right].nets(band)[0]:
            raise PlaceError(f"band {band} breaks its trail between columns {left} and {right}")
        nodes.append(Node(net, band, left, right))
    nodes.append(Node(columns[present[-1]].nets(band)[1], band, present[-1], None))
    for node in nodes:
        widths = [columns[index].finger(band).width for index in (node.left, node.right)
                  if index is not None]
        node.width = max(widths)
    return nodes


def _choose_contacts(strips, ports, gates):
    counts = {}
    for strip in strips:
        for band in BANDS:
            for node in strip.nodes[band]:
                terminals = (node.left is not None) + (node.right is not None)
                counts[node.net] = counts.get(node.net, 0) + terminals
    for strip in strips:
        for band in BANDS:
            for node in strip.nodes[band]:
                # a node shared by exactly two series devices and nothing else stays bare
                internal = (node.left is not None and node.right is not None
                            and counts[node.net] == 2
                            and node.net not in ports and node.net not in gates
                            and node.net not in grouping.SUPPLIES)
                node.contact = not internal


def _check_fixed(strips):
    for strip in strips:
        for index, column in enumerate(strip.columns):
            if column.gate not in FIXED_GATES or column.n is None:
                continue
            sides = [node for node in strip.nodes["n"] if index in (node.left, node.right)]
            if not any(node.net == SUPPLY["n"] for node in sides):
                nets = " and ".join(sorted(node.net for node in sides))
                raise PlaceError(f"{column.n.name} on {column.gate} is not at the foot of its stack: "
                                 f"its column lies between {nets}, not next to {SUPPLY['n']}")

# ------------------------------------------------------------------------------
# Column positions
# ------------------------------------------------------------------------------


def _gap(strip, index):
    """Least space between the poly edges of columns INDEX and INDEX + 1."""
    gap = t.POLY_SPACE
    for band in BANDS:
        for node in strip.nodes[band]:
            if node.left != index or node.right != index + 1:
                continue
            # a width step keeps poly.4 to the narrower gate and poly.7 to the wider
            step = (strip.columns[index].finger(band).width
                    != strip.columns[index + 1].finger(band).width)
            if step:
                gap = max(gap, t.STEP_GAP)
            if node.contact:
                gap = max(gap, 2 * t.LICON_TO_GATE + t.LICON_SIZE)
    return gap


def _positions(strips, extra):
    """Column centres from a left diffusion edge at 0; EXTRA widens boundaries."""
    cursor, boundary = 0.0, 0
    for strip_index, strip in enumerate(strips):
        if strip_index:
            cursor = t.snap(cursor + t.DIFF_SPACE + extra.get(boundary, 0.0))
            boundary += 1
        x = cursor + t.DIFF_END + strip.columns[0].length / 2
        for index, column in enumerate(strip.columns):
            if index:
                previous = strip.columns[index - 1]
                x += (previous.length / 2 + _gap(strip, index - 1) + column.length / 2
                      + extra.get(boundary, 0.0))
                boundary += 1
            column.x = t.snap(x)
        last = strip.columns[-1]
        cursor = t.snap(last.x + last.length / 2 + t.DIFF_END)
    return cursor


def _node_geometry(strip):
    half = t.LICON_SIZE / 2
    for band in BANDS:
        for node in strip.nodes[band]:
            if node.left is None:
                right = strip.columns[node.right]
                node.x1 = t.snap(right.x - right.length / 2)
                node.x0 = t.snap(node.x1 - t.DIFF_END)
                node.x = t.snap(node.x1 - t.LICON_TO_GATE - half)
            elif node.right is None:
                left = strip.columns[node.left]
                node.x0 = t.snap(left.x + left.length / 2)
                node.x1 = t.snap(node.x0 + t.DIFF_END)
                node.x = t.snap(node.x0 + t.LICON_TO_GATE + half)
            else:
                left, right = strip.columns[node.left], strip.columns[node.right]
                node.x0 = t.snap(left.x + left.length / 2)
                node.x1 = t.snap(right.x - right.length / 2)
                node.x = t.snap((node.x0 + node.x1) / 2)


def _head_groups(strips):
    result = []
    for strip_index, strip in enumerate(strips):
        for index, column in enumerate(strip.columns):
            if result and result[-1].strip == strip_index and result[-1].net == column.gate \
                    and result[-1].columns[-1] == index - 1:
                result[-1].columns.append(index)
            else:
                name = f"{column.gate}:{len([g for g in result if g.net == column.gate])}"
                result.append(HeadGroup(name, column.gate, strip_index, [index]))
    return result


def _lines(strips, groups):
    """Poly lines as (x, group) pairs; a long line counts as its two outer edges."""
    lines = []
    for head_group in groups:
        for index in head_group.columns:
            column = strips[head_group.strip].columns[index]
            if column.length <= t.GATE_LENGTH + 1e-9:
                lines.append((column.x, head_group.name))
            else:
                edge = column.length / 2 - t.POLY_WIDTH / 2
                lines.append((t.snap(column.x - edge), head_group.name))
                lines.append((t.snap(column.x + edge), head_group.name))
    return lines


def _boundaries(strips):
    """Boundary index before each column, counted over the whole cell."""
    result, boundary = {}, -1
    for strip_index, strip in enumerate(strips):
        for index in range(len(strip.columns)):
            result[(strip_index, index)] = boundary
            boundary += 1
    return result


def _group_boundaries(strips, groups):
    """Boundaries in front of the first column of every head group but the first."""
    boundary_of = _boundaries(strips)
    keys = [boundary_of[(head_group.strip, head_group.columns[0])] for head_group in groups]
    return [key for key in keys if key >= 0]


def _widen_for_heads(strips, groups):
    """Extra space at column boundaries so that every head has a place."""
    extra = {}
    for _ in range(8):
        _positions(strips, extra)
        lines = _lines(strips, groups)
        try:
            heads.windows(lines)
            return extra
        except heads.HeadPlacementError:
            pass
        gaps = heads.extra_space(lines)
        ordered = sorted(lines)
        owner = {}
        for head_group in groups:
            for index in head_group.columns:
                owner.setdefault(head_group.name, []).append((head_group.strip, index))
        boundary_of = _boundaries(strips)
        for position, amount in enumerate(gaps):
            if amount <= 0:
                continue
            right_group = ordered[position + 1][1]
            strip_index, index = owner[right_group][0]
            key = boundary_of[(strip_index, index)]
            extra[key] = t.snap(extra.get(key, 0.0) + amount)
    raise PlaceError("heads do not fit after widening")

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------


def _shift_for(mode, slack, strips):
    low = t.CELL_EDGE_DIFF
    if mode == "left" or slack <= 0:
        return low
    if mode == "right":
        return t.snap(low + slack)
    if mode == "centre":
        return t.snap(low + round(slack / 2 / t.DBU) * t.DBU)

    # most signal contacts on site grid lines, then nearest the centre
    contacts = [node.x for strip in strips for band in BANDS for node in strip.nodes[band]
                if node.contact and node.net != SUPPLY[band]]
    best = None
    steps = int(round(slack / t.DBU))
    for step in range(steps + 1):
        shift = t.snap(low + step * t.DBU)
        on_grid = sum(1 for x in contacts
                      if abs(((x + shift - t.TRACK_OFFSET_X) / t.TRACK_PITCH_X)
                             - round((x + shift - t.TRACK_OFFSET_X) / t.TRACK_PITCH_X)) < 1e-6)
        key = (-on_grid, abs(step - steps / 2), step)
        if best is None or key < best[0]:
            best = (key, shift)
    return best[1]


def place(schematic, strips_order, label="whole", extra_sites=0, shift="grid"):
    """Place one ordering; return a Placement."""
    fingers = {finger.name: finger for finger in schematic.fingers}
    if not strips_order or not all(strips_order):
        raise PlaceError(f"{label}: an ordering needs at least one column in every strip")
    strips = [Strip(_columns(strip, fingers)) for strip in strips_order]
    for strip in strips:
        strip.nodes = {band: _band_nodes(strip.columns, band) for band in BANDS}

    ports = set(schematic.ports) - grouping.SUPPLIES
    gates = {finger.gate for finger in schematic.fingers}
    diffusion = {net for finger in schematic.fingers for net in (finger.drain, finger.source)}
    _choose_contacts(strips, ports, gates)
    _check_fixed(strips)

    groups = _head_groups(strips)
    extra = _widen_for_heads(strips, groups)
    drawn = _positions(strips, extra)
    needed = drawn + 2 * t.CELL_EDGE_DIFF
    sites = t.sites_for(needed) + extra_sites
    width = t.snap(sites * t.SITE_WIDTH)
    slack = t.snap(width - needed)

    # slack into the gaps between head groups
    spread = _group_boundaries(strips, groups)
    if shift.startswith("gap") and spread and slack > 0:
        key = spread[int(shift[3:]) % len(spread)]
        extra[key] = t.snap(extra.get(key, 0.0) + slack)
        _positions(strips, extra)
        slack = 0.0
    elif shift == "spread" and spread and slack > 0:
        share = t.snap(int(slack / len(spread) / t.DBU) * t.DBU)
        for key in spread:
            extra[key] = t.snap(extra.get(key, 0.0) + share)
        drawn = _positions(strips, extra)
        slack = t.snap(width - drawn - 2 * t.CELL_EDGE_DIFF)

    for strip in strips:
        _node_geometry(strip)
    offset = _shift_for(shift, slack, strips)
    for strip in strips:
        for column in strip.columns:
            column.x = t.snap(column.x + offset)
        _node_geometry(strip)

    margin = t.HEAD_WIDTH / 2 + t.POLY_SPACE / 2
    windows = heads.windows(_lines(strips, groups), bounds=(margin, width - margin))
    for head_group in groups:
        head_group.window = windows[head_group.name]

    return Placement(
        name=schematic.name, width=width, strips=strips, groups=groups, ports=ports,
        inputs={net for net in ports if net in gates and net not in diffusion},
        outputs={net for net in ports if net in diffusion},
        ordering=label, shift=shift,
    )


def attempts(schematic, extra_sites=(0, 1), candidates=None):
    """Every placement to try, narrowest first, as (label, extra, shift, strips).

    CANDIDATES are (label, strips) orderings, by default those of orderings().
    Ties in width keep the order of the candidates.
    """
    return [item[1:] for item in sized_attempts(schematic, extra_sites, candidates)]


def sized_attempts(schematic, extra_sites=(0, 1), candidates=None):
    """The placements of attempts() as (width, label, extra, shift, strips)."""
    result, refused = [], []
    for rank, (label, strips) in enumerate(candidates or orderings(schematic)):
        try:
            base = place(schematic, strips, label)
        except (PlaceError, heads.HeadPlacementError) as error:
            refused.append(f"{label}: {error}")
            continue
        modes = list(SHIFTS) + [f"gap{k}" for k in range(len(base.groups) - 1)] + ["spread"]
        for extra in extra_sites:
            for order_of_mode, shift in enumerate(modes):
                result.append((t.snap(base.width + extra * t.SITE_WIDTH), extra, rank, order_of_mode,
                               shift, label, strips))
    # at one width the best ordering with a spare site goes before a worse ordering
    if not result:
        raise PlaceError(f"no ordering can be placed: {'; '.join(refused)}")
    result.sort(key=lambda item: (round(item[0], 6), item[2], item[1], item[3]))
    return [(width, label, extra, shift, strips) for width, extra, _, _, shift, label, strips in result]
