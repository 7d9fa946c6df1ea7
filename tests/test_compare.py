# ------------------------------------------------------------------------------
# test_compare.py     Kit comparison: figures, table and cross-checks
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from prelix import compare
from prelix.compare import CompareError
from prelix.tools import ToolError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
CV2_100F_TT = 324.0


def _case(name):
    return compare.figures((CASES / name).read_text(), name)


def _energy(rise_supply, fall_supply=-1.2, cv2=CV2_100F_TT, cells=("inv_1", "inv_1_kit")):
    table = {}
    for cell in cells:
        table[f"{cell}_rise_supply_fj"] = rise_supply
        table[f"{cell}_fall_supply_fj"] = fall_supply
        table[f"{cell}_rise_fj"] = rise_supply - cv2
        table[f"{cell}_fall_fj"] = fall_supply
    return table


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_measure_and_print_lines_read():
    delay = _case("compare_delay_tt.txt")
    assert delay["inv_1_a_fall"] == pytest.approx(5.1723e-11, rel=1e-4)
    assert delay["inv_1_ps"] == pytest.approx(106.7122)
    assert delay["nor3_1_ratio"] == pytest.approx(1.6002947660)
    check = _case("compare_delay_check_tt.txt")
    assert check["check_inv_1_kit_rise"] == pytest.approx(1.142639e-10)


def test_chatter_is_not_a_figure_until_asked_for():
    check = _case("compare_delay_check_tt.txt")
    assert "Stack" not in check
    with pytest.raises(CompareError, match="cannot read 'Stack = 0 bytes.'"):
        compare.figure(check, "Stack", "check")


def test_missing_figure_fails():
    text = (CASES / "compare_delay_tt.txt").read_text().replace("nor3_1_ratio", "nor3_1_other")
    delay = compare.figures(text, "delay")
    with pytest.raises(CompareError, match="no figure nor3_1_ratio"):
        compare.figure(delay, "nor3_1_ratio", "delay")


@pytest.mark.parametrize("line", ["inv_1_ps = 1.0671220000e+0x2", "inv_1_ps = 106.7 ps",
                                  "inv_1_ps = nan", "inv_1_ps = "])
def test_garbled_figure_fails(line):
    text = (CASES / "compare_delay_tt.txt").read_text()
    text = text.replace("inv_1_ps = 1.0671220000e+02", line)
    delay = compare.figures(text, "delay")
    with pytest.raises(CompareError, match="inv_1_ps"):
        compare.figure(delay, "inv_1_ps", "delay")


def test_ngspice_error_fails():
    text = (CASES / "compare_delay_tt.txt").read_text()
    text += "Error: measure  inv_1_a_rise  trig(TRIG) : out of interval\n"
    with pytest.raises(CompareError, match="ngspice reported"):
        compare.figures(text, "delay")


def test_figure_printed_twice_with_other_values_fails():
    text = (CASES / "compare_delay_tt.txt").read_text() + "inv_1_ps = 5\n"
    with pytest.raises(CompareError, match="printed twice"):
        compare.figures(text, "delay")


# ------------------------------------------------------------------------------
# Worst arc of the delay bench
# ------------------------------------------------------------------------------

def test_bench_reduction_agrees_with_its_arcs():
    delay = _case("compare_delay_tt.txt")
    pins = {"inv_1": ["A"], "inv_2": ["A"], "buf_2": ["A"], "nand2_1": ["A", "B"],
            "nor2_1": ["A", "B"], "nor3_1": ["A", "B", "C"]}
    assert compare.check_reduction(delay, pins, "tt") == []


@pytest.mark.parametrize("rise, fall", [(2e-10, 1e-10), (1e-10, 2e-10)])
def test_reduction_takes_the_slowest_arc(rise, fall):
    delay = {"inv_1_a_rise": rise, "inv_1_a_fall": fall,
             "inv_1_kit_a_rise": 1e-10, "inv_1_kit_a_fall": 1e-10,
             "inv_1_ps": 200.0, "inv_1_kit_ps": 100.0, "inv_1_ratio": 2.0}
    assert compare.check_reduction(delay, {"inv_1": ["A"]}, "tt") == []

    delay["inv_1_ps"] = 100.0
    delay["inv_1_ratio"] = 1.0
    problems = compare.check_reduction(delay, {"inv_1": ["A"]}, "tt")
    assert any("inv_1_ps" in problem for problem in problems)
    assert any("inv_1_ratio" in problem for problem in problems)


