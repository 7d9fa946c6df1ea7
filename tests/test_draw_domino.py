# ------------------------------------------------------------------------------
# test_draw_domino.py     Stick step on the pre-stop unit's GT cell
# ------------------------------------------------------------------------------

import pathlib
from dataclasses import replace

import pytest

from prelix.stick import build, estimate, place, read, route

ROOT = pathlib.Path(__file__).parent.parent
CELL = "prelix__prestop2_gt_1"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


@pytest.fixture(scope="module")
def single():
    """GT with one finger a device: 14 fingers, nine signal pins."""
    return estimate.first_fingers(read.read(ROOT / "cells" / f"{CELL}.spice", CELL))


def test_single_finger_cell_has_nine_signal_pins(single):
    assert len(single.fingers) == 14
    assert sorted(set(single.ports) - set(SUPPLIES)) == [
        "A0", "A1", "A1_N", "B0_N", "B1", "B1_N", "EQIN", "GT", "PRE"]


# Probe of the router's limit: the same devices and nets with only two of
# the nine nets as pins. Nets with one terminal are not routed then, so the
# probe stops before drawing.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: with gates 0.325 um apart at each width step (poly.7), none "
    "of the 64 placements of 16 sites routes even with two pins; one of the 64 "
    "placements of 17 sites (7.82 um) does"))
def test_single_finger_cell_routes_with_two_pins(single):
    two = replace(single, ports=SUPPLIES + ["GT", "PRE"])
    routed = []
    for width, label, extra, shift, strips in place.sized_attempts(two, (0,))[:4]:
        try:
            route.route(place.place(two, strips, label, extra, shift))
        except route.RouteError:
            continue
        routed.append((width, shift))
    assert routed and routed[0][0] == pytest.approx(7.36)


@pytest.mark.xfail(strict=True, raises=build.BuildError, reason=(
    "listed miss: every pin keeps other nets' met1 off three of the four tracks "
    "within 0.46 um of its grid line, so nine pins leave the N network's nets "
    "about two li1 rows to cross the cell, and no placement routes"))
def test_single_finger_cell_routes_with_every_pin(single):
    build.draw_schematic(single)
