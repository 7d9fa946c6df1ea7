# ------------------------------------------------------------------------------
# test_size.py     Sizing loop: snapping, reductions, schedule, outputs
# ------------------------------------------------------------------------------

import math
import pathlib
import tomllib

import numpy as np
import pytest

from prelix import logic, size
from prelix.char.wave import Waves
from prelix.netlist import rules

ROOT = pathlib.Path(__file__).parent.parent
LIMIT = {f"{kind}.{cell}_{row}": 1.0 for cell in ("inv_1", "nand2_1")
         for kind, row in (("delay", "ratio"), ("delay", "arc_ratio"), ("driven", "ratio"))}
INVERTER = {"family": "inverter", "wn": 0.42, "wp": 0.55, "fingers": 2}
NAND = {"family": "nand", "inputs": ["A", "B"], "wn": 0.42, "wp": 0.55}
DRIVE = "drive per um at ss against the kit: nfet 0.87 to 0.89, pfet 0.85 to 0.93 (make drive)"


# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, total, expected, model", [
    ("n", 0.36, (1, 0.36), "sky130_fd_pr__special_nfet_01v8"),
    ("n", 0.37, (1, 0.38), "sky130_fd_pr__special_nfet_01v8"),
    ("n", 0.415, (1, 0.42), "sky130_fd_pr__nfet_01v8"),
    ("n", 0.42, (1, 0.42), "sky130_fd_pr__nfet_01v8"),
    ("n", 0.43, (2, 0.36), "sky130_fd_pr__special_nfet_01v8"),
    ("n", 0.84, (2, 0.42), "sky130_fd_pr__nfet_01v8"),
    ("n", 0.85, (3, 0.36), "sky130_fd_pr__special_nfet_01v8"),
    ("p", 0.55, (1, 0.55), "sky130_fd_pr__pfet_01v8_hvt"),
    ("p", 0.56, (2, 0.42), "sky130_fd_pr__pfet_01v8_hvt"),
    ("p", 0.42, (1, 0.42), "sky130_fd_pr__pfet_01v8_hvt"),
    ("p", 1.0, (2, 0.5), "sky130_fd_pr__pfet_01v8_hvt"),
])
def test_snap(band, total, expected, model):
    fingers, width = size.snap(band, total)
    assert (fingers, width) == expected
    assert size.model(band, width) == model
    assert rules.on_grid(width)


@pytest.mark.parametrize("band, total, message", [
    ("n", 0.35, "under one finger"),
    ("p", 0.41, "under one finger"),
    ("n", 6 * 0.42 + 0.01, "more than 6"),
    ("p", 6 * 0.55 + 0.01, "more than 6"),
    ("n", "0.42", "not a number"),
    ("n", math.nan, "not a number"),
    ("p", True, "not a number"),
])
def test_snap_refused(band, total, message):
    with pytest.raises(size.SizeError, match=message):
        size.snap(band, total)


def test_snap_at_the_top_of_six_fingers():
    assert size.snap("n", 6 * 0.42) == (6, 0.42)
    assert size.snap("p", 6 * 0.55) == (6, 0.55)


@pytest.mark.parametrize("band, width, expected", [
    ("n", 0.41, 0.42), ("n", 0.37, 0.38), ("n", 0.30, 0.36), ("n", 0.387, 0.38),
    ("p", 0.49, 0.50), ("p", 0.51, 0.50), ("p", 0.48, 0.50), ("p", 0.44, 0.46), ("p", 0.60, 0.55),
])
def test_on_grid_takes_the_nearest_stated_width(band, width, expected):
    assert size.on_grid(band, width) == expected


def test_space_of_two_variables_has_576_sizes():
    every = size.space(INVERTER)
    assert len(every) == 576 and len(set(every)) == 576
    assert len(size.space(NAND)) == 576
    assert size.largest(INVERTER) == ((6, 0.42), (6, 0.55))
    assert {width for (_, width), _ in every} == {0.36, 0.38, 0.40, 0.42}
    assert {width for _, (_, width) in every} == {0.42, 0.46, 0.50, 0.55}


