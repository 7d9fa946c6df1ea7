# ------------------------------------------------------------------------------
# estimate.py     Cell width in sites, placed but not routed
# ------------------------------------------------------------------------------
"""Least placed width of a cell, from the same stages as the build.

The router is not run, so the estimate is a lower bound. The drawn cell is
wider when no placement of the least width routes. The exact order search
takes about a minute on each dynamic cell.
"""

import argparse
import pathlib
import sys
from dataclasses import dataclass

from prelix import template as t
from prelix.stick import place, read


@dataclass(frozen=True)
class Estimate:
    cell: str
    n_columns: int
    p_columns: int
    width: float
    sites: int

    def line(self):
        return (f"{self.cell}: {self.n_columns} N columns, {self.p_columns} P columns, "
                f"{self.width:.2f} um, {self.sites} sites")


def estimate(schematic):
    """Estimate of SCHEMATIC at its narrowest placement."""
    if not schematic.fingers:
        raise place.PlaceError("schematic has no devices")

    width, label, extra, shift, strips = place.sized_attempts(schematic, (0,))[0]
    placement = place.place(schematic, strips, label, extra, shift)
    columns = list(placement.columns())
    return Estimate(
        cell=schematic.name,
        n_columns=sum(column.n is not None for column in columns),
        p_columns=sum(column.p is not None for column in columns),
        width=width,
        sites=t.sites_for(width),
    )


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
