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

# cycle times in ns from the start of each cycle
DATA_NS = 0.1
PRE_RISE_NS = 0.6
EQIN_RISE_NS = 1.0
DISCHARGE = {"next": 1.8, "eqin_fall": 2.6, "pre_fall": 2.9, "length": 3.4}
TEST = {"eqin_fall": 13.0, "pre_fall": 13.3, "length": 14.0}
CONTENTION = {"pre_fall": 3.0, "eqin_fall": 4.0, "length": 5.0}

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

    def __init__(self, kind, start, data, timing, following=None):
        self.kind = kind
        self.start = start
        self.data = data
        self.timing = timing
        self.following = following

    @property
    def length(self):
        return self.timing["length"]

    def at(self, event):
        times = {"data": DATA_NS, "pre_rise": PRE_RISE_NS, "eqin_rise": EQIN_RISE_NS}
        return self.start + times.get(event, self.timing.get(event, 0.0))

    def middle(self, event):
        """Time the edge of EVENT crosses half the supply."""
        return self.at(event) + RAMP_NS / 2


def schedule(network):
    """Cycles of one cell: each test vector after its discharges, then every true vector."""
    tree = domino.parse(network)
    cycles, start = [], 0.0
    for test, discharges in domino.keeper_plan(network):
        for index, data in enumerate(discharges):
            following = test if index == len(discharges) - 1 else None
            cycles.append(Cycle("discharge", start, data, DISCHARGE, following))
            start += DISCHARGE["length"]
        cycles.append(Cycle("test", start, test, TEST))
        start += TEST["length"]
    for data in domino.data_vectors():
        if domino.value(tree, {**domino.rails(data), domino.FOOT: 1}):
            cycles.append(Cycle("contention", start, data, CONTENTION))
            start += CONTENTION["length"]
    return cycles


def stop_ns(cycles_by_output):
    return max(sum(cycle.length for cycle in cycles) for cycles in cycles_by_output.values())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pwl(edges):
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

        # The test vector is set while the discharged node still evaluates,
        # so the nets it joins to the node are held low through the node
        # and the keeper. Set under precharge, the data edges would couple
        # those floating nets up by about 0.13 VDD at tt.
        if cycle.following is not None:
            for pin, level in domino.rails(cycle.following).items():
                pins[pin].append((cycle.at("next"), level))
        pins["PRE"] += [(cycle.at("pre_rise"), 1)]
        pins["EQIN"] += [(cycle.at("eqin_rise"), 1)]
        falls = sorted((cycle.at(event), name) for event, name in (("pre_fall", "PRE"), ("eqin_fall", "EQIN")))
        for time, name in falls:
            pins[name].append((time, 0))
    return pins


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
        "* Prelix keeper bench: charge sharing, contention and precharge",
        prestop.RULE,
        "* keeper.sp     Keeper floor, restore, contention and precharge",
        prestop.RULE,
        f"* Generated by {COMMAND}; edit the generator, not this file.",
        "* Each dynamic cell of the pre-stop unit runs alone, with its own",
        "* supply and sources and 10 fF on its output. Every data vector that",
        "* leaves the node high follows the discharges that ground each net it",
        "* joins to the node, in any series order of the stack. It is applied",
        "* during the last discharge, once the node is low, and held through",
        "* the precharge. Then each vector that discharges the node runs",
        "* against a full keeper, and PRE falls 1 ns before EQIN.",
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
        for pin, edges in waves(output, cycles).items():
            node = f"{pin.lower()}_{short}"
            nets[pin] = node
            lines.append(f"V{pin.lower()}_{short} {node} 0 {_pwl(edges)}")
        nets[output] = f"out_{short}"
        lines.append(prestop.cell_line(short, cell, ports, nets, supply))
        lines += [f"Cload_{short} out_{short} 0 {LOAD}", ""]
        saved += [*nodes(output).values(), *internal_nodes(output, networks[output]).values()]
    stop = stop_ns(plans)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop + 0.5:.3f}n 0 20p",
        f"wrdata {WAVES} {' '.join(saved)}",
        ".endc",
        "",
    ]
    return "\n".join(lines)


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
    """Figures of one cell: floor, output, restore, contention, precharge."""
    time = _column(columns, "time")
    names = nodes(output)
    node, out = _column(columns, names["node"]), _column(columns, names["out"])
    inner = {net: _column(columns, name) for net, name in internal_nodes(output, network).items()}
    tree = domino.parse(network)
    network_devices = domino.devices(tree)
    figures = {"floor": [], "output": [], "restore": [], "contention": [], "precharge": []}
    ns = 1e-9
    for cycle in schedule(network):
        rise = cycle.middle("eqin_rise") * ns
        if cycle.kind == "test":
            state = {**domino.rails(cycle.data), domino.FOOT: 1}
            for net in domino.connected(network_devices, state):
                level = value_at(time, inner[net], cycle.at("eqin_rise") * ns)
                if level > CLEAR_FRAC * vdd:
                    raise KeeperError(f"{output} {domino.label(cycle.data)}: net {net} is at "
                                      f"{level / vdd:.3f} VDD when EQIN rises, above {CLEAR_FRAC}")
            end = cycle.at("eqin_fall") * ns
            lowest = extreme(time, node, rise, end, greatest=False)
            figures["floor"].append((lowest / vdd, domino.label(cycle.data)))
            figures["output"].append((extreme(time, out, rise, end, greatest=True) / vdd,
                                      domino.label(cycle.data)))
            restore = 0.0
            if lowest < RESTORE_FRAC * vdd:
                restore = _late(lambda: (crossing(time, node, RESTORE_FRAC * vdd, True, rise, end,
                                                  last=True) - rise) / ns)
            figures["restore"].append((restore, domino.label(cycle.data)))
        elif cycle.kind == "contention":
            fall = cycle.middle("pre_fall") * ns
            contention = _late(lambda: (crossing(time, out, CONTENTION_FRAC * vdd, True, rise,
                                                 cycle.at("pre_fall") * ns) - rise) / 1e-12)
            figures["contention"].append((contention, domino.label(cycle.data)))
            precharge = _late(lambda: (crossing(time, out, vdd / 2, False, fall,
                                                (cycle.start + cycle.length) * ns) - fall) / 1e-12)
            figures["precharge"].append((precharge, domino.label(cycle.data)))
    return figures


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
              "restore": ("restore_ns", True), "contention": ("contention_ps", True),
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
