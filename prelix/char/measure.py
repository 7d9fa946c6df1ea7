# ------------------------------------------------------------------------------
# measure.py     Delays, slews, energy and charge from the waveforms
# ------------------------------------------------------------------------------

import dataclasses

from prelix import logic as logic_module
from prelix.char import CharError
from prelix.char import record as record_module
from prelix.char.deck import WINDOW_NS
from prelix.char.wave import crossing, integral, value_at

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

DELAY_LEVEL = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# A DC supply power within this many nW of zero is below what the
# simulator resolves; it is taken as none (a tie cell has no off device).
LEAKAGE_FLOOR_NW = 1e-6

# An output further than this share of VDD from its rail at either end of a
# window has not settled, and its energy would be cut short.
SETTLED = 0.01


@dataclasses.dataclass(frozen=True)
class Edge:
    """What one input edge of one copy gave, in ns, pJ and pF."""
    output_edge: str
    delay: float
    transition: float
    energy: float
    capacitance: float


def output_edge(input_edge, positive):
    return input_edge if positive else ("fall" if input_edge == "rise" else "rise")


def edge_times(time, out, vdd, direction, start, end, what):
    """50%, 20% and 80% crossings of one output edge, checked to settle."""
    low, high = SETTLED * vdd, (1 - SETTLED) * vdd
    first = value_at(time, out, start, what)
    last = value_at(time, out, end, what)
    if direction == "rise" and (first > low or last < high):
        raise CharError(f"{what}: output {first:.4g} V at the edge and {last:.4g} V at the "
                        f"window's end, not a full rising edge")
    if direction == "fall" and (first < high or last > low):
        raise CharError(f"{what}: output {first:.4g} V at the edge and {last:.4g} V at the "
                        f"window's end, not a full falling edge")

    middle = crossing(time, out, DELAY_LEVEL * vdd, direction, start, end, what)
    lower = crossing(time, out, SLEW_LOW * vdd, direction, start, end, what)
    upper = crossing(time, out, SLEW_HIGH * vdd, direction, start, end, what)
    transition = upper - lower if direction == "rise" else lower - upper
    if transition <= 0:
        raise CharError(f"{what}: 20% to 80% time {transition:.4e} s is not positive")
    return middle, transition


def supply_energy(time, power, start, end, middle, what="supply"):
    """Energy drawn over [start, end] less the leakage before and after MIDDLE."""
    drawn = integral(time, power, start, end, what)
    before = value_at(time, power, start, what)
    after = value_at(time, power, end, what)
    return drawn - before * (middle - start) - after * (end - middle)


def charge_capacitance(time, current, start, end, swing, what="input"):
    """Charge delivered over [start, end] divided by the signed SWING."""
    charge = integral(time, current, start, end, what)
    capacitance = charge / swing
    if capacitance <= 0:
        raise CharError(f"{what}: charge {charge:.4e} C over a swing of {swing:.4g} V "
                        f"gives no capacitance")
    return capacitance


def window(plan, input_edge):
    """Start and end (s) of the window of one input edge."""
    start_ns = plan.rise_start_ns if input_edge == "rise" else plan.fall_start_ns
    return start_ns * 1e-9, (start_ns + WINDOW_NS) * 1e-9


def edge_timing(waves, copy, input_edge, plan, vdd):
    """Output edge, delay (ns), transition (ns) and 50% time (s) of one input edge."""
    logic = plan.logic
    start, end = window(plan, input_edge)
    positive = logic.value(copy.output, {**copy.side_state, copy.pin: 1}) == 1
    direction = output_edge(input_edge, positive)
    what = f"{copy.describe(logic.name)}, input {input_edge}"

    middle, transition = edge_times(waves.scale, waves[copy.out], vdd, direction, start, end,
                                    what)

    # A slow input can pass a skewed gate's threshold before its own 50%
    # point, so the delay is kept even when negative.
    delay = middle - (start + 0.5 * copy.ramp_ns * 1e-9)
    return direction, delay * 1e9, transition * 1e9, middle


