# ------------------------------------------------------------------------------
# test_verilog.py     Verilog models written from the Liberty file
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from prelix import logic, tools
from prelix.views import liberty, verilog

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "cells" / "sizes.toml"
LEF = ROOT / "lef"
ALL_CELLS = liberty.configuration(ROOT / "signoff" / "prelix.toml")[0]
SPECIFY = re.compile(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);")


def _corner():
    return {**liberty.configuration(ROOT / "signoff" / "prelix.toml")[1]["tt"], "name": "tt"}


def _nand2():
    return json.loads((CASES / "char_nand2_tt.json").read_text())


def _record(cell):
    """Record of CELL made from the hand-made nand2 tables, a distinct scale an arc."""
    if cell.name == "prelix__nand2_1":
        return _nand2()
    if cell.name == "prelix__conb_1":
        return json.loads((CASES / "char_conb_tt.json").read_text())
    base = _nand2()["arcs"][0]
    arcs = []
    for output in cell.outputs:
        for number, pin in enumerate(cell.inputs):
            sides = cell.sensitising(pin, output)
            scale = 1 + 0.1 * number
            arc = {"related": pin, "pin": output, "sense": cell.sense(pin, output),
                   "side_states": [side for side, _ in sides]}
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_energy_pj", "fall_energy_pj"):
                arc[table] = [[round(value * scale, 6) for value in row] for row in base[table]]
            arcs.append(arc)
    leakage = [{"when": logic.when(state), "value_nw": 0.1 + index}
               for index, state in enumerate(cell.states())]
    return {
        "cell": cell.name, "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25,
        "netlist": f"build/extracted/{cell.name}.spice",
        "slews_ns": _nand2()["slews_ns"], "loads_pf": _nand2()["loads_pf"],
        "inputs": {pin: {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.0019}
                   for pin in cell.inputs},
        "outputs": dict(cell.outputs), "arcs": arcs, "leakage": leakage,
        "cell_leakage_nw": sum(entry["value_nw"] for entry in leakage) / len(leakage),
    }


def _library(tmp_path, cells=("prelix__nand2_1", "prelix__conb_1", "prelix__tap_1",
                              "prelix__fill_1"), change=None):
    table = logic.cells(SIZES)
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    for name in cells:
        if table[name].inputs or table[name].outputs:
            record = _record(table[name])
            if change:
                change(record)
            (folder / f"{name}.json").write_text(json.dumps(record))
    text = liberty.build(_corner(), list(cells), tmp_path / "char", LEF, SIZES)
    path = tmp_path / "prelix__tt_025C_1v80.lib"
    liberty.write(path, text)
    return path


def _models(tmp_path, **options):
    library = liberty.read_liberty(_library(tmp_path, **options))
    return library, verilog.models(library, SIZES)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin", ["A", "B"])
def test_specify_delay_equals_liberty_value(tmp_path, pin):
    library, texts = _models(tmp_path)
    paths = {(match[0], match[1]): (float(match[2]), float(match[3]))
             for match in SPECIFY.findall(texts["prelix__nand2_1.v"])}
    assert set(paths) == {("A", "Y"), ("B", "Y")}
    rise = liberty.timing_value(library, "prelix__nand2_1", "Y", pin, "cell_rise", 0.05, 0.01)
    fall = liberty.timing_value(library, "prelix__nand2_1", "Y", pin, "cell_fall", 0.05, 0.01)
    assert paths[(pin, "Y")] == (round(rise, 3), round(fall, 3))

    arc = next(arc for arc in _nand2()["arcs"] if arc["related"] == pin)
    assert paths[(pin, "Y")] == (round(arc["cell_rise"][1][2], 3), round(arc["cell_fall"][1][2], 3))


def test_delay_found_by_value_not_by_position(tmp_path):
    def move(record):
        record["slews_ns"] = [0.01, 0.02, 0.05, 0.5, 1.5]
        record["loads_pf"] = [0.0005, 0.01, 0.02, 0.025, 0.05]

    _, texts = _models(tmp_path, cells=("prelix__nand2_1",), change=move)
    arc = _nand2()["arcs"][0]
    assert f"(A => Y) = ({arc['cell_rise'][2][1]:.3f}, {arc['cell_fall'][2][1]:.3f});" in texts[
        "prelix__nand2_1.v"]


def test_grid_without_the_delay_point_raises(tmp_path):
    def move(record):
        record["slews_ns"] = [0.01, 0.04, 0.15, 0.5, 1.5]

    library = liberty.read_liberty(_library(tmp_path, cells=("prelix__nand2_1",), change=move))
    with pytest.raises(liberty.LibertyError, match="0.05 is not a grid point"):
        verilog.models(library, SIZES)


