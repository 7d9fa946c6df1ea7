# ------------------------------------------------------------------------------
# size.py     Least-area sizing under the delay bounds
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import decimal
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
from scipy import optimize

from prelix import logic
from prelix import template as t
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import netlist as netlist_module
from prelix.char.run import ngspice
from prelix.char.wave import crossing, read_wrdata
from prelix.compare import CELLS, KIT_PREFIX, CompareError, bounds
from prelix.netlist import rules
from prelix.tools import ToolError, kit_root, require
from prelix.views import lef

RUNS = pathlib.Path("build/runs")
SIZES = pathlib.Path("cells/sizes.toml")
LIMITS = pathlib.Path("signoff/prelix.limits.toml")
PENDING = pathlib.Path("signoff/pending")
OVER_BOUND = pathlib.Path("build/over_bound.txt")
PLOTS = pathlib.Path("build/size")
REPORT = "size.json"
HDL21 = ".venv-hdl21/bin/python"
COMMAND = "python -m prelix.size"

DRIVER = KIT_PREFIX + "inv_1"
CORNERS = ("tt", "ss")
POINTS = ("ramp", "fo4", "load")
EDGES = ("rise", "fall")

# search
GRID = decimal.Decimal("0.01")
MAX_FINGERS = 6
UP = 1.5
DOWN = 0.7

# A fitted model is trusted within this factor of the incumbent's widths.
TRUST = 1.5

# The loop's own deck and the sign-off benches differ in step control, so a
# candidate is taken as meeting a bound only 0.5% under it.
TARGET = 0.995

# stimulus: 50 ps from 20% to 80%, edges 3 ns apart, 10 fF loads
RAMP_PS = 83.333
RISE_NS = 0.2
HALF_NS = 3.0
STOP_NS = RISE_NS + 2 * HALF_NS + 0.3
LOAD = "10f"
COPIES = 3
WAVES = "waves.txt"

# specification figure behind each reduction
ROWS = {"delay_ratio": "delay.{cell}_ratio",
        "arc_ratio": "delay.{cell}_arc_ratio",
        "driven_ratio": "driven.{cell}_ratio"}


class SizeError(Exception):
    pass


class CandidateError(SizeError):
    """One candidate that could not be drawn, extracted or measured."""


# ------------------------------------------------------------------------------
# Widths and fingers
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Band:
    device: str
    minimum: float
    maximum: float


BANDS = {"n": Band("nfet", t.SPECIAL_NFET_MIN, t.N_FINGER_MAX),
         "p": Band("pfet", t.PFET_MIN_WIDTH, t.P_FINGER_MAX)}


def half_up(value):
    """VALUE on the 0.01 um grid, halves rounded up."""
    exact = decimal.Decimal(repr(round(value, 9)))
    return float(exact.quantize(GRID, rounding=decimal.ROUND_HALF_UP))


def snap(band, total):
    """(fingers, finger width) for a device of TOTAL um in BAND ("n" or "p").

    A total past a whole number of full fingers becomes one finger more, each
    at least the band's minimum width, so a step past the band's top adds a
    finger. A total under one finger of the minimum, or one that needs more
    than MAX_FINGERS fingers, is refused."""
    limits = BANDS[band]
    if not isinstance(total, (int, float)) or isinstance(total, bool) or not math.isfinite(total):
        raise SizeError(f"{limits.device} width {total!r} is not a number")
    if total < limits.minimum - 1e-9:
        raise SizeError(f"{limits.device} width {total:.3f} um is under one finger of "
                        f"{limits.minimum} um; refused")
    fingers = max(1, math.ceil(round(total / limits.maximum, 9)))
    if fingers > MAX_FINGERS:
        raise SizeError(f"{limits.device} width {total:.3f} um needs {fingers} fingers, "
                        f"more than {MAX_FINGERS}; refused")
    width = max(half_up(total / fingers), limits.minimum)
    width = min(width, limits.maximum)
    model = rules.nfet_model(width) if band == "n" else rules.pfet_model(width)
    rules.check_device(model, width)
    return fingers, width


def model(band, width):
    return rules.nfet_model(width) if band == "n" else rules.pfet_model(width)


# ------------------------------------------------------------------------------
# Families: tied widths
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    band: str
    fingers_key: str
    width_key: str
    devices: int                # devices that share this width


# finger keys that default to another key, then to one finger
FINGER_DEFAULTS = {"fingers_n": "fingers", "fingers1_n": "fingers1", "fingers2_n": "fingers2"}


