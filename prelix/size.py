# ------------------------------------------------------------------------------
# size.py     Least-area sizing under the delay bounds
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import fnmatch
import itertools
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

from prelix import energy, logic
from prelix import template as t
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import netlist as netlist_module
from prelix.char.run import ngspice
from prelix.char.wave import crossing, read_wrdata
from prelix.compare import CELLS, KIT_LEF, KIT_PREFIX, CompareError, bounds
from prelix.netlist import rules
from prelix.tools import ToolError, kit_root, require
from prelix.views import lef

RUNS = pathlib.Path("build/runs")
SIZES = pathlib.Path("cells/sizes.toml")
LIMITS = pathlib.Path("signoff/prelix.limits.toml")
PENDING = pathlib.Path("signoff/pending")
OVER_BOUND = pathlib.Path("build/over_bound.txt")
DRIVE = pathlib.Path("build/drive/drive.json")
PLOTS = pathlib.Path("build/size")
REPORT = "size.json"
HDL21 = ".venv-hdl21/bin/python"
COMMAND = "python -m prelix.size"

DRIVER = KIT_PREFIX + "inv_1"
CORNERS = ("tt", "ss")
POINTS = ("ramp", "fo4", "load")
EDGES = ("rise", "fall")

# search
MAX_FINGERS = 6
UP = 1.5
DOWN = 0.7

# choice: a worst figure within 1% of the least buys nothing over less area
SPREAD = 0.01

# default count: the least that reaches each replay table's best, and 10 a variable
COUNT_PER_VARIABLE = 10
REPLAY_COUNT = 32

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

# the stated finger widths of each band, in um
WIDTHS = {"n": (0.36, 0.38, 0.40, 0.42),
          "p": (0.42, 0.46, 0.50, 0.55)}


def choices(band):
    """Every (fingers, width) of BAND, by total width, then fewer fingers."""
    found = [(fingers, width) for fingers in range(1, MAX_FINGERS + 1) for width in WIDTHS[band]]
    return sorted(found, key=lambda choice: (round(choice[0] * choice[1], 9), choice[0]))


def snap(band, total):
    """The least choice of BAND whose total width is at least TOTAL um.

    A total under one finger of the band's least width, or over six fingers
    of its greatest, is refused."""
    limits = BANDS[band]
    if not isinstance(total, (int, float)) or isinstance(total, bool) or not math.isfinite(total):
        raise SizeError(f"{limits.device} width {total!r} is not a number")
    if total < WIDTHS[band][0] - 1e-9:
        raise SizeError(f"{limits.device} width {total:.3f} um is under one finger of "
                        f"{WIDTHS[band][0]} um; refused")
    for fingers, width in choices(band):
        if fingers * width >= total - 1e-9:
            model(band, width)
            return fingers, width
    raise SizeError(f"{limits.device} width {total:.3f} um needs more than {MAX_FINGERS} fingers "
                    f"of {WIDTHS[band][-1]} um; refused")


def on_grid(band, width):
    """The stated width nearest WIDTH, the wider of two equally near."""
    return min(WIDTHS[band], key=lambda value: (round(abs(value - width), 9), -value))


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


def space(entry):
    """Every size of ENTRY's search space."""
    return list(itertools.product(*(choices(variable.band) for variable in variables(entry))))


def largest(entry):
    return tuple(choices(variable.band)[-1] for variable in variables(entry))


def first(entry):
    """The entry's own size moved onto the stated widths and finger counts."""
    return tuple((min(max(fingers, 1), MAX_FINGERS), on_grid(variable.band, width))
                 for variable, (fingers, width) in zip(variables(entry), start(entry), strict=True))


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
    try:
        return energy.nodes(ports, cell, pin, pin_node, side, out_node)
    except energy.EnergyError as error:
        raise SizeError(str(error)) from None


