# ------------------------------------------------------------------------------
# drive.py     Drive per um of the finger widths against the kit
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import pathlib
import re
import shutil
import sys
import tomllib

from prelix import size
from prelix import template as t
from prelix.compare import CompareError, Run, check_corners, figure, figures
from prelix.netlist import rules
from prelix.tools import ToolError, require

CHECKS = pathlib.Path("signoff/checks.toml")
LIMITS = pathlib.Path("signoff/prelix.limits.toml")
BENCH = pathlib.Path("benches/drive.sp")
RUNS = pathlib.Path("build/drive")
TABLE = RUNS / "drive.json"
COMMAND = "python -m prelix.drive"
MAKE = "make drive"

CORNERS = ("tt", "ss")
KINDS = ("nfet", "pfet")

# finger widths of the sizing loop, and the devices of the kit's inv_1
WIDTHS = {"nfet": size.WIDTHS["n"],
          "pfet": size.WIDTHS["p"]}
KIT_WIDTHS = {"nfet": 0.65, "pfet": 1.0}
KIT_MODELS = {"nfet": t.NFET_MODEL, "pfet": t.PFET_MODEL}
SWEPT = ("nfet", 0.42)

# cross-check bounds
AGREEMENT = 0.01
REFERENCE_AGREEMENT = 1e-3     # one device bare and in the kit's cell


class DriveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def label(width):
    """Width as it appears in a figure name, such as 0p36."""
    return f"{width:.2f}".replace(".", "p")


def model(kind, width):
    return rules.nfet_model(width) if kind == "nfet" else rules.pfet_model(width)


def name(kind, width=None):
    """Figure of the bench: one of the loop's widths, or the kit reference."""
    return f"{kind}_{label(width) if width is not None else 'kit'}_ua_um"


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

FIXTURE = re.compile(r"X(nfet|pfet)_(\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)")
PER_UM = re.compile(r"let\s+(nfet|pfet)_(\w+)_ua_um\s*=\s*-1e6\s*\*\s*i\(v(\w+)\)\s*/\s*(\S+)")


def expected_fixtures():
    """Model, width and length of every fixture, by kind and tag."""
    found = {}
    for kind in KINDS:
        for width in WIDTHS[kind]:
            found[kind, label(width)] = (model(kind, width), width, t.GATE_LENGTH)
        found[kind, "kit"] = (KIT_MODELS[kind], KIT_WIDTHS[kind], t.GATE_LENGTH)
    return found


def check_deck(text, source=str(BENCH)):
    """Each fixture of the bench, and the width its current is divided by,
    against the loop's widths and the model rule."""
    fixtures, divisors = {}, {}
    for line in text.splitlines():
        line = line.strip()
        try:
            if match := FIXTURE.fullmatch(line):
                kind, tag, device, width, length = match.groups()
                fixtures[kind, tag] = (device, float(width), float(length))
            elif match := PER_UM.fullmatch(line):
                kind, tag, sense, width = match.groups()
                divisors[kind, tag] = (sense, float(width))
        except ValueError:
            raise DriveError(f"{source}: cannot read {line!r}") from None

    problems = []
    for (kind, tag), (device, width, length) in expected_fixtures().items():
        fixture = f"X{kind}_{tag}"
        if (kind, tag) not in fixtures:
            problems.append(f"no fixture {fixture}")
        else:
            drawn, drawn_width, drawn_length = fixtures[kind, tag]
            if (drawn != device or abs(drawn_width - width) > 1e-9
                    or abs(drawn_length - length) > 1e-9):
                problems.append(f"{fixture} is {drawn} w={drawn_width:g} l={drawn_length:g}, "
                                f"not {device} w={width:g} l={length:g}")
        if (kind, tag) not in divisors:
            problems.append(f"no figure {kind}_{tag}_ua_um")
        else:
            sense, divisor = divisors[kind, tag]
            if sense.lower() != f"{kind}_{tag}" or abs(divisor - width) > 1e-9:
                problems.append(f"{kind}_{tag}_ua_um is the current of V{sense} over "
                                f"{divisor:g} um, not of V{kind}_{tag} over {width:g} um")
    if problems:
        raise DriveError(f"{source}: " + "; ".join(problems))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def header(text, source):
    """Supply, temperature and process of a run deck's corner header."""
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)
    temp = re.search(r"(?im)^\.temp\s+(\S+)", text)
    process = re.search(r"(?im)^\.include\s+\S*/corners/(\w+)\.spice\s*$", text)
    if not (vdd and temp and process):
        raise DriveError(f"{source}: no corner header (.param vdd, .temp and the corner's models)")
    try:
        return float(vdd[1]), float(temp[1]), process[1]
    except ValueError:
        raise DriveError(f"{source}: cannot read the corner header") from None


