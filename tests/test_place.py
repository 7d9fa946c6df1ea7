# ------------------------------------------------------------------------------
# test_place.py     Orderings, column placement and head windows
# ------------------------------------------------------------------------------

import pathlib

import pytest

from prelix import template as t
from prelix.stick import place, read

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def buffer():
    return read.read(CASES / "buf_two_stages.spice", "buf")


def _widths(schematic, candidates):
    return {label: place.place(schematic, strips, label).width for label, strips in candidates}


def test_whole_ordering_is_narrower_than_by_group(buffer):
    candidates = dict(place.orderings(buffer))
    widths = _widths(buffer, candidates.items())
    assert widths["whole"] < widths["by group"]


@pytest.mark.parametrize("reverse", [False, True])
def test_placer_takes_the_narrower_ordering_first(buffer, reverse):
    candidates = [item for item in place.orderings(buffer) if item[0] in ("whole", "by group")]
    if reverse:
        candidates.reverse()
    first = place.attempts(buffer, (0,), candidates)[0]
    assert first[0] == "whole"


def test_one_band_column_keeps_the_other_band_running():
    schematic = read.read(CASES / "domino_node.spice", "domino_node")
    label, strips = place.orderings(schematic)[0]
    placement = place.place(schematic, strips, label)
    for strip in placement.strips:
        for node in strip.nodes["p"]:
            if node.left is not None and node.right is not None:
                between = strip.columns[node.left + 1:node.right]
                assert all(column.p is None for column in between)


def test_eqin_is_next_to_its_vgnd_node():
    schematic = read.read(CASES / "domino_node.spice", "domino_node")
    found = 0
    for label, strips in place.orderings(schematic):
        placement = place.place(schematic, strips, label)
        for strip in placement.strips:
            for index, column in enumerate(strip.columns):
                if column.gate == "EQIN":
                    sides = [node for node in strip.nodes["n"] if index in (node.left, node.right)]
                    assert "VGND" in [node.net for node in sides]
                    assert "s4" in [node.net for node in sides]
                    found += 1
    assert found == len(place.orderings(schematic))


@pytest.mark.parametrize("cell, nets", [
    ("domino_node_eqin_top", "X and s1"),
    ("domino_node_eqin_middle", "s3 and s4"),
])
def test_eqin_away_from_the_foot_is_refused(cell, nets):
    schematic = read.read(CASES / f"{cell}.spice", cell)
    candidates = place.orderings(schematic)
    assert candidates
    for label, strips in candidates:
        with pytest.raises(place.PlaceError, match=f"meqin_f0 on EQIN is not at the foot .* {nets}, "
                                                   "not next to VGND"):
            place.place(schematic, strips, label)
    with pytest.raises(place.PlaceError, match="no ordering can be placed"):
        place.sized_attempts(schematic)


def test_long_channel_column_is_placed_at_its_length():
    schematic = read.read(CASES / "inv_long.spice", "inv_long")
    label, strips = place.orderings(schematic)[0]
    placement = place.place(schematic, strips, label)
    column = next(placement.columns())
    assert column.length == pytest.approx(1.0)
    node = placement.strips[0].nodes["n"][0]
    assert node.x1 == pytest.approx(column.x - 0.5)


def test_head_window_inside_cell():
    schematic = read.read(CASES / "nor3.spice", "nor3")
    label, strips = place.orderings(schematic)[0]
    placement = place.place(schematic, strips, label)
    margin = t.HEAD_WIDTH / 2 + t.POLY_SPACE / 2
    for head_group in placement.groups:
        low, high = head_group.window
        assert margin - 1e-9 <= low <= high <= placement.width - margin + 1e-9


def test_extra_slack_goes_between_groups():
    schematic = read.read(CASES / "nor3.spice", "nor3")
    label, strips = place.orderings(schematic)[0]
    tight = place.place(schematic, strips, label, 1, "left")
    spread = place.place(schematic, strips, label, 1, "gap1")
    gaps = [b.x - a.x for a, b in zip(list(spread.columns()), list(spread.columns())[1:])]
    tight_gaps = [b.x - a.x for a, b in zip(list(tight.columns()), list(tight.columns())[1:])]
    assert gaps[0] == pytest.approx(tight_gaps[0])
    assert gaps[1] > tight_gaps[1] + t.SITE_WIDTH / 2


def test_ordering_that_cannot_be_placed_is_skipped(buffer):
    good = [item for item in place.orderings(buffer) if item[0] == "whole"]
    broken = [("broken", [[]])]
    first = place.attempts(buffer, (0,), broken + good)[0]
    assert first[0] == "whole"


def test_no_placeable_ordering_fails(buffer):
    with pytest.raises(place.PlaceError, match="no ordering can be placed"):
        place.attempts(buffer, (0,), [("broken", [[]])])


def test_supply_node_between_two_devices_is_contacted():
    # VGND here is only the shared source of two nfets, like a series node
    schematic = read.read(CASES / "tie_shared_supply.spice", "tie_shared_supply")
    for label, strips in place.orderings(schematic):
        placement = place.place(schematic, strips, label)
        supplies = [node for node in placement.nodes() if node.net in ("VGND", "VPWR")]
        assert supplies and all(node.contact for node in supplies)
