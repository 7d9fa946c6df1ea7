# ------------------------------------------------------------------------------
# test_keeper_hand.py     Keeper-less floor against a charge-sharing estimate
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

from prelix import domino, prestop, tools
from prelix.char import CharError, corner

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "keeper_hand_nokeeper.toml"
FOLDER = ROOT / "build" / "test_keeper_hand"
LIMITS = ROOT / "signoff" / "prelix.limits.toml"
SIZES = ROOT / "cells" / "sizes.toml"
CELL = prestop.CELLS["GT"]
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
NETWORK = prestop.networks(SIZES)["GT"]

BENCH = "keeper"
CORNER = "tt"
FIGURE = "gt_floor_frac"
KEEPER = ("xmkp_", "xmkn_")
TOLERANCE = 0.15
PASSES = 2
RULE = "* " + "-" * 78

# BSIM4 terminal capacitances: c<row><column> is dQ(row)/dV(column)
TERMINALS = "gdsb"
INTRINSIC = {(row, column): f"c{row}{column}" for row in TERMINALS for column in TERMINALS}
EXTRINSIC = (("g", "d", "cgdo"), ("g", "s", "cgso"), ("g", "b", "cgbo"),
             ("b", "d", "capbd"), ("b", "s", "capbs"))
PARAMETERS = (*INTRINSIC.values(), *(name for _, _, name in EXTRINSIC))

