# ------------------------------------------------------------------------------
# test_char_record.py     Worst-case reduction and record checks
# ------------------------------------------------------------------------------

import copy
import json
import math

import pytest

from prelix.char import CharError
from prelix.char import record as record_module
from prelix.char.record import RecordError, validate, worst, worst_arc


def table(value):
    return [[value] * 5 for _ in range(5)]


def arc(related="A", delay=0.1):
    return {"related": related, "pin": "Y", "sense": "negative_unate",
            "side_states": [{"B": 1}] if related == "A" else [{"A": 1}],
            "cell_rise": table(delay), "cell_fall": table(delay),
            "rise_transition": table(0.05), "fall_transition": table(0.04),
            "rise_energy_pj": table(0.002), "fall_energy_pj": table(-0.0001)}


def nand2():
    return {
        "cell": "prelix__nand2_1", "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25,
        "netlist": "build/extracted/prelix__nand2_1.spice",
        "slews_ns": list(record_module.SLEWS_NS), "loads_pf": list(record_module.LOADS_PF),
        "inputs": {"A": {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.002},
                   "B": {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.002}},
        "outputs": {"Y": "!(A&B)"},
        "arcs": [arc("A"), arc("B")],
        "leakage": [{"when": when, "value_nw": 0.01}
                    for when in ("!A&!B", "!A&B", "A&!B", "A&B")],
        "cell_leakage_nw": 0.01,
    }


# ------------------------------------------------------------------------------
# Worst over side states
# ------------------------------------------------------------------------------

def test_worst_over_side_states_either_order():
    slow, fast = table(0.2), table(0.1)
    fast[4][4] = 0.9
    for order in ([slow, fast], [fast, slow]):
        reduced = worst(order)
        assert reduced[0][0] == 0.2
        assert reduced[4][4] == 0.9


def test_worst_keeps_negative_energy_when_all_negative():
    assert worst([table(-0.003), table(-0.001)])[2][2] == -0.001


def test_worst_of_nothing_fails():
    with pytest.raises(CharError, match="nothing to reduce"):
        worst([])


def test_worst_of_short_table_fails():
    with pytest.raises(RecordError, match="rows"):
        worst([table(0.1), table(0.1)[:4]])


# ------------------------------------------------------------------------------
# Worst arc
# ------------------------------------------------------------------------------

def test_worst_arc_either_order():
    slow, fast = arc("A", 0.3), arc("B", 0.2)
    for arcs in ([slow, fast], [fast, slow]):
        delay, related, pin, name = worst_arc(arcs)
        assert (delay, related, pin) == (0.3, "A", "Y")


def test_worst_arc_either_edge():
    rising = arc("A", 0.1)
    rising["cell_rise"][1][2] = 0.4
    falling = arc("B", 0.1)
    falling["cell_fall"][1][2] = 0.35
    for arcs in ([rising, falling], [falling, rising]):
        assert worst_arc(arcs)[1:] == ("A", "Y", "cell_rise")


def test_worst_arc_reads_bench_point_only():
    other = arc("B", 0.1)
    other["cell_rise"][0][0] = 5.0
    assert worst_arc([arc("A", 0.2), other])[1] == "A"


def test_worst_arc_off_grid_fails():
    with pytest.raises(CharError, match="not a grid point"):
        worst_arc([arc()], slew_ns=0.06)


def test_worst_arc_without_arcs_fails():
    with pytest.raises(CharError, match="no arcs"):
        worst_arc([])


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def test_sound_record_passes():
    validate(nand2())


@pytest.mark.parametrize("key", record_module.TOP_KEYS)
def test_missing_key_fails(key):
    record = nand2()
    del record[key]
    with pytest.raises(RecordError, match=f"missing {key}"):
        validate(record)


def test_missing_arc_table_fails():
    record = nand2()
    del record["arcs"][1]["fall_energy_pj"]
    with pytest.raises(RecordError, match="missing fall_energy_pj"):
        validate(record)


def test_wrong_table_shape_fails():
    record = nand2()
    record["arcs"][0]["cell_rise"][2] = [0.1] * 4
    with pytest.raises(RecordError, match="5 values a row"):
        validate(record)


def test_nan_fails():
    record = nand2()
    record["arcs"][0]["rise_transition"][3][1] = math.nan
    with pytest.raises(RecordError, match="not a finite number"):
        validate(record)


def test_negative_transition_fails():
    record = nand2()
    record["arcs"][0]["fall_transition"][0][0] = -0.001
    with pytest.raises(RecordError, match="negative value"):
        validate(record)


def test_zero_transition_fails():
    record = nand2()
    record["arcs"][0]["fall_transition"][0][0] = 0.0
    with pytest.raises(RecordError, match="zero transition"):
        validate(record)


