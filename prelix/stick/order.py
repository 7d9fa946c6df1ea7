# ------------------------------------------------------------------------------
# order.py     Gate ordering along common Euler paths
# ------------------------------------------------------------------------------
"""Gate ordering for the stick diagram.

Each network is a multigraph with the nets as vertices and the transistors
as edges labelled by their gate net. A column is placed for every poly line,
and the columns of one strip share diffusion from left to right. The search
is exact, which is practical for networks of up to about twelve devices.
"""

from dataclasses import dataclass
from typing import Optional

# ------------------------------------------------------------------------------
# Devices and columns
# ------------------------------------------------------------------------------

SUPPLY_N = "VGND"
SUPPLY_P = "VPWR"


@dataclass(frozen=True)
class Device:
    """One transistor, with its two diffusion nets in either order."""

    name: str
    gate: str
    a: str
    b: str


@dataclass(frozen=True)
class Column:
    """One poly line with its N and P devices and their oriented nets."""

    gate: str
    n: Optional[Device]
    p: Optional[Device]
    n_left: Optional[str]
    n_right: Optional[str]
    p_left: Optional[str]
    p_right: Optional[str]


Strip = list[Column]

_BREAK = (1,)

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------


def _device(item):
    if isinstance(item, Device):
        fields = (item.name, item.gate, item.a, item.b)
    else:
        try:
            fields = tuple(item)
        except TypeError:
            raise ValueError(f"device {item!r} is not a Device or a tuple") from None
        if len(fields) != 4:
            raise ValueError(f"device {item!r} needs (name, gate, a, b)")

    name = fields[0]
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"device {item!r} has no name")
    for label, net in zip(("gate", "a", "b"), fields[1:]):
        if not isinstance(net, str) or not net.strip():
            raise ValueError(f"device {name!r} has no {label} net")
    return Device(*fields)


def _network(items, label):
    if items is None or len(items) == 0:
        raise ValueError(f"{label} is empty")
    return [_device(item) for item in items]


def _check_names(*networks):
    seen = set()
    for network in networks:
        for device in network:
            if device.name in seen:
                raise ValueError(f"device name {device.name!r} is used twice")
            seen.add(device.name)

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------


class _Band:
    """Edges of one network, sorted so that the search order is canonical."""

    def __init__(self, devices, supply, fixed=None):
        self.devices = sorted(devices, key=lambda d: (d.gate, min(d.a, d.b), max(d.a, d.b), d.name))
        self.supply = supply
        self.full = (1 << len(self.devices)) - 1

        # interchangeable edges, by gate
        classes = {}
        for index, device in enumerate(self.devices):
            key = (device.gate, min(device.a, device.b), max(device.a, device.b))
            if device.name == fixed:
                key = (device.gate, "", device.name)
            classes[key] = classes.get(key, 0) | (1 << index)
        self.classes = {}
        self.gate_masks = {}
        for key in sorted(classes):
            self.classes.setdefault(key[0], []).append(classes[key])
            self.gate_masks[key[0]] = self.gate_masks.get(key[0], 0) | classes[key]

    def gates(self, mask):
        return {gate for gate, members in self.gate_masks.items() if mask & members}

    def count(self, mask, gate):
        return (mask & self.gate_masks.get(gate, 0)).bit_count()

    def moves(self, mask, gate, end):
        """Yield (index, left, right) for every distinct way to extend the band."""
        for members in self.classes.get(gate, ()):
            free = mask & members
            if not free:
                continue
            index = (free & -free).bit_length() - 1
            device = self.devices[index]
            if end is None:
                ends = {(device.a, device.b), (device.b, device.a)}
            elif end in (device.a, device.b):
                ends = {(end, device.b if end == device.a else device.a)}
            else:
                continue
            for left, right in sorted(ends):
                yield index, left, right

    def end_cost(self, net):
        return 0 if net is None or net == self.supply else 1


