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

TOP_KEYS = ("cell", "corner", "process", "vdd", "temp", "netlist", "slews_ns", "loads_pf",
            "inputs", "outputs", "arcs", "leakage", "cell_leakage_nw")
ARC_KEYS = ("related", "pin", "sense", "side_states") + TABLES
SENSES   = ("positive_unate", "negative_unate", "non_unate")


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
        _check_table(table, what, allow_negative=True)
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

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{what}: {value!r} is not a finite number")
    return value


def _check_table(table, what, allow_negative=False):
    if not isinstance(table, list) or len(table) != len(SLEWS_NS):
        raise RecordError(f"{what}: expected {len(SLEWS_NS)} rows")
    for row in table:
        if not isinstance(row, list) or len(row) != len(LOADS_PF):
            raise RecordError(f"{what}: expected {len(LOADS_PF)} values a row")
        for value in row:
            _finite(value, what)
            if not allow_negative and value < 0:
                raise RecordError(f"{what}: negative value {value}")


def _check_delays(table, what):
    """A delay may be negative, but the output cannot cross before the input moves."""
    _check_table(table, what, allow_negative=True)
    for slew, row in zip(SLEWS_NS, table):
        for value in row:
            if value <= -0.5 * slew / SLEW_SHARE:
                raise RecordError(f"{what}: delay {value} ns at slew {slew} ns is earlier "
                                  f"than the input edge")


def _keys(entry, keys, what):
    if not isinstance(entry, dict):
        raise RecordError(f"{what}: not a table")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise RecordError(f"{what}: missing {', '.join(missing)}")


def validate(record):
    """Raise RecordError unless RECORD is complete and sound."""
    _keys(record, TOP_KEYS, "record")
    cell = record["cell"]
    for key in ("vdd", "temp", "cell_leakage_nw"):
        _finite(record[key], f"{cell} {key}")
    if list(record["slews_ns"]) != list(SLEWS_NS) or list(record["loads_pf"]) != list(LOADS_PF):
        raise RecordError(f"{cell}: grid differs from the library grid")

    for pin, entry in record["inputs"].items():
        _keys(entry, ("rise_capacitance_pf", "fall_capacitance_pf"), f"{cell} input {pin}")
        for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
            if _finite(entry[key], f"{cell} {pin} {key}") <= 0:
                raise RecordError(f"{cell} {pin} {key}: not positive")

    if not isinstance(record["outputs"], dict):
        raise RecordError(f"{cell} outputs: not a table")

    for arc in record["arcs"]:
        _keys(arc, ARC_KEYS, f"{cell} arc")
        what = f"{cell} arc {arc['related']}->{arc['pin']}"
        if arc["related"] not in record["inputs"] or arc["pin"] not in record["outputs"]:
            raise RecordError(f"{what}: pins not in the record")
        if arc["sense"] not in SENSES:
            raise RecordError(f"{what}: sense {arc['sense']!r}")
        if not arc["side_states"]:
            raise RecordError(f"{what}: no side states")
        for name in DELAYS:
            _check_delays(arc[name], f"{what} {name}")
        for name in TRANSITIONS:
            _check_table(arc[name], f"{what} {name}")
            if any(value == 0 for row in arc[name] for value in row):
                raise RecordError(f"{what} {name}: zero transition")
        for name in ENERGIES:
            _check_table(arc[name], f"{what} {name}", allow_negative=True)

    if not record["leakage"]:
        raise RecordError(f"{cell}: no leakage states")
    for entry in record["leakage"]:
        _keys(entry, ("when", "value_nw"), f"{cell} leakage")
        _finite(entry["value_nw"], f"{cell} leakage {entry['when']!r}")
    if len(record["leakage"]) != 2 ** len(record["inputs"]):
        raise RecordError(f"{cell}: {len(record['leakage'])} leakage states for "
                          f"{len(record['inputs'])} inputs")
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


def read(path):
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    return validate(record)
