# ------------------------------------------------------------------------------
# test_size_choice.py     Loop choice, reach, front and whole-space table
# ------------------------------------------------------------------------------

import pytest

from prelix import size

LIMIT = {f"{kind}.inv_1_{row}": 1.0 for kind, row in
         (("delay", "ratio"), ("delay", "arc_ratio"), ("driven", "ratio"))}
INVERTER = {"family": "inverter", "wn": 0.42, "wp": 0.55, "fingers": 2}
DELAY, ARC, DRIVEN = "delay.inv_1_ratio", "delay.inv_1_arc_ratio", "driven.inv_1_ratio"
DRIVE = "drive per um at ss against the kit: nfet 0.87 to 0.89, pfet 0.85 to 0.93 (make drive)"


def _candidate(number, area, delay=(0.9, 0.9), driven=(1.1, 1.1), arc=None, gate=1.0,
               size_=None):
    """A measured candidate with its figures by (tt, ss)."""
    arc = arc or delay
    figures = {corner: {"worst_ps": 100.0, "kit_worst_ps": 100.0, "delay_ratio": delay[index],
                        "arc_ratio": arc[index], "driven_ratio": driven[index]}
               for index, corner in enumerate(("tt", "ss"))}
    candidate = size.Candidate(number, size_ or ((1 + number % 6, 0.42), (1, 0.55)), "test", "ok",
                               area=area, gate_width=gate, figures=figures)
    candidate.ratios = size.ratios_of(figures, LIMIT, "inv_1")
    candidate.excess = size.excess(figures, LIMIT, "inv_1")
    return candidate


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_meeting_candidates_take_least_area_in_both_orders(order):
    pair = [_candidate(0, 3.0, driven=(0.9, 0.95)), _candidate(1, 2.0, driven=(0.8, 0.8))]
    chosen, traded = size.choose([pair[i] for i in order])
    assert chosen.number == 1 and traded == {}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unmet_rows_take_least_worst_figure_in_both_orders(order):
    pair = [_candidate(0, 2.0, driven=(1.05, 1.20)), _candidate(1, 3.0, driven=(1.05, 1.10))]
    chosen, _ = size.choose([pair[i] for i in order])
    assert chosen.number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_within_one_percent_the_least_area_wins(order):
    # 1.105 is 0.45% over 1.100
    pair = [_candidate(0, 3.0, driven=(1.0, 1.100)), _candidate(1, 2.0, driven=(1.0, 1.105))]
    chosen, _ = size.choose([pair[i] for i in order])
    assert chosen.number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_just_past_one_percent_the_lesser_figure_wins(order):
    # 1.1112 is 1.02% over 1.100
    pair = [_candidate(0, 3.0, driven=(1.0, 1.100)), _candidate(1, 2.0, driven=(1.0, 1.1112))]
    chosen, _ = size.choose([pair[i] for i in order])
    assert chosen.number == 0


def test_tie_on_area_within_one_percent_takes_least_gate_width():
    wide = _candidate(0, 2.0, driven=(1.0, 1.100), gate=2.0)
    narrow = _candidate(1, 2.0, driven=(1.0, 1.104), gate=1.5)
    assert size.choose([wide, narrow])[0] is narrow
    assert size.choose([narrow, wide])[0] is narrow


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_candidate_within_one_percent_failing_a_met_row_is_not_kept(order):
    # the case of the design review's E3: the smaller candidate is within 1%
    # of the least worst figure but misses the tt delay row that the other met
    kept = _candidate(0, 2.8, delay=(0.993, 1.02), driven=(1.043, 1.126))
    lost = _candidate(1, 2.3, delay=(1.046, 1.03), driven=(1.05, 1.127))
    chosen, traded = size.choose([[kept, lost][i] for i in order])
    assert chosen is kept
    assert traded == {}


def test_met_rows_bind_even_against_a_far_better_figure():
    meets_delay = _candidate(0, 3.0, delay=(0.99, 0.99), driven=(1.3, 1.3))
    better = _candidate(1, 2.0, delay=(1.01, 1.01), driven=(1.1, 1.1))
    assert size.choose([better, meets_delay])[0] is meets_delay


def test_rows_met_apart_are_traded_with_their_candidate():
    tt_only = _candidate(0, 2.0, delay=(0.98, 1.05), driven=(1.2, 1.2))
    ss_only = _candidate(1, 2.5, delay=(1.05, 0.97), driven=(1.1, 1.1))
    chosen, traded = size.choose([tt_only, ss_only])
    assert chosen is ss_only
    assert traded == {(ARC, "tt"): 0, (DELAY, "tt"): 0}


def test_failed_candidates_are_never_chosen():
    failed = size.Candidate(0, ((1, 0.36), (1, 0.42)), "test", "failed", error="no route")
    assert size.choose([failed]) == (None, {})
    good = _candidate(1, 9.0, driven=(1.5, 1.5))
    assert size.choose([failed, good])[0] is good


# ------------------------------------------------------------------------------
# Reach and front
# ------------------------------------------------------------------------------

