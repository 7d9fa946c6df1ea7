# ------------------------------------------------------------------------------
# test_rules.py     Device names by width, and refused sizes
# ------------------------------------------------------------------------------

import pytest

from prelix import template as t
from prelix.netlist import rules


@pytest.mark.parametrize("width, model", [
    (0.36, t.SPECIAL_NFET_MODEL),
    (0.415, t.SPECIAL_NFET_MODEL),
    (0.412, None),                      # off the 0.005 um grid
    (0.41, t.SPECIAL_NFET_MODEL),
    (0.42, t.NFET_MODEL),
])
def test_nfet_name_by_width(width, model):
    if model is None:
        with pytest.raises(rules.DeviceError, match="grid"):
            rules.nfet_model(width)
    else:
        assert rules.nfet_model(width) == model


def test_special_nfet_accepted_below_bin():
    assert rules.check_device(t.SPECIAL_NFET_MODEL, 0.36) == t.SPECIAL_NFET_MODEL
    assert rules.check_device(t.SPECIAL_NFET_MODEL, 0.415) == t.SPECIAL_NFET_MODEL
    assert rules.check_device(t.SPECIAL_NFET_MODEL, 0.41) == t.SPECIAL_NFET_MODEL


def test_nfet_01v8_at_042_accepted():
    assert rules.check_device(t.NFET_MODEL, 0.42) == t.NFET_MODEL


def test_nfet_01v8_below_bin_refused():
    with pytest.raises(rules.DeviceError, match="no model bin"):
        rules.check_device(t.NFET_MODEL, 0.41)


def test_special_nfet_at_bin_refused():
    with pytest.raises(rules.DeviceError):
        rules.check_device(t.SPECIAL_NFET_MODEL, 0.42)


@pytest.mark.parametrize("width", [0.35, 0.43])
def test_nfet_outside_band_refused(width):
    with pytest.raises(rules.DeviceError):
        rules.nfet_model(width)


@pytest.mark.parametrize("width", [0.41, 0.56])
def test_pfet_outside_bin_or_band_refused(width):
    with pytest.raises(rules.DeviceError):
        rules.pfet_model(width)


def test_keeper_length_limit():
    assert rules.check_device(t.PFET_MODEL, 0.42, 1.0) == t.PFET_MODEL
    with pytest.raises(rules.DeviceError):
        rules.check_device(t.PFET_MODEL, 0.42, 1.01)


def test_unknown_model_refused():
    with pytest.raises(rules.DeviceError, match="unknown"):
        rules.check_device("nokit__nfet", 0.42)
