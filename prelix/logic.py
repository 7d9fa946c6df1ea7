# ------------------------------------------------------------------------------
# logic.py     Pin lists and Boolean functions of the row cells
# ------------------------------------------------------------------------------
"""Functions are Liberty expressions over the input pins: !, &, |, ^, 0 and 1."""

import itertools
import pathlib
import re
import tomllib

SIZES = pathlib.Path("cells/sizes.toml")
ROW_PORTS = ("VGND", "VNB", "VPB", "VPWR")


class LogicError(Exception):
    pass


class Cell:
    """A cell's signal pins and the function of each output."""

    def __init__(self, name, inputs, outputs, supplies=ROW_PORTS):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = dict(outputs)
        self.supplies = tuple(supplies)

    @property
    def short(self):
        return self.name.removeprefix("prelix__")

    def value(self, output, state):
        return evaluate(self.outputs[output], state)

    def states(self):
        """Every assignment of the inputs, A slowest."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def sensitising(self, pin, output):
        """Side states where OUTPUT follows PIN, each with its sense."""
        found = []
        others = [name for name in self.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low = self.value(output, {**side, pin: 0})
            high = self.value(output, {**side, pin: 1})
            if low != high:
                found.append((side, "positive_unate" if high else "negative_unate"))
        return found

    def unate_side(self, pin, output):
        """(side state, sense) of the first sensitising state of a unate PIN."""
        found = self.sensitising(pin, output)
        if not found:
            raise LogicError(f"{self.name}: {output} does not follow {pin}")
        side, sense = found[0]
        if sense not in ("negative_unate", "positive_unate"):
            raise LogicError(f"{self.name}: {pin} is not unate")
        return side, sense

    def sense(self, pin, output):
        senses = {sense for _, sense in self.sensitising(pin, output)}
        if not senses:
            return None
        return senses.pop() if len(senses) == 1 else "non_unate"


# families
def _family(name, entry):
    family = entry.get("family")
    inputs = entry.get("inputs", [])
    if family == "inverter":
        return Cell(name, ["A"], {"Y": "!A"})
    if family == "buffer":
        return Cell(name, ["A"], {"X": "A"})
    if family == "nand":
        return Cell(name, inputs, {"Y": "!(" + "&".join(inputs) + ")"})
    if family == "nor":
        return Cell(name, inputs, {"Y": "!(" + "|".join(inputs) + ")"})
    if family == "tie":
        return Cell(name, [], {"HI": "1", "LO": "0"})
    if family == "tap":
        return Cell(name, [], {}, supplies=("VGND", "VPWR"))
    if family == "fill":
        return Cell(name, [], {})
    if family == "domino":
        network, output = entry.get("network", ""), entry.get("output")
        if not isinstance(output, str) or not output:
            raise LogicError(f"{name}: a domino cell needs its output pin")
        return Cell(name, _domino_pins(name, network), {output: f"PRE&({network})"})
    raise LogicError(f"{name}: no function for family {family!r}")


def _domino_pins(name, network):
    from prelix import domino
    try:
        return [*domino.cell_pins(network), domino.FOOT, "PRE"]
    except domino.NetworkError as error:
        raise LogicError(f"{name}: {error}") from error


def cells(path=SIZES):
    """Every cell of the sizes file, by full name."""
    try:
        sizes = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"cannot read {path}: {error}") from error
    return {name: _family(name, entry) for name, entry in sizes.items()}


def cell(name, path=SIZES):
    table = cells(path)
    if name not in table:
        raise LogicError(f"{name} has no entry in {path}")
    return table[name]


# expressions
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!&|^()])")


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def evaluate(text, state):
    """Value (0 or 1) of a Liberty expression; | binds loosest, then ^, then &."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"cannot read {text!r}: expected {expected or 'more'}")
        position += 1
        return token

    def alternatives():
        value = exclusive()
        while peek() == "|":
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = product()
        while peek() == "^":
            take()
            value ^= product()
        return value

    def product():
        value = factor()
        while peek() == "&":
            take()
            value &= factor()
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = alternatives()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in state:
            raise LogicError(f"{text!r}: no value for {token}")
        return 1 if state[token] else 0

    value = alternatives()
    if peek() is not None:
        raise LogicError(f"cannot read {text!r}: {peek()!r} left over")
    return value


def when(state):
    """Liberty 'when' string of a side state, '' for none."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())
