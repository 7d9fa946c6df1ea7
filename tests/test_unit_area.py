# ------------------------------------------------------------------------------
# test_unit_area.py     Pre-stop unit area against its static mapping
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from prelix import compare, prestop, unitarea
from prelix.tools import ToolError
from prelix.unitarea import UnitAreaError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
LEFS = CASES / "unit_area"
DYNAMIC = ("prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1")

# hand sum of the case LEFs: (5.98 + 6.44 + 7.36 + 4 x 1.38) x 2.04
#   = 12.1992 + 13.1376 + 15.0144 + 4 x 2.8152 = 51.612 um2
HAND_SUM = 51.612
INVERTER_ONCE = 51.612 - 3 * 2.8152

# Prelix Architecture, section 9
STATIC_AREA = 51.3

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0},
           {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100.0}]


def _stat(name):
    return (CASES / name).read_text()


def _lefs(tmp_path, cell=None, old=None, new=None):
    """Copy of the case LEFs, with OLD replaced by NEW in CELL's."""
    folder = tmp_path / "lef"
    shutil.copytree(LEFS, folder)
    if cell is not None:
        path = folder / f"{cell}.lef"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return folder


def _areas(unit=None, missing=()):
    return unitarea.Areas(51.2992, unit, list(missing), "0.69+post",
                          "sky130_fd_sc_hd__tt_025C_1v80.lib", "build/lef")


# ------------------------------------------------------------------------------
# Unit area
# ------------------------------------------------------------------------------

def test_unit_is_three_dynamic_cells_and_four_inverters():
    assert unitarea.unit_cells() == {**{cell: 1 for cell in DYNAMIC}, "prelix__inv_1": 4}


def test_unit_cells_match_the_committed_netlist():
    text = (ROOT / "cells" / f"{prestop.UNIT}.v").read_text()
    found = {}
    for cell in re.findall(r"^\s*(prelix__\w+)\s+\w+\s*\(", text, re.MULTILINE):
        found[cell] = found.get(cell, 0) + 1
    assert found == unitarea.unit_cells()


def test_unit_area_is_the_hand_sum_of_the_lef_sizes():
    assert unitarea.missing_lefs(LEFS) == []
    assert unitarea.unit_area(LEFS) == pytest.approx(HAND_SUM, abs=1e-9)
    assert unitarea.unit_area(LEFS) != pytest.approx(INVERTER_ONCE)


def test_unit_area_counts_each_cell_as_often_as_asked():
    cells = {"prelix__inv_1": 2, "prelix__cmp2_eq_1": 1}
    assert unitarea.unit_area(LEFS, cells) == pytest.approx(2 * 2.8152 + 15.0144, abs=1e-9)


@pytest.mark.parametrize("cell", [*DYNAMIC, "prelix__inv_1"])
def test_missing_lef_raises_and_is_named(tmp_path, cell):
    folder = _lefs(tmp_path)
    (folder / f"{cell}.lef").unlink()
    assert unitarea.missing_lefs(folder) == [cell]
    with pytest.raises(UnitAreaError, match=f"cannot read the LEF of {cell}"):
        unitarea.unit_area(folder)


def test_undrawn_cells_are_all_named(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    shutil.copy(LEFS / "prelix__inv_1.lef", folder)
    assert unitarea.missing_lefs(folder) == list(DYNAMIC)


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 5.980 BY 2.040 ;\n", "", "no SIZE of macro prelix__prestop2_gt_1"),
    ("SIZE 5.980 BY 2.040", "SIZE 5.980 BY two", "cannot read"),
    ("SIZE 5.980 BY 2.040", "SIZE 5.9.80 BY 2.040", "cannot read"),
    ("SIZE 5.980 BY 2.040", "SIZE nan BY 2.040", "cannot read"),
    ("SIZE 5.980 BY 2.040", "SIZE 5.980 2.040", "cannot read"),
    ("SIZE 5.980 BY 2.040", "SIZE 0.000 BY 2.040", "is 0 x 2.04 um"),
    ("SIZE 5.980 BY 2.040", "SIZE 5.980 BY -2.040", "is 5.98 x -2.04 um"),
    ("MACRO prelix__prestop2_gt_1", "MACRO prelix__prestop2_lt_1", "no SIZE of macro"),
])
def test_garbled_lef_raises(tmp_path, old, new, message):
    folder = _lefs(tmp_path, "prelix__prestop2_gt_1", old, new)
    with pytest.raises(UnitAreaError, match=message):
        unitarea.unit_area(folder)


