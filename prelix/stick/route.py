# ------------------------------------------------------------------------------
# route.py     Grid graph and negotiated-congestion router
# ------------------------------------------------------------------------------
"""Joins every net of a placed cell on a grid graph.

The vertical lines of the graph are the diffusion contacts, the poly lines,
the site grid lines and the candidate heads. Its rows are met1 tracks 1 to 4
and the gate-contact row. A vertex is an li1 square, a met1 square, an mcon
with its met1 pad, a poly head or an input or output pin. Each vertex carries
the set of vertices that another net may not use beside it, found from the
drawn shapes and the spacing rules, and use is charged over that set. Nets
are routed one at a time and ripped up for a fixed count of passes, with a
history cost on every vertex that two nets shared (PathFinder). A run stops
early once the count of shared places has not fallen for STALL_PASSES passes.

Lengths inside this module are integer nanometres.
"""

import bisect
import heapq
from dataclasses import dataclass, field

from prelix import template as t

NM = 1000


def nm(value):
    return int(round(value * NM))


SPACING = {"li1": nm(t.LI1_SPACE), "met1": nm(t.MET1_SPACE), "mcon": nm(t.MCON_SPACE),
           "poly": nm(t.POLY_SPACE)}
EDGE_MARGIN = {layer: spacing // 2 for layer, spacing in SPACING.items()}
SELF_LAYERS = ("mcon", "poly")     # distinct shapes of one net must keep the rule too

# ------------------------------------------------------------------------------
# Costs
# ------------------------------------------------------------------------------

LI1_COST     = 1.0         # per um
MET1_COST    = 2.5         # per um
VIA_COST     = 0.6         # li1 to met1
HEAD_COST    = 0.5         # per um of jog from the group's lines
PIN_COST     = 0.2
VERTEX_COST  = 0.01
PASSES       = 40
STALL_PASSES = 12          # passes without a new least overuse before giving up
HISTORY_STEP = 0.5
PRESENT_BASE = 1.0
PRESENT_RATE = 2.0


class RouteError(ValueError):
    """Nets that cannot be joined without breaking a spacing rule."""

    def __init__(self, message, nets=(), places=()):
        super().__init__(message)
        self.nets = sorted(nets)
        self.places = list(places)


def um(value):
    return t.snap(value / NM)


def square(x, y, size):
    half = size // 2
    return (x - half, y - half, x + half, y + half)


def box(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def relation(a, b, spacing):
    """How two shapes of one layer stand: ok, merge, bridge or near."""
    gap_x = max(a[0], b[0]) - min(a[2], b[2])
    gap_y = max(a[1], b[1]) - min(a[3], b[3])
    if gap_x >= spacing or gap_y >= spacing:
        return "ok"
    if gap_x < 0 and gap_y <= 0 or gap_y < 0 and gap_x <= 0:
        return "merge"
    if gap_x < 0 or gap_y < 0:
        return "bridge"
    return "near"

# ------------------------------------------------------------------------------
# Graph
# ------------------------------------------------------------------------------


@dataclass
class Vertex:
    kind: str                        # li1, met1, via, head, pin
    x: int
    y: int
    shapes: dict                     # layer -> list of rects
    owner: object = None             # net that alone may use it
    base: float = VERTEX_COST
    claims: list = field(default_factory=list)
    claim_edges: list = field(default_factory=list)
    leaf: bool = False               # entered only as a target
    keepout: object = None           # pin: (x, first track, last track)
    track: object = None

    def describe(self):
        return f"{self.kind} at ({um(self.x):.3f}, {um(self.y):.3f})"


@dataclass
class Edge:
    a: int
    b: int
    cost: float
    layer: object = None
    rect: object = None


class Graph:
    def __init__(self, width):
        self.width = width
        self.vertices = []
        self.edges = []
        self.adjacent = []
        self.rails = []              # (layer, rect, net), drawn by the frame
        self.fixed = []              # rails and contact li1, (layer, rect, net)
        self.index = {}

    def add_vertex(self, key, vertex):
        self.index[key] = len(self.vertices)
        self.vertices.append(vertex)
        self.adjacent.append([])
        return self.index[key]

    def add_edge(self, a, b, cost, layer=None, rect=None):
        edge = Edge(a, b, cost, layer, rect)
        self.edges.append(edge)
        self.adjacent[a].append((b, len(self.edges) - 1))
        self.adjacent[b].append((a, len(self.edges) - 1))

    # --------------------------------------------------------------------------
    # Legality against fixed shapes and the cell sides
    # --------------------------------------------------------------------------

    def _inside(self, layer, rect):
        margin = EDGE_MARGIN.get(layer, 0)
        return rect[0] >= margin and rect[2] <= self.width - margin

    def allowed_nets(self, shapes):
        """None for any net, or the frozenset of nets that may use SHAPES."""
        allowed = None
        for layer, rects in shapes.items():
            for rect in rects:
                if not self._inside(layer, rect):
                    return frozenset()
                for fixed_layer, fixed_rect, net in self.fixed:
                    if fixed_layer != layer:
                        continue
                    kind = relation(rect, fixed_rect, SPACING[layer])
                    if kind == "ok":
                        continue
                    only = frozenset() if kind == "near" else frozenset([net])
                    allowed = only if allowed is None else allowed & only
        return allowed

    def finish(self):
        """Per-net legality, and the conflict sets between vertices."""
        self.allowed = [self.allowed_nets(vertex.shapes) for vertex in self.vertices]
        for number, vertex in enumerate(self.vertices):
            if vertex.owner is not None:
                mine = frozenset([vertex.owner])
                self.allowed[number] = mine if self.allowed[number] is None else self.allowed[number] & mine
        self.edge_allowed = [self.allowed_nets({edge.layer: [edge.rect]}) if edge.rect else None
                             for edge in self.edges]

        self.conflicts = [set() for _ in self.vertices]
        self.self_conflicts = [set() for _ in self.vertices]

        # vertices in bands of equal height, so far bands are never compared
        spacing = max(SPACING.values())
        bands = {}
        for number, vertex in enumerate(self.vertices):
            rects = [rect for rects in vertex.shapes.values() for rect in rects]
            low, high = min(rect[1] for rect in rects), max(rect[3] for rect in rects)
            half = max(max(vertex.x - rect[0], rect[2] - vertex.x) for rect in rects)
            layers = frozenset(vertex.shapes)
            if vertex.keepout is not None:
                layers |= {"met1", "mcon"}
            band = bands.setdefault((low, high, vertex.keepout is not None, layers), [[], 0])
            band[0].append((vertex.x, number))
            band[1] = max(band[1], half)
        keys = sorted(bands)
        for band in bands.values():
            band[0].sort()

        reach = 700                  # widest shape plus spacing, and the pin keepout
        for index, first in enumerate(keys):
            for second in keys[index:]:
                keepout = first[2] or second[2]
                if first[3].isdisjoint(second[3]):
                    continue
                if not keepout and (second[0] - first[1] >= spacing or first[0] - second[1] >= spacing):
                    continue
                (ours, our_half), (theirs, their_half) = bands[first], bands[second]
                window = reach if keepout else our_half + their_half + spacing
                self._sweep(ours, theirs, window, first == second)

    def _sweep(self, ours, theirs, window, same):
        """Pair every vertex of OURS with those of THEIRS within WINDOW in x."""
        xs = [x for x, _ in theirs]
        for position, (x, a) in enumerate(ours):
            start = position + 1 if same else bisect.bisect_left(xs, x - window)
            for other_x, b in theirs[start:]:
                if other_x - x > window:
                    break
                self._pair(a, b)

    def _pair(self, a, b):
        first, second = self.vertices[a], self.vertices[b]
        clash = near = same = False
        for layer, rects in first.shapes.items():
            for rect in rects:
                for other in second.shapes.get(layer, ()):
                    kind = relation(rect, other, SPACING[layer])
                    if kind == "ok":
                        continue
                    clash = True
                    if layer in SELF_LAYERS:
                        same = True
                    elif kind == "near":
                        near = True
        for pin, other in ((first, second), (second, first)):
            if pin.keepout is not None and other.kind in ("met1", "via"):
                x, low, high = pin.keepout
                if low - 1 <= other.track <= high + 1 and abs(other.x - x) < nm(t.PIN_KEEPOUT):
                    clash = True
        if clash:
            self.conflicts[a].add(b)
            self.conflicts[b].add(a)
        if same or near:
            self.self_conflicts[a].add(b)
            self.self_conflicts[b].add(a)

# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------


@dataclass
class NetRoute:
    vertices: set
    edges: set


@dataclass
class Routing:
    nets: dict                       # net -> NetRoute
    heads: dict                      # group -> x (nm)
    passes: int
    graph: Graph


class Router:
    def __init__(self, graph, terminals, passes=PASSES, stall=STALL_PASSES):
        self.graph = graph
        self.terminals = terminals   # net -> list of alternative lists
        self.passes = passes
        self.stall = stall
        self.routes = {}
        self.bad = set()
        self.number = 0
        self.least, self.least_pass = None, 0
        self.stalled = False
        self.history = [0.0] * len(graph.vertices)
        self.usage = {}              # vertex -> set of nets
        self.crowd = {}              # vertex -> {net: uses within its conflict set}
        self.closure = [list(conflicts) + [number] for number, conflicts in enumerate(graph.conflicts)]
        self.present = PRESENT_BASE

    def _usable(self, vertex, net):
        allowed = self.graph.allowed[vertex]
        return allowed is None or net in allowed

    def _edge_usable(self, edge, net):
        allowed = self.graph.edge_allowed[edge]
        return allowed is None or net in allowed

    def _take(self, net, vertices, sign):
        """Count NET in the crowd of every vertex near VERTICES."""
        for vertex in vertices:
            for other in self.closure[vertex]:
                crowd = self.crowd.setdefault(other, {})
                crowd[net] = crowd.get(net, 0) + sign
                if not crowd[net]:
                    del crowd[net]

    def _cost(self, vertex, net, edge_cost):
        base = self.graph.vertices[vertex].base
        crowd = self.crowd.get(vertex, {})
        others = len(crowd) - (net in crowd)
        return (edge_cost + base + self.history[vertex]) * (1 + self.present * others)

    def _claim(self, vertex, route):
        route.vertices.add(vertex)
        item = self.graph.vertices[vertex]
        route.vertices.update(item.claims)
        route.edges.update(item.claim_edges)

    def _search(self, net, route, sources, targets):
        """Cheapest path from SOURCES ({vertex: cost}) to any of TARGETS."""
        graph = self.graph
        best = dict(sources)
        previous = {vertex: None for vertex in sources}
        heap = [(cost, vertex) for vertex, cost in sources.items()]
        heapq.heapify(heap)
        while heap:
            cost, vertex = heapq.heappop(heap)
            if cost > best.get(vertex, float("inf")):
                continue
            if vertex in targets and vertex not in route.vertices:
                path = [vertex]
                while previous[path[-1]] is not None:
                    path.append(previous[path[-1]][0])
                return path[::-1], previous
            if graph.vertices[vertex].leaf and vertex not in route.vertices and vertex not in sources:
                continue
            for neighbour, edge in graph.adjacent[vertex]:
                item = graph.vertices[neighbour]
                if item.leaf and neighbour not in targets and neighbour not in route.vertices:
                    continue
                if not self._usable(neighbour, net) or not self._edge_usable(edge, net):
                    continue
                if neighbour not in route.vertices \
                        and not graph.self_conflicts[neighbour].isdisjoint(route.vertices):
                    continue
                step = cost + self._cost(neighbour, net, graph.edges[edge].cost)
                if step < best.get(neighbour, float("inf")):
                    best[neighbour] = step
                    previous[neighbour] = (vertex, edge)
                    heapq.heappush(heap, (step, neighbour))
        return None, previous

    def _route_net(self, net):
        route = NetRoute(set(), set())
        pending = [list(group) for group in self.terminals[net]]
        fixed = next((group for group in pending if len(group) == 1), None)
        if fixed is not None:
            pending.remove(fixed)
            self._claim(fixed[0], route)
            sources = None
        else:
            first = pending.pop(0)
            sources = {vertex: self._cost(vertex, net, 0.0) for vertex in first
                       if self._usable(vertex, net)}
            if not sources:
                raise RouteError(f"net {net} has no usable terminal", [net])

        while pending:
            targets = {}
            for number, group in enumerate(pending):
                for vertex in group:
                    targets[vertex] = number
            start = sources if sources is not None else {vertex: 0.0 for vertex in route.vertices}
            path, previous = self._search(net, route, start, targets)
            if path is None:
                raise RouteError(f"net {net} cannot reach all of its terminals", [net])
            for vertex in path:
                self._claim(vertex, route)
            for vertex in path[1:]:
                route.edges.add(previous[vertex][1])
            pending.pop(targets[path[-1]])
            sources = None
        return route

    def _overused(self, routes):
        graph = self.graph
        bad = set()
        for vertex, nets in self.usage.items():
            if len(nets) > 1:
                bad.add(vertex)
            elif nets and any(self.usage.get(other, set()) - nets for other in graph.conflicts[vertex]):
                bad.add(vertex)
        for route in routes.values():
            for vertex in route.vertices:
                for other in graph.self_conflicts[vertex]:
                    if other in route.vertices and other != vertex:
                        bad.update((vertex, other))
        return bad

    def run(self, passes=None):
        """Route until no place is shared; return (routes, passes used).

        PASSES stops the run early, and a later call goes on from there.
        The count runs from the first call and never past the router's own.
        """
        last = self.passes if passes is None else min(passes, self.passes)
        order = sorted(self.terminals, key=lambda net: (-len(self.terminals[net]), net))
        routes = self.routes
        bad = self.bad
        while self.number < last and not self.stalled:
            self.number += 1
            for net in order:
                if net in routes:
                    for vertex in routes[net].vertices:
                        self.usage[vertex].discard(net)
                    self._take(net, routes[net].vertices, -1)
                routes[net] = self._route_net(net)
                for vertex in routes[net].vertices:
                    self.usage.setdefault(vertex, set()).add(net)
                self._take(net, routes[net].vertices, +1)
            bad = self.bad = self._overused(routes)
            if not bad:
                return routes, self.number
            if self.least is None or len(bad) < self.least:
                self.least, self.least_pass = len(bad), self.number
            elif self.number - self.least_pass >= self.stall:
                self.stalled = True
                break
            for vertex in bad:
                self.history[vertex] += HISTORY_STEP
            self.present *= PRESENT_RATE

        nets = {net for vertex in bad for net in self.usage.get(vertex, ())}
        places = sorted(self.graph.vertices[vertex].describe() for vertex in bad)
        error = RouteError(f"nets {', '.join(sorted(nets))} still share {len(bad)} places after "
                           f"{self.number} passes: {'; '.join(places[:6])}", nets, places)
        error.routes = routes
        error.least = self.least
        raise error

    @property
    def finished(self):
        """True once no further pass can be run."""
        return self.stalled or self.number >= self.passes

# ------------------------------------------------------------------------------
# Contacts on the template
# ------------------------------------------------------------------------------

SUPPLY = {"n": "VGND", "p": "VPWR"}


def contact_shapes(node):
    """Licon and li1 of one diffusion contact, in nm."""
    x = nm(node.x)
    half = nm(t.LICON_SIZE) // 2
    end = nm(t.LI1_LICON_END)
    supply = node.net == SUPPLY[node.band]
    if node.band == "n":
        y = nm(t.N_SUPPLY_LICON_Y if supply else t.N_SIGNAL_LICON_Y)
    else:
        y = nm(t.P_SUPPLY_LICON_Y if supply else t.P_SIGNAL_LICON_Y)
    licon = square(x, y, nm(t.LICON_SIZE))
    if supply and node.band == "n":
        li1 = (x - half, 0, x + half, y + half + end)
    elif supply:
        li1 = (x - half, y - half - end, x + half, nm(t.CELL_HEIGHT))
    else:
        li1 = (x - half, y - half - end, x + half, y + half + end)
    return licon, li1


def terminal_row(band):
    return nm(t.track_y(1)) if band == "n" else nm(t.track_y(4))

# ------------------------------------------------------------------------------
# Graph of a placed cell
# ------------------------------------------------------------------------------


def _rows():
    tracks = {nm(t.track_y(index)): index for index in t.PIN_TRACKS}
    rows = sorted(set(tracks) | {nm(t.GATE_ROW_Y)})
    return rows, tracks


def _grid_lines(width):
    lines, index = [], 0
    while nm(t.grid_x(index)) + EDGE_MARGIN["li1"] + 85 <= width:
        lines.append(nm(t.grid_x(index)))
        index += 1
    return lines


def _rails(width):
    half_li1 = nm(t.LI1_RAIL_WIDTH) // 2
    half_met1 = nm(t.MET1_RAIL_WIDTH) // 2
    height = nm(t.CELL_HEIGHT)
    return [
        ("li1", (0, -half_li1, width, half_li1), "VGND"),
        ("li1", (0, height - half_li1, width, height + half_li1), "VPWR"),
        ("met1", (0, -half_met1, width, half_met1), "VGND"),
        ("met1", (0, height - half_met1, width, height + half_met1), "VPWR"),
    ]


def _head_candidates(placement, head_group, contacts, grid):
    strip = placement.strips[head_group.strip]
    xs = [nm(strip.columns[index].x) for index in head_group.columns]
    low, high = (nm(value) for value in head_group.window)
    points = {low, high, *xs, (sum(xs) // len(xs)) // 5 * 5}
    clear = nm(t.LI1_WIDTH + t.LI1_SPACE)
    far = nm(t.HEAD_TO_POLY_MIN)
    for x in contacts:
        points.update((x - clear, x + clear, x - far, x + far))
    for x in grid:
        points.update((x, x - clear, x + clear))
    kept = sorted(x for x in points if low <= x <= high)
    return kept, sum(xs) / len(xs)


def build(placement):
    """Grid graph and terminals of PLACEMENT: (graph, terminals, heads, pins)."""
    width = nm(placement.width)
    graph = Graph(width)
    graph.rails = _rails(width)
    contacts_li1 = [("li1", contact_shapes(node)[1], node.net)
                    for node in placement.nodes(contact_only=True)]
    graph.fixed = graph.rails + contacts_li1
    rows, tracks = _rows()
    grid = _grid_lines(width)

    contacts = sorted({nm(node.x) for node in placement.nodes(contact_only=True)})
    columns = [nm(column.x) for column in placement.columns()]
    candidates = {}
    for head_group in placement.groups:
        candidates[head_group.name] = _head_candidates(placement, head_group, contacts, grid)
    # lines beside the contacts and at the sides let a wire step round a head
    side = nm(t.LI1_WIDTH) // 2 + EDGE_MARGIN["li1"]
    beside = {x + step for x in contacts for step in (-nm(t.LINE_BESIDE), nm(t.LINE_BESIDE))}
    heads = {x for points, _ in candidates.values() for x in points}
    clear = nm(t.LI1_WIDTH + t.LI1_SPACE)
    past_heads = {x + step for x in heads for step in (-clear, clear)}
    xs = sorted(x for x in set(contacts) | set(columns) | set(grid) | beside | {side, width - side}
                | heads | past_heads
                if side <= x <= width - side)

    # li1, met1 and mcon sites
    li1_size, met1_size, mcon_size = nm(t.LI1_WIDTH), nm(t.MET1_WIDTH), nm(t.MCON_SIZE)
    for x in xs:
        for y in rows:
            graph.add_vertex(("li1", x, y), Vertex("li1", x, y, {"li1": [square(x, y, li1_size)]}))
        for y, track in tracks.items():
            graph.add_vertex(("met1", x, y), Vertex("met1", x, y, {"met1": [square(x, y, met1_size)]},
                                                    track=track))
            pad = box(x, y, nm(t.MET1_PAD_LONG), nm(t.MET1_PAD_SHORT))
            graph.add_vertex(("via", x, y), Vertex(
                "via", x, y, {"mcon": [square(x, y, mcon_size)], "met1": [pad],
                              "li1": [square(x, y, li1_size)]}, base=VIA_COST / 2, track=track))

    # wires
    half_li1 = li1_size // 2

    def run(layer, y, cost, half):
        for left, right in zip(xs, xs[1:]):
            a, b = graph.index[(layer, left, y)], graph.index[(layer, right, y)]
            graph.add_edge(a, b, cost * (right - left) / NM, layer,
                           (left - half, y - half, right + half, y + half))

    edge_of = {}
    for y in rows:
        run("li1", y, LI1_COST, half_li1)
    for x in xs:
        for low, high in zip(rows, rows[1:]):
            a, b = graph.index[("li1", x, low)], graph.index[("li1", x, high)]
            graph.add_edge(a, b, LI1_COST * (high - low) / NM, "li1",
                           (x - half_li1, low - half_li1, x + half_li1, high + half_li1))
            edge_of[(x, low, high)] = len(graph.edges) - 1
    for y in tracks:
        run("met1", y, MET1_COST, met1_size // 2)
        for x in xs:
            via = graph.index[("via", x, y)]
            graph.add_edge(graph.index[("li1", x, y)], via, VIA_COST / 2)
            graph.add_edge(via, graph.index[("met1", x, y)], VIA_COST / 2)

    # heads
    terminals = {}
    head_vertices = {}
    gate_y = nm(t.GATE_ROW_Y)
    head_li1 = (nm(t.HEAD_LI1_BOTTOM), nm(t.HEAD_LI1_TOP))
    covered = [y for y in rows if head_li1[0] <= y - half_li1 and y + half_li1 <= head_li1[1]]
    for head_group in placement.groups:
        points, mean = candidates[head_group.name]
        options = []
        for x in points:
            shapes = {"poly": [box(x, gate_y, nm(t.HEAD_WIDTH), nm(t.HEAD_HEIGHT))],
                      "li1": [(x - half_li1, head_li1[0], x + half_li1, head_li1[1])]}
            claims = [graph.index[("li1", x, y)] for y in covered]
            vertex = graph.add_vertex(("head", head_group.name, x), Vertex(
                "head", x, gate_y, shapes, owner=head_group.net,
                base=VERTEX_COST + HEAD_COST * abs(x - mean) / NM, claims=claims,
                leaf=True))
            for claim in claims:
                graph.add_edge(vertex, claim, 0.0)
            options.append(vertex)
            head_vertices[vertex] = head_group
        terminals.setdefault(head_group.net, []).append(options)

    # diffusion contacts
    for node in placement.nodes(contact_only=True):
        if node.net == SUPPLY[node.band]:
            continue
        vertex = graph.index[("li1", nm(node.x), terminal_row(node.band))]
        terminals.setdefault(node.net, []).append([vertex])

    # pins
    for net in sorted(placement.ports):
        options = []
        for x in grid:
            for first, last in t.PIN_TRACK_PAIRS:
                low, high = nm(t.track_y(first)), nm(t.track_y(last))
                span = [y for y in rows if low <= y <= high]
                shapes = {"li1": [(x - half_li1, low - half_li1, x + half_li1, high + half_li1)]}
                claims = [graph.index[("li1", x, y)] for y in span]
                claim_edges = [edge_of[(x, a, b)] for a, b in zip(span, span[1:])]
                vertex = graph.add_vertex(("pin", net, x, first), Vertex(
                    "pin", x, (low + high) // 2, shapes, owner=net, base=PIN_COST,
                    claims=claims, claim_edges=claim_edges, leaf=True,
                    keepout=(x, first, last)))
                for claim in claims:
                    graph.add_edge(vertex, claim, 0.0)
                options.append(vertex)
        terminals.setdefault(net, []).append(options)

    graph.finish()
    return graph, terminals, head_vertices


def start(placement, passes=PASSES):
    """Router and head vertices of PLACEMENT, for routing in steps."""
    graph, terminals, head_vertices = build(placement)
    return Router(graph, terminals, passes), head_vertices


def finish(router, head_vertices, passes=None):
    """Run ROUTER up to PASSES; return a Routing or raise RouteError."""
    routes, used = router.run(passes)
    heads = {}
    for net_route in routes.values():
        for vertex in net_route.vertices:
            if vertex in head_vertices:
                heads[head_vertices[vertex].name] = router.graph.vertices[vertex].x
    return Routing(routes, heads, used, router.graph)


def route(placement, passes=PASSES):
    """Route every net of PLACEMENT; return a Routing or raise RouteError."""
    return finish(*start(placement, passes))