def arcs_of(cell):
    """(pin, side, sense, point) of every fixture of a one-output cell."""
    if len(cell.outputs) != 1:
        raise SizeError(f"{cell.name}: the loop sizes cells of one output")
    output = next(iter(cell.outputs))
    found = []
    for pin in cell.inputs:
        try:
            side, sense = cell.unate_side(pin, output)
        except logic.LogicError as error:
            raise SizeError(str(error)) from None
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
# Candidates and the choice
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
    ratios: dict = dataclasses.field(default_factory=dict)
    excess: float = math.nan

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def meets(self):
        return self.ok and self.excess <= TARGET

    def met(self):
        """(row, corner) of every bound this candidate meets."""
        return {(row, corner) for row, by_corner in self.ratios.items()
                for corner, value in by_corner.items() if value <= TARGET}


def ratios_of(figures, limit, short):
    """Each figure over its bound, by specification figure and corner."""
    found = {}
    for reduction, pattern in ROWS.items():
        row = pattern.format(cell=short)
        found[row] = {corner: figures[corner][reduction] / limit[row] for corner in figures}
    return found


def _small(candidate):
    return round(candidate.area, 6), round(candidate.gate_width, 6), candidate.number


def choose(candidates):
    """The chosen candidate, and the rows it trades by (row, corner).

    Of the candidates that meet every bound, the least area, then the least
    gate width. When none does, every bound that some candidate met binds,
    and of the candidates that meet those, the least area within SPREAD of
    the least worst figure. A bound met by some candidate but not by the one
    chosen (when no candidate meets all that bind) is traded."""
    good = [candidate for candidate in candidates if candidate.ok]
    if not good:
        return None, {}
    meeting = [candidate for candidate in good if candidate.meets]
    if meeting:
        return min(meeting, key=_small), {}

    binding = set().union(*(candidate.met() for candidate in good))
    most = max(len(candidate.met() & binding) for candidate in good)
    pool = [candidate for candidate in good if len(candidate.met() & binding) == most]
    least = min(candidate.excess for candidate in pool)
    near = [candidate for candidate in pool if candidate.excess <= least * (1 + SPREAD)]
    chosen = min(near, key=_small)

    traded = {}
    for row, corner in sorted(binding - chosen.met()):
        holder = min((candidate for candidate in good if (row, corner) in candidate.met()),
                     key=lambda c: (c.ratios[row][corner], c.number))
        traded[row, corner] = holder.number
    return chosen, traded


def best(candidates):
    return choose(candidates)[0]


def front(candidates):
    """Candidates on the Pareto front of area against worst figure."""
    ordered = sorted((c for c in candidates if c.ok), key=lambda c: (c.area, c.excess, c.number))
    found = []
    for candidate in ordered:
        if not found or candidate.excess < found[-1].excess:
            found.append(candidate)
    return found


def reach(candidates, entry, chosen=None, traded=None):
    """Least figure of every row and corner over the measured candidates, with
    the candidate that reached it and the state of that bound."""
    good = [candidate for candidate in candidates if candidate.ok]
    if not good:
        return {}
    whole = largest(entry) in {candidate.size for candidate in good}
    traded = traded or {}
    found = {}
    for row in good[0].ratios:
        found[row] = {}
        for corner in good[0].ratios[row]:
            holder = min(good, key=lambda c: (c.ratios[row][corner], c.number))
            ratio = holder.ratios[row][corner]
            if chosen is not None and (row, corner) in chosen.met():
                state = "met"
            elif (row, corner) in traded:
                state = "traded"
            elif whole:
                state = "out of reach"
            else:
                state = "not reached within the count"
            found[row][corner] = {"ratio": ratio, "candidate": holder.number,
                                  "size": holder.size, "state": state}
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def design(entry, size):
    """Starting candidates: the start, the largest size, each total width up
    and down, all up."""
    names = [variable.band for variable in variables(entry)]
    base = totals(size)
    points = [("start", size), ("largest", largest(entry))]
    for index, variable in enumerate(variables(entry)):
        for label, factor in (("up", UP), ("down", DOWN)):
            point = list(base)
            point[index] *= factor
            points.append((f"{variable.name} {label}", point))
    points.append(("all up", [value * UP for value in base]))

    found = []
    for label, point in points:
        if label in ("start", "largest"):
            snapped = tuple(point)
        else:
            snapped = tuple(snap(band, _clamp(band, value)) for band, value in zip(names, point))
        if snapped not in [item[1] for item in found]:
            found.append((label, snapped))
    return found