def test_unit_area_without_cells_raises():
    with pytest.raises(UnitAreaError, match="no cells"):
        unitarea.unit_area(LEFS, {})


# ------------------------------------------------------------------------------
# Stat report
# ------------------------------------------------------------------------------

def test_stat_report_read():
    assert unitarea.parse_stat(_stat("unit_area_stat_good.txt")) == pytest.approx(51.2992)


def test_stat_report_without_the_area_line_raises():
    with pytest.raises(UnitAreaError, match="no chip area line"):
        unitarea.parse_stat(_stat("unit_area_stat_no_area.txt"))


def test_garbled_stat_report_raises():
    with pytest.raises(UnitAreaError, match="cannot read chip area '51.2992OO'"):
        unitarea.parse_stat(_stat("unit_area_stat_garbled.txt"))


def test_stat_report_of_unmapped_cells_raises():
    with pytest.raises(UnitAreaError, match=r"Area for cell type \$_ANDNOT_ is unknown"):
        unitarea.parse_stat(_stat("unit_area_stat_unmapped.txt"))


@pytest.mark.parametrize("old, new, message", [
    ("51.299200", "nan", "cannot read chip area"),
    ("51.299200", "0.000000", "cannot read chip area"),
    ("51.299200", "", "cannot read chip area"),
    ("module '\\prestop_static'", "module '\\other'", "chip area of other"),
    ("Chip area for module", "Chip area of module", r"cannot read .Chip area of module"),
    ("sky130_fd_sc_hd__nor3_1", "$_NOR_", r"cells outside the kit: \$_NOR_"),
    ("1    5.005   sky130_fd_sc_hd__nor3_1", "2    5.005   sky130_fd_sc_hd__nor3_1",
     "do not add up to 10 cells"),
    ("1    5.005   sky130_fd_sc_hd__nor3_1", "1    5.050   sky130_fd_sc_hd__nor3_1",
     "cell rows add up to 51.34"),
    ("10   51.299 cells", "10   52.299 cells", "cell count line gives 52.299"),
    ("10   51.299 cells", "10   51.299 cell", "0 cell count lines"),
    ("2   12.512   sky130_fd_sc_hd__and3_1", "2   12.5l2   sky130_fd_sc_hd__and3_1",
     "cannot read area of sky130_fd_sc_hd__and3_1"),
])
def test_changed_stat_report_raises(old, new, message):
    text = _stat("unit_area_stat_good.txt")
    assert old in text
    with pytest.raises(UnitAreaError, match=message):
        unitarea.parse_stat(text.replace(old, new, 1))


def test_stat_report_with_two_area_lines_raises():
    text = _stat("unit_area_stat_good.txt")
    line = next(line for line in text.splitlines() if "Chip area" in line)
    with pytest.raises(UnitAreaError, match="2 chip area lines"):
        unitarea.parse_stat(text + line + "\n")


def test_cell_row_dropped_from_the_report_raises():
    text = _stat("unit_area_stat_good.txt")
    text = "\n".join(line for line in text.splitlines() if "o21ai_0" not in line)
    with pytest.raises(UnitAreaError, match="do not add up"):
        unitarea.parse_stat(text)


def test_empty_stat_report_raises():
    with pytest.raises(UnitAreaError, match="no chip area line"):
        unitarea.parse_stat("")


# ------------------------------------------------------------------------------
# Static mapping
# ------------------------------------------------------------------------------

def _simulate(tmp_path):
    """GT, LT and EQOUT of prestop_static.v over all 32 input vectors."""
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "module bench;",
        "    reg [4:0] in;",
        "    wire gt, lt, eq;",
        "    integer index;",
        "    prestop_static dut (.EQIN(in[4]), .A1(in[3]), .A0(in[2]), .B1(in[1]), .B0(in[0]),",
        "                        .GT(gt), .LT(lt), .EQOUT(eq));",
        "    initial begin",
        "        for (index = 0; index < 32; index = index + 1) begin",
        "            in = index;",
        "            #1 $display(\"%0d %b %b %b\", index, gt, lt, eq);",
        "        end",
        "    end",
        "endmodule",
        ""]))
    program = tmp_path / "bench.vvp"
    subprocess.run([shutil.which("iverilog"), "-o", str(program), str(bench),
                    str(unitarea.SOURCE)], check=True)
    result = subprocess.run([shutil.which("vvp"), "-n", str(program)], check=True,
                            capture_output=True, text=True)
    return [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]


