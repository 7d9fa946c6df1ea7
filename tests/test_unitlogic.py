# ------------------------------------------------------------------------------
# test_unitlogic.py     Logic bench of the pre-stop unit and its measurement
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from prelix import tools, unitlogic
from prelix.char.wave import Waves

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PLANTED = CASES / "unitlogic_planted.txt"
UNIT = "prelix__prestop2_1"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
VDD = 1.8


# ------------------------------------------------------------------------------
# Synthetic waveforms: ideal levels of the bench, outputs from the definition
# ------------------------------------------------------------------------------

def _function(output, eqin, data):
    a, b = 2 * data["A1"] + data["A0"], 2 * data["B1"] + data["B0"]
    return int(bool(eqin) and {"GT": a > b, "LT": a < b, "EQOUT": a == b}[output])


def corners():
    """(time in ps, level) corners of every signal of a correct run."""
    sequence = unitlogic.cycles()
    found = {"PRE": [(0, 0)]}
    for index in range(len(sequence)):
        start = index * unitlogic.PERIOD
        rise, fall = start + unitlogic.PRE_RISE, start + unitlogic.PERIOD
        found["PRE"] += [(rise, 0), (rise + unitlogic.RAMP, 1),
                         (fall - unitlogic.RAMP, 1), (fall, 0)]
    for name in ("EQIN", *unitlogic.DATA):
        levels = [eqin if name == "EQIN" else data[name] for eqin, data in sequence]
        found[name] = unitlogic.pwl_points(levels)
    for output in unitlogic.OUTPUTS:
        points = [(0, 0)]
        for index, (eqin, data) in enumerate(sequence):
            if _function(output, eqin, data):
                start = index * unitlogic.PERIOD
                rise = start + unitlogic.PRE_RISE + unitlogic.RAMP
                fall = start + unitlogic.PERIOD
                points += [(rise + 40, 0), (rise + 120, 1), (fall, 1), (fall + 80, 0)]
        found[output] = points
    return found


def plant(points, time, volts, vdd=VDD):
    """POINTS with the level VOLTS (as a fraction of VDD) held 20 ps around TIME."""
    before = [point for point in points if point[0] < time - 30]
    after = [point for point in points if point[0] > time + 30]
    here = float(np.interp(time, *zip(*points)))
    return before + [(time - 30, here), (time - 20, volts / vdd), (time + 20, volts / vdd),
                     (time + 30, here)] + after


def waves_text(signals, vdd=VDD, stop=None):
    """wrdata text, as ngspice writes it with wr_singlescale and wr_vecnames."""
    stop = unitlogic.stop_ps() if stop is None else stop
    times = sorted({time for points in signals.values() for time, _ in points} | {0, stop})
    times = [time for time in times if time <= stop]
    names = [unitlogic.vector(name) for name in (*unitlogic.INPUTS, *unitlogic.OUTPUTS)]
    columns = [np.interp(times, *zip(*signals[name])) * vdd
               for name in (*unitlogic.INPUTS, *unitlogic.OUTPUTS)]
    lines = [" " + " ".join(f"{name:<17}" for name in ["time", *names])]
    for row, time in enumerate(times):
        values = [time * 1e-12] + [column[row] for column in columns]
        lines.append(" " + " ".join(f"{value: .9e}" for value in values))
    return "\n".join(lines) + "\n"


# planted samples of the committed case at 1.8 V: (output, cycle from 0, phase,
# volts, whether it is an error)
PLANTS = [
    ("GT", 1, "evaluation", 1.8, True),        # a00b01 EQIN 1: LT, not GT
    ("EQOUT", 6, "precharge", 1.7, True),      # precharge must read 0
    ("LT", 11, "evaluation", 0.9, True),       # between the bands
    ("EQOUT", 19, "evaluation", 0.179, False),  # EQIN low: just below 0.1 VDD reads 0
    ("GT", 4, "evaluation", 1.621, False),     # a01b00 EQIN 1: just above 0.9 VDD reads 1
    ("LT", 24, "precharge", 0.181, True),      # just above 0.1 VDD: between
    ("GT", 8, "evaluation", 1.619, True),      # a10b00 EQIN 1: just below 0.9 VDD
]