def test_first_moves_the_entry_onto_the_stated_widths():
    buffer = {"family": "buffer", "wn1": 0.36, "wp1": 0.49, "wn2": 0.36, "wp2": 0.51,
              "fingers1": 2, "fingers2": 4, "fingers1_n": 2, "fingers2_n": 2}
    assert size.first(buffer) == ((2, 0.36), (2, 0.50), (2, 0.36), (4, 0.50))
    assert size.first(INVERTER) == size.start(INVERTER)


# ------------------------------------------------------------------------------
# Families
# ------------------------------------------------------------------------------

def test_start_and_entry_round_trip():
    first = size.start(INVERTER)
    assert first == ((2, 0.42), (2, 0.55))
    entry = size.entry_for(INVERTER, ((3, 0.4), (2, 0.5)))
    assert entry == {"family": "inverter", "wn": 0.4, "wp": 0.5, "fingers": 2, "fingers_n": 3}
    assert size.start(entry) == ((3, 0.4), (2, 0.5))


def test_nand_has_two_tied_widths_and_counts_each_device():
    assert [v.name for v in size.variables(NAND)] == ["n", "p"]
    assert size.start(NAND) == ((1, 0.42), (1, 0.55))
    assert size.gate_width(NAND, ((2, 0.4), (1, 0.5))) == pytest.approx(2 * 0.8 + 2 * 0.5)


def test_buffer_fingers_default_per_stage():
    entry = {"family": "buffer", "wn1": 0.42, "wp1": 0.55, "wn2": 0.42, "wp2": 0.55,
             "fingers1": 2, "fingers2": 3}
    assert size.start(entry) == ((2, 0.42), (2, 0.55), (3, 0.42), (3, 0.55))


@pytest.mark.parametrize("entry, message", [
    ({"family": "tie", "wn": 0.42, "wp": 0.55, "fingers_hi": 2}, "no sizing variables"),
    ({"family": "nand", "inputs": [], "wn": 0.42, "wp": 0.55}, "no inputs"),
    ({"family": "inverter", "wn": "wide", "wp": 0.55, "fingers": 2}, "not a width"),
    ({"family": "inverter", "wn": 0.42, "wp": 0.56, "fingers": 2}, "exceeds the P band"),
    ({"family": "inverter", "wn": 0.42, "wp": 0.55, "fingers": 0}, "not a finger count"),
])
def test_garbled_entry_refused(entry, message):
    with pytest.raises(size.SizeError, match=message):
        size.start(entry)


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

def _arcs(rise, fall, fo4=(150.0, 160.0), load=(170.0, 180.0)):
    return {"a_ramp_rise": rise, "a_ramp_fall": fall,
            "a_fo4_rise": fo4[0], "a_fo4_fall": fo4[1],
            "a_load_rise": load[0], "a_load_fall": load[1]}


@pytest.mark.parametrize("rise, fall", [(110.0, 60.0), (60.0, 110.0)])
def test_worst_arc_in_both_orders(rise, fall):
    kit = _arcs(100.0, 100.0)
    figures = size.reduce(_arcs(rise, fall), kit)
    assert figures["worst_ps"] == 110.0
    assert figures["delay_ratio"] == pytest.approx(1.1)
    assert figures["arc_ratio"] == pytest.approx(1.1)


@pytest.mark.parametrize("ours, kit, expected", [
    ((90.0, 50.0), (100.0, 40.0), 1.25),     # our worst arc is the rise, worst ratio the fall
    ((50.0, 90.0), (40.0, 100.0), 1.25),
])
def test_per_arc_ratio_pairs_like_arcs(ours, kit, expected):
    figures = size.reduce(_arcs(*ours), _arcs(*kit))
    assert figures["delay_ratio"] == pytest.approx(0.9)
    assert figures["arc_ratio"] == pytest.approx(expected)


@pytest.mark.parametrize("fo4, load", [((300.0, 160.0), (170.0, 180.0)),
                                       ((150.0, 160.0), (170.0, 360.0))])
def test_driven_ratio_over_both_points_and_edges(fo4, load):
    figures = size.reduce(_arcs(100.0, 100.0, fo4, load), _arcs(100.0, 100.0))
    assert figures["driven_ratio"] == pytest.approx(2.0)


