# ------------------------------------------------------------------------------
# block.py     Inputs, platform and function checks of the block
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

from prelix import template as t
from prelix.tools import ToolError, require
from prelix.views import lef

COMMAND          = "python -m prelix.block"
PREFIX           = "block"
BUILD            = pathlib.Path("build")
TOLERANCE        = 0.001       # 1 nm, in um
TAP_CELL         = "prelix__tap_1"
TAP_DISTANCE_MAX = 14.0        # um, latch-up distance 15 um from the tap contact
TIME_LIMIT       = 120         # seconds a tool run; running over fails the check

# make_tracks options held to the template grid, by layer
TRACKS = {
    "li1":  {"-x_offset": ("TRACK_OFFSET_X", t.TRACK_OFFSET_X),
             "-x_pitch":  ("TRACK_PITCH_X", t.TRACK_PITCH_X),
             "-y_offset": ("TRACK_OFFSET_Y", t.TRACK_OFFSET_Y),
             "-y_pitch":  ("TRACK_PITCH_Y", t.TRACK_PITCH_Y)},
    "met1": {"-y_offset": ("TRACK_OFFSET_Y", t.TRACK_OFFSET_Y),
             "-y_pitch":  ("TRACK_PITCH_Y", t.TRACK_PITCH_Y)},
    "met2": {"-x_offset": ("TRACK_OFFSET_X", t.TRACK_OFFSET_X),
             "-x_pitch":  ("TRACK_PITCH_X", t.TRACK_PITCH_X)},
}
TRACK_OPTIONS = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")

# block ports and the values they must take
WIDTH     = 4
VECTORS   = 2 ** (2 * WIDTH)
SETTLE_NS = 20
SHOWN     = 5                  # mismatches printed
OUTPUTS   = ("gt", "eq", "lt", "ge", "id")
IDENTITY  = "10"

VERILOG_KEYWORDS = {
    "input", "output", "inout", "wire", "reg", "logic", "tri", "supply0", "supply1",
    "assign", "parameter", "localparam", "genvar", "integer", "always", "initial",
    "function", "task", "generate", "begin", "end", "specify", "defparam",
}


class BlockError(Exception):
    pass


def _close(value, reference):
    """True when VALUE lies less than 1 nm from REFERENCE.

    The difference is rounded to 1 pm first, so 2.041 against 2.04 counts as
    1 nm off and fails instead of passing on a float remainder."""
    return round(abs(value - reference), 6) < TOLERANCE


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def _read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError:
        return None


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