def planted_text():
    signals = corners()
    for output, cycle, phase, volts, _ in PLANTS:
        time = cycle * unitlogic.PERIOD + (unitlogic.EVALUATION_SAMPLE if phase == "evaluation"
                                           else unitlogic.PRECHARGE_SAMPLE)
        signals[output] = plant(signals[output], time, volts)
    return waves_text(signals)


# ------------------------------------------------------------------------------
# Running the post step
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    result = subprocess.run([sys.executable, "-m", "prelix.views.domino", "--out", str(folder)],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    return folder / f"{UNIT}.v"


def _post(folder, model=None, vdd="1.8", **changes):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt")
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    command = [sys.executable, "-m", "prelix.unitlogic", "--post"]
    if model is not None:
        command += ["--model", str(model)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)


def _figures(result):
    return [FIGURE.match(line).groups() for line in result.stdout.splitlines()
            if FIGURE.match(line)]


def _run_folder(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    if text is not None:
        (folder / unitlogic.WAVES).write_text(text)
    return folder


def _assert_fails(result):
    assert result.returncode != 0
    assert _figures(result) == []
    assert "prestop2_1_errors" not in result.stdout
    assert result.stderr.strip().startswith("prelix.unitlogic:")


# ------------------------------------------------------------------------------
# Levels and sampling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_level_bands(vdd):
    step = 1e-6
    assert unitlogic.level(0.9 * vdd + step, vdd) == 1
    assert unitlogic.level(0.9 * vdd - step, vdd) is None
    assert unitlogic.level(0.9 * vdd, vdd) is None
    assert unitlogic.level(0.1 * vdd - step, vdd) == 0
    assert unitlogic.level(0.1 * vdd + step, vdd) is None
    assert unitlogic.level(0.1 * vdd, vdd) is None
    assert unitlogic.level(vdd, vdd) == 1 and unitlogic.level(0.0, vdd) == 0
    assert unitlogic.level(0.5 * vdd, vdd) is None


def _waves(signals, vdd=VDD):
    text = waves_text(signals, vdd)
    lines = text.splitlines()
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return Waves([name.lower() for name in names], data)


@pytest.mark.parametrize("offset, wanted", [(-1, 1), (1, None)])
def test_sample_just_inside_and_outside_high_band(offset, wanted):
    # GT of cycle 5 (a01b00, EQIN 1) ramps up through 0.9 VDD at the evaluation sample
    signals = corners()
    sample = 4 * unitlogic.PERIOD + unitlogic.EVALUATION_SAMPLE
    crossing = sample + offset
    # from 0 at crossing - 90 ps to 1 at crossing + 10 ps: 0.9 VDD at the crossing
    signals["GT"] = ([point for point in signals["GT"] if point[0] < crossing - 200]
                     + [(crossing - 90, 0), (crossing + 10, 1)]
                     + [point for point in signals["GT"] if point[0] > crossing + 200])
    sampled = unitlogic.sample_levels(_waves(signals), VDD)
    values = {(cycle, phase): values for cycle, phase, values in sampled}
    volts, read = values[(4, "evaluation")]["GT"]
    assert read == wanted
    assert volts == pytest.approx(0.9 * VDD - offset * VDD / 100, abs=1e-3)


@pytest.mark.parametrize("offset, wanted", [(-1, 0), (1, None)])
def test_sample_just_inside_and_outside_low_band(offset, wanted):
    # LT of cycle 17 (EQIN low) falls through 0.1 VDD at the precharge sample
    signals = corners()
    sample = 16 * unitlogic.PERIOD + unitlogic.PRECHARGE_SAMPLE
    crossing = sample + offset
    signals["LT"] = ([point for point in signals["LT"] if point[0] < crossing - 200]
                     + [(crossing - 90, 1), (crossing + 10, 0)]
                     + [point for point in signals["LT"] if point[0] > crossing + 200])
    sampled = unitlogic.sample_levels(_waves(signals), VDD)
    values = {(cycle, phase): values for cycle, phase, values in sampled}
    assert values[(16, "precharge")]["LT"][1] == wanted


def test_samples_lie_near_the_end_of_each_phase():
    found = unitlogic.samples()
    assert len(found) == 64
    for cycle, phase, time in found:
        start = cycle * unitlogic.PERIOD
        if phase == "precharge":
            # after the data have settled, before PRE starts rising
            assert start + unitlogic.CHANGE + unitlogic.RAMP + 1000 < time
            assert time < start + unitlogic.PRE_RISE
            assert start + unitlogic.PRE_RISE - time <= 200
        else:
            assert start + unitlogic.PRE_RISE + unitlogic.RAMP + 1000 < time
            assert time < start + unitlogic.PERIOD - unitlogic.RAMP
            assert start + unitlogic.PERIOD - unitlogic.RAMP - time <= 200


# ------------------------------------------------------------------------------
# Counting errors
# ------------------------------------------------------------------------------

def test_planted_case_is_current():
    assert PLANTED.read_text() == planted_text(), "rebuild it with planted_text()"


def test_planted_case_counts_errors(tmp_path, model):
    folder = _run_folder(tmp_path, PLANTED.read_text())
    result = _post(folder, model)
    assert result.returncode == 0, result.stderr
    planted = sum(error for *_, error in PLANTS)
    assert _figures(result) == [("prestop2_1_errors", str(planted))]
    assert result.stdout.splitlines()[-1] == f"prestop2_1_errors = {planted}"
    lines = [line for line in result.stdout.splitlines() if line.startswith("prelix.unitlogic")]
    assert len(lines) == planted
    assert any("cycle 2 (a00b01 EQIN 1) evaluation: GT 1.800 V reads 1, the model gives 0"
               in line for line in lines)
    assert any("cycle 12 (a10b11 EQIN 1) evaluation: LT 0.900 V, between" in line
               for line in lines)


def test_correct_run_has_no_error(tmp_path, model):
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, model)
    assert result.returncode == 0, result.stderr
    assert _figures(result) == [("prestop2_1_errors", "0")]


def test_correct_run_at_another_supply(tmp_path, model):
    folder = _run_folder(tmp_path, waves_text(corners(), vdd=1.6))
    assert _figures(_post(folder, model, vdd="1.6")) == [("prestop2_1_errors", "0")]
    # read against 1.8 V, PRE high at 1.6 V lies between the bands: not this bench
    _assert_fails(_post(folder, model, vdd="1.8"))


def test_wrong_model_is_counted(tmp_path):
    # the case's GT is A >= B: every equal vector with EQIN high differs
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, CASES / "domino_models_unit_wrong.v")
    assert result.returncode == 0, result.stderr
    assert _figures(result) == [("prestop2_1_errors", "4")]


# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------

def _drop_column(text, name):
    lines = text.splitlines()
    position = lines[0].split().index(name)
    return "\n".join(" ".join(field for index, field in enumerate(line.split())
                              if index != position) for line in lines) + "\n"


def _stop_at(text, seconds):
    lines = text.splitlines()
    return "\n".join([lines[0]] + [line for line in lines[1:]
                                   if float(line.split()[0]) <= seconds]) + "\n"


@pytest.mark.parametrize("case", ["missing", "empty", "header only", "garbled", "ragged",
                                  "no GT", "no PRE", "short", "not this bench"])
def test_bad_waveforms_fail(tmp_path, model, case):
    good = waves_text(corners())
    text = {
        "missing": None,
        "empty": "",
        "header only": good.splitlines()[0] + "\n",
        "garbled": good.replace("1.800000000e+00", "1.8O0000000e+00", 1),
        "ragged": good + " 2.0e-07 1.8\n",
        "no GT": _drop_column(good, "v(out_gt)"),
        "no PRE": _drop_column(good, "v(pre)"),
        "short": _stop_at(good, 100e-9),
        "not this bench": good.replace("v(a1)", "v(xx)").replace("v(b1)", "v(a1)")
                              .replace("v(xx)", "v(b1)"),
    }[case]
    if case == "garbled":
        assert text != good
    result = _post(_run_folder(tmp_path, text), model)
    _assert_fails(result)


def test_ngspice_garbage_file_fails(tmp_path, model):
    result = _post(_run_folder(tmp_path, (CASES / "char_wrdata_garbled.txt").read_text()), model)
    _assert_fails(result)


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_unset_environment_fails(tmp_path, model, variable):
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, model, **{variable: None})
    _assert_fails(result)
    assert variable in result.stderr


