# ------------------------------------------------------------------------------
# deck.py     Session and part decks for every table point
# ------------------------------------------------------------------------------

import dataclasses
import pathlib

from prelix import logic as logic_module
from prelix.char import CharError
from prelix.char.corner import number
from prelix.char.record import LOADS_PF, SLEW_SHARE, SLEWS_NS

# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------

SETTLE_NS    = 1.0
WINDOW_NS    = 25.0
STEP_NS      = 0.01
MAX_STEP_NS  = 0.1

# forced time points after each edge starts: (until ns, spacing ns)
GRID_NS = ((0.3, 0.005), (0.8, 0.01), (3.0, 0.02), (4.0, 0.025))

# Transistors in one transient circuit. A larger circuit no longer fits the
# processor cache and runs several times slower per device, so the copies
# are split into circuits of this size, run one after another in the session.
CIRCUIT_DEVICES = 100

DECK  = "char.sp"
PART  = "part{part}.sp"
WAVES = "wave{part}.txt"
LEAKS = "leak.txt"


@dataclasses.dataclass(frozen=True)
class Copy:
    """One instance driven on PIN with the others at SIDE, loaded on OUTPUT."""
    index: int
    pin: str
    output: str
    side: tuple
    slew: int
    load: int

    @property
    def slew_ns(self):
        return SLEWS_NS[self.slew]

    @property
    def load_pf(self):
        return LOADS_PF[self.load]

    @property
    def ramp_ns(self):
        return self.slew_ns / SLEW_SHARE

    @property
    def side_state(self):
        return dict(self.side)

    def describe(self, cell):
        side = logic_module.when(self.side_state) or "no side inputs"
        return (f"{cell} arc {self.pin}->{self.output} ({side}) at slew {self.slew_ns} ns, "
                f"load {self.load_pf} pF")

    # vector names
    @property
    def out(self):
        return f"v(y{self.index})"

    @property
    def input_current(self):
        return f"i(vin{self.index})"

    @property
    def supply_current(self):
        return f"i(vsup{self.index})"


@dataclasses.dataclass(frozen=True)
class Leak:
    index: int
    state: tuple

    @property
    def current(self):
        return f"i(vleak{self.index})"


@dataclasses.dataclass
class Plan:
    logic: object
    copies: list
    leaks: list

    @property
    def rise_start_ns(self):
        return SETTLE_NS

    @property
    def fall_start_ns(self):
        return SETTLE_NS + WINDOW_NS

    @property
    def stop_ns(self):
        return self.fall_start_ns + WINDOW_NS + SETTLE_NS

    def arcs(self):
        """(pin, output) of every arc, outputs slowest."""
        seen = []
        for copy in self.copies:
            if (copy.pin, copy.output) not in seen:
                seen.append((copy.pin, copy.output))
        return seen


def plan(logic):
    """Every copy and DC state of LOGIC."""
    copies = []
    for output in logic.outputs:
        for pin in logic.inputs:
            for side, _ in logic.sensitising(pin, output):
                for slew in range(len(SLEWS_NS)):
                    for load in range(len(LOADS_PF)):
                        copies.append(Copy(len(copies), pin, output,
                                           tuple(side.items()), slew, load))
    leaks = [Leak(index, tuple(state.items())) for index, state in enumerate(logic.states())]
    if logic.outputs and logic.inputs and not copies:
        raise CharError(f"{logic.name}: no input sensitises any output")
    return Plan(logic, copies, leaks)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def _nodes(ports, logic, inputs, outputs, supply):
    """Instance nodes in port order from the given input, output and supply nodes."""
    nodes = []
    for port in ports:
        if port in logic.inputs:
            nodes.append(inputs[port])
        elif port in logic.outputs:
            nodes.append(outputs[port])
        elif port in ("VPWR", "VPB"):
            nodes.append(supply)
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            raise CharError(f"{logic.name}: port {port} has no role")
    return " ".join(nodes)


def _levels(state):
    return {pin: "hi" if level else "0" for pin, level in state.items()}


def ramp(copy, vdd, plan):
    """PWL points of the copy's input: low, a rising edge, a falling edge."""
    ramp_s = copy.ramp_ns * 1e-9
    rise = plan.rise_start_ns * 1e-9
    fall = plan.fall_start_ns * 1e-9
    points = [(0.0, 0.0), (rise, 0.0), (rise + ramp_s, vdd), (fall, vdd), (fall + ramp_s, 0.0)]
    return " ".join(f"{number(time)} {number(value)}" for time, value in points)