def _clamp(band, total):
    return min(max(total, WIDTHS[band][0]), MAX_FINGERS * WIDTHS[band][-1])


def features(points, quadratic):
    """Model terms of log total widths: constant, linear, and with QUADRATIC
    every square and product."""
    points = np.asarray(points, dtype=float)
    columns = [np.ones(len(points))] + [points[:, i] for i in range(points.shape[1])]
    if quadratic:
        for i in range(points.shape[1]):
            for j in range(i, points.shape[1]):
                columns.append(points[:, i] * points[:, j])
    return np.stack(columns, axis=1)


def log_totals(sizes):
    return np.array([[math.log(value) for value in totals(chosen)] for chosen in sizes])


def fit(candidates, short, limit):
    """(quadratic, (row, corner) of each model, coefficients of each) of a
    least-squares model of log figure over bound in log total widths; None
    with too few measured candidates. The quadratic terms come in once there
    are two candidates more than terms."""
    good = [c for c in candidates if c.ok]
    if not good:
        return None
    free = len(good[0].size)
    if len(good) < free + 2:
        return None
    quadratic = len(good) >= 1 + free + free * (free + 1) // 2 + 2
    matrix = features(log_totals([c.size for c in good]), quadratic)
    keys, models = [], []
    for corner in good[0].figures:
        for reduction, pattern in ROWS.items():
            row = pattern.format(cell=short)
            values = np.array([math.log(c.figures[corner][reduction] / limit[row]) for c in good])
            coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
            keys.append((row, corner))
            models.append(coefficients)
    return quadratic, keys, models


def predicted(model, points):
    """Modelled figure over bound of every row and corner (first axis, in the
    order of the model's keys) at log total widths POINTS."""
    quadratic, _, models = model
    matrix = features(points, quadratic)
    return np.exp(np.stack([matrix @ coefficients for coefficients in models]))


def smaller(entry, size):
    """One finger fewer, or the next narrower width, on each variable."""
    found = []
    for index, variable in enumerate(variables(entry)):
        fingers, width = size[index]
        widths = WIDTHS[variable.band]
        steps = []
        if fingers > 1:
            steps.append(("fewer finger", (fingers - 1, width)))
        if width in widths and widths.index(width) > 0:
            steps.append(("narrower", (fingers, widths[widths.index(width) - 1])))
        for label, choice in steps:
            moved = list(size)
            moved[index] = choice
            found.append((f"{variable.name} {label}", tuple(moved)))
    return found


def neighbours(entry, size):
    """Steps of one variable: one finger fewer or more, the next width down or
    up, and the next total width down or up, which may change both."""
    found = list(smaller(entry, size))
    for index, variable in enumerate(variables(entry)):
        fingers, width = size[index]
        widths = WIDTHS[variable.band]
        order = choices(variable.band)
        steps = []
        if fingers < MAX_FINGERS:
            steps.append(("more finger", (fingers + 1, width)))
        if width in widths and widths.index(width) < len(widths) - 1:
            steps.append(("wider", (fingers, widths[widths.index(width) + 1])))
        if (fingers, width) in order:
            place = order.index((fingers, width))
            if place > 0:
                steps.append(("next total down", order[place - 1]))
            if place < len(order) - 1:
                steps.append(("next total up", order[place + 1]))
        for label, choice in steps:
            moved = list(size)
            moved[index] = choice
            found.append((f"{variable.name} {label}", tuple(moved)))
    unique = []
    for label, moved in found:
        if moved not in [item[1] for item in unique]:
            unique.append((label, moved))
    return unique


def converged(entry, candidates, incumbent):
    """The incumbent meets its bounds and each neighbour one finger fewer or
    one width narrower was tried and does not."""
    if incumbent is None or not incumbent.meets:
        return False
    tried = {c.size: c for c in candidates}
    for _, size in smaller(entry, incumbent.size):
        if size not in tried or tried[size].meets:
            return False
    return True


