# ------------------------------------------------------------------------------
# test_stick_fingers.py     Multi-finger ordering, router steps and widths
# ------------------------------------------------------------------------------

import pathlib

import pytest

from prelix import template as t
from prelix.stick import build, order, place, read, route
from prelix.stick.route import Graph, Router, RouteError, Vertex, square

CASES = pathlib.Path(__file__).parent / "cases"
LI1 = route.nm(t.LI1_WIDTH)

# ------------------------------------------------------------------------------
# Networks, as (name, gate, a, b)
# ------------------------------------------------------------------------------


def nand2(fingers_n, fingers_p):
    n_devices, p_devices = [], []
    nets = ["Y", "n1", "VGND"]
    for index, pin in enumerate("AB"):
        for finger in range(fingers_n):
            ends = (nets[index], nets[index + 1])[::1 if finger % 2 == 0 else -1]
            n_devices.append((f"mn{pin}_f{finger}", pin, *ends))
        for finger in range(fingers_p):
            ends = ("Y", "VPWR")[::1 if finger % 2 == 0 else -1]
            p_devices.append((f"mp{pin}_f{finger}", pin, *ends))
    return n_devices, p_devices


def runs(strips):
    return sum(1 for strip in strips for index, column in enumerate(strip)
               if index == 0 or column.gate != strip[index - 1].gate)


def check(strips, n_devices, p_devices):
    for side, devices in (("n", n_devices), ("p", p_devices)):
        names = [getattr(c, side).name for strip in strips for c in strip if getattr(c, side)]
        assert sorted(names) == sorted(d[0] for d in devices)
        for strip in strip_trails(strips, side):
            for (_, right), (left, _) in zip(strip, strip[1:]):
                assert right == left


def strip_trails(strips, side):
    for strip in strips:
        yield [(getattr(c, side + "_left"), getattr(c, side + "_right"))
               for c in strip if getattr(c, side) is not None]

# ------------------------------------------------------------------------------
# Grouped ordering
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("fingers", [(2, 2), (2, 1), (1, 2), (3, 2), (2, 3)])
def test_grouped_order_keeps_fingers_under_one_head(fingers):
    n_devices, p_devices = nand2(*fingers)
    strips = order.order_gates(n_devices, p_devices, grouped=True)
    check(strips, n_devices, p_devices)
    assert len(strips) == 1
    assert runs(strips) == 2


def test_grouped_order_has_fewer_runs_than_the_supply_order():
    n_devices, p_devices = nand2(2, 2)
    assert runs(order.order_gates(n_devices, p_devices, grouped=True)) \
        < runs(order.order_gates(n_devices, p_devices))


@pytest.mark.parametrize("fingers", [(2, 1), (1, 2)])
def test_grouped_order_ignores_input_order(fingers):
    n_devices, p_devices = nand2(*fingers)
    expected = order.order_gates(n_devices, p_devices, grouped=True)
    assert order.order_gates(n_devices[::-1], p_devices[::-1], grouped=True) == expected


def test_one_finger_cells_keep_their_order():
    n_devices, p_devices = nand2(1, 1)
    assert order.order_gates(n_devices, p_devices, grouped=True) \
        == order.order_gates(n_devices, p_devices)


def test_grouped_single_band_is_one_run_a_gate():
    n_devices, _ = nand2(2, 1)
    strips = order.order_single(n_devices, grouped=True)
    assert len(strips) == 1 and runs(strips) == 2


@pytest.mark.parametrize("n_devices", [
    [("mn0", "A", "Y", None)],
    [("mn0", "A", "Y")],
    [],
])
def test_grouped_order_refuses_garbled_input(n_devices):
    with pytest.raises(ValueError):
        order.order_gates(n_devices, [("mp0", "A", "Y", "VPWR")], grouped=True)

# ------------------------------------------------------------------------------
# Candidate orderings
# ------------------------------------------------------------------------------


def test_grouped_ordering_goes_first_for_fingers():
    schematic = read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")
    labels = [label for label, _ in place.orderings(schematic)]
    assert labels[0] == "grouped"
    assert "whole" in labels


def test_whole_ordering_goes_first_on_a_tie():
    schematic = read.read(CASES / "buf_two_stages.spice", "buf")
    assert place.orderings(schematic)[0][0] == "whole"


def test_sized_attempts_agree_with_attempts():
    schematic = read.read(CASES / "stick_nand2_wide_p.spice", "nand2_wide_p")
    sized = place.sized_attempts(schematic, (0, 1))
    assert [item[1:] for item in sized] == place.attempts(schematic, (0, 1))
    widths = [item[0] for item in sized]
    assert widths == sorted(widths)


