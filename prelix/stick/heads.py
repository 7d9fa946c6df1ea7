# ------------------------------------------------------------------------------
# heads.py     Poly contact heads in the gate-contact row
# ------------------------------------------------------------------------------
"""Placement of the poly heads in the single gate-contact row.

A group is the set of poly lines of one device. Its lines are joined by a
horizontal bar in the row and carry one head, which may sit anywhere along
the bar or on a short jog past either outer line. Because the bar of one
group cannot cross another group's line, the groups follow each other from
left to right and so do their heads.
"""

import math
from fractions import Fraction

from prelix import template as t

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

JOG_MAX = 0.30                 # longest jog past an outer line, not in template.py

# integer units of 0.1 nm, so the rule checks are exact
_SCALE = 10000
_GRID  = round(t.DBU * _SCALE)
_PITCH = round(t.HEAD_PITCH_MIN * _SCALE)
_CLEAR = round(t.HEAD_TO_POLY_MIN * _SCALE)
_JOG   = round(JOG_MAX * _SCALE)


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
        self.mean = Fraction(sum(xs), len(xs))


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


def _ranks(groups):
    names = [group.name for group in groups]
    try:
        ordered = sorted(names)
    except TypeError:
        ordered = sorted(names, key=repr)
    return {name: index for index, name in enumerate(ordered)}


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
# Placement
# ------------------------------------------------------------------------------


def _forbidden(blocked, bounds):
    """Test for head centres that the li1 or the cell edges rule out."""
    reach = round((t.LICON_SIZE / 2 + t.LI1_SPACE) * _SCALE)
    spans = []
    for item in blocked or ():
        try:
            x0, x1 = (round(value * _SCALE) for value in item)
        except (TypeError, ValueError):
            raise ValueError(f"blocked span {item!r} is not an (x0, x1) pair") from None
        if x1 < x0:
            raise ValueError(f"blocked span {item!r} is reversed")
        spans.append((x0 - reach, x1 + reach))
    if bounds is None:
        low, high = None, None
    else:
        low, high = (round(value * _SCALE) for value in bounds)

    def test(head):
        if low is not None and not low <= head <= high:
            return True
        return any(start < head < end for start, end in spans)
    return test


def place_heads(lines, blocked=(), bounds=None):
    """Place one head for every group of poly lines.

    LINES holds (x_centre, group) pairs in any order. BLOCKED lists the
    x spans of li1 that crosses the gate-contact row (signal straps), which a
    head's li1 must clear by LI1_SPACE. BOUNDS is the (least, greatest) head
    centre that keeps the head inside the cell. The result maps every
    group to its head centre, snapped to the 0.005 um grid. A head keeps
    HEAD_PITCH_MIN to every other head and HEAD_TO_POLY_MIN to the lines of
    other groups, and lies no further than JOG_MAX past its group's outer
    lines. HeadPlacementError is raised when no such placement exists.

    The placement with the least total distance of the heads from their
    group means is taken, then the least sum of squared distances. Remaining
    ties keep the head of the group that sorts first by name nearest its
    mean, and then favour heads near the middle of all lines. Neither rule
    depends on direction, so a mirrored row gets mirrored heads.
    """
    points, groups = _parse(lines)
    _check_fit(groups)
    forbidden = _forbidden(blocked, bounds)

    ranks = _ranks(groups)
    count = len(groups)
    middle = Fraction(points[0][0] + points[-1][0], 2)

    def cost(group, head):
        offset = head - group.mean
        vector = [0] * (2 + 3 * count)
        vector[0] = abs(offset)
        vector[1] = offset * offset
        rank = ranks[group.name]
        vector[2 + rank] = abs(offset)
        vector[2 + count + rank] = abs(head - middle)
        vector[2 + 2 * count + rank] = head
        return vector

    def add(first, second):
        return tuple(a + b for a, b in zip(first, second))

    # best total per head position, group by group
    layers = []
    previous = None
    for index, group in enumerate(groups):
        low, high, _, _ = _window(groups, index)
        layer = []
        pointer = 0
        running = None
        for head in range(low, high + 1, _GRID):
            if forbidden(head):
                continue
            own = cost(group, head)
            if previous is None:
                layer.append((tuple(own), head, None))
                continue
            while pointer < len(previous) and previous[pointer][1] <= head - _PITCH:
                if running is None or previous[pointer][0] < previous[running][0]:
                    running = pointer
                pointer += 1
            if running is not None:
                layer.append((add(previous[running][0], own), head, running))
        if not layer:
            raise HeadPlacementError(
                group.name, group.name, None,
                f"no room for the head of {group.name!r} clear of the li1 straps "
                f"and the cell edges")
        layers.append(layer)
        previous = layer

    # walk back from the best last head
    choice = min(range(len(previous)), key=lambda k: previous[k][0])
    heads = {}
    for index in range(count - 1, -1, -1):
        _, head, back = layers[index][choice]
        heads[groups[index].name] = _um(head)
        choice = back
    return {group.name: heads[group.name] for group in groups}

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