def default_count(free):
    return max(COUNT_PER_VARIABLE * free, REPLAY_COUNT)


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
        self.count = default_count(self.free) if count is None else count
        if self.count < 1:
            raise SizeError(f"{cell}: candidate count {self.count} must be at least 1")
        self.jobs = jobs
        self.say = say
        self.candidates = []
        self.space = None

    def _record(self, candidate, outcome):
        """Store what OUTCOME() returns, or the error it raises."""
        try:
            area, figures = outcome()
            candidate.area = area
            candidate.figures = figures
            candidate.gate_width = gate_width(self.entry, candidate.size)
            candidate.ratios = ratios_of(figures, self.limit, self.short)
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
        planned = design(self.entry, first(self.entry))
        planned = planned[:min(len(planned), 2 * self.free + 3, self.count)]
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

        chosen, traded = choose(self.candidates)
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
            "traded": [{"row": row, "corner": corner, "candidate": number}
                       for (row, corner), number in traded.items()],
            "reach": reach(self.candidates, self.entry, chosen, traded),
            "front": [c.number for c in front(self.candidates)],
            "candidates": [dataclasses.asdict(c) for c in self.candidates],
        }

    def _ranked(self, incumbent):
        """Measured candidates to step from, the incumbent first."""
        def key(candidate):
            if candidate.meets:
                return (0,) + _small(candidate)
            return (1, candidate.excess) + _small(candidate)
        others = sorted((c for c in self.candidates if c.ok and c is not incumbent), key=key)
        return [incumbent] + others

    def _next(self):
        tried = {c.size for c in self.candidates}
        incumbent = best(self.candidates)
        if incumbent is None:
            return None, None
        model = fit(self.candidates, self.short, self.limit)
        # Two steps in three stay next to the ranked candidates, because a best
        # size at the edge of a bound lies where the model is least sure.
        local = len(self.candidates) % 3 != 0

        for candidate in self._ranked(incumbent):
            steps = {size: label for label, size in neighbours(self.entry, candidate.size)
                     if size not in tried}
            if not steps:
                continue
            if model is None:
                size = next(iter(steps))
                return size, f"{steps[size]} of {candidate.number + 1}"
            if local:
                size = self._modelled(model, lambda size: size in steps)
                return size, f"{steps[size]} of {candidate.number + 1}"
            break
        if model is not None:
            size = self._modelled(model, lambda size: size not in tried)
            if size is not None:
                return size, "model"
        for size in space(self.entry):
            if size not in tried:
                return size, "untried"
        return None, None

    def _modelled(self, model, allowed):
        """Of the sizes ALLOWED, the one the model ranks first by the rule of
        choose: least gate width of those modelled to meet every bound;
        otherwise, of those modelled to meet every bound some candidate met,
        the least modelled worst figure; otherwise the one nearest those
        bounds."""
        if self.space is None:
            self.space = space(self.entry)
            self.points = log_totals(self.space)
            self.widths = np.array([gate_width(self.entry, size) for size in self.space])
        open_ = np.array([allowed(size) for size in self.space])
        if not open_.any():
            return None
        ratios = predicted(model, self.points)
        worst = ratios.max(axis=0)

        meeting = open_ & (worst <= TARGET)
        if meeting.any():
            return self.space[int(np.flatnonzero(meeting)[np.argmin(self.widths[meeting])])]
        binding = set().union(*(c.met() for c in self.candidates if c.ok))
        rows = [index for index, key in enumerate(model[1]) if key in binding]
        need = ratios[rows].max(axis=0) if rows else np.zeros(len(self.space))
        feasible = open_ & (need <= TARGET)
        if not feasible.any():
            return self.space[int(np.flatnonzero(open_)[np.argmin(need[open_])])]
        return self.space[int(np.flatnonzero(feasible)[np.argmin(worst[feasible])])]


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