def variables(entry):
    """The free variables of a cell entry of sizes.toml, one a tied width."""
    family = entry.get("family")
    if family == "inverter":
        return [Variable("n", "n", "fingers_n", "wn", 1), Variable("p", "p", "fingers", "wp", 1)]
    if family in ("nand", "nor"):
        inputs = entry.get("inputs")
        if not isinstance(inputs, list) or not inputs:
            raise SizeError(f"{family} entry has no inputs")
        return [Variable("n", "n", "fingers_n", "wn", len(inputs)),
                Variable("p", "p", "fingers_p", "wp", len(inputs))]
    if family == "buffer":
        return [Variable("n1", "n", "fingers1_n", "wn1", 1), Variable("p1", "p", "fingers1", "wp1", 1),
                Variable("n2", "n", "fingers2_n", "wn2", 1), Variable("p2", "p", "fingers2", "wp2", 1)]
    raise SizeError(f"family {family!r} has no sizing variables")


def _fingers(entry, key):
    while key is not None:
        if key in entry:
            value = entry[key]
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise SizeError(f"{key} = {value!r} is not a finger count")
            return value
        key = FINGER_DEFAULTS.get(key)
    return 1


def start(entry):
    """The entry's own size, as (fingers, width) a variable."""
    size = []
    for variable in variables(entry):
        width = entry.get(variable.width_key)
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise SizeError(f"{variable.width_key} = {width!r} is not a width")
        try:
            model(variable.band, width)
        except rules.DeviceError as error:
            raise SizeError(str(error)) from None
        size.append((_fingers(entry, variable.fingers_key), float(width)))
    return tuple(size)


def entry_for(entry, size):
    """ENTRY with the fingers and widths of SIZE."""
    result = dict(entry)
    for variable, (fingers, width) in zip(variables(entry), size, strict=True):
        result[variable.fingers_key] = fingers
        result[variable.width_key] = round(width, 3)
    return result


def totals(size):
    return [fingers * width for fingers, width in size]


def gate_width(entry, size):
    return sum(variable.devices * fingers * width
               for variable, (fingers, width) in zip(variables(entry), size, strict=True))


def size_text(entry, size):
    return " ".join(f"{variable.name} {fingers}x{width:.2f}"
                    for variable, (fingers, width) in zip(variables(entry), size, strict=True))


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

def worst(values, what="delays"):
    values = list(values)
    if not values:
        raise SizeError(f"no {what} to reduce")
    return max(values)


def arc_key(pin, point, edge):
    return f"{pin.lower()}_{point}_{edge}"


def reduce(ours, kit, what="candidate"):
    """Figures of one corner from the arcs of the cell and of its twin, in ps."""
    if set(ours) != set(kit):
        odd = sorted(set(ours) ^ set(kit))
        raise SizeError(f"{what}: arcs {', '.join(odd)} are measured on one cell only")
    for name, table in (("cell", ours), ("twin", kit)):
        for key, value in table.items():
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise SizeError(f"{what}: {name} arc {key} has delay {value!r}")
    ramp = [key for key in ours if key.split("_")[1] == "ramp"]
    driven = [key for key in ours if key.split("_")[1] in ("fo4", "load")]
    if not ramp or not driven:
        raise SizeError(f"{what}: both ramp and driven arcs are needed")
    worst_ps = worst((ours[key] for key in ramp), "ramp arcs")
    kit_ps = worst((kit[key] for key in ramp), "twin ramp arcs")
    return {
        "worst_ps": worst_ps,
        "kit_worst_ps": kit_ps,
        "delay_ratio": worst_ps / kit_ps,
        "arc_ratio": worst((ours[key] / kit[key] for key in ramp), "per-arc ratios"),
        "driven_ratio": worst((ours[key] / kit[key] for key in driven), "driven ratios"),
    }


def excess(figures, limit, short):
    """Greatest figure over its bound, over every row and corner."""
    found = []
    for corner in figures:
        for reduction, pattern in ROWS.items():
            found.append(figures[corner][reduction] / limit[pattern.format(cell=short)])
    return worst(found, "bounded figures")


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def _nodes(ports, cell, pin, pin_node, side, out_node):
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append(pin_node)
        elif port in cell.inputs:
            nodes.append("pwr" if side[port] else "0")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        elif port in ("VPB", "VPWR"):
            nodes.append("pwr")
        elif port in cell.outputs:
            nodes.append(out_node)
        else:
            raise SizeError(f"{cell.name}: port {port} is neither a pin nor a supply")
    return " ".join(nodes)


