# ------------------------------------------------------------------------------
# compare.py     Area, delay and energy against the kit twins
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import time
import tomllib

from prelix import logic, unitarea
from prelix.tools import ToolError, kit_root, require
from prelix.views import lef, liberty

CONFIG = pathlib.Path("signoff/prelix.toml")
LIMITS = pathlib.Path("signoff/prelix.limits.toml")
CHECKS = pathlib.Path("signoff/checks.toml")
REPORT = pathlib.Path("build/signoff/prelix/report.json")
RUNS = pathlib.Path("build/compare")
OUR_LEF = "build/lef/prelix__{cell}.lef"
OUR_LIBERTY = {"tt": "build/lib/prelix__tt_025C_1v80.lib",
               "ss": "build/lib/prelix__ss_100C_1v60.lib"}
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"

CELLS = ("inv_1", "inv_2", "buf_2", "nand2_1", "nor2_1", "nor3_1")
TIE_CELLS = ("conb_1",)
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")
POINTS = ("fo4", "load")
PARALLEL = 3
COMMAND = "python -m prelix.compare"

# cross-check bounds
DELAY_AGREEMENT = 0.01
REDUCTION_AGREEMENT = 1e-5
ENERGY_LOAD = 100e-15
ENERGY_AGREEMENT = 0.15
ENERGY_ARITHMETIC_FJ = 0.05
AREA_AGREEMENT = 1e-6
CAP_FIXTURE_FF = 5.0
CAP_AGREEMENT = 0.02
LIBERTY_AGREEMENT = 0.05
CYCLE_AGREEMENT = 0.05

# specification rows bounding each cell, and the printed figure behind each
BOUNDED = ("delay.{cell}_ratio", "delay.{cell}_arc_ratio", "driven.{cell}_ratio")
WORST_ARC = {"delay": ("{cell}_arc_ratio", ()), "driven": ("{cell}_ratio", POINTS)}

# Liberty capacitance units, in fF
LIBERTY_UNITS = {"ff": 1.0, "pf": 1e3}


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures printed by a bench
# ------------------------------------------------------------------------------

# "name = number", optionally followed by the trig, targ, from, to or at
# fields of a measurement
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:targ|trig|from|to|at)=\s*\S+)*)\s*(.*)")


class Figures(dict):
    """Figures by name, with the lines that looked like one but were not."""

    def __init__(self):
        super().__init__()
        self.garbled = {}


def figures(text, source="log"):
    """Every 'name = number' line of an ngspice log.

    Lines such as 'Stack = 0 bytes.' are kept aside, and fail only when the
    name is asked for."""
    found = Figures()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.lower().startswith("error"):
            raise CompareError(f"{source}:{number}: ngspice reported {line!r}")
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value, _, rest = match.groups()
        try:
            value = float(value)
        except ValueError:
            value = None
        if value is None or rest or not math.isfinite(value):
            found.garbled[name] = f"{source}:{number}: cannot read {line!r}"
            continue
        if name in found and found[name] != value:
            raise CompareError(f"{source}:{number}: {name} printed twice with other values")
        found[name] = value
    return found


def figure(table, name, source):
    if name in getattr(table, "garbled", {}):
        raise CompareError(table.garbled[name])
    if name not in table:
        raise CompareError(f"{source}: no figure {name}")
    return table[name]


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

