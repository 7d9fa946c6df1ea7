# ------------------------------------------------------------------------------
# test_write.py     Own spacing, bridge and area checks of the wiring
# ------------------------------------------------------------------------------

import pytest

from prelix.stick import write


def _li1(net, x0, x1):
    return {("li1", net): [(x0, 0, x1, 170)]}


def _merge(*parts):
    shapes = {}
    for part in parts:
        for key, rects in part.items():
            shapes.setdefault(key, []).extend(rects)
    return shapes


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_li1_of_two_nets_at_spacing_passes(first, second):
    shapes = _merge(_li1(first, 0, 170), _li1(second, 340, 510))
    assert write.check_spacing(shapes) == []


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_li1_of_two_nets_5nm_inside_fails(first, second):
    shapes = _merge(_li1(first, 0, 170), _li1(second, 335, 505))
    assert len(write.check_spacing(shapes)) == 1


def test_mcon_of_one_net_too_close_fails():
    shapes = {("mcon", "A"): [(0, 0, 170, 170), (355, 0, 525, 170)]}
    assert len(write.check_spacing(shapes)) == 1
    shapes = {("mcon", "A"): [(0, 0, 170, 170), (360, 0, 530, 170)]}
    assert write.check_spacing(shapes) == []


def test_aligned_gap_of_one_net_is_bridged():
    shapes = write.bridges(_merge(_li1("A", 0, 170), _li1("A", 270, 440)))
    assert (170, 0, 270, 170) in shapes[("li1", "A")]


def test_corner_gap_of_one_net_fails():
    shapes = {("li1", "A"): [(0, 0, 170, 170), (250, 250, 420, 420)]}
    with pytest.raises(write.DrawError, match="corner"):
        write.bridges(shapes)


@pytest.mark.parametrize("rects", [
    [(0, 0, 1000, 1000), (500, 0, 1500, 1000)],
    [(500, 0, 1500, 1000), (0, 0, 1000, 1000)],
])
def test_union_area_in_both_orders(rects):
    assert write._area(rects) == pytest.approx(1.5)


def test_single_mcon_pad_is_under_m1_6():
    pad = (0, 0, 290, 230)
    assert len(write.check_met1_area({("met1", "A"): [pad]})) == 1


def test_two_pads_with_a_wire_meet_m1_6():
    rects = [(0, 0, 290, 230), (360, 0, 650, 230), (145, 45, 505, 185)]
    assert write.check_met1_area({("met1", "A"): rects}) == []


def test_rails_are_not_judged_by_area():
    assert write.check_met1_area({("met1", "VGND"): [(0, 0, 10, 10)]}) == []


def test_merge_keeps_the_union():
    rects = [(0, 0, 170, 170), (50, 0, 220, 170), (200, 0, 370, 170), (0, 0, 170, 500),
             (10, 10, 100, 100)]
    merged = write.merge_rects(rects)
    assert write._area(merged) == pytest.approx(write._area(rects))
    assert (0, 0, 370, 170) in merged and len(merged) == 2
