# ------------------------------------------------------------------------------
# test_liberty.py     Liberty writer, record checks and reader
# ------------------------------------------------------------------------------

import copy
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from prelix import logic, tools
from prelix.char.record import RecordError
from prelix.views import liberty

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "cells" / "sizes.toml"
LIMITS = ROOT / "signoff" / "prelix.limits.toml"
LEF = ROOT / "lef"
CELLS = ["prelix__nand2_1", "prelix__conb_1", "prelix__tap_1", "prelix__fill_1"]
RECORDS = {"prelix__nand2_1": "char_nand2_tt.json", "prelix__conb_1": "char_conb_tt.json"}
NAND2 = logic.cell("prelix__nand2_1", SIZES)


def _corners():
    return liberty.configuration(ROOT / "signoff" / "prelix.toml")[1]


def _corner(name="tt"):
    return {**_corners()[name], "name": name}


def _record(name="char_nand2_tt.json"):
    return json.loads((CASES / name).read_text())


def _check(record, corner=None):
    return liberty.check_record(record, NAND2, corner or _corner(), "case")


def _char_dir(tmp_path, records=None):
    folder = tmp_path / "char" / "tt"
    folder.mkdir(parents=True)
    records = records or {cell: _record(file) for cell, file in RECORDS.items()}
    for cell, record in records.items():
        (folder / f"{cell}.json").write_text(json.dumps(record))
    return tmp_path / "char"


def _write_library(tmp_path, records=None, lef=LEF):
    text = liberty.build(_corner(), CELLS, _char_dir(tmp_path, records), lef, SIZES)
    path = tmp_path / "lib" / "prelix__tt_025C_1v80.lib"
    liberty.write(path, text)
    return path


def _config(tmp_path):
    path = tmp_path / "config.toml"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    path.write_text(f'include = "{LIMITS}"\n[library]\ncells = [{cells}]\n')
    return path


# ------------------------------------------------------------------------------
# Corners and names
# ------------------------------------------------------------------------------

def test_library_names_of_both_corners():
    assert liberty.library_name(_corner("tt")) == "prelix__tt_025C_1v80"
    assert liberty.library_name(_corner("ss")) == "prelix__ss_100C_1v60"


def test_condition_name_below_zero():
    corner = {"process": "ff", "vdd": 1.95, "temp": -40}
    assert liberty.condition_name(corner) == "ff_n40C_1v95"


def test_condition_name_of_a_fractional_temperature_raises():
    with pytest.raises(liberty.LibertyError, match="25.5 C"):
        liberty.condition_name({"process": "tt", "vdd": 1.8, "temp": 25.5})