def test_static_source_is_the_unit_function(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    found = _simulate(tmp_path)
    assert len(found) == 32
    for index, gt, lt, eq in found:
        index = int(index)
        enable, a, b = index >> 4, (index >> 2) & 3, index & 3
        assert (gt, lt, eq) == (str(enable & (a > b)), str(enable & (a < b)),
                                str(enable & (a == b))), index


def test_static_mapping_area(tmp_path):
    area, version, command = unitarea.static_area(runs=tmp_path)
    assert area == pytest.approx(STATIC_AREA, abs=0.05)
    assert re.fullmatch(r"\d+\.\d+\S*", version)
    assert "abc -liberty" in command[-1] and "stat -liberty" in command[-1]
    assert (tmp_path / "prestop_static.stat").is_file()


def test_failed_yosys_run_raises_even_with_an_old_report(tmp_path):
    shutil.copy(CASES / "unit_area_stat_good.txt", tmp_path / "prestop_static.stat")
    with pytest.raises(UnitAreaError, match="yosys failed"):
        unitarea.static_area(tmp_path / "nofile.v", runs=tmp_path)
    assert not (tmp_path / "prestop_static.stat").exists()


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(UnitAreaError, match="no Liberty"):
        unitarea.static_area(liberty=tmp_path / "nokit.lib", runs=tmp_path)


def test_static_mapping_without_yosys_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="yosys is not installed"):
        unitarea.static_area(runs=tmp_path)


def test_wrong_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError, match="nokit"):
        unitarea.static_area(runs=tmp_path)


def test_measure_leaves_the_unit_area_out_while_cells_are_not_drawn(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    shutil.copy(LEFS / "prelix__inv_1.lef", folder)
    areas = unitarea.measure(folder, tmp_path / "runs")
    assert areas.unit is None and areas.missing == list(DYNAMIC)
    assert areas.static == pytest.approx(STATIC_AREA, abs=0.05)


def test_measure_sums_the_unit_once_every_cell_is_drawn(tmp_path):
    areas = unitarea.measure(LEFS, tmp_path / "runs")
    assert areas.unit == pytest.approx(HAND_SUM, abs=1e-9) and areas.missing == []


def test_measure_raises_on_a_garbled_lef(tmp_path):
    folder = _lefs(tmp_path, "prelix__cmp2_eq_1", "SIZE 7.360", "SIZE seven")
    with pytest.raises(UnitAreaError, match="cannot read"):
        unitarea.measure(folder, tmp_path / "runs")


# ------------------------------------------------------------------------------
# Printed comparison and page
# ------------------------------------------------------------------------------

def test_undrawn_unit_prints_no_number():
    text = unitarea.text(_areas(missing=DYNAMIC))
    line = text.splitlines()[-1]
    assert "not drawn, no LEF in build/lef for " + ", ".join(DYNAMIC) in line
    assert not re.search(r"\d+\.\d+ um2", line)
    assert "51.299 um2" in text.splitlines()[1]


def test_drawn_unit_prints_its_area_and_ratio():
    line = unitarea.text(_areas(HAND_SUM)).splitlines()[-1]
    assert "51.612 um2, 1.01 of the static mapping" in line


def test_page_section_for_an_undrawn_unit():
    page = compare.rst([], CORNERS, "2026-12-20", pathlib.Path("doc/compare.rst"),
                       unit=_areas(missing=DYNAMIC))
    lines = page.splitlines()
    assert "2. Pre-Stop Unit Against a Static Mapping" in lines
    assert lines[lines.index("   * - ``prelix__prestop2_1``, LEF areas") + 1] == "     - not drawn"
    assert "     - 51.299" in lines
    words = " ".join(lines)
    assert "holds no LEF for prelix__prestop2_gt_1, prelix__prestop2_lt_1 and " \
           "prelix__cmp2_eq_1" in words
    assert "``python -m prelix.compare --out doc/compare.rst`` on 2026-12-20" in words
    assert all(line.count("``") % 2 == 0 for line in lines)


def test_page_section_for_a_drawn_unit():
    page = compare.rst([], CORNERS, "2026-12-20", pathlib.Path("doc/compare.rst"),
                       unit=_areas(HAND_SUM))
    assert "     - 51.612" in page.splitlines()
    assert "1.01 times the static mapping's area" in " ".join(page.splitlines())


def test_page_without_the_unit_is_unchanged():
    page = compare.rst([], CORNERS, "2026-12-20", pathlib.Path("doc/compare.rst"))
    assert "Static Mapping" not in page

