# ------------------------------------------------------------------------------
# test_char_wave.py     Waveform files, crossings and integrals
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from prelix.char import CharError
from prelix.char.wave import crossing, integral, parse_wrdata, read_wrdata, value_at

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["v(y0)", "i(vin0)", "i(vsup0)"]


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_good_wrdata_read():
    waves = read_wrdata(CASES / "char_wrdata_good.txt", expected=NAMES)
    assert waves.scale[-1] == pytest.approx(4e-10)
    assert waves["v(y0)"][2] == pytest.approx(1.2)
    assert waves["i(vsup0)"][2] == pytest.approx(-5e-5)


def test_empty_wrdata_fails():
    with pytest.raises(CharError, match="empty ngspice output"):
        read_wrdata(CASES / "char_wrdata_empty.txt", expected=NAMES)


def test_cut_short_wrdata_fails():
    with pytest.raises(CharError, match="line 4 has 3 fields"):
        read_wrdata(CASES / "char_wrdata_garbled.txt", expected=NAMES)


def test_wrdata_with_a_bad_number_fails():
    with pytest.raises(CharError, match="not a number"):
        read_wrdata(CASES / "char_wrdata_not_numbers.txt", expected=NAMES)


def test_wrdata_without_rows_fails():
    with pytest.raises(CharError, match="0 data rows"):
        read_wrdata(CASES / "char_wrdata_header_only.txt", expected=NAMES)


def test_wrdata_missing_a_vector_fails():
    with pytest.raises(CharError, match=r"vectors missing: v\(y1\)"):
        read_wrdata(CASES / "char_wrdata_good.txt", expected=NAMES + ["v(y1)"])


def test_missing_wrdata_file_fails():
    with pytest.raises(CharError, match="cannot read"):
        read_wrdata(CASES / "char_wrdata_none.txt")


def test_wrdata_with_nan_fails():
    text = "time v(y0)\n0 1.8\n1e-10 nan\n"
    with pytest.raises(CharError, match="not finite"):
        parse_wrdata(text, expected=["v(y0)"])


def test_wrdata_with_time_going_back_fails():
    text = "time v(y0)\n0 1.8\n2e-10 1.0\n1e-10 0.5\n"
    with pytest.raises(CharError, match="not monotonic"):
        parse_wrdata(text, expected=["v(y0)"])


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

RAMP_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
RAMP = np.array([0.0, 0.0, 1.0, 1.0, 1.0])


def test_crossing_interpolated():
    assert crossing(RAMP_TIME, RAMP, 0.25, "rise", 0.0, 4.0) == pytest.approx(1.25)
    assert crossing(RAMP_TIME, 1 - RAMP, 0.75, "fall", 0.0, 4.0) == pytest.approx(1.25)


def test_crossing_just_inside_window():
    assert crossing(RAMP_TIME, RAMP, 0.5, "rise", 0.0, 1.5001) == pytest.approx(1.5)


def test_crossing_just_outside_window_fails():
    with pytest.raises(CharError, match="never reaches"):
        crossing(RAMP_TIME, RAMP, 0.5, "rise", 0.0, 1.4999)


def test_window_past_simulation_end_fails():
    with pytest.raises(CharError, match="outside the simulation"):
        crossing(RAMP_TIME, RAMP, 0.5, "rise", 0.0, 4.0001)


def test_window_before_simulation_start_fails():
    with pytest.raises(CharError, match="outside the simulation"):
        crossing(RAMP_TIME + 1.0, RAMP, 0.5, "rise", 0.9999, 4.0)


def test_waveform_that_never_crosses_fails():
    flat = np.full(5, 0.3)
    with pytest.raises(CharError, match="never reaches"):
        crossing(RAMP_TIME, flat, 0.5, "rise", 0.0, 4.0)


def test_waveform_already_past_level_fails():
    with pytest.raises(CharError, match="starts past"):
        crossing(RAMP_TIME, RAMP + 1.0, 0.5, "rise", 0.0, 4.0)


def test_crossing_in_wrong_direction_not_taken():
    with pytest.raises(CharError):
        crossing(RAMP_TIME, RAMP, 0.5, "fall", 0.0, 4.0)


def test_first_crossing_after_window_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.5, "rise", 0.0, 5.0) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, "rise", 2.0, 5.0) == pytest.approx(3.5)


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def test_integral_of_line_exact():
    time = np.array([0.0, 0.5, 2.0, 3.0])
    assert integral(time, 2 * time, 0.0, 3.0) == pytest.approx(9.0)


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert integral(time, np.ones(3), 0.25, 1.5) == pytest.approx(1.25)


def test_integral_outside_simulation_fails():
    with pytest.raises(CharError, match="outside the simulation"):
        integral(RAMP_TIME, RAMP, 0.0, 5.0)


def test_value_outside_simulation_fails():
    with pytest.raises(CharError, match="outside the simulation"):
        value_at(RAMP_TIME, RAMP, -1.0)
