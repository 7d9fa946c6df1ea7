# ------------------------------------------------------------------------------
# test_keeper.py     Keeper bench schedule, deck and measures
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from prelix import domino, keeper, prestop

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
NETWORKS = prestop.networks(ROOT / "cells" / "sizes.toml")
VDD = 1.8


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output, tests, true", [("GT", 10, 6), ("LT", 10, 6), ("EQOUT", 12, 4)])
def test_every_vector_that_leaves_the_node_high(output, tests, true):
    cycles = keeper.schedule(NETWORKS[output])
    assert sum(cycle.kind == "test" for cycle in cycles) == tests
    assert sum(cycle.kind == "contention" for cycle in cycles) == true
    assert [cycle.kind for cycle in cycles].count("noise") == 1


def test_test_vectors_counted_by_hand():
    # GT is true for A > B: 6 of the 16 vectors, so 10 leave its node high
    high = [data for data in domino.data_vectors()
            if 2 * data["A1"] + data["A0"] <= 2 * data["B1"] + data["B0"]]
    found = [cycle.data for cycle in keeper.schedule(NETWORKS["GT"]) if cycle.kind == "test"]
    assert found == high


@pytest.mark.parametrize("output", ["GT", "LT", "EQOUT"])
def test_each_test_follows_its_set_up_vector(output):
    cycles = keeper.schedule(NETWORKS[output])
    plan = domino.keeper_plan(NETWORKS[output])
    tests = [index for index, cycle in enumerate(cycles) if cycle.kind == "test"]
    for index, (test, set_ups) in zip(tests, plan):
        assert cycles[index].data == test
        assert [cycle.data for cycle in cycles[index - len(set_ups):index]] == set_ups
        assert all(cycle.kind == "set-up" for cycle in cycles[index - len(set_ups):index])


@pytest.mark.parametrize("output", ["GT", "EQOUT"])
def test_set_up_and_test_vectors_leave_the_node_high(output):
    tree = domino.parse(NETWORKS[output])
    for cycle in keeper.schedule(NETWORKS[output]):
        state = {**domino.rails(cycle.data), domino.FOOT: 1}
        assert domino.value(tree, state) == (cycle.kind == "contention")


def test_vector_under_test_arrives_at_the_setup_time():
    for cycle in keeper.schedule(NETWORKS["GT"]):
        if cycle.kind == "test":
            assert cycle.at("pre_rise") - cycle.at("data") == pytest.approx(keeper.SETUP_NS)


def test_vector_under_test_arrives_at_the_setup_time_in_the_deck():
    # edges read back from the committed deck: every data edge of a test
    # vector starts SETUP_NS before the PRE rise that follows it
    text = (ROOT / "benches" / "keeper.sp").read_text()
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    pre = _edges(sources["Vpre_gt"])
    rises = [time for time, level in pre if level]
    cycles = keeper.schedule(NETWORKS["GT"])
    tests = [cycle for cycle in cycles if cycle.kind == "test"]
    assert len(rises) == len(cycles)
    for pin in ("A1", "A0", "B1", "B0", "A1_N", "B1_N", "B0_N"):
        for time, _ in _edges(sources[f"V{pin.lower()}_gt"]):
            arrival = [cycle for cycle in tests if abs(cycle.at("data") - time) < 1e-6]
            if arrival:
                following = min(rise for rise in rises if rise > time)
                assert following - time == pytest.approx(keeper.SETUP_NS, abs=1e-6)
    assert any(abs(cycle.at("data") - time) < 1e-6 for cycle in tests
               for time, _ in _edges(sources["Va0_gt"]))


def _edges(line):
    """(start ns, new level) of each edge of a PWL source line."""
    points = line[line.index("PWL(") + 4:line.rindex(")")].split()
    pairs = list(zip(points[0::2], points[1::2]))
    found = []
    for (start, before), (_, after) in zip(pairs, pairs[1:]):
        if before != after:
            found.append((float(start.rstrip("n")), after != "0"))
    return found


def test_data_moves_only_while_pre_is_low_and_eqin_falls_after_pre():
    cycles = keeper.schedule(NETWORKS["GT"])
    pins = keeper.waves("GT", cycles)
    for before, cycle in zip(cycles, cycles[1:]):
        assert before.at("pre_fall") < before.at("eqin_fall") < cycle.at("data") < cycle.at("pre_rise")
        assert cycle.at("pre_rise") < cycle.at("eqin_rise") < cycle.at("pre_fall")
    assert pins["A1"] and pins["PRE"] and pins["EQIN"]


@pytest.mark.parametrize("setup", [-0.001, keeper.TEST_PRE_RISE_NS - keeper.SET_UP["data"] + 0.001])
def test_setup_time_outside_the_cycle_fails(setup):
    with pytest.raises(keeper.KeeperError, match="setup time"):
        keeper.schedule(NETWORKS["GT"], setup=setup)