@pytest.mark.parametrize("tt, ss", [(1.2, 0.9), (0.9, 1.2)])
def test_excess_over_corners(tt, ss):
    def corner(value):
        return {"delay_ratio": 0.5, "arc_ratio": value, "driven_ratio": 0.7}
    assert size.excess({"tt": corner(tt), "ss": corner(ss)}, LIMIT, "inv_1") == 1.2


def test_arc_on_one_cell_only_fails():
    ours = _arcs(100.0, 100.0)
    kit = dict(ours)
    del kit["a_load_fall"]
    with pytest.raises(size.SizeError, match="one cell only"):
        size.reduce(ours, kit)


@pytest.mark.parametrize("bad", [0.0, -3.0, math.nan, None])
def test_garbled_delay_fails(bad):
    ours = _arcs(100.0, 100.0)
    ours["a_ramp_fall"] = bad
    with pytest.raises(size.SizeError, match="has delay"):
        size.reduce(ours, _arcs(100.0, 100.0))


def test_worst_of_nothing_fails():
    with pytest.raises(size.SizeError):
        size.worst([])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _edge(time, start, low, high):
    """A 10 ps linear edge from LOW to HIGH starting at START."""
    return np.interp(time, [start, start + 10e-12], [low, high])


def _waves(cell, vdd, delays, never=None):
    time = np.linspace(0, size.STOP_NS * 1e-9, 20001)
    rise, fall = size.RISE_NS * 1e-9, (size.RISE_NS + size.HALF_NS) * 1e-9
    columns = [time, np.where(time < fall, _edge(time, rise, 0, vdd),
                              _edge(time, fall, vdd, 0))]
    names = ["time", "v(in)"]
    for pin, _, sense, point in size.arcs_of(cell):
        first = size.output_edge(sense, point, "rise")
        low, high = (vdd, 0) if first == "fall" else (0, vdd)
        name = f"{pin.lower()}_{point}"
        wave = np.where(time < fall, _edge(time, rise + delays[0], low, high),
                        _edge(time, fall + delays[1], high, low))
        if name == never:
            wave = np.full_like(time, low)
        columns.append(wave)
        names.append(f"v(out_{name})")
    return Waves(names, np.column_stack(columns))


def test_measure_reads_each_arc():
    cell = logic.cell("prelix__inv_1")
    arcs = size.measure(cell, _waves(cell, 1.8, (50e-12, 80e-12)), 1.8, "test")
    assert arcs["a_ramp_fall"] == pytest.approx(50.0, abs=0.05)
    assert arcs["a_ramp_rise"] == pytest.approx(80.0, abs=0.05)
    assert arcs["a_fo4_rise"] == pytest.approx(50.0, abs=0.05)


def test_output_that_never_crosses_fails():
    cell = logic.cell("prelix__inv_1")
    with pytest.raises(size.CandidateError, match="never reaches"):
        size.measure(cell, _waves(cell, 1.8, (50e-12, 80e-12), never="a_load"), 1.8, "test")


def test_output_edge_senses():
    assert size.output_edge("negative_unate", "ramp", "rise") == "fall"
    assert size.output_edge("negative_unate", "fo4", "rise") == "rise"
    assert size.output_edge("positive_unate", "ramp", "rise") == "rise"
    assert size.output_edge("positive_unate", "load", "rise") == "fall"


def test_deck_instantiates_every_fixture():
    cell = logic.cell("prelix__nand2_1")
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    driver = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = size.deck_text(cell, "prelix__nand2_1", ports, driver, "* header", ["cell.spice"])
    assert "Xa_ramp in pwr 0 0 pwr pwr out_a_ramp prelix__nand2_1" in text
    assert "Xb_fo4_3 pwr drv_b_fo4 0 0 pwr pwr out_b_fo4_3 prelix__nand2_1" in text
    assert "Cdrv_a_load drv_a_load 0 10f" in text
    assert text.count(" sky130_fd_sc_hd__inv_1") == 4


