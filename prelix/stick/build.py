# ------------------------------------------------------------------------------
# build.py     Draw cells from schematics into GDS and LEF
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys
import tomllib

from prelix import template as t
from prelix.stick import frame, heads, place, read, route, tap, write
from prelix.stick.shapes import write_gds
from prelix.views import lef

ATTEMPTS     = 64              # placements tried before a cell is given up
EXTRA_SITES  = (0, 1, 2, 3)    # sites added past the least width
QUICK_PASSES = 10              # first router passes of every placement
RETRIES      = 3               # placements of one width routed on to the full count
PER_WIDTH    = 14              # placements tried at one width


class BuildError(RuntimeError):
    """A cell that cannot be drawn."""


def _widths(schematic, attempts):
    """Placements to try as lists of (number, label, extra, shift, strips), one list a width."""
    levels, last, taken = [], None, 0
    for number, (width, label, extra, shift, strips) in enumerate(
            place.sized_attempts(schematic, EXTRA_SITES), 1):
        if taken == attempts:
            break
        if width != last:
            levels.append([])
            last = width
        if len(levels[-1]) < PER_WIDTH:
            levels[-1].append((number, label, extra, shift, strips))
            taken += 1
    return levels


def draw_schematic(schematic, attempts=ATTEMPTS, passes=route.PASSES):
    """Place, route and draw SCHEMATIC; return (layout, report).

    Every placement of one width first gets QUICK_PASSES router passes.
    Most placements that route at all do so within them, and one that cannot
    route costs little. When none of the width routes, the RETRIES placements
    that came closest run on to PASSES before a wider one is tried.
    """
    if not schematic.fingers:
        raise BuildError(f"{schematic.name}: schematic has no devices")
    tried = []

    def finish(item, count):
        number, label, extra, shift, placement, router, heads_of = item
        try:
            routing = route.finish(router, heads_of, count)
            layout = write.draw(placement, routing)
        except (route.RouteError, write.DrawError) as error:
            tried.append(f"{label}, {extra} extra sites, {shift}: {error}")
            return None
        report = (f"{schematic.name}: {placement.width:.2f} um ({t.sites_for(placement.width)} sites), "
                  f"placement {number} ({label}, {shift} shift), {routing.passes} router passes")
        return layout, report

    for level in _widths(schematic, attempts):
        waiting = []
        for number, label, extra, shift, strips in level:
            try:
                placement = place.place(schematic, strips, label, extra, shift)
                router, heads_of = route.start(placement, passes)
            except (place.PlaceError, heads.HeadPlacementError, route.RouteError) as error:
                tried.append(f"{label}, {extra} extra sites, {shift}: {error}")
                continue
            item = (number, label, extra, shift, placement, router, heads_of)
            result = finish(item, QUICK_PASSES)
            if result:
                return result
            if not router.finished and router.least is not None:
                waiting.append((router.least, number, item))

        waiting.sort(key=lambda entry: entry[:2])
        for _, _, item in waiting[:RETRIES]:
            result = finish(item, None)
            if result:
                return result
    raise BuildError(f"{schematic.name}: no placement routed in {len(tried)} attempts; "
                     f"last: {tried[-1] if tried else 'none'}")


def layout_for(cell, family, schematic_path):
    if family == "tap":
        return tap.draw(cell), f"{cell}: tap cell"
    if family == "fill":
        return frame.blank(cell, 1), f"{cell}: filler"
    return draw_schematic(read.read(schematic_path, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.stick.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--sizes", default="cells/sizes.toml")
    parser.add_argument("--schematics", default="build/cells")
    parser.add_argument("--schematic", help="one schematic file for every named cell")
    parser.add_argument("--out", default="build")
    parser.add_argument("--site", action="store_true", help="also write the site LEF")
    options = parser.parse_args(argv)

    try:
        sizes = tomllib.loads(pathlib.Path(options.sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"prelix.stick: cannot read {options.sizes}: {error}")

    out = pathlib.Path(options.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    if options.site:
        (out / "lef" / f"{t.SITE_NAME}.lef").write_text(lef.site_text())

    for cell in options.cells or sorted(sizes):
        if options.schematic:
            family, schematic = None, pathlib.Path(options.schematic)
        elif cell not in sizes:
            sys.exit(f"prelix.stick: {cell} has no entry in {options.sizes}")
        else:
            family = sizes[cell].get("family")
            schematic = pathlib.Path(options.schematics) / f"{cell}.spice"
        try:
            layout, report = layout_for(cell, family, schematic)
        except (read.NetlistError, place.PlaceError, BuildError, ValueError) as error:
            sys.exit(f"prelix.stick: {cell}: {error}")
        write_gds(layout, out / "gds" / f"{cell}.gds")
        (out / "lef" / f"{cell}.lef").write_text(lef.cell_text(layout))
        print(f"prelix.stick: {report}; {layout.width:.2f} x {layout.height:.2f} um "
              f"({layout.area:.4f} um2)", flush=True)


if __name__ == "__main__":
    main()
