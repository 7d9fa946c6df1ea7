# ------------------------------------------------------------------------------
# test_order.py     Gate ordering along common Euler paths
# ------------------------------------------------------------------------------

import pytest

from prelix.stick.order import Device, order_gates, order_single

# ------------------------------------------------------------------------------
# Networks, as (name, gate, a, b)
# ------------------------------------------------------------------------------

CELLS = {
    "inv": (
        [("MN0", "A", "Y", "VGND")],
        [("MP0", "A", "Y", "VPWR")],
    ),
    "inv_two_fingers": (
        [("MN0", "A", "Y", "VGND"), ("MN1", "A", "Y", "VGND")],
        [("MP0", "A", "Y", "VPWR"), ("MP1", "A", "Y", "VPWR")],
    ),
    "nand2": (
        [("MN0", "A", "Y", "n1"), ("MN1", "B", "n1", "VGND")],
        [("MP0", "A", "VPWR", "Y"), ("MP1", "B", "Y", "VPWR")],
    ),
    "nor2": (
        [("MN0", "A", "Y", "VGND"), ("MN1", "B", "Y", "VGND")],
        [("MP0", "A", "VPWR", "p1"), ("MP1", "B", "p1", "Y")],
    ),
    "nor3": (
        [("MN0", "A", "Y", "VGND"), ("MN1", "B", "Y", "VGND"), ("MN2", "C", "Y", "VGND")],
        [("MP0", "A", "VPWR", "p1"), ("MP1", "B", "p1", "p2"), ("MP2", "C", "p2", "Y")],
    ),
    "aoi21": (
        [("MN0", "A1", "Y", "n1"), ("MN1", "A2", "n1", "VGND"), ("MN2", "B1", "Y", "VGND")],
        [("MP0", "A1", "VPWR", "p1"), ("MP1", "A2", "VPWR", "p1"), ("MP2", "B1", "p1", "Y")],
    ),
}

# Three inverters on one VGND and one VPWR. In both networks the supply has
# degree 3 and each output degree 1, so four odd vertices need two trails.
TRIPLE_INV = (
    [("MN0", "A", "X", "VGND"), ("MN1", "B", "Y", "VGND"), ("MN2", "C", "Z", "VGND")],
    [("MP0", "A", "X", "VPWR"), ("MP1", "B", "Y", "VPWR"), ("MP2", "C", "Z", "VPWR")],
)

# Domino OR-AND pull-down with the dynamic node X
DOMINO = [
    ("MA", "A", "X", "n1"),
    ("MB", "B", "X", "n1"),
    ("MC", "C", "n1", "foot"),
    ("MK", "CLK", "foot", "VGND"),
]

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def check_band(strips, devices, side):
    names = [getattr(c, side).name for strip in strips for c in strip if getattr(c, side)]
    assert sorted(names) == sorted(d[0] for d in devices)

    for strip in strips:
        nets = []
        for column in strip:
            device = getattr(column, side)
            if device is None:
                continue
            left, right = getattr(column, side + "_left"), getattr(column, side + "_right")
            assert device.gate == column.gate
            assert sorted((left, right)) == sorted((device.a, device.b))
            nets.append((left, right))
        for (_, right), (left, _) in zip(nets, nets[1:]):
            assert right == left


def check(strips, n_devices, p_devices):
    check_band(strips, n_devices, "n")
    check_band(strips, p_devices, "p")


def rotated(items):
    return items[1:] + items[:1]

# ------------------------------------------------------------------------------
# order_gates
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_single_strip(cell):
    n_devices, p_devices = CELLS[cell]
    strips = order_gates(n_devices, p_devices)
    check(strips, n_devices, p_devices)
    assert len(strips) == 1


def test_fingers_end_on_supply():
    strips = order_gates(*CELLS["inv_two_fingers"])
    strip = strips[0]
    assert (strip[0].n_left, strip[-1].n_right) == ("VGND", "VGND")
    assert (strip[0].p_left, strip[-1].p_right) == ("VPWR", "VPWR")


def test_diffusion_break():
    strips = order_gates(*TRIPLE_INV)
    check(strips, *TRIPLE_INV)
    assert len(strips) == 2


