# ------------------------------------------------------------------------------
# test_route.py     Conflict sets and negotiated-congestion router
# ------------------------------------------------------------------------------

import pytest

from prelix import template as t
from prelix.stick import route
from prelix.stick.route import Graph, Router, RouteError, Vertex, square

LI1, MET1, MCON = route.nm(t.LI1_WIDTH), route.nm(t.MET1_WIDTH), route.nm(t.MCON_SIZE)

# ------------------------------------------------------------------------------
# Conflict sets
# ------------------------------------------------------------------------------


def _pair(layer, size, dx, dy=0):
    graph = Graph(10000)
    graph.add_vertex("a", Vertex(layer, 2000, 1000, {layer: [square(2000, 1000, size)]}))
    graph.add_vertex("b", Vertex(layer, 2000 + dx, 1000 + dy,
                                 {layer: [square(2000 + dx, 1000 + dy, size)]}))
    graph.finish()
    return graph


@pytest.mark.parametrize("layer, size, free", [
    ("li1", LI1, LI1 + 170),        # li.1 plus li.3
    ("met1", MET1, MET1 + 140),     # m1.1 plus m1.2
    ("mcon", MCON, MCON + 190),     # ct.1 plus ct.2
])
def test_just_past_the_conflict_distance_is_free(layer, size, free):
    assert _pair(layer, size, free).conflicts[0] == set()
    assert _pair(layer, size, 0, free).conflicts[0] == set()


@pytest.mark.parametrize("layer, size, free", [
    ("li1", LI1, LI1 + 170),
    ("met1", MET1, MET1 + 140),
    ("mcon", MCON, MCON + 190),
])
def test_just_inside_the_conflict_distance_is_not(layer, size, free):
    assert _pair(layer, size, free - 5).conflicts[0] == {1}
    assert _pair(layer, size, 0, free - 5).conflicts[0] == {1}


def test_mcon_conflicts_within_one_net_too():
    graph = _pair("mcon", MCON, MCON + 185)
    assert graph.self_conflicts[0] == {1}


def test_li1_merge_is_no_self_conflict():
    graph = _pair("li1", LI1, 50)
    assert graph.conflicts[0] == {1}
    assert graph.self_conflicts[0] == set()

# ------------------------------------------------------------------------------
# Pin keepout
# ------------------------------------------------------------------------------


def _pin_and_via(dx):
    graph = Graph(10000)
    x = 3000
    graph.add_vertex("pin", Vertex("pin", x, 1020, {"li1": [(x - 85, 765, x + 85, 1275)]},
                                   owner="A", keepout=(x, 2, 3)))
    graph.add_vertex("via", Vertex("via", x + dx, 510, {"mcon": [square(x + dx, 510, MCON)]},
                                   track=1))
    graph.finish()
    return graph


def test_mcon_just_outside_pin_keepout_is_free():
    assert _pin_and_via(route.nm(t.PIN_KEEPOUT)).conflicts[0] == set()
    assert _pin_and_via(-route.nm(t.PIN_KEEPOUT)).conflicts[0] == set()


def test_mcon_just_inside_pin_keepout_conflicts():
    assert _pin_and_via(route.nm(t.PIN_KEEPOUT) - 5).conflicts[0] == {1}
    assert _pin_and_via(5 - route.nm(t.PIN_KEEPOUT)).conflicts[0] == {1}

# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------


def _crossing(detour):
    """Nets A and B each join two terminals through a middle vertex.

    The two middle vertices lie 100 nm apart. With DETOUR, net B has a
    second middle vertex far from A's.
    """
    graph = Graph(20000)

    def li1(key, x, y):
        return graph.add_vertex(key, Vertex("li1", x, y, {"li1": [square(x, y, LI1)]}))

    a1, a2, am = li1("a1", 1000, 1000), li1("a2", 1000, 3000), li1("am", 1000, 2000)
    b1, b2, bm = li1("b1", 1100, 5000), li1("b2", 1100, 7000), li1("bm", 1100, 2000)
    for end in (a1, a2):
        graph.add_edge(end, am, 1.0)
    for end in (b1, b2):
        graph.add_edge(end, bm, 1.0)
    if detour:
        far = li1("far", 9000, 6000)
        graph.add_edge(b1, far, 5.0)
        graph.add_edge(b2, far, 5.0)
    graph.finish()
    return graph, {"A": [[a1], [a2]], "B": [[b1], [b2]]}


def test_nets_on_one_conflict_set_are_never_both_accepted():
    graph, terminals = _crossing(detour=True)
    routes, passes = Router(graph, terminals).run()
    assert graph.index["bm"] not in routes["B"].vertices
    assert graph.index["am"] in routes["A"].vertices or graph.index["far"] in routes["B"].vertices
    used = [vertex for net in routes.values() for vertex in net.vertices]
    for vertex in routes["A"].vertices:
        assert not graph.conflicts[vertex] & routes["B"].vertices
    assert passes > 1 and len(used) == len(set(used))


def test_net_that_cannot_close_names_itself():
    graph, terminals = _crossing(detour=False)
    with pytest.raises(RouteError, match="nets A, B still share") as error:
        Router(graph, terminals, passes=5).run()
    assert error.value.nets == ["A", "B"]


def test_net_with_no_path_fails():
    graph = Graph(10000)
    a = graph.add_vertex("a", Vertex("li1", 1000, 1000, {"li1": [square(1000, 1000, LI1)]}))
    b = graph.add_vertex("b", Vertex("li1", 5000, 1000, {"li1": [square(5000, 1000, LI1)]}))
    graph.finish()
    with pytest.raises(RouteError, match="net Y cannot reach"):
        Router(graph, {"Y": [[a], [b]]}).run()

# ------------------------------------------------------------------------------
# Shape relations
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("a, b, kind", [
    ((0, 0, 170, 170), (340, 0, 510, 170), "ok"),
    ((0, 0, 170, 170), (335, 0, 505, 170), "bridge"),
    ((0, 0, 170, 170), (170, 0, 340, 170), "merge"),
    ((0, 0, 170, 170), (200, 200, 370, 370), "near"),
    ((0, 0, 170, 170), (170, 170, 340, 340), "near"),
])
def test_relation(a, b, kind):
    assert route.relation(a, b, 170) == kind
    assert route.relation(b, a, 170) == kind