def arcs_of(cell):
    """(pin, side, sense, point) of every fixture of a one-output cell."""
    if len(cell.outputs) != 1:
        raise SizeError(f"{cell.name}: the loop sizes cells of one output")
    output = next(iter(cell.outputs))
    found = []
    for pin in cell.inputs:
        sensitising = cell.sensitising(pin, output)
        if not sensitising:
            raise SizeError(f"{cell.name}: {output} does not follow {pin}")
        side, sense = sensitising[0]
        if sense not in ("negative_unate", "positive_unate"):
            raise SizeError(f"{cell.name}: {pin} is not unate")
        for point in POINTS:
            found.append((pin, side, sense, point))
    return found


def output_edge(sense, point, ramp_edge):
    """The cell's output edge; the driver of a driven point inverts."""
    inverting = (sense == "negative_unate") != (point != "ramp")
    if inverting:
        return {"rise": "fall", "fall": "rise"}[ramp_edge]
    return ramp_edge


def deck_text(cell, subckt, ports, driver_ports, header, includes):
    """One corner's deck: every fixture of SUBCKT, with waveforms to WAVES."""
    width = f"{(HALF_NS * 1000 - RAMP_PS):g}p"
    lines = [f"* Prelix sizing loop deck: {subckt}", header,
             *[f".include {path}" for path in includes], "",
             "Vpwr pwr 0 {vdd}",
             f"Vin in 0 PULSE(0 {{vdd}} {RISE_NS * 1000:g}p {RAMP_PS:g}p {RAMP_PS:g}p "
             f"{width} {2 * HALF_NS * 1000:g}p)", ""]
    vectors = ["v(in)"]
    for pin, side, _, point in arcs_of(cell):
        name = f"{pin.lower()}_{point}"
        if point == "ramp":
            lines.append(f"X{name} {_nodes(ports, cell, pin, 'in', side, 'out_' + name)} {subckt}")
        else:
            drive = {"A": "in", "Y": f"drv_{name}"}
            driver = " ".join(drive.get(port, "0" if port in ("VGND", "VNB") else "pwr")
                              for port in driver_ports)
            lines.append(f"Xdrv_{name} {driver} {DRIVER}")
            lines.append(f"X{name} {_nodes(ports, cell, pin, 'drv_' + name, side, 'out_' + name)} "
                         f"{subckt}")
            if point == "fo4":
                for copy in range(1, COPIES + 1):
                    lines.append(f"X{name}_{copy} "
                                 f"{_nodes(ports, cell, pin, 'drv_' + name, side, f'out_{name}_{copy}')} "
                                 f"{subckt}")
                    lines.append(f"Cload_{name}_{copy} out_{name}_{copy} 0 {LOAD}")
            else:
                lines.append(f"Cdrv_{name} drv_{name} 0 {LOAD}")
        lines.append(f"Cload_{name} out_{name} 0 {LOAD}")
        vectors.append(f"v(out_{name})")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP_NS:g}n 0 2p",
              f"wrdata {WAVES} " + " ".join(vectors), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(cell, waves, vdd, what):
    """Delay in ps of every arc, 50% of the ramp to 50% of the output."""
    time = waves.scale
    half = vdd / 2
    windows = {"rise": (RISE_NS * 1e-9, (RISE_NS + HALF_NS) * 1e-9),
               "fall": ((RISE_NS + HALF_NS) * 1e-9, STOP_NS * 1e-9)}
    arcs = {}
    for pin, _, sense, point in arcs_of(cell):
        name = f"{pin.lower()}_{point}"
        for ramp_edge in EDGES:
            begin, end = windows[ramp_edge]
            edge = output_edge(sense, point, ramp_edge)
            try:
                start = crossing(time, waves["v(in)"], half, ramp_edge, begin, end, f"{what} in")
                stop = crossing(time, waves[f"v(out_{name})"], half, edge, begin, end,
                                f"{what} out_{name}")
            except CharError as error:
                raise CandidateError(str(error)) from None
            delay = (stop - start) * 1e12
            if not delay > 0:
                raise CandidateError(f"{what}: {name} {edge} delay {delay:.3f} ps is not positive")
            arcs[arc_key(pin, point, edge)] = delay
    return arcs