def test_deck_refuses_an_unknown_port():
    cell = logic.cell("prelix__inv_1")
    with pytest.raises(size.SizeError, match="neither a pin"):
        size.deck_text(cell, "x", ["A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"],
                       ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "", [])


def test_failed_step_fails_the_candidate(tmp_path):
    with pytest.raises(size.CandidateError, match="signoff extract failed"):
        size._run(["false"], tmp_path, "signoff extract", "extract.log")
    assert (tmp_path / "extract.log").is_file()


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def _figures(value):
    corner = {"worst_ps": 100.0, "kit_worst_ps": 100.0, "delay_ratio": value,
              "arc_ratio": value, "driven_ratio": value}
    return {"tt": corner, "ss": dict(corner)}


def _model(sizes):
    """Delay falling with total width, area growing with fingers."""
    def evaluate(number, chosen):
        total = sum(size.totals(chosen))
        fingers = sum(f for f, _ in chosen)
        return 1.0 + fingers, _figures(2.0 / total)
    return evaluate


def test_loop_finds_a_point_under_the_bound():
    loop = size.Loop("prelix__inv_1", INVERTER, LIMIT, _model(None), count=10, say=lambda _: None)
    report = loop.run()
    chosen = loop.candidates[report["chosen"]]
    assert chosen.meets
    assert report["evaluated"] <= 10
    assert report["stop"] in ("converged", "stopped on the count", "stopped with no untried candidate")
    assert all(c.area >= chosen.area for c in loop.candidates if c.meets)


def test_unmet_bound_ends_on_the_count_and_is_listed(tmp_path):
    def evaluate(number, chosen):
        return 2.0, _figures(1.5 + 0.01 * number)
    loop = size.Loop("prelix__inv_1", INVERTER, LIMIT, evaluate, count=6, say=lambda _: None)
    report = loop.run()
    assert report["evaluated"] == 6
    assert report["converged"] is False
    assert report["stop"] == "stopped on the count"
    assert report["chosen"] == 0
    lines = size.write_over_bound(tmp_path / "over.txt", [report], LIMIT, DRIVE)
    assert len(lines) == 3
    assert "1.500 at tt" in lines[0]
    assert all("out of reach with the largest size tried, least 1.500" in line for line in lines)
    assert DRIVE in lines[2] and DRIVE not in lines[0]
    limits = tomllib.loads((ROOT / "signoff" / "prelix.limits.toml").read_text())
    text = (tmp_path / "over.txt").read_text()
    assert size.pending_misses(text, "", limits) == [
        "prelix:spec:inv_1_arc_delay", "prelix:spec:inv_1_delay", "prelix:spec:inv_1_driven_delay"]
    pending = "\n".join(f"prelix:spec:inv_1_{row} reason"
                        for row in ("delay", "arc_delay", "driven_delay"))
    assert size.pending_misses(text, pending, limits) == []


def test_failed_candidate_is_never_chosen():
    def evaluate(number, chosen):
        if number == 1:
            raise size.CandidateError("signoff extract failed (exit 1): no layout")
        if number == 2:
            raise size.SizeError("a_ramp_rise measured on one cell only")
        return 10.0 - number, _figures(0.9 if number in (1, 2) else 1.2)
    lines = []
    loop = size.Loop("prelix__inv_1", INVERTER, LIMIT, evaluate, count=4, say=lines.append)
    report = loop.run()
    failed = [c for c in loop.candidates if c.status == "failed"]
    assert [c.number for c in failed] == [1, 2]
    assert "FAILED: signoff extract failed" in lines[1]
    assert report["chosen"] not in (1, 2)


def test_every_candidate_failed_has_no_choice():
    def evaluate(number, chosen):
        raise size.CandidateError("garbled")
    loop = size.Loop("prelix__inv_1", INVERTER, LIMIT, evaluate, count=3, say=lambda _: None)
    report = loop.run()
    assert report["chosen"] is None
    assert size.over_bound_lines(report, LIMIT) == ["prelix__inv_1    no candidate was measured"]