class Run:
    """One signoff sim run of a bench at one corner."""

    def __init__(self, config, bench, corner, at=None, runs=None, missed_rows=True):
        self.config = pathlib.Path(config)
        self.bench = bench
        self.corner = corner
        self.at = at
        self.runs = pathlib.Path(RUNS if runs is None else runs)
        self.missed_rows = missed_rows
        self.seconds = None
        self.log = None

    @property
    def name(self):
        return " ".join(filter(None, (self.config.stem, self.bench, self.corner, self.at)))

    @property
    def folder(self):
        suffix = "-" + re.sub(r"\W", "", self.at) if self.at else ""
        return self.runs / f"{self.config.stem}-{self.bench}-{self.corner}{suffix}"

    def command(self):
        command = ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner,
                   "-j", "1", "--out", str(self.folder)]
        if self.at:
            command += ["--at", self.at]
        return command

    def execute(self):
        start = time.monotonic()
        result = subprocess.run(self.command(), capture_output=True, text=True)
        self.seconds = time.monotonic() - start
        output = (result.stdout + result.stderr).strip()

        # signoff sim exits 1 when a specification row is missed, which a
        # comparison reports rather than refuses
        allowed = (0, 1) if self.missed_rows else (0,)
        if result.returncode not in allowed or "SIGNOFF ERROR" in output:
            raise CompareError(f"{self.name}: signoff sim failed: {output[-600:]}")
        logs = sorted((self.folder / "spec" / self.bench).glob("*/run.log"))
        if len(logs) != 1:
            raise CompareError(f"{self.name}: expected one run.log under {self.folder}, "
                               f"found {len(logs)}: {output[-600:]}")
        self.log = logs[0]
        return figures(logs[0].read_text(errors="replace"), str(logs[0]))


def execute(runs, jobs=PARALLEL):
    """Figures of each run, by run; any failed run fails them all."""
    require("signoff")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(run.execute) for run in runs}
    results, errors = {}, []
    for run, future in futures.items():
        try:
            results[run] = future.result()
        except CompareError as error:
            errors.append(str(error))
    if errors:
        raise CompareError("\n".join(errors))
    for run in runs:
        print(f"{run.name}: {run.seconds:.1f} s", flush=True)
    return results


# ------------------------------------------------------------------------------
# Areas
# ------------------------------------------------------------------------------

def lef_size(text, macro, source="LEF"):
    """Width and height of MACRO in a LEF text, in um."""
    try:
        return lef.macro_size(text, macro, source)
    except lef.LefError as error:
        raise CompareError(str(error)) from None


def areas(cells=CELLS):
    """Our area and the kit's, by cell, in um2."""
    kit_path = kit_root() / KIT_LEF
    try:
        kit_text = kit_path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read the kit's LEF: {error}") from error
    found = {}
    for cell in cells:
        path = pathlib.Path(OUR_LEF.format(cell=cell))
        try:
            text = path.read_text()
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error}") from error
        width, height = lef_size(text, f"prelix__{cell}", str(path))
        kit_width, kit_height = lef_size(kit_text, KIT_PREFIX + cell, str(kit_path))
        found[cell] = (width * height, kit_width * kit_height)
    return found


# ------------------------------------------------------------------------------
# Arcs, input charge and energy per cycle
# ------------------------------------------------------------------------------

def inputs(cell):
    """Input pins of CELL from prelix.logic."""
    return logic.cell(f"prelix__{cell}").inputs


def arc_text(arc):
    return " ".join(arc)


def arc_name(name, arc):
    """Figure name of an arc, such as nand2_1_kit_b_fo4_rise."""
    pin, *rest = arc
    return "_".join([name, pin.lower(), *rest])


def arcs(table, name, pins, source, points=()):
    """Delay of every arc of NAME, in s.

    Keys are (pin, edge), or (pin, point, edge) at each of POINTS."""
    found = {}
    for pin in pins:
        for point in points or (None,):
            for edge in EDGES:
                arc = (pin, edge) if point is None else (pin, point, edge)
                found[arc] = figure(table, arc_name(name, arc), source)
    return found


