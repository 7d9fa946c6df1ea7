# ------------------------------------------------------------------------------
# test_template.py     Row template margins against the design rules
# ------------------------------------------------------------------------------

import pytest

from prelix import template as t

NAMES = [entry[0] for entry in t.MARGINS]


def test_every_margin_holds():
    assert t.violations() == []


@pytest.mark.parametrize("name", NAMES)
def test_margin_at_its_limit_passes(name):
    entry = next(entry for entry in t.MARGINS if entry[0] == name)
    _, _, least, value, key, sense = entry
    constants = t._constants()
    moved = t.snap(constants[key] + sense * (value(constants) - least))
    assert name not in [v[0] for v in t.violations(**{key: moved})]


@pytest.mark.parametrize("name", NAMES)
def test_margin_5nm_past_its_limit_fails(name):
    entry = next(entry for entry in t.MARGINS if entry[0] == name)
    _, _, least, value, key, sense = entry
    constants = t._constants()
    moved = t.snap(constants[key] + sense * (value(constants) - least + 0.005))
    assert name in [v[0] for v in t.violations(**{key: moved})]


def test_unknown_constant_is_refused():
    with pytest.raises(KeyError):
        t.margins(NO_SUCH_CONSTANT=1.0)


def test_pitches_from_rules():
    assert t.CONTACTED_PITCH == pytest.approx(0.42)
    assert t.SHARED_PITCH == pytest.approx(0.36)
    assert t.HEAD_PITCH_MIN == pytest.approx(0.48)
    assert t.HEAD_TO_POLY_MIN == pytest.approx(0.42)
    assert t.CELL_HEIGHT == pytest.approx(t.TRACK_COUNT_Y * t.TRACK_PITCH_Y)


def test_two_finger_inverter_fits_three_sites():
    diffusion = 2 * t.DIFF_END + 2 * t.POLY_WIDTH + (t.CONTACTED_PITCH - t.POLY_WIDTH)
    assert t.sites_for(diffusion + 2 * t.CELL_EDGE_DIFF) == 3
    assert t.sites_for(diffusion + 2 * t.CELL_EDGE_DIFF + 0.03) == 4


def test_tracks_and_grid():
    assert [t.track_y(i) for i in range(6)] == [0.17, 0.51, 0.85, 1.19, 1.53, 1.87]
    assert t.grid_x(1) == pytest.approx(0.69)
