# ------------------------------------------------------------------------------
# keeper.py     Keeper testbench of the pre-stop cells and its measures
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

from prelix import domino, prestop
from prelix.char import CharError, wave

COMMAND = "python -m prelix.keeper"
RAMP_NS = 0.083333
LOAD = "10f"
WAVES = "keeper.txt"

# Stated data setup time against PRE rising: the test vector arrives this
# long before PRE rises, so the nets it joins to the node have only that
# long to charge.
SETUP_NS = 0.05

# cycle times in ns from the start of each cycle; EQIN falls 1 ns after PRE,
# later than in any unit of the chain
SET_UP = {"data": 0.1, "pre_rise": 0.6, "eqin_rise": 1.0, "pre_fall": 2.4, "eqin_fall": 3.4,
          "length": 3.6}
TEST_PRE_RISE_NS = 1.6
TEST = {"pre_rise": TEST_PRE_RISE_NS, "eqin_rise": 2.0, "pre_fall": 14.0, "eqin_fall": 15.0,
        "length": 15.2}
CONTENTION = {"data": 0.1, "pre_rise": 0.6, "eqin_rise": 1.0, "pre_fall": 3.0, "eqin_fall": 4.0,
              "length": 5.0}
NOISE = {"data": 0.1, "pre_rise": 0.6, "eqin_rise": 1.0, "pulse": 2.0, "pre_fall": 14.0,
         "eqin_fall": 15.0, "length": 15.2}

# Noise pulse on one data pin: trapezoid of NOISE_FRAC VDD, flat for
# NOISE_WIDTH_NS between edges of NOISE_EDGE_NS
NOISE_FRAC = 0.65
NOISE_WIDTH_NS = 0.1
NOISE_EDGE_NS = 0.02

# limits of a valid run
CLEAR_FRAC = 0.1
RESTORE_FRAC = 0.95
CONTENTION_FRAC = 0.9


class KeeperError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

class Cycle:
    """One precharge and evaluation of one cell."""

    def __init__(self, kind, start, data, timing, pin=None):
        self.kind = kind
        self.start = start
        self.data = data
        self.timing = timing
        self.pin = pin

    @property
    def length(self):
        return self.timing["length"]

    def at(self, event):
        if event not in self.timing:
            raise KeeperError(f"a {self.kind} cycle has no {event} time")
        return self.start + self.timing[event]

    def middle(self, event):
        """Time the edge of EVENT crosses half the supply."""
        return self.at(event) + RAMP_NS / 2


def timing_under_test(setup=SETUP_NS):
    """Times of a test cycle whose vector arrives SETUP ns before PRE rises."""
    if not 0 <= setup <= TEST_PRE_RISE_NS - SET_UP["data"]:
        raise KeeperError(f"setup time {setup} ns is outside 0 to "
                          f"{TEST_PRE_RISE_NS - SET_UP['data']:.1f} ns")
    return {**TEST, "data": TEST_PRE_RISE_NS - setup}


def noise_vector(network):
    """(data, pin) of the noise cycle: a vector that leaves the node high,
    and the one dual-rail pin whose pulse alone then opens the longest path
    to VGND, which is the weakest.
    """
    tree = domino.parse(network)
    devices = domino.devices(tree)
    found = []
    for data in domino.data_vectors():
        state = {**domino.rails(data), domino.FOOT: 1}
        if domino.value(tree, state):
            continue
        for pin in domino.cell_pins(network):
            if not state[pin] and domino.value(tree, {**state, pin: 1}):
                found.append((_path(devices, {**state, pin: 1}), data, pin))
    if not found:
        raise KeeperError(f"no single data pin opens a path in {network!r}")
    height = max(length for length, _, _ in found)
    return next((data, pin) for length, data, pin in found if length == height)


def _path(devices, state):
    """Number of devices on the shortest conducting path from the node to VGND."""
    reached, frontier, steps = {domino.DYNAMIC}, {domino.DYNAMIC}, 0
    while frontier:
        if domino.GROUND in frontier:
            return steps
        steps += 1
        frontier = {other for device in devices if state.get(device.pin)
                    for net, other in ((device.upper, device.lower), (device.lower, device.upper))
                    if net in frontier and other not in reached}
        reached |= frontier
    raise KeeperError("no conducting path to VGND")


