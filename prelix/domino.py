# ------------------------------------------------------------------------------
# domino.py     Pull-down networks and vectors of the dynamic cells
# ------------------------------------------------------------------------------
"""Series-parallel nfet networks written as Liberty-style expressions.

In a network expression & is series and | is parallel, and the factors of
a series read from the dynamic node down to VGND. The last factor of every
network is EQIN, the foot of the stack. Only the standard library is used,
so the Hdl21 venv can import this module too.
"""

import itertools
import re

DYNAMIC = "x"
GROUND = "VGND"
FOOT = "EQIN"
DATA = ("A1", "A0", "B1", "B0")


class NetworkError(ValueError):
    """A network expression that is not a footless domino stack."""


# ------------------------------------------------------------------------------
# Expression tree
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[&|()])")


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetworkError(f"cannot read {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def parse(text):
    """Tree of ('pin', NAME), ('series', [...]) and ('parallel', [...])."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise NetworkError(f"cannot read {text!r}: it ends early")
        position += 1
        return tokens[position - 1]

    def alternatives():
        parts = [product()]
        while peek() == "|":
            take()
            parts.append(product())
        return parts[0] if len(parts) == 1 else ("parallel", parts)

    def product():
        parts = [factor()]
        while peek() == "&":
            take()
            parts.append(factor())
        return parts[0] if len(parts) == 1 else ("series", parts)

    def factor():
        token = take()
        if token == "(":
            inner = alternatives()
            if take() != ")":
                raise NetworkError(f"cannot read {text!r}: a bracket is not closed")
            return inner
        if token in ("&", "|", ")"):
            raise NetworkError(f"cannot read {text!r}: {token!r} where a pin was expected")
        return ("pin", token)

    tree = alternatives()
    if peek() is not None:
        raise NetworkError(f"cannot read {text!r}: {peek()!r} left over")
    return tree


def text(tree, series="&", parallel="|"):
    """Expression of TREE, bracketed where needed, with these operators."""
    kind, body = tree
    if kind == "pin":
        return body
    parts = [text(part, series, parallel) for part in body]
    if kind == "series":
        return series.join(f"({part})" if node[0] == "parallel" else part
                           for part, node in zip(parts, body))
    return parallel.join(parts)


def value(tree, state):
    """Whether TREE conducts for STATE, a map of pin to 0 or 1."""
    kind, body = tree
    if kind == "pin":
        if body not in state:
            raise NetworkError(f"no value for pin {body}")
        return 1 if state[body] else 0
    if kind == "series":
        return int(all(value(part, state) for part in body))
    return int(any(value(part, state) for part in body))


def pins(tree):
    """Pins of TREE in order of first use."""
    kind, body = tree
    if kind == "pin":
        return [body]
    return list(dict.fromkeys(name for part in body for name in pins(part)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    """One nfet of the network: gate pin, upper net and lower net."""

    def __init__(self, name, pin, upper, lower):
        self.name = name
        self.pin = pin
        self.upper = upper
        self.lower = lower

    def __repr__(self):
        return f"Device({self.name}: {self.pin} {self.upper}-{self.lower})"


def devices(tree):
    """Devices of the network from the dynamic node to VGND.

    Internal nets are n1, n2 ... in the order the devices meet them, and each
    device is mn, its pin in lower case, _ and a count from 1.
    """
    if tree[0] != "series" or tree[1][-1] != ("pin", FOOT):
        raise NetworkError(f"the network must end with {FOOT} in series, at the foot, "
                           f"not {text(tree)!r}")
    if FOOT in pins(("series", tree[1][:-1])):
        raise NetworkError(f"{FOOT} may gate only the foot device, in {text(tree)!r}")
    found, counts, nets = [], {}, itertools.count(1)

    def walk(node, upper, lower):
        kind, body = node
        if kind == "pin":
            counts[body] = counts.get(body, 0) + 1
            found.append(Device(f"mn{body.lower()}_{counts[body]}", body, upper, lower))
        elif kind == "series":
            points = [upper] + [f"n{next(nets)}" for _ in body[:-1]] + [lower]
            for index, part in enumerate(body):
                walk(part, points[index], points[index + 1])
        else:
            for part in body:
                walk(part, upper, lower)

    walk(tree, DYNAMIC, GROUND)

    # renumber nets in the order the devices meet them
    order = [net for device in found for net in (device.upper, device.lower)
             if net not in (DYNAMIC, GROUND)]
    names = {net: f"n{index}" for index, net in enumerate(dict.fromkeys(order), 1)}
    for device in found:
        device.upper = names.get(device.upper, device.upper)
        device.lower = names.get(device.lower, device.lower)
    return found


def internal_nets(network):
    return list(dict.fromkeys(net for device in network for net in (device.upper, device.lower)
                              if net not in (DYNAMIC, GROUND)))


def longest_stack(tree):
    """Devices on the longest path from the dynamic node to VGND."""
    kind, body = tree
    if kind == "pin":
        return 1
    if kind == "series":
        return sum(longest_stack(part) for part in body)
    return max(longest_stack(part) for part in body)


# ------------------------------------------------------------------------------
# Switch-level view
# ------------------------------------------------------------------------------

def groups(network, state):
    """Nets joined by the devices that STATE turns on, as a map net -> group."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in network:
        find(device.upper)
        find(device.lower)
        if state.get(device.pin):
            parent[find(device.upper)] = find(device.lower)
    return {net: find(net) for net in parent}


def connected(network, state, net=DYNAMIC):
    """Internal nets joined to NET for STATE."""
    joined = groups(network, state)
    return [other for other in internal_nets(network) if joined[other] == joined[net]]


def after(network, levels, state, evaluate):
    """Net levels (0 low, 1 high or unknown) once STATE has settled.

    EVALUATE says whether the dynamic node is pulled down (PRE high); the
    node is precharged high otherwise. A group of nets is low only when it
    reaches VGND, or when every net in it was low and none is the node
    under precharge. Charge sharing into a low group is taken as high.
    """
    joined = groups(network, state)
    result = {}
    for net in internal_nets(network):
        members = [other for other in joined if joined[other] == joined[net]]
        grounded = GROUND in members
        if DYNAMIC in members and not evaluate:
            high = not grounded
        else:
            high = not grounded and any(levels.get(other, 1) for other in members if other != GROUND)
        result[net] = int(high)
    return result


# ------------------------------------------------------------------------------
# Cells of the units
# ------------------------------------------------------------------------------

def cell_pins(network_text):
    """Data pins of a cell, in the order of the unit's dual-rail names."""
    used = pins(parse(network_text))
    order = [name for base in DATA for name in (base, base + "_N")]
    extra = [name for name in used if name not in order and name != FOOT]
    if extra:
        raise NetworkError(f"pins {extra} are not dual-rail data pins")
    return [name for name in order if name in used]


def rails(data):
    """Dual-rail pin levels of a unit data vector {A1, A0, B1, B0}."""
    state = {}
    for name in DATA:
        state[name] = data[name]
        state[name + "_N"] = 1 - data[name]
    return state


def data_vectors():
    """The 16 unit data vectors, A1 slowest."""
    for bits in itertools.product((0, 1), repeat=4):
        yield dict(zip(("A1", "A0", "B1", "B0"), bits))


def label(data):
    return f"a{data['A1']}{data['A0']}b{data['B1']}{data['B0']}"


def keeper_plan(network_text):
    """[(test vector, [set-up vectors])] for every vector that leaves the node high.

    The set-up vectors make the function false too. Evaluated with EQIN high
    and held through the next precharge, they ground through the foot every
    net that the test vector joins to the dynamic node, so those nets are low
    when the test vector arrives. The network is taken in the series order
    written, which the stick step draws and LVS holds it to. The fewest
    set-up vectors are taken, and of those the first in the order of
    data_vectors.
    """
    tree = parse(network_text)
    network = devices(tree)
    false = [data for data in data_vectors() if not value(tree, {**rails(data), FOOT: 1})]
    plan = []
    for data in false:
        for count in (1, 2, 3):
            chosen = next((sequence for sequence in itertools.product(false, repeat=count)
                           if clears(network, sequence, data)), None)
            if chosen is not None:
                break
        else:
            raise NetworkError(f"no three false vectors or fewer ground the nets "
                               f"{joined(network, data)} that {label(data)} joins to the node "
                               f"in {text(tree)!r}")
        plan.append((data, list(chosen)))
    return plan


def joined(network, data):
    """Internal nets that DATA joins to the dynamic node, EQIN high."""
    return connected(network, {**rails(data), FOOT: 1})


def levels_before(network, sequence):
    """Net levels after SEQUENCE, just before the next vector is applied.

    Each vector is set under precharge with EQIN low, evaluates with EQIN
    high, and is held through the next precharge with EQIN still high (as
    in units 2 to 4 of the chain) until EQIN falls.
    """
    levels = {}
    for data in sequence:
        state = rails(data)
        levels = after(network, levels, {**state, FOOT: 0}, evaluate=False)
        levels = after(network, levels, {**state, FOOT: 1}, evaluate=True)
        levels = after(network, levels, {**state, FOOT: 1}, evaluate=False)
        levels = after(network, levels, {**state, FOOT: 0}, evaluate=False)
    return levels


def clears(network, sequence, data):
    """Whether SEQUENCE leaves low every net that DATA joins to the node."""
    levels = levels_before(network, sequence)
    return all(levels.get(net, 1) == 0 for net in joined(network, data))
