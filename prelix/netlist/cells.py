# ------------------------------------------------------------------------------
# cells.py     Hdl21 generators of the row cells
# ------------------------------------------------------------------------------
"""Row cells as Hdl21 modules, one function a cell family.

Each finger is its own instance, named DEVICE_fN, so the stick step can group
the fingers of one device under one contact head.
"""

import hdl21 as h

from prelix import domino as networks
from prelix import template as t
from prelix.netlist import rules


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="finger width in um")
    l = h.Param(dtype=float, desc="length in um", default=t.GATE_LENGTH)
    junction = h.Param(dtype=float, desc="diffusion length of each terminal in um, 0 for none",
                       default=0.0)


# Cells judged on their schematics carry an estimate of their junctions: each
# terminal is half of a contacted region shared with the next finger, as
# Magic extracts a strip's inner regions. Strip ends are longer, so the
# estimate is low where a layout has many strips.
SHARED_HALF = (t.CONTACTED_PITCH - t.POLY_WIDTH) / 2


def _mos(model):
    return h.ExternalModule(
        name=model,
        port_list=[h.Inout(name=name) for name in ("d", "g", "s", "b")],
        paramtype=MosParams,
    )


NFET = _mos(t.NFET_MODEL)
SPECIAL_NFET = _mos(t.SPECIAL_NFET_MODEL)
PFET = _mos(t.PFET_MODEL)
MODULES = {t.NFET_MODEL: NFET, t.SPECIAL_NFET_MODEL: SPECIAL_NFET, t.PFET_MODEL: PFET}

ROW_PORTS = ("VGND", "VNB", "VPB", "VPWR")


def _module(name, signal_ports):
    module = h.Module(name=name)
    for port in sorted(set(signal_ports) | set(ROW_PORTS)):
        module.add(h.Port(name=port))
    return module


def _add_fingers(module, device, model, fingers, width, length, d, g, s, b, junction=0.0):
    rules.check_device(model, width, length)
    for index in range(fingers):
        # alternate drain and source so neighbouring fingers share diffusion
        left, right = (d, s) if index % 2 == 0 else (s, d)
        params = MosParams(w=width, l=length, junction=junction)
        instance = MODULES[model](params)(d=left, g=g, s=right, b=b)
        module.add(instance, name=f"{device}_f{index}")


def inverter(name, wn, wp, fingers, fingers_n=None):
    """Y = !A with FINGERS fingers of WN and WP um, or FINGERS_N in the N band."""
    fingers_n = fingers if fingers_n is None else fingers_n
    _check_fingers(name, fingers_n, fingers)
    module = _module(name, ("A", "Y"))
    _add_fingers(module, "mn", rules.nfet_model(wn), fingers_n, wn, t.GATE_LENGTH,
                 module.Y, module.A, module.VGND, module.VNB)
    _add_fingers(module, "mp", rules.pfet_model(wp), fingers, wp, t.GATE_LENGTH,
                 module.Y, module.A, module.VPWR, module.VPB)
    return module


def _check_inputs(name, inputs):
    if not isinstance(inputs, list):
        raise rules.DeviceError(f"{name}: inputs must be a list of pin names, not {inputs!r}")
    if not inputs:
        raise rules.DeviceError(f"{name}: the gate has no inputs")

    # Pins must be upper case, so they never clash with the internal nets
    # (n1, p1, an) or with one another once lower-cased into device names.
    taken = set(ROW_PORTS) | {"Y"}
    for pin in inputs:
        if not (isinstance(pin, str) and pin.isidentifier() and pin.isupper()) or pin in taken:
            raise rules.DeviceError(f"{name}: input {pin!r} is not a free upper-case pin name")
        taken.add(pin)


def _check_fingers(name, fingers_n, fingers_p):
    for band, count in (("nfet", fingers_n), ("pfet", fingers_p)):
        if not isinstance(count, int) or isinstance(count, bool):
            raise rules.DeviceError(f"{name}: {band} finger count {count!r} is not a whole number")
        if count < 1:
            raise rules.DeviceError(f"{name}: {band} finger count {count} must be at least 1")


def _stack(module, prefix, count):
    """Internal nets of a series stack, named PREFIX1 upwards."""
    return [module.add(h.Signal(name=f"{prefix}{index}")) for index in range(1, count)]


