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
VDD = {"tt": 1.8, "ss": 1.6}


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
# Per-arc worst
# ------------------------------------------------------------------------------

DELAY_ARCS = [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
DRIVEN_ARCS = [(pin, point, edge) for pin in "AB" for point in compare.POINTS
               for edge in compare.EDGES]


@pytest.mark.parametrize("slow", DELAY_ARCS + DRIVEN_ARCS[::3], ids=compare.arc_text)
def test_worst_arc_over_pins_edges_and_points(slow):
    keys = DELAY_ARCS if len(slow) == 2 else DRIVEN_ARCS
    kit = {arc: 1e-10 * (1 + index) for index, arc in enumerate(keys)}
    ours = {arc: 0.9 * delay for arc, delay in kit.items()}
    ours[slow] = 1.3 * kit[slow]
    share, arc = compare.worst_arc(ours, kit, "nand2_1")
    assert arc == slow and share == pytest.approx(1.3)


@pytest.mark.parametrize("ratios, worst", [((1.2, 1.1), ("A", "rise")),
                                           ((1.1, 1.2), ("A", "fall"))])
def test_worst_arc_in_both_orders(ratios, worst):
    kit = {("A", "rise"): 1e-10, ("A", "fall"): 2e-10}
    ours = {arc: share * kit[arc] for arc, share in zip(kit, ratios)}
    assert compare.worst_arc(ours, kit, "inv_1") == (pytest.approx(1.2), worst)


def test_worst_arc_is_not_the_slowest_arc():
    # inv_2: the twin's slowest arc is its rise, but our fall is what loses
    kit = {("A", "rise"): 73.5e-12, ("A", "fall"): 42.1e-12}
    ours = {("A", "rise"): 70.9e-12, ("A", "fall"): 52.4e-12}
    share, arc = compare.worst_arc(ours, kit, "inv_2")
    assert arc == ("A", "fall") and share == pytest.approx(52.4 / 42.1)
    assert max(ours.values()) / max(kit.values()) < 1.0


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_arc_of_one_cell_only_fails(side):
    arcs = {"ours": {("A", "fo4", "rise"): 1e-10, ("A", "fo4", "fall"): 1e-10},
            "kit": {("A", "fo4", "rise"): 1e-10, ("A", "fo4", "fall"): 1e-10}}
    arcs[side][("A", "load", "rise")] = 1e-10
    with pytest.raises(CompareError, match="arcs differ.*A load rise"):
        compare.worst_arc(arcs["ours"], arcs["kit"], "inv_1")


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("value", [0.0, -1e-11, float("nan"), None])
def test_worst_arc_zero_negative_or_garbled_delay_fails(side, value):
    arcs = {"ours": {("A", "rise"): 1e-10, ("A", "fall"): 1e-10},
            "kit": {("A", "rise"): 1e-10, ("A", "fall"): 1e-10}}
    arcs[side][("A", "fall")] = value
    with pytest.raises(CompareError, match="delay of arc A fall"):
        compare.worst_arc(arcs["ours"], arcs["kit"], "inv_1")


def test_worst_arc_without_arcs_fails():
    with pytest.raises(CompareError, match="no arcs"):
        compare.worst_arc({}, {}, "conb_1")


def test_arcs_read_from_the_driven_bench():
    driven = _case("compare_driven_tt.txt")
    found = compare.arcs(driven, "nand2_1_kit", ["A", "B"], "driven", compare.POINTS)
    assert len(found) == 8
    assert found["B", "load", "rise"] == pytest.approx(1.882398e-10)
    assert found["A", "fo4", "fall"] == driven["nand2_1_kit_a_fo4_fall"]


# ------------------------------------------------------------------------------
# Per-arc worst printed by the benches
# ------------------------------------------------------------------------------

PINS = {"inv_1": ["A"], "inv_2": ["A"], "buf_2": ["A"], "nand2_1": ["A", "B"],
        "nor2_1": ["A", "B"], "nor3_1": ["A", "B", "C"]}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_printed_worst_arcs_agree_with_their_arcs(corner):
    delay = _case(f"compare_delay_arcs_{corner}.txt")
    driven = _case(f"compare_driven_{corner}.txt")
    assert compare.check_reduction(delay, PINS, corner) == []
    assert compare.check_worst_arc(delay, PINS, corner, "delay") == []
    assert compare.check_worst_arc(driven, PINS, corner, "driven") == []


def test_printed_arc_ratio_taken_from_the_worst_arcs_is_caught():
    delay = dict(_case("compare_delay_arcs_tt.txt"))
    delay["inv_2_arc_ratio"] = delay["inv_2_ratio"]
    problems = compare.check_worst_arc(delay, PINS, "tt", "delay")
    assert len(problems) == 1 and "inv_2_arc_ratio" in problems[0]
    assert "(A fall)" in problems[0]


def test_printed_driven_ratio_of_one_point_is_caught():
    kit = {("A", "fo4", "rise"): 1e-10, ("A", "fo4", "fall"): 1e-10,
           ("A", "load", "rise"): 1e-10, ("A", "load", "fall"): 1e-10}
    driven = {compare.arc_name("inv_1_kit", arc): delay for arc, delay in kit.items()}
    driven.update({compare.arc_name("inv_1", arc): 0.9e-10 for arc in kit})
    driven["inv_1_a_load_fall"] = 1.1e-10
    driven["inv_1_ratio"] = 1.1
    assert compare.check_worst_arc(driven, {"inv_1": ["A"]}, "tt", "driven") == []
    driven["inv_1_ratio"] = 0.9
    problems = compare.check_worst_arc(driven, {"inv_1": ["A"]}, "tt", "driven")
    assert len(problems) == 1 and "A load fall" in problems[0]


@pytest.mark.parametrize("case, line", [
    ("compare_delay_arcs_tt.txt", "inv_2_a_fall "),
    ("compare_delay_arcs_tt.txt", "nor3_1_kit_c_rise "),
    ("compare_delay_arcs_tt.txt", "inv_2_arc_ratio "),
    ("compare_driven_tt.txt", "nand2_1_b_load_rise "),
    ("compare_driven_tt.txt", "inv_1_kit_a_fo4_fall"),
    ("compare_driven_tt.txt", "buf_2_ratio "),
])
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_missing_or_garbled_arc_line_fails(case, line, fault):
    bench = "delay" if "delay" in case else "driven"
    lines = (CASES / case).read_text().splitlines()
    index = next(number for number, text in enumerate(lines) if text.startswith(line))
    if fault == "missing":
        del lines[index]
    else:
        name, rest = lines[index].split("=", 1)
        lines[index] = f"{name}=  failed" + (" targ=  4.1e-10" if "targ=" in rest else "")
    table = compare.figures("\n".join(lines), case)
    with pytest.raises(CompareError, match=line.strip()):
        compare.check_worst_arc(table, PINS, "tt", bench)


def test_arc_missing_from_the_log_is_found_from_the_cell_pins():
    text = (CASES / "compare_driven_tt.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("nor3_1_c_fo4"))
    driven = compare.figures(text, "driven")
    with pytest.raises(CompareError, match="no figure nor3_1_c_fo4_rise"):
        compare.worst_of(driven, "nor3_1", compare.inputs("nor3_1"), "driven", compare.POINTS)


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
# Capacitor fixture of the driven bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cap_fixture_agrees(corner):
    cap = _case(f"compare_driven_cap_{corner}.txt")
    assert compare.check_cap_fixture(cap, VDD[corner], corner) == []


@pytest.mark.parametrize("edge", ["qrise", "qfall"])
@pytest.mark.parametrize("scale, agrees", [(1.0199, True), (1.0201, False),
                                           (0.9801, True), (0.9799, False)])
def test_cap_fixture_limit(edge, scale, agrees):
    cap = {"cap_qrise_fc": 9.0, "cap_qfall_fc": 9.0}
    cap[f"cap_{edge}_fc"] = 5.0 * 1.8 * scale
    problems = compare.check_cap_fixture(cap, 1.8, "tt")
    assert (problems == []) == agrees
    assert all(f"cap_{edge}_fc" in problem for problem in problems)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_cap_fixture_catches_factor_two(factor):
    cap = {"cap_qrise_fc": 9.0 * factor, "cap_qfall_fc": 9.0 * factor}
    assert len(compare.check_cap_fixture(cap, 1.8, "tt")) == 2


def test_cap_fixture_catches_the_other_corner_supply():
    cap = _case("compare_driven_cap_ss.txt")
    assert len(compare.check_cap_fixture(cap, 1.8, "ss")) == 2


def test_cap_fixture_missing_or_garbled_figure_fails():
    text = (CASES / "compare_driven_cap_tt.txt").read_text()
    with pytest.raises(CompareError, match="no figure cap_qfall_fc"):
        compare.check_cap_fixture(compare.figures(text.replace("cap_qfall_fc", "cap_other"), "cap"),
                                  1.8, "tt")
    garbled = text.replace("cap_qrise_fc = 9.0360000000e+00", "cap_qrise_fc = 9.036 fC")
    with pytest.raises(CompareError, match="cannot read 'cap_qrise_fc"):
        compare.check_cap_fixture(compare.figures(garbled, "cap"), 1.8, "tt")


# ------------------------------------------------------------------------------
# Input capacitance against the Liberty
# ------------------------------------------------------------------------------

LIBERTY = CASES / "compare_cells_tt.lib"


def test_liberty_capacitance_read_in_ff():
    assert compare.liberty_capacitance(LIBERTY) == pytest.approx(3.0186379)
    assert compare.liberty_capacitance(LIBERTY, "prelix__inv_2") == pytest.approx(4.5206134)


def test_liberty_capacitance_in_ff_units(tmp_path):
    path = tmp_path / "ff.lib"
    path.write_text(LIBERTY.read_text().replace('(1.0000000000, "pf")', '(1, "ff")')
                    .replace("0.0030186379", "3.0186379"))
    assert compare.liberty_capacitance(path) == pytest.approx(3.0186379)


@pytest.mark.parametrize("old, new, message", [
    ('    capacitive_load_unit (1.0000000000, "pf");\n', "", "no capacitive_load_unit"),
    ('(1.0000000000, "pf")', '(1.0000000000, "nf")', "capacitive_load_unit in 'nf'"),
    ("capacitance : 0.0030186379;", "capacitance : none;", "cannot read the capacitance"),
    ("capacitance : 0.0030186379;", "capacitance : -0.003;", "capacitance of prelix__inv_1"),
    ('cell ("prelix__inv_1")', 'cell ("prelix__inv_3")', "0 groups cell"),
    ("}\n}\n", "}\n", "file ends early"),
])
def test_liberty_capacitance_missing_or_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "cells.lib"
    text = LIBERTY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(CompareError, match=message):
        compare.liberty_capacitance(path)


def test_liberty_capacitance_without_the_attribute_or_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no attribute capacitance"):
        compare.liberty_capacitance(LIBERTY, "prelix__nocap_1")
    with pytest.raises(CompareError, match="cannot read"):
        compare.liberty_capacitance(tmp_path / "none.lib")


def test_input_capacitance_agrees_with_the_liberty():
    driven = _case("compare_driven_tt.txt")
    library = compare.liberty_capacitance(LIBERTY)
    assert compare.check_capacitance(driven, library, 1.8, "tt") == []


def _charges(rise, fall, name="inv_1"):
    return {f"{name}_a_qrise_fc": rise, f"{name}_a_qfall_fc": fall}


@pytest.mark.parametrize("scale, agrees", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_input_capacitance_limit(scale, agrees):
    driven = _charges(5.4, 5.4)
    problems = compare.check_capacitance(driven, 3.0 / scale, 1.8, "tt")
    assert (problems == []) == agrees


@pytest.mark.parametrize("library", [1.5, 6.0])
def test_input_capacitance_catches_factor_two(library):
    assert compare.check_capacitance(_charges(5.4, 5.4), library, 1.8, "tt")


def test_input_capacitance_takes_both_edges():
    # 3.3 fF on the rise and 2.7 fF on the fall: either edge alone is 10% off
    driven = _charges(3.3 * 1.8, 2.7 * 1.8)
    assert compare.check_capacitance(driven, 3.0, 1.8, "tt") == []
    assert compare.check_capacitance(driven, 3.3, 1.8, "tt")
    assert compare.check_capacitance(driven, 2.7, 1.8, "tt")


def test_input_capacitance_divides_by_the_corner_supply():
    driven = _case("compare_driven_ss.txt")
    assert compare.check_capacitance(driven, 2.9293, 1.6, "ss") == []
    assert compare.check_capacitance(driven, 2.9293, 1.8, "ss")


@pytest.mark.parametrize("rise, fall", [(5.4, -5.4), (-5.4, 5.4), (5.4, 0.0)])
def test_input_charge_not_above_zero_fails(rise, fall):
    with pytest.raises(CompareError, match="not above zero"):
        compare.check_capacitance(_charges(rise, fall), 3.0, 1.8, "tt")


def test_input_charge_missing_fails():
    with pytest.raises(CompareError, match="no figure inv_1_a_qfall_fc"):
        compare.check_capacitance({"inv_1_a_qrise_fc": 5.4}, 3.0, 1.8, "tt")


# ------------------------------------------------------------------------------
# Energy per cycle against the second deck
# ------------------------------------------------------------------------------

def _cycle(qrise=5.47, qfall=5.40, rise_fj=8.17, fall_fj=-1.23):
    energy, driven = {}, {}
    for name in ("inv_1", "inv_1_kit"):
        energy[f"{name}_rise_fj"] = rise_fj
        energy[f"{name}_fall_fj"] = fall_fj
        driven.update(_charges(qrise, qfall, name))
    return energy, driven


def _second(value):
    return {"check_inv_1_cycle_fj": value, "check_inv_1_kit_cycle_fj": value}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cycle_energy_agrees(corner):
    energy = _case(f"compare_internal_{corner}.txt")
    driven = _case(f"compare_driven_{corner}.txt")
    second = _case(f"compare_energy_check_{corner}.txt")
    assert compare.check_cycle(energy, driven, second, VDD[corner], corner) == []


def test_cycle_energy_sums_both_edges_and_the_input():
    energy, driven = _cycle()
    value = compare.cycle_energy(energy, driven, "inv_1", 1.8, "tt")
    assert value == pytest.approx(8.17 - 1.23 + 1.8 * 5.47)


@pytest.mark.parametrize("scale, agrees", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_cycle_energy_limit(scale, agrees):
    energy, driven = _cycle()
    reference = (8.17 - 1.23 + 1.8 * 5.47) / scale
    problems = compare.check_cycle(energy, driven, _second(reference), 1.8, "tt")
    assert (problems == []) == agrees


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_cycle_energy_catches_factor_two(factor):
    energy, driven = _cycle()
    reference = factor * (8.17 - 1.23 + 1.8 * 5.47)
    assert len(compare.check_cycle(energy, driven, _second(reference), 1.8, "tt")) == 2


def test_cycle_energy_catches_the_falling_input_charge():
    # the deck takes the input's rising edge; the fall's charge is 0.9 fC less
    energy, driven = _cycle(qrise=5.9, qfall=5.0)
    assert compare.check_cycle(energy, driven, _second(6.94 + 1.8 * 5.9), 1.8, "tt") == []
    problems = compare.check_cycle(energy, driven, _second(6.94 + 1.8 * 5.0), 1.8, "tt")
    assert len(problems) == 2


def test_cycle_energy_catches_one_edge_only():
    energy, driven = _cycle()
    problems = compare.check_cycle(energy, driven, _second(8.17 + 1.8 * 5.47), 1.8, "tt")
    assert len(problems) == 2


def test_cycle_energy_missing_figure_fails():
    energy, driven = _cycle()
    second = _second(16.8)
    del second["check_inv_1_kit_cycle_fj"]
    with pytest.raises(CompareError, match="no figure check_inv_1_kit_cycle_fj"):
        compare.check_cycle(energy, driven, second, 1.8, "tt")
    del energy["inv_1_fall_fj"]
    with pytest.raises(CompareError, match="internal at tt: no figure inv_1_fall_fj"):
        compare.check_cycle(energy, driven, _second(16.8), 1.8, "tt")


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

AREAS = {"inv_1": (2.8152, 3.7536), "inv_2": (4.692, 3.7536), "buf_2": (4.692, 5.0048),
         "nand2_1": (2.8152, 3.7536), "nor2_1": (2.8152, 3.7536), "nor3_1": (4.692, 5.0048)}


def _logs():
    return ({corner: _case(f"compare_delay_arcs_{corner}.txt") for corner in VDD},
            {corner: _case(f"compare_driven_{corner}.txt") for corner in VDD},
            {corner: _case(f"compare_internal_{corner}.txt") for corner in VDD})


def _table_inputs():
    area = {"inv_1": (2.8152, 3.7536)}
    delay = {corner: {"inv_1_ps": 100.0, "inv_1_kit_ps": 125.0,
                      "inv_1_a_rise": 100e-12, "inv_1_a_fall": 60e-12,
                      "inv_1_kit_a_rise": 125e-12, "inv_1_kit_a_fall": 50e-12}
             for corner in VDD}
    driven = {}
    for corner in VDD:
        driven[corner] = {compare.arc_name(name, ("A", point, edge)): 150e-12
                          for name in ("inv_1", "inv_1_kit") for point in compare.POINTS
                          for edge in compare.EDGES}
        driven[corner]["inv_1_a_load_fall"] = 180e-12
        driven[corner].update(_charges(5.6, 5.2))
        driven[corner].update(_charges(4.2, 4.0, "inv_1_kit"))
    energy = {corner: {"inv_1_rise_fj": 8.0, "inv_1_kit_rise_fj": 4.0,
                       "inv_1_fall_fj": -1.5, "inv_1_kit_fall_fj": -0.5}
              for corner in VDD}
    return area, delay, driven, energy, VDD


def test_rows_give_ours_over_the_kit():
    table = compare.rows(*_table_inputs(), cells=("inv_1",))
    assert [row[1] for row in table] == [
        "area", "worst delay, tt", "worst arc A fall, tt", "driven A load fall, tt",
        "worst delay, ss", "worst arc A fall, ss", "driven A load fall, ss",
        "input capacitance A, tt", "input capacitance A, ss",
        "energy per cycle, tt", "energy per cycle, ss"]
    assert table[0][5] == pytest.approx(0.75)
    assert table[1][3:] == (100.0, 125.0, pytest.approx(0.8))
    assert table[2][3:] == (pytest.approx(60.0), pytest.approx(50.0), pytest.approx(1.2))
    assert table[3][3:] == (pytest.approx(180.0), pytest.approx(150.0), pytest.approx(1.2))
    assert table[7][2:] == ("fF", pytest.approx(3.0), pytest.approx(4.1 / 1.8),
                            pytest.approx(5.4 / 4.1))
    assert table[8][3] == pytest.approx(5.4 / 1.6)
    assert table[9][2:] == ("fJ", pytest.approx(6.5 + 1.8 * 5.6), pytest.approx(3.5 + 1.8 * 4.2),
                            pytest.approx((6.5 + 1.8 * 5.6) / (3.5 + 1.8 * 4.2)))
    assert table[10][3] == pytest.approx(6.5 + 1.6 * 5.6)
    assert not any("per rise" in row[1] or "per fall" in row[1] for row in table)


def test_rows_from_bench_logs():
    delay, driven, energy = _logs()
    table = compare.rows(AREAS, delay, driven, energy, VDD)
    counts = {cell: sum(row[0] == cell for row in table) for cell in compare.CELLS}
    assert counts == {"inv_1": 11, "inv_2": 11, "buf_2": 11, "nand2_1": 13, "nor2_1": 13,
                      "nor3_1": 15}
    found = {(row[0], row[1]): row for row in table}
    inv_2 = found["inv_2", "worst arc A fall, tt"]
    assert inv_2[3:] == (pytest.approx(52.38417), pytest.approx(42.1394),
                         pytest.approx(delay["tt"]["inv_2_arc_ratio"], rel=1e-5))
    assert found["inv_2", "worst delay, tt"][5] < 1.0
    rise = driven["ss"]["nor3_1_b_qrise_fc"]
    fall = driven["ss"]["nor3_1_b_qfall_fc"]
    assert found["nor3_1", "input capacitance B, ss"][3] == pytest.approx((rise + fall) / 3.2)
    cycle = (energy["tt"]["buf_2_kit_rise_fj"] + energy["tt"]["buf_2_kit_fall_fj"]
             + 1.8 * driven["tt"]["buf_2_kit_a_qrise_fc"])
    assert found["buf_2", "energy per cycle, tt"][4] == pytest.approx(cycle)
    for cell in compare.CELLS:
        for corner in VDD:
            row = next(row for row in table if row[0] == cell
                       and row[1].startswith("driven ") and row[1].endswith(corner))
            assert row[5] == pytest.approx(driven[corner][f"{cell}_ratio"], rel=1e-5)


def test_rows_worst_arc_named_at_each_corner():
    delay, driven, energy = _logs()
    delay["ss"] = dict(delay["ss"])
    delay["ss"]["inv_2_a_rise"] = 2 * delay["ss"]["inv_2_kit_a_rise"]
    table = compare.rows(AREAS, delay, driven, energy, VDD, cells=("inv_2",))
    names = [row[1] for row in table if row[1].startswith("worst arc")]
    assert names == ["worst arc A fall, tt", "worst arc A rise, ss"]


@pytest.mark.parametrize("bench, name", [
    ("delay", "inv_1_kit_a_rise"), ("driven", "inv_1_a_fo4_fall"),
    ("driven", "inv_1_kit_a_qfall_fc"), ("driven", "inv_1_a_qrise_fc"),
    ("energy", "inv_1_kit_fall_fj")])
def test_rows_missing_figure_fails(bench, name):
    inputs = dict(zip(("area", "delay", "driven", "energy", "vdd"), _table_inputs()))
    del inputs[bench]["ss"][name]
    with pytest.raises(CompareError, match=f"at ss: no figure {name}"):
        compare.rows(*inputs.values(), cells=("inv_1",))


def test_rows_kit_zero_fails():
    area, delay, driven, energy, vdd = _table_inputs()
    delay["tt"]["inv_1_kit_ps"] = 0.0
    with pytest.raises(CompareError, match="zero"):
        compare.rows(area, delay, driven, energy, vdd, cells=("inv_1",))


def test_page_says_it_is_generated_and_names_its_run():
    table = compare.rows(*_table_inputs(), cells=("inv_1",))
    found = [("inv_1", "delay.inv_1_arc_ratio", "tt", 1.2, 1.0)]
    page = compare.rst(table, [TT, SS], "2026-12-20", pathlib.Path("doc/compare.rst"), found)
    lines = page.splitlines()
    assert "generated by prelix.compare" in lines[1]
    assert "1. Comparison with the Kit Twins" in lines
    assert "``python -m prelix.compare --out doc/compare.rst`` on 2026-12-20" in page
    assert "tt (process tt, 1.8 V, 25 C) and ss (process ss, 1.6 V, 100 C)" in " ".join(lines)
    assert "     - 0.80" in lines
    assert "     - worst arc A fall, tt (ps)" in lines
    assert "     - delay.inv_1_arc_ratio" in lines
    assert "per rise" not in page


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
FIGURES = [pattern.format(cell=cell) for cell in compare.CELLS for pattern in compare.BOUNDED]


def _results(value=0.9, changed=None):
    """Printed ratios of the delay and driven benches at both corners."""
    changed = changed or {}
    results = {"delay": {corner: {} for corner in VDD}, "driven": {corner: {} for corner in VDD}}
    for corner in VDD:
        for name in FIGURES:
            bench, printed = name.split(".", 1)
            results[bench][corner][printed] = changed.get(name, value)
    return results


def test_bounds_come_from_the_specification():
    bounds = compare.bounds(tomllib.loads(LIMITS.read_text()))
    assert bounds == {name: 1.0 for name in FIGURES}


@pytest.mark.parametrize("name", ["delay.inv_2_ratio", "delay.inv_2_arc_ratio",
                                  "driven.inv_2_ratio"])
def test_missing_bound_fails(name):
    limits = tomllib.loads(LIMITS.read_text())
    limits["spec"] = [row for row in limits["spec"] if row["figure"] != name]
    with pytest.raises(compare.CompareError, match=f"bounds {name}"):
        compare.bounds(limits)


def test_bound_without_max_fails():
    limits = tomllib.loads(LIMITS.read_text())
    for row in limits["spec"]:
        if row["figure"] == "driven.nor3_1_ratio":
            del row["max"]
    with pytest.raises(compare.CompareError, match="nor3_1_driven_delay has no max"):
        compare.bounds(limits)


@pytest.mark.parametrize("name", FIGURES[:3])
def test_ratio_just_past_the_bound_is_listed(name):
    found = compare.over_bound(_results(1.0, {name: 1.0001}),
                               {figure: 1.0 for figure in FIGURES})
    assert [(cell, figure, corner) for cell, figure, corner, _, _ in found] == [
        ("inv_1", name, "tt"), ("inv_1", name, "ss")]


@pytest.mark.parametrize("slow", ["delay.inv_1_arc_ratio", "driven.nor3_1_ratio"])
def test_over_bound_in_either_order(slow):
    found = compare.over_bound(_results(0.9, {slow: 1.2}),
                               {figure: 1.0 for figure in FIGURES})
    assert {figure for _, figure, _, _, _ in found} == {slow}


def test_arc_ratio_over_while_the_worst_arc_ratio_passes():
    delay, driven, _ = _logs()
    bounds = compare.bounds(tomllib.loads(LIMITS.read_text()))
    found = compare.over_bound({"delay": delay, "driven": driven}, bounds)
    listed = {(cell, figure, corner) for cell, figure, corner, _, _ in found}
    assert ("inv_2", "delay.inv_2_arc_ratio", "tt") in listed
    assert ("inv_2", "delay.inv_2_arc_ratio", "ss") in listed
    assert not any(figure == "delay.inv_2_ratio" for _, figure, _ in listed)
    assert not any(cell == "inv_1" and figure.startswith("delay.") for cell, figure, _ in listed)


@pytest.mark.parametrize("bench, name", [("delay", "nand2_1_arc_ratio"),
                                         ("driven", "nand2_1_ratio")])
def test_over_bound_missing_ratio_fails(bench, name):
    results = _results()
    del results[bench]["ss"][name]
    with pytest.raises(compare.CompareError, match=f"{bench} at ss: no figure {name}"):
        compare.over_bound(results, {figure: 1.0 for figure in FIGURES})


def test_over_bound_text_names_the_figure():
    text = compare.over_bound_text([("inv_2", "delay.inv_2_arc_ratio", "tt", 1.243, 1.0)])
    assert "delay.CELL_arc_ratio" in text.splitlines()[0]
    assert "inv_2    delay.inv_2_arc_ratio  tt  ratio 1.243, at most 1" in text
    assert compare.over_bound_text([]) == "Over the delay bounds: none"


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


# ------------------------------------------------------------------------------
# Logs of real runs
# ------------------------------------------------------------------------------

def _run(bench, corner):
    return _case(f"compare_run_{bench}_{corner}.txt")


@pytest.mark.parametrize("corner", sorted(VDD))
def test_real_run_reductions_agree(corner):
    pins = {cell: compare.inputs(cell) for cell in compare.CELLS}
    delay, driven = _run("delay", corner), _run("driven", corner)
    assert compare.check_reduction(delay, pins, corner) == []
    assert compare.check_worst_arc(delay, pins, corner, "delay") == []
    assert compare.check_worst_arc(driven, pins, corner, "driven") == []


@pytest.mark.parametrize("corner", sorted(VDD))
def test_real_run_second_simulations_agree(corner):
    driven = _run("driven", corner)
    assert compare.check_cap_fixture(_run("driven_cap", corner), VDD[corner], corner) == []
    assert compare.check_cycle(_run("internal", corner), driven, _run("energy_check", corner),
                               VDD[corner], corner) == []


def test_real_run_inv_2_passes_worst_arc_and_fails_per_arc():
    results = {bench: {corner: _run(bench, corner) for corner in VDD}
               for bench in ("delay", "driven")}
    limits = tomllib.loads((ROOT / "signoff" / "prelix.limits.toml").read_text())
    listed = {(cell, name, corner) for cell, name, corner, _, _ in
              compare.over_bound(results, compare.bounds(limits), corners=tuple(VDD))}
    for corner in VDD:
        assert ("inv_2", "delay.inv_2_arc_ratio", corner) in listed
        assert ("inv_2", "delay.inv_2_ratio", corner) not in listed
        assert ("inv_1", "delay.inv_1_arc_ratio", corner) not in listed


# ------------------------------------------------------------------------------
# One run's exit code
# ------------------------------------------------------------------------------

def _fake_signoff(tmp_path, code):
    """A signoff that leaves one run.log and exits CODE."""
    script = tmp_path / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\nout=\"$(echo \"$@\" | sed 's/.*--out //; s/ .*//')\"\n"
                      "mkdir -p \"$out/spec/drive/tt\"\n"
                      "echo 'figure = 1.5' > \"$out/spec/drive/tt/run.log\"\n"
                      f"exit {code}\n")
    script.chmod(0o755)
    return script.parent


@pytest.mark.parametrize("code, missed_rows, passes", [
    (0, True, True), (1, True, True), (0, False, True), (1, False, False), (2, True, False)])
def test_run_takes_an_exit_of_one_only_where_missed_rows_are_allowed(tmp_path, monkeypatch,
                                                                     code, missed_rows, passes):
    monkeypatch.setenv("PATH", f"{_fake_signoff(tmp_path, code)}:{os.environ['PATH']}")
    run = compare.Run("signoff/checks.toml", "drive", "tt", runs=tmp_path / "runs",
                      missed_rows=missed_rows)
    if passes:
        assert run.execute() == {"figure": 1.5}
        assert run.log == run.folder / "spec" / "drive" / "tt" / "run.log"
    else:
        with pytest.raises(compare.CompareError, match="signoff sim failed"):
            run.execute()
