# ------------------------------------------------------------------------------
# liberty.py     Liberty writer and reader of the Prelix library
# ------------------------------------------------------------------------------

import argparse
import contextlib
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

from prelix import logic
from prelix.char import record as record_module
from prelix.views import lef

CONFIG = pathlib.Path("signoff/prelix.toml")
MAX_TRANSITION = 1.5
DELAY_TABLES = record_module.DELAYS + record_module.TRANSITIONS
ENERGY_TABLES = {"rise_energy_pj": "rise_power", "fall_energy_pj": "fall_power"}
PG_PINS = {
    "VGND": ("primary_ground", "VNB"),
    "VNB":  ("pwell", None),
    "VPB":  ("nwell", None),
    "VPWR": ("primary_power", "VPB"),
}
INDENT = "    "


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and corners
# ------------------------------------------------------------------------------

def _text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error


def configuration(path=CONFIG):
    """Library cells and corners of a sign-off configuration and its includes."""
    path = pathlib.Path(path)
    data = _toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes

    corners = {}
    for source in [_toml(name) for name in includes] + [data]:
        for corner in source.get("corner", []):
            corners.setdefault(corner["name"], {}).update(corner)
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise LibertyError(f"{path}: no [library] cells")
    if not corners:
        raise LibertyError(f"{path}: no [[corner]]")
    for name, corner in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in corner]
        if missing:
            raise LibertyError(f"{path}: corner {name} has no {', '.join(missing)}")
    return list(cells), corners


def condition_name(corner):
    """Kit-style condition name, for example tt_025C_1v80 or ss_n40C_1v60."""
    if not float(corner["temp"]).is_integer():
        raise LibertyError(f"temperature {corner['temp']} C has no kit-style name")
    temp = int(corner["temp"])
    degrees = f"{temp:03d}" if temp >= 0 else f"n{-temp:02d}"
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"{corner['process']}_{degrees}C_{volts}"


def library_name(corner):
    return f"prelix__{condition_name(corner)}"


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@contextlib.contextmanager
def _record_faults(where=None):
    """Raise the record module's faults as LibertyError."""
    try:
        yield
    except record_module.RecordError as error:
        raise LibertyError(f"{where}: {error}" if where else str(error)) from error


def _floats(table):
    return [[float(value) for value in row] for row in table]


def _state(text, inputs, where):
    """Input state of a 'when' string such as !A&B."""
    state = {}
    for term in text.split("&") if text else []:
        name = term.strip().removeprefix("!")
        if name not in inputs or name in state:
            raise LibertyError(f"{where}: cannot read when {text!r}")
        state[name] = 0 if term.strip().startswith("!") else 1
    if set(state) != set(inputs):
        raise LibertyError(f"{where}: when {text!r} does not set every input")
    return state


def same_function(cell, output, text, where):
    try:
        agrees = all(logic.evaluate(text, state) == cell.value(output, state)
                     for state in cell.states())
    except logic.LogicError as error:
        raise LibertyError(f"{where}: {error}") from error
    if not agrees:
        raise LibertyError(f"{where}: {output} = {text} disagrees with prelix.logic "
                           f"({cell.outputs[output]})")


def check_record(record, cell, corner, where):
    """Checked record of CELL (a logic.Cell) at CORNER; raises on any fault.

    prelix.char.record checks the structure and values, and the checks here hold
    the record against CORNER and prelix.logic.
    """
    with _record_faults(where):
        return _check_record(record, cell, corner, where)


