# ------------------------------------------------------------------------------
# test_keeper_hand.py     Keeper-less floor against a charge-sharing estimate
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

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
DROOP_FACTOR = 2.0
PASSES = 8
SETTLED_V = 0.001
RULE = "* " + "-" * 78

# BSIM4 terminal capacitances: c<row><column> is dQ(row)/dV(column)
TERMINALS = "gdsb"
INTRINSIC = {(row, column): f"c{row}{column}" for row in TERMINALS for column in TERMINALS}
EXTRINSIC = (("g", "d", "cgdo"), ("g", "s", "cgso"), ("g", "b", "cgbo"),
             ("b", "d", "capbd"), ("b", "s", "capbs"))
PARAMETERS = (*INTRINSIC.values(), *(name for _, _, name in EXTRINSIC))
THRESHOLD = "vth"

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


def network_devices(network=NETWORK):
    return domino.devices(domino.parse(network))


def fingers(found, device):
    """Schematic fingers of one network device, in schematic order."""
    return [each for each in found if re.fullmatch(rf"x{device.name}_f\d+", each.name)]


def check_network(found, network=NETWORK):
    """Every network device has fingers on its own gate pin and nets."""
    for device in network_devices(network):
        if not fingers(found, device):
            raise HandError(f"{CELL} has no finger of network device {device.name}")
        for finger in fingers(found, device):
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


# ------------------------------------------------------------------------------
# Shared group
# ------------------------------------------------------------------------------

def leaves_high(data, network=NETWORK):
    return not domino.value(domino.parse(network), {**domino.rails(data), domino.FOOT: 1})


def shared_group(data, network=NETWORK):
    """The dynamic node and the internal nets that DATA joins to it, EQIN high."""
    return [domino.DYNAMIC, *domino.joined(network_devices(network), data)]


def most_joined(network=NETWORK):
    """The vector that leaves the node high and joins the most nets to it.

    Ties go to the first in the order of domino.data_vectors.
    """
    found = network_devices(network)
    false = [data for data in domino.data_vectors() if leaves_high(data, network)]
    best = max(false, key=lambda data: len(domino.joined(found, data)))
    if not domino.joined(found, best):
        raise HandError(f"no vector that leaves the node high joins a net to it in {network!r}")
    return best


def chosen_vector(data, network=NETWORK):
    """DATA, or the vector that joins the most nets when DATA joins none."""
    if not leaves_high(data, network):
        raise HandError(f"{domino.label(data)} discharges the node")
    if domino.joined(network_devices(network), data):
        return data
    return most_joined(network)


def joining(data, network=NETWORK):
    """For each net of DATA's group, the network device that joins it to the
    group from the side of the node."""
    state = {**domino.rails(data), domino.FOOT: 1}
    conducting = [device for device in network_devices(network) if state[device.pin]]
    found, reached, frontier = {}, {domino.DYNAMIC}, [domino.DYNAMIC]
    while frontier:
        step = []
        for device in conducting:
            for near, far in ((device.upper, device.lower), (device.lower, device.upper)):
                if near in frontier and far not in reached:
                    found[far], reached = device, reached | {far}
                    step.append(far)
        frontier = step
    group = shared_group(data, network)[1:]
    if domino.GROUND in found or sorted(found) != sorted(group):
        raise HandError(f"{domino.label(data)} reaches {sorted(found)}, not the group {group}")
    return {net: found[net] for net in group}


def schematic_group(found, data):
    """Nets that the schematic's conducting nfets join to the node at DATA, EQIN high."""
    state = {**domino.rails(data), domino.FOOT: 1}
    group = {domino.DYNAMIC}
    while True:
        more = {other for device in found if state.get(device.terminals["g"])
                and device.model.startswith("sky130_fd_pr__nfet")
                for net, other in ((device.terminals["d"], device.terminals["s"]),
                                   (device.terminals["s"], device.terminals["d"]))
                if net in group} - group
        if not more:
            return group
        group |= more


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

def held(net):
    return f"h_{net}"