def simulate(cell, subckt, netlist, driver_netlist, folder, corners):
    """Arcs of SUBCKT at every corner, one ngspice session a corner."""
    kit = kit_root()
    try:
        ports = netlist_module.ports(netlist, subckt)
        driver_ports = netlist_module.ports(driver_netlist, DRIVER)
    except CharError as error:
        raise CandidateError(str(error)) from None
    if sorted(driver_ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise CandidateError(f"{DRIVER} has ports {' '.join(driver_ports)}")
    includes = [pathlib.Path(netlist).resolve()]
    if pathlib.Path(driver_netlist).resolve() != includes[0]:
        includes.append(pathlib.Path(driver_netlist).resolve())

    arcs = {}
    for name in corners:
        corner = corner_module.corner(name, LIMITS)
        run = pathlib.Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        (run / WAVES).unlink(missing_ok=True)
        text = deck_text(cell, subckt, ports, driver_ports,
                         corner_module.header(corner, kit), includes)
        (run / "size.sp").write_text(text)
        what = f"{subckt} at {name}"
        try:
            ngspice(run, "size.sp", what)
            waves = read_wrdata(run / WAVES, least_rows=10)
        except CharError as error:
            raise CandidateError(str(error)) from None
        if waves.scale[-1] < STOP_NS * 1e-9 * (1 - 1e-9):
            raise CandidateError(f"{what}: waveforms end at {waves.scale[-1]:.4e} s")
        arcs[name] = measure(cell, waves, corner.vdd, what)
    return arcs


# ------------------------------------------------------------------------------
# One candidate
# ------------------------------------------------------------------------------

def _run(command, folder, what, log):
    environment = dict(os.environ, PYTHONPATH=str(pathlib.Path.cwd()))
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    (pathlib.Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()
        raise CandidateError(f"{what} failed (exit {result.returncode}): "
                             f"{last[-1] if last else 'no output'}; see {folder}/{log}")
    return result.stdout


def config_text(cells, folder):
    lines = [f"# Generated by {COMMAND} for one run folder",
             'include = "signoff/prelix.limits.toml"', "", "[library]",
             "cells     = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    if cells:
        lines += [f'layout    = "{folder}/gds/{{cell}}.gds"',
                  f'schematic = "{folder}/cells/{{cell}}.spice"',
                  f'lef       = ["{folder}/lef/{{cell}}.lef", "{folder}/lef/{t.SITE_NAME}.lef"]']
    return "\n".join(lines) + "\n"


def extract(folder, library, cells):
    """signoff extract of CELLS, on a configuration of this run folder."""
    folder = pathlib.Path(folder)
    (folder / "signoff.toml").write_text(config_text(library, folder))
    _run(["signoff", "extract", str(folder / "signoff.toml"), *cells, "-j", "1",
          "--out", str(folder / "signoff"), "--to", str(folder / "extracted")],
         folder, "signoff extract", "extract.log")
    for cell in cells:
        if not (folder / "extracted" / f"{cell}.spice").is_file():
            raise CandidateError(f"signoff extract wrote no netlist of {cell} in {folder}")
    return folder / "extracted"


def draw(cell, entry, folder):
    """Netlist and layout of one candidate; its LEF area in um2."""
    folder = pathlib.Path(folder)
    sizes = folder / "sizes.toml"
    sizes.write_text(f"# Generated by {COMMAND} for one candidate\n[{cell}]\n"
                     + entry_text(entry) + "\n")
    _run([HDL21, "-m", "prelix.netlist", "--sizes", str(sizes), "--out", str(folder / "cells"),
          cell], folder, "netlist", "netlist.log")
    _run([sys.executable, "-m", "prelix.stick.build", "--site", "--sizes", str(sizes),
          "--schematics", str(folder / "cells"), "--out", str(folder), cell],
         folder, "stick step", "stick.log")
    try:
        width, height = lef.macro_size((folder / "lef" / f"{cell}.lef").read_text(), cell)
    except (OSError, lef.LefError) as error:
        raise CandidateError(f"LEF of {cell}: {error}") from None
    return width * height


def evaluate(cell, entry, folder, kit_arcs, corners=CORNERS, driver_netlist=None):
    """Draw, extract and simulate ENTRY in FOLDER; area and arcs."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    area = draw(cell, entry, folder)
    extracted = extract(folder, [cell], [cell, DRIVER])
    arcs = simulate(logic.cell(cell), cell, extracted / f"{cell}.spice",
                    driver_netlist or extracted / f"{DRIVER}.spice", folder, corners)
    return area, arcs


def twin_arcs(cell, folder, corners=CORNERS):
    """Arcs of the kit twin, measured once by the loop's deck."""
    short = cell.removeprefix("prelix__")
    twin = KIT_PREFIX + short
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    extracted = extract(folder, [], sorted({twin, DRIVER}))
    logic_cell = logic.cell(cell)
    return simulate(logic_cell, twin, extracted / f"{twin}.spice", extracted / f"{DRIVER}.spice",
                    folder, corners), extracted / f"{DRIVER}.spice"


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Candidate:
    number: int
    size: tuple
    origin: str
    status: str = "pending"
    error: str = ""
    area: float = math.nan
    gate_width: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)
    excess: float = math.nan

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def meets(self):
        return self.ok and self.excess <= TARGET


def best(candidates):
    """Least area, then least gate width, of those meeting the bounds;
    otherwise the one nearest its bounds."""
    good = [candidate for candidate in candidates if candidate.ok]
    if not good:
        return None
    meeting = [candidate for candidate in good if candidate.meets]
    if meeting:
        return min(meeting, key=lambda c: (round(c.area, 6), round(c.gate_width, 6), c.number))
    return min(good, key=lambda c: (c.excess, c.area, c.number))


def design(entry, size):
    """Starting candidates: the entry, each width up and down, all up."""
    names = [variable.band for variable in variables(entry)]
    base = totals(size)
    points = [("start", base)]
    for index, variable in enumerate(variables(entry)):
        for label, factor in (("up", UP), ("down", DOWN)):
            point = list(base)
            point[index] *= factor
            points.append((f"{variable.name} {label}", point))
    points.append(("all up", [value * UP for value in base]))

    found = []
    for label, point in points:
        try:
            snapped = tuple(snap(band, _clamp(band, value)) for band, value in zip(names, point))
        except SizeError:
            continue
        if snapped not in [item[1] for item in found]:
            found.append((label, snapped))
    return found


def _clamp(band, total):
    return min(max(total, BANDS[band].minimum), MAX_FINGERS * BANDS[band].maximum)


def fit(candidates, short, limit):
    """Per-constraint log-linear delay models over log total widths."""
    good = [c for c in candidates if c.ok]
    if not good:
        return None
    inputs = np.array([[math.log(value) for value in totals(c.size)] for c in good])
    if len(good) < inputs.shape[1] + 1:
        return None
    design_matrix = np.hstack([np.ones((len(good), 1)), inputs])
    models = []
    for corner in good[0].figures:
        for reduction, pattern in ROWS.items():
            bound = limit[pattern.format(cell=short)]
            values = np.array([math.log(c.figures[corner][reduction] / bound) for c in good])
            coefficients, *_ = np.linalg.lstsq(design_matrix, values, rcond=None)
            models.append(coefficients)
    return models


def propose(entry, models, incumbent):
    """Least gate width under the fitted models, snapped; None if unsolved."""
    chosen = variables(entry)
    weights = np.array([variable.devices for variable in chosen], dtype=float)
    begin = np.array([math.log(value) for value in totals(incumbent)])
    lower = [max(math.log(BANDS[v.band].minimum), x - math.log(TRUST)) for v, x in zip(chosen, begin)]
    upper = [min(math.log(MAX_FINGERS * BANDS[v.band].maximum), x + math.log(TRUST))
             for v, x in zip(chosen, begin)]
    margin = math.log(TARGET)
    constraints = [{"type": "ineq", "fun": (lambda x, c=c: margin - c[0] - float(np.dot(c[1:], x))),
                    "jac": (lambda x, c=c: -np.asarray(c[1:]))} for c in models]
    result = optimize.minimize(lambda x: float(np.dot(weights, np.exp(x))), begin,
                               jac=lambda x: weights * np.exp(x), method="SLSQP",
                               bounds=list(zip(lower, upper)), constraints=constraints,
                               options={"maxiter": 200, "ftol": 1e-9})
    if not result.success:
        result = nearest(models, begin, lower, upper)
        if result is None:
            return None
    try:
        return tuple(snap(v.band, _clamp(v.band, math.exp(x))) for v, x in zip(chosen, result.x))
    except SizeError:
        return None


def nearest(models, begin, lower, upper):
    """Least modelled excess over the bounds, for when no point meets them."""
    count = len(begin)
    constraints = [{"type": "ineq", "fun": (lambda z, c=c: z[-1] - c[0] - float(np.dot(c[1:], z[:-1]))),
                    "jac": (lambda z, c=c: np.append(-np.asarray(c[1:]), 1.0))} for c in models]
    level = max(c[0] + float(np.dot(c[1:], begin)) for c in models)
    result = optimize.minimize(lambda z: z[-1], np.append(begin, level),
                               jac=lambda z: np.append(np.zeros(count), 1.0), method="SLSQP",
                               bounds=list(zip(lower, upper)) + [(None, None)],
                               constraints=constraints, options={"maxiter": 200, "ftol": 1e-9})
    if not result.success:
        return None
    result.x = result.x[:-1]
    return result


def neighbours(entry, size):
    """One finger fewer on each width, then one more, same finger width."""
    found = []
    for step in (-1, 1):
        for index, variable in enumerate(variables(entry)):
            fingers, width = size[index]
            if not 1 <= fingers + step <= MAX_FINGERS:
                continue
            moved = list(size)
            moved[index] = (fingers + step, width)
            found.append((f"{variable.name} {'fewer' if step < 0 else 'more'} finger", tuple(moved)))
    return found


def converged(entry, candidates, incumbent):
    """The incumbent meets its bounds and each one-finger-fewer neighbour
    was tried and does not."""
    if incumbent is None or not incumbent.meets:
        return False
    tried = {c.size: c for c in candidates}
    for label, size in neighbours(entry, incumbent.size):
        if "fewer" not in label:
            continue
        if size not in tried or tried[size].meets:
            return False
    return True


class Loop:
    """The candidate schedule of one cell, with the evaluation passed in.

    EVALUATE(number, size) returns (area, figures by corner) or raises
    CandidateError."""

    def __init__(self, cell, entry, limit, evaluate, count=None, jobs=1, say=print):
        self.cell = cell
        self.short = cell.removeprefix("prelix__")
        self.entry = entry
        self.limit = limit
        self.evaluate_size = evaluate
        self.free = len(variables(entry))
        self.count = 4 * self.free + 2 if count is None else count
        if self.count < 1:
            raise SizeError(f"{cell}: candidate count {self.count} must be at least 1")
        self.jobs = jobs
        self.say = say
        self.candidates = []

    def _record(self, candidate, outcome):
        """Store what OUTCOME() returns, or the error it raises."""
        try:
            area, figures = outcome()
            candidate.area = area
            candidate.figures = figures
            candidate.gate_width = gate_width(self.entry, candidate.size)
            candidate.excess = excess(figures, self.limit, self.short)
            candidate.status = "ok"
        except (SizeError, CharError, ToolError, rules.DeviceError, OSError) as error:
            candidate.status = "failed"
            candidate.error = str(error)
        self.say(self.line(candidate))

    def line(self, candidate):
        head = (f"{self.cell} candidate {candidate.number + 1}/{self.count} ({candidate.origin}): "
                f"{size_text(self.entry, candidate.size)}")
        if not candidate.ok:
            return f"{head}: FAILED: {candidate.error}"
        delays = "/".join(f"{candidate.figures[c]['worst_ps']:.1f}" for c in candidate.figures)
        return (f"{head}, area {candidate.area:.4f} um2, worst {delays} ps "
                f"({'/'.join(candidate.figures)}), figure {candidate.excess:.3f} of bound"
                f"{'' if candidate.excess <= 1 else ' OVER'}")

    def _new(self, size, origin):
        candidate = Candidate(len(self.candidates), size, origin)
        self.candidates.append(candidate)
        return candidate

    def run(self):
        first = start(self.entry)
        planned = design(self.entry, first)
        planned = planned[:min(len(planned), 2 * self.free + 2, self.count)]
        batch = [self._new(size, origin) for origin, size in planned]
        if self.jobs > 1 and len(batch) > 1:
            with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
                futures = [pool.submit(self.evaluate_size, c.number, c.size) for c in batch]
                for candidate, future in zip(batch, futures):
                    self._record(candidate, future.result)
        else:
            for candidate in batch:
                self._record(candidate, lambda c=candidate: self.evaluate_size(c.number, c.size))

        while len(self.candidates) < self.count:
            size, origin = self._next()
            if size is None:
                break
            candidate = self._new(size, origin)
            self._record(candidate, lambda c=candidate: self.evaluate_size(c.number, c.size))

        chosen = best(self.candidates)
        done = converged(self.entry, self.candidates, chosen)
        if done:
            stop = "converged"
        elif len(self.candidates) >= self.count:
            stop = "stopped on the count"
        else:
            stop = "stopped with no untried candidate"
        return {
            "cell": self.cell,
            "count": self.count,
            "evaluated": len(self.candidates),
            "converged": done,
            "stop": stop,
            "chosen": None if chosen is None else chosen.number,
            "candidates": [dataclasses.asdict(c) for c in self.candidates],
        }

    def _next(self):
        tried = {c.size for c in self.candidates}
        incumbent = best(self.candidates)
        models = fit(self.candidates, self.short, self.limit)
        if models is not None and incumbent is not None:
            proposal = propose(self.entry, models, incumbent.size)
            if proposal is not None and proposal not in tried:
                return proposal, "model"
        if incumbent is None:
            return None, None
        for origin, size in neighbours(self.entry, incumbent.size):
            if size not in tried:
                return size, origin
        return None, None


# ------------------------------------------------------------------------------
# sizes.toml
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.2f}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    raise SizeError(f"cannot write {value!r} to sizes.toml")


def entry_text(entry):
    width = max(len(key) for key in entry)
    return "\n".join(f"{key:<{width}} = {value_text(value)}" for key, value in entry.items())


KEY_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=")


def rewrite(text, cell, entry):
    """TEXT with CELL's table holding exactly ENTRY; comments are kept."""
    lines = text.splitlines()
    header = f"[{cell}]"
    try:
        first = next(i for i, line in enumerate(lines) if line.strip() == header)
    except StopIteration:
        raise SizeError(f"sizes file has no table {header}") from None
    last = first + 1
    while last < len(lines) and KEY_LINE.match(lines[last]):
        last += 1
    result = "\n".join(lines[:first + 1] + entry_text(entry).splitlines() + lines[last:]) + "\n"
    try:
        parsed = tomllib.loads(result)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"rewritten sizes file does not parse: {error}") from None
    if parsed.get(cell) != {key: (round(v, 2) if isinstance(v, float) else v)
                            for key, v in entry.items()}:
        raise SizeError(f"rewritten table {header} does not read back as written")
    return result


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def over_bound_lines(report, limit):
    """One line for each figure of the chosen candidate over its bound."""
    short = report["cell"].removeprefix("prelix__")
    chosen = report["chosen"]
    if chosen is None:
        return [f"{report['cell']:<16} no candidate was measured"]
    figures = report["candidates"][chosen]["figures"]
    lines = []
    for reduction, pattern in ROWS.items():
        name = pattern.format(cell=short)
        values = {corner: figures[corner][reduction] for corner in figures}
        if any(value > limit[name] for value in values.values()):
            shown = ", ".join(f"{value:.3f} at {corner}" for corner, value in values.items())
            lines.append(f"{report['cell']:<16} {name:<24} {shown}; at most {limit[name]:g} "
                         f"(candidate {chosen + 1} of {report['evaluated']})")
    return lines