def _state_text(row, corner, info, bound, evaluated):
    figure = info["ratio"] * bound
    where = f"candidate {info['candidate'] + 1}"
    if info["state"] == "traded":
        return f"{corner} traded, met by {where} at {figure:.3f}"
    if info["state"] == "out of reach":
        return f"{corner} out of reach with the largest size tried, least {figure:.3f} ({where})"
    if info["state"] == "not reached within the count":
        return f"{corner} not reached within the count, least {figure:.3f} ({where} of {evaluated})"
    raise SizeError(f"{row} at {corner} is over its bound but its state is {info['state']!r}")


def over_bound_lines(report, limit, drive=None):
    """One line for each figure of the chosen candidate over its bound, with
    the state of each corner's bound and, for a driven row over at ss, the
    drive per um of DRIVE."""
    short = report["cell"].removeprefix("prelix__")
    chosen = report["chosen"]
    if chosen is None:
        return [f"{report['cell']:<16} no candidate was measured"]
    figures = report["candidates"][chosen]["figures"]
    reached = report.get("reach")
    if not isinstance(reached, dict):
        raise SizeError(f"{report['cell']}: the report holds no reach")
    lines = []
    for reduction, pattern in ROWS.items():
        name = pattern.format(cell=short)
        values = {corner: figures[corner][reduction] for corner in figures}
        over = [corner for corner, value in values.items() if value > limit[name]]
        if not over:
            continue
        shown = ", ".join(f"{value:.3f} at {corner}" for corner, value in values.items())
        try:
            states = [_state_text(name, corner, reached[name][corner], limit[name],
                                  report["evaluated"]) for corner in over]
        except KeyError as error:
            raise SizeError(f"{report['cell']}: no reach of {name} at {error}") from None
        line = (f"{report['cell']:<16} {name:<24} {shown}; at most {limit[name]:g} "
                f"(candidate {chosen + 1} of {report['evaluated']}); " + "; ".join(states))
        if reduction == "driven_ratio" and "ss" in over:
            if not drive:
                raise SizeError(f"{report['cell']}: {name} is over at ss, and no drive "
                                f"figures are given to cite")
            line += f"; {drive}"
        lines.append(line)
    return lines


def write_over_bound(path, reports, limit, drive=None):
    """Replace the lines of the cells in REPORTS; keep the others."""
    path = pathlib.Path(path)
    kept = []
    if path.is_file():
        names = {report["cell"] for report in reports}
        kept = [line for line in path.read_text().splitlines()
                if line.strip() and not line.startswith("#") and line.split()[0] not in names]
    lines = kept + [line for report in reports for line in over_bound_lines(report, limit, drive)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# Generated by {COMMAND}: figures of each sized cell over its bound\n"
                    + "".join(line + "\n" for line in sorted(lines)))
    return lines


def reach_lines(report, limit, entry):
    """The least figure of every row and corner, the size that reached it,
    and the state of the bound."""
    lines = []
    for row, by_corner in report["reach"].items():
        for corner, info in by_corner.items():
            lines.append(f"{report['cell']} reach {row} at {corner}: least "
                         f"{info['ratio'] * limit[row]:.3f} (candidate {info['candidate'] + 1}, "
                         f"{size_text(entry, info['size'])}), at most {limit[row]:g}, "
                         f"{info['state']}")
    for item in report["traded"]:
        lines.append(f"{report['cell']} traded {item['row']} at {item['corner']}: met by "
                     f"candidate {item['candidate'] + 1}")
    return lines


def front_lines(report):
    lines = []
    for number in report["front"]:
        candidate = report["candidates"][number]
        mark = " (chosen)" if number == report["chosen"] else ""
        lines.append(f"{report['cell']} front: candidate {number + 1}, area "
                     f"{candidate['area']:.4f} um2, figure {candidate['excess']:.3f}{mark}")
    return lines


def pending_misses(over_bound_text, pending_text, limits):
    """Over-bound figures whose specification row is not in the pending list,
    where a row may name it through a * as the sign-off reads them."""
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
        key = f"prelix:spec:{rows[words[1]]}"
        if not any(fnmatch.fnmatchcase(key, pattern) for pattern in listed):
            missing.append(key)
    return missing