def schedule(network, setup=SETUP_NS, kinds=("test", "contention", "noise")):
    """Cycles of one cell: each test vector after its set-up vectors, every
    true vector against the keeper, then the noise pulse."""
    tree = domino.parse(network)
    cycles, start = [], 0.0
    timing = timing_under_test(setup)

    def add(kind, data, times, pin=None):
        nonlocal start
        cycles.append(Cycle(kind, start, data, times, pin))
        start += times["length"]

    if "test" in kinds:
        for test, set_ups in domino.keeper_plan(network):
            for data in set_ups:
                add("set-up", data, SET_UP)
            add("test", test, timing)
    if "contention" in kinds:
        for data in domino.data_vectors():
            if domino.value(tree, {**domino.rails(data), domino.FOOT: 1}):
                add("contention", data, CONTENTION)
    if "noise" in kinds:
        data, pin = noise_vector(network)
        add("noise", data, NOISE, pin)
    return cycles


def stop_ns(cycles_by_output):
    return max(sum(cycle.length for cycle in cycles) for cycles in cycles_by_output.values())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(edges):
    """PWL text from [(time ns, level 0 or 1)], starting low."""
    points, level = ["0 0"], 0
    for time, new in edges:
        if new == level:
            continue
        value = "{vdd}" if level else "0"
        target = "{vdd}" if new else "0"
        points += [f"{time:.6f}n {value}", f"{time + RAMP_NS:.6f}n {target}"]
        level = new
    return f"PWL({' '.join(points)})"


def waves(output, cycles):
    """Edges of PRE, EQIN and every dual-rail data pin of one cell."""
    pins = {name: [] for name in ("PRE", "EQIN", *domino.rails(cycles[0].data))}
    for cycle in cycles:
        for pin, level in domino.rails(cycle.data).items():
            pins[pin].append((cycle.at("data"), level))
        pins["PRE"] += [(cycle.at("pre_rise"), 1), (cycle.at("pre_fall"), 0)]
        pins["EQIN"] += [(cycle.at("eqin_rise"), 1), (cycle.at("eqin_fall"), 0)]
    return pins


def noise_source(cycles, vdd="vdd"):
    """(pin, PWL text) of the noise pulses, added in series with the pin's own source."""
    pulses = [cycle for cycle in cycles if cycle.kind == "noise"]
    if not pulses:
        return None
    if len({cycle.pin for cycle in pulses}) != 1:
        raise KeeperError("noise pulses on more than one pin")
    points, high = ["0 0"], f"{{{NOISE_FRAC}*{vdd}}}"
    for cycle in pulses:
        begin = cycle.at("pulse")
        for time, level in ((begin, "0"), (begin + NOISE_EDGE_NS, high),
                            (begin + NOISE_EDGE_NS + NOISE_WIDTH_NS, high),
                            (begin + 2 * NOISE_EDGE_NS + NOISE_WIDTH_NS, "0")):
            points.append(f"{time:.6f}n {level}")
    return pulses[0].pin, f"PWL({' '.join(points)})"


def nodes(output):
    short = output.lower()
    return {"node": f"v(x{short}.{domino.DYNAMIC})", "out": f"v(out_{short})",
            "pre": f"v(pre_{short})", "eqin": f"v(eqin_{short})"}


def internal_nodes(output, network):
    short = output.lower()
    return {net: f"v(x{short}.{net})" for net in domino.internal_nets(domino.devices(domino.parse(network)))}