def write_over_bound(path, reports, limit):
    """Replace the lines of the cells in REPORTS; keep the others."""
    path = pathlib.Path(path)
    kept = []
    if path.is_file():
        names = {report["cell"] for report in reports}
        kept = [line for line in path.read_text().splitlines()
                if line.strip() and not line.startswith("#") and line.split()[0] not in names]
    lines = kept + [line for report in reports for line in over_bound_lines(report, limit)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# Generated by {COMMAND}: figures of each sized cell over its bound\n"
                    + "".join(line + "\n" for line in sorted(lines)))
    return lines


def pending_misses(over_bound_text, pending_text, limits):
    """Over-bound figures whose specification row is not in the pending list."""
    rows = {row.get("figure"): row.get("name") for row in limits.get("spec", [])}
    listed = {line.split()[0] for line in pending_text.splitlines()
              if line.strip() and not line.startswith("#")}
    missing = []
    for line in over_bound_text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 2:
            raise SizeError(f"over-bound line {line!r} is garbled")
        if words[1] == "no":
            missing.append(f"{words[0]}: no candidate was measured")
            continue
        if words[1] not in rows:
            raise SizeError(f"over-bound line names {words[1]}, which no specification row bounds")
        if f"prelix:spec:{rows[words[1]]}" not in listed:
            missing.append(f"prelix:spec:{rows[words[1]]}")
    return missing


