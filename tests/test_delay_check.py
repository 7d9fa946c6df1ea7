# ------------------------------------------------------------------------------
# test_delay_check.py     Pre-stop delay arc against a deck of its own
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

from prelix import tools

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "delay_check_prestop.toml"
PART = ROOT / "benches" / "prestop2_1_delay.sp"
DELAY = ROOT / "benches" / "delay.sp"
FOLDER = ROOT / "build" / "test_delay_check"
FIXTURE = FOLDER / "fixture.sp"

CORNER = "tt"
OWN = ("delay_check_prestop", "check_pre_a11b10_gt")
BENCH = ("delay_check_fixture", "pre_a11b10_gt")
TOLERANCE = 0.02
RULE = "* " + "-" * 78


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench fixture
# ------------------------------------------------------------------------------

def _one(lines, what):
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} {what}")
    return lines[0]


def fixture_deck(part, delay, arc):
    """The delay bench's fixture and measure of ARC alone, on the bench's transient.

    The whole part with its chain takes about two minutes, so only the
    fixture of ARC is simulated. Each fixture has its own supply and
    sources, so the others do not load it.
    """
    match = re.fullmatch(r"(\w+_a[01]{2}b[01]{2})_(\w+)", arc)
    if not match:
        raise CheckError(f"{arc!r} is not an arc of the delay bench")
    fixture = match.group(1).lower()
    lines = part.splitlines()
    elements = [line for line in lines
                if line and line[0] in "VvXxCcEe" and line.split()[0].lower().endswith(fixture)]
    _one([line for line in elements if line[0] in "Xx"], f"instances of fixture {fixture}")
    if not any(line[0] in "Vv" for line in elements):
        raise CheckError(f"fixture {fixture} has no source")
    measure = _one([line for line in lines if re.match(rf"meas\s+tran\s+{arc}\s", line)], f"measures {arc}")
    transient = _one([line for line in delay.splitlines() if re.match(r"tran\s", line)], "transients in delay.sp")

    # the variables that the measure reads, as the part defines them
    defined = []
    for name in dict.fromkeys(re.findall(r"\$&(\w+)", measure)):
        defined.append(_one([line for line in lines if re.match(rf"let\s+{name}\s*=", line)], f"lets of {name}"))
    parameters = [line for line in lines if line.lower().startswith(".csparam")]
    return "\n".join([
        f"* Prelix delay check: delay bench fixture of {arc} alone",
        RULE,
        f"* {FIXTURE.name}     Bench fixture {arc}, written by tests/test_delay_check.py",
        RULE,
        "",
        *parameters,
        *elements,
        "",
        ".control",
        transient,
        *defined,
        measure,
        ".endc",
        "",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figure(text, name):
    """Value of NAME that a run log prints, in s."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(values) != 1:
        raise CheckError(f"the log prints {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"cannot read {name} = {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{name} = {value} is no delay")
    return value


def simulate(out):
    """(own figure, bench figure) from one signoff sim of both decks."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        FIXTURE.write_text(fixture_deck(PART.read_text(), DELAY.read_text(), BENCH[1]))
    except OSError as error:
        raise CheckError(f"cannot make the bench fixture: {error}") from None
    try:
        command = [tools.require("signoff"), "sim", str(CONFIG), OWN[0], BENCH[0],
                   "--corner", CORNER, "--out", str(out)]
        tools.require("ngspice")
    except tools.ToolError as error:
        raise CheckError(str(error)) from None
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise CheckError(f"signoff sim exited {result.returncode}: "
                         f"{(result.stderr + result.stdout).strip()[-2000:]}")
    figures = []
    for bench, name in (OWN, BENCH):
        log = out / "spec" / bench / CORNER / "run.log"
        try:
            figures.append(read_figure(log.read_text(), name))
        except OSError as error:
            raise CheckError(f"cannot read {log}: {error}") from None
    return tuple(figures)


def apart(first, second):
    """Difference of two positive figures over the smaller one."""
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise CheckError(f"cannot compare {first} with {second}")
    return abs(first - second) / min(first, second)


def test_own_deck_matches_the_bench():
    own, bench = simulate(FOLDER / "out")
    message = f"own deck {own * 1e12:.2f} ps, bench {bench * 1e12:.2f} ps, {apart(own, bench):.2%} apart"
    assert apart(own, bench) <= TOLERANCE, message


def test_own_deck_sets_a11b10_with_eqin_tied_to_pre():
    unit = (ROOT / "cells" / "prelix__prestop2_1.spice").read_text()
    ports = re.search(r"(?m)^\.subckt prelix__prestop2_1 (.*)$", unit).group(1).split()
    lines = (CASES / "delay_check_prestop.sp").read_text().splitlines()
    instance = _one([line.split() for line in lines if line.startswith("X")], "instances")
    nets = dict(zip(ports, instance[1:-1], strict=True))
    assert instance[-1] == "prelix__prestop2_1"
    assert [nets[pin] for pin in ("A1", "A0", "B1", "B0")] == ["pwr", "pwr", "pwr", "0"]
    assert nets["EQIN"] == nets["PRE"] == "pre"
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("C")}
    assert loads == {nets[pin]: "10f" for pin in ("GT", "LT", "EQOUT")}


# ------------------------------------------------------------------------------
# Bench fixture cases
# ------------------------------------------------------------------------------

def test_fixture_holds_the_arc_alone():
    lines = fixture_deck(PART.read_text(), DELAY.read_text(), BENCH[1]).splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == 1 and instances[0].split()[0] == "Xpre_a11b10"
    assert instances[0].split()[-1] == "prelix__prestop2_gt_1"
    assert [line.split()[0] for line in lines if line and line[0] in "VC"] == \
        ["Vpwr_pre_a11b10", "Vpre_pre_a11b10", "Cpre_a11b10"]
    assert sum(line.startswith("meas ") for line in lines) == 1
    assert "tran 1p 4.5n 0 2p" in lines
    assert lines.index("let unit_half = unit_supply / 2") < lines.index(
        next(line for line in lines if line.startswith("meas ")))
    assert not any(re.match(r"(?i)\.include", line) for line in lines)


@pytest.mark.parametrize("arc, message", [
    ("pre_a11b10_lt", "0 measures"),
    ("pre_a11b2_gt", "not an arc"),
    ("rise_a11b10_gt", "0 instances"),
])
def test_fixture_of_another_arc_fails(arc, message):
    with pytest.raises(CheckError, match=message):
        fixture_deck(PART.read_text(), DELAY.read_text(), arc)


def test_fixture_without_its_measure_fails():
    part = "\n".join(line for line in PART.read_text().splitlines()
                     if not line.startswith(f"meas tran {BENCH[1]} "))
    with pytest.raises(CheckError, match="0 measures"):
        fixture_deck(part, DELAY.read_text(), BENCH[1])


def test_fixture_without_the_half_supply_fails():
    part = PART.read_text().replace("let unit_half", "let unit_middle")
    with pytest.raises(CheckError, match="0 lets of unit_half"):
        fixture_deck(part, DELAY.read_text(), BENCH[1])


def test_delay_bench_without_a_transient_fails():
    delay = DELAY.read_text().replace("tran 1p", "* tran 1p")
    with pytest.raises(CheckError, match="0 transients"):
        fixture_deck(PART.read_text(), delay, BENCH[1])


# ------------------------------------------------------------------------------
# Log and comparison cases
# ------------------------------------------------------------------------------

LOG = "pre_a11b10_gt       =  2.710063e-10 targ=  5.126728e-10 trig=  2.416665e-10\n"


def test_figure_is_read():
    assert read_figure("Note: run\n" + LOG, BENCH[1]) == pytest.approx(2.710063e-10)


@pytest.mark.parametrize("text, message", [
    ("", "prints 0 values"),
    ("meas tran pre_a11b10_gt failed\n", "prints 0 values"),
    (LOG + LOG, "prints 2 values"),
    ("pre_a11b10_gt = 2.7e-10x\n", "cannot read"),
    ("pre_a11b10_gt = -2.7e-10\n", "is no delay"),
    ("pre_a11b10_gt = nan\n", "is no delay"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(CheckError, match=message):
        read_figure(text, BENCH[1])


@pytest.mark.parametrize("first, second, within", [
    (1.0, 1.021, False), (1.021, 1.0, False), (1.0, 1.019, True), (1.019, 1.0, True),
])
def test_tolerance_in_both_orders(first, second, within):
    assert (apart(first, second) <= TOLERANCE) == within


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_figure_that_is_not_positive_and_finite_fails(first, second):
    with pytest.raises(CheckError, match="cannot compare"):
        apart(first, second)


def _fake_tools(folder, said, status, ngspice=True):
    (folder / "signoff").write_text(f"#!/bin/sh\necho '{said}'\nexit {status}\n")
    (folder / "signoff").chmod(0o755)
    if ngspice:
        (folder / "ngspice").write_text("#!/bin/sh\nexit 0\n")
        (folder / "ngspice").chmod(0o755)


def test_run_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="signoff is not installed"):
        simulate(tmp_path / "out")


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    _fake_tools(tmp_path, "", 0, ngspice=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not installed"):
        simulate(tmp_path / "out")


@pytest.mark.parametrize("status, message", [(1, "exited 1"), (0, "cannot read")])
def test_failed_or_empty_run_fails(monkeypatch, tmp_path, status, message):
    _fake_tools(tmp_path, "delay_check_prestop tt: the measure found nothing", status)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match=message):
        simulate(tmp_path / "out")