def check_header(found, corner, source):
    vdd, temp, process = found
    if (abs(vdd - corner["vdd"]) > 1e-9 or abs(temp - corner["temp"]) > 1e-9
            or process != corner["process"]):
        raise DriveError(f"{source}: runs at {process}, {vdd:g} V, {temp:g} C, not "
                         f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C")


def simulate(bench, corner, config=CHECKS, runs=RUNS):
    """Figures of one signoff sim run, after its corner header is checked."""
    run = Run(config, bench, corner["name"], runs=runs, missed_rows=False)
    print(" ".join(run.command()), flush=True)
    try:
        found = run.execute()
        deck = run.log.with_name("run.sp")
        check_header(header(deck.read_text(), str(deck)), corner, str(deck))
    except CompareError as error:
        raise DriveError(str(error)) from None
    except OSError as error:
        raise DriveError(f"{bench} at {corner['name']}: {error}") from error
    return found


def parse(text, source):
    """Figures of an ngspice log; a garbled one fails when it is read."""
    try:
        return figures(text, source)
    except CompareError as error:
        raise DriveError(str(error)) from None


def read(table, figure_name, source):
    try:
        value = figure(table, figure_name, source)
    except CompareError as error:
        raise DriveError(str(error)) from None
    if not value > 0:
        raise DriveError(f"{source}: {figure_name} is {value:g} uA/um, not above zero")
    return value


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def difference(value, reference):
    return (value - reference) / reference


def check_agreement(what, value, reference, bound=AGREEMENT):
    """A figure against its second simulation, as a record for the table."""
    found = {"check": what, "figure": value, "reference": reference,
             "difference": difference(value, reference), "bound": bound}
    if abs(found["difference"]) > bound:
        raise DriveError(f"{what}: {value:.4f} against {reference:.4f} uA/um, "
                         f"{found['difference']:+.3%}, more than {bound:.1%} apart")
    return found


def corner_table(bench, sweep, corner):
    """Drive per um and ratio of every width at one corner, with its checks.

    BENCH and SWEEP hold the figures of the drive and drive_check runs."""
    source, second = f"drive at {corner['name']}", f"drive_check at {corner['name']}"
    kit = {kind: {"model": KIT_MODELS[kind], "width": KIT_WIDTHS[kind],
                  "ua_um": read(bench, name(kind), source)} for kind in KINDS}
    devices = []
    for kind in KINDS:
        for width in WIDTHS[kind]:
            value = read(bench, name(kind, width), source)
            devices.append({"kind": kind, "model": model(kind, width), "width": width,
                            "ua_um": value, "ratio": value / kit[kind]["ua_um"]})

    # second simulations: the gate sweep, and the kit's inv_1
    kind, width = SWEPT
    checks = [check_agreement(f"{kind} {width:.2f} um against the gate sweep",
                              read(bench, name(kind, width), source),
                              read(sweep, f"check_{name(kind, width)}", second)),
              check_agreement(f"{kind} kit against the gate sweep",
                              read(bench, name(kind), source),
                              read(sweep, f"check_{name(kind)}", second))]
    checks += [check_agreement(f"{kind} kit against the kit's inv_1",
                               read(bench, name(kind), source),
                               read(bench, f"inv_kit_{kind}_ua_um", source),
                               REFERENCE_AGREEMENT) for kind in KINDS]
    return {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "kit": kit, "devices": devices, "checks": checks}


def _number(value):
    return (not isinstance(value, bool) and isinstance(value, (int, float))
            and math.isfinite(value))


def _positive(row, *keys):
    return isinstance(row, dict) and all(_number(row.get(key)) and row[key] > 0 for key in keys)


def validate(table, source="drive table"):
    """Refuse a table with a corner, kind, figure or check missing or garbled,
    or a check past its bound."""
    def fail(text):
        raise DriveError(f"{source}: {text}")

    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict) or not corners:
        fail("no corners")
    for corner, found in corners.items():
        if not isinstance(found, dict):
            fail(f"corner {corner} is not a table")
        kit, devices, checks = found.get("kit"), found.get("devices"), found.get("checks")
        if not isinstance(kit, dict) or not isinstance(devices, list) or not devices:
            fail(f"corner {corner} has no kit devices or no widths")
        if any(not isinstance(row, dict) or row.get("kind") not in KINDS for row in devices):
            fail(f"corner {corner} holds a row of no device kind")

        for kind in KINDS:
            if not _positive(kit.get(kind), "width", "ua_um"):
                fail(f"corner {corner} has no kit {kind} figure")
            reference = kit[kind]["ua_um"]
            rows = [row for row in devices if row["kind"] == kind]
            if not rows:
                fail(f"corner {corner} has no {kind} width")
            for row in rows:
                if not _positive(row, "width", "ua_um", "ratio"):
                    fail(f"corner {corner} holds a garbled {kind} row {row!r}")
                if abs(row["ratio"] - row["ua_um"] / reference) > 1e-9 * row["ratio"]:
                    fail(f"corner {corner}: {kind} {row['width']:g} um has ratio "
                         f"{row['ratio']:g}, its figures give {row['ua_um'] / reference:g}")

        if not isinstance(checks, list) or not checks:
            fail(f"corner {corner} has no cross-check")
        for check in checks:
            if not (_positive(check, "figure", "reference", "bound")
                    and _number(check.get("difference"))):
                fail(f"corner {corner} holds a garbled check {check!r}")
            if abs(check["difference"]) > check["bound"]:
                fail(f"corner {corner}: {check.get('check')} is {check['difference']:+.3%} "
                     f"apart, more than {check['bound']:.1%}")
    return table


