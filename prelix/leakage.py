# ------------------------------------------------------------------------------
# leakage.py     Writer of the pre-stop unit leakage bench
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys

from prelix import domino, prestop, tools

COMMAND = "python -m prelix.leakage"
SUFFIX = "_cut"
CUT_UNIT = prestop.UNIT + SUFFIX
LIMIT = 100
FIGURE = "prestop2_1_leakage_ratio"
PREFIX = "prestop2_1_leakage_"

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULE = prestop.RULE
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")


class LeakageError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic reading
# ------------------------------------------------------------------------------

class Instance:
    """One instance line of a schematic: name, nodes and subcircuit."""

    def __init__(self, line):
        tokens = line.split()
        parameters = [token for token in tokens if "=" in token]
        positional = [token for token in tokens if "=" not in token]
        if tokens[:len(positional)] != positional or len(positional) < 3:
            raise LeakageError(f"cannot read instance {line!r}")
        if any(not re.fullmatch(r"[A-Za-z_]\w*=\S+", token) for token in parameters):
            raise LeakageError(f"cannot read the parameters of {line!r}")
        self.line = line
        self.name = positional[0]
        self.nodes = positional[1:-1]
        self.subckt = positional[-1]


def subckt_body(path, cell):
    """Port line and instances of CELL in the schematic at PATH."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LeakageError(f"cannot read {path}: {error}") from error
    lines = _joined(text.splitlines())
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise LeakageError(f"{path} holds {len(starts)} .subckt {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise LeakageError(f"{path}: .subckt {cell} has no .ends")

    instances = []
    for line in lines[start + 1:ends[0]]:
        if not line or line.startswith("*"):
            continue
        if line[0] not in "Xx":
            raise LeakageError(f"{path}: {cell} holds a line that is not an instance: {line!r}")
        instances.append(Instance(line))
    if not instances:
        raise LeakageError(f"{path}: {cell} holds no device")
    return lines[start], instances


def _joined(lines):
    joined = []
    for line in lines:
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# ------------------------------------------------------------------------------
# Cut cells
# ------------------------------------------------------------------------------

def network_fingers(instances, network, cell):
    """Instances that draw the network's nfets, each checked against its device."""
    found = []
    for device in domino.devices(domino.parse(network)):
        pattern = re.compile(rf"X{re.escape(device.name)}_f\d+", re.I)
        fingers = [instance for instance in instances if pattern.fullmatch(instance.name)]
        if not fingers:
            raise LeakageError(f"{cell} has no finger of network device {device.name}")
        for finger in fingers:
            if len(finger.nodes) != 4 or "nfet" not in finger.subckt.lower():
                raise LeakageError(f"{cell}: {finger.name} is not a four-terminal nfet")
            drain, gate, source, _ = finger.nodes
            if gate != device.pin or {drain, source} != {device.upper, device.lower}:
                raise LeakageError(f"{cell}: {finger.name} joins {finger.nodes[:3]}, "
                                   f"not {device.upper} {device.pin} {device.lower}")
        found += fingers
    return found


def cut_text(path, cell, network):
    """CELL from its schematic as CELL_cut, with every network nfet removed."""
    ports, instances = subckt_body(path, cell)
    removed = {instance.name for instance in network_fingers(instances, network, cell)}
    kept = [instance for instance in instances if instance.name not in removed]
    if not kept:
        raise LeakageError(f"{cell} holds nothing but its network")
    header = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}", rf"\g<1>{cell}{SUFFIX}", ports)
    return "\n".join([header, *(instance.line for instance in kept), f".ends {cell}{SUFFIX}"])


def cut_unit_text(schematics, sizes):
    """The unit with its dynamic cells replaced by their cut copies."""
    text = prestop.unit_spice(schematics, sizes)
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    body = []
    for line in lines[start:]:
        tokens = line.split()
        if line.startswith(".subckt"):
            tokens[1] = CUT_UNIT
        elif tokens and tokens[-1] in prestop.CELLS.values():
            tokens[-1] += SUFFIX
        body.append(" ".join(tokens))
    return "\n".join(body).rstrip()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def vectors():
    return [(domino.label(data), data) for data in domino.data_vectors()]


def fixture_lines(tag, data):
    """The unit and its cut reference at one data vector, each on its own supply."""
    lines = []
    for name, subckt in ((tag, prestop.UNIT), (tag + SUFFIX, CUT_UNIT)):
        supply = f"pwr_{name}"
        outputs = {output: f"{output.lower()}_{name}" for output in prestop.OUTPUTS}
        nets = {**prestop.data_nets(data, supply), "PRE": "0", "EQIN": "0", **outputs}
        instance, *nodes = prestop.unit_line(name, nets, supply).split()[:-1]
        lines.append(f"{'Vpwr_' + name:<16} {supply:<14} 0 {{vdd}}")
        lines.append(f"{instance:<16} {' '.join(nodes)} {subckt}")
    return lines