def test_unpaired_finger_gets_own_column():
    n_devices = [("MN0", "A", "Y", "VGND")]
    p_devices = [("MP0", "A", "Y", "VPWR"), ("MP1", "A", "Y", "VPWR")]
    strips = order_gates(n_devices, p_devices)
    check(strips, n_devices, p_devices)
    assert len(strips) == 1
    assert sum(column.n is None for column in strips[0]) == 1


@pytest.mark.parametrize("cell", ["nand2", "nor3", "aoi21"])
def test_input_order_has_no_effect(cell):
    n_devices, p_devices = CELLS[cell]
    expected = order_gates(n_devices, p_devices)
    assert order_gates(n_devices[::-1], p_devices[::-1]) == expected
    assert order_gates(rotated(n_devices), rotated(p_devices)) == expected


def test_device_objects_and_tuples_agree():
    n_devices, p_devices = CELLS["nand2"]
    as_objects = order_gates([Device(*d) for d in n_devices], [Device(*d) for d in p_devices])
    assert as_objects == order_gates(n_devices, p_devices)


@pytest.mark.parametrize("n_devices, p_devices", [
    ([("MN0", "A", "Y", None)], [("MP0", "A", "Y", "VPWR")]),
    ([("MN0", "A", "Y", "")], [("MP0", "A", "Y", "VPWR")]),
    ([("MN0", "A", "Y")], [("MP0", "A", "Y", "VPWR")]),
    ([("M0", "A", "Y", "VGND")], [("M0", "A", "Y", "VPWR")]),
    ([("MN0", "A", "Y", "VGND"), ("MN0", "B", "Y", "VGND")], [("MP0", "A", "Y", "VPWR")]),
    ([], [("MP0", "A", "Y", "VPWR")]),
])
def test_garbled_input(n_devices, p_devices):
    with pytest.raises(ValueError):
        order_gates(n_devices, p_devices)

# ------------------------------------------------------------------------------
# order_single
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("shift", range(len(DOMINO)))
@pytest.mark.parametrize("reverse", [False, True])
def test_fixed_foot_ends_on_vgnd(shift, reverse):
    devices = DOMINO[shift:] + DOMINO[:shift]
    if reverse:
        devices = devices[::-1]
    strips = order_single(devices, fixed="MK", fixed_net="VGND")
    check_band(strips, DOMINO, "n")
    assert all(column.p is None for strip in strips for column in strip)
    assert strips == order_single(DOMINO, fixed="MK", fixed_net="VGND")

    strip = next(s for s in strips if any(c.n.name == "MK" for c in s))
    ends = [(strip[0].n.name, strip[0].n_left), (strip[-1].n.name, strip[-1].n_right)]
    assert ("MK", "VGND") in ends


def test_fixed_foot_costs_a_break_beside_a_keeper():
    # The keeper leaves n1 and X as the odd nets, so one trail must end on them.
    # Unfixed, the foot shares VGND with the keeper inside the strip.
    network = DOMINO + [("MN", "OUT", "X", "VGND")]
    free = order_single(network)
    assert len(free) == 1
    index = next(i for i, column in enumerate(free[0]) if column.n.name == "MK")
    assert 0 < index < len(free[0]) - 1
    assert "VGND" in (free[0][index].n_left, free[0][index].n_right)

    fixed = order_single(network, fixed="MK", fixed_net="VGND")
    check_band(fixed, network, "n")
    assert len(fixed) == 2
    assert ("MK", "VGND") in [(strip[-1].n.name, strip[-1].n_right) for strip in fixed]


def test_single_without_fixed_is_one_strip():
    strips = order_single(DOMINO)
    check_band(strips, DOMINO, "n")
    assert len(strips) == 1


@pytest.mark.parametrize("fixed, fixed_net", [
    ("MC", "VGND"), ("MA", "VGND"), ("MC", "X"), ("MZ", "VGND"), ("MK", None), (None, "VGND"),
])
def test_fixed_device_garbled(fixed, fixed_net):
    with pytest.raises(ValueError):
        order_single(DOMINO, fixed=fixed, fixed_net=fixed_net)
