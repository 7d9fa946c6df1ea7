# ------------------------------------------------------------------------------
# test_char_measure.py     Edge measurements, energy and the record build
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from prelix.char import CharError
from prelix.char import deck
from prelix.char import measure
from prelix.char.corner import Corner
from prelix.char.record import validate
from prelix.char.wave import Waves
from prelix.logic import Cell

VDD = 1.8
TT = Corner("tt", "tt", VDD, 25)
INVERTER = Cell("prelix__inv_1", ["A"], {"Y": "!A"})
XOR = Cell("prelix__xor2_1", ["A", "B"], {"Y": "A^B"})


# ------------------------------------------------------------------------------
# Energy and charge
# ------------------------------------------------------------------------------

R, C = 10e3, 10e-15
TAU = R * C
SWITCH = 1e-9


def _times(end=6e-9):
    after = SWITCH + np.geomspace(1e-16, end - SWITCH, 3000)
    return np.concatenate((np.linspace(0, SWITCH, 11), after))


def test_supply_energy_of_rc_charge_is_cv2():
    # a VDD supply switched onto C through R at SWITCH
    time = _times()
    current = np.where(time > SWITCH, VDD / R * np.exp(-(time - SWITCH) / TAU), 0.0)
    energy = measure.supply_energy(time, VDD * current, 0.0, time[-1], SWITCH + TAU)
    assert energy == pytest.approx(C * VDD ** 2, rel=1e-3)


def test_supply_energy_less_leakage_before_and_after():
    time = _times()
    middle = SWITCH + TAU
    leakage = np.where(time < middle, 2e-9, 5e-9)
    current = np.where(time > SWITCH, VDD / R * np.exp(-(time - SWITCH) / TAU), 0.0)
    energy = measure.supply_energy(time, VDD * (current + leakage), 0.0, time[-1], middle)
    assert energy == pytest.approx(C * VDD ** 2, rel=1e-3)


def _ramp_into_rc(time, ramp):
    """Current of an ideal ramp source, 0 to VDD in RAMP from SWITCH, into R and C."""
    slope = VDD / ramp
    local = np.clip(time - SWITCH, 0, None)
    during = C * slope * (1 - np.exp(-np.minimum(local, ramp) / TAU))
    return np.where(local <= ramp, during, during * np.exp(-(local - ramp) / TAU))


def test_ramp_charge_over_swing_is_c():
    time = _times()
    current = _ramp_into_rc(time, 50e-12 / 0.6)
    capacitance = measure.charge_capacitance(time, current, 0.0, time[-1], VDD)
    assert capacitance == pytest.approx(C, rel=1e-3)


def test_falling_ramp_charge_over_swing_is_c():
    time = _times()
    current = -_ramp_into_rc(time, 1.5e-9 / 0.6)
    capacitance = measure.charge_capacitance(time, current, 0.0, time[-1], -VDD)
    assert capacitance == pytest.approx(C, rel=1e-3)


def test_charge_of_wrong_sign_fails():
    time = _times()
    current = -_ramp_into_rc(time, 50e-12 / 0.6)
    with pytest.raises(CharError, match="no capacitance"):
        measure.charge_capacitance(time, current, 0.0, time[-1], VDD)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def test_leakage_from_source_current():
    assert measure.leakage_nw(-5e-12, VDD, "x") == pytest.approx(9e-3)


def test_leakage_just_inside_floor_is_none():
    current = -measure.LEAKAGE_FLOOR_NW * 0.99e-9 / VDD
    assert measure.leakage_nw(current, VDD, "x") == 0.0


def test_negative_leakage_just_past_floor_fails():
    current = measure.LEAKAGE_FLOOR_NW * 1.01e-9 / VDD
    with pytest.raises(CharError, match="negative"):
        measure.leakage_nw(current, VDD, "prelix__inv_1 leakage !A")


# ------------------------------------------------------------------------------
# One edge of one copy
# ------------------------------------------------------------------------------

def _copy(plan, slew, load):
    return next(copy for copy in plan.copies if (copy.slew, copy.load) == (slew, load))


def _inverter_waves(plan, copy, fall_at, rise_at, edge_ns=0.1, settle=True):
    """Output falling linearly over EDGE_NS from FALL_AT (ns), rising from RISE_AT."""
    stop = plan.stop_ns
    time_ns = np.unique(np.concatenate((np.linspace(0, stop, 20001),
                                        [fall_at, fall_at + edge_ns,
                                         rise_at, rise_at + edge_ns])))
    out = np.interp(time_ns, [0, fall_at, fall_at + edge_ns, rise_at, rise_at + edge_ns, stop],
                    [VDD, VDD, 0, 0, VDD, VDD])
    if not settle:
        out = np.where(time_ns > rise_at, np.minimum(out, 0.9 * VDD), out)
    zero = np.zeros_like(out)
    names = ["time", copy.out, copy.input_current, copy.supply_current]
    return Waves(names, np.column_stack((time_ns * 1e-9, out, zero, zero)))