@pytest.mark.parametrize("slow_pin", ["a", "b"])
def test_reduction_over_pins_in_both_orders(slow_pin):
    delay = {"nand2_1_kit_a_rise": 1e-10, "nand2_1_kit_a_fall": 1e-10,
             "nand2_1_kit_b_rise": 1e-10, "nand2_1_kit_b_fall": 1e-10,
             "nand2_1_kit_ps": 100.0}
    for pin in "ab":
        delay[f"nand2_1_{pin}_rise"] = 3e-10 if pin == slow_pin else 1.5e-10
        delay[f"nand2_1_{pin}_fall"] = 1e-10
    delay["nand2_1_ps"] = 300.0
    delay["nand2_1_ratio"] = 3.0
    assert compare.check_reduction(delay, {"nand2_1": ["A", "B"]}, "tt") == []
    delay["nand2_1_ps"] = 150.0
    assert compare.check_reduction(delay, {"nand2_1": ["A", "B"]}, "tt")


def test_reduction_missing_arc_fails():
    delay = _case("compare_delay_tt.txt")
    with pytest.raises(CompareError, match="no figure inv_1_b_rise"):
        compare.check_reduction(delay, {"inv_1": ["A", "B"]}, "tt")


# ------------------------------------------------------------------------------
# Delay against the second deck
# ------------------------------------------------------------------------------

def test_delay_check_agrees():
    delay = _case("compare_delay_tt.txt")
    second = _case("compare_delay_check_tt.txt")
    assert compare.check_delay(delay, second, "tt") == []


def test_delay_check_catches_swapped_cells():
    delay = dict(_case("compare_delay_tt.txt"))
    delay["inv_1_ps"], delay["inv_1_kit_ps"] = delay["inv_1_kit_ps"], delay["inv_1_ps"]
    delay["inv_1_ratio"] = 1 / delay["inv_1_ratio"]
    problems = compare.check_delay(delay, _case("compare_delay_check_tt.txt"), "tt")
    assert len(problems) == 3


def test_delay_check_catches_inverted_ratio_alone():
    delay = dict(_case("compare_delay_tt.txt"))
    delay["inv_1_ratio"] = 1 / delay["inv_1_ratio"]
    problems = compare.check_delay(delay, _case("compare_delay_check_tt.txt"), "tt")
    assert problems and all("inv_1_ratio" in problem for problem in problems)


