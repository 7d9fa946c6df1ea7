# ------------------------------------------------------------------------------
# test_ab_fault.py     A and B fault patch of the pre-stop unit
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from prelix import domino, prestop

ROOT = pathlib.Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "ab_swapped.patch"
SWAPPED = {"A1": "B1", "A0": "B0", "B1": "A1", "B0": "A0"}


class FaultError(Exception):
    pass


# ------------------------------------------------------------------------------
# Copy, patch and generate
# ------------------------------------------------------------------------------

def source_copy(folder, source=ROOT):
    """The generators, schematics and sizes of SOURCE copied to FOLDER."""
    shutil.copytree(source / "prelix", folder / "prelix", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "cells").mkdir()
    for path in (source / "cells").glob("*.spice"):
        shutil.copy(path, folder / "cells")
    shutil.copy(source / "cells" / "sizes.toml", folder / "cells")
    return folder


def apply_patch(folder):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode:
        raise FaultError(f"the patch does not apply: {result.stdout}{result.stderr}")


def generate(copy):
    """Unit netlist that the copy's generator writes from its own schematics."""
    out = copy / "out"
    command = [sys.executable, "-m", "prelix.prestop", "--schematics", "cells", "--sizes", "cells/sizes.toml",
               "--spice", str(out / f"{prestop.UNIT}.spice"), "--verilog", str(out / f"{prestop.UNIT}.v"),
               "--delay", str(out / "prestop2_1_delay.sp")]
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    result = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
    if result.returncode:
        raise FaultError(f"the generator failed: {result.stderr.strip()[-2000:]}")
    return (out / f"{prestop.UNIT}.spice").read_text()


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def instance_nets(text, name, cell, ports):
    """Port to net of instance NAME of CELL in the unit netlist TEXT."""
    found = re.findall(rf"(?m)^{re.escape(name)} (.*) {re.escape(cell)}$", text)
    if len(found) != 1:
        raise FaultError(f"the unit holds {len(found)} instances {name} of {cell}")
    nets = found[0].split()
    if len(nets) != len(ports):
        raise FaultError(f"{name} has {len(nets)} nets for {len(ports)} ports")
    return dict(zip(ports, nets))


def data_sources(text, output, schematics):
    """Unit data port and polarity that drive each data pin of OUTPUT's cell.

    A complement pin is followed back through the inverter that drives its
    net, so a swap at the inverter inputs shows as well as one at the cell.
    """
    inverter = prestop.subckt_ports(schematics / f"{prestop.INVERTER}.spice", prestop.INVERTER)
    drivers = {}
    for base in domino.DATA:
        nets = instance_nets(text, f"Xinv_{base.lower()}", prestop.INVERTER, inverter)
        drivers[nets["Y"]] = nets["A"]
    cell = prestop.CELLS[output]
    ports = prestop.subckt_ports(schematics / f"{cell}.spice", cell)
    nets = instance_nets(text, f"X{output.lower()}", cell, ports)
    sources = {}
    for pin, net in nets.items():
        if pin.removesuffix("_N") not in domino.DATA:
            continue
        if net in domino.DATA:
            sources[pin] = (net, False)
        elif net in drivers and drivers[net] in domino.DATA:
            sources[pin] = (drivers[net], True)
        else:
            raise FaultError(f"{output} pin {pin} is on {net}, which no data port drives")
    return sources


# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    copy = source_copy(tmp_path_factory.mktemp("clean"))
    return copy, generate(copy)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    copy = source_copy(tmp_path_factory.mktemp("patched"))
    apply_patch(copy)
    return copy, generate(copy)


def test_patch_starts_with_its_warning():
    lines = PATCH.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug: the unit's netlist generator swaps A1 with B1")
    assert "ab_swapped" in " ".join(lines[:8])


def test_patch_touches_the_unit_generator_alone():
    files = re.findall(r"(?m)^\+\+\+ b/(\S+)", PATCH.read_text())
    assert files == ["prelix/prestop.py"]


@pytest.mark.parametrize("output", ["GT", "LT"])
def test_clean_generator_wires_a_to_a(clean, output):
    copy, text = clean
    sources = data_sources(text, output, copy / "cells")
    assert sources
    for pin, (port, inverted) in sources.items():
        assert (port, inverted) == (pin.removesuffix("_N"), pin.endswith("_N")), pin


@pytest.mark.parametrize("output", ["GT", "LT"])
def test_patched_generator_wires_b_to_a(patched, output):
    copy, text = patched
    sources = data_sources(text, output, copy / "cells")
    assert sources
    for pin, (port, inverted) in sources.items():
        assert (port, inverted) == (SWAPPED[pin.removesuffix("_N")], pin.endswith("_N")), pin


def test_patched_gt_cell_takes_b_on_its_a_pins(patched):
    copy, text = patched
    sources = data_sources(text, "GT", copy / "cells")
    assert {pin: port for pin, (port, _) in sources.items() if pin.startswith("A")} == {
        "A1": "B1", "A1_N": "B1", "A0": "B0"}


def test_patched_generator_keeps_the_unit_ports(clean, patched):
    header = re.compile(r"(?m)^\.subckt .*$")
    assert header.search(patched[1]).group(0) == header.search(clean[1]).group(0)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "prelix").mkdir()
    (tmp_path / "prelix" / "prestop.py").write_text("# not the generator\n")
    with pytest.raises(FaultError, match="does not apply"):
        apply_patch(tmp_path)


def test_unit_without_its_gt_cell_fails(clean):
    copy, text = clean
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("Xgt "))
    with pytest.raises(FaultError, match="0 instances Xgt"):
        data_sources(cut, "GT", copy / "cells")


def test_gt_pin_on_a_foreign_net_fails(clean):
    copy, text = clean
    foreign = re.sub(r"(?m)^(Xgt )A0 ", r"\1N7 ", text)
    with pytest.raises(FaultError, match="pin A0 is on N7"):
        data_sources(foreign, "GT", copy / "cells")


def test_gt_instance_short_of_a_net_fails(clean):
    copy, text = clean
    short = re.sub(r"(?m)^(Xgt )A0 ", r"\1", text)
    with pytest.raises(FaultError, match="nets for"):
        data_sources(short, "GT", copy / "cells")
