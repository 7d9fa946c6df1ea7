# ------------------------------------------------------------------------------
# write.py     SPICE writer for Hdl21 cell modules
# ------------------------------------------------------------------------------
"""Writes a flat Hdl21 module of kit devices in the kit's netlist style."""


def _value(number):
    return f"{number:.3f}".rstrip("0").rstrip(".")


def spice_text(module, banner):
    ports = [port for port in module.ports]
    lines = [*banner, "", f".subckt {module.name} {' '.join(ports)}"]
    for name, instance in module.instances.items():
        pins = " ".join(instance.conns[pin].name for pin in ("d", "g", "s", "b"))
        params = instance.of.params
        lines.append(f"X{name} {pins} {instance.of.module.name} "
                     f"w={_value(params.w)} l={_value(params.l)}")
    lines += [".ends", ""]
    return "\n".join(lines)