@pytest.mark.parametrize("scale, agrees", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
def test_delay_check_limit(scale, agrees):
    delay = dict(_case("compare_delay_tt.txt"))
    delay["inv_1_kit_ps"] *= scale
    delay["inv_1_ratio"] = delay["inv_1_ps"] / delay["inv_1_kit_ps"] * scale
    problems = compare.check_delay(delay, _case("compare_delay_check_tt.txt"), "tt")
    assert (problems == []) == agrees


@pytest.mark.parametrize("rise, fall", [(2e-10, 1e-10), (1e-10, 2e-10)])
def test_delay_check_takes_the_slower_edge(rise, fall):
    second = {"check_inv_1_rise": rise, "check_inv_1_fall": fall,
              "check_inv_1_kit_rise": 1e-10, "check_inv_1_kit_fall": 1e-10}
    delay = {"inv_1_ps": 200.0, "inv_1_kit_ps": 100.0, "inv_1_ratio": 2.0}
    assert compare.check_delay(delay, second, "tt") == []


# ------------------------------------------------------------------------------
# Energy with a large load
# ------------------------------------------------------------------------------

def test_energy_check_agrees():
    assert compare.check_energy(_case("compare_energy_100f_tt.txt"), 1.8, "tt") == []


@pytest.mark.parametrize("share, agrees", [(1.149, True), (1.151, False),
                                           (0.851, True), (0.849, False)])
def test_energy_check_limit(share, agrees):
    energy = _energy(share * CV2_100F_TT)
    assert (compare.check_energy(energy, 1.8, "tt") == []) == agrees


def test_energy_check_catches_swapped_edges():
    energy = _energy(rise_supply=-1.2, fall_supply=332.0)
    problems = compare.check_energy(energy, 1.8, "tt")
    assert any("output rise" in problem for problem in problems)
    assert any("output fall" in problem for problem in problems)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_energy_check_catches_factor_two(factor):
    energy = _energy(factor * 332.0)
    assert compare.check_energy(energy, 1.8, "tt")


def test_energy_check_catches_half_cv2_subtracted():
    energy = _energy(332.0)
    energy["inv_1_rise_fj"] = 332.0 - CV2_100F_TT / 2
    problems = compare.check_energy(energy, 1.8, "tt")
    assert len(problems) == 1 and "inv_1_rise_fj" in problems[0]


def test_energy_check_missing_figure_fails():
    energy = _energy(332.0)
    del energy["inv_1_kit_fall_fj"]
    with pytest.raises(CompareError, match="no figure inv_1_kit_fall_fj"):
        compare.check_energy(energy, 1.8, "tt")


# ------------------------------------------------------------------------------
# Areas
# ------------------------------------------------------------------------------

def test_lef_size_read():
    text = (CASES / "compare_cells.lef").read_text()
    assert compare.lef_size(text, "prelix__inv_1") == (1.38, 2.04)
    assert compare.lef_size(text, "prelix__nor3_1") == (2.3, 2.04)


def test_lef_size_not_taken_from_the_next_macro():
    text = (CASES / "compare_cells.lef").read_text()
    with pytest.raises(CompareError, match="no SIZE of macro prelix__nosize_1"):
        compare.lef_size(text, "prelix__nosize_1")


def test_lef_size_missing_macro_and_garbled_size_fail():
    text = (CASES / "compare_cells.lef").read_text()
    with pytest.raises(CompareError, match="no SIZE of macro prelix__nand2_1"):
        compare.lef_size(text, "prelix__nand2_1")
    with pytest.raises(CompareError, match="cannot read"):
        compare.lef_size(text, "prelix__garbled_1")


def test_area_check_agrees():
    report = json.loads((CASES / "compare_report.json").read_text())
    sizes = {"prelix__inv_1": (1.38, 2.04), "prelix__nor3_1": (2.3, 2.04)}
    assert compare.check_area(report, sizes) == []


def test_area_check_catches_other_width():
    report = json.loads((CASES / "compare_report.json").read_text())
    problems = compare.check_area(report, {"prelix__nor3_1": (1.84, 2.04)})
    assert len(problems) == 1 and "prelix__nor3_1.area_um2" in problems[0]


def test_area_check_missing_or_garbled_figure_fails():
    report = json.loads((CASES / "compare_report.json").read_text())
    with pytest.raises(CompareError, match="no figure prelix__buf_2.area_um2"):
        compare.check_area(report, {"prelix__buf_2": (2.76, 2.04)})
    report["figures"]["prelix__inv_1.area_um2"] = "2.8152"
    with pytest.raises(CompareError, match="cannot read"):
        compare.check_area(report, {"prelix__inv_1": (1.38, 2.04)})
    with pytest.raises(CompareError, match="no figures"):
        compare.check_area({"verdict": "FAIL"}, {"prelix__inv_1": (1.38, 2.04)})


# ------------------------------------------------------------------------------
# Corners of the check configuration
# ------------------------------------------------------------------------------

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
SS = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}


def test_check_corners_agree():
    assert compare.check_corners({"corner": [TT, SS]}, {"corner": [SS, TT]}) == []


def test_check_corners_differ():
    assert compare.check_corners({"corner": [TT, SS]}, {"corner": [TT, {**SS, "vdd": 1.62}]})
    assert compare.check_corners({"corner": [TT, SS]}, {"corner": [TT]})
    with pytest.raises(CompareError, match="no corner"):
        compare.check_corners({}, {"corner": [TT]})


def test_committed_check_configuration_matches_the_specification():
    limits = compare._toml(ROOT / compare.LIMITS)
    checks = compare._toml(ROOT / compare.CHECKS)
    assert compare.check_corners(limits, checks) == []
    assert "spec" not in checks


# ------------------------------------------------------------------------------
# Table and page
# ------------------------------------------------------------------------------

def _table_inputs():
    area = {"inv_1": (2.8152, 3.7536)}
    delay = {corner: {"inv_1_ps": 100.0, "inv_1_kit_ps": 125.0} for corner in ("tt", "ss")}
    energy = {corner: {"inv_1_rise_fj": 8.0, "inv_1_kit_rise_fj": 4.0,
                       "inv_1_fall_fj": -1.5, "inv_1_kit_fall_fj": -0.5}
              for corner in ("tt", "ss")}
    return area, delay, energy


def test_rows_give_ours_over_the_kit():
    table = compare.rows(*_table_inputs(), cells=("inv_1",))
    assert len(table) == 7
    assert table[0][5] == pytest.approx(0.75)
    assert [row[5] for row in table[1:3]] == [pytest.approx(0.8)] * 2
    assert table[3][1:] == ("energy per rise, tt", "fJ", 8.0, 4.0, 2.0)
    assert table[4][5] == pytest.approx(3.0)