def worst_arc(ours, kit, what):
    """Greatest ratio of our delay to the kit's over the arcs of both cells,
    and the arc that sets it."""
    ours_only = [arc_text(arc) for arc in ours if arc not in kit]
    kit_only = [arc_text(arc) for arc in kit if arc not in ours]
    if ours_only or kit_only:
        raise CompareError(f"{what}: arcs differ (Prelix only: {', '.join(ours_only) or 'none'}; "
                           f"kit only: {', '.join(kit_only) or 'none'})")
    if not ours:
        raise CompareError(f"{what}: no arcs")
    worst = None
    for arc, delay in ours.items():
        for side, value in (("Prelix", delay), ("kit", kit[arc])):
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise CompareError(f"{what}: {side} delay of arc {arc_text(arc)} is {value!r}")
        share = delay / kit[arc]
        if worst is None or share > worst[0]:
            worst = (share, arc)
    return worst


def worst_of(table, cell, pins, source, points=()):
    """Worst per-arc ratio of CELL, its arc, and both delays of that arc in ps."""
    ours = arcs(table, cell, pins, source, points)
    kit = arcs(table, f"{cell}_kit", pins, source, points)
    share, arc = worst_arc(ours, kit, f"{source}: {cell}")
    return share, arc, 1e12 * ours[arc], 1e12 * kit[arc]


def charge(table, name, source):
    """An input charge in fC, which the driven bench prints above zero."""
    value = figure(table, name, source)
    if value <= 0:
        raise CompareError(f"{source}: {name} is {value:g} fC, not above zero")
    return value


def input_capacitance(driven, name, pin, vdd, corner):
    """Mean input charge of both edges over VDD, in fF."""
    source = f"driven at {corner}"
    rise = charge(driven, f"{name}_{pin.lower()}_qrise_fc", source)
    fall = charge(driven, f"{name}_{pin.lower()}_qfall_fc", source)
    return (rise + fall) / 2 / vdd


def cycle_energy(energy, driven, name, vdd, corner):
    """Internal energy of both output edges plus the energy drawn by input A
    on its rising edge, in fJ."""
    source = f"internal at {corner}"
    internal = figure(energy, f"{name}_rise_fj", source) + figure(energy, f"{name}_fall_fj", source)
    return internal + vdd * charge(driven, f"{name}_a_qrise_fc", f"driven at {corner}")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def ratio(ours, kit, what):
    if kit == 0:
        raise CompareError(f"{what}: the kit's figure is zero, so there is no ratio")
    return ours / kit


def rows(area, delay, driven, energy, vdd, cells=CELLS, corners=CORNERS):
    """(cell, figure, unit, ours, kit, ratio) for the table.

    DELAY, DRIVEN and ENERGY hold the figures of each corner's run and VDD
    the supply, by corner."""
    table = []
    for cell in cells:
        pins = inputs(cell)
        entries = [("area", "um2", *area[cell])]

        # delays
        for corner in corners:
            source = f"delay at {corner}"
            entries.append((f"worst delay, {corner}", "ps",
                            figure(delay[corner], f"{cell}_ps", source),
                            figure(delay[corner], f"{cell}_kit_ps", source)))
            _, arc, ours, kit = worst_of(delay[corner], cell, pins, source)
            entries.append((f"worst arc {arc_text(arc)}, {corner}", "ps", ours, kit))
            _, arc, ours, kit = worst_of(driven[corner], cell, pins, f"driven at {corner}",
                                         POINTS)
            entries.append((f"driven {arc_text(arc)}, {corner}", "ps", ours, kit))

        # input capacitance
        for pin in pins:
            for corner in corners:
                entries.append((f"input capacitance {pin}, {corner}", "fF",
                                input_capacitance(driven[corner], cell, pin, vdd[corner], corner),
                                input_capacitance(driven[corner], f"{cell}_kit", pin,
                                                  vdd[corner], corner)))

        # energy per cycle
        for corner in corners:
            entries.append((f"energy per cycle, {corner}", "fJ",
                            cycle_energy(energy[corner], driven[corner], cell, vdd[corner], corner),
                            cycle_energy(energy[corner], driven[corner], f"{cell}_kit",
                                         vdd[corner], corner)))

        for what, unit, ours, kit in entries:
            table.append((cell, what, unit, ours, kit, ratio(ours, kit, f"{cell} {what}")))
    return table


