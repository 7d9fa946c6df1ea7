# ------------------------------------------------------------------------------
# test_heads.py     Head windows and widening
# ------------------------------------------------------------------------------

import math

import pytest

from prelix import template as t
from prelix.stick.heads import HeadPlacementError, extra_space, windows

JOG_MAX = t.JOG_MAX

TOLERANCE = 1e-9

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def leftmost_heads(lines):
    """Heads at the left end of their windows, kept a head pitch apart."""
    result, previous = {}, None
    for group, (low, high) in sorted(windows(lines).items(), key=lambda item: item[1]):
        head = low if previous is None else max(low, t.snap(previous + t.HEAD_PITCH_MIN))
        assert head <= high + TOLERANCE
        result[group] = previous = head
    return result


def assert_legal(lines, heads):
    groups = {}
    for x, group in lines:
        groups.setdefault(group, []).append(x)
    assert set(heads) == set(groups)
    for group, head in heads.items():
        assert min(groups[group]) - JOG_MAX - TOLERANCE <= head <= max(groups[group]) + JOG_MAX + TOLERANCE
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
# Windows
# ------------------------------------------------------------------------------


def test_lone_line_window_is_its_jog():
    assert windows([(1.0, "A")]) == {"A": (t.snap(1.0 - JOG_MAX), t.snap(1.0 + JOG_MAX))}


def test_neighbour_line_closes_window_at_head_to_poly():
    result = windows([(0.0, "A"), (0.48, "B")])
    assert result["A"][1] == pytest.approx(0.48 - t.HEAD_TO_POLY_MIN)
    assert result["B"][0] == pytest.approx(t.HEAD_TO_POLY_MIN)


def test_window_in_both_orders():
    lines = [(0.0, "A"), (0.45, "B"), (0.92, "C")]
    assert windows(lines) == windows(lines[::-1])


def test_three_groups_at_042_fit_by_jogging_outward():
    lines = [(0.0, "A"), (0.42, "B"), (0.84, "C")]
    assert_legal(lines, leftmost_heads(lines))


def test_four_groups_at_042_conflict():
    with pytest.raises(HeadPlacementError) as error:
        windows(FOUR_AT_042)
    assert error.value.groups == ("B", "C")
    assert error.value.needed == pytest.approx(0.06)


def test_bounds_keep_window_inside_cell():
    assert windows([(0.2, "A")], bounds=(0.24, 1.14))["A"] == (0.24, 0.5)


def test_bounds_just_past_the_line_fail():
    with pytest.raises(HeadPlacementError, match="inside the cell"):
        windows([(0.2, "A")], bounds=(0.505, 1.14))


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
        windows(lines)

# ------------------------------------------------------------------------------
# extra_space
# ------------------------------------------------------------------------------


def test_extra_space_fixes_conflict():
    extra = extra_space(FOUR_AT_042)
    assert len(extra) == len(FOUR_AT_042) - 1
    assert sum(extra) > 0
    lines = widened(FOUR_AT_042, extra)
    assert_legal(lines, leftmost_heads(lines))


def test_extra_space_zero_when_legal():
    assert extra_space([(0.0, "A"), (0.48, "B")]) == [0.0]


def test_extra_space_rejects_interleaved_groups():
    with pytest.raises(ValueError):
        extra_space([(0.0, "A"), (0.6, "B"), (1.2, "A")])