def grid(plan):
    """PWL points alternating 0 and 1 V on GRID_NS after each edge starts."""
    offsets, offset = [0.0], 0.0
    for until, spacing in GRID_NS:
        count = int(round((until - offset) / spacing))
        offsets += [offset + k * spacing for k in range(1, count + 1)]
        offset = until
    times = [0.0]
    for start in (plan.rise_start_ns, plan.fall_start_ns):
        times += [(start + offset) * 1e-9 for offset in offsets]
    return " ".join(f"{number(time)} {k % 2}" for k, time in enumerate(times))


def split(plan, devices):
    """The copies in circuits of at most CIRCUIT_DEVICES transistors."""
    size = max(1, CIRCUIT_DEVICES // max(1, devices))
    return [plan.copies[first:first + size] for first in range(0, len(plan.copies), size)]


def _part_text(plan, copies, part, count, ports, netlist, corner, header):
    logic = plan.logic
    vdd = number(corner.vdd)
    lines = [f"* {logic.name} characterisation at corner {corner.name}, "
             f"part {part + 1} of {count}, written by prelix.char",
             header.rstrip(),
             f".include {pathlib.Path(netlist).resolve()}",
             "",
             f"vhigh hi 0 {vdd}"]

    for copy in copies:
        inputs = {**_levels(copy.side_state), copy.pin: f"a{copy.index}"}
        outputs = {output: f"y{copy.index}_{output.lower()}" for output in logic.outputs}
        outputs[copy.output] = f"y{copy.index}"
        nodes = _nodes(ports, logic, inputs, outputs, f"p{copy.index}")
        lines += [
            "",
            f"* {copy.describe(logic.name)}",
            f"x{copy.index} {nodes} {logic.name}",
            f"vsup{copy.index} p{copy.index} 0 {vdd}",
            f"vin{copy.index} a{copy.index} 0 pwl({ramp(copy, corner.vdd, plan)})",
            f"cl{copy.index} y{copy.index} 0 {number(copy.load_pf)}p",
        ]

    # Many copies share one time axis, and the step control alone strides
    # over the fastest edges. The corners of this idle source are breakpoints
    # and hold the step fine while any input is moving.
    lines += ["", f"vgrid grid 0 pwl({grid(plan)})", "rgrid grid 0 1k",
              "", ".save " + " ".join(vectors(copies)), ".end", ""]
    return "\n".join(lines)


def vectors(copies):
    return [name for copy in copies
            for name in (copy.out, copy.input_current, copy.supply_current)]


def deck_files(plan, ports, netlist, corner, header, devices):
    """Text of every file of the session, by file name.

    The session deck holds the DC copies for leakage; the transient copies
    follow in part decks, each sourced, simulated and removed in turn.
    """
    logic = plan.logic
    vdd = number(corner.vdd)
    lines = [f"* {logic.name} characterisation at corner {corner.name}, written by prelix.char",
             header.rstrip(),
             f".include {pathlib.Path(netlist).resolve()}",
             "",
             f"vhigh hi 0 {vdd}"]

    for leak in plan.leaks:
        state = dict(leak.state)
        outputs = {output: f"yl{leak.index}_{output.lower()}" for output in logic.outputs}
        nodes = _nodes(ports, logic, _levels(state), outputs, f"pl{leak.index}")
        lines += [
            "",
            f"* leakage, inputs {logic_module.when(state) or 'none'}",
            f"xl{leak.index} {nodes} {logic.name}",
            f"vleak{leak.index} pl{leak.index} 0 {vdd}",
        ]
        # A tie cell holds its levels by feedback, so start it there.
        starts = [f"v({node})={vdd if logic.value(output, state) else 0}"
                  for output, node in outputs.items()]
        if starts:
            lines.append(".nodeset " + " ".join(starts))

    currents = [leak.current for leak in plan.leaks]
    lines += ["", ".save " + " ".join(currents), "", ".control",
              "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata {LEAKS} " + " ".join(currents), "remcirc"]

    files = {}
    parts = split(plan, devices)
    tran = (f"tran {number(STEP_NS * 1e-9)} {number(plan.stop_ns * 1e-9)} 0 "
            f"{number(MAX_STEP_NS * 1e-9)}")
    for part, copies in enumerate(parts):
        name = PART.format(part=part)
        files[name] = _part_text(plan, copies, part, len(parts), ports, netlist, corner, header)
        lines += [f"source {name}", tran,
                  f"wrdata {WAVES.format(part=part)} " + " ".join(vectors(copies)),
                  "remcirc"]
    lines += ["quit", ".endc", ".end", ""]
    files[DECK] = "\n".join(lines)
    return files