def load(path=TABLE):
    """The table written by make drive."""
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise DriveError(f"cannot read {path} (run {MAKE}): {error}") from error
    except json.JSONDecodeError as error:
        raise DriveError(f"{path}: not JSON: {error}") from error
    return validate(table, str(path))


def cite(table, corner="ss"):
    """Phrase for an over-bound line: the range of ratios of each kind."""
    validate(table)
    if corner not in table["corners"]:
        raise DriveError(f"drive table has no corner {corner}")
    parts = []
    for kind in KINDS:
        ratios = [row["ratio"] for row in table["corners"][corner]["devices"]
                  if row["kind"] == kind]
        least, most = f"{min(ratios):.2f}", f"{max(ratios):.2f}"
        parts.append(f"{kind} {least}" if least == most else f"{kind} {least} to {most}")
    return f"drive per um at {corner} against the kit: {', '.join(parts)} ({MAKE})"


# ------------------------------------------------------------------------------
# Text and reStructuredText
# ------------------------------------------------------------------------------

def rows(table):
    """Corners, then (model, kit, width, figures) of each device in bench order,
    the figures being uA/um and ratio at each corner."""
    corners = [corner for corner in CORNERS if corner in table["corners"]]
    if not corners:
        raise DriveError(f"drive table has none of the corners {', '.join(CORNERS)}")
    first = table["corners"][corners[0]]
    found = []
    for kind in KINDS:
        for row in first["devices"]:
            if row["kind"] != kind:
                continue
            figures_of = []
            for corner in corners:
                match = [other for other in table["corners"][corner]["devices"]
                         if other["kind"] == kind and abs(other["width"] - row["width"]) < 1e-9]
                if len(match) != 1:
                    raise DriveError(f"corner {corner} has no single {kind} {row['width']:g} um")
                figures_of += [f"{match[0]['ua_um']:.1f}", f"{match[0]['ratio']:.3f}"]
            found.append((row["model"], False, row["width"], figures_of))
        figures_of = []
        for corner in corners:
            figures_of += [f"{table['corners'][corner]['kit'][kind]['ua_um']:.1f}", "1.000"]
        found.append((first["kit"][kind]["model"], True, first["kit"][kind]["width"], figures_of))
    return corners, found


def _head(corners):
    return ["Device", "Width, um"] + [text for corner in corners
                                      for text in (f"{corner}, uA/um", f"{corner}, ratio")]


def text_table(table):
    corners, found = rows(table)
    lines = [_head(corners)] + [[device + (" (kit)" if kit else ""), f"{width:.2f}", *values]
                                for device, kit, width, values in found]
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(value.ljust(width) if column == 0 else value.rjust(width)
                               for column, (value, width) in enumerate(zip(line, widths)))
                     for line in lines)


def rst_table(table):
    corners, found = rows(table)
    lines = [_head(corners)] + [[f"``{device}``" + (" (kit inv_1)" if kit else ""),
                                 f"{width:.2f}", *values] for device, kit, width, values in found]
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip()
            for line in lines]
    return "\n".join([rule, text[0], rule, *text[1:], rule])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriveError(f"cannot read {path}: {error}") from error


def settings(checks=CHECKS, limits=LIMITS):
    """Corners of the check configuration, once they match the specification's."""
    checks_table = _toml(checks)
    try:
        problems = check_corners(_toml(limits), checks_table)
    except CompareError as error:
        raise DriveError(str(error)) from None
    if problems:
        raise DriveError("; ".join(problems))
    found = {corner["name"]: corner for corner in checks_table.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DriveError(f"{checks}: no corner {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def drive(out=TABLE):
    try:
        check_deck(BENCH.read_text())
    except OSError as error:
        raise DriveError(f"cannot read {BENCH}: {error}") from error
    require("signoff")
    corners = settings()
    if RUNS.exists():
        shutil.rmtree(RUNS)

    table = {"generator": COMMAND, "date": datetime.date.today().isoformat(), "corners": {}}
    for corner in corners:
        bench = simulate("drive", corner)
        sweep = simulate("drive_check", corner)
        table["corners"][corner["name"]] = corner_table(bench, sweep, corner)
    validate(table)

    print(text_table(table))
    for corner, found in table["corners"].items():
        for check in found["checks"]:
            print(f"{corner}: {check['check']}: {check['figure']:.4f} against "
                  f"{check['reference']:.4f} uA/um, {check['difference']:+.1e} apart")
    print(cite(table))
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(table, indent=2) + "\n")
    print(f"wrote {out}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Drive per um of the finger widths against the kit")
    parser.add_argument("--out", default=str(TABLE), help="table to write, or to read with --rst")
    parser.add_argument("--rst", action="store_true",
                        help="print the datasheet table from the written table instead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.rst:
            print(rst_table(load(arguments.out)))
        else:
            drive(arguments.out)
    except (DriveError, ToolError, rules.DeviceError) as error:
        sys.exit(f"{COMMAND}: {error}")


if __name__ == "__main__":
    main()