def test_count_of_one_runs_the_start_alone():
    seen = []

    def evaluate(number, chosen):
        seen.append(chosen)
        return 1.0, _figures(0.9)
    size.Loop("prelix__inv_1", INVERTER, LIMIT, evaluate, count=1, say=lambda _: None).run()
    assert seen == [size.start(INVERTER)]


@pytest.mark.parametrize("areas", [(3.0, 2.0), (2.0, 3.0)])
def test_best_takes_least_area_in_both_orders(areas):
    first = size.Candidate(0, ((1, 0.42), (1, 0.55)), "a", "ok", area=areas[0], gate_width=1.0,
                           excess=0.9)
    second = size.Candidate(1, ((2, 0.42), (1, 0.55)), "b", "ok", area=areas[1], gate_width=1.0,
                            excess=0.9)
    assert size.best([first, second]).area == 2.0
    assert size.best([second, first]).area == 2.0


def test_best_ties_on_gate_width_and_prefers_meeting():
    small = size.Candidate(0, (), "a", "ok", area=2.0, gate_width=1.5, excess=0.99)
    wide = size.Candidate(1, (), "b", "ok", area=2.0, gate_width=1.9, excess=0.5)
    over = size.Candidate(2, (), "c", "ok", area=1.0, gate_width=1.0, excess=1.01)
    assert size.best([wide, over, small]) is small
    assert size.best([over]) is over


def test_converged_needs_every_smaller_neighbour_tried():
    incumbent = size.Candidate(0, ((2, 0.42), (2, 0.55)), "a", "ok", area=2.0, gate_width=1.0,
                               excess=0.9)
    smaller = [size.Candidate(number, moved, "b", "ok", area=1.5, gate_width=1.0, excess=1.2)
               for number, moved in enumerate([((1, 0.42), (2, 0.55)), ((2, 0.40), (2, 0.55)),
                                               ((2, 0.42), (1, 0.55)), ((2, 0.42), (2, 0.50))], 1)]
    assert [moved for _, moved in size.smaller(INVERTER, incumbent.size)] == \
        [c.size for c in smaller]
    assert not size.converged(INVERTER, [incumbent] + smaller[:3], incumbent)
    assert size.converged(INVERTER, [incumbent] + smaller, incumbent)
    smaller[3].excess = 0.95
    assert not size.converged(INVERTER, [incumbent] + smaller, incumbent)


def test_neighbours_change_width_as_well_as_count():
    steps = dict((moved, label) for label, moved in size.neighbours(INVERTER, ((2, 0.42), (2, 0.55))))
    assert ((2, 0.40), (2, 0.55)) in steps
    assert ((3, 0.42), (2, 0.55)) in steps
    # next total up from 2 x 0.42 = 0.84 um is 3 x 0.36 = 1.08 um
    assert steps[((3, 0.36), (2, 0.55))] == "n next total up"
    assert all(1 <= f <= 6 for moved in steps for f, _ in moved)
    assert len(steps) == len(set(steps))


def test_neighbours_stay_inside_the_space():
    low = ((1, 0.36), (1, 0.42))
    high = size.largest(INVERTER)
    every = set(size.space(INVERTER))
    assert size.smaller(INVERTER, low) == []
    assert all(moved in every for _, moved in size.neighbours(INVERTER, low))
    assert all(moved in every for _, moved in size.neighbours(INVERTER, high))


def test_design_has_no_repeats():
    points = size.design(NAND, size.start(NAND))
    sizes = [point for _, point in points]
    assert len(sizes) == len(set(sizes))
    assert sizes[0] == size.start(NAND)


def test_bad_count_refused():
    with pytest.raises(size.SizeError, match="at least 1"):
        size.Loop("prelix__inv_1", INVERTER, LIMIT, _model(None), count=0)


# ------------------------------------------------------------------------------
# Sizes file and over-bound list
# ------------------------------------------------------------------------------

SIZES = """# banner
[prelix__inv_1]
family  = "inverter"
wn      = 0.42
wp      = 0.55
fingers = 2

# inv_2 note
[prelix__inv_2]
family = "inverter"
wn     = 0.42
wp     = 0.55
fingers = 4
"""


