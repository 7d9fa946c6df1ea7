# ------------------------------------------------------------------------------
# heads.py     Poly contact head windows and widening
# ------------------------------------------------------------------------------
"""Windows of the poly heads in the single gate-contact row.

A group is a run of neighbouring poly lines of one gate net. Its lines are
joined by a horizontal bar in the row and carry one head, which may sit
anywhere along the bar or on a short jog past either outer line. Because the
bar of one group cannot cross another group's line, the groups follow each
other from left to right and so do their heads. The router picks each head
from its window.
"""

import math

from prelix import template as t

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# integer units of 0.1 nm, so the rule checks are exact
_SCALE = 10000
_GRID  = round(t.DBU * _SCALE)
_PITCH = round(t.HEAD_PITCH_MIN * _SCALE)
_CLEAR = round(t.HEAD_TO_POLY_MIN * _SCALE)
_JOG   = round(t.JOG_MAX * _SCALE)


class HeadPlacementError(ValueError):
    """No legal head position exists for a pair of neighbouring groups."""

    def __init__(self, left, right, needed, message):
        super().__init__(message)
        self.groups = (left, right)
        self.needed = needed

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------


class _Group:
    def __init__(self, name, xs):
        self.name = name
        self.lo = xs[0]
        self.hi = xs[-1]


def _parse(lines):
    """Sorted line positions in units and the groups in order of position."""
    if lines is None or len(lines) == 0:
        raise ValueError("no poly lines given")

    points = []
    for item in lines:
        try:
            x, group = item
        except (TypeError, ValueError):
            raise ValueError(f"line {item!r} is not an (x, group) pair") from None
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"line {item!r} has no finite x position")
        if group is None or group == "":
            raise ValueError(f"line at x = {x} has no group")
        points.append((round(x * _SCALE), group))
    points.sort(key=lambda point: point[0])

    for (x0, g0), (x1, g1) in zip(points, points[1:]):
        if x0 == x1:
            raise ValueError(f"lines of {g0!r} and {g1!r} both sit at x = {x0 / _SCALE}")

    # one run of lines per group
    runs = []
    for x, group in points:
        if runs and runs[-1][0] == group:
            runs[-1][1].append(x)
        elif any(run[0] == group for run in runs):
            raise ValueError(f"the bar of group {group!r} would cross a line of group {runs[-1][0]!r}")
        else:
            runs.append((group, [x]))
    return points, [_Group(group, xs) for group, xs in runs]


