# ------------------------------------------------------------------------------
# test_heads.py     Poly contact heads in the gate-contact row
# ------------------------------------------------------------------------------

import math

import pytest

from prelix import template as t
from prelix.stick.heads import JOG_MAX, HeadPlacementError, extra_space, place_heads

TOLERANCE = 1e-9

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def assert_legal(lines, heads):
    groups = {}
    for x, group in lines:
        groups.setdefault(group, []).append(x)
    assert set(heads) == set(groups)

    for group, head in heads.items():
        assert min(groups[group]) - JOG_MAX - TOLERANCE <= head <= max(groups[group]) + JOG_MAX + TOLERANCE
        assert head == t.snap(head)
        for x, other in lines:
            if other != group:
                assert abs(head - x) >= t.HEAD_TO_POLY_MIN - TOLERANCE

    ordered = sorted(heads.values())
    for left, right in zip(ordered, ordered[1:]):
        assert right - left >= t.HEAD_PITCH_MIN - TOLERANCE


def widened(lines, extra):
    ordered = sorted(lines)
    shift = 0.0
    result = []
    for index, (x, group) in enumerate(ordered):
        result.append((t.snap(x + shift), group))
        if index < len(extra):
            shift += extra[index]
    return result


FOUR_AT_042 = [(0.0, "A"), (0.42, "B"), (0.84, "C"), (1.26, "D")]

# ------------------------------------------------------------------------------
# place_heads
# ------------------------------------------------------------------------------


def test_heads_on_own_lines_at_pitch():
    assert place_heads([(0.0, "A"), (0.48, "B")]) == {"A": 0.0, "B": 0.48}


def test_heads_spread_5nm_short_of_pitch():
    lines = [(0.0, "A"), (0.475, "B")]
    heads = place_heads(lines)
    assert_legal(lines, heads)
    assert heads["B"] - heads["A"] == pytest.approx(0.48)


def test_fingers_share_one_head():
    assert place_heads([(0.0, "A"), (0.42, "A")]) == {"A": 0.21}


def test_outer_heads_jog_outward():
    # Three groups at 0.42 pitch fit because the outer heads jog 0.06 outward
    lines = [(0.0, "A"), (0.42, "B"), (0.84, "C")]
    heads = place_heads(lines)
    assert_legal(lines, heads)
    assert heads == {"A": -0.06, "B": 0.42, "C": 0.9}


def test_four_groups_at_042_conflict():
    with pytest.raises(HeadPlacementError) as error:
        place_heads(FOUR_AT_042)
    assert error.value.groups == ("B", "C")
    assert error.value.needed == pytest.approx(0.06)
    assert "'B'" in str(error.value) and "'C'" in str(error.value)


def test_mirrored_row_gets_mirrored_heads():
    lines = [(0.0, "A"), (0.45, "B"), (0.92, "C")]
    mirror = [(t.snap(0.92 - x), group) for x, group in lines]
    heads = place_heads(lines)
    assert_legal(lines, heads)
    assert place_heads(lines[::-1]) == heads
    assert place_heads(mirror) == {group: t.snap(0.92 - x) for group, x in heads.items()}


@pytest.mark.parametrize("lines", [
    [],
    [(0.0, None)],
    [(0.0, "")],
    [(math.nan, "A")],
    [(0.0, "A"), (0.6, "B"), (1.2, "A")],
    [(0.0, "A"), (0.0, "B")],
    [(0.0,)],
])
def test_garbled_lines(lines):
    with pytest.raises(ValueError):
        place_heads(lines)

# ------------------------------------------------------------------------------
# extra_space
# ------------------------------------------------------------------------------


def test_extra_space_fixes_conflict():
    extra = extra_space(FOUR_AT_042)
    assert len(extra) == len(FOUR_AT_042) - 1
    assert sum(extra) > 0
    lines = widened(FOUR_AT_042, extra)
    assert_legal(lines, place_heads(lines))


def test_extra_space_zero_when_legal():
    assert extra_space([(0.0, "A"), (0.48, "B")]) == [0.0]


def test_extra_space_rejects_interleaved_groups():
    with pytest.raises(ValueError):
        extra_space([(0.0, "A"), (0.6, "B"), (1.2, "A")])


# ------------------------------------------------------------------------------
# Straps and cell edges
# ------------------------------------------------------------------------------

def _reach():
    return t.LICON_SIZE / 2 + t.LI1_SPACE


def test_head_clears_strap_at_exact_spacing():
    # strap edge exactly one li1 space from the head's licon: allowed on the line
    lines = [(1.0, "A")]
    strap = (1.0 + _reach(), 1.0 + _reach() + 0.17)
    assert place_heads(lines, blocked=[strap]) == {"A": 1.0}


def test_head_moves_off_strap_5nm_too_close():
    lines = [(1.0, "A")]
    strap = (1.0 + _reach() - 0.005, 1.0 + _reach() + 0.165)
    head = place_heads(lines, blocked=[strap])["A"]
    assert head <= strap[0] - _reach() + 1e-9
    assert head == pytest.approx(0.995)


def test_head_on_strap_side_in_both_orders():
    # two fingers with an output strap between them: the head goes outside
    lines = [(0.48, "A"), (0.90, "A")]
    strap = (0.605, 0.775)
    heads = [place_heads(lines, blocked=[strap])["A"],
             place_heads(list(reversed(lines)), blocked=[strap])["A"]]
    assert heads[0] == heads[1]
    assert heads[0] <= strap[0] - _reach() + 1e-9 or heads[0] >= strap[1] + _reach() - 1e-9


def test_bounds_keep_head_inside_cell():
    lines = [(0.2, "A")]
    assert place_heads(lines, bounds=(0.24, 1.14))["A"] == pytest.approx(0.24)


def test_no_room_between_strap_and_edge_raises():
    lines = [(0.48, "A")]
    with pytest.raises(HeadPlacementError, match="clear of the li1 straps"):
        place_heads(lines, blocked=[(0.0, 1.0)], bounds=(0.24, 0.9))


@pytest.mark.parametrize("blocked", [[(1.0,)], [("x", 1.0)], [(1.2, 1.0)]])
def test_garbled_strap_raises(blocked):
    with pytest.raises(ValueError):
        place_heads([(0.5, "A")], blocked=blocked)
