# ------------------------------------------------------------------------------
# test_domino_models.py     Verilog models of the domino cells and unit
# ------------------------------------------------------------------------------
"""The models of prelix.views.domino against the committed schematics and netlist.

A cell's expected function comes from its schematic cells/CELL.spice, read
here at switch level (the nfets Xmn... between net x and VGND), not from
prelix.domino, so the check does not share the writer's parser.
"""

import itertools
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from prelix import domino, tools

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "cells" / "sizes.toml"
UNIT = "prelix__prestop2_1"
INVERTER = ROOT / "verilog" / "prelix__inv_1.v"
NETLIST = ROOT / "cells" / f"{UNIT}.v"
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}
DYNAMIC, GROUND = "x", "VGND"
DATA = ("A1", "A0", "B1", "B0")
OUTPUTS = ("GT", "LT", "EQOUT")


def _domino_cells():
    table = tomllib.loads(SIZES.read_text())
    return sorted(name for name, entry in table.items()
                  if isinstance(entry, dict) and entry.get("family") == "domino")


CELLS = _domino_cells()


# ------------------------------------------------------------------------------
# Schematic at switch level
# ------------------------------------------------------------------------------

class Schematic:
    """Ports and network nfets (name, gate, drain, source) of a cell's schematic."""

    def __init__(self, path, cell):
        text = pathlib.Path(path).read_text()
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends",
                         text)
        assert body, f"{path} has no .subckt {cell}"
        self.ports = body.group(1).split()
        self.network = []
        for line in body.group(2).splitlines():
            fields = line.split()
            if fields and fields[0].lower().startswith("xmn"):
                drain, gate, source = fields[1:4]
                self.network.append((fields[0], gate, drain, source))
        assert self.network, f"{path}: no network nfets Xmn..."
        self.gates = sorted({gate for _, gate, _, _ in self.network})
        others = [port for port in self.ports
                  if port not in SUPPLIES and port != "PRE" and port not in self.gates]
        assert len(others) == 1, f"{cell}: output port not found among {others}"
        self.output = others[0]

    def conducts(self, state):
        """Whether the nfets on for STATE join net x to VGND."""
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net

        for _, gate, drain, source in self.network:
            if state[gate]:
                parent[find(drain)] = find(source)
        return find(DYNAMIC) == find(GROUND)


def _schematic(cell):
    return Schematic(ROOT / "cells" / f"{cell}.spice", cell)


# ------------------------------------------------------------------------------
# Running models
# ------------------------------------------------------------------------------