def _check_record(record, cell, corner, where):
    record_module.check_header(record)
    if record["cell"] != cell.name:
        raise LibertyError(f"{where}: record of {record['cell']}, not {cell.name}")
    if record["corner"] != corner["name"] or record["process"] != corner["process"]:
        raise LibertyError(f"{where}: corner {record['corner']}/{record['process']}, "
                           f"not {corner['name']}/{corner['process']}")
    if (abs(record["vdd"] - corner["vdd"]) > 1e-9
            or abs(record["temp"] - corner["temp"]) > 1e-9):
        raise LibertyError(f"{where}: {record['vdd']} V {record['temp']} C, "
                           f"not the corner's {corner['vdd']} V {corner['temp']} C")

    # pins against prelix.logic
    inputs, outputs = record["inputs"], record["outputs"]
    record_module.check_keys(inputs, cell.inputs, "inputs")
    record_module.check_keys(outputs, cell.outputs, "outputs")
    if set(inputs) != set(cell.inputs) or set(outputs) != set(cell.outputs):
        raise LibertyError(f"{where}: pins {sorted(inputs)} -> {sorted(outputs)} disagree with "
                           f"prelix.logic {cell.inputs} -> {sorted(cell.outputs)}")
    for output, text in outputs.items():
        if not isinstance(text, str):
            raise LibertyError(f"{where}: function of {output} is not a string")
        same_function(cell, output, text, f"{where} outputs")

    record_module.check_body(record)

    # arcs against prelix.logic
    expected = {(pin, output): cell.sense(pin, output)
                for output in cell.outputs for pin in cell.inputs
                if cell.sense(pin, output) is not None}
    arcs = {}
    for arc in record["arcs"]:
        key = (arc["related"], arc["pin"])
        label = f"{where} arc {key[0]}->{key[1]}"
        if key not in expected:
            raise LibertyError(f"{label}: no such arc in prelix.logic")
        if key in arcs:
            raise LibertyError(f"{label}: given twice")
        if arc["sense"] != expected[key]:
            raise LibertyError(f"{label}: sense {arc['sense']}, prelix.logic gives {expected[key]}")
        sides = [side for side, _ in cell.sensitising(*key)]
        if any(side not in sides for side in arc["side_states"]):
            raise LibertyError(f"{label}: side_states {arc['side_states']!r} do not sensitise it")
        arcs[key] = {"sense": arc["sense"],
                     **{name: _floats(arc[name]) for name in record_module.TABLES}}
    missing = [f"{pin}->{output}" for pin, output in expected if (pin, output) not in arcs]
    if missing:
        raise LibertyError(f"{where}: no arc {', '.join(missing)}")

    # leakage states against prelix.logic
    leakage = {}
    for entry in record["leakage"]:
        state = _state(entry["when"], cell.inputs, f"{where} leakage")
        key = logic.when(state)
        if key in leakage:
            raise LibertyError(f"{where}: leakage when {entry['when']!r} given twice")
        leakage[key] = float(entry["value_nw"])
    states = [logic.when(state) for state in cell.states()]
    if set(leakage) != set(states):
        raise LibertyError(f"{where}: leakage needs one entry for each of {states}")

    return {
        "cell": cell,
        "slews": [float(value) for value in record["slews_ns"]],
        "loads": [float(value) for value in record["loads_pf"]],
        "capacitances": {pin: [float(inputs[pin][key]) for key in record_module.CAPACITANCE_KEYS]
                         for pin in cell.inputs},
        "arcs": arcs,
        "leakage": [(state, leakage[state]) for state in states],
        "cell_leakage": float(record["cell_leakage_nw"]),
    }


def read_record(path, cell, corner):
    with _record_faults():
        record = record_module.load(path)
    return check_record(record, cell, corner, str(path))


def lef_size(path):
    """Width and height of the one MACRO in a cell's LEF."""
    text = _text(path)
    sizes = [line for line in text.splitlines() if line.split()[:1] == ["SIZE"]]
    if len(sizes) != 1:
        raise LibertyError(f"{path}: {len(sizes)} SIZE statements, expected one")
    macros = lef.macro_names(text)
    if len(macros) != 1:
        raise LibertyError(f"{path}: {len(macros)} MACRO statements, expected one")
    try:
        width, height = lef.macro_size(text, macros[0], str(path))
    except lef.LefError as error:
        raise LibertyError(str(error)) from error
    if width <= 0 or height <= 0:
        raise LibertyError(f"{path}: SIZE {width} BY {height} is empty")
    return width, height


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def number(value):
    # Values under 1e-4 (leakage of tie cells) keep their digits in exponent form.
    if value != 0 and abs(value) < 1e-4:
        return f"{value:.6e}"
    return f"{value:.10f}"


def short_number(value):
    """number(value) without trailing zeros, as the Verilog models print it."""
    text = number(value)
    if "e" in text:
        return text
    text = text.rstrip("0")
    return text + "0" if text.endswith(".") else text


def _index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _lines(level, *lines):
    return [INDENT * level + line if line else "" for line in lines]


