# ------------------------------------------------------------------------------
# build.py     Draw cells from schematics into GDS and LEF
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys
import tomllib

from prelix import template as t
from prelix.stick import draw, euler, frame, netlist, tap
from prelix.stick.shapes import write_gds
from prelix.views import lef

SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}


class BuildError(RuntimeError):
    """A cell that cannot be drawn."""


def strips_for(schematic):
    """Order the fingers of a single-stage schematic along Euler paths."""
    devices = {"n": [], "p": []}
    by_name = {}
    for finger in schematic.fingers:
        devices[finger.kind].append(euler.Device(finger.name, finger.gate, finger.drain, finger.source))
        by_name[finger.name] = finger
    ordered = euler.order_gates(devices["n"], devices["p"])

    strips = []
    for strip in ordered:
        columns, n_nets, p_nets = [], [], []
        for index, column in enumerate(strip):
            n = by_name[column.n.name] if column.n is not None else None
            p = by_name[column.p.name] if column.p is not None else None
            columns.append(draw.Column(column.gate, n, p))
            if index == 0:
                n_nets.append(column.n_left)
                p_nets.append(column.p_left)
            n_nets.append(column.n_right)
            p_nets.append(column.p_right)
        strips.append(draw.Strip(columns, n_nets, p_nets))
    return strips


def layout_for(cell, family, schematic_path):
    if family == "tap":
        return tap.draw(cell)
    if family == "fill":
        return frame.blank(cell, 1)
    schematic = netlist.read(schematic_path, cell)
    if not schematic.fingers:
        raise BuildError(f"{cell}: schematic has no devices")
    gates = {finger.gate for finger in schematic.fingers}
    diffusion = {net for finger in schematic.fingers for net in (finger.drain, finger.source)}
    ports = set(schematic.ports) - SUPPLIES
    inputs = {net for net in ports if net in gates and net not in diffusion}
    outputs = {net for net in ports if net in diffusion}
    return draw.draw_cell(cell, strips_for(schematic), ports, inputs, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.stick.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--sizes", default="cells/sizes.toml")
    parser.add_argument("--schematics", default="build/cells")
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
        if cell not in sizes:
            sys.exit(f"prelix.stick: {cell} has no entry in {options.sizes}")
        schematic = pathlib.Path(options.schematics) / f"{cell}.spice"
        try:
            layout = layout_for(cell, sizes[cell].get("family"), schematic)
        except (netlist.NetlistError, draw.DrawError, BuildError, ValueError) as error:
            sys.exit(f"prelix.stick: {cell}: {error}")
        write_gds(layout, out / "gds" / f"{cell}.gds")
        (out / "lef" / f"{cell}.lef").write_text(lef.cell_text(layout))
        print(f"prelix.stick: {cell} {layout.width:.2f} x {layout.height:.2f} um "
              f"({layout.area:.4f} um2)")


if __name__ == "__main__":
    main()