@pytest.mark.parametrize("setup", [0.0, keeper.TEST_PRE_RISE_NS - keeper.SET_UP["data"]])
def test_setup_time_at_the_ends_of_the_cycle_passes(setup):
    cycles = keeper.schedule(NETWORKS["GT"], setup=setup)
    assert cycles[1].at("pre_rise") - cycles[1].at("data") == pytest.approx(setup)


def test_noise_vectors_by_hand():
    # GT: A = 00, B = 00 turns on B0_N, B1_N and A1_N, so a pulse on A0 alone
    # opens A0, B0_N, B1_N, A1_N and EQIN, the five-high path
    gt, lt, eqout = (keeper.noise_vector(NETWORKS[output]) for output in ("GT", "LT", "EQOUT"))
    assert (domino.label(gt[0]), gt[1]) == ("a00b00", "A0")
    assert (domino.label(lt[0]), lt[1]) == ("a00b00", "B0")
    assert (domino.label(eqout[0]), eqout[1]) == ("a00b01", "A0")


def test_noise_pulse_is_the_stated_trapezoid():
    cycles = keeper.schedule(NETWORKS["GT"])
    pin, text = keeper.noise_source(cycles)
    noise = next(cycle for cycle in cycles if cycle.kind == "noise")
    assert pin == "A0"
    points = text[4:-1].split()
    times = [float(value.rstrip("n")) for value in points[2::2]]
    assert points[3::2] == ["0", f"{{{keeper.NOISE_FRAC}*vdd}}", f"{{{keeper.NOISE_FRAC}*vdd}}", "0"]
    assert times[0] == pytest.approx(noise.at("pulse"))
    assert times[1] - times[0] == pytest.approx(keeper.NOISE_EDGE_NS)
    assert times[2] - times[1] == pytest.approx(keeper.NOISE_WIDTH_NS)
    assert noise.at("pulse") > noise.at("eqin_rise")


def test_network_that_no_pin_opens_alone_fails():
    with pytest.raises(keeper.KeeperError, match="no single data pin"):
        keeper.noise_vector("A1&A1_N&B1&B1_N&EQIN")


def test_deck_is_generated_and_committed():
    text = keeper.deck_text(ROOT / "cells", ROOT / "cells" / "sizes.toml")
    assert text.splitlines()[4].startswith(f"* Generated by {keeper.COMMAND}")
    assert (ROOT / "benches" / "keeper.sp").read_text() == text


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
RAMP = [0.0, 0.5, 1.0, 1.5, 1.8]


def test_crossing_inside_the_window():
    assert keeper.crossing(TIME, RAMP, 0.9, True, 0.0, 4e-9) == pytest.approx(1.8e-9)


def test_crossing_just_outside_the_window_fails():
    with pytest.raises(keeper.KeeperError):
        keeper.crossing(TIME, RAMP, 0.9, True, 0.0, 1.79e-9)


def test_crossing_just_inside_the_window():
    assert keeper.crossing(TIME, RAMP, 0.9, True, 0.0, 1.81e-9) == pytest.approx(1.8e-9)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(keeper.KeeperError, match="no rise"):
        keeper.crossing(TIME, [0.0] * 5, 0.9, True, 0.0, 4e-9)


def test_falling_crossing_is_not_a_rise():
    with pytest.raises(keeper.KeeperError):
        keeper.crossing(TIME, list(reversed(RAMP)), 0.9, True, 0.0, 4e-9)
    assert keeper.crossing(TIME, list(reversed(RAMP)), 0.9, False, 0.0, 4e-9) == pytest.approx(2.2e-9)


def test_last_crossing():
    values = [1.8, 1.0, 1.8, 1.0, 1.8]
    assert keeper.crossing(TIME, values, 1.7, True, 0.0, 4e-9, last=True) > 3e-9
    assert keeper.crossing(TIME, values, 1.7, True, 0.0, 4e-9) < 2e-9


@pytest.mark.parametrize("values", [[(0.7, "a"), (0.8, "b")], [(0.8, "b"), (0.7, "a")]])
def test_least_and_greatest_in_both_orders(values):
    assert keeper.worst(values, greatest=False) == (0.7, "a")
    assert keeper.worst(values, greatest=True) == (0.8, "b")


def test_nothing_to_reduce_fails():
    with pytest.raises(keeper.KeeperError):
        keeper.worst([], greatest=True)


def test_value_outside_the_run_fails():
    with pytest.raises(keeper.KeeperError):
        keeper.value_at(TIME, RAMP, 5e-9)


@pytest.mark.parametrize("name", ["char_wrdata_empty.txt", "char_wrdata_garbled.txt",
                                  "char_wrdata_header_only.txt", "char_wrdata_not_numbers.txt"])
def test_empty_or_garbled_waves_fail(name):
    with pytest.raises(keeper.KeeperError):
        keeper.read_waves(CASES / name)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(keeper.KeeperError):
        keeper.post(tmp_path, VDD, ROOT / "cells" / "sizes.toml")


def test_missing_vector_fails():
    with pytest.raises(keeper.KeeperError, match="no vector"):
        keeper.measure_cell({"time": TIME}, "GT", NETWORKS["GT"], VDD)


