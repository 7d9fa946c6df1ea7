# ------------------------------------------------------------------------------
# cells.py     Hdl21 generators of the row cells
# ------------------------------------------------------------------------------
"""Row cells as Hdl21 modules, one function a cell family.

Each finger is its own instance, named DEVICE_fN, so the stick step can group
the fingers of one device under one contact head.
"""

import hdl21 as h

from prelix import template as t
from prelix.netlist import rules


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="finger width in um")
    l = h.Param(dtype=float, desc="length in um", default=t.GATE_LENGTH)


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


def _add_fingers(module, device, model, fingers, width, length, d, g, s, b):
    rules.check_device(model, width, length)
    for index in range(fingers):
        # alternate drain and source so neighbouring fingers share diffusion
        left, right = (d, s) if index % 2 == 0 else (s, d)
        instance = MODULES[model](MosParams(w=width, l=length))(d=left, g=g, s=right, b=b)
        module.add(instance, name=f"{device}_f{index}")


def inverter(name, wn, wp, fingers):
    """Y = !A with FINGERS fingers of WN and WP um in each band."""
    if fingers < 1:
        raise rules.DeviceError(f"{name}: finger count {fingers} must be at least 1")
    module = _module(name, ("A", "Y"))
    _add_fingers(module, "mn", rules.nfet_model(wn), fingers, wn, t.GATE_LENGTH,
                 module.Y, module.A, module.VGND, module.VNB)
    _add_fingers(module, "mp", rules.pfet_model(wp), fingers, wp, t.GATE_LENGTH,
                 module.Y, module.A, module.VPWR, module.VPB)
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
    "tap": tap,
    "fill": fill,
}
