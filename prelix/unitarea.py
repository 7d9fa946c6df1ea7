# ------------------------------------------------------------------------------
# unitarea.py     Pre-stop unit area against its static mapping
# ------------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re
import subprocess
import textwrap

from prelix import domino, prestop
from prelix.tools import kit_root, require
from prelix.views import lef

SOURCE = pathlib.Path(__file__).with_name("prestop_static.v")
TOP = "prestop_static"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
LEF_FOLDER = pathlib.Path("build/lef")
RUNS = pathlib.Path("build/compare")

# per-type areas of a stat report are printed to five significant digits
ROUNDING = 1e-4


class UnitAreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Unit area from the LEF sizes
# ------------------------------------------------------------------------------

def unit_cells():
    """Count of each cell in the pre-stop unit, as prelix.prestop builds it."""
    counts = {prestop.INVERTER: len(domino.DATA)}
    for cell in prestop.CELLS.values():
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def lef_path(folder, cell):
    return pathlib.Path(folder) / f"{cell}.lef"


def missing_lefs(folder=LEF_FOLDER, cells=None):
    cells = unit_cells() if cells is None else cells
    return [cell for cell in cells if not lef_path(folder, cell).is_file()]


def unit_area(folder=LEF_FOLDER, cells=None):
    """Sum of the LEF areas of the unit's cells, in um2."""
    cells = unit_cells() if cells is None else cells
    if not cells:
        raise UnitAreaError("no cells to sum")
    total = 0.0
    for cell, count in cells.items():
        path = lef_path(folder, cell)
        try:
            text = path.read_text()
        except OSError as error:
            raise UnitAreaError(f"cannot read the LEF of {cell}: {error}") from None
        try:
            width, height = lef.macro_size(text, cell, str(path))
        except lef.LefError as error:
            raise UnitAreaError(str(error)) from None
        if width <= 0 or height <= 0:
            raise UnitAreaError(f"{path}: {cell} is {width:g} x {height:g} um")
        total += count * width * height
    return total


# ------------------------------------------------------------------------------
# Static mapping with Yosys and ABC
# ------------------------------------------------------------------------------

AREA_LINE = re.compile(r"Chip area for module '\\?([^']+)':\s*(.*)")
CELLS_LINE = re.compile(r"(\d+)\s+(\S+)\s+cells")
CELL_ROW = re.compile(r"(\d+)\s+(\S+)\s+(\S+)")


def _number(text, what, source):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise UnitAreaError(f"{source}: cannot read {what} {text!r}")
    return value


def parse_stat(text, top=TOP, source="stat report"):
    """Chip area of TOP in a Yosys 'stat -liberty' report, in um2.

    Every cell must be a kit cell with a known area, and the per-type rows
    must add up to the chip area."""
    lines = [line.strip() for line in text.splitlines()]

    unknown = [line for line in lines if line.endswith("is unknown!")]
    if unknown:
        raise UnitAreaError(f"{source}: {unknown[0]}")

    # chip area
    found = [line for line in lines if line.startswith("Chip area")]
    if not found:
        raise UnitAreaError(f"{source}: no chip area line")
    if len(found) > 1:
        raise UnitAreaError(f"{source}: {len(found)} chip area lines, expected one")
    match = AREA_LINE.fullmatch(found[0])
    if not match:
        raise UnitAreaError(f"{source}: cannot read {found[0]!r}")
    if match.group(1) != top:
        raise UnitAreaError(f"{source}: chip area of {match.group(1)}, not {top}")
    area = _number(match.group(2), "chip area", source)

    # cell rows
    starts = [index for index, line in enumerate(lines) if CELLS_LINE.fullmatch(line)]
    if len(starts) != 1:
        raise UnitAreaError(f"{source}: {len(starts)} cell count lines, expected one")
    count, cells_area = CELLS_LINE.fullmatch(lines[starts[0]]).groups()
    rows = []
    for line in lines[starts[0] + 1:]:
        row = CELL_ROW.fullmatch(line)
        if not row:
            break
        rows.append(row.groups())
    if not rows:
        raise UnitAreaError(f"{source}: no cell rows")
    others = [name for _, _, name in rows if not name.startswith(KIT_PREFIX)]
    if others:
        raise UnitAreaError(f"{source}: cells outside the kit: {', '.join(others)}")
    if sum(int(number) for number, _, _ in rows) != int(count):
        raise UnitAreaError(f"{source}: cell rows do not add up to {count} cells")
    rows_area = sum(_number(value, f"area of {name}", source) for _, value, name in rows)
    for what, value in (("cell rows add up to", rows_area),
                        ("cell count line gives", _number(cells_area, "cell area", source))):
        if abs(value - area) > ROUNDING * area:
            raise UnitAreaError(f"{source}: {what} {value:g} um2, the chip area is {area:g}")
    return area


def script(source, liberty, report):
    return "; ".join([
        f"read_verilog {source}",
        f"synth -top {TOP}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -o {report} stat -liberty {liberty}",
    ])


