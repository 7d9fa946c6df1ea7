# ------------------------------------------------------------------------------
# netlist.py     Port order of an extracted cell netlist
# ------------------------------------------------------------------------------

import pathlib

from prelix.char import CharError
from prelix.stick import read


def _subcircuit(path, cell):
    """Ports and body statements of CELL in the netlist at PATH."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CharError(f"{cell}: no netlist {path}: {error}") from error
    try:
        return read.subcircuit(read.logical_lines(text), cell)
    except read.NetlistError as error:
        raise CharError(f"{cell}: {path}: {error}") from error


def ports(path, cell):
    """Ports of CELL in the order of its .subckt line in PATH."""
    names = _subcircuit(path, cell)[0]
    if not names:
        raise CharError(f"{cell}: {path} has a .subckt line with no ports")
    return names


def devices(path, cell):
    """Transistors of CELL; the extracted devices are X or M instances."""
    return sum(1 for line in _subcircuit(path, cell)[1] if line[:1].lower() in ("x", "m"))


def check_ports(names, logic, path):
    """The netlist's ports must be exactly the cell's pins and supplies."""
    wanted = set(logic.inputs) | set(logic.outputs) | set(logic.supplies)
    if set(names) != wanted or len(names) != len(wanted):
        raise CharError(f"{logic.name}: {path} has ports {' '.join(names)}, "
                        f"the cell's pins are {' '.join(sorted(wanted))}")