def tie_rows(area, tie, cells=TIE_CELLS, corners=CORNERS):
    """Area and output levels of the tie cells, from the tie bench."""
    table = []
    for cell in cells:
        entries = [("area", "um2", *area[cell])]
        for corner in corners:
            source = f"tie at {corner}"
            for level, name in (("HI", "high"), ("LO", "low")):
                entries.append((f"{level} under 10 uA, {corner}", "VDD",
                                figure(tie[corner], f"{cell}_{name}_frac", source),
                                figure(tie[corner], f"{cell}_kit_{name}_frac", source)))
        for what, unit, ours, kit in entries:
            table.append((cell, what, unit, ours, kit, ratio(ours, kit, f"{cell} {what}")))
    return table


DIGITS = {"um2": 3, "ps": 1, "fF": 2, "fJ": 2, "VDD": 4}


def _cells(row):
    cell, what, unit, ours, kit, share = row
    digits = DIGITS[unit]
    return [cell, f"{what} ({unit})", f"{ours:.{digits}f}", f"{kit:.{digits}f}", f"{share:.2f}"]


HEADER = ["Cell", "Figure", "Prelix", "Kit", "Ratio"]


def text_table(table):
    lines = [HEADER] + [_cells(row) for row in table]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    return "\n".join("  ".join(value.ljust(width) if column < 2 else value.rjust(width)
                               for column, (value, width) in enumerate(zip(line, widths)))
                     for line in lines)


def corner_words(corners):
    return " and ".join(f"{corner['name']} (process {corner['process']}, {corner['vdd']:g} V, "
                        f"{corner['temp']:g} C)" for corner in corners)


def rst(table, corners, date, out, found=(), unit=None):
    rule = ".. " + "-" * 76
    lines = [
        rule,
        f".. {out.name}     Kit comparison, generated by prelix.compare",
        rule,
        "",
        "=" * 30,
        "Prelix Cells Against the Kit",
        "=" * 30,
        "",
        "1. Comparison with the Kit Twins",
        "=" * 32,
        "",
        "Each Prelix cell is measured against the sky130_fd_sc_hd cell of the same",
        "name on the netlists of ``signoff extract``. An arc is the path from one",
        "input pin to one output edge, and both cells of a pair have the same arcs.",
        "Every delay is taken from 50% to 50% with 10 fF on the output, and every",
        "ramp has a 50 ps slew (20% to 80%). Area is that of the LEF.",
        "",
        "Three delay figures are given at each corner. The worst delay is that of",
        "the slowest arc of each cell, driven by the ramp, and its ratio compares",
        "the slowest arcs of the two cells even where they are different arcs.",
        "The worst arc is the arc with the greatest ratio of the Prelix delay to",
        "the kit's under the same drive. The driven delay is the same per-arc",
        "figure with each input driven by sky130_fd_sc_hd__inv_1 from the ramp,",
        "measured from the driver's input. Two points are taken, named in the row:",
        "fo4, with three more copies of the pin on the driver's output, and load,",
        "with 10 fF more on it. The specification bounds the ratio of each of the",
        "three figures.",
        "",
        "The input capacitance of a pin is the mean of the charge drawn into it on",
        "its rising edge and returned on its falling edge at the fo4 point, divided",
        "by VDD. Energy per cycle is the internal energy drawn from VPWR and VPB for",
        "a rising and a falling output edge driven from input A, less leakage and",
        "the load's CV\\ :sup:`2`, plus VDD times the charge that input A draws on",
        "its rising edge at the fo4 point. The two edges are not given apart,",
        "because the input edge couples charge back into the supply and makes the",
        "falling edge of an inverter negative in both cells. The tie cell's levels",
        "are those of HI loaded by 10 uA to ground and LO by 10 uA from the",
        "supply, as fractions of VDD.",
        "",
        "The table below gives each figure for both cells and the ratio of the",
        "Prelix figure to the kit's.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 34 14 14 12",
        "",
    ]
    for line in [HEADER] + [_cells(row) for row in table]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {value}" for value in line[1:]]
    if found:
        lines += ["", "The delay figures that lie above the specification's bound are listed",
                  "below.", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Figure", "     - Corner", "     - Ratio",
                  "     - Bound"]
        for cell, name, corner, value, bound in found:
            lines += [f"   * - {cell}", f"     - {name}", f"     - {corner}",
                      f"     - {value:.3f}", f"     - {bound:g}"]
    run = (f"Made by ``{COMMAND} --out {out}`` on {date}, from the delay, driven, "
           f"internal-energy and tie benches at {corner_words(corners)}.")
    lines += ["", *textwrap.wrap(run, 76, break_long_words=False, break_on_hyphens=False), ""]
    if unit is not None:
        lines += [*unitarea.section(unit, f"``{COMMAND} --out {out}`` on {date}")]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Over-bound list