def nand(name, inputs, wn, wp, fingers_n=1, fingers_p=1):
    """Y = !(A & B ...), the first input nearest Y in the N stack."""
    _check_inputs(name, inputs)
    _check_fingers(name, fingers_n, fingers_p)
    module = _module(name, (*inputs, "Y"))
    nmodel, pmodel = rules.nfet_model(wn), rules.pfet_model(wp)

    # N stack, Y down to VGND
    nets = [module.Y, *_stack(module, "n", len(inputs)), module.VGND]
    for index, pin in enumerate(inputs):
        _add_fingers(module, f"mn{pin.lower()}", nmodel, fingers_n, wn, t.GATE_LENGTH,
                     nets[index], module.get(pin), nets[index + 1], module.VNB)

    # P network, parallel
    for pin in inputs:
        _add_fingers(module, f"mp{pin.lower()}", pmodel, fingers_p, wp, t.GATE_LENGTH,
                     module.Y, module.get(pin), module.VPWR, module.VPB)
    return module


def nor(name, inputs, wn, wp, fingers_n=1, fingers_p=1):
    """Y = !(A | B ...), the first input nearest VPWR in the P stack."""
    _check_inputs(name, inputs)
    _check_fingers(name, fingers_n, fingers_p)
    module = _module(name, (*inputs, "Y"))
    nmodel, pmodel = rules.nfet_model(wn), rules.pfet_model(wp)

    # N network, parallel
    for pin in inputs:
        _add_fingers(module, f"mn{pin.lower()}", nmodel, fingers_n, wn, t.GATE_LENGTH,
                     module.Y, module.get(pin), module.VGND, module.VNB)

    # P stack, VPWR down to Y, drains toward Y
    nets = [module.VPWR, *_stack(module, "p", len(inputs)), module.Y]
    for index, pin in enumerate(inputs):
        _add_fingers(module, f"mp{pin.lower()}", pmodel, fingers_p, wp, t.GATE_LENGTH,
                     nets[index + 1], module.get(pin), nets[index], module.VPB)
    return module


def buffer(name, wn1, wp1, wn2, wp2, fingers2, fingers1=1, fingers1_n=None, fingers2_n=None):
    """X = A through two inverters of FINGERS1 and FINGERS2 pfet fingers.

    FINGERS1_N and FINGERS2_N set the nfet fingers of each stage; by default
    each stage has as many as pfet fingers.
    """
    fingers1_n = fingers1 if fingers1_n is None else fingers1_n
    fingers2_n = fingers2 if fingers2_n is None else fingers2_n
    _check_fingers(name, fingers1_n, fingers1)
    _check_fingers(name, fingers2_n, fingers2)
    module = _module(name, ("A", "X"))
    middle = module.add(h.Signal(name="an"))

    # first stage
    _add_fingers(module, "mn1", rules.nfet_model(wn1), fingers1_n, wn1, t.GATE_LENGTH,
                 middle, module.A, module.VGND, module.VNB)
    _add_fingers(module, "mp1", rules.pfet_model(wp1), fingers1, wp1, t.GATE_LENGTH,
                 middle, module.A, module.VPWR, module.VPB)

    # second stage
    _add_fingers(module, "mn2", rules.nfet_model(wn2), fingers2_n, wn2, t.GATE_LENGTH,
                 module.X, middle, module.VGND, module.VNB)
    _add_fingers(module, "mp2", rules.pfet_model(wp2), fingers2, wp2, t.GATE_LENGTH,
                 module.X, middle, module.VPWR, module.VPB)
    return module


def tie(name, wn, wp, fingers_hi):
    """HI and LO tie outputs, each driven by a device whose gate a diode holds."""
    if fingers_hi < 1:
        raise rules.DeviceError(f"{name}: HI finger count {fingers_hi} must be at least 1")
    module = _module(name, ("HI", "LO"))
    pgate = module.add(h.Signal(name="pgate"))
    ngate = module.add(h.Signal(name="ngate"))
    nmodel, pmodel = rules.nfet_model(wn), rules.pfet_model(wp)

    # HI: a diode-connected nfet holds the pull-up's gate at VGND
    _add_fingers(module, "mnd", nmodel, 1, wn, t.GATE_LENGTH,
                 pgate, pgate, module.VGND, module.VNB)
    _add_fingers(module, "mphi", pmodel, fingers_hi, wp, t.GATE_LENGTH,
                 module.HI, pgate, module.VPWR, module.VPB)

    # LO: a diode-connected pfet holds the pull-down's gate at VPWR
    _add_fingers(module, "mpd", pmodel, 1, wp, t.GATE_LENGTH,
                 ngate, ngate, module.VPWR, module.VPB)
    _add_fingers(module, "mnlo", nmodel, 1, wn, t.GATE_LENGTH,
                 module.LO, ngate, module.VGND, module.VNB)
    return module


