# ------------------------------------------------------------------------------
# read.py     SPICE subcircuit reader and the stick step's schematic
# ------------------------------------------------------------------------------

import pathlib
import re
from dataclasses import dataclass

from prelix import template as t
from prelix.netlist import rules


class NetlistError(ValueError):
    """A schematic that the stick step cannot draw from."""


@dataclass(frozen=True)
class Finger:
    name: str           # instance name without the leading X
    device: str         # fingers of one device share this
    kind: str           # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass
class Schematic:
    name: str
    ports: list
    fingers: list

    def nets(self):
        names = set()
        for finger in self.fingers:
            names.update((finger.drain, finger.gate, finger.source))
        return names


FINGER_NAME = re.compile(r"^(?P<device>.+)_f(?P<index>\d+)$")
KINDS = {t.NFET_MODEL: "n", t.SPECIAL_NFET_MODEL: "n", t.PFET_MODEL: "p"}


def logical_lines(text):
    """SPICE statements of TEXT, continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, cell):
    """Ports and body statements of subcircuit CELL in logical LINES.

    Parameters (name=value) on the .subckt line are not ports.
    """
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"garbled .subckt line: {line!r}")
        if words[1] != cell:
            continue
        for end in range(start + 1, len(lines)):
            if lines[end].split()[0].lower() == ".ends":
                ports = [word for word in words[2:] if "=" not in word]
                return ports, lines[start + 1:end]
        raise NetlistError(f"no .ends for subcircuit {cell}")
    raise NetlistError(f"no subcircuit {cell} (no .subckt {cell} line)")


def _parameter(words, key, where):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key:
            try:
                return float(value)
            except ValueError:
                raise NetlistError(f"{where}: {key}={value!r} is not a number") from None
    raise NetlistError(f"{where}: no {key}= parameter")


def parse(text, cell):
    """Read subcircuit CELL from SPICE TEXT."""
    ports, statements = subcircuit(logical_lines(text), cell)
    fingers = []
    for line in statements:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{cell}: unexpected line {line!r}")
        if len(words) < 6:
            raise NetlistError(f"{cell}: garbled device line {line!r}")
        name = words[0][1:]
        drain, gate, source, body, model = words[1:6]
        if model not in KINDS:
            raise NetlistError(f"{cell}: {name} uses unknown model {model!r}")
        width = _parameter(words[6:], "w", f"{cell}/{name}")
        length = _parameter(words[6:], "l", f"{cell}/{name}")
        try:
            rules.check_device(model, width, length)
        except rules.DeviceError as error:
            raise NetlistError(f"{cell}/{name}: {error}") from None
        match = FINGER_NAME.match(name)
        device = match.group("device") if match else name
        fingers.append(Finger(name, device, KINDS[model], model, drain, gate,
                              source, body, width, length))
    return Schematic(cell, ports, fingers)


def read(path, cell):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read schematic {path}: {error.strerror}") from None
    return parse(text, cell)