# ------------------------------------------------------------------------------

def bounds(limits, cells=CELLS):
    """The specification's bound on each delay figure of every cell, by
    figure name (delay.CELL_ratio, delay.CELL_arc_ratio, driven.CELL_ratio)."""
    wanted = [pattern.format(cell=cell) for cell in cells for pattern in BOUNDED]
    found = {}
    for row in limits.get("spec", []):
        name = row.get("figure", "")
        if name not in wanted:
            continue
        bound = row.get("max")
        if (isinstance(bound, bool) or not isinstance(bound, (int, float))
                or not math.isfinite(bound)):
            raise CompareError(f"specification row {row.get('name')} has no max")
        if name in found and found[name] != bound:
            raise CompareError(f"specification bounds {name} twice")
        found[name] = bound
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CompareError(f"no specification row bounds {', '.join(missing)}")
    return found


def over_bound(results, limit, cells=CELLS, corners=CORNERS):
    """(cell, figure, corner, ratio, bound) for every ratio above its bound.

    RESULTS holds the figures of the delay and driven benches, by bench and
    corner, and LIMIT the bounds by figure name."""
    found = []
    for cell in cells:
        for pattern in BOUNDED:
            name = pattern.format(cell=cell)
            bench, printed = name.split(".", 1)
            for corner in corners:
                value = figure(results[bench][corner], printed, f"{bench} at {corner}")
                if value > limit[name]:
                    found.append((cell, name, corner, value, limit[name]))
    return found


def over_bound_text(found):
    if not found:
        return "Over the delay bounds: none"
    width = max(len(name) for _, name, _, _, _ in found)
    lines = ["Over the delay bounds (specification rows "
             + ", ".join(pattern.format(cell="CELL") for pattern in BOUNDED) + "):"]
    lines += [f"  {cell:<8} {name:<{width}}  {corner}  ratio {value:.3f}, at most {bound:g}"
              for cell, name, corner, value, bound in found]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Cross-checks
# ------------------------------------------------------------------------------

