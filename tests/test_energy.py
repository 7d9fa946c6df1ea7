# ------------------------------------------------------------------------------
# test_energy.py     Energy per cycle: deck, log reading and agreement
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from prelix import compare, energy, logic

CASES = pathlib.Path(__file__).parent / "cases"
LOG = CASES / "energy_run_inv_1_tt.txt"
INVERTER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DRIVER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# figures printed in the log above
RISE_FJ = 7.5572670533
FALL_FJ = -1.495148744
QRISE_FC = 5.441761

# inv_1 input capacitance at tt, Prelix Cells Against the Kit, section 1
INPUT_FF_TT = 3.02


def _deck(name="prelix__inv_1", subckt=None, ports=INVERTER_PORTS, driver=DRIVER_PORTS):
    return energy.deck_text(logic.cell(name), subckt or name, ports, driver, "* header",
                            ["cell.spice"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_both_fixtures_and_the_figures():
    text = _deck()
    assert "Vpwr_int pwr_int 0 {vdd}" in text
    assert "Xint in_int 0 0 pwr_int pwr_int out_int prelix__inv_1" in text
    assert "Cload_int out_int 0 10f" in text
    assert "Xdrv in 0 0 pwr pwr drv sky130_fd_sc_hd__inv_1" in text
    assert "Vsense drv pin 0" in text
    assert "Xfo4 pin 0 0 pwr pwr out_fo4 prelix__inv_1" in text
    for copy in (1, 2, 3):
        assert f"Xfo4_{copy} drv 0 0 pwr pwr out_fo4_{copy} prelix__inv_1" in text
        assert f"Cload_fo4_{copy} out_fo4_{copy} 0 10f" in text
    assert "meas tran q_pin_rise integ i(Vsense) from=3.2n to=6.2n" in text
    assert "alter vin_int dc = $&supply" in text
    printed = next(line for line in text.splitlines() if line.startswith("print"))
    for name in ("inv_1_rise_fj", "inv_1_fall_fj", "inv_1_a_qrise_fc"):
        assert name in printed.split()


def test_twin_prints_kit_figures():
    text = _deck(subckt="sky130_fd_sc_hd__inv_1")
    assert "Xint in_int 0 0 pwr_int pwr_int out_int sky130_fd_sc_hd__inv_1" in text
    assert "print inv_1_kit_rise_fj inv_1_kit_fall_fj inv_1_kit_a_qrise_fc" in text


def test_inverter_rises_in_the_second_window():
    text = _deck()
    assert "let inv_1_rise_supply_fj = -1e15 * supply * q_second" in text
    assert "let inv_1_rise_fj = inv_1_rise_supply_fj + 1e15 * (supply * window * " \
           "op1.i(vpwr_int) - cv2)" in text
    assert "let inv_1_fall_fj = inv_1_fall_supply_fj + 1e15 * (supply * window * " \
           "op2.i(vpwr_int))" in text


def test_buffer_rises_in_the_first_window():
    text = _deck("prelix__buf_2", ports=["A", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert "let buf_2_rise_supply_fj = -1e15 * supply * q_first" in text
    assert "let buf_2_rise_fj = buf_2_rise_supply_fj + 1e15 * (supply * window * " \
           "op2.i(vpwr_int) - cv2)" in text
    assert "let buf_2_fall_fj = buf_2_fall_supply_fj + 1e15 * (supply * window * " \
           "op1.i(vpwr_int))" in text


def test_side_inputs_sit_at_the_non_controlling_level():
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    nand = _deck("prelix__nand2_1", ports=ports)
    assert "Xint in_int pwr_int 0 0 pwr_int pwr_int out_int prelix__nand2_1" in nand
    assert "Xfo4_2 drv pwr 0 0 pwr pwr out_fo4_2 prelix__nand2_1" in nand
    nor = _deck("prelix__nor2_1", ports=ports)
    assert "Xint in_int 0 0 0 pwr_int pwr_int out_int prelix__nor2_1" in nor


def test_unknown_port_refused():
    with pytest.raises(energy.EnergyError, match="neither a pin"):
        _deck(ports=INVERTER_PORTS + ["Z"])


def test_driver_with_other_ports_refused():
    with pytest.raises(energy.EnergyError, match="has ports"):
        _deck(driver=["A", "VGND", "VPWR", "Y"])


def test_cell_without_pin_a_refused():
    cell = logic.Cell("prelix__odd_1", ["B"], {"Y": "!B"})
    with pytest.raises(energy.EnergyError, match="no input A"):
        energy.deck_text(cell, cell.name, ["B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                         DRIVER_PORTS, "", [])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError):
        energy.cycle("prelix__inv_1", "prelix__inv_1", tmp_path / "none.spice",
                     tmp_path / "none.spice", tmp_path, ("tt",))


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_log_gives_the_hand_sum():
    value = energy.read_cycle(LOG.read_text(), "inv_1", 1.8, "tt", LOG.name)
    assert value == pytest.approx(RISE_FJ + FALL_FJ + 1.8 * QRISE_FC, rel=1e-9)
    assert value == pytest.approx(15.8573, abs=1e-4)


@pytest.mark.parametrize("name", ["inv_1_rise_fj", "inv_1_fall_fj", "inv_1_a_qrise_fc"])
@pytest.mark.parametrize("value", ["7.55.2", "nan", "1.0e+00 fJ"])
def test_garbled_figure_fails(name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line
             for line in LOG.read_text().splitlines()]
    with pytest.raises(energy.EnergyError, match=name):
        energy.read_cycle("\n".join(lines), "inv_1", 1.8, "tt")


@pytest.mark.parametrize("name", ["inv_1_rise_fj", "inv_1_fall_fj", "inv_1_a_qrise_fc"])
def test_missing_figure_fails(name):
    lines = [line for line in LOG.read_text().splitlines() if not line.startswith(f"{name} =")]
    with pytest.raises(energy.EnergyError, match=f"no figure {name}"):
        energy.read_cycle("\n".join(lines), "inv_1", 1.8, "tt")


def test_ngspice_error_line_fails():
    text = LOG.read_text() + "Error: no such vector inv_1_rise_fj\n"
    with pytest.raises(energy.EnergyError, match="ngspice reported"):
        energy.read_cycle(text, "inv_1", 1.8, "tt")


def test_input_charge_not_above_zero_fails():
    text = LOG.read_text().replace("inv_1_a_qrise_fc = 5.4417610000e+00",
                                   "inv_1_a_qrise_fc = -5.4417610000e+00")
    with pytest.raises(energy.EnergyError, match="not above zero"):
        energy.read_cycle(text, "inv_1", 1.8, "tt")


def test_driver_share_is_vdd_squared_times_input_capacitance():
    share = 1.8 * QRISE_FC
    assert share == pytest.approx(1.8 ** 2 * INPUT_FF_TT, rel=compare.LIBERTY_AGREEMENT)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def _theirs(value=10.0):
    return {"inv_1": {"tt": value, "ss": value}, "inv_1_kit": {"tt": value, "ss": value}}


@pytest.mark.parametrize("value, agrees", [(10.499, True), (10.501, False),
                                           (9.501, True), (9.499, False)])
def test_agreement_at_five_percent(value, agrees):
    ours = _theirs()
    ours["inv_1_kit"]["ss"] = value
    problems = energy.disagreements(ours, _theirs())
    if agrees:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith("inv_1_kit at ss")


@pytest.mark.parametrize("reference, agrees", [(10 / 1.0499, True), (10 / 1.0501, False),
                                               (10 / 0.9501, True), (10 / 0.9499, False)])
def test_limit_is_taken_on_the_compare_figure(reference, agrees):
    theirs = _theirs()
    theirs["inv_1"]["tt"] = reference
    problems = energy.disagreements(_theirs(), theirs)
    assert [line.split(":")[0] for line in problems] == ([] if agrees else ["inv_1 at tt"])


def test_figure_missing_from_our_side_fails():
    ours = _theirs()
    del ours["inv_1"]["ss"]
    with pytest.raises(energy.EnergyError, match="inv_1 at ss"):
        energy.disagreements(ours, _theirs())


# ------------------------------------------------------------------------------
# Compare logs
# ------------------------------------------------------------------------------

def _compare_logs(root, benches=("internal", "driven")):
    for bench in benches:
        folder = root / f"prelix-{bench}-tt" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"compare_run_{bench}_tt.txt", folder / "run.log")


def test_compare_logs_give_the_compare_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "RUNS", tmp_path)
    _compare_logs(tmp_path)
    found = energy.compare_cycles(("tt",), {"tt": 1.8})
    internal = compare.figures((CASES / "compare_run_internal_tt.txt").read_text())
    driven = compare.figures((CASES / "compare_run_driven_tt.txt").read_text())
    for name in ("inv_1", "inv_1_kit"):
        assert found[name]["tt"] == compare.cycle_energy(internal, driven, name, 1.8, "tt")
    assert found["inv_1"]["tt"] == pytest.approx(7.5538290533 - 1.495158464 + 1.8 * 5.441756)


@pytest.mark.parametrize("present", [(), ("internal",), ("driven",)])
def test_missing_compare_log_fails(tmp_path, monkeypatch, present):
    monkeypatch.setattr(compare, "RUNS", tmp_path)
    _compare_logs(tmp_path, present)
    with pytest.raises(energy.EnergyError, match="expected one run.log"):
        energy.compare_cycles(("tt",), {"tt": 1.8})


def test_garbled_compare_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "RUNS", tmp_path)
    _compare_logs(tmp_path)
    log = tmp_path / "prelix-driven-tt" / "spec" / "driven" / "tt" / "run.log"
    log.write_text(log.read_text().replace("inv_1_kit_a_qrise_fc = 4.3612930000e+00",
                                           "inv_1_kit_a_qrise_fc = 4.36.1"))
    with pytest.raises(energy.EnergyError, match="inv_1_kit_a_qrise_fc"):
        energy.compare_cycles(("tt",), {"tt": 1.8})
