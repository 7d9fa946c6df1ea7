# ------------------------------------------------------------------------------
# test_agree.py     Agreement check of the sizing loop
# ------------------------------------------------------------------------------

import json

import pytest

from prelix import agree, logic
from prelix.compare import figures


def _corner(worst=100.0, kit=110.0, ratio=0.9, arc=0.95, driven=0.98):
    return {"worst_ps": worst, "kit_worst_ps": kit, "delay_ratio": ratio, "arc_ratio": arc,
            "driven_ratio": driven}


def _report(**changes):
    report = {"cell": "prelix__inv_1", "chosen": 0,
              "entry": {"family": "inverter", "wn": 0.42, "wp": 0.55, "fingers": 2},
              "candidates": [{"status": "ok", "area": 2.8152,
                              "figures": {"tt": _corner(), "ss": _corner(150.0, 160.0)}}]}
    report.update(changes)
    return report


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reported, measured, close", [
    ("delay_ratio", 1.0499, 1.0, True),
    ("delay_ratio", 1.0501, 1.0, False),
    ("delay_ratio", 0.9501, 1.0, True),
    ("delay_ratio", 0.9499, 1.0, False),
    ("worst_ps", 104.9, 100.0, True),
    ("worst_ps", 105.1, 100.0, False),
    ("worst_ps", 31.9, 30.0, True),         # 2 ps is the looser limit under 40 ps
    ("worst_ps", 32.1, 30.0, False),
])
def test_limit_in_both_senses(name, reported, measured, close):
    loop = {"tt": _corner(), "ss": _corner()}
    again = {"tt": _corner(), "ss": _corner()}
    loop["ss"][name] = reported
    again["ss"][name] = measured
    found = agree.disagreements(loop, again)
    assert (not found) == close
    if found:
        assert found[0].startswith(f"{name} at ss")


def test_minimum_in_place_of_maximum_disagrees():
    loop = {"tt": _corner(worst=60.0, ratio=0.55), "ss": _corner()}
    again = {"tt": _corner(), "ss": _corner()}
    found = agree.disagreements(loop, again)
    assert [line.split(":")[0] for line in found] == ["worst_ps at tt", "delay_ratio at tt"]


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def _printed(rise, fall, kit_rise=100e-12, kit_fall=50e-12, driven=(1.0, 1.0)):
    lines = [f"inv_1_a_rise = {rise}", f"inv_1_a_fall = {fall}",
             f"inv_1_kit_a_rise = {kit_rise}", f"inv_1_kit_a_fall = {kit_fall}"]
    point = figures("\n".join(lines))
    text = []
    for place, factor in zip(("fo4", "load"), driven):
        for edge in ("rise", "fall"):
            text += [f"inv_1_{place}_{edge} = 1", f"inv_1_a_{place}_{edge} = {200e-12 * factor}",
                     f"inv_1_kit_a_{place}_{edge} = {200e-12}"]
    return point, figures("\n".join(text))


@pytest.mark.parametrize("rise, fall", [(90e-12, 60e-12), (60e-12, 90e-12)])
def test_reduction_takes_the_greatest_in_both_orders(rise, fall):
    point, driven = _printed(rise, fall)
    cell = logic.cell("prelix__inv_1")
    result = agree.reduction(point, driven, cell, "test")
    assert result["worst_ps"] == pytest.approx(90.0)
    assert result["delay_ratio"] == pytest.approx(0.9)
    assert result["arc_ratio"] == pytest.approx(max(rise / 100e-12, fall / 50e-12))


@pytest.mark.parametrize("driven, expected", [((1.2, 0.8), 1.2), ((0.8, 1.2), 1.2)])
def test_driven_ratio_over_both_points(driven, expected):
    point, table = _printed(90e-12, 40e-12, driven=driven)
    result = agree.reduction(point, table, logic.cell("prelix__inv_1"), "test")
    assert result["driven_ratio"] == pytest.approx(expected)


def test_missing_printed_arc_fails():
    point, driven = _printed(90e-12, 40e-12)
    del point["inv_1_kit_a_fall"]
    with pytest.raises(agree.AgreeError, match="no figure inv_1_kit_a_fall"):
        agree.reduction(point, driven, logic.cell("prelix__inv_1"), "test")


def test_garbled_printed_arc_fails():
    point = figures("inv_1_a_rise = 9e-11\ninv_1_a_fall = nonsense\n"
                    "inv_1_kit_a_rise = 1e-10\ninv_1_kit_a_fall = 5e-11")
    _, driven = _printed(90e-12, 40e-12)
    with pytest.raises(agree.AgreeError, match="cannot read"):
        agree.reduction(point, driven, logic.cell("prelix__inv_1"), "test")


def test_negative_delay_fails():
    point, driven = _printed(-90e-12, 40e-12)
    with pytest.raises(agree.AgreeError, match="not positive"):
        agree.reduction(point, driven, logic.cell("prelix__inv_1"), "test")


# ------------------------------------------------------------------------------
# Loop report
# ------------------------------------------------------------------------------

def test_chosen_reads_a_report():
    entry, area, loop = agree.chosen(_report())
    assert entry["wn"] == 0.42 and area == 2.8152 and loop["ss"]["worst_ps"] == 150.0


@pytest.mark.parametrize("changes, message", [
    ({"chosen": None}, "no chosen candidate"),
    ({"chosen": 3}, "no chosen candidate"),
    ({"candidates": [{"status": "failed", "area": 1.0, "figures": {}}]}, "was not measured"),
    ({"candidates": [{"status": "ok", "area": 1.0, "figures": {"tt": _corner()}}]},
     "at ss is None"),
])
def test_garbled_report_fails(changes, message):
    with pytest.raises(agree.AgreeError, match=message):
        agree.chosen(_report(**changes))


def test_missing_report_fails(tmp_path):
    with pytest.raises(agree.AgreeError, match="cannot read the loop's report"):
        agree.agree("prelix__inv_1", runs=tmp_path, folder=tmp_path / "out")


def test_report_of_another_cell_fails(tmp_path):
    (tmp_path / "prelix__inv_1").mkdir()
    (tmp_path / "prelix__inv_1" / "size.json").write_text(json.dumps(_report(cell="prelix__inv_2")))
    with pytest.raises(agree.AgreeError, match="report of 'prelix__inv_2'"):
        agree.agree("prelix__inv_1", runs=tmp_path, folder=tmp_path / "out")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_point_deck_measures_like_arcs_of_both_cells():
    text = agree.point_text(logic.cell("prelix__nor2_1"))
    assert "Xnor2_1_b 0 in 0 0 pwr pwr out_nor2_1_b prelix__nor2_1" in text
    assert "Xnor2_1_kit_a in 0 0 0 pwr pwr out_nor2_1_kit_a sky130_fd_sc_hd__nor2_1" in text
    assert ("meas tran nor2_1_kit_b_fall trig v(in) val=$&half rise=1 "
            "targ v(out_nor2_1_kit_b) val=$&half fall=1") in text
    assert text.count("meas tran") == 8