def test_configuration_without_corners_raises(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = ["prelix__inv_1"]\n')
    with pytest.raises(liberty.LibertyError, match=r"no \[\[corner\]\]"):
        liberty.configuration(path)


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def test_hand_made_record_passes():
    record = _check(_record())
    assert record["arcs"][("A", "Y")]["cell_rise"][1][2] == 0.0955
    assert [state for state, _ in record["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_garbled_record_file_raises():
    with pytest.raises(liberty.LibertyError, match="5 rows of 5"):
        liberty.read_record(CASES / "char_nand2_garbled.json", NAND2, _corner())


def test_record_that_is_not_json_raises(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"cell": "prelix__nand2_1",')
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read_record(path, NAND2, _corner())


def _set(path, value):
    def change(record):
        target = record
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


def _drop(path):
    def change(record):
        target = record
        for key in path[:-1]:
            target = target[key]
        del target[path[-1]]
    return change


GARBLED = {
    "row_missing":          (_drop(("arcs", 0, "cell_rise", 4)), "rows of"),
    "row_short":            (_set(("arcs", 0, "cell_fall", 2), [0.1, 0.2, 0.3, 0.4]), "rows of"),
    "row_long":             (_set(("arcs", 1, "rise_energy_pj", 0), [0.1] * 6), "rows of"),
    "table_not_list":       (_set(("arcs", 0, "rise_transition"), 0.1), "rows of"),
    "nan_delay":            (_set(("arcs", 0, "cell_rise", 1, 2), math.nan), "not finite"),
    "infinite_energy":      (_set(("arcs", 0, "fall_energy_pj", 0, 0), math.inf), "not finite"),
    "string_entry":         (_set(("arcs", 1, "cell_fall", 3, 3), "0.1"), "not a number"),
    "null_entry":           (_set(("arcs", 1, "fall_transition", 0, 0), None), "not a number"),
    "boolean_entry":        (_set(("arcs", 0, "cell_rise", 0, 0), True), "not a number"),
    "delay_at_ramp_middle": (_set(("arcs", 0, "cell_fall", 0, 0), -0.5 * 0.01 / 0.6), "earlier"),
    "delay_before_ramp":    (_set(("arcs", 1, "cell_rise", 4, 4), -1.3), "earlier"),
    "negative_transition":  (_set(("arcs", 1, "rise_transition", 0, 0), -1e-6), "negative"),
    "negative_fall_slew":   (_set(("arcs", 0, "fall_transition", 2, 1), -1e-6), "negative"),
    "missing_table":        (_drop(("arcs", 0, "cell_fall")), "missing cell_fall"),
    "missing_energy":       (_drop(("arcs", 1, "rise_energy_pj")), "missing rise_energy_pj"),
    "missing_loads":        (_drop(("loads_pf",)), "missing loads_pf"),
    "missing_leakage":      (_drop(("cell_leakage_nw",)), "missing cell_leakage_nw"),
    "missing_capacitance":  (_drop(("inputs", "B", "fall_capacitance_pf")), "missing fall_cap"),
    "nan_capacitance":      (_set(("inputs", "A", "rise_capacitance_pf"), math.nan), "not finite"),
    "zero_capacitance":     (_set(("inputs", "A", "rise_capacitance_pf"), 0.0), "above zero"),
    "slews_descending":     (_set(("slews_ns",), [0.05, 0.01, 0.15, 0.5, 1.5]), "not ascending"),
    "slews_repeated":       (_set(("slews_ns",), [0.01, 0.01, 0.15, 0.5, 1.5]), "not ascending"),
    "loads_descending":     (_set(("loads_pf",), [0.0005, 0.002, 0.01, 0.05, 0.025]), "not ascending"),
    "loads_from_zero":      (_set(("loads_pf",), [0.0, 0.002, 0.01, 0.025, 0.05]), "above zero"),
    "grid_string":          (_set(("slews_ns",), [0.01, "0.05", 0.15, 0.5, 1.5]), "not a number"),
    "grid_shorter":         (_set(("loads_pf",), [0.0005, 0.002, 0.01, 0.025]), "rows of 4"),
    "leakage_state_lost":   (_drop(("leakage", 3)), "one entry for each"),
    "leakage_state_twice":  (_set(("leakage", 3, "when"), "!A&!B"), "given twice"),
    "leakage_when_partial": (_set(("leakage", 0, "when"), "!A"), "every input"),
    "leakage_nan":          (_set(("leakage", 2, "value_nw"), math.nan), "not finite"),
    "leakage_not_mean":     (_set(("cell_leakage_nw",), 2.2), "not the mean"),
    "arc_lost":             (_drop(("arcs", 1)), "no arc B->Y"),
    "arc_twice":            (lambda record: record["arcs"].append(record["arcs"][0]), "twice"),
    "arc_unknown_pin":      (_set(("arcs", 0, "related"), "C"), "no such arc"),
    "arc_wrong_sense":      (_set(("arcs", 0, "sense"), "positive_unate"), "sense"),
    "side_not_sensitising": (_set(("arcs", 0, "side_states"), [{"B": 0}]), "side_states"),
    "side_states_empty":    (_set(("arcs", 0, "side_states"), []), "side_states"),
    "other_cell":           (_set(("cell",), "prelix__nor2_1"), "not prelix__nand2_1"),
    "other_vdd":            (_set(("vdd",), 1.6), "corner's"),
    "other_temp":           (_set(("temp",), 100), "corner's"),
    "other_corner":         (_set(("corner",), "ss"), "corner ss"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_record_raises(name):
    change, message = GARBLED[name]
    record = _record()
    change(record)
    with pytest.raises(liberty.LibertyError, match=message):
        _check(record)


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_zero_delay_or_transition_passes(table):
    record = _record()
    record["arcs"][0][table][0][0] = 0.0
    _check(record)


def test_negative_energy_passes():
    record = _record()
    record["arcs"][0]["rise_energy_pj"][0][0] = -0.004
    assert _check(record)["arcs"][("A", "Y")]["rise_energy_pj"][0][0] == -0.004


def test_negative_delay_inside_the_ramp_passes():
    # slow input, low switching point: Y falls through 50% before A rises through it
    record = _record()
    just_inside = -0.5 * 1.5 / 0.6 + 1e-6
    record["arcs"][0]["cell_fall"][4][0] = just_inside
    assert _check(record)["arcs"][("A", "Y")]["cell_fall"][4][0] == just_inside


def test_record_at_the_other_corner_raises():
    with pytest.raises(liberty.LibertyError, match="corner tt/tt, not ss/ss"):
        _check(_record(), _corner("ss"))


# ------------------------------------------------------------------------------
# Functions against prelix.logic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function", ["!(A|B)", "A&B", "!A", "!(A&B)^A"])
def test_function_against_logic_raises(function):
    record = _record()
    record["outputs"]["Y"] = function
    with pytest.raises(liberty.LibertyError, match="disagrees with prelix.logic"):
        _check(record)


def test_equal_function_in_other_form_passes():
    record = _record()
    record["outputs"]["Y"] = "!A|!B"
    _check(record)


def test_unreadable_function_raises():
    record = _record()
    record["outputs"]["Y"] = "!(A&B"
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        _check(record)


def test_output_renamed_raises():
    record = _record()
    record["outputs"] = {"X": "!(A&B)"}
    with pytest.raises(liberty.LibertyError, match="missing Y"):
        _check(record)


def test_extra_input_raises():
    record = _record()
    record["inputs"]["C"] = dict(record["inputs"]["A"])
    with pytest.raises(liberty.LibertyError, match="disagree with prelix.logic"):
        _check(record)


def test_tie_record_passes():
    conb = logic.cell("prelix__conb_1", SIZES)
    record = liberty.check_record(_record("char_conb_tt.json"), conb, _corner(), "case")
    assert record["leakage"] == [("", 0.0032)]


def test_tie_outputs_swapped_raise():
    conb = logic.cell("prelix__conb_1", SIZES)
    record = _record("char_conb_tt.json")
    record["outputs"] = {"HI": "0", "LO": "1"}
    with pytest.raises(liberty.LibertyError, match="disagrees with prelix.logic"):
        liberty.check_record(record, conb, _corner(), "case")


# ------------------------------------------------------------------------------
# Library file
# ------------------------------------------------------------------------------

def test_missing_lef_raises(tmp_path):
    with pytest.raises(liberty.LibertyError, match="prelix__nand2_1.lef"):
        liberty.build(_corner(), CELLS, _char_dir(tmp_path), tmp_path, SIZES)


def test_lef_without_size_raises(tmp_path):
    (tmp_path / "prelix__nand2_1.lef").write_text("MACRO prelix__nand2_1\nEND prelix__nand2_1\n")
    with pytest.raises(liberty.LibertyError, match="0 SIZE statements"):
        liberty.lef_size(tmp_path / "prelix__nand2_1.lef")


@pytest.mark.parametrize("size, message", [("SIZE nan BY 2.040 ;", "cannot read"),
                                           ("SIZE 1.380 2.040 ;", "cannot read"),
                                           ("SIZE 0.000 BY 2.040 ;", "is empty")])
def test_lef_with_garbled_size_raises(tmp_path, size, message):
    path = tmp_path / "prelix__nand2_1.lef"
    path.write_text(f"MACRO prelix__nand2_1\n  {size}\nEND prelix__nand2_1\n")
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.lef_size(path)


def test_lef_size_of_the_one_macro(tmp_path):
    path = tmp_path / "prelix__nand2_1.lef"
    path.write_text("MACRO prelix__nand2_1\n  SIZE 1.380 BY 2.040 ;\nEND prelix__nand2_1\n")
    assert liberty.lef_size(path) == (1.38, 2.04)
    path.write_text("MACRO a\n  SIZE 1.380 BY 2.040 ;\nEND a\nMACRO b\nEND b\n")
    with pytest.raises(liberty.LibertyError, match="2 MACRO statements"):
        liberty.lef_size(path)


def test_record_fault_raised_as_liberty_error():
    record = _record()
    record["arcs"][0]["cell_rise"][1][2] = "fast"
    with pytest.raises(liberty.LibertyError, match="^case: .*not a number") as raised:
        _check(record)
    assert not isinstance(raised.value, RecordError)


def test_missing_record_raises(tmp_path):
    records = {"prelix__conb_1": _record("char_conb_tt.json")}
    with pytest.raises(liberty.LibertyError, match="prelix__nand2_1.json"):
        _write_library(tmp_path, records)


def test_record_of_a_cell_without_pins_raises(tmp_path):
    records = {cell: _record(file) for cell, file in RECORDS.items()}
    records["prelix__fill_1"] = _record("char_conb_tt.json")
    with pytest.raises(liberty.LibertyError, match="takes no record"):
        _write_library(tmp_path, records)


def test_records_on_two_grids_raise(tmp_path):
    records = {cell: _record(file) for cell, file in RECORDS.items()}
    records["prelix__conb_1"]["slews_ns"] = [0.01, 0.05, 0.15, 0.5, 2.0]
    with pytest.raises(liberty.LibertyError, match="one index grid"):
        _write_library(tmp_path, records)


def test_area_is_lef_width_times_height(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    for cell in CELLS:
        text = (LEF / f"{cell}.lef").read_text()
        width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
        area = float(library.one("cell", cell).attribute("area"))
        assert area == pytest.approx(width * height, abs=1e-9)


def test_cells_in_configuration_order(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    assert [group.name for group in library.find("cell")] == CELLS


def test_header_from_the_corner(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    assert library.name == "prelix__tt_025C_1v80"
    assert float(library.attribute("nom_voltage")) == 1.8
    assert float(library.attribute("nom_temperature")) == 25.0
    conditions = library.one("operating_conditions", "tt_025C_1v80")
    assert float(conditions.attribute("voltage")) == 1.8


def test_pins_of_every_cell(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    nand2 = library.one("cell", "prelix__nand2_1")
    assert [pin.name for pin in nand2.find("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert nand2.one("pin", "Y").attribute("function") == "!(A&B)"
    assert float(nand2.one("pin", "A").attribute("capacitance")) == pytest.approx(0.00205)
    assert [group.attributes["when"] for group in nand2.find("leakage_power")] == [
        "!A&!B", "!A&B", "A&!B", "A&B"]
    conb = library.one("cell", "prelix__conb_1")
    assert conb.one("pin", "HI").attribute("function") == "1"
    assert conb.one("pin", "LO").find("timing") == []
    tap = library.one("cell", "prelix__tap_1")
    assert [pin.name for pin in tap.find("pg_pin")] == ["VGND", "VPWR"]
    assert tap.find("pin") == [] and library.one("cell", "prelix__fill_1").find("pin") == []


@pytest.mark.parametrize("arc", [0, 1])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_round_trip_at_the_delay_point(tmp_path, arc, kind):
    record = _record()
    library = liberty.read_liberty(_write_library(tmp_path))
    related = record["arcs"][arc]["related"]
    value = liberty.timing_value(library, "prelix__nand2_1", "Y", related, kind, 0.05, 0.01)
    assert value == record["arcs"][arc][kind][1][2]


def test_round_trip_of_energy(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    power = library.one("cell", "prelix__nand2_1").one("pin", "Y").find("internal_power")[1]
    _, _, values = liberty.table(power.one("fall_power"))
    assert values == _record()["arcs"][1]["fall_energy_pj"]


def test_template_slew_variables(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    delay = library.find("lu_table_template")[0]
    power = library.find("power_lut_template")[0]
    assert delay.attribute("variable_1") == "input_net_transition"
    assert power.attribute("variable_1") == "input_transition_time"


def test_opensta_reports_power_of_the_library(tmp_path):
    path = _write_library(tmp_path)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (input a, input b, output y);\n"
                       "  prelix__nand2_1 u (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {netlist}\nlink_design top\n"
                      "create_clock -name clk -period 10\n"
                      "set_input_delay 1 -clock clk [all_inputs]\nreport_power\n")
    result = subprocess.run([tools.require("sta"), "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "unsupported table axes" not in output
    assert re.search(r"^Total\s+\S+", output, re.M), output


@pytest.mark.parametrize("value, text", [
    (0.0955, "0.0955000000"),
    (1e-4, "0.0001000000"),
    (9.9e-5, "9.900000e-05"),
    (-9.9e-5, "-9.900000e-05"),
    (1.3877787807840002e-08, "1.387779e-08"),
    (0.0, "0.0000000000"),
])
def test_number_keeps_small_values(value, text):
    assert liberty.number(value) == text
    assert float(liberty.short_number(value)) == float(text)


def test_value_off_the_grid_raises(tmp_path):
    library = liberty.read_liberty(_write_library(tmp_path))
    with pytest.raises(liberty.LibertyError, match="not a grid point"):
        liberty.timing_value(library, "prelix__nand2_1", "Y", "A", "cell_rise", 0.06, 0.01)


def test_truncated_liberty_raises(tmp_path):
    path = _write_library(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError, match="ends early|expected"):
        liberty.read_liberty(path)


def test_garbled_liberty_values_raise(tmp_path):
    path = _write_library(tmp_path)
    path.write_text(path.read_text().replace("0.0955000000", "0.09x5", 1))
    library = liberty.read_liberty(path)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.timing_value(library, "prelix__nand2_1", "Y", "A", "cell_rise", 0.05, 0.01)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _run(tmp_path, char):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "prelix.views.liberty", "--corner", "tt", "--char", str(char),
         "--lef", str(LEF), "--out", str(tmp_path / "lib"), "--config", str(_config(tmp_path))],
        capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_writes_the_library(tmp_path):
    result = _run(tmp_path, _char_dir(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (tmp_path / "lib").iterdir()] == ["prelix__tt_025C_1v80.lib"]


def test_command_leaves_no_partial_file(tmp_path):
    records = {cell: _record(file) for cell, file in RECORDS.items()}
    records["prelix__nand2_1"] = _record("char_nand2_garbled.json")
    result = _run(tmp_path, _char_dir(tmp_path, records))
    assert result.returncode != 0
    assert "rows of 5" in result.stderr
    assert not (tmp_path / "lib").exists() or list((tmp_path / "lib").iterdir()) == []


def test_written_file_has_the_ordinary_mode(tmp_path):
    umask = os.umask(0o022)
    try:
        liberty.write(tmp_path / "prelix__tt_025C_1v80.lib", "library (x) {}\n")
    finally:
        os.umask(umask)
    assert (tmp_path / "prelix__tt_025C_1v80.lib").stat().st_mode & 0o777 == 0o644


def test_failed_write_leaves_no_file(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(liberty.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        liberty.write(tmp_path / "prelix__tt_025C_1v80.lib", "library (x) {}\n")
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# OpenSTA and Yosys
# ------------------------------------------------------------------------------

def test_opensta_reads_with_no_warning(tmp_path):
    sta = tools.require("sta")
    path = _write_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "report_lib_cell prelix__tt_025C_1v80/prelix__nand2_1\nexit\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "A -> Y" in output and "B -> Y" in output


def test_yosys_reads_with_no_warning(tmp_path):
    yosys = tools.require("yosys")
    path = _write_library(tmp_path)
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output
    assert f"Imported {len(CELLS)} cell types" in output