def plot(report, path):
    """Area and worst delay against candidate number."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [c for c in report["candidates"] if c["status"] == "ok"]
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(6, 7))
    numbers = [c["number"] + 1 for c in measured]
    top.plot(numbers, [c["area"] for c in measured], "o-")
    top.set_ylabel("area (um2)")
    top.set_title(f"{report['cell']}: {report['evaluated']} candidates, "
                  f"{report['stop']}")
    for corner in CORNERS:
        values = [c["figures"][corner]["worst_ps"] for c in measured if corner in c["figures"]]
        if values:
            middle.plot(numbers, values, "o-", label=f"worst delay {corner}")
            middle.axhline(measured[0]["figures"][corner]["kit_worst_ps"], linestyle="--",
                           color=middle.lines[-1].get_color(), label=f"twin {corner}")
    middle.set_ylabel("delay (ps)")
    middle.legend(fontsize="small")
    bottom.plot(numbers, [c["excess"] for c in measured], "o-")
    bottom.axhline(1.0, linestyle="--", color="grey")
    bottom.set_ylabel("worst figure / bound")
    bottom.set_xlabel("candidate")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def size_cell(cell, sizes, limit, count, jobs, runs):
    if cell not in sizes:
        raise SizeError(f"{cell} has no entry in the sizes file")
    entry = sizes[cell]
    short = cell.removeprefix("prelix__")
    folder = pathlib.Path(runs) / cell
    kit, driver = twin_arcs(cell, folder / "kit")
    print(f"{COMMAND}: {cell}: twin {KIT_PREFIX}{short} measured", flush=True)

    def evaluate_size(number, size):
        area, arcs = evaluate(cell, entry_for(entry, size), folder / str(number), kit,
                              driver_netlist=driver)
        return area, {corner: reduce(arcs[corner], kit[corner], f"{cell} at {corner}")
                      for corner in arcs}

    loop = Loop(cell, entry, limit, evaluate_size, count, jobs,
                say=lambda line: print(f"{COMMAND}: {line}", flush=True))
    report = loop.run()
    report["twin"] = kit
    report["start"] = start(entry)
    if report["chosen"] is not None:
        report["entry"] = entry_for(entry, loop.candidates[report["chosen"]].size)
    (folder / REPORT).write_text(json.dumps(report, indent=1))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size cells under the delay bounds")
    parser.add_argument("cells", nargs="*", help="cells to size (default: every cell with a twin)")
    parser.add_argument("--count", type=int, help="candidates a cell (default 4n + 2)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file read")
    parser.add_argument("--write", help="sizes file to write the chosen widths to")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--over-bound", default=str(OVER_BOUND))
    parser.add_argument("--plots", default=str(PLOTS))
    parser.add_argument("--check-pending", action="store_true",
                        help="only check that every over-bound figure is pending")
    options = parser.parse_args(argv)

    try:
        limits = tomllib.loads(LIMITS.read_text())
        if options.check_pending:
            text = pathlib.Path(options.over_bound).read_text()
            missing = pending_misses(text, PENDING.read_text(), limits)
            if missing:
                sys.exit(f"{COMMAND}: over the bound and not in {PENDING}: {', '.join(missing)}")
            print(f"{COMMAND}: every over-bound figure of {options.over_bound} is in {PENDING}")
            return

        require("ngspice")
        require("signoff")
        sizes_path = pathlib.Path(options.sizes)
        sizes = tomllib.loads(sizes_path.read_text())
        cells = options.cells or [f"prelix__{short}" for short in CELLS]
        limit = bounds(limits, [cell.removeprefix("prelix__") for cell in cells])
        reports = []
        for cell in cells:
            report = size_cell(cell, sizes, limit, options.count, options.jobs, options.runs)
            reports.append(report)
            chosen = report["chosen"]
            if chosen is None:
                raise SizeError(f"{cell}: no candidate of {report['evaluated']} was measured")
            candidate = report["candidates"][chosen]
            state = report["stop"]
            print(f"{COMMAND}: {cell}: chose candidate {chosen + 1} of {report['evaluated']} "
                  f"({state}): {size_text(sizes[cell], candidate['size'])}, area "
                  f"{candidate['area']:.4f} um2, figure {candidate['excess']:.3f} of bound",
                  flush=True)
            plot(report, pathlib.Path(options.plots) / f"{cell}.png")
            if options.write:
                target = pathlib.Path(options.write)
                text = target.read_text() if target.is_file() else sizes_path.read_text()
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(rewrite(text, cell, report["entry"]))
        lines = write_over_bound(options.over_bound, reports, limit)
        for line in lines:
            print(f"{COMMAND}: OVER BOUND {line}")
    except (SizeError, CompareError, CharError, ToolError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"{COMMAND}: {error}")


if __name__ == "__main__":
    main()