def op_deck(text, data, levels, probes, header):
    """Deck that holds each net of LEVELS at its own level and prints the
    capacitances of every device touching them and the threshold of PROBES."""
    ports, body = subckt(text)
    pins = {**domino.rails(data), domino.FOOT: 1, "PRE": 1}
    fixed = {"VGND": "0", "VNB": "0", "VPWR": "pwr", "VPB": "pwr", "GT": "out"}
    nets = []
    for port in ports:
        if port in fixed:
            nets.append(fixed[port])
        elif port in pins:
            nets.append("pwr" if pins[port] else "0")
        else:
            raise HandError(f"no level for port {port} of {CELL}")
    touching = [device for device in devices(body)
                if any(net in levels for net in device.terminals.values())]
    probed = {device.name for device in probes}
    lines = [
        "* Prelix keeper hand check: device capacitances and thresholds of the shared group",
        RULE,
        f"* op.sp     Operating point at {domino.label(data)}, written by tests/test_keeper_hand.py",
        RULE,
        header,
        f".subckt {CELL}_op {' '.join(ports)} {' '.join(levels)}",
        *body,
        ".ends",
        "",
        "Vpwr pwr 0 {vdd}",
        *(f"V{held(net)} {held(net)} 0 {level:.6g}" for net, level in levels.items()),
        f"Xcell {' '.join(nets)} {' '.join(held(net) for net in levels)} {CELL}_op",
        "",
        ".control",
        "op",
    ]
    for device in touching:
        path = f"@m.xcell.{device.name}.m{device.model}"
        names = (*PARAMETERS, THRESHOLD) if device.name in probed else PARAMETERS
        lines.append("print " + " ".join(f"{path}[{name}]" for name in names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), touching


def read_op(text, touching, probes=()):
    """Capacitances in F of every device in TOUCHING and the threshold in V
    of every device in PROBES, by device and parameter."""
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
    probed = {device.name for device in probes}
    for device in touching:
        names = (*PARAMETERS, THRESHOLD) if device.name in probed else PARAMETERS
        missing = [name for name in names if name not in found.get(device.name, {})]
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


def estimate(capacitances, levels, vdd):
    """Level over VDD once the group has shared its charge from LEVELS,
    (Cx VDD + sum of Cn Vn) / (Cx + sum of Cn)."""
    charge = sum(capacitances[net] * levels[net] for net in capacitances)
    return charge / sum(capacitances.values()) / vdd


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


def operating_point(text, data, levels, probes, folder):
    deck, touching = op_deck(text, data, levels, probes, model_header())
    printed = ngspice(deck, folder)
    return read_op(printed, touching, probes), touching, printed


class Hand:
    """Charge-sharing estimate at one vector and the figures it rests on."""

    def __init__(self, data, floor, capacitances, levels, probes, thresholds, touching, values,
                 printed, passes):
        self.data = data
        self.floor = floor
        self.capacitances = capacitances
        self.levels = levels
        self.probes = probes
        self.thresholds = thresholds
        self.touching = touching
        self.values = values
        self.printed = printed
        self.passes = passes


def hand_floor(text, data, folder):
    """Floor at DATA after the node, at VDD, shares its charge with the nets
    it joins, each at VDD less the threshold of the nfet that joins it.

    The threshold is printed for the first finger of the nfet that joins
    the net from the node side (at a01b10 in GT, xmna0_1_f0 for n3 and
    xmnb0_n_1_f0 for n4). The operating point holds its gate and the node
    at VDD, every net of the group at its own level, so the source sits at
    the net's level, and the body at 0 V. The body effect raises the
    threshold with that level, which is not known beforehand, so the nets
    start at VDD/2 and each further pass takes them at VDD less the
    thresholds of the pass before, until no level moves by more than
    SETTLED_V. The capacitances are read at that last operating point.
    """
    vdd = supply()
    found = devices(subckt(text)[1])
    check_network(found)
    probes = {net: fingers(found, device)[0] for net, device in joining(data).items()}
    if not probes:
        raise HandError(f"{domino.label(data)} joins no net to the node")
    levels = {domino.DYNAMIC: vdd, **{net: vdd / 2 for net in probes}}
    passes = []
    for _ in range(PASSES):
        values, touching, printed = operating_point(text, data, levels, list(probes.values()), folder)
        thresholds = {net: values[probe.name][THRESHOLD] for net, probe in probes.items()}
        for net, value in thresholds.items():
            if not 0 < value < vdd:
                raise HandError(f"{probes[net].name} has threshold {value:.4f} V at {net} "
                                f"{levels[net]:.4f} V")
        moved = max(abs(vdd - thresholds[net] - levels[net]) for net in probes)
        passes.append(moved)
        if moved <= SETTLED_V:
            break
        levels = {domino.DYNAMIC: vdd, **{net: vdd - thresholds[net] for net in probes}}
    else:
        raise HandError(f"the net levels still moved {passes[-1] * 1e3:.2f} mV after {PASSES} passes")
    capacitances = node_capacitances(touching, values, list(levels))
    return Hand(data, estimate(capacitances, levels, vdd), capacitances, levels, probes,
                thresholds, touching, values, printed, passes)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _positive(first, second):
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise HandError(f"cannot compare {first} with {second}")


def apart(first, second):
    """Difference of two positive figures over the smaller one."""
    _positive(first, second)
    return abs(first - second) / min(first, second)


def factor(first, second):
    """Greater of two positive figures over the smaller one."""
    _positive(first, second)
    return max(first, second) / min(first, second)


def shown(hand):
    vdd = hand.levels[domino.DYNAMIC]
    return ", ".join(f"{net} {value * 1e15:.3f} fF at {hand.levels[net] / vdd:.3f} VDD"
                     for net, value in hand.capacitances.items())


def thresholds_shown(hand):
    return ", ".join(f"{hand.probes[net].name} {value:.4f} V" for net, value in hand.thresholds.items())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return bench_floor(FOLDER / "out")


@pytest.fixture(scope="module")
def hand(bench):
    _, data = bench
    return hand_floor((FOLDER / f"{CELL}.spice").read_text(), chosen_vector(data), FOLDER / "op")


@pytest.fixture(scope="module")
def case():
    """Hand figures at the vector that joins the most nets, for the input cases."""
    return hand_floor(without_keeper(SCHEMATIC.read_text()), most_joined(), FOLDER / "op_cases")


def compared(floor, hand):
    return (f"bench {floor:.4f} VDD, hand {hand.floor:.4f} VDD at {domino.label(hand.data)}; "
            f"{shown(hand)}; thresholds {thresholds_shown(hand)}")


# With the junction estimate of the schematics the bench gives 0.9255 VDD at
# a01b10 (tt) against a hand estimate of 0.8125 VDD, 13.9% apart.
def test_floor_without_keeper_matches_hand_estimate(bench, hand):
    floor, _ = bench
    difference = apart(hand.floor, floor)
    assert difference <= TOLERANCE, f"{difference:.1%} apart: {compared(floor, hand)}"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "misses: the keeper-less bench droop is 0.0745 VDD at a01b10 (tt) against a hand droop of "
    "0.1875 VDD, 2.5 times larger. The estimate lets the node share its charge fully with nets "
    "at VDD less one threshold, but a device whose source sits one threshold below its gate "
    "barely conducts, so the node keeps most of its charge"))