def test_rewrite_keeps_comments_and_other_tables():
    entry = size.entry_for(tomllib.loads(SIZES)["prelix__inv_1"], ((3, 0.4), (2, 0.5)))
    text = size.rewrite(SIZES, "prelix__inv_1", entry)
    parsed = tomllib.loads(text)
    assert parsed["prelix__inv_1"] == {"family": "inverter", "wn": 0.4, "wp": 0.5, "fingers": 2,
                                       "fingers_n": 3}
    assert parsed["prelix__inv_2"]["fingers"] == 4
    assert "# inv_2 note" in text and "# banner" in text


def test_rewrite_of_a_missing_table_fails():
    with pytest.raises(size.SizeError, match="no table"):
        size.rewrite(SIZES, "prelix__nor2_1", {"family": "nor"})


def test_committed_sizes_rewrite_to_themselves():
    text = (ROOT / "cells" / "sizes.toml").read_text()
    for cell in ("prelix__inv_1", "prelix__nand2_1", "prelix__buf_2"):
        entry = tomllib.loads(text)[cell]
        again = tomllib.loads(size.rewrite(text, cell, size.entry_for(entry, size.start(entry))))
        assert size.start(again[cell]) == size.start(entry)


def test_over_bound_file_keeps_other_cells(tmp_path):
    path = tmp_path / "over.txt"
    path.write_text("# banner\nprelix__nor2_1  driven.nor2_1_ratio  1.5 at tt\n")

    def evaluate(number, chosen):
        return 1.0, _figures(1.2)
    report = size.Loop("prelix__inv_1", INVERTER, LIMIT, evaluate, count=1,
                       say=lambda _: None).run()
    size.write_over_bound(path, [report], LIMIT, DRIVE)
    text = path.read_text()
    assert "prelix__nor2_1" in text and text.count("prelix__inv_1") == 3


@pytest.mark.parametrize("line, message", [
    ("prelix__inv_1", "garbled"),
    ("prelix__inv_1 delay.nocell_ratio 1.2 at tt", "no specification row"),
])
def test_garbled_over_bound_line_fails(line, message):
    limits = tomllib.loads((ROOT / "signoff" / "prelix.limits.toml").read_text())
    with pytest.raises(size.SizeError, match=message):
        size.pending_misses(line + "\n", "", limits)


# ------------------------------------------------------------------------------
# Fault patch
# ------------------------------------------------------------------------------

def test_fault_patch_turns_the_worst_into_the_least(tmp_path):
    import importlib.util
    import subprocess

    patch = ROOT / "tests" / "faults" / "loop_keeps_minimum.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "prelix").mkdir()
    (tmp_path / "prelix" / "size.py").write_text((ROOT / "prelix" / "size.py").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("patched_size", tmp_path / "prelix" / "size.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    assert patched.worst([3.0, 1.0, 2.0]) == 1.0
    assert size.worst([3.0, 1.0, 2.0]) == 3.0


def test_loop_that_runs_out_of_candidates_says_so():
    entry = {"family": "inverter", "wn": 0.36, "wp": 0.42, "fingers": 1}

    def evaluate(number, chosen):
        return 1.0, _figures(1.5)
    loop = size.Loop("prelix__inv_1", entry, LIMIT, evaluate, count=600, say=lambda _: None)
    report = loop.run()
    assert report["evaluated"] == 576
    assert report["stop"] == "stopped with no untried candidate"
    assert report["converged"] is False


@pytest.mark.parametrize("pending, missing", [
    ("prelix:spec:inv_1_delay* reason", []),
    ("prelix:spec:inv_1_del* reason", []),
    ("prelix:spec:inv_1_arc_delay* reason", ["prelix:spec:inv_1_delay"]),
    ("prelix:spec:inv_2_delay reason", ["prelix:spec:inv_1_delay"]),
])
def test_pending_row_may_name_an_over_bound_row_through_a_star(pending, missing):
    limits = tomllib.loads((ROOT / "signoff" / "prelix.limits.toml").read_text())
    line = "prelix__inv_1    delay.inv_1_ratio        1.2 at tt\n"
    assert size.pending_misses(line, pending + "\n", limits) == missing