def deck_text(schematics, sizes=prestop.SIZES):
    schematics = pathlib.Path(schematics)
    networks = prestop.networks(sizes)
    plans = {output: schedule(network) for output, network in networks.items()}
    lines = [
        "* Prelix keeper bench: charge sharing, noise, contention and precharge",
        prestop.RULE,
        "* keeper.sp     Keeper floor, noise, contention and precharge",
        prestop.RULE,
        f"* Generated by {COMMAND}; edit the generator, not this file.",
        "* Each dynamic cell of the pre-stop unit runs alone, with its own",
        "* supply and sources and 10 fF on its output. Every data vector that",
        "* leaves the node high follows false set-up vectors that ground",
        "* through the foot each net it joins to the node. They evaluate with",
        "* EQIN high and are held through the precharge, and EQIN falls 1 ns",
        f"* after PRE. The vector under test arrives {SETUP_NS * 1000:.0f} ps before PRE rises.",
        "* Then each vector that discharges the node runs against a full",
        "* keeper, and PRE falls 1 ns before EQIN. Last, with a vector that",
        f"* leaves the node high, a pulse of {NOISE_FRAC} VDD, {NOISE_WIDTH_NS * 1000:.0f} ps flat between",
        f"* {NOISE_EDGE_NS * 1000:.0f} ps edges, on one data pin opens a path to VGND.",
        "* The measures are made from the waveforms by the post step.",
        "",
    ]
    saved = []
    for output, cycles in plans.items():
        cell = prestop.CELLS[output]
        short = output.lower()
        ports = prestop.subckt_ports(schematics / f"{cell}.spice", cell)
        supply = f"pwr_{short}"
        lines += [prestop.RULE, f"* {cell}", prestop.RULE, "",
                  f"Vpwr_{short} {supply} 0 {{vdd}}"]
        nets = {}
        noise = noise_source(cycles)
        for pin, edges in waves(output, cycles).items():
            node = f"{pin.lower()}_{short}"
            nets[pin] = node
            if noise and noise[0] == pin:
                lines.append(f"Vnoise_{short} {node} {node}_base {noise[1]}")
                node += "_base"
            lines.append(f"V{pin.lower()}_{short} {node} 0 {pwl(edges)}")
        nets[output] = f"out_{short}"
        lines.append(prestop.cell_line(short, cell, ports, nets, supply))
        lines += [f"Cload_{short} out_{short} 0 {LOAD}", ""]
        saved += [*nodes(output).values(), *internal_nodes(output, networks[output]).values()]
    lines += transient(stop_ns(plans), WAVES, saved)
    return "\n".join(lines)