def yosys_version(yosys):
    result = subprocess.run([yosys, "-V"], capture_output=True, text=True)
    match = re.match(r"Yosys (\S+)", result.stdout.strip())
    if result.returncode != 0 or not match:
        output = (result.stdout + result.stderr).strip()
        raise UnitAreaError(f"cannot read the Yosys version: {output[-300:]}")
    return match.group(1)


def static_area(source=SOURCE, liberty=None, runs=RUNS):
    """Area of the unit's function mapped onto the kit's cells, in um2, with
    the Yosys version and the command line that made it."""
    yosys = require("yosys")
    liberty = pathlib.Path(liberty) if liberty else kit_root() / LIBERTY
    if not liberty.is_file():
        raise UnitAreaError(f"no Liberty {liberty}")
    runs = pathlib.Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    report = runs / f"{TOP}.stat"
    log = runs / f"{TOP}.log"

    # a report left by an earlier run must not be read as this one's
    report.unlink(missing_ok=True)
    command = [yosys, "-q", "-l", str(log), "-p", script(source, liberty, report)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise UnitAreaError(f"yosys failed on {source}: {output[-600:]}")
    try:
        text = report.read_text()
    except OSError as error:
        raise UnitAreaError(f"yosys left no report: {error}") from None
    return parse_stat(text, TOP, str(report)), yosys_version(yosys), command


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Areas:
    """Static mapping and unit areas in um2; UNIT is None while MISSING
    names cells without a LEF."""
    static: float
    unit: float | None
    missing: list
    version: str
    liberty: str
    folder: str


def measure(folder=None, runs=None, liberty=None):
    """Both areas, the unit's only where every one of its cells has a LEF."""
    folder = LEF_FOLDER if folder is None else pathlib.Path(folder)
    static, version, _ = static_area(SOURCE, liberty, RUNS if runs is None else runs)
    missing = missing_lefs(folder)
    unit = None if missing else unit_area(folder)
    return Areas(static, unit, missing, version, pathlib.Path(liberty or LIBERTY).name, str(folder))


def missing_text(areas):
    return f"not drawn, no LEF in {areas.folder} for {', '.join(areas.missing)}"


def text(areas):
    unit = (missing_text(areas) if areas.unit is None
            else f"{areas.unit:8.3f} um2, {areas.unit / areas.static:.2f} of the static mapping")
    return "\n".join([
        f"Pre-stop unit against its static mapping (Yosys {areas.version} and ABC, "
        f"{areas.liberty}):",
        f"  {'static mapping of GT, LT and EQOUT':<38}  {areas.static:8.3f} um2",
        f"  {prestop.UNIT + ', sum of LEF areas':<38}  {unit}",
    ])


def _wrap(paragraph):
    """Lines of at most 76 characters that never break an inline literal."""
    parts = paragraph.split("``")
    parts[1::2] = [part.replace(" ", "\0") for part in parts[1::2]]
    lines = textwrap.wrap("``".join(parts), 76, break_long_words=False, break_on_hyphens=False)
    return [line.replace("\0", " ") for line in lines]


def _cell_words(counts):
    words = [f"``{cell}``" if count == 1 else f"{count} x ``{cell}``"
             for cell, count in sorted(counts.items(), key=lambda item: (item[1], item[0]))]
    return ", ".join(words[:-1]) + " and " + words[-1]


def section(areas, run):
    """Section of the comparison page; RUN names the command and date."""
    paragraph = (
        f"The pre-stop unit ``{prestop.UNIT}`` is compared with its function mapped "
        "onto the kit's static cells. GT, LT and EQOUT during evaluation, as "
        "functions of A1, A0, B1, B0 and EQIN (``prelix/prestop_static.v``), are "
        "mapped by Yosys and ABC onto the tt Liberty of sky130_fd_sc_hd, and the "
        "static area is that of ``stat -liberty``. PRE takes no part, because a "
        "static circuit has no precharge phase. The unit's area is the sum of the "
        f"LEF areas of its cells ({_cell_words(unit_cells())}).")
    unit = "not drawn" if areas.unit is None else f"{areas.unit:.3f}"
    lines = [
        "2. Pre-Stop Unit Against a Static Mapping",
        "=" * 41,
        "",
        *_wrap(paragraph),
        "",
        "The two areas are given in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 60 20",
        "",
        "   * - Figure",
        "     - Area (um2)",
        "   * - Static mapping of GT, LT and EQOUT",
        f"     - {areas.static:.3f}",
        f"   * - ``{prestop.UNIT}``, LEF areas",
        f"     - {unit}",
        "",
    ]
    if areas.unit is None:
        missing = " and ".join(", ".join(areas.missing).rsplit(", ", 1))
        note = (f"The unit's area is not given, because {areas.folder} holds no LEF for "
                f"{missing}. The static area is")
    else:
        note = (f"The unit takes {areas.unit / areas.static:.2f} times the static mapping's "
                "area. Both areas are")
    note += (f" from {run}, with Yosys {areas.version} (``synth``, ``abc -liberty``, "
             f"``stat -liberty``) on {areas.liberty}.")
    lines += [*_wrap(note), ""]
    return lines