OP_LINE = re.compile(r"^@m\.xcell\.(\S+?)\.m(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


class HandError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

class Device:
    """One transistor of the schematic: terminals d, g, s, b and its kit model."""

    def __init__(self, name, terminals, model):
        self.name = name
        self.terminals = terminals
        self.model = model


def subckt(text, cell=CELL):
    """Ports and body lines of CELL."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line + " ")]
    if len(starts) != 1:
        raise HandError(f"{len(starts)} .subckt {cell} in the schematic")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise HandError(f".subckt {cell} has no .ends")
    return lines[starts[0]].split()[2:], lines[starts[0] + 1:ends[0]]


def devices(body):
    found = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if (tokens[0][0] not in "Xx" or len(tokens) < 6
                or not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", tokens[5])
                or not all(re.fullmatch(r"\w+=\S+", word) for word in tokens[6:])):
            raise HandError(f"{line.strip()!r} is not a four-terminal kit transistor")
        found.append(Device(tokens[0].lower(), dict(zip("dgsb", tokens[1:5])), tokens[5].lower()))
    if not found:
        raise HandError(f"{CELL} holds no transistor")
    return found


def check_network(found, network=NETWORK):
    """Every network device has fingers on its own gate pin and nets."""
    for device in domino.devices(domino.parse(network)):
        fingers = [each for each in found if re.fullmatch(rf"x{device.name}_f\d+", each.name)]
        if not fingers:
            raise HandError(f"{CELL} has no finger of network device {device.name}")
        for finger in fingers:
            nets = {finger.terminals["d"], finger.terminals["s"]}
            if finger.terminals["g"] != device.pin or nets != {device.upper, device.lower}:
                raise HandError(f"{finger.name} joins {sorted(nets)} under {finger.terminals['g']}, "
                                f"not {device.upper} and {device.lower} under {device.pin}")


def without_keeper(text):
    """The schematic with its keeper devices dropped, under a banner of its own."""
    ports, body = subckt(text)
    kept = [line for line in body if not line.lower().startswith(KEEPER)]
    dropped = {line.lower().split()[0] for line in body if line.lower().startswith(KEEPER)}
    for prefix in KEEPER:
        if not any(name.startswith(prefix) for name in dropped):
            raise HandError(f"{CELL} has no keeper device {prefix}*")
    return "\n".join([
        RULE,
        f"* {CELL}.spice     GT cell without keeper, written by tests/test_keeper_hand.py",
        RULE,
        "",
        f".subckt {CELL} {' '.join(ports)}",
        *kept,
        ".ends",
        "",
    ])


def shared_group(data, network=NETWORK):
    """The dynamic node and the internal nets that DATA joins to it with EQIN high."""
    state = {**domino.rails(data), domino.FOOT: 1}
    return [domino.DYNAMIC, *domino.connected(domino.devices(domino.parse(network)), state)]


# ------------------------------------------------------------------------------
# Keeper bench
# ------------------------------------------------------------------------------

def signoff_sim(config, benches, out):
    try:
        command = [tools.require("signoff"), "sim", str(config), *benches,
                   "--corner", CORNER, "--out", str(out)]
        tools.require("ngspice")
    except tools.ToolError as error:
        raise HandError(str(error)) from None
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # Rows of the limits file that the keeper-less cell misses make signoff
    # exit 1, so a run is judged by the bench's own line, which a voided run
    # fills with its reason in place of figures.
    said = (result.stderr + result.stdout).strip()[-2000:]
    if result.returncode not in (0, 1):
        raise HandError(f"signoff sim exited {result.returncode}: {said}")
    for bench in benches:
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {CORNER}: ")]
        if len(lines) != 1 or not re.match(r"\w+=", lines[0].split(": ", 1)[1]):
            raise HandError(f"signoff sim {bench} at {CORNER} gave no figures: {said}")
    return result.stdout


def data_of(label):
    match = re.fullmatch(r"a([01])([01])b([01])([01])", label)
    if not match:
        raise HandError(f"{label!r} is not a data vector")
    return dict(zip(domino.DATA, (int(bit) for bit in match.groups())))


def read_floor(text):
    """(floor as a fraction of VDD, data vector) that the post step printed."""
    values = re.findall(rf"^{FIGURE}\s*=\s*(\S+)\s*$", text, re.M)
    places = re.findall(rf"^\*\s*{FIGURE}\s+at\s+(\S+)\s*$", text, re.M)
    if len(values) != 1 or len(places) != 1:
        raise HandError(f"the post step printed {len(values)} {FIGURE} and {len(places)} vectors for it")
    try:
        value = float(values[0])
    except ValueError:
        raise HandError(f"cannot read {FIGURE} = {values[0]!r}") from None
    if not math.isfinite(value) or not 0 < value <= 1.5:
        raise HandError(f"{FIGURE} = {value} is no floor")
    return value, data_of(places[0])


def bench_floor(out):
    """Floor and vector of the keeper bench at tt, GT without its keeper."""
    path = FOLDER / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(without_keeper(SCHEMATIC.read_text()))
    signoff_sim(CONFIG, [BENCH], out)
    log = out / "spec" / BENCH / CORNER / "post.log"
    try:
        return read_floor(log.read_text())
    except OSError as error:
        raise HandError(f"cannot read {log}: {error}") from None


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def op_deck(text, data, group, level, header):
    """Deck that holds the shared group at LEVEL volts and prints every device capacitance."""
    ports, body = subckt(text)
    levels = {**domino.rails(data), domino.FOOT: 1, "PRE": 1}
    fixed = {"VGND": "0", "VNB": "0", "VPWR": "pwr", "VPB": "pwr", "GT": "out"}
    nets = []
    for port in ports:
        if port in fixed:
            nets.append(fixed[port])
        elif port in levels:
            nets.append("pwr" if levels[port] else "0")
        else:
            raise HandError(f"no level for port {port} of {CELL}")
    touching = [device for device in devices(body)
                if any(net in group for net in device.terminals.values())]
    lines = [
        "* Prelix keeper hand check: device capacitances of the shared group",
        RULE,
        f"* op.sp     Operating point at {domino.label(data)}, written by tests/test_keeper_hand.py",
        RULE,
        header,
        f".subckt {CELL}_op {' '.join(ports)} {' '.join(group)}",
        *body,
        ".ends",
        "",
        "Vpwr   pwr   0 {vdd}",
        f"Vgroup group 0 {level:.6g}",
        f"Xcell  {' '.join(nets)} {' '.join(['group'] * len(group))} {CELL}_op",
        "",
        ".control",
        "op",
    ]
    for device in touching:
        path = f"@m.xcell.{device.name}.m{device.model}"
        lines.append("print " + " ".join(f"{path}[{name}]" for name in PARAMETERS))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), touching


def read_op(text, touching):
    """Capacitances in F of every device in TOUCHING, by device and parameter."""
    found = {}
    for line in text.splitlines():
        match = OP_LINE.match(line.strip())
        if not match:
            continue
        name, _, parameter, value = match.groups()
        try:
            found.setdefault(name, {})[parameter] = float(value)
        except ValueError:
            raise HandError(f"cannot read {line.strip()!r}") from None
    for device in touching:
        missing = [name for name in PARAMETERS if name not in found.get(device.name, {})]
        if missing:
            raise HandError(f"the operating point has no {', '.join(missing)} of {device.name}")
        if not all(math.isfinite(value) for value in found[device.name].values()):
            raise HandError(f"the operating point of {device.name} is not finite")
    return found


def node_capacitances(touching, values, group):
    """Capacitance of each net of GROUP to every net outside it.

    The terminal capacitances of each device are summed over the rows of the
    terminals in the group, so a capacitance between two nets of the group,
    which holds no charge once they have shared it, drops out.
    """
    found = {net: 0.0 for net in group}
    for device in touching:
        caps = values[device.name]
        matrix = {key: caps[name] for key, name in INTRINSIC.items()}
        for first, second, name in EXTRINSIC:
            matrix[first, first] += caps[name]
            matrix[second, second] += caps[name]
            matrix[first, second] -= caps[name]
            matrix[second, first] -= caps[name]
        inside = [terminal for terminal in TERMINALS if device.terminals[terminal] in found]
        for column in inside:
            found[device.terminals[column]] += sum(matrix[row, column] for row in inside)
    for net, value in found.items():
        if not value > 0:
            raise HandError(f"net {net} has capacitance {value:.3e} F")
    return found


def estimate(capacitances):
    """Shared level over VDD, the node starting at VDD and the nets at 0 V."""
    return capacitances[domino.DYNAMIC] / sum(capacitances.values())


def supply():
    try:
        return corner.corner(CORNER, LIMITS).vdd
    except CharError as error:
        raise HandError(str(error)) from None


def model_header():
    try:
        return corner.header(corner.corner(CORNER, LIMITS), tools.kit_root())
    except (CharError, tools.ToolError) as error:
        raise HandError(str(error)) from None


def ngspice(deck, folder):
    """What ngspice prints for DECK, run in FOLDER on one thread."""
    try:
        program = tools.require("ngspice")
    except tools.ToolError as error:
        raise HandError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    corner.write_spiceinit(folder)
    (folder / "op.sp").write_text(deck)
    result = subprocess.run([program, "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise HandError(f"ngspice exited {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout


def operating_point(text, data, group, level, folder):
    deck, touching = op_deck(text, data, group, level, model_header())
    printed = ngspice(deck, folder)
    return read_op(printed, touching), touching, printed


def hand_floor(text, data, folder):
    """Charge-sharing floor at DATA and the capacitances it rests on.

    The whole shared group is held at one level, the one it settles at, so
    the devices that join its nets sit at Vds = 0 as they do once the charge
    has shared. That level is not known beforehand, so the first pass is
    taken at VDD/2 and each further pass at the level of the one before.
    """
    vdd = supply()
    group = shared_group(data)
    check_network(devices(subckt(text)[1]))
    level, passes = vdd / 2, []
    for _ in range(PASSES):
        values, touching, _ = operating_point(text, data, group, level, folder)
        capacitances = node_capacitances(touching, values, group)
        passes.append((level / vdd, estimate(capacitances)))
        level = passes[-1][1] * vdd
    return passes[-1][1], capacitances, passes


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def apart(first, second):
    """Difference of two positive figures over the smaller one."""
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise HandError(f"cannot compare {first} with {second}")
    return abs(first - second) / min(first, second)


def shown(capacitances):
    return ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in capacitances.items())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return bench_floor(FOLDER / "out")


@pytest.fixture(scope="module")
def hand(bench):
    _, data = bench
    return hand_floor((FOLDER / f"{CELL}.spice").read_text(), data, FOLDER / "op")


@pytest.fixture(scope="module")
def op_run():
    """One operating point at a01b10 with the group at VDD/2, for the input cases."""
    text = without_keeper(SCHEMATIC.read_text())
    data = data_of("a01b10")
    group = shared_group(data)
    values, touching, printed = operating_point(text, data, group, 0.9, FOLDER / "op_cases")
    return group, touching, values, printed


@pytest.mark.xfail(strict=True, reason=(
    "misses: the keeper bench gives 0.594 VDD at a01b10; the estimate is 0.653 VDD with the "
    "group at 0.500 VDD and 0.703 VDD at 0.653 VDD (x 3.181 fF, n1 0.545 fF, n3 0.389 fF, "
    "n4 0.412 fF), 18.4% apart. Near the final level the network devices joined to the node "
    "are close to threshold, so the channel charge the nets take up over the swing is lost."))
def test_floor_without_keeper_matches_charge_sharing(bench, hand):
    floor, data = bench
    value, capacitances, passes = hand
    steps = "; ".join(f"group at {level:.3f} VDD gives {found:.3f} VDD" for level, found in passes)
    message = (f"bench {floor:.4f} VDD, estimate {value:.4f} VDD at {domino.label(data)}, "
               f"{apart(value, floor):.1%} apart; {steps}; {shown(capacitances)}")
    assert apart(value, floor) <= TOLERANCE, message


def test_bench_floor_is_at_a_vector_that_leaves_the_node_high(bench):
    floor, data = bench
    tree = domino.parse(NETWORK)
    assert not domino.value(tree, {**domino.rails(data), domino.FOOT: 1})
    assert 0 < floor < 1


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def test_group_at_a01b10_read_from_the_schematic():
    # EQIN, A0 and B0_N conduct; A1 and B1_N cut n2, n5 and n6 off
    assert shared_group(data_of("a01b10")) == ["x", "n1", "n3", "n4"]


def test_doubled_net_capacitance_moves_the_estimate(op_run):
    group, touching, values, _ = op_run
    capacitances = node_capacitances(touching, values, group)
    base = estimate(capacitances)
    for net in group:
        changed = estimate({**capacitances, net: 2 * capacitances[net]})
        if net == domino.DYNAMIC:
            assert changed > 1.03 * base, net
        else:
            assert changed < 0.97 * base, net


def test_every_group_net_has_capacitance(op_run):
    group, touching, values, _ = op_run
    capacitances = node_capacitances(touching, values, group)
    assert list(capacitances) == group
    assert all(1e-16 < value < 1e-14 for value in capacitances.values()), shown(capacitances)


def test_node_capacitances_agree_with_small_signal(op_run):
    group, touching, values, _ = op_run
    capacitances = node_capacitances(touching, values, group)
    deck, _ = op_deck(without_keeper(SCHEMATIC.read_text()), data_of("a01b10"), group, 0.9, model_header())

    # node and nets on sources of their own, each swung in turn, GT held
    deck = deck.replace("Vgroup group 0 0.9", "Vnode node 0 0.9 ac 1\nVnets nets 0 0.9\nCout out 0 1p")
    deck = deck.replace(" ".join(["group"] * len(group)), " ".join(["node"] + ["nets"] * (len(group) - 1)))
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control",
        "ac lin 1 1meg 1meg",
        "let node_f = -imag(i(vnode) + i(vnets)) / (2 * pi * 1e6)",
        "print node_f",
        "alter vnode ac 0",
        "alter vnets ac 1",
        "ac lin 1 1meg 1meg",
        "let nets_f = -imag(i(vnode) + i(vnets)) / (2 * pi * 1e6)",
        "print nets_f",
        ".endc",
        ".end",
        "",
    ])
    printed = ngspice(deck, FOLDER / "ac_case")
    found = {name: float(value) for name, value in re.findall(r"^(node_f|nets_f)\s*=\s*(\S+)", printed, re.M)}
    nets = sum(value for net, value in capacitances.items() if net != domino.DYNAMIC)
    assert found["node_f"] == pytest.approx(capacitances[domino.DYNAMIC], rel=0.01), printed
    assert found["nets_f"] == pytest.approx(nets, rel=0.01), printed


def test_op_output_without_a_device_fails(op_run):
    _, touching, _, printed = op_run
    cut = "\n".join(line for line in printed.splitlines() if ".xmna0_1_f0." not in line)
    with pytest.raises(HandError, match="of xmna0_1_f0"):
        read_op(cut, touching)


@pytest.mark.parametrize("value", ["nan", "1.2e-16f", "-"])
def test_op_output_with_a_garbled_value_fails(op_run, value):
    _, touching, _, printed = op_run
    lines = printed.splitlines()
    index = next(number for number, line in enumerate(lines) if "xmneqin_1_f0" in line and "[capbs]" in line)
    lines[index] = lines[index].split("=")[0] + f"= {value}"
    with pytest.raises(HandError, match="xmneqin_1_f0"):
        read_op("\n".join(lines), touching)


def test_device_touching_the_group_is_printed(op_run):
    _, touching, _, _ = op_run
    names = {device.name for device in touching}
    assert {"xmneqin_1_f0", "xmna0_1_f0", "xmnb0_n_1_f0", "xmna1_1_f0", "xmna1_2_f0",
            "xmnb1_n_2_f0", "xmon_f0", "xmop_f0", "xmpre_f3"} <= names
    assert not names & {"xmnb1_1_f0", "xmna1_n_1_f0", "xmnb1_n_1_f0"}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_keeper_is_dropped_and_nothing_else():
    original = devices(subckt(SCHEMATIC.read_text())[1])
    text = without_keeper(SCHEMATIC.read_text())
    kept = devices(subckt(text)[1])
    assert [device.name for device in kept] == [device.name for device in original
                                                if device.name not in ("xmkp_f0", "xmkn_f0")]
    assert subckt(text)[0] == subckt(SCHEMATIC.read_text())[0]
    assert text.splitlines()[1].startswith(f"* {CELL}.spice") and "test_keeper_hand" in text.splitlines()[1]


def test_schematic_without_a_keeper_fails():
    with pytest.raises(HandError, match="no keeper device"):
        without_keeper(without_keeper(SCHEMATIC.read_text()))


def test_schematic_without_a_network_device_fails():
    found = [device for device in devices(subckt(SCHEMATIC.read_text())[1]) if device.name != "xmna0_1_f0"]
    with pytest.raises(HandError, match="no finger of network device mna0_1"):
        check_network(found)


def test_schematic_with_a_wrong_gate_fails():
    text = SCHEMATIC.read_text().replace("Xmna0_1_f0 n1 A0 n3", "Xmna0_1_f0 n1 A1 n3")
    with pytest.raises(HandError, match="xmna0_1_f0 joins"):
        check_network(devices(subckt(text)[1]))


@pytest.mark.parametrize("line", [
    "Xmna0_1_f0 n1 A0 n3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "Rmna0_1_f0 n1 A0 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "Xmna0_1_f0 n1 A0 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 0.15",
])
def test_garbled_schematic_line_fails(line):
    text = SCHEMATIC.read_text().replace("Xmna0_1_f0 n1 A0 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", line)
    assert line in text
    with pytest.raises(HandError, match="not a four-terminal kit transistor"):
        devices(subckt(text)[1])


def test_schematic_of_another_cell_fails():
    with pytest.raises(HandError, match=f"0 .subckt {CELL}"):
        subckt((ROOT / "cells" / f"{prestop.CELLS['LT']}.spice").read_text())


# ------------------------------------------------------------------------------
# Bench figure
# ------------------------------------------------------------------------------

POST = "* gt_floor_frac at a01b10\ngt_floor_frac = 0.593673\n* lt_floor_frac at a10b01\nlt_floor_frac = 0.82\n"


def test_floor_and_vector_are_read():
    assert read_floor(POST) == (0.593673, {"A1": 0, "A0": 1, "B1": 1, "B0": 0})


@pytest.mark.parametrize("text, message", [
    ("gt_floor_frac = 0.593673\n", "0 vectors"),
    ("* gt_floor_frac at a01b10\n", "printed 0 gt_floor_frac"),
    (POST + POST, "printed 2 gt_floor_frac"),
    ("* gt_floor_frac at a01b10\ngt_floor_frac = nan\n", "is no floor"),
    ("* gt_floor_frac at a01b10\ngt_floor_frac = 0\n", "is no floor"),
    ("* gt_floor_frac at a01b10\ngt_floor_frac = 0.59x\n", "cannot read"),
    ("* gt_floor_frac at a01b2\ngt_floor_frac = 0.59\n", "not a data vector"),
    ("", "printed 0"),
])
def test_garbled_post_output_fails(text, message):
    with pytest.raises(HandError, match=message):
        read_floor(text)


def _fake_tools(folder, said, status):
    (folder / "signoff").write_text(f"#!/bin/sh\necho '{said}'\nexit {status}\n")
    (folder / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    for name in ("signoff", "ngspice"):
        (folder / name).chmod(0o755)


def test_run_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="signoff is not installed"):
        signoff_sim(CONFIG, [BENCH], tmp_path / "out")


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    _fake_tools(tmp_path, "keeper tt: gt_floor_frac=0.59", 0)
    (tmp_path / "ngspice").unlink()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="ngspice is not installed"):
        signoff_sim(CONFIG, [BENCH], tmp_path / "out")
    with pytest.raises(HandError, match="ngspice is not installed"):
        operating_point(SCHEMATIC.read_text(), data_of("a01b10"), ["x"], 0.9, tmp_path / "op")


@pytest.mark.parametrize("said, status", [
    ("keeper tt: the measure floor found nothing; see run.log", 1),
    ("keeper tt: the measure floor found nothing; see run.log", 0),
    ("SIGNOFF ERROR: cannot read the configuration", 2),
    ("", 0),
])
def test_voided_run_fails(monkeypatch, tmp_path, said, status):
    _fake_tools(tmp_path, said, status)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError):
        signoff_sim(CONFIG, [BENCH], tmp_path / "out")


def test_run_that_leaves_no_post_output_fails(monkeypatch, tmp_path):
    _fake_tools(tmp_path, "keeper tt: gt_floor_frac=0.59", 1)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="cannot read"):
        bench_floor(tmp_path / "out")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, within", [
    (1.0, 1.151, False), (1.151, 1.0, False), (1.0, 1.149, True), (1.149, 1.0, True),
])
def test_tolerance_in_both_orders(first, second, within):
    assert (apart(first, second) <= TOLERANCE) == within


@pytest.mark.parametrize("first, second", [(0.0, 0.6), (0.6, -0.6), (math.nan, 0.6), (0.6, math.inf)])
def test_figure_that_is_not_positive_and_finite_fails(first, second):
    with pytest.raises(HandError, match="cannot compare"):
        apart(first, second)