def test_rows_missing_figure_fails():
    area, delay, energy = _table_inputs()
    del energy["ss"]["inv_1_kit_fall_fj"]
    with pytest.raises(CompareError, match="energy at ss: no figure inv_1_kit_fall_fj"):
        compare.rows(area, delay, energy, cells=("inv_1",))


def test_rows_kit_zero_fails():
    area, delay, energy = _table_inputs()
    energy["tt"]["inv_1_kit_fall_fj"] = 0.0
    with pytest.raises(CompareError, match="zero"):
        compare.rows(area, delay, energy, cells=("inv_1",))


def test_page_says_it_is_generated_and_names_its_run():
    table = compare.rows(*_table_inputs(), cells=("inv_1",))
    page = compare.rst(table, [TT, SS], "2026-12-20", pathlib.Path("doc/compare.rst"))
    lines = page.splitlines()
    assert "generated by prelix.compare" in lines[1]
    assert "1. Comparison with the Kit Twins" in lines
    assert "``python -m prelix.compare --out doc/compare.rst`` on 2026-12-20" in page
    assert "tt (process tt, 1.8 V, 25 C) and ss (process ss, 1.6 V, 100 C)" in " ".join(lines)
    assert "     - 0.80" in lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_runs_fail_without_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="signoff is not installed"):
        compare.execute([compare.Run(compare.CONFIG, "delay", "tt")])


def test_command_fails_without_signoff(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "prelix.compare"], capture_output=True,
                            text=True, env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "signoff is not installed" in result.stderr


# ------------------------------------------------------------------------------
# Over-bound list
# ------------------------------------------------------------------------------

LIMITS = ROOT / "signoff" / "prelix.limits.toml"


def _delay_with(ratios):
    return {"tt": dict(ratios), "ss": dict(ratios)}


def test_bounds_come_from_the_specification():
    bounds = compare.delay_bounds(tomllib.loads(LIMITS.read_text()))
    assert bounds == {cell: 1.0 for cell in compare.CELLS}


def test_missing_bound_fails():
    limits = tomllib.loads(LIMITS.read_text())
    limits["spec"] = [row for row in limits["spec"] if row["figure"] != "delay.inv_2_ratio"]
    with pytest.raises(compare.CompareError, match="inv_2"):
        compare.delay_bounds(limits)


def test_ratio_just_past_the_bound_is_listed():
    ratios = {f"{cell}_ratio": 1.0 for cell in compare.CELLS}
    ratios["buf_2_ratio"] = 1.0001
    found = compare.over_bound(_delay_with(ratios), {cell: 1.0 for cell in compare.CELLS})
    assert [(cell, corner) for cell, corner, _, _ in found] == [("buf_2", "tt"), ("buf_2", "ss")]


@pytest.mark.parametrize("slow", ["inv_1", "nor3_1"])
def test_over_bound_in_either_order(slow):
    ratios = {f"{cell}_ratio": 0.9 for cell in compare.CELLS}
    ratios[f"{slow}_ratio"] = 1.2
    found = compare.over_bound(_delay_with(ratios), {cell: 1.0 for cell in compare.CELLS})
    assert {cell for cell, _, _, _ in found} == {slow}


def test_over_bound_missing_ratio_fails():
    ratios = {f"{cell}_ratio": 0.9 for cell in compare.CELLS}
    del ratios["nand2_1_ratio"]
    with pytest.raises(compare.CompareError, match="nand2_1_ratio"):
        compare.over_bound(_delay_with(ratios), {cell: 1.0 for cell in compare.CELLS})


def test_tie_rows_give_levels_and_area():
    tie = {"tt": {"conb_1_high_frac": 0.97, "conb_1_kit_high_frac": 0.99,
                  "conb_1_low_frac": 0.01, "conb_1_kit_low_frac": 0.02}}
    table = compare.tie_rows({"conb_1": (3.75, 3.75)}, tie, corners=("tt",))
    assert [(row[1], row[3], row[4]) for row in table] == [
        ("area", 3.75, 3.75), ("HI under 10 uA, tt", 0.97, 0.99), ("LO under 10 uA, tt", 0.01, 0.02)]


def test_tie_rows_missing_level_fails():
    tie = {"tt": {"conb_1_high_frac": 0.97, "conb_1_kit_high_frac": 0.99,
                  "conb_1_low_frac": 0.01}}
    with pytest.raises(compare.CompareError, match="conb_1_kit_low_frac"):
        compare.tie_rows({"conb_1": (3.75, 3.75)}, tie, corners=("tt",))
