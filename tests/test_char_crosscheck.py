# ------------------------------------------------------------------------------
# test_char_crosscheck.py     Comparison of the record with a lone-cell deck
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from prelix.char import CharError
from prelix.char import crosscheck
from prelix.char import record as record_module

CASES = pathlib.Path(__file__).parent / "cases"

# values printed in the canned log, in ns
LOGGED = {"cell_rise": 0.1067211, "cell_fall": 0.05172546,
          "rise_transition": 0.1082187, "fall_transition": 0.03911564}


def inverter(scale=1.0, sides=1):
    row, column = record_module.grid_index(0.05, 0.01)
    arc = {"related": "A", "pin": "Y", "sense": "negative_unate",
           "side_states": [{}] * sides}
    for name in record_module.TABLES:
        table = [[0.5] * 5 for _ in range(5)]
        table[row][column] = LOGGED.get(name, 0.001) * scale
        arc[name] = table
    return {"cell": "prelix__inv_1", "arcs": [arc]}


def measured():
    return crosscheck.parse_measures((CASES / "char_crosscheck_inv_1.txt").read_text())


def test_canned_log_read():
    values = measured()
    assert values["a_y_cell_fall_s0"] == pytest.approx(5.172546e-11)
    assert values["a_y_rise_transition_s0"] == pytest.approx(1.082187e-10)


def test_failed_measure_raises():
    with pytest.raises(CharError, match="out of interval"):
        crosscheck.parse_measures((CASES / "char_crosscheck_failed.txt").read_text())


def test_record_that_agrees_passes():
    rows, agree = crosscheck.compare(crosscheck.expected(inverter(), 0.05, 0.01), measured())
    assert agree
    assert len(rows) == 4


def test_record_just_inside_tolerance_passes():
    rows, agree = crosscheck.compare(crosscheck.expected(inverter(1.0199), 0.05, 0.01),
                                     measured())
    assert agree


@pytest.mark.parametrize("scale", [1.0201, 0.9799])
def test_record_just_past_tolerance_fails(scale):
    rows, agree = crosscheck.compare(crosscheck.expected(inverter(scale), 0.05, 0.01),
                                     measured())
    assert not agree


def test_missing_measure_fails():
    values = measured()
    del values["a_y_fall_transition_s0"]
    rows, agree = crosscheck.compare(crosscheck.expected(inverter(), 0.05, 0.01), values)
    assert not agree
    assert ("A->Y fall_transition", LOGGED["fall_transition"], None, None) in rows


def test_nothing_to_compare_fails():
    rows, agree = crosscheck.compare({}, measured())
    assert not agree


@pytest.mark.parametrize("order", [(0.9, 1.0), (1.0, 0.9)])
def test_slowest_side_state_compared(order):
    values = {f"a_y_{name}_s{side}": value * 1e-9 * order[side]
              for name, value in LOGGED.items() for side in (0, 1)}
    rows, agree = crosscheck.compare(crosscheck.expected(inverter(sides=2), 0.05, 0.01),
                                     values)
    assert agree


def test_off_grid_point_fails():
    with pytest.raises(CharError, match="not a grid point"):
        crosscheck.expected(inverter(), 0.06, 0.01)


def test_command_without_record_fails(tmp_path):
    root = pathlib.Path(__file__).parent.parent
    env = dict(os.environ, PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "prelix.char.crosscheck",
                             "--records", str(tmp_path), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, cwd=root, env=env)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