def test_negative_delay_within_half_ramp_passes():
    # slew 1.5 ns is a 2.5 ns ramp, so the bound is -1.25 ns
    record = nand2()
    record["arcs"][0]["cell_fall"][4][0] = -1.2499
    validate(record)


def test_negative_delay_before_input_edge_fails():
    record = nand2()
    record["arcs"][0]["cell_fall"][4][0] = -1.2501
    with pytest.raises(RecordError, match="earlier than the input edge"):
        validate(record)


def test_zero_capacitance_fails():
    record = nand2()
    record["inputs"]["B"]["fall_capacitance_pf"] = 0.0
    with pytest.raises(RecordError, match="not positive"):
        validate(record)


def test_leakage_state_missing_fails():
    record = nand2()
    record["leakage"].pop()
    with pytest.raises(RecordError, match="3 leakage states for 2 inputs"):
        validate(record)


def test_other_grid_fails():
    record = nand2()
    record["loads_pf"][4] = 0.1
    with pytest.raises(RecordError, match="grid"):
        validate(record)


def test_unknown_sense_fails():
    record = nand2()
    record["arcs"][0]["sense"] = "negative"
    with pytest.raises(RecordError, match="sense"):
        validate(record)


def test_round_trip(tmp_path):
    record = nand2()
    path = record_module.write(tmp_path / "tt" / "prelix__nand2_1.json", record)
    assert record_module.read(path) == record


def test_nan_in_file_fails(tmp_path):
    record = nand2()
    text = json.dumps(record).replace('"cell_leakage_nw": 0.01', '"cell_leakage_nw": NaN')
    path = tmp_path / "prelix__nand2_1.json"
    path.write_text(text)
    with pytest.raises(RecordError, match="not a finite number"):
        record_module.read(path)


def test_unsound_record_not_written(tmp_path):
    record = copy.deepcopy(nand2())
    record["arcs"][0]["rise_transition"] = []
    with pytest.raises(RecordError):
        record_module.write(tmp_path / "x.json", record)
    assert not (tmp_path / "x.json").exists()


# ------------------------------------------------------------------------------
# Checks shared with the Liberty reader
# ------------------------------------------------------------------------------

def test_check_takes_the_records_own_grid():
    record = nand2()
    record["loads_pf"][4] = 0.1
    record_module.check(record)
    with pytest.raises(RecordError, match="grid differs"):
        validate(record)


def test_zero_transition_passes_the_check_but_is_not_written():
    record = nand2()
    record["arcs"][1]["rise_transition"][2][2] = 0.0
    record_module.check(record)
    with pytest.raises(RecordError, match="zero transition"):
        validate(record)


@pytest.mark.parametrize("grid", [[0.05, 0.01, 0.15, 0.5, 1.5], [0.01, 0.01, 0.15, 0.5, 1.5]])
def test_grid_not_ascending_fails(grid):
    record = nand2()
    record["slews_ns"] = grid
    with pytest.raises(RecordError, match="not ascending"):
        record_module.check(record)


@pytest.mark.parametrize("path, value, message", [
    (("slews_ns", 1), "0.05", "not a number"),
    (("arcs", 0, "cell_fall", 2, 2), None, "not a number"),
    (("arcs", 0, "cell_rise", 0, 0), True, "not a number"),
    (("arcs", 1, "fall_energy_pj", 4, 4), math.inf, "not a finite number"),
    (("leakage", 2, "when"), 3, "not a string"),
    (("arcs", 0, "related"), "C", "no such arc"),
    (("arcs", 1, "side_states"), [], "side_states"),
])
def test_garbled_entry_fails(path, value, message):
    record = nand2()
    target = record
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(RecordError, match=message):
        record_module.check(record)


def test_missing_pin_table_fails():
    record = nand2()
    del record["inputs"]["A"]["rise_capacitance_pf"]
    with pytest.raises(RecordError, match="missing rise_capacitance_pf"):
        record_module.check(record)


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False),
                                            (0.9991, True), (0.9989, False)])
def test_cell_leakage_is_the_mean(factor, passes):
    record = nand2()
    record["leakage"][0]["value_nw"] = 0.02
    record["cell_leakage_nw"] = 0.0125 * factor
    if passes:
        validate(record)
    else:
        with pytest.raises(RecordError, match="not the mean"):
            validate(record)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        record_module.load(tmp_path / "prelix__nand2_1.json")
    path = tmp_path / "broken.json"
    path.write_text('{"cell": "prelix__nand2_1",')
    with pytest.raises(RecordError, match="cannot read"):
        record_module.load(path)