def _search(band_n, band_p, fixed=None, fixed_net=None, grouped=False):
    """Best token sequence: fewest strips, then fewest ends off the supply.

    GROUPED puts the fewest runs of one gate net, so the fewest poly heads,
    between the two.
    """
    memo = {}

    def close(end_n, end_p):
        return band_n.end_cost(end_n) + band_p.end_cost(end_p)

    def place(state, gate, move_n, move_p):
        mask_n, mask_p, end_n, end_p, is_open, _, last = state
        strips = 0 if is_open else 1
        runs = int(grouped and (not is_open or gate != last))
        penalty = 0
        closing = False
        token = [0, gate]
        names = []

        for band, move, end in ((band_n, move_n, end_n), (band_p, move_p, end_p)):
            if move is None:
                token += ["", ""]
                names.append("")
                continue
            index, left, right = move
            device = band.devices[index]

            # fixed device ends its strip on the named net
            if device.name == fixed:
                if end is None and left == fixed_net:
                    pass
                elif right == fixed_net:
                    closing = True
                else:
                    return None

            if end is None:
                penalty += band.end_cost(left)
            token += [left, right]
            names.append(device.name)

        rest = best((
            mask_n & ~(1 << move_n[0]) if move_n else mask_n,
            mask_p & ~(1 << move_p[0]) if move_p else mask_p,
            move_n[2] if move_n else end_n,
            move_p[2] if move_p else end_p,
            True,
            closing,
            gate if grouped else None,
        ))
        return (strips + rest[0], runs + rest[1], penalty + rest[2], (tuple(token + names),) + rest[3])

    def best(state):
        if state in memo:
            return memo[state]
        mask_n, mask_p, end_n, end_p, is_open, closing, _ = state

        # all placed
        if not mask_n and not mask_p:
            memo[state] = (0, 0, close(end_n, end_p), ())
            return memo[state]

        options = []

        # diffusion break
        if is_open:
            strips, runs, penalty, tokens = best((mask_n, mask_p, None, None, False, False, None))
            options.append((strips, runs, penalty + close(end_n, end_p), (_BREAK,) + tokens))

        if not closing:
            for gate in sorted(band_n.gates(mask_n) | band_p.gates(mask_p)):
                count_n = band_n.count(mask_n, gate)
                count_p = band_p.count(mask_p, gate)
                moves_n = list(band_n.moves(mask_n, gate, end_n))
                moves_p = list(band_p.moves(mask_p, gate, end_p))

                # devices are paired as far as the counts allow
                pairs = [(n, p) for n in moves_n for p in moves_p]
                if count_n > count_p:
                    pairs += [(n, None) for n in moves_n]
                if count_p > count_n:
                    pairs += [(None, p) for p in moves_p]

                for move_n, move_p in pairs:
                    option = place(state, gate, move_n, move_p)
                    if option is not None:
                        options.append(option)

        memo[state] = min(options)
        return memo[state]

    return best((band_n.full, band_p.full, None, None, False, False, None))[3]


def _strips(tokens, band_n, band_p):
    by_name = {d.name: d for d in band_n.devices + band_p.devices}
    strips = []
    current = []
    for token in tokens:
        if token == _BREAK:
            strips.append(current)
            current = []
            continue
        _, gate, n_left, n_right, p_left, p_right, n_name, p_name = token
        current.append(Column(
            gate=gate,
            n=by_name[n_name] if n_name else None,
            p=by_name[p_name] if p_name else None,
            n_left=n_left or None,
            n_right=n_right or None,
            p_left=p_left or None,
            p_right=p_right or None,
        ))
    if current:
        strips.append(current)
    return strips

# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------


def order_gates(n_devices, p_devices, grouped=False):
    """Order the gate columns of a CMOS gate into the fewest diffusion strips.

    Devices are given as Device or (name, gate, a, b) and the list order has
    no effect on the result. N and P devices on the same gate net share a
    column as far as their counts allow, and the rest get a column of their
    own with the other side None. Within a strip, the devices present in each
    band form one trail, so the right net of one equals the left net of the
    next.

    Among orders with the fewest strips, the one with the most strip ends on
    the supply (VGND for N, VPWR for P) is taken. Remaining ties go to the
    lexicographically smallest column sequence, where each column is compared
    by gate net, then its nets from N left to P right, then its device names,
    and a diffusion break ranks after any column.

    With GROUPED, the fewest runs of neighbouring columns on one gate net come
    before the supply ends. Each run needs one poly head, and every further
    run of the same net needs a wire across the cell.
    """
    network_n = _network(n_devices, "N network")
    network_p = _network(p_devices, "P network")
    _check_names(network_n, network_p)

    band_n = _Band(network_n, SUPPLY_N)
    band_p = _Band(network_p, SUPPLY_P)
    return _strips(_search(band_n, band_p, grouped=grouped), band_n, band_p)


def order_single(devices, fixed=None, fixed_net=None, grouped=False):
    """Order one network alone (a domino pull-down stack) into strips.

    The devices are placed on the N side of every column and the P side is
    None. When FIXED names a device, that device is placed first or last in
    its strip with its outer net equal to FIXED_NET. For the EQIN foot of a
    domino stack, FIXED_NET is VGND and the Euler path covers the devices
    above it. The tie rule and GROUPED are those of order_gates.
    """
    network = _network(devices, "network")
    _check_names(network)

    if (fixed is None) != (fixed_net is None):
        raise ValueError("fixed and fixed_net must be given together")
    if fixed is not None:
        matches = [d for d in network if d.name == fixed]
        if not matches:
            raise ValueError(f"fixed device {fixed!r} is not in the network")
        if fixed_net not in (matches[0].a, matches[0].b):
            raise ValueError(f"fixed device {fixed!r} does not touch net {fixed_net!r}")

    band_n = _Band(network, SUPPLY_N, fixed)
    band_p = _Band([], SUPPLY_P)
    return _strips(_search(band_n, band_p, fixed, fixed_net, grouped), band_n, band_p)