def _writer(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "prelix.views.domino", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("domino_models")
    result = _writer("--out", folder)
    assert result.returncode == 0, result.stderr
    return folder


def _simulate(folder, bench, files, options=()):
    iverilog, vvp = tools.require("iverilog"), tools.require("vvp")
    path = folder / "bench.v"
    path.write_text(bench)
    image = folder / "bench.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", *options, "-o", str(image), str(path),
                               *map(str, files)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def _model_ports(path, module):
    text = pathlib.Path(path).read_text()
    header = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    assert header, f"{path} has no module {module}"
    inputs = re.findall(r"input\s+wire\s+(\w+)", header.group(1))
    outputs = re.findall(r"output\s+wire\s+(\w+)", header.group(1))
    return inputs, outputs


# ------------------------------------------------------------------------------
# One cell: every vector, then hold
# ------------------------------------------------------------------------------

def _cell_bench(cell, pins, output, trues, falses):
    """Bench of one cell model.

    V lines: each vector (PINS, first most significant) under precharge and
    after PRE rises. H lines: for each true and false vector, PRE rising on
    the false one, the true one, the false one again, then PRE falling.
    """
    width = len(pins)
    bus = "{" + ", ".join(pins) + "}"
    ports = ", ".join(f".{name}({name})" for name in ["PRE", *pins, output])
    lines = [
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg PRE, {', '.join(pins)};",
        f"    wire {output};",
        f"    reg r0, r1, r2, r3;",
        f"    reg [{width - 1}:0] trues [0:{max(len(trues), 1) - 1}];",
        f"    reg [{width - 1}:0] falses [0:{max(len(falses), 1) - 1}];",
        "    integer i, j;",
        f"    {cell} dut ({ports});",
        "    initial begin",
    ]
    lines += [f"        trues[{k}] = {width}'d{value};" for k, value in enumerate(trues)]
    lines += [f"        falses[{k}] = {width}'d{value};" for k, value in enumerate(falses)]
    lines += [
        f"        for (i = 0; i < {2 ** width}; i = i + 1) begin",
        f"            PRE = 0; #1 {bus} = i; #1 r0 = {output};",
        f"            PRE = 1; #1 r1 = {output};",
        '            $display("V %0d %b%b", i, r0, r1);',
        "        end",
        f"        for (i = 0; i < {len(trues)}; i = i + 1)",
        f"            for (j = 0; j < {len(falses)}; j = j + 1) begin",
        f"                PRE = 0; #1 {bus} = falses[j]; #1 PRE = 1; #1 r0 = {output};",
        f"                {bus} = trues[i]; #1 r1 = {output};",
        f"                {bus} = falses[j]; #1 r2 = {output};",
        f"                PRE = 0; #1 r3 = {output};",
        '                $display("H %0d %0d %b%b%b%b", trues[i], falses[j], r0, r1, r2, r3);',
        "            end",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def cell_mismatches(schematic, model, cell, folder):
    """Where the model of CELL disagrees with its schematic: a list of lines."""
    inputs, outputs = _model_ports(model, cell)
    mismatches = []
    if sorted(inputs) != sorted(["PRE", *schematic.gates]) or outputs != [schematic.output]:
        return [f"ports {inputs} -> {outputs}, schematic PRE {schematic.gates} -> "
                f"{schematic.output}"]
    pins = schematic.gates
    vectors = list(itertools.product((0, 1), repeat=len(pins)))
    function = {index: int(schematic.conducts(dict(zip(pins, bits))))
                for index, bits in enumerate(vectors)}
    trues = [index for index, value in function.items() if value]
    falses = [index for index, value in function.items() if not value]
    assert trues and falses, f"{cell}: the schematic's function is constant"
    lines = _simulate(folder, _cell_bench(cell, pins, schematic.output, trues, falses), [model])

    seen = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "V":
            index, readings = int(fields[1]), fields[2]
            seen.add(index)
            wanted = f"0{function[index]}"
            if readings != wanted:
                mismatches.append(f"vector {_label(pins, vectors[index])}: precharge and "
                                  f"evaluation read {readings}, schematic {wanted}")
        elif fields and fields[0] == "H":
            true, false, readings = int(fields[1]), int(fields[2]), fields[3]
            seen.add((true, false))
            if readings != "0110":
                mismatches.append(f"hold {_label(pins, vectors[false])} -> "
                                  f"{_label(pins, vectors[true])} -> back, PRE low: read "
                                  f"{readings}, wanted 0110")
    wanted_runs = set(function) | set(itertools.product(trues, falses))
    if seen != wanted_runs:
        mismatches.append(f"{len(wanted_runs - seen)} runs printed nothing")
    return mismatches


def _label(pins, bits):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(pins, bits))


def test_every_domino_cell_has_a_schematic():
    assert {"prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1"} <= set(CELLS)
    for cell in CELLS:
        assert (ROOT / "cells" / f"{cell}.spice").is_file()


def test_writer_writes_every_cell_and_the_unit(models):
    names = sorted(path.stem for path in models.glob("*.v"))
    assert names == sorted([*CELLS, UNIT])


@pytest.mark.parametrize("cell", CELLS)
def test_cell_model_follows_schematic(models, tmp_path, cell):
    schematic = _schematic(cell)
    assert cell_mismatches(schematic, models / f"{cell}.v", cell, tmp_path) == []


@pytest.mark.parametrize("cell", CELLS)
def test_cell_model_text(models, cell):
    text = (models / f"{cell}.v").read_text()
    table = tomllib.loads(SIZES.read_text())[cell]
    assert f"Generated by prelix.views.domino from cells/sizes.toml" in text.splitlines()[1]
    for line in ("`timescale 1ns / 1ps", "`default_nettype none", "`celldefine",
                 "`ifdef USE_POWER_PINS", "`endcelldefine", "`default_nettype wire"):
        assert line in text
    # the network of the sizes file, as a Verilog expression
    expression = re.search(r"wire pull_down = (.*);", text).group(1)
    network = domino.text(domino.parse(table["network"]))
    assert expression.replace(" ", "") == network


@pytest.mark.parametrize("name", [*CELLS, UNIT])
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_model_compiles_without_warnings(models, name, defines):
    iverilog = tools.require("iverilog")
    result = subprocess.run([iverilog, "-g2012", "-Wall", *defines, "-o", os.devnull,
                             str(models / f"{name}.v")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr


def test_cell_model_with_a_wrong_function_is_caught(tmp_path):
    # the GT model of the case has lost the A1_N&B1_N branch of its network
    cell = "prelix__prestop2_gt_1"
    mismatches = cell_mismatches(_schematic(cell), CASES / "domino_models_gt_wrong.v", cell,
                                 tmp_path)
    assert mismatches
    assert any("vector" in line for line in mismatches)
    # A=01 B=00 is one of the vectors it loses
    assert any("A0=1 A1=0 A1_N=1 B0_N=1 B1=0 B1_N=1 EQIN=1:" in line for line in mismatches)


def test_cell_model_without_hold_is_caught(tmp_path):
    # combinational: PRE & network, so the output falls when data moves away
    cell = "prelix__prestop2_gt_1"
    mismatches = cell_mismatches(_schematic(cell), CASES / "domino_models_gt_nohold.v", cell,
                                 tmp_path)
    assert mismatches
    assert all(line.startswith("hold") for line in mismatches)
    assert all(line.endswith("read 0100, wanted 0110") for line in mismatches)


def test_switch_level_reading_of_a_schematic(tmp_path):
    # the reading itself: a parallel pair under a series top device
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B EQIN PRE VGND VNB VPB VPWR Y\n"
                    "Xmpre_f0 x PRE VPWR VPB pfet w=1 l=0.15\n"
                    "Xmneqin_1_f0 x EQIN n1 VNB nfet w=1 l=0.15\n"
                    "Xmna_1_f0 n1 A VGND VNB nfet w=1 l=0.15\n"
                    "Xmnb_1_f0 VGND B n1 VNB nfet w=1 l=0.15\n"
                    "Xmkn_f0 x Y VGND VNB nfet w=1 l=1\n"
                    ".ends\n")
    schematic = Schematic(path, "cell")
    assert schematic.gates == ["A", "B", "EQIN"] and schematic.output == "Y"
    table = {bits: schematic.conducts(dict(zip(("A", "B", "EQIN"), bits)))
             for bits in itertools.product((0, 1), repeat=3)}
    assert [bits for bits, on in table.items() if on] == [(0, 1, 1), (1, 0, 1), (1, 1, 1)]


# ------------------------------------------------------------------------------
# Writer failures
# ------------------------------------------------------------------------------

def _sizes_with(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def _sizes_with_network(tmp_path, cell, line):
    """The sizes file with the network line of CELL replaced by LINE."""
    text = SIZES.read_text()
    section = re.search(rf"(?ms)^\[{re.escape(cell)}\]\n.*?(?=^\[|\Z)", text)
    assert section, f"no [{cell}] in {SIZES}"
    body, count = re.subn(r'(?m)^network\s*=\s*"[^"\n]*"\s*$', line, section.group(0))
    assert count == 1, f"[{cell}] has no one network line"
    path = tmp_path / "sizes.toml"
    path.write_text(text[:section.start()] + body + text[section.end():])
    return path


@pytest.mark.parametrize("change", [
    ("garbled", 'network = "(A1&B1_N|(A1&B1|A1_N&B1_N)&A0&B0_N&EQIN"'),
    ("operator", 'network = "(A1&B1_N||A0&B0_N)&EQIN"'),
    ("missing", ""),
    ("empty", 'network = ""'),
    ("not a string", "network = 3"),
    ("EQIN on top", 'network = "EQIN&(A1&B1_N|(A1&B1|A1_N&B1_N)&A0&B0_N)"'),
    ("EQIN in the middle", 'network = "(A1&B1_N|(A1&B1|A1_N&B1_N)&A0&B0_N)&EQIN&A1"'),
    ("unknown pin", 'network = "(A1&C1_N|(A1&B1|A1_N&B1_N)&A0&B0_N)&EQIN"'),
    ("wrong function", 'network = "(A1&B1_N|(A1&B1|A1_N&B1_N)&A0&B0)&EQIN"'),
], ids=lambda change: change[0])
def test_bad_network_fails_the_writer(tmp_path, change):
    sizes = _sizes_with_network(tmp_path, "prelix__prestop2_gt_1", change[1])
    result = _writer("--sizes", sizes, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "prelix__prestop2_gt_1" in result.stderr
    assert not (tmp_path / "out").exists()


def test_good_network_in_another_order_passes_the_writer(tmp_path):
    # the same function with its branches exchanged is still the unit's GT
    sizes = _sizes_with_network(tmp_path, "prelix__prestop2_gt_1",
                                'network = "((A1_N&B1_N|A1&B1)&A0&B0_N|A1&B1_N)&EQIN"')
    result = _writer("--sizes", sizes, "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "prelix__prestop2_gt_1.v").read_text()
    assert "wire pull_down = ((A1_N & B1_N | A1 & B1) & A0 & B0_N | A1 & B1_N) & EQIN;" in text


def test_missing_unit_cell_fails_the_writer(tmp_path):
    sizes = _sizes_with(tmp_path, "[prelix__cmp2_eq_1]", "[prelix__cmp2_eq_2]")
    result = _writer("--sizes", sizes, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "prelix__cmp2_eq_1" in result.stderr


def test_unreadable_sizes_fail_the_writer(tmp_path):
    result = _writer("--sizes", tmp_path / "absent.toml", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# ------------------------------------------------------------------------------
# Unit: behavioural model against the netlist of cell models
# ------------------------------------------------------------------------------

def _steps_every_vector():
    """(PRE, EQIN, data) steps: each vector and EQIN under precharge, then evaluated."""
    steps = []
    for eqin in (1, 0):
        for bits in itertools.product((0, 1), repeat=4):
            data = dict(zip(DATA, bits))
            steps += [(0, eqin, data), (1, eqin, data)]
    return steps


def _gray(start):
    """The 16 data vectors from START, one bit changing a step."""
    order = [index ^ (index >> 1) for index in range(16)]
    position = order.index(start)
    return order[position:] + order[:position]


def _steps_moving_data():
    """Data moves one bit at a time while PRE is high, and EQIN rises and falls.

    From each start vector the data walks a Gray code through all 16 vectors
    in one evaluation, so every output rises part way and holds. Then EQIN
    rises late and falls early in an evaluation.
    """
    steps = []
    for start in range(16):
        walk = [dict(zip(DATA, ((code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1)))
                for code in _gray(start)]
        steps.append((0, 1, walk[0]))
        steps += [(1, 1, data) for data in walk]
        steps.append((0, 1, walk[-1]))
    for bits in itertools.product((0, 1), repeat=4):
        data = dict(zip(DATA, bits))
        steps += [(0, 0, data), (1, 0, data), (1, 1, data), (1, 0, data), (0, 0, data),
                  (0, 1, data), (1, 1, data), (1, 0, data), (0, 0, data)]
    return steps


def reference(steps):
    """Outputs after each step from the unit's definition: set and hold under PRE."""
    held = dict.fromkeys(OUTPUTS, 0)
    found = []
    for pre, eqin, data in steps:
        a, b = 2 * data["A1"] + data["A0"], 2 * data["B1"] + data["B0"]
        now = {"GT": a > b, "LT": a < b, "EQOUT": a == b}
        for output in OUTPUTS:
            held[output] = int(pre and (held[output] or (eqin and now[output])))
        found.append("".join(str(held[output]) for output in OUTPUTS))
    return found


def _unit_bench(steps, settle):
    ports = ", ".join(f".{name}({name})" for name in ("PRE", "EQIN", *DATA, *OUTPUTS))
    behaviour = ", ".join(f".{name}({name}_model)" if name in OUTPUTS else f".{name}({name})"
                          for name in ("PRE", "EQIN", *DATA, *OUTPUTS))
    lines = [
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg PRE, EQIN, {', '.join(DATA)};",
        f"    wire {', '.join(OUTPUTS)};",
        f"    wire {', '.join(name + '_model' for name in OUTPUTS)};",
        f"    {UNIT} netlist ({ports});",
        f"    behavioural_{UNIT} model ({behaviour});",
        "    initial begin",
    ]
    previous = None
    for pre, eqin, data in steps:
        # data and EQIN move first, PRE after them, as one step
        assignments = [f"EQIN = {eqin};"] + [f"{name} = {data[name]};" for name in DATA]
        if previous is None or previous[0] == pre:
            lines.append("        " + " ".join(assignments + [f"PRE = {pre};"]))
        elif pre:
            lines.append("        " + " ".join(assignments) + f" #{settle} PRE = 1;")
        else:
            lines.append(f"        PRE = 0; #{settle} " + " ".join(assignments))
        lines.append(f'        #{settle} $display("S %b%b%b %b%b%b", '
                     f"{', '.join(OUTPUTS)}, {', '.join(name + '_model' for name in OUTPUTS)});")
        previous = (pre, eqin, data)
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def _unit_run(models, model, tmp_path, steps, options=(), settle=2):
    renamed = tmp_path / "behavioural.v"
    text = pathlib.Path(model).read_text()
    assert re.search(rf"\bmodule\s+{UNIT}\b", text), f"{model} has no module {UNIT}"
    renamed.write_text(re.sub(rf"\bmodule\s+{UNIT}\b", f"module behavioural_{UNIT}", text))
    files = [NETLIST, INVERTER, *[models / f"{cell}.v" for cell in CELLS], renamed]
    lines = [line.split() for line in _simulate(tmp_path, _unit_bench(steps, settle), files,
                                                options)
             if line.startswith("S ")]
    assert len(lines) == len(steps)
    return [fields[1] for fields in lines], [fields[2] for fields in lines]


def _differences(steps, got, wanted, what):
    return [f"step {index} (PRE {pre}, EQIN {eqin}, A1A0B1B0 "
            f"{''.join(str(data[name]) for name in DATA)}): {what} {one}, wanted {other}"
            for index, ((pre, eqin, data), one, other) in enumerate(zip(steps, got, wanted))
            if one != other]


OPTIONS = {
    "zero-delay": [],
    "specify": ["-gspecify"],
    "power-pins": ["-DUSE_POWER_PINS"],
}


@pytest.mark.parametrize("option", OPTIONS)
@pytest.mark.parametrize("sequence", ["every-vector", "moving-data"])
def test_unit_model_follows_netlist(models, tmp_path, option, sequence):
    steps = _steps_every_vector() if sequence == "every-vector" else _steps_moving_data()
    netlist, model = _unit_run(models, models / f"{UNIT}.v", tmp_path, steps, OPTIONS[option])
    assert _differences(steps, model, netlist, "model") == []
    assert _differences(steps, model, reference(steps), "model") == []


def test_moving_data_sequence_moves_data_during_evaluation():
    steps = _steps_moving_data()
    moves = [(one, two) for one, two in zip(steps, steps[1:])
             if one[0] == two[0] == 1 and one[2] != two[2]]
    assert len(moves) == 16 * 15
    # one bit a move, so no move passes through a vector with both rails of a bit high
    assert all(sum(one[2][name] != two[2][name] for name in DATA) == 1 for one, two in moves)
    # every output rises part way through some evaluation and holds after a later move
    wanted = reference(steps)
    for column in range(3):
        rises = [index for index in range(1, len(steps))
                 if steps[index - 1][0] == 1 and wanted[index - 1][column] == "0"
                 and wanted[index][column] == "1"]
        assert rises


def test_unit_model_with_a_wrong_function_is_caught(models, tmp_path):
    # the case's GT is A >= B
    steps = _steps_every_vector()
    netlist, model = _unit_run(models, CASES / "domino_models_unit_wrong.v", tmp_path, steps)
    differences = _differences(steps, model, netlist, "model")
    # A == B with EQIN high: four vectors
    assert len(differences) == 4
    assert all("PRE 1, EQIN 1" in line and "model 101" in line for line in differences)


def test_unit_model_without_hold_is_caught(models, tmp_path):
    # the case's outputs follow the comparison while PRE is high, with no hold
    steps = _steps_moving_data()
    netlist, model = _unit_run(models, CASES / "domino_models_unit_nohold.v", tmp_path, steps)
    assert _differences(steps, model, netlist, "model")
    assert _differences(steps, netlist, reference(steps), "netlist") == []


def test_two_rising_bits_during_evaluation_latch_the_netlist(models, tmp_path):
    """Why data must move only while PRE is low: the netlist's hazard.

    With inverter delays, A1 and B1 rising together in an evaluation leave
    A1 = A1_N = 1 and B1 = B1_N = 1 for a moment, the GT and LT networks
    conduct, and their nodes stay discharged. The model, given the same
    data, holds only EQOUT: it does not describe this misuse.
    """
    start = dict(A1=0, A0=0, B1=0, B0=0)
    end = dict(A1=1, A0=0, B1=1, B0=0)
    steps = [(0, 1, start), (1, 1, start), (1, 1, end)]
    netlist, model = _unit_run(models, models / f"{UNIT}.v", tmp_path, steps, ["-gspecify"])
    assert model == ["000", "001", "001"]
    assert netlist == ["000", "001", "111"]


def test_unit_model_text(models):
    text = (models / f"{UNIT}.v").read_text()
    assert "Generated by prelix.views.domino from cells/sizes.toml" in text.splitlines()[1]
    inputs, outputs = _model_ports(models / f"{UNIT}.v", UNIT)
    netlist_inputs, netlist_outputs = _model_ports(NETLIST, UNIT)
    assert inputs == netlist_inputs and outputs == netlist_outputs
