# ------------------------------------------------------------------------------
# test_prestop.py     Pre-stop unit netlists and delay bench part
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from prelix import domino, prestop

ROOT = pathlib.Path(__file__).parent.parent
CELLS = ROOT / "cells"
SIZES = CELLS / "sizes.toml"


# ------------------------------------------------------------------------------
# Unit netlists
# ------------------------------------------------------------------------------

def test_committed_unit_is_the_generated_one():
    assert (CELLS / f"{prestop.UNIT}.spice").read_text() == prestop.unit_spice(CELLS, SIZES)
    assert (CELLS / f"{prestop.UNIT}.v").read_text() == prestop.unit_verilog(SIZES)


def test_unit_holds_three_cells_and_four_inverters():
    text = prestop.unit_spice(CELLS, SIZES)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sorted(words[-1] for words in instances) == sorted(
        [prestop.INVERTER] * 4 + list(prestop.CELLS.values()))


def test_inverters_make_the_complements():
    text = prestop.unit_spice(CELLS, SIZES)
    ports = prestop.subckt_ports(CELLS / f"{prestop.INVERTER}.spice", prestop.INVERTER)
    for base in domino.DATA:
        words = re.search(rf"^Xinv_{base.lower()} (.*) {prestop.INVERTER}$", text, re.M).group(1).split()
        nets = dict(zip(ports, words))
        assert (nets["A"], nets["Y"]) == (base, base + "_N")


def test_cells_get_their_own_pins():
    text = prestop.unit_spice(CELLS, SIZES)
    for output, cell in prestop.CELLS.items():
        ports = prestop.subckt_ports(CELLS / f"{cell}.spice", cell)
        words = re.search(rf"^X{output.lower()} (.*) {cell}$", text, re.M).group(1).split()
        assert dict(zip(ports, words))[output] == output
        assert all(port == net for port, net in zip(ports, words))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(prestop.UnitError, match="cannot read"):
        prestop.unit_spice(tmp_path, SIZES)


def test_schematic_without_its_subckt_fails(tmp_path):
    for path in CELLS.glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "prelix__cmp2_eq_1.spice").write_text("* garbled\n.subckt other A B\n.ends\n")
    with pytest.raises(prestop.UnitError, match="no .subckt prelix__cmp2_eq_1"):
        prestop.unit_spice(tmp_path, SIZES)


def test_sizes_without_a_cell_fail(tmp_path):
    text = SIZES.read_text().replace("[prelix__cmp2_eq_1]", "[prelix__cmp2_eq_2]")
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(prestop.UnitError, match="no domino entry prelix__cmp2_eq_1"):
        prestop.networks(tmp_path / "sizes.toml")


def test_cell_driving_another_output_fails(tmp_path):
    text = SIZES.read_text().replace('output        = "LT"', 'output        = "GT"')
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(prestop.UnitError, match="drives 'GT', not LT"):
        prestop.networks(tmp_path / "sizes.toml")


def test_unit_instance_needs_every_signal_port():
    nets = {port: port.lower() for port in prestop.PORTS if port not in prestop.SUPPLIES}
    assert prestop.unit_line("u", nets, "pwr").split()[-1] == prestop.UNIT
    del nets["LT"]
    with pytest.raises(prestop.UnitError, match="LT"):
        prestop.unit_line("u", nets, "pwr")


@pytest.mark.parametrize("data, output", [
    ({"A1": 1, "A0": 0, "B1": 0, "B0": 1}, "GT"),
    ({"A1": 0, "A0": 1, "B1": 1, "B0": 0}, "LT"),
    ({"A1": 1, "A0": 1, "B1": 1, "B0": 1}, "EQOUT"),
])
def test_function_by_hand(data, output):
    assert [prestop.function(name, data) for name in prestop.OUTPUTS] == [
        int(name == output) for name in prestop.OUTPUTS]


def test_cell_networks_give_the_unit_function():
    networks = prestop.networks(SIZES)
    for data in domino.data_vectors():
        state = {**domino.rails(data), domino.FOOT: 1}
        for output, network in networks.items():
            assert domino.value(domino.parse(network), state) == prestop.function(output, data)


# ------------------------------------------------------------------------------
# Delay bench part
# ------------------------------------------------------------------------------

def test_committed_delay_part_is_the_generated_one():
    assert (ROOT / "benches" / "prestop2_1_delay.sp").read_text() == prestop.delay_text(CELLS)


def test_every_vector_has_its_three_arcs():
    text = prestop.delay_text(CELLS)
    for data in domino.data_vectors():
        output = next(name for name in prestop.OUTPUTS if prestop.function(name, data))
        tag = domino.label(data)
        for kind, edge in (("pre", "rise"), ("eqin", "rise"), ("chain", "fall")):
            line = re.search(rf"^meas tran {kind}_{tag}_{output.lower()} .*$", text, re.M).group(0)
            assert line.count(f"{edge}=1") == 2


def test_chain_copies_unit_three_eqout():
    text = prestop.delay_text(CELLS)
    assert len(re.findall(r"^Xchain\d ", text, re.M)) == prestop.CHAIN
    copies = re.findall(r"^Eeqin_chain_\S+ \S+ 0 (\S+) 0 1$", text, re.M)
    assert copies == [f"eqout{prestop.CHAIN - 1}_chain"] * 16


def test_deck_says_it_is_generated():
    assert prestop.delay_text(CELLS).splitlines()[4].startswith(f"* Generated by {prestop.COMMAND}")


def test_nothing_to_reduce_fails():
    with pytest.raises(prestop.UnitError):
        prestop._maximum("worst", [])


def _reduce(tmp_path, values, extra=""):
    """Run the generated reduction in ngspice on VALUES; its printed result or None."""
    names = [f"arc{index}" for index in range(len(values))]
    lines = ["* reduction", "V1 a 0 1", "R1 a 0 1", ".control", "op", extra]
    lines += [f"let {name} = {value}" for name, value in zip(names, values)]
    lines += prestop._maximum("worst", names, "1e12 * ")
    lines += ["print worst", ".endc", ".end"]
    deck = tmp_path / "reduce.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^worst = (\S+)", run.stdout, re.M)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("values", [(1e-10, 3e-10, 2e-10), (3e-10, 2e-10, 1e-10), (1e-10, 2e-10, 3e-10)])
def test_reduction_is_the_greatest_in_any_order(tmp_path, values):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert _reduce(tmp_path, values) == pytest.approx(300)


def test_failed_measure_leaves_no_figure(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = ["* never crosses", "V1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 20n)", "R1 a b 1k", "C1 b 0 1p",
             "V2 c 0 0", "R2 c 0 1", ".control", "tran 10p 10n",
             "meas tran arc0 trig v(a) val=0.5 rise=1 targ v(c) val=0.5 rise=1",
             "meas tran arc1 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
             *prestop._maximum("worst", ["arc0", "arc1"], "1e12 * "),
             "print worst", ".endc", ".end"]
    deck = tmp_path / "never.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    output = run.stdout + run.stderr
    assert re.search(r"arc0.*failed", output)
    assert not re.search(r"^worst = [-\d.]", run.stdout, re.M)
