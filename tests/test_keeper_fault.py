# ------------------------------------------------------------------------------
# test_keeper_fault.py     Keeper fault patch against the noise row
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from prelix import prestop, tools

ROOT = pathlib.Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "keeper_deleted.patch"
CONFIG = ROOT / "tests" / "cases" / "keeper_fault.toml"
FOLDER = ROOT / "build" / "test_keeper_fault"
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
CELLS = list(prestop.CELLS.values())
FIGURE = "prestop2_1_noise_restore_ns"


class FaultError(Exception):
    pass


def patched_copy(folder, source=ROOT):
    """The generators and sizes of SOURCE copied to FOLDER, the fault patch applied."""
    shutil.copytree(source / "prelix", folder / "prelix")
    (folder / "cells").mkdir()
    shutil.copy(source / "cells" / "sizes.toml", folder / "cells")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode:
        raise FaultError(f"the patch does not apply: {result.stdout}{result.stderr}")
    return folder


def generate(copy, out):
    """Schematics of the three cells from the patched copy."""
    if not HDL21.exists():
        raise FaultError(f"no {HDL21}; run make venv")
    result = subprocess.run([str(HDL21), "-m", "prelix.netlist", "--sizes", "cells/sizes.toml",
                             "--out", str(out), *CELLS], cwd=copy, capture_output=True, text=True)
    if result.returncode:
        raise FaultError(f"the patched generator failed: {result.stderr.strip()[-2000:]}")


def noise_restore(corner, out):
    """Unit noise restore in ns that the keeper bench printed at CORNER."""
    try:
        command = [tools.require("signoff"), "sim", str(CONFIG), "keeper", "--corner", corner,
                   "--out", str(out)]
        tools.require("ngspice")
    except tools.ToolError as error:
        raise FaultError(str(error)) from None
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # the missed row makes signoff exit 1; the figure is read from the post step
    if result.returncode not in (0, 1):
        raise FaultError(f"signoff sim exited {result.returncode}: {result.stdout[-2000:]}")
    log = out / "spec" / "keeper" / corner / "post.log"
    try:
        return read_figure(log.read_text())
    except OSError as error:
        raise FaultError(f"cannot read {log}: {error}") from None


def read_figure(text):
    values = re.findall(rf"^{FIGURE}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FaultError(f"the post step printed {len(values)} {FIGURE}")
    try:
        return float(values[0])
    except ValueError:
        raise FaultError(f"cannot read {FIGURE} = {values[0]!r}") from None


# ------------------------------------------------------------------------------
# Patched run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    copy = patched_copy(tmp_path_factory.mktemp("keeper_fault"))
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    generate(copy, FOLDER)
    return FOLDER


def test_patch_starts_with_its_warning():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_patch_drops_the_gt_keeper_alone(schematics):
    for cell in CELLS:
        text = (schematics / f"{cell}.spice").read_text()
        keepers = re.findall(r"(?m)^Xmk[pn]_f0 ", text)
        assert len(keepers) == (0 if cell == prestop.CELLS["GT"] else 2), cell


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_patched_gt_fails_the_noise_row(schematics, corner):
    # the node that the pulse takes low never returns, which prints as NaN
    assert math.isnan(noise_restore(corner, FOLDER / f"out_{corner}"))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "printed 0"),
    ("prestop2_1_noise_restore_ns = 0.8\nprestop2_1_noise_restore_ns = 0.9\n", "printed 2"),
    ("prestop2_1_noise_restore_ns = 0.8x\n", "cannot read"),
])
def test_garbled_post_output_fails(text, message):
    with pytest.raises(FaultError, match=message):
        read_figure(text)


def test_figures_are_read():
    assert read_figure("* prestop2_1_noise_restore_ns at GT a00b00 A0\n"
                       "prestop2_1_noise_restore_ns = 0.897\n") == 0.897
    assert math.isnan(read_figure("prestop2_1_noise_restore_ns = nan\n"))


def test_patch_that_does_not_apply_fails(tmp_path):
    source = tmp_path / "source"
    (source / "prelix" / "netlist").mkdir(parents=True)
    (source / "prelix" / "netlist" / "cells.py").write_text("# not the generator\n")
    (source / "cells").mkdir()
    (source / "cells" / "sizes.toml").write_text("")
    with pytest.raises(FaultError, match="does not apply"):
        patched_copy(tmp_path / "copy", source)


def test_run_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FaultError, match="signoff is not installed"):
        noise_restore("tt", tmp_path / "out")