# ------------------------------------------------------------------------------
# Measures on a made-up run
# ------------------------------------------------------------------------------

def _run(output, floor=0.8, leftover=0.0, late=False, noise=0.7, back=True):
    """Waveforms of one cell: the node dips to FLOOR VDD in each test and to
    NOISE VDD after the pulse, coming back when BACK."""
    network = NETWORKS[output]
    cycles = keeper.schedule(network)
    names = keeper.nodes(output)
    inner = keeper.internal_nodes(output, network)
    step = 0.01e-9
    stop = sum(cycle.length for cycle in cycles) * 1e-9
    time = [index * step for index in range(int(stop / step) + 2)]
    node, out = [], []
    for at in time:
        cycle = next((c for c in cycles if c.start * 1e-9 <= at < (c.start + c.length) * 1e-9), cycles[-1])
        level, high = VDD, 0.0
        if cycle.kind == "test":
            rise = cycle.middle("pre_rise") * 1e-9
            if rise <= at <= rise + 0.5e-9:
                level, high = floor * VDD, 0.05 * VDD
        elif cycle.kind == "noise":
            pulse = cycle.at("pulse") * 1e-9
            if pulse + 0.1e-9 <= at and (not back or at <= pulse + 1.1e-9):
                level = noise * VDD
        elif cycle.kind == "contention":
            rise = cycle.middle("eqin_rise") * 1e-9
            settle = rise + (2.5e-9 if late else 0.3e-9)
            down = cycle.middle("pre_fall") * 1e-9 + 0.1e-9
            high = VDD if settle <= at < down else 0.0
        node.append(level)
        out.append(high)
    columns = {"time": time, names["node"]: node, names["out"]: out}
    for name in inner.values():
        columns[name] = [leftover * VDD] * len(time)
    return columns


def _figures(**options):
    return {name: value for name, value, _ in
            keeper.figures(_run("GT", **options), {"GT": NETWORKS["GT"]}, VDD)}


def test_made_up_run_gives_its_figures():
    figures = _figures()
    assert figures["prestop2_1_floor_frac"] == pytest.approx(0.8)
    assert figures["prestop2_1_output_frac"] == pytest.approx(0.05)
    assert 0.0 < figures["prestop2_1_restore_ns"] <= 0.51
    assert figures["prestop2_1_noise_floor_frac"] == pytest.approx(0.7)
    assert figures["prestop2_1_noise_restore_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["prestop2_1_contention_ps"] == pytest.approx(300, abs=15)
    assert figures["prestop2_1_precharge_ps"] == pytest.approx(100, abs=15)


def test_node_already_low_when_pre_rises_restores_from_there():
    # the vector arrives SETUP_NS before PRE, so sharing can start the
    # window below the restore level
    cycles = keeper.schedule(NETWORKS["GT"])
    test = next(cycle for cycle in cycles if cycle.kind == "test")
    rise = test.middle("pre_rise") * 1e-9
    time = [rise - 1e-9, rise, rise + 1e-9, rise + 2e-9]
    node = [0.9 * VDD, 0.9 * VDD, 0.9 * VDD, VDD]
    restore = keeper._restore(time, node, VDD, rise, rise + 2e-9, 0.9 * VDD)
    assert restore == pytest.approx(1.5, abs=0.01)


def test_floor_above_the_restore_level_restores_at_once():
    assert _figures(floor=0.96)["prestop2_1_restore_ns"] == 0.0


def test_node_that_never_comes_back_after_the_pulse_gives_no_value():
    figures = _figures(back=False)
    assert math.isnan(figures["prestop2_1_noise_restore_ns"])
    assert figures["prestop2_1_floor_frac"] == pytest.approx(0.8)


def test_pulse_that_leaves_the_node_above_the_restore_level_fails_the_run():
    with pytest.raises(keeper.KeeperError, match="not below 0.95"):
        _figures(noise=0.951)


def test_pulse_just_under_the_restore_level_is_measured():
    assert _figures(noise=0.949)["prestop2_1_noise_floor_frac"] == pytest.approx(0.949)


def test_net_left_high_fails_the_run():
    with pytest.raises(keeper.KeeperError, match="when the vector arrives"):
        _figures(leftover=0.11)


def test_net_just_under_the_clear_level_passes():
    _figures(leftover=0.09)


def test_contention_outside_the_window_gives_no_value():
    # NaN prints as no value, so the sign-off fails that row alone
    figures = _figures(late=True)
    assert math.isnan(figures["prestop2_1_contention_ps"])
    assert figures["prestop2_1_floor_frac"] == pytest.approx(0.8)


@pytest.mark.parametrize("values", [[(math.nan, "a"), (0.8, "b")], [(0.8, "b"), (math.nan, "a")]])
def test_missing_value_is_the_worst_in_both_orders(values):
    for greatest in (True, False):
        assert math.isnan(keeper.worst(values, greatest)[0])