def test_bad_supply_fails(tmp_path, model):
    folder = _run_folder(tmp_path, waves_text(corners()))
    _assert_fails(_post(folder, model, vdd="1.8V"))


def test_missing_iverilog_fails(tmp_path, model):
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, model, PATH=str(tmp_path))
    _assert_fails(result)
    assert "iverilog is not installed" in result.stderr


def test_failing_iverilog_fails(tmp_path, model):
    broken = tmp_path / "broken.v"
    broken.write_text(model.read_text().replace("endmodule", "", 1))
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, broken)
    _assert_fails(result)
    assert "iverilog failed" in result.stderr


def test_missing_model_fails(tmp_path):
    folder = _run_folder(tmp_path, waves_text(corners()))
    result = _post(folder, tmp_path / "absent.v")
    _assert_fails(result)
    assert "no unit model" in result.stderr


def test_default_model_is_read_from_the_project_root():
    assert unitlogic.MODEL == pathlib.Path("verilog") / f"{UNIT}.v"
    assert not unitlogic.MODEL.is_absolute()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _seconds(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    assert match, word
    return float(match.group(1)) * SCALE[match.group(2)]


def _joined(text):
    """Deck lines with + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _sources(text):
    """PRE pulse and each PWL (times in s, level 0/1) of the deck."""
    pulse, pwls = None, {}
    for line in _joined(text):
        if match := re.match(r"Vpre\s+pre\s+0\s+PULSE\((.*)\)\s*$", line):
            words = match.group(1).split()
            assert words[:2] == ["0", "{vdd}"]
            pulse = [_seconds(word) for word in words[2:]]
        elif match := re.match(r"V(\w+)\s+(\w+)\s+0\s+PWL\((.*)\)\s*$", line):
            words = match.group(3).split()
            points = [(_seconds(time), {"0": 0, "{vdd}": 1}[value])
                      for time, value in zip(words[::2], words[1::2])]
            pwls[match.group(2)] = points
    return pulse, pwls


def _stop(text):
    match = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.M)
    return _seconds(match.group(2))


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("deck") / "benches" / "logic.sp"
    result = subprocess.run([sys.executable, "-m", "prelix.unitlogic", "--deck", str(path)],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    return path.read_text()


def _pre_windows(pulse, stop):
    """(low start, low end) of every precharge: PRE fully low between them."""
    delay, rise, fall, width, period = pulse
    windows, start = [], 0.0
    time = delay
    while time < stop:
        windows.append((start, time))
        start = time + rise + width + fall
        time += period
    return windows


def test_deck_holds_32_cycles(deck):
    pulse, _ = _sources(deck)
    delay, rise, fall, width, period = pulse
    stop = _stop(deck)
    assert rise == pytest.approx(83.333e-12) and fall == pytest.approx(83.333e-12)
    assert stop == pytest.approx(32 * period)
    windows = _pre_windows(pulse, stop)
    assert len(windows) == 32
    # PRE low about 3 ns and high about 3 ns
    for low_start, low_end in windows:
        assert 2.9e-9 <= low_end - low_start <= 3.1e-9
    assert 2.9e-9 <= rise + width + fall <= 3.1e-9


def _level_at(points, time):
    return float(np.interp(time, *zip(*points)))


def test_deck_moves_data_only_while_pre_is_low(deck):
    pulse, pwls = _sources(deck)
    assert set(pwls) == {"eqin", "a1", "a0", "b1", "b0"}
    windows = _pre_windows(pulse, _stop(deck))
    for node, points in pwls.items():
        times = [time for time, _ in points]
        assert times == sorted(times)
        moves = [(one, two) for one, two in zip(points, points[1:]) if one[1] != two[1]]
        assert moves, node
        for (start, _), (end, _) in moves:
            assert any(low_start + 0.2e-9 <= start and end <= low_end - 0.2e-9
                       for low_start, low_end in windows), (node, start, end)
            assert end - start == pytest.approx(83.333e-12)


def test_deck_takes_every_vector_with_eqin_high_and_low(deck):
    pulse, pwls = _sources(deck)
    windows = _pre_windows(pulse, _stop(deck))
    seen = []
    for _, low_end in windows:
        levels = {node: _level_at(points, low_end) for node, points in pwls.items()}
        assert all(value in (0, 1) for value in levels.values())
        seen.append((levels["eqin"], levels["a1"], levels["a0"], levels["b1"], levels["b0"]))
    assert sorted(seen) == sorted({(eqin, a1, a0, b1, b0) for eqin in (0, 1) for a1 in (0, 1)
                                   for a0 in (0, 1) for b1 in (0, 1) for b0 in (0, 1)})
    # the bench's own sequence, which the post step replays on the model
    assert seen == [(eqin, data["A1"], data["A0"], data["B1"], data["B0"])
                    for eqin, data in unitlogic.cycles()]


def test_deck_text(deck):
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and "logic" in lines[0].lower()
    assert ".include ../cells/prelix__prestop2_1.spice" in lines
    assert not re.search(r"^\s*\.(lib|model|subckt|param|temp|option)", deck, re.M | re.I)
    assert "sky130" not in deck
    assert re.search(r"^Vpwr\s+pwr\s+0\s+\{vdd\}$", deck, re.M)
    units = [line for line in lines if re.match(r"X\w+\s.*\bprelix__prestop2_1$", line)]
    assert len(units) == 1
    nodes = units[0].split()[1:-1]
    # the port order of the committed unit netlist
    subckt = re.search(rf"(?m)^\.subckt\s+{UNIT}\s+(.*)$",
                       (ROOT / "cells" / f"{UNIT}.spice").read_text()).group(1).split()
    assert len(nodes) == len(subckt)
    ports = dict(zip(subckt, nodes))
    assert [ports[name] for name in ("PRE", "EQIN", "A1", "A0", "B1", "B0")] == \
        ["pre", "eqin", "a1", "a0", "b1", "b0"]
    assert ports["VGND"] == ports["VNB"] == "0" and ports["VPB"] == ports["VPWR"] == "pwr"
    for output in ("GT", "LT", "EQOUT"):
        node = ports[output]
        assert re.search(rf"^C\w+\s+{re.escape(node)}\s+0\s+10f$", deck, re.M)
        # gt and lt are operators in ngspice's expressions
        assert node not in ("gt", "lt", "eq", "ne", "ge", "le")
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "set wr_singlescale" in control and "set wr_vecnames" in control
    assert re.search(rf"^wrdata {re.escape(unitlogic.WAVES)} ", control, re.M)
    # nothing printed that could read as a figure
    assert not re.search(r"^\s*(meas|print|echo|let)\b", control, re.M)


def test_deck_vectors_are_those_the_post_step_reads(deck):
    control = deck[deck.index(".control"):deck.index(".endc")]
    line = re.search(r"^wrdata \S+ (.*)$", control, re.M).group(1)
    assert line.split() == [unitlogic.vector(name)
                            for name in (*unitlogic.INPUTS, *unitlogic.OUTPUTS)]


def test_model_bench_follows_the_deck_timing():
    bench = unitlogic.model_bench()
    assert bench.count("$display") == 64
    assert bench.count("PRE = 1'b1;") == 32


# ------------------------------------------------------------------------------
# End to end: the deck through ngspice on the committed schematics
# ------------------------------------------------------------------------------

def test_deck_through_ngspice_at_tt(tmp_path, model):
    assert shutil.which("ngspice"), "ngspice is not installed"
    from prelix.char import corner as corner_module
    kit = tools.kit_root()
    corner = corner_module.corner("tt", ROOT / "signoff" / "prelix.limits.toml")
    cells = ["prelix__inv_1", "prelix__prestop2_gt_1", "prelix__prestop2_lt_1",
             "prelix__cmp2_eq_1", UNIT]
    includes = "\n".join(f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in cells)
    text = unitlogic.deck_text(include="UNIT")
    title, body = text.split("\n", 1)
    body = body.replace(".include UNIT", includes)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "logic.sp").write_text(title + "\n" + corner_module.header(corner, kit) + body)
    corner_module.write_spiceinit(folder)
    run = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), [line for line in log.splitlines()
                                        if "error" in line.lower()]
    # ngspice itself prints no figure
    assert [line for line in log.splitlines() if FIGURE.match(line)] == []
    result = _post(folder, model, vdd=str(corner.vdd))
    assert result.returncode == 0, result.stderr
    assert _figures(result) == [("prestop2_1_errors", "0")], result.stdout