def plot(report, path):
    """Area against worst figure with the Pareto front, and the worst figure
    against candidate number."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [c for c in report["candidates"] if c["status"] == "ok"]
    edge = [report["candidates"][number] for number in report["front"]]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 7))
    top.plot([c["area"] for c in measured], [c["excess"] for c in measured], "o",
             color="lightgrey", label="candidates")
    top.plot([c["area"] for c in edge], [c["excess"] for c in edge], "o-", label="Pareto front")
    if report["chosen"] is not None:
        chosen = report["candidates"][report["chosen"]]
        top.plot([chosen["area"]], [chosen["excess"]], "*", markersize=14, color="red",
                 label=f"chosen ({chosen['number'] + 1})")
    top.axhline(1.0, linestyle="--", color="grey")
    top.set_xlabel("area (um2)")
    top.set_ylabel("worst figure / bound")
    top.set_title(f"{report['cell']}: {report['evaluated']} candidates, {report['stop']}")
    top.legend(fontsize="small")
    bottom.plot([c["number"] + 1 for c in measured], [c["excess"] for c in measured], "o-")
    bottom.axhline(1.0, linestyle="--", color="grey")
    bottom.set_ylabel("worst figure / bound")
    bottom.set_xlabel("candidate")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Whole space
# ------------------------------------------------------------------------------

FIGURE_KEYS = ("worst_ps", "kit_worst_ps", "delay_ratio", "arc_ratio", "driven_ratio")
TABLE_COLUMNS = (("size", "area_um2", "gate_um")
                 + tuple(f"{corner}_{key}" for corner in CORNERS for key in FIGURE_KEYS)
                 + ("error",))


def size_token(size):
    return ",".join(f"{fingers}x{width:.2f}" for fingers, width in size)


def parse_size(entry, token, source):
    parts = token.split(",")
    chosen = variables(entry)
    if len(parts) != len(chosen):
        raise SizeError(f"{source}: size {token!r} has {len(parts)} variables, not {len(chosen)}")
    size = []
    for variable, part in zip(chosen, parts):
        match = re.fullmatch(r"([1-9]\d*)x(\d+\.\d+)", part)
        if not match:
            raise SizeError(f"{source}: size {token!r} is garbled")
        choice = (int(match.group(1)), float(match.group(2)))
        if choice not in choices(variable.band):
            raise SizeError(f"{source}: {variable.name} {part} is outside the search space")
        size.append(choice)
    return tuple(size)


def commit_text():
    """The commit of the sources, and whether they held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "prelix", "cells/sizes.toml",
                                  str(LIMITS)], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizeError(f"cannot read the commit: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def table_text(cell, entry, results, twin, commit):
    """The whole-space table: a row a size, in the order of the space."""
    short = cell.removeprefix("prelix__")
    twin_text = ", ".join(f"{twin[corner]['kit_worst_ps']:.1f} ps at {corner}" for corner in twin)
    lines = ["# " + "-" * 78,
             f"# grid_{short}.tsv     Whole search space of {cell}",
             "# " + "-" * 78,
             f"# Generated by {COMMAND} --grid {cell} at commit {commit}.",
             f"# Twin {KIT_PREFIX}{short}: worst arc {twin_text}.",
             "\t".join(TABLE_COLUMNS)]
    for size in space(entry):
        outcome = results[size]
        if isinstance(outcome, str):
            fields = ["-"] * (len(TABLE_COLUMNS) - 2) + [outcome.replace("\t", " ").replace("\n", " ")]
        else:
            area, figures = outcome
            fields = [f"{area:.4f}", f"{gate_width(entry, size):.4f}"]
            fields += [f"{figures[corner][key]:.6g}" for corner in CORNERS for key in FIGURE_KEYS]
            fields.append("")
        lines.append("\t".join([size_token(size)] + fields))
    return "\n".join(lines) + "\n"


def read_table(text, entry, source="table"):
    """Size to (area, figures by corner), or to its error text, for every size
    of ENTRY's space."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0][1].split("\t")) != TABLE_COLUMNS:
        raise SizeError(f"{source}: the first row is not the table's header")
    found = {}
    for number, line in lines[1:]:
        where = f"{source}:{number}"
        fields = line.split("\t")
        if len(fields) != len(TABLE_COLUMNS):
            raise SizeError(f"{where}: {len(fields)} fields, not {len(TABLE_COLUMNS)}")
        size = parse_size(entry, fields[0], where)
        if size in found:
            raise SizeError(f"{where}: size {fields[0]} is listed twice")
        numbers, error = fields[1:-1], fields[-1].strip()
        if error:
            if any(field != "-" for field in numbers):
                raise SizeError(f"{where}: a failed size holds figures")
            found[size] = error
            continue
        try:
            values = [float(field) for field in numbers]
        except ValueError:
            raise SizeError(f"{where}: a figure is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizeError(f"{where}: a figure is not a positive number")
        keyed = dict(zip(TABLE_COLUMNS[1:-1], values))
        figures = {corner: {key: keyed[f"{corner}_{key}"] for key in FIGURE_KEYS}
                   for corner in CORNERS}
        found[size] = (keyed["area_um2"], figures)
    missing = len(set(space(entry)) - set(found))
    if missing:
        raise SizeError(f"{source}: {missing} sizes of the space are missing")
    return found


def table_candidates(table, entry, limit, short):
    """Every measured size of a table as a candidate, in the space's order."""
    found = []
    for number, size in enumerate(space(entry)):
        outcome = table[size]
        candidate = Candidate(number, size, "table")
        if isinstance(outcome, str):
            candidate.status, candidate.error = "failed", outcome
        else:
            candidate.area, candidate.figures = outcome
            candidate.gate_width = gate_width(entry, size)
            candidate.ratios = ratios_of(candidate.figures, limit, short)
            candidate.excess = excess(candidate.figures, limit, short)
            candidate.status = "ok"
        found.append(candidate)
    return found


def grid(cell, sizes, jobs, runs, out):
    """Every size of CELL's space through the loop's own evaluation."""
    if cell not in sizes:
        raise SizeError(f"{cell} has no entry in the sizes file")
    entry = sizes[cell]
    commit = commit_text()
    folder = pathlib.Path(runs) / cell / "grid"
    kit, driver = twin_arcs(cell, folder / "kit")
    every = space(entry)
    print(f"{COMMAND}: {cell}: {len(every)} sizes, {jobs} workers", flush=True)

    def one(number, size):
        run = folder / str(number)
        try:
            area, arcs = evaluate(cell, entry_for(entry, size), run, kit, driver_netlist=driver)
            figures = {corner: reduce(arcs[corner], kit[corner], f"{cell} at {corner}")
                       for corner in arcs}
            shutil.rmtree(run, ignore_errors=True)
            return area, figures
        except (SizeError, CharError, ToolError, rules.DeviceError, OSError) as error:
            return str(error)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(one, number, size): size for number, size in enumerate(every)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            size = futures[future]
            results[size] = future.result()
            state = "FAILED" if isinstance(results[size], str) else f"area {results[size][0]:.4f} um2"
            print(f"{COMMAND}: {cell} grid {done}/{len(every)}: {size_text(entry, size)}, {state}",
                  flush=True)
    twin = {corner: {"kit_worst_ps": worst(kit[corner][key] for key in kit[corner]
                                           if key.split("_")[1] == "ramp")} for corner in kit}
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(cell, entry, results, twin, commit))
    print(f"{COMMAND}: wrote {out}", flush=True)
    return results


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
        number = report["chosen"]
        report["entry"] = entry_for(entry, loop.candidates[number].size)
        report["energy"] = cycle_energies(cell, folder, number, driver)
        report["twin_area"] = twin_area(cell)
    (folder / REPORT).write_text(json.dumps(report, indent=1))
    return report


