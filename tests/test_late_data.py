# ------------------------------------------------------------------------------
# test_late_data.py     Late data on the pre-stop unit
# ------------------------------------------------------------------------------

import pathlib
import re

from prelix import leakage, prestop

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
DECK = CASES / "late_data.sp"
CORNERS = ("tt", "ss")
HIGH = 0.9
LOW = 0.1
FIGURES = ("late_data_eqout_ps", "late_data_gt_ps", "late_data_gt_early_frac",
           "late_data_lt_early_frac", "late_data_eqout_at_gt_frac", "late_data_lt_peak_frac")


def test_deck_ties_eqin_to_pre_and_sets_a_and_b_to_01():
    text = DECK.read_text()
    assert text.splitlines()[0].startswith("* Prelix late-data test")
    assert re.search(rf"^\.include \.\./\.\./cells/{prestop.UNIT}\.spice$", text, re.M)
    line = next(line for line in text.splitlines() if line.startswith("Xunit"))
    nodes = dict(zip(prestop.PORTS, line.split()[1:-1], strict=True))
    assert line.split()[-1] == prestop.UNIT
    assert nodes["EQIN"] == nodes["PRE"] == "pre"
    assert (nodes["A1"], nodes["A0"], nodes["B1"], nodes["B0"]) == ("a1", "pwr", "0", "pwr")


# A1 rising while PRE is high raises GT beside an EQOUT that has already
# evaluated, because a discharged node cannot recover until the next
# precharge. The test passes when that hazard is seen, which is why the
# data must hold until PRE falls.
def test_late_a1_raises_gt_while_eqout_is_high(tmp_path):
    runs = leakage.simulate(CASES / "late_data.toml", "late_data", CORNERS, tmp_path / "out")
    for corner in CORNERS:
        figures = runs[corner]
        message = f"{corner}: " + ", ".join(f"{name} = {figures[name]:.4g}"
                                            for name in FIGURES if name in figures)
        assert all(name in figures for name in FIGURES), message
        assert figures["late_data_gt_early_frac"] < LOW, message
        assert figures["late_data_lt_early_frac"] < LOW, message
        assert figures["late_data_eqout_at_gt_frac"] > HIGH, message
        assert figures["late_data_lt_peak_frac"] < LOW, message