def _table_lines(level, kind, template, slews, loads, table):
    rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in table]
    values = ([f"values ({rows[0]}, \\"]
              + [f"        {row}, \\" for row in rows[1:-1]]
              + [f"        {rows[-1]});"])
    return (_lines(level, f'{kind} ("{template}") {{')
            + _lines(level + 1, f"index_1 ({_index(slews)});", f"index_2 ({_index(loads)});",
                     *values)
            + _lines(level, "}"))


def _pg_pins(names):
    lines = []
    for name in names:
        kind, bias = PG_PINS[name]
        lines += _lines(2, f'pg_pin ("{name}") {{')
        lines += _lines(3, f'pg_type : "{kind}";')
        if kind in ("pwell", "nwell"):
            lines += _lines(3, 'physical_connection : "device_layer";')
        elif bias in names:
            lines += _lines(3, f'related_bias_pin : "{bias}";')
        lines += _lines(3, f'voltage_name : "{name}";')
        lines += _lines(2, "}")
    return lines


def cell_lines(cell, area, record, templates):
    """Liberty group of one cell; RECORD is None for a cell with no device."""
    delay_template, energy_template = templates
    lines = _lines(1, f'cell ("{cell.name}") {{')
    lines += _lines(2, f"area : {number(area)};")
    if record is None:
        lines += _lines(2, f"cell_leakage_power : {number(0.0)};")
        lines += _pg_pins(sorted(cell.supplies))
        return lines + _lines(1, "}")

    lines += _lines(2, f"cell_leakage_power : {number(record['cell_leakage'])};")
    if cell.inputs:
        for when, value in record["leakage"]:
            lines += _lines(2, "leakage_power () {")
            lines += _lines(3, f"value : {number(value)};", f'when : "{when}";')
            lines += _lines(2, "}")
    lines += _pg_pins(sorted(cell.supplies))

    slews, loads = record["slews"], record["loads"]
    for pin in cell.inputs:
        rise, fall = record["capacitances"][pin]
        lines += _lines(2, f'pin ("{pin}") {{')
        lines += _lines(3, 'direction : "input";',
                        f"capacitance : {number((rise + fall) / 2)};",
                        f"rise_capacitance : {number(rise)};",
                        f"fall_capacitance : {number(fall)};",
                        f"max_transition : {number(MAX_TRANSITION)};",
                        'related_power_pin : "VPWR";',
                        'related_ground_pin : "VGND";')
        lines += _lines(2, "}")

    for output, function in cell.outputs.items():
        lines += _lines(2, f'pin ("{output}") {{')
        lines += _lines(3, 'direction : "output";',
                        f'function : "{function}";',
                        f"max_capacitance : {number(loads[-1])};",
                        'related_power_pin : "VPWR";',
                        'related_ground_pin : "VGND";')
        arcs = [(pin, record["arcs"][(pin, output)]) for pin in cell.inputs
                if (pin, output) in record["arcs"]]
        for pin, arc in arcs:
            lines += _lines(3, "timing () {")
            lines += _lines(4, f'related_pin : "{pin}";',
                            f'timing_sense : "{arc["sense"]}";',
                            'timing_type : "combinational";')
            for name in DELAY_TABLES:
                lines += _table_lines(4, name, delay_template, slews, loads, arc[name])
            lines += _lines(3, "}")
        for pin, arc in arcs:
            lines += _lines(3, "internal_power () {")
            lines += _lines(4, f'related_pin : "{pin}";')
            for name, kind in ENERGY_TABLES.items():
                lines += _table_lines(4, kind, energy_template, slews, loads, arc[name])
            lines += _lines(3, "}")
        lines += _lines(2, "}")
    return lines + _lines(1, "}")


# Power tables name the input slew input_transition_time; OpenSTA stops on
# input_net_transition there ("unsupported table axes").
SLEW_VARIABLE = {"lu_table_template": "input_net_transition",
                 "power_lut_template": "input_transition_time"}


def _template_lines(kind, name, slews, loads):
    return (_lines(1, f'{kind} ("{name}") {{')
            + _lines(2, f'variable_1 : "{SLEW_VARIABLE[kind]}";',
                     'variable_2 : "total_output_net_capacitance";',
                     f"index_1 ({_index(slews)});",
                     f"index_2 ({_index(loads)});")
            + _lines(1, "}"))