def measure_edge(waves, copy, input_edge, plan, vdd):
    direction, delay, transition, middle = edge_timing(waves, copy, input_edge, plan, vdd)
    start, end = window(plan, input_edge)
    time = waves.scale
    what = f"{copy.describe(plan.logic.name)}, input {input_edge}"

    # source currents flow into the positive terminal
    power = -vdd * waves[copy.supply_current]
    energy = supply_energy(time, power, start, end, middle, what)
    if direction == "rise":
        energy -= copy.load_pf * 1e-12 * vdd ** 2

    swing = vdd if input_edge == "rise" else -vdd
    capacitance = charge_capacitance(time, -waves[copy.input_current], start, end, swing, what)

    return Edge(direction, delay, transition, energy * 1e12, capacitance * 1e12)


def leakage_nw(current, vdd, what):
    power = -vdd * current * 1e9
    if abs(power) <= LEAKAGE_FLOOR_NW:
        return 0.0
    if not power > 0:
        raise CharError(f"{what}: DC supply power {power:.4e} nW is negative")
    return power


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

TABLE_OF = {
    "rise": ("cell_rise", "rise_transition", "rise_energy_pj"),
    "fall": ("cell_fall", "fall_transition", "fall_energy_pj"),
}


def _empty():
    return [[None] * len(record_module.LOADS_PF) for _ in record_module.SLEWS_NS]


def side_tables(name, copies, edges):
    """The six tables of one arc and side state from its copies' edges."""
    tables = {name: _empty() for name in record_module.TABLES}
    for copy in copies:
        for edge in edges[copy.index].values():
            delay, transition, energy = TABLE_OF[edge.output_edge]
            tables[delay][copy.slew][copy.load] = edge.delay
            tables[transition][copy.slew][copy.load] = edge.transition
            tables[energy][copy.slew][copy.load] = edge.energy
    for table_name, table in tables.items():
        if any(value is None for row in table for value in row):
            raise CharError(f"{name} arc {copies[0].pin}->{copies[0].output}: "
                            f"{table_name} is incomplete")
    return tables


def build(plan, edges, leak_currents, corner, netlist):
    """The record of one cell at one corner.

    EDGES maps a copy's index to its Edge for each input edge; LEAK_CURRENTS
    maps a DC state's index to its supply current.
    """
    logic = plan.logic
    name = logic.name
    arcs = []
    for pin, output in plan.arcs():
        mine = [copy for copy in plan.copies if (copy.pin, copy.output) == (pin, output)]
        sides = []
        for copy in mine:
            if copy.side not in sides:
                sides.append(copy.side)
        per_side = [side_tables(name, [copy for copy in mine if copy.side == side], edges)
                    for side in sides]
        arc = {"related": pin, "pin": output, "sense": logic.sense(pin, output),
               "side_states": [dict(side) for side in sides]}
        for table in record_module.TABLES:
            arc[table] = record_module.worst([tables[table] for tables in per_side],
                                             f"{name} arc {pin}->{output} {table}")
        arcs.append(arc)

    row, column = record_module.grid_index(record_module.POINT_SLEW_NS,
                                           record_module.POINT_LOAD_PF)
    inputs = {}
    for pin in logic.inputs:
        chosen = [copy for copy in plan.copies
                  if copy.pin == pin and copy.slew == row and copy.load == column]
        if not chosen:
            raise CharError(f"{name}: input {pin} has no arc to take its capacitance from")
        first = chosen[0]
        inputs[pin] = {"rise_capacitance_pf": edges[first.index]["rise"].capacitance,
                       "fall_capacitance_pf": edges[first.index]["fall"].capacitance}

    leakage = []
    for leak in plan.leaks:
        state = dict(leak.state)
        value = leakage_nw(leak_currents[leak.index], corner.vdd,
                           f"{name} leakage {logic_module.when(state) or 'state'}")
        leakage.append({"when": logic_module.when(state), "value_nw": value})

    return {
        "cell": name,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "netlist": str(netlist),
        "slews_ns": list(record_module.SLEWS_NS),
        "loads_pf": list(record_module.LOADS_PF),
        "inputs": inputs,
        "outputs": dict(logic.outputs),
        "arcs": arcs,
        "leakage": leakage,
        "cell_leakage_nw": sum(entry["value_nw"] for entry in leakage) / len(leakage),
    }