def _ceil_grid(value):
    return -(-value // _GRID) * _GRID


def _floor_grid(value):
    return value // _GRID * _GRID


def _um(units):
    return t.snap(units / _SCALE)

# ------------------------------------------------------------------------------
# Legal window of each head
# ------------------------------------------------------------------------------


def _window(groups, index):
    """Grid-aligned (low, high, left_source, right_source) for one head."""
    group = groups[index]
    low, left = group.lo - _JOG, group.name
    high, right = group.hi + _JOG, group.name
    if index > 0 and groups[index - 1].hi + _CLEAR > low:
        low, left = groups[index - 1].hi + _CLEAR, groups[index - 1].name
    if index + 1 < len(groups) and groups[index + 1].lo - _CLEAR < high:
        high, right = groups[index + 1].lo - _CLEAR, groups[index + 1].name
    return _ceil_grid(low), _floor_grid(high), left, right


def _check_fit(groups):
    """Raise on the first conflict met with every head at its leftmost place."""
    heads = []
    for index, group in enumerate(groups):
        low, high, left, right = _window(groups, index)
        if low > high:
            raise HeadPlacementError(
                left, right, _um(low - high),
                f"no room for the head of {group.name!r} between {left!r} and {right!r}, "
                f"{_um(low - high):.3f} um short")

        need = low if not heads else max(low, heads[-1] + _PITCH)
        if need > high:
            before = groups[index - 1].name
            raise HeadPlacementError(
                before, group.name, _um(need - high),
                f"heads of {before!r} and {group.name!r} need {_um(need - high):.3f} um "
                f"more space to keep the {t.HEAD_PITCH_MIN:.2f} um head pitch")
        heads.append(need)

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------


def windows(lines, bounds=None):
    """Legal head centres of every group as {group: (least, greatest)} in um.

    A window keeps HEAD_TO_POLY_MIN to the lines of the neighbouring groups
    and JOG_MAX past the group's own outer lines, and lies within BOUNDS
    (least and greatest centre) when they are given. The windows say
    nothing of the pitch between heads, which the router keeps.
    """
    _, groups = _parse(lines)
    _check_fit(groups)
    if bounds is not None:
        least, greatest = (round(value * _SCALE) for value in bounds)
    result = {}
    for index, group in enumerate(groups):
        low, high, _, _ = _window(groups, index)
        if bounds is not None:
            low, high = max(low, _ceil_grid(least)), min(high, _floor_grid(greatest))
        if low > high:
            raise HeadPlacementError(group.name, group.name, None,
                                     f"no room for the head of {group.name!r} inside the cell")
        result[group.name] = (_um(low), _um(high))
    return result

# ------------------------------------------------------------------------------
# Widening
# ------------------------------------------------------------------------------


def extra_space(lines):
    """Least widening of each gap between neighbouring lines for place_heads.

    The result has one entry per gap between consecutive lines sorted by x,
    in um. The search is greedy: groups are taken from left to right with
    every head at its leftmost legal place, and each failing group is fixed
    by widening the gaps on its two sides, preferring the left one. Only
    gaps between groups are widened. Interleaved groups raise ValueError
    because no widening can keep their bars apart.
    """
    points, _ = _parse(lines)
    xs = [x for x, _ in points]
    names = [group for _, group in points]
    widen = [0] * (len(points) - 1)

    starts = [k for k in range(len(points)) if k == 0 or names[k] != names[k - 1]]
    ends = [k - 1 for k in starts[1:]] + [len(points) - 1]

    previous = None
    for start, end in zip(starts, ends):
        has_left = start > 0
        has_right = end + 1 < len(xs)

        def widened(left_extra, right_extra):
            moved = list(xs)
            for k in range(start, len(moved)):
                moved[k] += left_extra
            for k in range(end + 1, len(moved)):
                moved[k] += right_extra
            return moved

        def head(moved):
            low, high = moved[start] - _JOG, moved[end] + _JOG
            if has_left:
                low = max(low, moved[start - 1] + _CLEAR)
            if has_right:
                high = min(high, moved[end + 1] - _CLEAR)
            low, high = _ceil_grid(low), _floor_grid(high)
            if previous is not None:
                low = max(low, previous + _PITCH)
            return low if low <= high else None

        # least widening on a continuous scale
        lo, hi = xs[start], xs[end]
        need_left, need_right, need_both = [0], [0], [0]
        if has_left:
            need_left.append(xs[start - 1] + _CLEAR - hi - _JOG)
        if previous is not None:
            need_left.append(previous + _PITCH - hi - _JOG)
        if has_right:
            need_right.append(lo - _JOG + _CLEAR - xs[end + 1])
            if has_left:
                need_both.append(xs[start - 1] + 2 * _CLEAR - xs[end + 1])
            if previous is not None:
                need_both.append(previous + _PITCH + _CLEAR - xs[end + 1])
        right_extra = max(need_right)
        left_extra = max(max(need_left), max(need_both) - right_extra)
        left_extra, right_extra = _ceil_grid(left_extra), _ceil_grid(right_extra)

        # off-grid lines can cost a grid step more after rounding
        trials = [(left_extra + a * _GRID, right_extra + (step - a) * _GRID)
                  for step in range(4) for a in range(step, -1, -1)]
        trials = [(a, b) for a, b in trials if (has_left or a == 0) and (has_right or b == 0)]
        for left_extra, right_extra in trials:
            placed = head(widened(left_extra, right_extra))
            if placed is not None:
                break
        else:
            raise HeadPlacementError(
                names[start - 1] if has_left else names[start], names[start], None,
                f"widening cannot make room for the head of {names[start]!r}")

        xs = widened(left_extra, right_extra)
        if has_left:
            widen[start - 1] += left_extra
        if has_right:
            widen[end] += right_extra
        previous = placed

    return [_um(extra) for extra in widen]