def _close(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def check_reduction(delay, cells, corner):
    """Each printed worst delay and ratio against the bench's own arcs."""
    problems = []
    source = f"delay at {corner}"
    for cell, pins in cells.items():
        worst = {}
        for side in ("", "_kit"):
            arcs = [figure(delay, f"{cell}{side}_{pin.lower()}_{edge}", source)
                    for pin in pins for edge in ("rise", "fall")]
            worst[side] = 1e12 * max(arcs)
            printed = figure(delay, f"{cell}{side}_ps", source)
            if not _close(printed, worst[side], REDUCTION_AGREEMENT):
                problems.append(f"{source}: {cell}{side}_ps is {printed:.4g}, "
                                f"the slowest arc is {worst[side]:.4g} ps")
        printed = figure(delay, f"{cell}_ratio", source)
        if not _close(printed, worst[""] / worst["_kit"], REDUCTION_AGREEMENT):
            problems.append(f"{source}: {cell}_ratio is {printed:.4g}, "
                            f"the arcs give {worst[''] / worst['_kit']:.4g}")
    return problems


def check_worst_arc(table, cells, corner, bench="delay"):
    """The bench's printed per-arc worst of each cell against its own arcs.

    BENCH is delay (CELL_arc_ratio) or driven (CELL_ratio over both points)."""
    problems = []
    source = f"{bench} at {corner}"
    pattern, points = WORST_ARC[bench]
    for cell, pins in cells.items():
        name = pattern.format(cell=cell)
        printed = figure(table, name, source)
        share, arc, _, _ = worst_of(table, cell, pins, source, points)
        if not _close(printed, share, REDUCTION_AGREEMENT):
            problems.append(f"{source}: {name} is {printed:.4g}, "
                            f"the arcs give {share:.4g} ({arc_text(arc)})")
    return problems


def check_delay(delay, second, corner, cell="inv_1"):
    """The bench's figures of CELL against the second deck's measurement."""
    problems = []
    source = f"delay check at {corner}"
    ours = 1e12 * max(figure(second, f"check_{cell}_{edge}", source) for edge in ("rise", "fall"))
    kit = 1e12 * max(figure(second, f"check_{cell}_kit_{edge}", source) for edge in ("rise", "fall"))
    for name, reference in ((f"{cell}_ps", ours), (f"{cell}_kit_ps", kit),
                            (f"{cell}_ratio", ours / kit)):
        printed = figure(delay, name, f"delay at {corner}")
        if not _close(printed, reference, DELAY_AGREEMENT):
            problems.append(f"delay at {corner}: {name} is {printed:.4g}, "
                            f"the check deck gives {reference:.4g}")
    return problems


def check_energy(energy, vdd, corner, cells=("inv_1", "inv_1_kit"), load=ENERGY_LOAD):
    """Supply energy of an output rise into LOAD against CV2, and the
    bench's subtraction."""
    problems = []
    source = f"energy at {corner} with {load * 1e15:g} fF"
    cv2 = 1e15 * load * vdd * vdd
    for cell in cells:
        rise = figure(energy, f"{cell}_rise_supply_fj", source)
        fall = figure(energy, f"{cell}_fall_supply_fj", source)
        if not _close(rise, cv2, ENERGY_AGREEMENT):
            problems.append(f"{source}: {cell} draws {rise:.4g} fJ on an output rise, "
                            f"CV2 is {cv2:.4g} fJ")
        if abs(fall) > ENERGY_AGREEMENT * cv2:
            problems.append(f"{source}: {cell} draws {fall:.4g} fJ on an output fall, "
                            f"more than {ENERGY_AGREEMENT:.0%} of CV2 ({cv2:.4g} fJ)")
        for edge, supply, load_share in (("rise", rise, cv2), ("fall", fall, 0.0)):
            internal = figure(energy, f"{cell}_{edge}_fj", source)
            if abs(internal - (supply - load_share)) > ENERGY_ARITHMETIC_FJ:
                problems.append(f"{source}: {cell}_{edge}_fj is {internal:.4g}, "
                                f"supply less load is {supply - load_share:.4g} fJ")
    return problems


def check_cap_fixture(cap, vdd, corner):
    """Charge of the driven fixture's plain capacitor on each edge against
    its value."""
    problems = []
    source = f"driven_cap at {corner}"
    for name in ("cap_qrise_fc", "cap_qfall_fc"):
        value = figure(cap, name, source) / vdd
        if not _close(value, CAP_FIXTURE_FF, CAP_AGREEMENT):
            problems.append(f"{source}: {name} / VDD is {value:.4g} fF, "
                            f"the capacitor is {CAP_FIXTURE_FF:g} fF")
    return problems


def liberty_capacitance(path, cell="prelix__inv_1", pin="A"):
    """Pin capacitance of CELL in a Liberty file, in fF."""
    try:
        library = liberty.read_liberty(path)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None
    try:
        units = library.complex.get("capacitive_load_unit", [])
        if len(units) != 1 or len(units[0]) != 2:
            raise CompareError(f"{path}: no capacitive_load_unit")
        scale, unit = units[0]
        if unit.lower() not in LIBERTY_UNITS:
            raise CompareError(f"{path}: capacitive_load_unit in {unit!r}")
        text = library.one("cell", cell).one("pin", pin).attribute("capacitance")
        value = float(text) * float(scale) * LIBERTY_UNITS[unit.lower()]
    except liberty.LibertyError as error:
        raise CompareError(f"{path}: {error}") from None
    except ValueError:
        raise CompareError(f"{path}: cannot read the capacitance of {cell} pin {pin}") from None
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{path}: capacitance of {cell} pin {pin} is {value:g} fF")
    return value


def check_capacitance(driven, library_ff, vdd, corner, cell="inv_1", pin="A"):
    """Input capacitance from the driven bench against the Liberty's."""
    value = input_capacitance(driven, cell, pin, vdd, corner)
    if _close(value, library_ff, LIBERTY_AGREEMENT):
        return []
    return [f"driven at {corner}: {cell} pin {pin} is {value:.4g} fF, "
            f"the Liberty gives {library_ff:.4g} fF"]


def check_cycle(energy, driven, second, vdd, corner, cell="inv_1"):
    """Energy per cycle of CELL and its twin against the second deck's."""
    problems = []
    for name in (cell, f"{cell}_kit"):
        value = cycle_energy(energy, driven, name, vdd, corner)
        reference = figure(second, f"check_{name}_cycle_fj", f"energy_check at {corner}")
        if not _close(value, reference, CYCLE_AGREEMENT):
            problems.append(f"{name} energy per cycle at {corner} is {value:.4g} fJ, "
                            f"the check deck gives {reference:.4g} fJ")
    return problems


def check_area(report, cells, source="report"):
    """LEF width times height against signoff's CELL.area_um2.

    CELLS maps each full cell name to its LEF size."""
    problems = []
    found = report.get("figures")
    if not isinstance(found, dict):
        raise CompareError(f"{source}: no figures")
    for cell, (width, height) in cells.items():
        name = f"{cell}.area_um2"
        if name not in found:
            raise CompareError(f"{source}: no figure {name}")
        value = found[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{source}: cannot read {name} = {value!r}")
        if not _close(value, width * height, AREA_AGREEMENT):
            problems.append(f"{name} is {value:.6g}, the LEF gives "
                            f"{width:g} x {height:g} = {width * height:.6g} um2")
    return problems


def check_corners(limits, checks):
    """The check configuration's corners against the specification's."""
    def table(config):
        return {corner["name"]: {key: corner.get(key) for key in ("process", "vdd", "temp")}
                for corner in config.get("corner", [])}

    ours, theirs = table(limits), table(checks)
    if not ours:
        raise CompareError("the specification declares no corner")
    if ours != theirs:
        return [f"corners differ: specification {ours}, check configuration {theirs}"]
    return []


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from error


def corners(path=LIMITS):
    found = [corner for corner in _toml(path).get("corner", []) if corner.get("name") in CORNERS]
    if [corner["name"] for corner in found] != list(CORNERS):
        raise CompareError(f"{path}: expected corners {', '.join(CORNERS)}")
    return found


def compare(out=None, jobs=PARALLEL):
    settings = corners()
    vdd = {corner["name"]: corner["vdd"] for corner in settings}
    benches = ("delay", "driven", "internal", "tie")
    runs = {(bench, corner): Run(CONFIG, bench, corner)
            for bench in benches for corner in CORNERS}
    results = execute(list(runs.values()), jobs)
    found = {bench: {corner: results[runs[bench, corner]] for corner in CORNERS}
             for bench in benches}
    table = (rows(areas(), found["delay"], found["driven"], found["internal"], vdd)
             + tie_rows(areas(TIE_CELLS), found["tie"]))
    listed = over_bound(found, bounds(_toml(LIMITS)))
    unit = unitarea.measure()
    print(text_table(table))
    print(over_bound_text(listed))
    print(unitarea.text(unit))
    if out:
        out = pathlib.Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(rst(table, settings, datetime.date.today().isoformat(), out, listed, unit))
        print(f"wrote {out}")


def check(report=REPORT, jobs=PARALLEL):
    problems = check_corners(_toml(LIMITS), _toml(CHECKS))
    vdd = {corner["name"]: corner["vdd"] for corner in corners()}

    # area inputs first, so that a missing report fails before any run
    try:
        report_data = json.loads(pathlib.Path(report).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"cannot read {report} (run signoff run {CONFIG} --only lvs): "
                           f"{error}") from error
    sizes = {}
    for cell in _toml(CONFIG)["library"]["cells"]:
        path = pathlib.Path(OUR_LEF.format(cell=cell.removeprefix("prelix__")))
        try:
            sizes[cell] = lef_size(path.read_text(), cell, str(path))
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error}") from error
    problems += check_area(report_data, sizes, str(report))
    library_ff = {corner: liberty_capacitance(OUR_LIBERTY[corner]) for corner in CORNERS}

    runs = {}
    for corner in CORNERS:
        runs["delay", corner] = Run(CONFIG, "delay", corner)
        runs["delay_check", corner] = Run(CHECKS, "delay_check", corner)
        runs["energy", corner] = Run(CONFIG, "internal", corner, f"cload={ENERGY_LOAD * 1e15:g}f")
        runs["internal", corner] = Run(CONFIG, "internal", corner)
        runs["driven", corner] = Run(CONFIG, "driven", corner)
        runs["driven_cap", corner] = Run(CHECKS, "driven_cap", corner)
        runs["energy_check", corner] = Run(CHECKS, "energy_check", corner)
    results = execute(list(runs.values()), jobs)

    pins = {cell: inputs(cell) for cell in CELLS}
    for corner in CORNERS:
        found = {kind: results[runs[kind, corner]] for kind, at in runs if at == corner}
        delay, driven = found["delay"], found["driven"]
        problems += check_reduction(delay, pins, corner)
        problems += check_worst_arc(delay, pins, corner, "delay")
        problems += check_worst_arc(driven, pins, corner, "driven")
        problems += check_delay(delay, found["delay_check"], corner)
        problems += check_energy(found["energy"], vdd[corner], corner)
        problems += check_cap_fixture(found["driven_cap"], vdd[corner], corner)
        problems += check_capacitance(driven, library_ff[corner], vdd[corner], corner)
        problems += check_cycle(found["internal"], driven, found["energy_check"], vdd[corner],
                                corner)

    for problem in problems:
        print(f"MISMATCH {problem}")
    if problems:
        raise CompareError(f"{len(problems)} cross-checks disagree")
    print("every cross-check agrees")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Prelix cells against their kit twins")
    parser.add_argument("--out", help="reStructuredText page to write")
    parser.add_argument("--check", action="store_true",
                        help="cross-check the delay, capacitance, energy and area figures instead")
    parser.add_argument("--report", default=str(REPORT),
                        help="report.json of a signoff run holding the area figures")
    parser.add_argument("-j", "--jobs", type=int, default=PARALLEL,
                        help="signoff sim runs at a time")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= PARALLEL:
        parser.error(f"--jobs must lie between 1 and {PARALLEL}")
    try:
        if arguments.check:
            check(arguments.report, arguments.jobs)
        else:
            compare(arguments.out, arguments.jobs)
    except (CompareError, ToolError, logic.LogicError, unitarea.UnitAreaError) as error:
        sys.exit(f"prelix.compare: {error}")


if __name__ == "__main__":
    main()
