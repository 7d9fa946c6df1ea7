# ------------------------------------------------------------------------------
# netlist.py     Port order of an extracted cell netlist
# ------------------------------------------------------------------------------

import pathlib

from prelix.char import CharError


def _lines(path, cell):
    """Lines of PATH with continuations joined."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{cell}: no netlist {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _body(path, cell):
    """The .subckt line of CELL and the lines up to its .ends."""
    lines = _lines(path, cell)
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return lines[start:end]
            raise CharError(f"{cell}: {path} has no .ends for {cell}")
    raise CharError(f"{cell}: {path} has no .subckt {cell}")


def ports(path, cell):
    """Ports of CELL in the order of its .subckt line in PATH."""
    fields = _body(path, cell)[0].split()
    names = [field for field in fields[2:] if "=" not in field]
    if not names:
        raise CharError(f"{cell}: {path} has a .subckt line with no ports")
    return names


def devices(path, cell):
    """Transistors of CELL; the extracted devices are X or M instances."""
    return sum(1 for line in _body(path, cell)[1:] if line[:1].lower() in ("x", "m"))


def check_ports(names, logic, path):
    """The netlist's ports must be exactly the cell's pins and supplies."""
    wanted = set(logic.inputs) | set(logic.outputs) | set(logic.supplies)
    if set(names) != wanted or len(names) != len(wanted):
        raise CharError(f"{logic.name}: {path} has ports {' '.join(names)}, "
                        f"the cell's pins are {' '.join(sorted(wanted))}")
