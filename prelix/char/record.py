# ------------------------------------------------------------------------------
# record.py     Characterisation record: tables, reduction, checks
# ------------------------------------------------------------------------------

import json
import math
import pathlib
import re

from prelix.char import CharError

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS_PF = (0.0005, 0.002, 0.01, 0.025, 0.05)

# The 20% to 80% slew is 0.6 of the full-swing ramp.
SLEW_SHARE = 0.6

# pin capacitance and the delay bench's point
POINT_SLEW_NS = 0.05
POINT_LOAD_PF = 0.01

DELAYS      = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
ENERGIES    = ("rise_energy_pj", "fall_energy_pj")
TABLES      = DELAYS + TRANSITIONS + ENERGIES

TOP_KEYS         = ("cell", "corner", "process", "vdd", "temp", "netlist", "slews_ns",
                    "loads_pf", "inputs", "outputs", "arcs", "leakage", "cell_leakage_nw")
ARC_KEYS         = ("related", "pin", "sense", "side_states") + TABLES
CAPACITANCE_KEYS = ("rise_capacitance_pf", "fall_capacitance_pf")
SENSES           = ("positive_unate", "negative_unate", "non_unate")


class RecordError(CharError):
    """A record that is incomplete or holds an impossible value."""


# ------------------------------------------------------------------------------
# Worst-case reduction
# ------------------------------------------------------------------------------

def worst(tables, what="table"):
    """Entry-by-entry largest of equally shaped 5 x 5 tables."""
    tables = list(tables)
    if not tables:
        raise CharError(f"{what}: nothing to reduce")
    for table in tables:
        _table(table, what)
    return [[max(table[row][column] for table in tables) for column in range(len(LOADS_PF))]
            for row in range(len(SLEWS_NS))]


def worst_arc(arcs, slew_ns=POINT_SLEW_NS, load_pf=POINT_LOAD_PF):
    """Largest delay over every arc and both edges at one grid point.

    Returns the delay, the arc's related pin and output, and the table name.
    """
    row, column = grid_index(slew_ns, load_pf)
    found = None
    for arc in arcs:
        for name in DELAYS:
            value = arc[name][row][column]
            if found is None or value > found[0]:
                found = (value, arc["related"], arc["pin"], name)
    if found is None:
        raise CharError("no arcs to take the worst delay of")
    return found


