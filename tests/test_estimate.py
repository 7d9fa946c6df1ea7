# ------------------------------------------------------------------------------
# test_estimate.py     Cell width estimate from the place stage
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from prelix import template as t
from prelix.stick import build, estimate, place, read

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent

KNOWN = {
    "nand2": "nand2_unrouted.spice",
    "nor3": "nor3.spice",
    "domino_node": "domino_node.spice",
}


def _schematic(cell):
    return read.read(CASES / KNOWN[cell], cell)


def _run(capsys, *argv):
    """(exit code, stdout, stderr) of the command run in this process."""
    try:
        estimate.main(list(argv))
        code = 0
    except SystemExit as error:
        code = error.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture(scope="module")
def drawn():
    return {cell: build.draw_schematic(_schematic(cell))[0].width for cell in KNOWN}

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------


def test_command_prints_one_line_per_cell():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "prelix.stick.estimate", "--schematics", str(CASES), "nor3", "domino_node"],
        capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "nor3: 3 N columns, 3 P columns, 1.84 um, 4 sites",
        "domino_node: 7 N columns, 3 P columns, 5.06 um, 11 sites",
    ]


@pytest.mark.parametrize("cell", sorted(KNOWN))
def test_width_is_the_place_stage_width(cell):
    schematic = _schematic(cell)
    result = estimate.estimate(schematic)
    least = place.sized_attempts(schematic, (0, 1))[0]
    assert result.width == pytest.approx(least[0])
    assert result.sites * t.SITE_WIDTH == pytest.approx(result.width)

    # one spare site is the next width up, never the estimate
    label, strips = least[1], least[4]
    wider = place.place(schematic, strips, label, 1).width
    assert wider == pytest.approx(result.width + t.SITE_WIDTH)


@pytest.mark.parametrize("cell", sorted(KNOWN))
def test_estimate_never_exceeds_the_drawn_width(cell, drawn):
    assert estimate.estimate(_schematic(cell)).width <= drawn[cell] + 1e-9


@pytest.mark.parametrize("cell", [
    "nand2",
    pytest.param("nor3", marks=pytest.mark.xfail(
        strict=True, reason="no placement of the least width routes, the build draws one site more")),
    pytest.param("domino_node", marks=pytest.mark.xfail(
        strict=True, reason="no placement of the least width routes, the build draws one site more")),
])
def test_estimate_is_the_drawn_width(cell, drawn):
    assert estimate.estimate(_schematic(cell)).width == pytest.approx(drawn[cell])

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------


def test_missing_schematic_fails(capsys, tmp_path):
    code, out, err = _run(capsys, "--schematics", str(tmp_path), "nor3")
    assert code and out == ""
    assert "nor3: cannot read schematic" in err


@pytest.mark.parametrize("case, cell, message", [
    ("inv_garbled.spice", "prelix__inv_1", "garbled device line"),
    ("inv_garbled_length.spice", "prelix__inv_1", "is not a number"),
    ("nor3.spice", "nor2", "no subcircuit nor2"),
    ("no_devices.spice", "no_devices", "schematic has no devices"),
    ("domino_node_eqin_top.spice", "domino_node_eqin_top", "not at the foot"),
    ("domino_node_eqin_middle.spice", "domino_node_eqin_middle", "not at the foot"),
])
def test_unreadable_schematic_fails(capsys, case, cell, message):
    code, out, err = _run(capsys, "--schematic", str(CASES / case), cell)
    assert code and out == ""
    assert message in err


def test_one_failed_cell_fails_the_run(capsys):
    code, out, err = _run(capsys, "--schematics", str(CASES), "nor3", "nor2")
    assert out.splitlines() == ["nor3: 3 N columns, 3 P columns, 1.84 um, 4 sites"]
    assert code and "1 of 2 cells not estimated" in str(code)
    assert "nor2: cannot read schematic" in err


# ------------------------------------------------------------------------------
# Bound for cells past the search limit
# ------------------------------------------------------------------------------

def _fingers_case():
    return read.read(CASES / "stick_nand2_fingers.spice", "nand2_fingers")


def test_columns_share_a_gate_pair():
    # two fingers of each of the four devices: A and B each take two columns
    # shared by their N and P fingers
    assert estimate.columns(_fingers_case().fingers) == (4, 4, 4)


def test_columns_of_unequal_pair_take_the_larger_count():
    schematic = read.read(CASES / "domino_node.spice", "domino_node")
    n_columns, p_columns, distinct = estimate.columns(schematic.fingers)
    assert (n_columns, p_columns) == (7, 3)
    # OUT gates the keeper pair, X the output pair; the other columns stand alone
    assert distinct == 7 + 3 - 2


def test_first_fingers_keeps_one_a_device():
    single = estimate.first_fingers(_fingers_case())
    assert sorted(finger.device for finger in single.fingers) == sorted(
        {finger.device for finger in _fingers_case().fingers})


@pytest.mark.parametrize("limit", [7, 4])
def test_bound_never_exceeds_the_exact_estimate(limit):
    schematic = _fingers_case()
    exact = estimate.estimate(schematic)
    found = estimate.estimate(schematic, limit=limit)
    assert found.bound and not exact.bound
    assert found.width <= exact.width + 1e-9
    assert found.sites <= exact.sites
    assert "at least" in found.line()


def test_limit_just_reached_runs_the_exact_search():
    schematic = _fingers_case()
    assert not estimate.estimate(schematic, limit=len(schematic.fingers)).bound
    assert estimate.estimate(schematic, limit=len(schematic.fingers) - 1).bound


def test_cell_of_too_many_devices_fails():
    schematic = _fingers_case()
    with pytest.raises(place.PlaceError, match="more than the 3 fingers"):
        estimate.estimate(schematic, limit=3)
