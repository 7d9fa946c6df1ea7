# ------------------------------------------------------------------------------
# crosscheck.py     A lone-cell .meas deck against the record
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from prelix import logic as logic_module
from prelix import tools
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import netlist as netlist_module
from prelix.char import record as record_module
from prelix.char.corner import number

TOLERANCE = 0.02

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Kept apart from the characteriser's own timing on purpose: one cell, one
# edge each way, and a step far finer than the batch deck's.
EDGE_NS     = 0.2
WINDOW_NS   = 20.0
MAX_STEP_NS = 0.0005

DECK = "crosscheck.sp"
LOG = "ngspice.log"

MEASURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
FAILED = re.compile(r"^.*(failed!|error:).*$", re.IGNORECASE | re.MULTILINE)


def measure_name(arc, table, side):
    return f"{arc['related']}_{arc['pin']}_{table}_s{side}".lower()


def deck_text(record, ports, netlist, corner, header, slew_ns, load_pf):
    """Title, models, one instance per arc and side state, and .meas lines."""
    logic = logic_module.cell(record["cell"])
    vdd = corner.vdd
    ramp = slew_ns / record_module.SLEW_SHARE * 1e-9
    rise = EDGE_NS * 1e-9
    fall = (EDGE_NS + WINDOW_NS) * 1e-9
    stop = (EDGE_NS + 2 * WINDOW_NS) * 1e-9
    half, low, high = number(0.5 * vdd), number(0.2 * vdd), number(0.8 * vdd)

    lines = [f"* {record['cell']} cross-check at corner {corner.name}, "
             f"slew {slew_ns} ns, load {load_pf} pF",
             header.rstrip(),
             f".include {pathlib.Path(netlist).resolve()}",
             f"vdd vdd 0 {number(vdd)}",
             f"vin in 0 pwl(0 0 {number(rise)} 0 {number(rise + ramp)} {number(vdd)} "
             f"{number(fall)} {number(vdd)} {number(fall + ramp)} 0)"]

    measures = []
    unit = 0
    for arc in record["arcs"]:
        for side_index, side in enumerate(arc["side_states"]):
            nodes = []
            for port in ports:
                if port == arc["related"]:
                    nodes.append("in")
                elif port in logic.inputs:
                    nodes.append("vdd" if side[port] else "0")
                elif port in logic.outputs:
                    nodes.append(f"y{unit}_{port.lower()}")
                elif port in ("VPWR", "VPB"):
                    nodes.append("vdd")
                else:
                    nodes.append("0")
            out = f"v(y{unit}_{arc['pin'].lower()})"
            lines += [f"x{unit} {' '.join(nodes)} {record['cell']}",
                      f"cl{unit} y{unit}_{arc['pin'].lower()} 0 {number(load_pf)}p"]

            positive = logic.value(arc["pin"], {**side, arc["related"]: 1}) == 1
            for input_edge in ("rise", "fall"):
                edge = input_edge if positive else ("fall" if input_edge == "rise" else "rise")
                delay = f"cell_{edge}"
                transition = f"{edge}_transition"
                first, second = (low, high) if edge == "rise" else (high, low)
                measures += [
                    f".meas tran {measure_name(arc, delay, side_index)} "
                    f"trig v(in) val={half} {input_edge}=1 targ {out} val={half} {edge}=1",
                    f".meas tran {measure_name(arc, transition, side_index)} "
                    f"trig {out} val={first} {edge}=1 targ {out} val={second} {edge}=1",
                ]
            unit += 1

    lines += measures
    lines += [f".tran {number(MAX_STEP_NS * 1e-9)} {number(stop)} 0 "
              f"{number(MAX_STEP_NS * 1e-9)}", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def parse_measures(text):
    """Values printed by .meas lines, in s; any failed measure raises."""
    failed = FAILED.search(text)
    if failed:
        raise CharError(f"ngspice: {failed.group(0).strip()}")
    values = {}
    for name, value in MEASURE.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def expected(record, slew_ns, load_pf):
    """The record's delays and transitions at one point, in ns, by measure name."""
    row, column = record_module.grid_index(slew_ns, load_pf)
    wanted = {}
    for arc in record["arcs"]:
        for table in record_module.DELAYS + record_module.TRANSITIONS:
            wanted[(arc["related"], arc["pin"], table, len(arc["side_states"]))] = \
                arc[table][row][column]
    return wanted


def compare(wanted, measured, tolerance=TOLERANCE):
    """Rows of (what, record ns, ngspice ns, error) and whether all agree.

    The ngspice value of an arc is its slowest side state, as in the record.
    """
    rows, agree = [], True
    for (related, pin, table, sides), value in wanted.items():
        names = [f"{related}_{pin}_{table}_s{side}".lower() for side in range(sides)]
        what = f"{related}->{pin} {table}"
        missing = [name for name in names if name not in measured]
        if missing:
            rows.append((what, value, None, None))
            agree = False
            continue
        simulated = max(measured[name] for name in names) * 1e9
        error = abs(value - simulated) / abs(simulated) if simulated else float("inf")
        if not error <= tolerance:
            agree = False
        rows.append((what, value, simulated, error))
    if not rows:
        agree = False
    return rows, agree


def report(rows, tolerance=TOLERANCE):
    lines = [f"{'arc and table':<28} {'record ns':>11} {'ngspice ns':>11} {'error':>8}"]
    for what, value, simulated, error in rows:
        if simulated is None:
            lines.append(f"{what:<28} {value:11.5f} {'missing':>11} {'':>8}  FAIL")
            continue
        verdict = "ok" if error <= tolerance else "FAIL"
        lines.append(f"{what:<28} {value:11.5f} {simulated:11.5f} {error * 100:7.2f}%  {verdict}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(cell, corner, netlists, records, out, slew_ns, load_pf):
    record = record_module.read(pathlib.Path(records) / corner.name / f"{cell}.json")
    if record["cell"] != cell or record["corner"] != corner.name:
        raise CharError(f"record of {record['cell']} at {record['corner']}, "
                        f"not {cell} at {corner.name}")
    if not record["arcs"]:
        raise CharError(f"{cell} has no arcs to cross-check")

    netlist = pathlib.Path(netlists) / f"{cell}.spice"
    ports = netlist_module.ports(netlist, cell)
    header = corner_module.header(corner, tools.kit_root())

    folder = pathlib.Path(out) / corner.name / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(deck_text(record, ports, netlist, corner, header,
                                         slew_ns, load_pf))
    corner_module.write_spiceinit(folder)

    program = shutil.which("ngspice")
    if program is None:
        raise CharError("ngspice is not installed or not on PATH")
    result = subprocess.run([program, "-b", DECK], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        raise CharError(f"ngspice exited {result.returncode}; see {folder / LOG}")

    measured = parse_measures(log)
    return compare(expected(record, slew_ns, load_pf), measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.char.crosscheck",
                                     description="Compare a record with a lone-cell deck.")
    parser.add_argument("--cell", default="prelix__inv_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--slew", type=float, default=record_module.POINT_SLEW_NS,
                        help="input slew in ns, a grid point")
    parser.add_argument("--load", type=float, default=record_module.POINT_LOAD_PF,
                        help="output load in pF, a grid point")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--records", default="build/char")
    parser.add_argument("--out", default="build/char/crosscheck")
    options = parser.parse_args(argv)

    try:
        corner = corner_module.corner(options.corner)
        rows, agree = run(options.cell, corner, options.netlists, options.records,
                          options.out, options.slew, options.load)
    except (CharError, logic_module.LogicError, tools.ToolError) as error:
        sys.exit(f"prelix.char.crosscheck: {error}")

    print(f"{options.cell} at {corner.name}, slew {options.slew} ns, load {options.load} pF")
    print(report(rows))
    if not agree:
        sys.exit(f"prelix.char.crosscheck: the record and ngspice differ by more than "
                 f"{TOLERANCE * 100:.0f}%")
    print("prelix.char.crosscheck: agree")


if __name__ == "__main__":
    main()