def grid_index(slew_ns, load_pf):
    try:
        return SLEWS_NS.index(slew_ns), LOADS_PF.index(load_pf)
    except ValueError as error:
        raise CharError(f"({slew_ns} ns, {load_pf} pF) is not a grid point") from error


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(value, what):
    """VALUE as a float; anything but a finite number raises RecordError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{what}: {value!r} is not a finite number (NaN and infinity "
                          f"are not finite)")
    return float(value)


def check_keys(entry, keys, what):
    if not isinstance(entry, dict):
        raise RecordError(f"{what}: not a table")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise RecordError(f"{what}: missing {', '.join(missing)}")


def _grid(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise RecordError(f"{what}: index needs a list of at least two values")
    values = [_number(value, what) for value in values]
    if values[0] <= 0:
        raise RecordError(f"{what}: index starts at {values[0]}, not above zero")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise RecordError(f"{what}: index {values} is not ascending")
    return values


def _table(values, what, rows=len(SLEWS_NS), columns=len(LOADS_PF), allow_negative=True):
    shape = f"{what}: table needs {rows} rows of {columns} values a row"
    if not isinstance(values, list) or len(values) != rows:
        raise RecordError(shape)
    for row in values:
        if not isinstance(row, list) or len(row) != columns:
            raise RecordError(shape)
        for value in row:
            _number(value, what)
            if not allow_negative and value < 0:
                raise RecordError(f"{what}: negative value {value}")


def _delays(values, what, slews, columns):
    """A delay may be negative, but the output cannot cross before the input moves."""
    _table(values, what, len(slews), columns)
    for slew, row in zip(slews, values):
        for value in row:
            if value <= -0.5 * slew / SLEW_SHARE:
                raise RecordError(f"{what}: delay {value} ns at slew {slew} ns is earlier "
                                  f"than the input edge")


def check_header(record):
    """Keys, corner values, index grid and pin tables of RECORD."""
    check_keys(record, TOP_KEYS, "record")
    cell = record["cell"]
    for key in ("vdd", "temp", "cell_leakage_nw"):
        _number(record[key], f"{cell} {key}")
    _grid(record["slews_ns"], f"{cell} slews_ns")
    _grid(record["loads_pf"], f"{cell} loads_pf")
    for key in ("inputs", "outputs"):
        if not isinstance(record[key], dict):
            raise RecordError(f"{cell} {key}: not a table")
    for key in ("arcs", "leakage"):
        if not isinstance(record[key], list):
            raise RecordError(f"{cell} {key}: not a list")


def check_body(record):
    """Capacitances, arc tables and leakage of a RECORD that passed check_header."""
    cell, inputs, outputs = record["cell"], record["inputs"], record["outputs"]
    slews, columns = record["slews_ns"], len(record["loads_pf"])

    for pin, entry in inputs.items():
        check_keys(entry, CAPACITANCE_KEYS, f"{cell} input {pin}")
        for key in CAPACITANCE_KEYS:
            value = _number(entry[key], f"{cell} {pin} {key}")
            if value <= 0:
                raise RecordError(f"{cell} {pin} {key}: {value} pF is not positive "
                                  f"(a pin capacitance is above zero)")

    for arc in record["arcs"]:
        check_keys(arc, ARC_KEYS, f"{cell} arc")
        what = f"{cell} arc {arc['related']}->{arc['pin']}"
        if (not isinstance(arc["related"], str) or not isinstance(arc["pin"], str)
                or arc["related"] not in inputs or arc["pin"] not in outputs):
            raise RecordError(f"{what}: no such arc among the record's pins")
        if arc["sense"] not in SENSES:
            raise RecordError(f"{what}: sense {arc['sense']!r}")
        if not isinstance(arc["side_states"], list) or not arc["side_states"]:
            raise RecordError(f"{what}: side_states {arc['side_states']!r} is not a "
                              f"non-empty list")
        for name in DELAYS:
            _delays(arc[name], f"{what} {name}", slews, columns)
        for name in TRANSITIONS:
            _table(arc[name], f"{what} {name}", len(slews), columns, allow_negative=False)
        for name in ENERGIES:
            _table(arc[name], f"{what} {name}", len(slews), columns)

    leakage = record["leakage"]
    for entry in leakage:
        check_keys(entry, ("when", "value_nw"), f"{cell} leakage")
        if not isinstance(entry["when"], str):
            raise RecordError(f"{cell}: leakage when {entry['when']!r} is not a string")
        _number(entry["value_nw"], f"{cell} leakage {entry['when']!r}")
    states = 2 ** len(inputs)
    if len(leakage) != states:
        raise RecordError(f"{cell}: {len(leakage)} leakage states for {len(inputs)} inputs, "
                          f"not one entry for each of the {states} input states")
    total = record["cell_leakage_nw"]
    mean = sum(entry["value_nw"] for entry in leakage) / states
    if not math.isclose(total, mean, rel_tol=1e-3, abs_tol=1e-9):
        raise RecordError(f"{cell}: cell_leakage_nw {total} is not the mean {mean:.6g}")


def check(record):
    """Raise RecordError unless RECORD is complete and sound on its own grid."""
    check_header(record)
    check_body(record)
    return record


def validate(record):
    """Raise RecordError unless RECORD is sound and on the library grid."""
    check(record)
    cell = record["cell"]
    if list(record["slews_ns"]) != list(SLEWS_NS) or list(record["loads_pf"]) != list(LOADS_PF):
        raise RecordError(f"{cell}: grid differs from the library grid")

    # A transition of exactly zero comes from a failed measure, so none is written.
    for arc in record["arcs"]:
        for name in TRANSITIONS:
            if any(value == 0 for row in arc[name] for value in row):
                raise RecordError(f"{cell} arc {arc['related']}->{arc['pin']} {name}: "
                                  f"zero transition")
    return record


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

NUMBER_LIST = re.compile(r"\[\s*(-?[0-9][^\[\]{}\"]*?)\s*\]")


def text(record):
    """JSON of RECORD with every list of numbers on one line."""
    return NUMBER_LIST.sub(lambda match: "[" + ", ".join(
        part.strip() for part in match.group(1).split(",")) + "]",
        json.dumps(record, indent=1)) + "\n"


def write(path, record):
    validate(record)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(record))
    return path


def load(path):
    """Unchecked contents of a record file."""
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def read(path):
    return validate(load(path))