def test_droop_without_keeper_within_a_factor_of_hand_droop(bench, hand):
    floor, _ = bench
    droop, hand_droop = 1 - floor, 1 - hand.floor
    message = f"bench droop {droop:.4f} VDD, hand droop {hand_droop:.4f} VDD: {compared(floor, hand)}"
    assert droop > 0, message
    assert factor(droop, hand_droop) <= DROOP_FACTOR, message


def test_bench_vector_leaves_the_node_high(bench):
    _, data = bench
    assert leaves_high(data)


def test_bench_floor_is_below_the_supply(bench):
    floor, data = bench
    assert 0 < floor < 1, f"{floor:.4f} VDD at {domino.label(data)}"


# ------------------------------------------------------------------------------
# Shared group
# ------------------------------------------------------------------------------

FALSE = [data for data in domino.data_vectors() if leaves_high(data)]


@pytest.mark.parametrize("data", FALSE, ids=domino.label)
def test_group_matches_the_schematic(data):
    found = devices(subckt(SCHEMATIC.read_text())[1])
    assert schematic_group(found, data) == set(shared_group(data))


@pytest.mark.parametrize("data", FALSE, ids=domino.label)
def test_each_net_is_joined_from_the_node_side(data):
    group = shared_group(data)
    for net, device in joining(data).items():
        other = {device.upper, device.lower} - {net}
        assert net in (device.upper, device.lower) and len(other) == 1, device
        assert group.index(other.pop()) < group.index(net), device


# Two series stacks that join the most nets at a11b10 (late in the vector
# order) and at a01b11 (early); a00b00 joins nothing in either.
@pytest.mark.parametrize("network, expected", [
    ("A1&A0&B1&B0&EQIN", "a11b10"),
    ("B0&B1&A0&A1&EQIN", "a01b11"),
])
def test_vector_that_joins_nothing_gives_way_to_the_most_joined(network, expected):
    assert domino.label(chosen_vector(data_of("a00b00"), network)) == expected