def cycle_energies(cell, folder, number, driver):
    """Energy per cycle of the chosen candidate and of its twin, in fJ."""
    twin = KIT_PREFIX + cell.removeprefix("prelix__")
    folder = pathlib.Path(folder)
    try:
        ours = energy.cycle(cell, cell, folder / str(number) / "extracted" / f"{cell}.spice",
                            driver, folder / str(number) / "energy")
        theirs = energy.cycle(cell, twin, folder / "kit" / "extracted" / f"{twin}.spice",
                              driver, folder / "kit" / "energy")
    except energy.EnergyError as error:
        raise SizeError(f"energy per cycle of {cell}: {error}") from None
    return {corner: {"cell_fj": ours[corner], "twin_fj": theirs[corner]} for corner in ours}


def twin_area(cell):
    """Area of the kit twin from the kit's LEF, in um2."""
    twin = KIT_PREFIX + cell.removeprefix("prelix__")
    path = kit_root() / KIT_LEF
    try:
        width, height = lef.macro_size(path.read_text(), twin, str(path))
    except (OSError, lef.LefError) as error:
        raise SizeError(f"area of {twin}: {error}") from None
    return width * height


def chosen_line(report, entry):
    """The chosen candidate with its area and energy beside the twin's."""
    number = report["chosen"]
    candidate = report["candidates"][number]
    energies = report["energy"]
    shown = ", ".join(f"{energies[corner]['cell_fj']:.2f} fJ at {corner} (twin "
                      f"{energies[corner]['twin_fj']:.2f})" for corner in energies)
    return (f"{report['cell']}: chose candidate {number + 1} of {report['evaluated']} "
            f"({report['stop']}): {size_text(entry, candidate['size'])}, area "
            f"{candidate['area']:.4f} um2 (twin {report['twin_area']:.4f}), energy per cycle "
            f"{shown}, figure {candidate['excess']:.3f} of bound")