def control_lines(tags):
    """Supply currents in pA and, only when every one is positive, the worst ratio."""
    lines = [".control", "op", "", "* supply currents, pA"]
    width = len(f"{PREFIX}{tags[0]}{SUFFIX}_pa")
    for tag in tags:
        for name in (tag, tag + SUFFIX):
            lines.append(f"let {PREFIX + name + '_pa':<{width}} = -1e12 * i(vpwr_{name})")
    lines.append("")
    for tag in tags:
        lines.append(f"print {PREFIX}{tag}_pa {PREFIX}{tag}{SUFFIX}_pa")

    # A zero, negative or NaN current leaves the ratio unprinted, so the
    # sign-off finds no figure and fails the row.
    lines += ["", "* worst ratio", "let leakage_valid = 1"]
    for tag in tags:
        unit, cut = f"{PREFIX}{tag}_pa", f"{PREFIX}{tag}{SUFFIX}_pa"
        lines += [f"let leakage_valid = leakage_valid * ({unit} gt 0) * ({cut} gt 0)"]
    lines += ["if leakage_valid"]
    first, *rest = tags
    lines.append(f"  let {FIGURE} = {PREFIX}{first}_pa / {PREFIX}{first}{SUFFIX}_pa")
    for tag in rest:
        lines.append(f"  let {FIGURE} = max({FIGURE}, {PREFIX}{tag}_pa / {PREFIX}{tag}{SUFFIX}_pa)")
    lines += [f"  print {FIGURE}", "else",
              "  echo prestop2_1 leakage: a supply current is not positive, no ratio",
              "end", ".endc"]
    return lines


def deck_text(schematics="cells", sizes=prestop.SIZES, unit=f"../cells/{prestop.UNIT}.spice"):
    networks = prestop.networks(sizes)
    schematics = pathlib.Path(schematics)
    lines = [
        "* Prelix leakage bench: pre-stop unit under precharge",
        RULE,
        "* leakage.sp     Pre-stop unit supply current with PRE and EQIN low",
        RULE,
        f"* Generated by {COMMAND}; edit the generator, not this file.",
        "* One unit and its own supply for each data vector, PRE and EQIN low and",
        "* the data pins at the rails. The reference beside it is the same unit",
        "* with every network nfet of its dynamic cells removed. A path from VPWR",
        f"* that bypasses the EQIN foot would raise the unit's current above {LIMIT}",
        "* times the reference's at the vectors that reach VGND.",
        "",
        f".include {unit}",
        "",
        RULE,
        "* Cells without their networks",
        RULE,
        "",
    ]
    for output, cell in prestop.CELLS.items():
        lines += [cut_text(schematics / f"{cell}.spice", cell, networks[output]), ""]
    lines += [cut_unit_text(schematics, sizes), ""]

    lines += [RULE, "* Data vectors", RULE]
    tags = []
    for tag, data in vectors():
        tags.append(tag)
        lines += ["", f"* {tag}", *fixture_lines(tag, data)]

    lines += ["", RULE, "* Measurements", RULE, "", *control_lines(tags), "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs on the schematics
# ------------------------------------------------------------------------------

def log_figures(text):
    """Figures that an ngspice log prints as NAME = NUMBER."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise LeakageError(f"cannot read the value of {line.strip()!r}") from None
    if not found:
        raise LeakageError("the log prints no figure")
    return found


def simulate(config, bench, corners, out):
    """Figures of BENCH at each corner, from `signoff sim` on CONFIG."""
    config, out = pathlib.Path(config).resolve(), pathlib.Path(out).resolve()
    try:
        command = [tools.require("signoff"), "sim", str(config), bench,
                   "--corner", ",".join(corners), "--out", str(out)]
        tools.require("ngspice")
    except tools.ToolError as error:
        raise LeakageError(str(error)) from None
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = {corner: out / "spec" / bench / corner / "run.log" for corner in corners}
    if result.returncode:
        printed = "".join(_printed(corner, log) for corner, log in logs.items())
        raise LeakageError(f"signoff sim {bench} exited {result.returncode}: "
                           f"{(result.stderr + result.stdout).strip()[-2000:]}{printed}")

    # a voided run is also said on the bench's line, in place of its figures
    figures = {}
    for corner, log in logs.items():
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
        if len(lines) != 1 or not re.match(r"[A-Za-z_]\w*=", lines[0].split(": ", 1)[1]):
            raise LeakageError(f"signoff sim {bench} at {corner}: {lines or result.stdout.strip()}"
                               f"{_printed(corner, log)}")
        try:
            figures[corner] = log_figures(log.read_text())
        except OSError as error:
            raise LeakageError(f"cannot read {log}: {error}") from None
    return figures


def _printed(corner, log):
    """What a failed run printed, for the error message."""
    try:
        found = log_figures(log.read_text())
    except (OSError, LeakageError):
        return ""
    return f"\n{corner} printed " + ", ".join(f"{name} = {value:.4g}" for name, value in found.items())


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--deck", default="build/benches/leakage.sp")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--sizes", default=str(prestop.SIZES))
    parser.add_argument("--unit", default=f"../cells/{prestop.UNIT}.spice")
    options = parser.parse_args(argv)
    try:
        text = deck_text(options.schematics, options.sizes, options.unit)
    except (LeakageError, prestop.UnitError, domino.NetworkError) as error:
        sys.exit(f"{COMMAND}: {error}")
    path = pathlib.Path(options.deck)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{COMMAND}: wrote {path}")


if __name__ == "__main__":
    main()