def domino(name, output, network, wn, wp_pre, wn_keep, wp_keep, l_keep, wn_out, wp_out,
           fingers_n=1, fingers_pre=1, fingers_out_n=1, fingers_out_p=1, fingers_foot=None):
    """Footless domino node: OUTPUT = PRE & NETWORK, EQIN the foot device.

    Every data device has FINGERS_N fingers and the EQIN device, which
    carries the current of every branch, FINGERS_FOOT (FINGERS_N if None).

    The keeper is a weak inverter from OUTPUT back to the node, both devices
    L_KEEP long, and the static output inverter drives OUTPUT.
    """
    try:
        tree = networks.parse(network)
        stack = networks.devices(tree)
        data = networks.cell_pins(network)
    except networks.NetworkError as error:
        raise rules.DeviceError(f"{name}: {error}") from error
    _check_inputs(name, [*data, networks.FOOT, "PRE"])
    if not (isinstance(output, str) and output.isidentifier() and output.isupper()) or output in data:
        raise rules.DeviceError(f"{name}: output {output!r} is not a free upper-case pin name")
    for band, count in (("precharge", fingers_pre), ("output nfet", fingers_out_n),
                        ("output pfet", fingers_out_p)):
        _check_fingers(f"{name} {band}", count, 1)
    fingers_foot = fingers_n if fingers_foot is None else fingers_foot
    _check_fingers(name, fingers_n, 1)
    _check_fingers(f"{name} foot", fingers_foot, 1)
    module = _module(name, (*data, networks.FOOT, "PRE", output))
    node = module.add(h.Signal(name=networks.DYNAMIC))
    nets = {networks.DYNAMIC: node, networks.GROUND: module.VGND}
    for net in networks.internal_nets(stack):
        nets[net] = module.add(h.Signal(name=net))
    out = module.get(output)

    # precharge
    _add_fingers(module, "mpre", rules.pfet_model(wp_pre), fingers_pre, wp_pre, t.GATE_LENGTH,
                 node, module.PRE, module.VPWR, module.VPB, SHARED_HALF)

    # evaluation stack, EQIN at the foot
    nmodel = rules.nfet_model(wn)
    for device in stack:
        fingers = fingers_foot if device.pin == networks.FOOT else fingers_n
        _add_fingers(module, device.name, nmodel, fingers, wn, t.GATE_LENGTH,
                     nets[device.upper], module.get(device.pin), nets[device.lower], module.VNB,
                     SHARED_HALF)

    # keeper
    _add_fingers(module, "mkp", rules.pfet_model(wp_keep), 1, wp_keep, l_keep,
                 node, out, module.VPWR, module.VPB, SHARED_HALF)
    _add_fingers(module, "mkn", rules.nfet_model(wn_keep), 1, wn_keep, l_keep,
                 node, out, module.VGND, module.VNB, SHARED_HALF)

    # output inverter
    _add_fingers(module, "mon", rules.nfet_model(wn_out), fingers_out_n, wn_out, t.GATE_LENGTH,
                 out, node, module.VGND, module.VNB, SHARED_HALF)
    _add_fingers(module, "mop", rules.pfet_model(wp_out), fingers_out_p, wp_out, t.GATE_LENGTH,
                 out, node, module.VPWR, module.VPB, SHARED_HALF)
    return module


def tap(name):
    """Well ties only: the n+ tap and p+ tap are wires to the rails."""
    module = h.Module(name=name)
    for port in ("VGND", "VPWR"):
        module.add(h.Port(name=port))
    return module


def fill(name):
    """Rails, wells and implants, no devices."""
    return _module(name, ())


GENERATORS = {
    "inverter": inverter,
    "nand": nand,
    "nor": nor,
    "buffer": buffer,
    "tie": tie,
    "domino": domino,
    "tap": tap,
    "fill": fill,
}
