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

from prelix import logic
from prelix.tools import ToolError, kit_root, require
from prelix.views import lef

CONFIG = pathlib.Path("signoff/prelix.toml")
LIMITS = pathlib.Path("signoff/prelix.limits.toml")
CHECKS = pathlib.Path("signoff/checks.toml")
REPORT = pathlib.Path("build/signoff/prelix/report.json")
RUNS = pathlib.Path("build/compare")
OUR_LEF = "build/lef/prelix__{cell}.lef"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"

CELLS = ("inv_1", "inv_2", "buf_2", "nand2_1", "nor2_1", "nor3_1")
TIE_CELLS = ("conb_1",)
CORNERS = ("tt", "ss")
PARALLEL = 3
COMMAND = "python -m prelix.compare"

# cross-check bounds
DELAY_AGREEMENT = 0.01
REDUCTION_AGREEMENT = 1e-5
ENERGY_LOAD = 100e-15
ENERGY_AGREEMENT = 0.15
ENERGY_ARITHMETIC_FJ = 0.05
AREA_AGREEMENT = 1e-6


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

    def __init__(self, config, bench, corner, at=None):
        self.config = pathlib.Path(config)
        self.bench = bench
        self.corner = corner
        self.at = at
        self.seconds = None

    @property
    def name(self):
        return " ".join(filter(None, (self.config.stem, self.bench, self.corner, self.at)))

    @property
    def folder(self):
        suffix = "-" + re.sub(r"\W", "", self.at) if self.at else ""
        return RUNS / f"{self.config.stem}-{self.bench}-{self.corner}{suffix}"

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
        if result.returncode not in (0, 1) or "SIGNOFF ERROR" in output:
            raise CompareError(f"{self.name}: signoff sim failed: {output[-600:]}")
        logs = sorted((self.folder / "spec" / self.bench).glob("*/run.log"))
        if len(logs) != 1:
            raise CompareError(f"{self.name}: expected one run.log under {self.folder}, "
                               f"found {len(logs)}: {output[-600:]}")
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
# Table
# ------------------------------------------------------------------------------

def ratio(ours, kit, what):
    if kit == 0:
        raise CompareError(f"{what}: the kit's figure is zero, so there is no ratio")
    return ours / kit


def rows(area, delay, energy, cells=CELLS, corners=CORNERS):
    """(cell, figure, unit, ours, kit, ratio) for the table.

    DELAY and ENERGY hold the figures of each corner's run, by corner."""
    table = []
    for cell in cells:
        entries = [("area", "um2", *area[cell])]
        for corner in corners:
            source = f"delay at {corner}"
            entries.append((f"worst delay, {corner}", "ps",
                            figure(delay[corner], f"{cell}_ps", source),
                            figure(delay[corner], f"{cell}_kit_ps", source)))
        for corner in corners:
            source = f"energy at {corner}"
            for edge in ("rise", "fall"):
                entries.append((f"energy per {edge}, {corner}", "fJ",
                                figure(energy[corner], f"{cell}_{edge}_fj", source),
                                figure(energy[corner], f"{cell}_kit_{edge}_fj", source)))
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


DIGITS = {"um2": 3, "ps": 1, "fJ": 2, "VDD": 4}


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


def rst(table, corners, date, out, found=()):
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
        "name on the netlists of ``signoff extract``. Delay is that of the worst arc",
        "over both output edges, 50% to 50%, with a 50 ps input slew (20% to 80%)",
        "and 10 fF on the output. Energy, with the same slew and load, is the",
        "internal energy drawn from VPWR and VPB for an output edge driven from",
        "input A, less leakage and, for a rising output, less the load's",
        "CV\\ :sup:`2`. A negative energy is charge that the input edge couples",
        "back into the supply. The tie cell's levels are those of HI loaded by",
        "10 uA to ground and LO by 10 uA from the supply, as fractions of VDD.",
        "Area is that of the LEF.",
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
        lines += ["", "The cells whose delay ratio lies above the specification's bound are",
                  "listed below.", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Corner", "     - Ratio", "     - Bound"]
        for cell, corner, value, bound in found:
            lines += [f"   * - {cell}", f"     - {corner}", f"     - {value:.3f}",
                      f"     - {bound:g}"]
    run = (f"Made by ``{COMMAND} --out {out}`` on {date}, from the delay and internal-energy "
           f"benches at {corner_words(corners)}.")
    lines += ["", *textwrap.wrap(run, 76, break_long_words=False, break_on_hyphens=False), ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Over-bound list
# ------------------------------------------------------------------------------

def delay_bounds(limits, cells=CELLS):
    """The specification's bound on delay.CELL_ratio, by cell."""
    bounds = {}
    for row in limits.get("spec", []):
        figure_name = row.get("figure", "")
        for cell in cells:
            if figure_name == f"delay.{cell}_ratio":
                if "max" not in row:
                    raise CompareError(f"specification row {row.get('name')} has no max")
                bounds[cell] = row["max"]
    missing = [cell for cell in cells if cell not in bounds]
    if missing:
        raise CompareError(f"no specification row bounds delay of {', '.join(missing)}")
    return bounds


def over_bound(delay, bounds, cells=CELLS, corners=CORNERS):
    """(cell, corner, ratio, bound) for every ratio above its bound."""
    found = []
    for cell in cells:
        for corner in corners:
            value = figure(delay[corner], f"{cell}_ratio", f"delay at {corner}")
            if value > bounds[cell]:
                found.append((cell, corner, value, bounds[cell]))
    return found


def over_bound_text(found):
    if not found:
        return "Over the delay bound: none"
    lines = ["Over the delay bound (specification rows delay.CELL_ratio):"]
    lines += [f"  {cell:<8} {corner}  ratio {value:.3f}, at most {bound:g}"
              for cell, corner, value, bound in found]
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
    runs = {(bench, corner): Run(CONFIG, bench, corner)
            for bench in ("delay", "internal", "tie") for corner in CORNERS}
    results = execute(list(runs.values()), jobs)
    delay = {corner: results[runs["delay", corner]] for corner in CORNERS}
    energy = {corner: results[runs["internal", corner]] for corner in CORNERS}
    tie = {corner: results[runs["tie", corner]] for corner in CORNERS}
    table = rows(areas(), delay, energy) + tie_rows(areas(TIE_CELLS), tie)
    found = over_bound(delay, delay_bounds(_toml(LIMITS)))
    print(text_table(table))
    print(over_bound_text(found))
    if out:
        out = pathlib.Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(rst(table, corners(), datetime.date.today().isoformat(), out, found))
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

    runs = {}
    for corner in CORNERS:
        runs["delay", corner] = Run(CONFIG, "delay", corner)
        runs["delay_check", corner] = Run(CHECKS, "delay_check", corner)
        runs["internal", corner] = Run(CONFIG, "internal", corner, f"cload={ENERGY_LOAD * 1e15:g}f")
    results = execute(list(runs.values()), jobs)

    pins = {cell: logic.cell(f"prelix__{cell}").inputs for cell in CELLS}
    for corner in CORNERS:
        delay = results[runs["delay", corner]]
        problems += check_reduction(delay, pins, corner)
        problems += check_delay(delay, results[runs["delay_check", corner]], corner)
        problems += check_energy(results[runs["internal", corner]], vdd[corner], corner)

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
                        help="cross-check the delay, energy and area figures instead")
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
    except (CompareError, ToolError, logic.LogicError) as error:
        sys.exit(f"prelix.compare: {error}")


if __name__ == "__main__":
    main()