def test_liberty_without_an_arc_raises(tmp_path):
    path = _library(tmp_path)
    text = path.read_text()
    start = text.index('timing () {\n                related_pin : "B"')
    end = text.index("internal_power ()", start)
    path.write_text(text[:start] + text[end:])
    with pytest.raises(liberty.LibertyError, match="B->Y: 0 timing groups"):
        verilog.models(liberty.read_liberty(path), SIZES)


# ------------------------------------------------------------------------------
# Functions and ports
# ------------------------------------------------------------------------------

def test_liberty_function_against_logic_raises(tmp_path):
    path = _library(tmp_path)
    path.write_text(path.read_text().replace('function : "!(A&B)"', 'function : "!(A|B)"'))
    with pytest.raises(liberty.LibertyError, match="disagrees with prelix.logic"):
        verilog.models(liberty.read_liberty(path), SIZES)


def test_liberty_pin_against_logic_raises(tmp_path):
    path = _library(tmp_path)
    path.write_text(path.read_text().replace('pin ("HI")', 'pin ("HIGH")'))
    with pytest.raises(liberty.LibertyError, match="disagree with prelix.logic"):
        verilog.models(liberty.read_liberty(path), SIZES)


def test_banner_and_ports(tmp_path):
    _, texts = _models(tmp_path)
    nand2 = texts["prelix__nand2_1.v"]
    assert nand2.splitlines()[1] == ("// prelix__nand2_1.v     Generated by prelix.views.verilog "
                                     "from the tt Liberty")
    assert "`timescale 1ns / 1ps\n`default_nettype none\n\n`celldefine\n" in nand2
    assert re.findall(r"inout wire (\w+)", nand2) == ["VPWR", "VGND", "VPB", "VNB"]
    assert "    nand nand2 (Y, A, B);" in nand2
    assert re.findall(r"inout wire (\w+)", texts["prelix__tap_1.v"]) == ["VPWR", "VGND"]
    assert "input" not in texts["prelix__fill_1.v"] and "output" not in texts["prelix__fill_1.v"]
    conb = texts["prelix__conb_1.v"]
    assert "assign HI = 1'b1;" in conb and "assign LO = 1'b0;" in conb
    assert "specify" not in conb


def test_command_writes_every_model(tmp_path):
    path = _library(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "prelix.views.verilog", "--lib", str(path),
                             "--out", str(tmp_path / "verilog")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert sorted(file.name for file in (tmp_path / "verilog").iterdir()) == [
        "prelix__conb_1.v", "prelix__fill_1.v", "prelix__nand2_1.v", "prelix__tap_1.v"]


def test_command_with_garbled_liberty_writes_nothing(tmp_path):
    path = _library(tmp_path)
    path.write_text(path.read_text().replace('function : "1"', 'function : "Q"'))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "prelix.views.verilog", "--lib", str(path),
                             "--out", str(tmp_path / "verilog")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "no value for Q" in result.stderr
    assert not (tmp_path / "verilog").exists()


# ------------------------------------------------------------------------------
# Icarus Verilog
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def every_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    _, texts = _models(folder, cells=tuple(ALL_CELLS))
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder


@pytest.mark.parametrize("cell", ALL_CELLS)
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_iverilog_compiles_every_model(every_model, cell, defines):
    iverilog = tools.require("iverilog")
    result = subprocess.run([iverilog, "-g2012", "-Wall", *defines, "-o", os.devnull,
                             str(every_model / f"{cell}.v")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr


def _bench(cell):
    """Testbench printing the outputs of CELL for every input state, A slowest."""
    display = ('        $display("' + " ".join("%b" for _ in cell.outputs) + '", '
               + ", ".join(cell.outputs) + ");")
    ports = ", ".join(f".{pin}({pin})" for pin in cell.inputs + list(cell.outputs))
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    if cell.inputs:
        lines.append(f"    reg {', '.join(cell.inputs)};")
    lines += [f"    wire {', '.join(cell.outputs)};", f"    {cell.name} dut ({ports});",
              "    initial begin"]
    if cell.inputs:
        for index in range(2 ** len(cell.inputs)):
            lines += [f"        {{{', '.join(cell.inputs)}}} = {len(cell.inputs)}'d{index}; #5;",
                      display]
    else:
        lines += ["        #5;", display]
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", [name for name in ALL_CELLS
                                  if logic.cell(name, SIZES).outputs])
def test_model_follows_logic_in_simulation(every_model, tmp_path, cell):
    iverilog, vvp = tools.require("iverilog"), tools.require("vvp")
    cell = logic.cell(cell, SIZES)
    bench = tmp_path / "bench.v"
    bench.write_text(_bench(cell))
    image = tmp_path / "bench.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(image), str(bench),
                               str(every_model / f"{cell.name}.v")],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    lines = [line for line in result.stdout.splitlines() if re.fullmatch(r"[01xz ]+", line)]
    states = list(cell.states()) if cell.inputs else [{}]
    expected = [" ".join(str(cell.value(output, state)) for output in cell.outputs)
                for state in states]
    assert lines == expected