MODULE = re.compile(r"\bmodule\s+([A-Za-z_]\w*)(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(r"([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*"
                      r"(?:\[[^\]]*\]\s*)?\(", re.S)


def strip_verilog_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def netlist_instances(text, source="netlist"):
    """Module name and the (cell, instance) pairs of a one-module netlist."""
    text = strip_verilog_comments(text)
    modules = MODULE.findall(text)
    if not modules:
        if re.search(r"\bmodule\b", text):
            raise BlockError(f"{source}: module without endmodule")
        raise BlockError(f"{source}: no module")
    if len(modules) > 1:
        names = ", ".join(name for name, _ in modules)
        raise BlockError(f"{source}: {len(modules)} modules ({names}), one is expected")

    name, body = modules[0]
    statements = body.split(";")[1:]
    instances = []
    for statement in statements:
        match = INSTANCE.match(statement.strip())
        if match and match.group(1) not in VERILOG_KEYWORDS:
            instances.append((match.group(1), match.group(2)))
    if not instances:
        raise BlockError(f"{source}: module {name} has no cell instance")
    return name, instances


def read_netlist(path):
    text = _read(path)
    if text is None:
        raise BlockError(f"no netlist {path}")
    return netlist_instances(text, str(path))


# ------------------------------------------------------------------------------
# Cell views
# ------------------------------------------------------------------------------

def strip_lef_comments(text):
    return re.sub(r"#[^\n]*", "", text)


def lef_has_macro(text, cell):
    pattern = rf"^\s*MACRO\s+{re.escape(cell)}\s*$"
    return re.search(pattern, strip_lef_comments(text), re.M) is not None


def liberty_cells(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return set(re.findall(r"\bcell\s*\(\s*\"?\s*([^\s\"()]+)\s*\"?\s*\)", text))


def input_faults(netlist, lef_dir, liberty, gds, extra_cells=()):
    """Lines naming every view missing for a cell of NETLIST or EXTRA_CELLS."""
    lef_dir, gds = pathlib.Path(lef_dir), pathlib.Path(gds)
    faults = []
    try:
        _, instances = read_netlist(netlist)
    except BlockError as error:
        return [str(error)], 0

    users = {}
    for cell, _ in instances:
        users.setdefault(cell, f"used by {netlist}")
    for cell in extra_cells:
        users.setdefault(cell, "named by --cell")

    site = lef_dir / f"{t.SITE_NAME}.lef"
    if not site.is_file():
        faults.append(f"no site LEF {site}")

    library_text = _read(liberty)
    if library_text is None:
        faults.append(f"no Liberty file {liberty}")
        library = None
    else:
        library = liberty_cells(library_text)

    for cell, user in users.items():
        path = lef_dir / f"{cell}.lef"
        text = _read(path)
        if text is None:
            faults.append(f"no LEF {path} for cell {cell} {user}")
        elif not lef_has_macro(text, cell):
            faults.append(f"LEF {path} holds no MACRO {cell}")
        if library is not None and cell not in library:
            faults.append(f"no Liberty cell {cell} in {liberty}")
        path = gds / f"{cell}.gds"
        if not path.is_file():
            faults.append(f"no GDS {path} for cell {cell} {user}")
    return faults, len(users)


# ------------------------------------------------------------------------------
# Platform: tracks, variables, site and taps
# ------------------------------------------------------------------------------

def tcl_commands(text):
    """Commands of a Tcl script, continuation lines joined, comments dropped."""
    text = re.sub(r"\\\n", " ", text)
    commands = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line and not line.startswith("#"):
            commands.append((number, line))
    return commands


def parse_tracks(text, source="make_tracks.tcl"):
    """Options of every make_tracks line, by layer, and the lines not read."""
    tracks, faults = {}, []
    for number, line in tcl_commands(text):
        words = line.split()
        if words[0] != "make_tracks":
            continue
        where = f"{source}:{number}"
        if len(words) < 2 or len(words) % 2 != 0:
            faults.append(f"{where}: cannot read {line!r}")
            continue
        layer, options = words[1], {}
        for option, value in zip(words[2::2], words[3::2]):
            try:
                if option not in TRACK_OPTIONS or option in options:
                    raise ValueError(option)
                options[option] = _number(value)
            except ValueError:
                faults.append(f"{where}: cannot read {line!r}")
                break
        else:
            if layer in tracks:
                faults.append(f"{where}: second make_tracks line for {layer}")
            tracks[layer] = options
    return tracks, faults


def track_faults(text, source="make_tracks.tcl"):
    tracks, faults = parse_tracks(text, source)
    for layer, expected in TRACKS.items():
        if layer not in tracks:
            faults.append(f"{source}: no make_tracks line for {layer}")
            continue
        for option, (name, value) in expected.items():
            found = tracks[layer].get(option)
            if found is None:
                faults.append(f"{source}: {layer} has no {option}")
            elif not _close(found, value):
                faults.append(f"{source}: {layer} {option} is {found:g}, "
                              f"the template's {name} is {value:g}")
    return faults


def make_variables(text):
    """Last value given to each variable of a makefile fragment."""
    text = re.sub(r"\\\n", " ", text)
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(?:export\s+)?([A-Za-z_]\w*)\s*(\?=|:=|=)\s*(.*?)\s*$", line)
        if not match or line.lstrip().startswith("#"):
            continue
        name, operator, value = match.groups()
        if operator == "?=" and name in found:
            continue
        found[name] = value
    return found


def config_faults(text, source="config.mk"):
    variables = make_variables(text)
    faults = []
    for name, expected in (("PLACE_SITE", t.SITE_NAME), ("TAP_CELL_NAME", TAP_CELL)):
        value = variables.get(name)
        if value is None:
            faults.append(f"{source}: {name} is not set")
        elif value != expected:
            faults.append(f"{source}: {name} is {value!r}, expected {expected!r}")
    return faults


def site_faults(text, source="site LEF"):
    """Faults of the site LEF against the template's site."""
    body = strip_lef_comments(text)
    match = re.search(rf"^\s*SITE\s+{re.escape(t.SITE_NAME)}\s*$(.*?)^\s*END\s+"
                      rf"{re.escape(t.SITE_NAME)}\s*$", body, re.M | re.S)
    if not match:
        return [f"{source}: no SITE {t.SITE_NAME} ... END {t.SITE_NAME}"]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        return [f"{source}: SITE {t.SITE_NAME} has no SIZE"]
    try:
        width, height = _number(size.group(1)), _number(size.group(2))
    except ValueError:
        return [f"{source}: cannot read {size.group(0).strip()!r}"]
    if _close(width, t.SITE_WIDTH) and _close(height, t.CELL_HEIGHT):
        return []
    return [f"{source}: SITE {t.SITE_NAME} is {width:g} by {height:g}, "
            f"the template's is {t.SITE_WIDTH:g} by {t.CELL_HEIGHT:g}"]


def tap_faults(text, source="tapcell.tcl"):
    text = re.sub(r"\\\n", " ", text)
    text = "\n".join(line for line in text.splitlines() if not line.strip().startswith("#"))
    values = re.findall(r"(?<!\S)-distance(?:\s+(\S+))?", text)
    if not values:
        return [f"{source}: no -distance"]
    faults = []
    for value in values:
        try:
            distance = _number(value)
        except ValueError:
            faults.append(f"{source}: cannot read -distance {value!r}")
            continue
        if distance <= 0:
            faults.append(f"{source}: tap distance {distance:g} um is not positive")
        elif round(distance - TAP_DISTANCE_MAX, 6) >= TOLERANCE:
            faults.append(f"{source}: tap distance {distance:g} um is over "
                          f"{TAP_DISTANCE_MAX:g} um")
    return faults


# ------------------------------------------------------------------------------
# Platform: cell abstracts
# ------------------------------------------------------------------------------

def cell_lef_faults(text, source="cell LEF"):
    """Faults of every MACRO in a cell LEF against the site and row height."""
    body = strip_lef_comments(text)
    names = re.findall(r"^\s*MACRO\s+(\S+)\s*$", body, re.M)
    if not names:
        return [f"{source}: no MACRO"]
    faults = []
    for name in names:
        match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+"
                          rf"{re.escape(name)}\s*$", body, re.M | re.S)
        if not match:
            faults.append(f"{source}: MACRO {name} has no END {name}")
            continue
        macro = match.group(1)

        sites = re.findall(r"^\s*SITE\s+(\S+)\s*;", macro, re.M)
        if not sites:
            faults.append(f"{source}: MACRO {name} names no SITE")
        for site in sites:
            if site != t.SITE_NAME:
                faults.append(f"{source}: MACRO {name} is on SITE {site}, not {t.SITE_NAME}")

        try:
            width, height = lef.macro_size(body, name, source)
        except lef.LefError as error:
            faults.append(str(error))
            continue
        if not _close(height, t.CELL_HEIGHT):
            faults.append(f"{source}: MACRO {name} is {height:g} um high, "
                          f"not {t.CELL_HEIGHT:g}")
        sites_wide = round(width / t.SITE_WIDTH)
        if sites_wide < 1 or not _close(width, sites_wide * t.SITE_WIDTH):
            faults.append(f"{source}: MACRO {name} is {width:g} um wide, "
                          f"not a whole number of {t.SITE_WIDTH:g} um sites")
    return faults


def platform_faults(platform, lef_dir):
    """Every fault of the platform folder and the LEF folder, and the cell LEF count."""
    platform, lef_dir = pathlib.Path(platform), pathlib.Path(lef_dir)
    faults = []
    for name, check in (("make_tracks.tcl", track_faults), ("config.mk", config_faults),
                        ("tapcell.tcl", tap_faults)):
        path = platform / name
        text = _read(path)
        if text is None:
            faults.append(f"no {path}")
        else:
            faults += check(text, str(path))

    site = lef_dir / f"{t.SITE_NAME}.lef"
    text = _read(site)
    if text is None:
        faults.append(f"no site LEF {site}")
    else:
        faults += site_faults(text, str(site))

    cells = sorted(path for path in lef_dir.glob("*.lef") if path != site)
    if not cells:
        faults.append(f"no cell LEF in {lef_dir}")
    for path in cells:
        faults += cell_lef_faults(path.read_text(errors="replace"), str(path))
    return faults, len(cells)


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def testbench(module):
    """Testbench of MODULE printing its outputs for every pair of a and b."""
    shown = " ".join("%b" for _ in OUTPUTS)
    ports = ", ".join(f".{port}({port})" for port in ("a", "b") + OUTPUTS)
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg  [{WIDTH - 1}:0] a, b;",
        "    wire       gt, eq, lt, ge;",
        "    wire [1:0] id;",
        "    integer    index;",
        f"    {module} dut ({ports});",
        "    initial begin",
        f"        for (index = 0; index < {VECTORS}; index = index + 1) begin",
        "            {a, b} = index;",
        f"            #{SETTLE_NS};",
        f'            $display("vector %0d %0d {shown}", a, b, {", ".join(OUTPUTS)});',
        "        end",
        '        $display("done %0d", index);',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def expected_outputs(a, b):
    return {"gt": str(int(a > b)), "eq": str(int(a == b)), "lt": str(int(a < b)),
            "ge": str(int(a >= b)), "id": IDENTITY}


def simulation_faults(output, source="simulation"):
    """Mismatching vectors and faults of the simulation's printed lines."""
    seen, mismatches, faults = set(), [], []
    finished = False
    for number, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if words[:1] == ["done"]:
            finished = words == ["done", str(VECTORS)]
            if not finished:
                faults.append(f"{source}:{number}: cannot read {line!r}")
            continue
        if words[:1] != ["vector"]:
            continue
        if len(words) != 3 + len(OUTPUTS) or not all(word.isdigit() for word in words[1:3]):
            faults.append(f"{source}:{number}: cannot read {line!r}")
            continue
        a, b = int(words[1]), int(words[2])
        seen.add((a, b))
        found = dict(zip(OUTPUTS, words[3:]))
        wrong = [f"{port} {found[port]} (expected {value})"
                 for port, value in expected_outputs(a, b).items() if found[port] != value]
        if wrong:
            mismatches.append(f"a={a} b={b}: " + ", ".join(wrong))

    if not finished:
        faults.append(f"{source}: no final line 'done {VECTORS}', the run ended early")
    if len(seen) != VECTORS:
        faults.append(f"{source}: {len(seen)} of {VECTORS} vectors printed")
    return mismatches, faults


def _first_error(result):
    """One line of a failed tool run: its first error line, or its exit code."""
    lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or [f"exit {result.returncode}"])[0]


def simulate(netlist, models, work):
    """Printed output of the block's netlist simulated against the cell models."""
    iverilog, vvp = require("iverilog"), require("vvp")
    module, _ = read_netlist(netlist)
    files = sorted(pathlib.Path(models).glob("prelix__*.v"))
    if not files:
        raise BlockError(f"no cell model prelix__*.v in {models}")

    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "bench.v"
    bench.write_text(testbench(module))
    image = work / "bench.vvp"
    image.unlink(missing_ok=True)

    # specify delays stay on, so the 20 ns settling time is exercised
    compile_command = [iverilog, "-g2012", "-gspecify", "-o", str(image), str(bench),
                       *map(str, files), str(netlist)]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True,
                                  timeout=TIME_LIMIT)
        if compiled.returncode != 0 or not image.is_file():
            raise BlockError(f"iverilog failed on {netlist}: {_first_error(compiled)}")
        result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{error.cmd[0]} ran over {TIME_LIMIT} s") from None
    if result.returncode != 0:
        raise BlockError(f"vvp failed on {netlist}: {_first_error(result)}")
    (work / "bench.log").write_text(result.stdout)
    return result.stdout