def library_text(corner, cells, records, areas):
    """Whole Liberty file of CORNER.

    CELLS are logic.Cell objects in library order, RECORDS and AREAS map a cell
    name to its checked record (absent for a cell with no device) and area.
    """
    name = library_name(corner)
    condition = condition_name(corner)
    grids = {(tuple(record["slews"]), tuple(record["loads"])) for record in records.values()}
    if len(grids) != 1:
        raise LibertyError(f"{name}: records need one index grid, found {len(grids)}")
    slews, loads = (list(values) for values in grids.pop())
    templates = (f"delay_{len(slews)}x{len(loads)}", f"energy_{len(slews)}x{len(loads)}")
    vdd = float(corner["vdd"])

    lines = [
        "/* " + "-" * 76,
        f"   {name}.lib     Prelix cells, generated by prelix.views.liberty",
        "   " + "-" * 76 + " */",
        "",
        f'library ("{name}") {{',
    ]
    lines += _lines(1,
                    'technology ("cmos");',
                    'delay_model : "table_lookup";',
                    'time_unit : "1ns";',
                    'voltage_unit : "1V";',
                    'current_unit : "1mA";',
                    'leakage_power_unit : "1nW";',
                    'pulling_resistance_unit : "1kohm";',
                    'capacitive_load_unit (1.0000000000, "pf");',
                    "",
                    f"nom_process : {number(1.0)};",
                    f"nom_voltage : {number(vdd)};",
                    f"nom_temperature : {number(float(corner['temp']))};",
                    f'default_operating_conditions : "{condition}";',
                    f'operating_conditions ("{condition}") {{',
                    f"    process : {number(1.0)};",
                    f"    voltage : {number(vdd)};",
                    f"    temperature : {number(float(corner['temp']))};",
                    '    tree_type : "balanced_tree";',
                    "}",
                    "",
                    f"default_cell_leakage_power : {number(0.0)};",
                    f"default_fanout_load : {number(1.0)};",
                    f"default_inout_pin_cap : {number(0.0)};",
                    f"default_input_pin_cap : {number(0.0)};",
                    f"default_output_pin_cap : {number(0.0)};",
                    f"default_max_transition : {number(MAX_TRANSITION)};",
                    "",
                    f"input_threshold_pct_rise : {number(50.0)};",
                    f"input_threshold_pct_fall : {number(50.0)};",
                    f"output_threshold_pct_rise : {number(50.0)};",
                    f"output_threshold_pct_fall : {number(50.0)};",
                    f"slew_lower_threshold_pct_rise : {number(20.0)};",
                    f"slew_lower_threshold_pct_fall : {number(20.0)};",
                    f"slew_upper_threshold_pct_rise : {number(80.0)};",
                    f"slew_upper_threshold_pct_fall : {number(80.0)};",
                    f"slew_derate_from_library : {number(1.0)};",
                    "",
                    f'voltage_map ("VPWR", {number(vdd)});',
                    f'voltage_map ("VPB", {number(vdd)});',
                    f'voltage_map ("VGND", {number(0.0)});',
                    f'voltage_map ("VNB", {number(0.0)});',
                    "")
    lines += _template_lines("lu_table_template", templates[0], slews, loads)
    lines += _template_lines("power_lut_template", templates[1], slews, loads)

    for cell in cells:
        lines.append("")
        lines += cell_lines(cell, areas[cell.name], records.get(cell.name), templates)
    lines += ["}", ""]
    return "\n".join(lines)


def build(corner, cell_names, char_dir, lef_dir, sizes=logic.SIZES):
    """Checked Liberty text of CORNER from the records and LEF files."""
    table = logic.cells(sizes)
    cells, records, areas = [], {}, {}
    for name in cell_names:
        if name not in table:
            raise LibertyError(f"{name} has no entry in {sizes}")
        cell = table[name]
        cells.append(cell)
        width, height = lef_size(pathlib.Path(lef_dir) / f"{name}.lef")
        areas[name] = width * height
        path = pathlib.Path(char_dir) / corner["name"] / f"{name}.json"
        if cell.inputs or cell.outputs:
            records[name] = read_record(path, cell, corner)
        elif path.exists():
            raise LibertyError(f"{path}: {name} has no signal pin, so it takes no record")
    if not records:
        raise LibertyError(f"no cell of {corner['name']} has a record")
    return library_text(corner, cells, records, areas)