def drive_phrase(path):
    """The drive figures an over-bound line of a driven row cites."""
    from prelix import drive
    try:
        return drive.cite(drive.load(path), "ss")
    except drive.DriveError as error:
        raise SizeError(f"drive figures: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size cells under the delay bounds")
    parser.add_argument("cells", nargs="*", help="cells to size (default: every cell with a twin)")
    parser.add_argument("--count", type=int, help="candidates a cell (default: the greater of "
                        f"{COUNT_PER_VARIABLE} a variable and {REPLAY_COUNT})")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file read")
    parser.add_argument("--write", help="sizes file to write the chosen widths to")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--over-bound", default=str(OVER_BOUND))
    parser.add_argument("--plots", default=str(PLOTS))
    parser.add_argument("--drive", default=str(DRIVE), help="drive figures of make drive")
    parser.add_argument("--grid", action="store_true",
                        help="measure every size of one cell's space instead")
    parser.add_argument("--table", help="table written by --grid (default build/size/grid_CELL.tsv)")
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
        if options.grid:
            if len(options.cells) != 1:
                raise SizeError("--grid takes exactly one cell")
            cell = options.cells[0]
            table = options.table or PLOTS / f"grid_{cell.removeprefix('prelix__')}.tsv"
            grid(cell, sizes, options.jobs, options.runs, table)
            return

        cells = options.cells or [f"prelix__{short}" for short in CELLS]
        limit = bounds(limits, [cell.removeprefix("prelix__") for cell in cells])
        drive_text = drive_phrase(options.drive)
        reports = []
        for cell in cells:
            report = size_cell(cell, sizes, limit, options.count, options.jobs, options.runs)
            reports.append(report)
            chosen = report["chosen"]
            if chosen is None:
                raise SizeError(f"{cell}: no candidate of {report['evaluated']} was measured")
            for line in front_lines(report) + reach_lines(report, limit, sizes[cell]):
                print(f"{COMMAND}: {line}", flush=True)
            print(f"{COMMAND}: {chosen_line(report, sizes[cell])}", flush=True)
            plot(report, pathlib.Path(options.plots) / f"{cell}.png")
            if options.write:
                target = pathlib.Path(options.write)
                text = target.read_text() if target.is_file() else sizes_path.read_text()
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(rewrite(text, cell, report["entry"]))
        lines = write_over_bound(options.over_bound, reports, limit, drive_text)
        for line in lines:
            print(f"{COMMAND}: OVER BOUND {line}")
    except (SizeError, CompareError, CharError, ToolError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"{COMMAND}: {error}")


if __name__ == "__main__":
    main()
