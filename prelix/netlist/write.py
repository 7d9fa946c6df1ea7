# ------------------------------------------------------------------------------
# write.py     SPICE writer for Hdl21 cell modules
# ------------------------------------------------------------------------------
"""Writes a flat Hdl21 module of kit devices in the kit's netlist style."""


def _value(number):
    return f"{number:.3f}".rstrip("0").rstrip(".")


def _area(number):
    return f"{number:.5f}".rstrip("0").rstrip(".")


class WriteError(ValueError):
    """A module that would print as a broken or misleading netlist."""


def _net(module, instance, name, pin):
    # An unnamed or foreign signal has no name of its own in the deck, so
    # every net must be a port or a signal added to the module by name.
    net = instance.conns.get(pin)
    held = {**module.ports, **module.signals}
    if net is None or net.name is None or held.get(net.name) is not net:
        raise WriteError(f"{module.name}/{name}: pin {pin} is not on a named net of the module")
    return net.name


def spice_text(module, banner):
    ports = [port for port in module.ports]
    lines = [*banner, "", f".subckt {module.name} {' '.join(ports)}"]
    for name, instance in module.instances.items():
        pins = " ".join(_net(module, instance, name, pin) for pin in ("d", "g", "s", "b"))
        params = instance.of.params
        line = f"X{name} {pins} {instance.of.module.name} w={_value(params.w)} l={_value(params.l)}"
        if params.junction:
            area = _area(params.w * params.junction)
            perimeter = _value(2 * params.junction + params.w)
            line += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        lines.append(line)
    lines += [".ends", ""]
    return "\n".join(lines)
