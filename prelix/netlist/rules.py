# ------------------------------------------------------------------------------
# rules.py     Device model choice and width checks
# ------------------------------------------------------------------------------
"""Model names by device width, shared by the generators and the stick step.

The kit has no nfet_01v8 bin below 0.42 um at L = 0.15 um, and Magic extracts
a narrower nfet under areaid.sc as special_nfet_01v8, so such devices are
named that way in the schematic.
"""

from prelix import template as t


class DeviceError(ValueError):
    """A device size or model that no simulation or LVS can accept."""


def on_grid(width):
    """Drawable widths lie on the 0.005 um manufacturing grid."""
    return abs(width / t.DBU - round(width / t.DBU)) < 1e-6


def nfet_model(width):
    """Model for an nfet finger of WIDTH um at minimum length."""
    if not on_grid(width):
        raise DeviceError(f"nfet width {width} um is not on the {t.DBU} um grid")
    if width < t.SPECIAL_NFET_MIN - 1e-9:
        raise DeviceError(f"nfet width {width} um is below {t.SPECIAL_NFET_MIN} um")
    if width > t.N_FINGER_MAX + 1e-9:
        raise DeviceError(f"nfet finger {width} um exceeds the N band ({t.N_FINGER_MAX} um)")
    if width < t.NFET_MIN_WIDTH - 1e-9:
        return t.SPECIAL_NFET_MODEL
    return t.NFET_MODEL


def pfet_model(width):
    """Model for a pfet finger of WIDTH um."""
    if not on_grid(width):
        raise DeviceError(f"pfet width {width} um is not on the {t.DBU} um grid")
    if width < t.PFET_MIN_WIDTH - 1e-9:
        raise DeviceError(f"pfet width {width} um is below the first bin ({t.PFET_MIN_WIDTH} um)")
    if width > t.P_FINGER_MAX + 1e-9:
        raise DeviceError(f"pfet finger {width} um exceeds the P band ({t.P_FINGER_MAX} um)")
    return t.PFET_MODEL


def check_device(model, width, length=t.GATE_LENGTH):
    """Refuse a model and size that ngspice or LVS would not accept."""
    if model == t.NFET_MODEL and width < t.NFET_MIN_WIDTH - 1e-9 and length <= t.GATE_LENGTH + 1e-9:
        raise DeviceError(
            f"{model} at w={width} um has no model bin below {t.NFET_MIN_WIDTH} um; "
            f"name it {t.SPECIAL_NFET_MODEL}")
    if model == t.SPECIAL_NFET_MODEL and width >= t.NFET_MIN_WIDTH - 1e-9:
        raise DeviceError(f"{model} at w={width} um must be {t.NFET_MODEL}")
    if model in (t.NFET_MODEL, t.SPECIAL_NFET_MODEL):
        expected = nfet_model(width)
    elif model == t.PFET_MODEL:
        expected = pfet_model(width)
    else:
        raise DeviceError(f"unknown device model {model!r}")
    if expected != model:
        raise DeviceError(f"{model} at w={width} um should be {expected}")
    if length < t.GATE_LENGTH - 1e-9 or length > t.KEEPER_LENGTH_MAX + 1e-9:
        raise DeviceError(f"length {length} um is outside {t.GATE_LENGTH} to {t.KEEPER_LENGTH_MAX} um")
    return model