def test_sized_attempts_refuse_a_broken_ordering():
    schematic = read.read(CASES / "stick_nand2_wide_p.spice", "nand2_wide_p")
    with pytest.raises(place.PlaceError):
        place.sized_attempts(schematic, (0,), [("broken", [[]])])

# ------------------------------------------------------------------------------
# Widths to try
# ------------------------------------------------------------------------------


def test_one_width_holds_at_most_its_share(monkeypatch):
    schematic = read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")
    monkeypatch.setattr(build, "PER_WIDTH", 3)
    levels = build._widths(schematic, 100)
    assert all(len(level) <= 3 for level in levels)
    monkeypatch.setattr(build, "PER_WIDTH", 4)
    assert any(len(level) == 4 for level in build._widths(schematic, 100))


@pytest.mark.parametrize("attempts", [1, 2, 15])
def test_attempt_count_is_kept(attempts):
    schematic = read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")
    levels = build._widths(schematic, attempts)
    assert sum(len(level) for level in levels) == attempts

# ------------------------------------------------------------------------------
# Router in steps
# ------------------------------------------------------------------------------


def _crossing(detour):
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


def test_router_goes_on_where_it_stopped():
    graph, terminals = _crossing(detour=True)
    _, whole = Router(graph, terminals).run()
    graph, terminals = _crossing(detour=True)
    router = Router(graph, terminals)
    with pytest.raises(RouteError, match="after 1 passes"):
        router.run(1)
    assert not router.finished
    _, steps = router.run()
    assert steps == whole


@pytest.mark.parametrize("stall", [1, 2, 3])
def test_router_stops_once_stalled(stall):
    graph, terminals = _crossing(detour=False)
    router = Router(graph, terminals, passes=40, stall=stall)
    with pytest.raises(RouteError) as error:
        router.run()
    assert router.finished and router.stalled
    assert router.number == router.least_pass + stall < 40
    assert error.value.least == router.least


def test_router_never_runs_past_its_count():
    graph, terminals = _crossing(detour=False)
    router = Router(graph, terminals, passes=3, stall=40)
    with pytest.raises(RouteError, match="after 3 passes"):
        router.run(10)
    assert router.finished and not router.stalled


def test_conflicts_match_every_pair():
    schematic = read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")
    label, extra, shift, strips = place.attempts(schematic, (0,))[0]
    graph = route.build(place.place(schematic, strips, label, extra, shift))[0]
    count = len(graph.vertices)
    reference = Graph(graph.width)
    reference.vertices = graph.vertices
    reference.conflicts = [set() for _ in range(count)]
    reference.self_conflicts = [set() for _ in range(count)]
    for a in range(count):
        for b in range(a + 1, count):
            reference._pair(a, b)
    assert reference.conflicts == graph.conflicts
    assert reference.self_conflicts == graph.self_conflicts

# ------------------------------------------------------------------------------
# Drawn widths
# ------------------------------------------------------------------------------


def test_two_pfet_fingers_fit_one_site_a_column():
    schematic = read.read(CASES / "stick_nand2_wide_p.spice", "nand2_wide_p")
    layout, _ = build.draw_schematic(schematic)
    assert t.sites_for(layout.width) == 5


@pytest.fixture(scope="module")
def fingers_drawn():
    schematic = read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")
    return build.draw_schematic(schematic)


def test_two_fingers_a_device_draw_in_seven_sites(fingers_drawn):
    layout, report = fingers_drawn
    assert t.sites_for(layout.width) <= 7
    assert "grouped" in report


@pytest.mark.xfail(reason="no placement of four columns routes in six sites: each input pin "
                          "keeps other met1 off three tracks, and n1 spans the N band", strict=False)
def test_two_fingers_a_device_draw_in_six_sites(fingers_drawn):
    layout, _ = fingers_drawn
    assert t.sites_for(layout.width) <= 6


def test_garbled_finger_schematic_fails(tmp_path):
    text = (CASES / "stick_nand2_fingers.spice").read_text().replace("w=0.42 l=0.15", "w=0.42", 1)
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(read.NetlistError, match="no l= parameter"):
        read.read(tmp_path / "bad.spice", "nand2_fingers")


def test_missing_finger_schematic_fails(tmp_path):
    with pytest.raises(read.NetlistError, match="cannot read"):
        build.layout_for("nand2_fingers", "nand", tmp_path / "absent.spice")