def write(path, text):
    """Write TEXT to PATH through a temporary file, so no partial file is left."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; give it the mode of an ordinary new file
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

TOKENS = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


class Group:
    """One Liberty group: its kind, arguments, attributes and subgroups."""

    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {label}")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}): no attribute {name}")
        return self.attributes[name]


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, where="liberty"):
    tokens = [token for token in TOKENS.findall(text)
              if token.strip() and not token.startswith("/*") and token != "\\\n"]
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{where}: file ends early")
        token = tokens[position]
        if expected and token != expected:
            raise LibertyError(f"{where}: expected {expected!r}, found {token!r}")
        position += 1
        return token

    def arguments():
        found = []
        take("(")
        while tokens[position] != ")":
            found.append(_unquote(take()))
            if tokens[position] == ",":
                take()
        take(")")
        return found

    def body(group):
        take("{")
        while position < len(tokens) and tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take()
                group.attributes[name] = _unquote(take())
                take(";")
                continue
            values = arguments()
            if position < len(tokens) and tokens[position] == "{":
                child = Group(name, values)
                body(child)
                group.groups.append(child)
            else:
                group.complex.setdefault(name, []).append(values)
                if position < len(tokens) and tokens[position] == ";":
                    take()
        take("}")

    try:
        kind = take()
        library = Group(kind, arguments())
        body(library)
    except IndexError as error:
        raise LibertyError(f"{where}: file ends early") from error
    if kind != "library" or position != len(tokens):
        raise LibertyError(f"{where}: not one library group")
    return library


def read_liberty(path):
    return parse(_text(path), str(path))


def _numbers(text, where):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError as error:
        raise LibertyError(f"{where}: cannot read {text!r}") from error


def table(group):
    """Index_1, index_2 and values of a table group."""
    where = f"{group.kind} ({group.name})"
    parts = {}
    for key in ("index_1", "index_2", "values"):
        if len(group.complex.get(key, [])) != 1:
            raise LibertyError(f"{where}: needs one {key}")
        parts[key] = group.complex[key][0]
    slews = _numbers(parts["index_1"][0], where)
    loads = _numbers(parts["index_2"][0], where)
    values = [_numbers(row, where) for row in parts["values"]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: values are not {len(slews)} x {len(loads)}")
    return slews, loads, values


def _at(values, point, where):
    found = [index for index, value in enumerate(values) if math.isclose(value, point,
                                                                         rel_tol=1e-9)]
    if not found:
        raise LibertyError(f"{where}: {point} is not a grid point of {values}")
    return found[0]


def timing_value(library, cell, pin, related, kind, slew, load):
    """Table entry KIND of arc RELATED -> PIN of CELL at a grid point."""
    output = library.one("cell", cell).one("pin", pin)
    timings = [group for group in output.find("timing")
               if group.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise LibertyError(f"{cell} {related}->{pin}: {len(timings)} timing groups")
    slews, loads, values = table(timings[0].one(kind))
    where = f"{cell} {related}->{pin} {kind}"
    return values[_at(slews, slew, where)][_at(loads, load, where)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.views.liberty")
    parser.add_argument("--corner", action="append", help="corner name; default every corner")
    parser.add_argument("--char", default="build/char", help="characterisation records")
    parser.add_argument("--lef", default="build/lef", help="cell LEF files")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--config", default=str(CONFIG))
    options = parser.parse_args(argv)

    try:
        cell_names, corners = configuration(options.config)
        names = options.corner or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise LibertyError(f"no corner {', '.join(unknown)} in {options.config}")
        texts = {}
        for name in names:
            corner = {**corners[name], "name": name}
            texts[library_name(corner)] = build(corner, cell_names, options.char, options.lef)
        for library, text in texts.items():
            path = pathlib.Path(options.out) / f"{library}.lib"
            write(path, text)
            print(f"prelix.views.liberty: wrote {path}")
    except (LibertyError, logic.LogicError) as error:
        sys.exit(f"prelix.views.liberty: {error}")


if __name__ == "__main__":
    main()