def test_inverter_edge_delay_and_transition():
    plan = deck.plan(INVERTER)
    copy = _copy(plan, 1, 2)
    half_ramp = 0.5 * copy.ramp_ns
    fall_at = plan.rise_start_ns + half_ramp + 0.02 - 0.05
    rise_at = plan.fall_start_ns + half_ramp + 0.03 - 0.05
    waves = _inverter_waves(plan, copy, fall_at, rise_at)

    falling = measure.edge_timing(waves, copy, "rise", plan, VDD)
    assert falling[0] == "fall"
    assert falling[1] == pytest.approx(0.02, abs=1e-6)
    assert falling[2] == pytest.approx(0.06, abs=1e-6)

    rising = measure.edge_timing(waves, copy, "fall", plan, VDD)
    assert rising[0] == "rise"
    assert rising[1] == pytest.approx(0.03, abs=1e-6)
    assert rising[2] == pytest.approx(0.06, abs=1e-6)


def test_negative_delay_of_slow_ramp_kept():
    plan = deck.plan(INVERTER)
    copy = _copy(plan, 4, 0)
    fall_at = plan.rise_start_ns + 0.5 * copy.ramp_ns - 0.2
    rise_at = plan.fall_start_ns + 0.5 * copy.ramp_ns
    waves = _inverter_waves(plan, copy, fall_at, rise_at)
    falling = measure.edge_timing(waves, copy, "rise", plan, VDD)
    assert falling[1] == pytest.approx(-0.15, abs=1e-6)


def test_output_switched_before_input_edge_fails():
    plan = deck.plan(INVERTER)
    copy = _copy(plan, 4, 0)
    waves = _inverter_waves(plan, copy, plan.rise_start_ns - 0.3, plan.fall_start_ns + 1.0)
    with pytest.raises(CharError, match="slew 1.5 ns, load 0.0005 pF, input rise: output 0 V"):
        measure.edge_timing(waves, copy, "rise", plan, VDD)


def test_output_not_settled_at_window_end_fails():
    plan = deck.plan(INVERTER)
    copy = _copy(plan, 1, 2)
    waves = _inverter_waves(plan, copy, plan.rise_start_ns + 0.1, plan.fall_start_ns + 0.1,
                            settle=False)
    with pytest.raises(CharError, match=r"prelix__inv_1 arc A->Y .* not a full rising edge"):
        measure.edge_timing(waves, copy, "fall", plan, VDD)


def test_output_just_inside_settled_band_passes():
    plan = deck.plan(INVERTER)
    copy = _copy(plan, 1, 2)
    waves = _inverter_waves(plan, copy, plan.rise_start_ns + 0.1, plan.fall_start_ns + 0.1)
    column = waves.index[copy.out]
    end = plan.fall_start_ns * 1e-9
    waves.data[:, column] = np.where(waves.scale > end - 2e-9,
                                     waves.data[:, column] + 0.0099 * VDD, waves.data[:, column])
    measure.edge_timing(waves, copy, "rise", plan, VDD)
    waves.data[:, column] += 0.0002 * VDD
    with pytest.raises(CharError, match="not a full falling edge"):
        measure.edge_timing(waves, copy, "rise", plan, VDD)


# ------------------------------------------------------------------------------
# Record build
# ------------------------------------------------------------------------------

def _edges(plan, delay_of):
    edges = {}
    for copy in plan.copies:
        edges[copy.index] = {}
        positive = plan.logic.value(copy.output, {**copy.side_state, copy.pin: 1}) == 1
        for edge in ("rise", "fall"):
            out = measure.output_edge(edge, positive)
            edges[copy.index][edge] = measure.Edge(
                out, delay_of(copy, out), 0.05, 0.001,
                0.002 + 0.001 * copy.slew + 0.0001 * copy.load)
    return edges


def test_build_takes_slowest_side_state():
    plan = deck.plan(XOR)

    def delay_of(copy, out):
        # B=0 is slow on a rising output, B=1 on a falling one
        side = copy.side_state.get("B", copy.side_state.get("A"))
        slow = (out == "rise") == (side == 0)
        return 0.3 if slow else 0.1

    leaks = {leak.index: -1e-11 for leak in plan.leaks}
    record = measure.build(plan, _edges(plan, delay_of), leaks, TT, "x.spice")
    validate(record)
    arc = record["arcs"][0]
    assert arc["sense"] == "non_unate"
    assert len(arc["side_states"]) == 2
    assert arc["cell_rise"][2][3] == 0.3
    assert arc["cell_fall"][2][3] == 0.3


def test_build_capacitance_from_bench_point():
    plan = deck.plan(XOR)
    leaks = {leak.index: -1e-11 for leak in plan.leaks}
    record = measure.build(plan, _edges(plan, lambda copy, out: 0.1), leaks, TT, "x.spice")
    assert record["inputs"]["A"]["rise_capacitance_pf"] == pytest.approx(0.002 + 0.001 + 0.0002)
    assert [entry["when"] for entry in record["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert record["cell_leakage_nw"] == pytest.approx(0.018)


def test_build_with_missing_point_fails():
    plan = deck.plan(INVERTER)
    edges = _edges(plan, lambda copy, out: 0.1)
    del edges[7]["fall"]
    leaks = {leak.index: -1e-11 for leak in plan.leaks}
    with pytest.raises(CharError, match="incomplete"):
        measure.build(plan, edges, leaks, TT, "x.spice")