def _reach(candidates):
    chosen, traded = size.choose(candidates)
    return size.reach(candidates, INVERTER, chosen, traded)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reach_takes_least_of_each_row_and_corner_in_both_orders(order):
    pair = [_candidate(0, 2.0, delay=(0.95, 0.93), driven=(1.02, 1.15),
                       size_=((2, 0.42), (2, 0.55))),
            _candidate(1, 3.0, delay=(0.90, 0.97), driven=(1.06, 1.09),
                       size_=((3, 0.42), (3, 0.55)))]
    found = _reach([pair[i] for i in order])
    assert found[DRIVEN]["tt"]["candidate"] == 0 and found[DRIVEN]["tt"]["ratio"] == 1.02
    assert found[DRIVEN]["ss"]["candidate"] == 1 and found[DRIVEN]["ss"]["ratio"] == 1.09
    assert found[DELAY]["tt"]["candidate"] == 1 and found[DELAY]["tt"]["ratio"] == 0.90
    assert found[DELAY]["ss"]["candidate"] == 0 and found[DELAY]["ss"]["ratio"] == 0.93
    assert found[DELAY]["tt"]["state"] == "met"


def test_unmet_row_is_out_of_reach_with_the_largest_size_tried():
    candidates = [_candidate(0, 2.0, driven=(1.05, 1.10), size_=((2, 0.42), (2, 0.55))),
                  _candidate(1, 9.0, driven=(1.20, 1.25), size_=size.largest(INVERTER))]
    found = _reach(candidates)
    assert found[DRIVEN]["ss"]["state"] == "out of reach"
    assert found[DRIVEN]["tt"]["state"] == "out of reach"


def test_unmet_row_is_not_reached_without_the_largest_size():
    candidates = [_candidate(0, 2.0, driven=(1.05, 1.10), size_=((2, 0.42), (2, 0.55))),
                  _candidate(1, 9.0, driven=(1.20, 1.25), size_=((6, 0.42), (5, 0.55)))]
    found = _reach(candidates)
    assert found[DRIVEN]["ss"]["state"] == "not reached within the count"


def test_failed_largest_size_does_not_count_as_tried():
    failed = size.Candidate(1, size.largest(INVERTER), "test", "failed", error="no route")
    found = _reach([_candidate(0, 2.0, driven=(1.05, 1.10)), failed])
    assert found[DRIVEN]["ss"]["state"] == "not reached within the count"


def test_over_bound_lines_say_reach_trade_and_drive():
    tt_only = _candidate(0, 2.0, delay=(0.98, 1.05), driven=(1.2, 1.2))
    ss_only = _candidate(1, 2.5, delay=(1.05, 0.97), driven=(1.1, 1.1), size_=size.largest(INVERTER))
    loop = size.Loop("prelix__inv_1", INVERTER, LIMIT, None, count=2, say=lambda _: None)
    loop.candidates = [tt_only, ss_only]
    chosen, traded = size.choose(loop.candidates)
    report = {"cell": "prelix__inv_1", "chosen": chosen.number, "evaluated": 2,
              "candidates": [vars(c) for c in loop.candidates],
              "reach": size.reach(loop.candidates, INVERTER, chosen, traded)}
    lines = {line.split()[1]: line for line in size.over_bound_lines(report, LIMIT, DRIVE)}
    assert "tt traded, met by candidate 1 at 0.980" in lines[DELAY]
    assert "ss out of reach with the largest size tried, least 1.100" in lines[DRIVEN] and lines[DRIVEN].endswith(DRIVE)
    assert DRIVE not in lines[DELAY]
    with pytest.raises(size.SizeError, match="no drive figures"):
        size.over_bound_lines(report, LIMIT, None)
    del report["reach"]
    with pytest.raises(size.SizeError, match="no reach"):
        size.over_bound_lines(report, LIMIT, DRIVE)


def test_front_keeps_only_undominated_candidates():
    candidates = [_candidate(0, 2.0, driven=(1.2, 1.2)), _candidate(1, 3.0, driven=(1.1, 1.1)),
                  _candidate(2, 3.0, driven=(1.15, 1.15)), _candidate(3, 4.0, driven=(1.1, 1.1)),
                  _candidate(4, 5.0, driven=(1.05, 1.05))]
    assert [c.number for c in size.front(candidates)] == [0, 1, 4]
    assert [c.number for c in size.front(candidates[::-1])] == [0, 1, 4]


# ------------------------------------------------------------------------------
# Whole-space table
# ------------------------------------------------------------------------------

def _table(failed=()):
    results = {}
    for number, chosen in enumerate(size.space(INVERTER)):
        if chosen in failed:
            results[chosen] = "stick step failed (exit 1): no route"
            continue
        total = sum(size.totals(chosen))
        figure = {"worst_ps": 100.0 / total, "kit_worst_ps": 110.0, "delay_ratio": 0.9 / total,
                  "arc_ratio": 0.95 / total, "driven_ratio": 1.0 + 0.01 * (number % 7)}
        results[chosen] = (1.0 + total, {"tt": figure, "ss": dict(figure)})
    twin = {"tt": {"kit_worst_ps": 110.0}, "ss": {"kit_worst_ps": 150.0}}
    return results, size.table_text("prelix__inv_1", INVERTER, results, twin, "abc1234")