def test_vector_that_joins_nets_is_kept():
    data = next(each for each in FALSE if domino.joined(network_devices(), each))
    assert chosen_vector(data) == data


def test_no_vector_that_joins_a_net_fails():
    with pytest.raises(HandError, match="no vector"):
        chosen_vector(data_of("a00b00"), "(A1|B1)&EQIN")


def test_vector_that_discharges_the_node_fails():
    true = next(data for data in domino.data_vectors() if not leaves_high(data))
    with pytest.raises(HandError, match="discharges"):
        chosen_vector(true)


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def test_levels_are_vdd_less_the_threshold(case):
    vdd = supply()
    assert case.levels[domino.DYNAMIC] == vdd
    for net, probe in case.probes.items():
        assert case.levels[net] == pytest.approx(vdd - case.thresholds[net], abs=SETTLED_V), probe.name
        assert case.values[probe.name][THRESHOLD] == case.thresholds[net]


def test_levels_that_do_not_settle_fail(monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "PASSES", 1)
    with pytest.raises(HandError, match="still moved"):
        hand_floor(without_keeper(SCHEMATIC.read_text()), most_joined(), FOLDER / "op_unsettled")


def test_doubled_capacitance_moves_the_estimate(case):
    vdd = supply()
    droop = 1 - estimate(case.capacitances, case.levels, vdd)
    for net, value in case.capacitances.items():
        moved = 1 - estimate({**case.capacitances, net: 2 * value}, case.levels, vdd)
        if net == domino.DYNAMIC:
            assert moved < 0.9 * droop, net
        else:
            assert moved > 1.05 * droop, net


def test_estimate_of_two_nets_by_hand():
    # 3 fF at 1.8 V and 1 fF at 0.9 V settle at 1.575 V
    assert estimate({"x": 3e-15, "n1": 1e-15}, {"x": 1.8, "n1": 0.9}, 1.8) == pytest.approx(0.875)


def test_every_group_net_has_capacitance(case):
    assert list(case.capacitances) == shared_group(case.data)
    assert all(1e-16 < value < 1e-14 for value in case.capacitances.values()), shown(case)


def test_node_capacitances_agree_with_small_signal(case):
    deck, _ = op_deck(without_keeper(SCHEMATIC.read_text()), case.data, case.levels,
                      list(case.probes.values()), model_header())

    # each net of the group swung alone, the others and GT held
    sources = [f"v{held(net)}" for net in case.levels]
    total = " + ".join(f"i({source})" for source in sources)
    control = [".control"]
    for net, source in zip(case.levels, sources):
        control += [*(f"alter {other} ac {int(other == source)}" for other in sources),
                    "ac lin 1 1meg 1meg",
                    f"let c_{net} = -imag({total}) / (2 * pi * 1e6)",
                    f"print c_{net}"]
    deck = "\n".join([deck[:deck.index(".control")], "Cout out 0 1p", "", *control, ".endc", ".end", ""])
    printed = ngspice(deck, FOLDER / "ac_case")
    found = {name: float(value) for name, value in re.findall(r"^c_(\w+)\s*=\s*(\S+)", printed, re.M)}
    assert list(found) == list(case.levels), printed
    for net, value in case.capacitances.items():
        assert found[net] == pytest.approx(value, rel=0.01), net


def probe_of(case):
    return next(iter(case.probes.values())).name


def test_op_output_without_a_device_fails(case):
    name = probe_of(case)
    cut = "\n".join(line for line in case.printed.splitlines() if f".{name}." not in line)
    with pytest.raises(HandError, match=f"of {name}"):
        read_op(cut, case.touching, case.probes.values())


def test_op_output_without_a_threshold_fails(case):
    name = probe_of(case)
    cut = "\n".join(line for line in case.printed.splitlines()
                    if not (f".{name}." in line and f"[{THRESHOLD}]" in line))
    read_op(cut, case.touching)
    with pytest.raises(HandError, match=f"no {THRESHOLD} of {name}"):
        read_op(cut, case.touching, case.probes.values())