def function(netlist, models, work=None):
    """Mismatch lines and faults of the block against the comparator's function."""
    if work is not None:
        output = simulate(netlist, models, work)
    else:
        BUILD.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="block-function-", dir=BUILD) as folder:
            output = simulate(netlist, models, folder)
    return simulation_faults(output, f"simulation of {netlist}")


# ------------------------------------------------------------------------------
# Placement: cell pairs side by side
# ------------------------------------------------------------------------------

COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)\b(.*)$")
LOCATION  = re.compile(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def _text(path):
    text = _read(path)
    if text is None:
        raise BlockError(f"cannot read {path}")
    return text


def lef_widths(folder):
    """Width in um of every MACRO in the LEF files of FOLDER."""
    widths = {}
    for path in sorted(pathlib.Path(folder).glob("*.lef")):
        text = strip_lef_comments(_text(path))
        for name in lef.macro_names(text):
            try:
                widths[name] = lef.macro_size(text, name, str(path))[0]
            except lef.LefError as error:
                raise BlockError(str(error)) from None
    if not widths:
        raise BlockError(f"no MACRO in the LEF files of {folder}")
    return widths


def def_placements(text, source="DEF"):
    """(cell, x, y) in DEF units of every placed component, and the units."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    start = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;", text, re.M)
    end = re.search(r"^\s*END\s+COMPONENTS\b", text, re.M)
    if not (units and start and end) or end.start() < start.end():
        raise BlockError(f"{source}: no UNITS or COMPONENTS section")

    # one component a statement, ended by ';'
    statements = " ".join(text[start.end():end.start()].split()).split(";")
    placements = []
    for statement in (part.strip() for part in statements):
        if not statement:
            continue
        component = COMPONENT.match(statement)
        if not component:
            raise BlockError(f"{source}: cannot read component {statement!r}")
        location = LOCATION.search(component.group(3))
        if not location:
            raise BlockError(f"{source}: component {component.group(1)} is not placed")
        placements.append((component.group(2), int(location.group(1)), int(location.group(2))))
    if len(placements) != int(start.group(1)):
        raise BlockError(f"{source}: {len(placements)} components, "
                         f"COMPONENTS says {start.group(1)}")
    return placements, int(units.group(1))


def abutting_pairs(placements, widths, units):
    """Unordered cell pairs that touch side by side in one row."""
    rows = {}
    for cell, x, y in placements:
        if cell not in widths:
            raise BlockError(f"no LEF width for placed cell {cell}")
        rows.setdefault(y, []).append((x, cell))
    pairs = set()
    for items in rows.values():
        items.sort()
        for (x0, left), (x1, right) in zip(items, items[1:]):
            if x0 + round(widths[left] * units) == x1:
                pairs.add(tuple(sorted((left, right))))
    return pairs


def pair_report(def_path, lef):
    """Lines naming the pairs of LEF cells that abut in DEF_PATH, and those that don't."""
    widths = lef_widths(lef)
    placements, units = def_placements(_text(def_path), str(def_path))
    found = abutting_pairs(placements, widths, units)
    cells = sorted(widths)
    every = {(a, b) for index, a in enumerate(cells) for b in cells[index:]}
    missing = sorted(every - found)
    lines = [f"{len(every & found)} of {len(every)} cell pairs abut side by side in {def_path}"]
    lines += [f"  not side by side: {a} {b}" for a, b in missing]
    return lines, len(every & found), len(every)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _fail(lines):
    for line in lines:
        print(f"{PREFIX}: {line}", file=sys.stderr)
    sys.exit(1)


def run_inputs(arguments):
    faults, count = input_faults(arguments.netlist, arguments.lef, arguments.lib,
                                 arguments.gds, arguments.cell)
    if faults:
        _fail(faults)
    print(f"{PREFIX}: {count} cells of {arguments.netlist} have LEF, Liberty and GDS views")


def run_platform(arguments):
    faults, count = platform_faults(arguments.platform, arguments.lef)
    if faults:
        _fail(faults)
    print(f"{PREFIX}: {arguments.platform} agrees with the template, "
          f"{count} cell LEFs on {t.SITE_NAME}")


def run_function(arguments):
    mismatches, faults = function(arguments.netlist, arguments.models, arguments.work)
    if mismatches or faults:
        lines = [f"{len(mismatches)} of {VECTORS} vectors mismatch"]
        lines += mismatches[:SHOWN] + faults
        _fail(lines)
    print(f"{PREFIX}: 0 of {VECTORS} vectors mismatch in {arguments.netlist}")


def run_pairs(arguments):
    lines, _, _ = pair_report(arguments.def_path, arguments.lef)
    print("\n".join(f"{PREFIX}: {line}" for line in lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Checks of the block's inputs and platform")
    commands = parser.add_subparsers(dest="command", required=True)

    inputs = commands.add_parser("inputs", help="LEF, Liberty and GDS of every block cell")
    inputs.add_argument("--netlist", required=True, help="structural Verilog of the block")
    inputs.add_argument("--lef", required=True, help="folder of the cell and site LEFs")
    inputs.add_argument("--lib", required=True, help="Liberty file")
    inputs.add_argument("--gds", required=True, help="folder of the cell GDS files")
    inputs.add_argument("--cell", action="append", default=[],
                        help="a further cell the flow places (tap, fill)")
    inputs.set_defaults(run=run_inputs)

    platform = commands.add_parser("platform", help="platform folder against the template")
    platform.add_argument("--platform", required=True, help="platform folder")
    platform.add_argument("--lef", required=True, help="folder of the cell and site LEFs")
    platform.set_defaults(run=run_platform)

    simulation = commands.add_parser("function", help="simulate the block over every input")
    simulation.add_argument("--netlist", required=True, help="structural Verilog of the block")
    simulation.add_argument("--models", required=True, help="folder of the cell models")
    simulation.add_argument("--work", help="folder kept for the testbench and its log")
    simulation.set_defaults(run=run_function)

    pairs = commands.add_parser("pairs", help="cell pairs side by side in a placed DEF")
    pairs.add_argument("--def", dest="def_path", required=True, help="placed or routed DEF")
    pairs.add_argument("--lef", required=True, help="folder of the cell LEFs")
    pairs.set_defaults(run=run_pairs)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BlockError, ToolError) as error:
        _fail([str(error)])


if __name__ == "__main__":
    main()