def transient(stop, waves_file, saved):
    """Control lines: a transient to STOP ns, SAVED written to WAVES_FILE."""
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop + 0.5:.3f}n 0 20p",
        f"wrdata {waves_file} {' '.join(saved)}",
        ".endc",
        "",
    ]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file by vector name."""
    try:
        waves = wave.read_wrdata(path, least_rows=2)
    except CharError as error:
        raise KeeperError(str(error)) from None
    return {name: waves[name] for name in waves.names}


def _column(columns, name):
    if name not in columns:
        raise KeeperError(f"the waveforms have no vector {name}")
    return columns[name]


def value_at(time, values, at):
    """Linear interpolation of VALUES at time AT."""
    try:
        return wave.value_at(time, values, at)
    except CharError as error:
        raise KeeperError(str(error)) from None


class NoCrossing(KeeperError):
    """An edge that did not come within its window."""


def crossing(time, values, level, rising, start, end, last=False):
    """First (or last) crossing of LEVEL in [START, END]; fails if there is none."""
    edge = "rise" if rising else "fall"
    if last:
        # the last crossing is the first one after the last sample on the near side
        near = [at for at, value in zip(time, values)
                if start <= at <= end and (value < level if rising else value > level)]
        start = max(near, default=start)
    try:
        return wave.crossing(time, values, level, edge, start, end)
    except CharError as error:
        raise NoCrossing(f"no {edge} through {level:.3f} V between {start * 1e9:.3f} and "
                         f"{end * 1e9:.3f} ns: {error}") from None


def extreme(time, values, start, end, greatest):
    inside = [value for at, value in zip(time, values) if start <= at <= end]
    if not inside:
        raise KeeperError(f"no sample between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return max(inside) if greatest else min(inside)


def measure_cell(columns, output, network, vdd):
    """Figures of one cell: floor, output, restore, noise, contention, precharge."""
    time = _column(columns, "time")
    names = nodes(output)
    node, out = _column(columns, names["node"]), _column(columns, names["out"])
    inner = {net: _column(columns, name) for net, name in internal_nodes(output, network).items()}
    network_devices = domino.devices(domino.parse(network))
    figures = {kind: [] for kind in ("floor", "output", "restore", "noise_floor", "noise_restore",
                                     "contention", "precharge")}
    ns = 1e-9
    for cycle in schedule(network):
        where = domino.label(cycle.data)
        end = cycle.at("pre_fall") * ns
        if cycle.kind == "test":
            start = cycle.at("data") * ns
            for net in domino.joined(network_devices, cycle.data):
                level = value_at(time, inner[net], start)
                if level > CLEAR_FRAC * vdd:
                    raise KeeperError(f"{output} {where}: net {net} is at {level / vdd:.3f} VDD "
                                      f"when the vector arrives, above {CLEAR_FRAC}")

            # The precharge pfet refills the node while the vector arrives, so
            # the floor is taken over evaluation and the output from arrival.
            rise = cycle.middle("pre_rise") * ns
            lowest = extreme(time, node, rise, end, greatest=False)
            figures["floor"].append((lowest / vdd, where))
            figures["output"].append((extreme(time, out, start, end, greatest=True) / vdd, where))
            figures["restore"].append((_restore(time, node, vdd, rise, end, lowest), where))
        elif cycle.kind == "noise":
            start = cycle.at("pulse") * ns
            lowest = extreme(time, node, start, end, greatest=False)
            if lowest >= RESTORE_FRAC * vdd:
                raise KeeperError(f"{output} {where}: the pulse on {cycle.pin} left the node at "
                                  f"{lowest / vdd:.3f} VDD, not below {RESTORE_FRAC}")
            where = f"{where} {cycle.pin}"
            figures["noise_floor"].append((lowest / vdd, where))
            figures["noise_restore"].append((_restore(time, node, vdd, start, end, lowest), where))
        elif cycle.kind == "contention":
            rise = cycle.middle("eqin_rise") * ns
            fall = cycle.middle("pre_fall") * ns
            contention = _late(lambda: (crossing(time, out, CONTENTION_FRAC * vdd, True, rise,
                                                 end) - rise) / 1e-12)
            figures["contention"].append((contention, where))
            precharge = _late(lambda: (crossing(time, out, vdd / 2, False, fall,
                                                (cycle.start + cycle.length) * ns) - fall) / 1e-12)
            figures["precharge"].append((precharge, where))
    return figures


def _restore(time, node, vdd, start, end, lowest):
    """ns from the node's first fall below RESTORE_FRAC VDD to its last rise back.

    Zero when it never fell, NaN when it is not back by END.
    """
    level = RESTORE_FRAC * vdd
    if lowest >= level:
        return 0.0

    # a node already low when the window opens fell at its start
    fell = start
    if value_at(time, node, start) >= level:
        fell = crossing(time, node, level, False, start, end)
    return _late(lambda: (crossing(time, node, level, True, fell, end, last=True) - fell) / 1e-9)


def _late(measure):
    """A time, or NaN where the edge never came within its window.

    The sign-off reads NaN as no value, so that row fails while the other
    rows of the run are still judged (a cell without its keeper must still
    report its floor).
    """
    try:
        return measure()
    except NoCrossing:
        return math.nan


def worst(values, greatest):
    """Greatest or least of (value, where) pairs; any NaN is the worst."""
    if not values:
        raise KeeperError("no value to reduce")
    missing = [pair for pair in values if math.isnan(pair[0])]
    if missing:
        return missing[0]
    return max(values) if greatest else min(values)


REDUCTIONS = {"floor": ("floor_frac", False), "output": ("output_frac", True),
              "restore": ("restore_ns", True), "noise_floor": ("noise_floor_frac", False),
              "noise_restore": ("noise_restore_ns", True), "contention": ("contention_ps", True),
              "precharge": ("precharge_ps", True)}


def figures(columns, networks, vdd):
    """(name, value, where) of every printed figure, per cell and for the unit."""
    found, unit = [], {kind: [] for kind in REDUCTIONS}
    for output, network in networks.items():
        cell = measure_cell(columns, output, network, vdd)
        for kind, (suffix, greatest) in REDUCTIONS.items():
            value, where = worst(cell[kind], greatest)
            found.append((f"{output.lower()}_{suffix}", value, where))
            unit[kind].append((value, f"{output} {where}"))
    for kind, (suffix, greatest) in REDUCTIONS.items():
        value, where = worst(unit[kind], greatest)
        found.append((f"prestop2_1_{suffix}", value, where))
    return found


def post(folder, vdd, sizes=prestop.SIZES):
    columns = read_waves(pathlib.Path(folder) / WAVES)
    return figures(columns, prestop.networks(sizes), vdd)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--deck", help="write the keeper bench here")
    parser.add_argument("--schematics", default="build/cells")
    parser.add_argument("--post", action="store_true", help="measure the run in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        if options.deck:
            path = pathlib.Path(options.deck)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck_text(options.schematics))
            print(f"{COMMAND}: wrote {path}")
        if options.post:
            folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
            if not folder or not vdd:
                raise KeeperError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
            for name, value, where in post(folder, float(vdd)):
                print(f"* {name} at {where}")
                print(f"{name} = {value:.6g}")
    except (KeeperError, prestop.UnitError, domino.NetworkError, ValueError) as error:
        sys.exit(f"{COMMAND}: {error}")


if __name__ == "__main__":
    main()