@pytest.mark.parametrize("parameter", ["capbs", THRESHOLD])
@pytest.mark.parametrize("value", ["nan", "1.2e-16f", "-"])
def test_op_output_with_a_garbled_value_fails(case, parameter, value):
    name = probe_of(case)
    lines = case.printed.splitlines()
    index = next(number for number, line in enumerate(lines)
                 if f".{name}." in line and f"[{parameter}]" in line)
    lines[index] = lines[index].split("=")[0] + f"= {value}"
    with pytest.raises(HandError, match=name):
        read_op("\n".join(lines), case.touching, case.probes.values())


def test_device_touching_the_group_is_printed(case):
    group = set(case.levels)
    found = devices(subckt(SCHEMATIC.read_text())[1])
    network = network_devices()
    inside = [device for device in network if {device.upper, device.lower} & group]
    outside = [device for device in network if not {device.upper, device.lower} & group]
    expected = {finger.name for device in inside for finger in fingers(found, device)}
    expected |= {device.name for device in found if device.name.startswith(("xmpre_", "xmon_", "xmop_"))}
    printed = {match.group(1) for match in map(OP_LINE.match, case.printed.splitlines()) if match}
    assert printed == expected
    foot = next(device for device in network if device.pin == domino.FOOT)
    assert foot in outside
    assert not printed & {finger.name for device in outside for finger in fingers(found, device)}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def first_finger():
    """The first network device and the schematic line of its first finger."""
    device = network_devices()[0]
    pattern = re.compile(rf"(?i)x{device.name}_f\d+\s")
    return device, next(line for line in SCHEMATIC.read_text().splitlines() if pattern.match(line))


def test_keeper_is_dropped_and_nothing_else():
    original = devices(subckt(SCHEMATIC.read_text())[1])
    keeper = {device.name for device in original if device.name.startswith(KEEPER)}
    text = without_keeper(SCHEMATIC.read_text())
    kept = devices(subckt(text)[1])
    assert all(any(name.startswith(prefix) for name in keeper) for prefix in KEEPER)
    assert [device.name for device in kept] == [device.name for device in original
                                                if device.name not in keeper]
    assert subckt(text)[0] == subckt(SCHEMATIC.read_text())[0]
    assert text.splitlines()[1].startswith(f"* {CELL}.spice") and "test_keeper_hand" in text.splitlines()[1]


def test_schematic_without_a_keeper_fails():
    with pytest.raises(HandError, match="no keeper device"):
        without_keeper(without_keeper(SCHEMATIC.read_text()))


def test_schematic_without_a_network_device_fails():
    device, _ = first_finger()
    found = devices(subckt(SCHEMATIC.read_text())[1])
    kept = [each for each in found if each not in fingers(found, device)]
    with pytest.raises(HandError, match=f"no finger of network device {device.name}"):
        check_network(kept)


def test_schematic_with_a_wrong_gate_fails():
    device, line = first_finger()
    tokens = line.split()
    other = next(pin for pin in domino.cell_pins(NETWORK) if pin != tokens[2])
    text = SCHEMATIC.read_text().replace(line, " ".join([*tokens[:2], other, *tokens[3:]]))
    with pytest.raises(HandError, match=f"{tokens[0].lower()} joins"):
        check_network(devices(subckt(text)[1]))


@pytest.mark.parametrize("garble", ["no body", "resistor", "bare length"])
def test_garbled_schematic_line_fails(garble):
    _, line = first_finger()
    tokens = line.split()
    if garble == "no body":
        tokens = tokens[:4] + tokens[5:]
    elif garble == "resistor":
        tokens[0] = "R" + tokens[0][1:]
    else:
        tokens[-1] = tokens[-1].split("=")[1]
    text = SCHEMATIC.read_text().replace(line, " ".join(tokens))
    assert " ".join(tokens) in text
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
        operating_point(SCHEMATIC.read_text(), most_joined(), {domino.DYNAMIC: 1.8}, [], tmp_path / "op")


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


@pytest.mark.parametrize("first, second, within", [
    (0.05, 0.1005, False), (0.1005, 0.05, False), (0.05, 0.0995, True), (0.0995, 0.05, True),
])
def test_droop_factor_in_both_orders(first, second, within):
    assert (factor(first, second) <= DROOP_FACTOR) == within


@pytest.mark.parametrize("compare", [apart, factor])
@pytest.mark.parametrize("first, second", [(0.0, 0.6), (0.6, -0.6), (math.nan, 0.6), (0.6, math.inf)])
def test_figure_that_is_not_positive_and_finite_fails(compare, first, second):
    with pytest.raises(HandError, match="cannot compare"):
        compare(first, second)
