# ------------------------------------------------------------------------------
# estimate.py     Cell width in sites, placed but not routed
# ------------------------------------------------------------------------------
"""Least placed width of a cell, from the same stages as the build.

The router is not run, so the estimate is a lower bound. The drawn cell is
wider when no placement of the least width routes. The exact order search
takes about a minute on a cell of 22 fingers and grows with every finger,
so a larger cell is placed with one finger a device and every further
column added at the shared pitch, which is again a lower bound.
"""

import argparse
import pathlib
import sys
from dataclasses import dataclass, replace

from prelix import template as t
from prelix.stick import place, read


# fingers past which the exact order search is not run
SEARCH_FINGERS = 24


@dataclass(frozen=True)
class Estimate:
    cell: str
    n_columns: int
    p_columns: int
    width: float
    sites: int
    bound: bool = False

    def line(self):
        text = (f"{self.cell}: {self.n_columns} N columns, {self.p_columns} P columns, "
                f"{self.width:.2f} um, {self.sites} sites")
        if self.bound:
            text += (" at least (placed with one finger a device, each further column at "
                     f"{t.SHARED_PITCH:.2f} um)")
        return text


def columns(fingers):
    """(N, P, distinct) columns of FINGERS before ordering.

    An N and a P device on one gate net and of one length share their
    columns, as an inverter's do, so such a pair takes the larger count.
    """
    counts = {}
    for finger in fingers:
        key = (finger.gate, round(finger.length, 6), finger.kind)
        counts[key] = counts.get(key, 0) + 1
    n_columns = sum(count for (_, _, kind), count in counts.items() if kind == "n")
    p_columns = sum(count for (_, _, kind), count in counts.items() if kind == "p")
    shared = sum(min(count, counts.get((gate, length, "p"), 0))
                 for (gate, length, kind), count in counts.items() if kind == "n")
    return n_columns, p_columns, n_columns + p_columns - shared


def first_fingers(schematic):
    """SCHEMATIC with one finger a device, the first of each."""
    kept, seen = [], set()
    for finger in schematic.fingers:
        if finger.device not in seen:
            seen.add(finger.device)
            kept.append(finger)
    return replace(schematic, fingers=kept)


def estimate(schematic, limit=SEARCH_FINGERS):
    """Estimate of SCHEMATIC at its narrowest placement."""
    if not schematic.fingers:
        raise place.PlaceError("schematic has no devices")
    if len(schematic.fingers) > limit:
        return bounded(schematic, limit)

    width, label, extra, shift, strips = place.sized_attempts(schematic, (0,))[0]
    placement = place.place(schematic, strips, label, extra, shift)
    placed = list(placement.columns())
    return Estimate(
        cell=schematic.name,
        n_columns=sum(column.n is not None for column in placed),
        p_columns=sum(column.p is not None for column in placed),
        width=width,
        sites=t.sites_for(width),
    )


def bounded(schematic, limit):
    """Lower bound of a cell too large for the exact search."""
    single = first_fingers(schematic)
    if len(single.fingers) > limit:
        raise place.PlaceError(f"{len(single.fingers)} devices, more than the {limit} fingers "
                               f"the exact order search is run on")
    placed = estimate(single, limit)
    n_columns, p_columns, distinct = columns(schematic.fingers)
    added = distinct - columns(single.fingers)[2]
    width = t.snap(placed.width + added * t.SHARED_PITCH)
    return Estimate(schematic.name, n_columns, p_columns, width, t.sites_for(width), bound=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.stick.estimate")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematics", default="build/cells")
    parser.add_argument("--schematic", help="one schematic file for every named cell")
    options = parser.parse_args(argv)

    failed = 0
    for cell in options.cells:
        path = pathlib.Path(options.schematic or pathlib.Path(options.schematics) / f"{cell}.spice")
        try:
            print(estimate(read.read(path, cell)).line(), flush=True)
        except ValueError as error:                 # read, place and head errors alike
            print(f"prelix.stick.estimate: {cell}: {error}", file=sys.stderr, flush=True)
            failed += 1

    if failed:
        sys.exit(f"prelix.stick.estimate: {failed} of {len(options.cells)} cells not estimated")


if __name__ == "__main__":
    main()