def test_table_reads_back_as_written():
    failed = (size.largest(INVERTER),)
    results, text = _table(failed)
    assert "at commit abc1234" in text
    found = size.read_table(text, INVERTER)
    assert found[failed[0]].startswith("stick step failed")
    for chosen, outcome in results.items():
        if not isinstance(outcome, str):
            assert found[chosen][0] == pytest.approx(outcome[0], abs=1e-4)
            assert found[chosen][1]["ss"]["driven_ratio"] == pytest.approx(
                outcome[1]["ss"]["driven_ratio"], rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "header"),
    (lambda lines: lines[:-1], "missing"),
    (lambda lines: lines + [lines[-1]], "twice"),
    (lambda lines: lines[:-1] + [lines[-1].replace("\t", " ", 1)], "fields"),
    (lambda lines: lines[:-1] + [lines[-1].replace("6x0.55", "7x0.55")], "outside"),
    (lambda lines: lines[:-1] + [lines[-1].replace("6x0.42", "6.0.42")], "garbled"),
    (lambda lines: lines[:-1] + ["\t".join(lines[-1].split("\t")[:3] + ["nan"]
                                           + lines[-1].split("\t")[4:])], "positive"),
    (lambda lines: lines[:-1] + ["\t".join(lines[-1].split("\t")[:3] + ["fast"]
                                           + lines[-1].split("\t")[4:])], "not a number"),
    (lambda lines: lines[:-1] + ["\t".join(lines[-1].split("\t")[:3] + ["-1"]
                                           + lines[-1].split("\t")[4:])], "positive"),
    (lambda lines: lines[:-1] + [lines[-1] + "error text"], "holds figures"),
])
def test_garbled_table_fails(change, message):
    _, text = _table()
    lines = text.splitlines()
    with pytest.raises(size.SizeError, match=message):
        size.read_table("\n".join(change(lines)) + "\n", INVERTER)


def test_table_candidates_choose_like_the_loop():
    results, text = _table()
    candidates = size.table_candidates(size.read_table(text, INVERTER), INVERTER, LIMIT, "inv_1")
    assert len(candidates) == 576 and all(c.ok for c in candidates)
    chosen, _ = size.choose(candidates)
    least = min(c.excess for c in candidates)
    near = [c for c in candidates if c.excess <= least * 1.01]
    assert chosen in near and chosen.area == min(c.area for c in near)


def test_reach_lines_name_the_size_that_reached_each_figure():
    candidates = [_candidate(0, 2.0, driven=(1.05, 1.10), size_=((2, 0.42), (2, 0.55))),
                  _candidate(1, 9.0, driven=(1.20, 1.08), size_=size.largest(INVERTER))]
    chosen, traded = size.choose(candidates)
    report = {"cell": "prelix__inv_1", "reach": size.reach(candidates, INVERTER, chosen, traded),
              "traded": []}
    lines = size.reach_lines(report, LIMIT, INVERTER)
    assert len(lines) == 6
    assert ("prelix__inv_1 reach driven.inv_1_ratio at ss: least 1.080 (candidate 2, "
            "n 6x0.42 p 6x0.55), at most 1, out of reach") in lines


# ------------------------------------------------------------------------------
# Chosen candidate's energy and twin area
# ------------------------------------------------------------------------------

def test_energy_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(size.SizeError, match="energy per cycle of prelix__inv_1"):
        size.cycle_energies("prelix__inv_1", tmp_path, 0, tmp_path / "driver.spice")


def test_twin_area_from_a_lef_without_the_twin_fails(tmp_path, monkeypatch):
    lef = tmp_path / size.KIT_LEF
    lef.parent.mkdir(parents=True)
    lef.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    monkeypatch.setattr(size, "kit_root", lambda: tmp_path)
    with pytest.raises(size.SizeError, match="area of sky130_fd_sc_hd__inv_1"):
        size.twin_area("prelix__inv_1")


def test_chosen_line_puts_area_and_energy_beside_the_twin():
    candidate = _candidate(0, 2.8152, driven=(1.056, 1.084))
    report = {"cell": "prelix__inv_1", "chosen": 0, "evaluated": 32, "stop": "stopped on the count",
              "candidates": [vars(candidate)], "twin_area": 3.7536,
              "energy": {"tt": {"cell_fj": 15.86, "twin_fj": 14.31},
                         "ss": {"cell_fj": 12.69, "twin_fj": 11.57}}}
    line = size.chosen_line(report, INVERTER)
    assert "area 2.8152 um2 (twin 3.7536)" in line
    assert "15.86 fJ at tt (twin 14.31), 12.69 fJ at ss (twin 11.57)" in line
