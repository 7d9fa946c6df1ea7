# ------------------------------------------------------------------------------
# test_block.py     Block inputs, platform and function checks
# ------------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from prelix import block

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "block"
NETLIST = ROOT / "block" / "prelix_block.v"
PLATFORM = ROOT / "block" / "platform"
LEF = ROOT / "lef"
MODELS = ROOT / "verilog"
SMALL = CASES / "two_cells.v"
SMALL_CELLS = ("prelix__inv_1", "prelix__nand2_1")
TRACKS = (PLATFORM / "make_tracks.tcl").read_text()
CONFIG = (PLATFORM / "config.mk").read_text()
TAPS = (PLATFORM / "tapcell.tcl").read_text()
SITE = (LEF / "prelix_core.lef").read_text()
INV = (LEF / "prelix__inv_1.lef").read_text()
with (ROOT / "signoff" / "prelix.toml").open("rb") as config:
    BLOCK_CELLS = tuple(tomllib.load(config)["library"]["cells"])


def _run(*arguments, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **environment)
    return subprocess.run([sys.executable, "-m", "prelix.block", *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _views(folder, cells=SMALL_CELLS + ("prelix__tap_1",)):
    """Stand-in LEF, Liberty and GDS views of CELLS under FOLDER."""
    (folder / "lef").mkdir()
    (folder / "gds").mkdir()
    (folder / "lef" / "prelix_core.lef").write_text(SITE)
    groups = []
    for cell in cells:
        (folder / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\nEND {cell}\n")
        (folder / "gds" / f"{cell}.gds").write_bytes(b"")
        groups.append(f'  cell ("{cell}") {{\n  }}')
    (folder / "cells.lib").write_text("library (stand_in) {\n" + "\n".join(groups) + "\n}\n")
    return folder


def _inputs(folder, netlist=SMALL, cells=("prelix__tap_1",)):
    extra = [word for cell in cells for word in ("--cell", cell)]
    return _run("inputs", "--netlist", netlist, "--lef", folder / "lef",
                "--lib", folder / "cells.lib", "--gds", folder / "gds", *extra)


def test_inputs_pass_with_every_view(tmp_path):
    result = _inputs(_views(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "3 cells" in result.stdout


def test_real_block_has_committed_lef_and_liberty(tmp_path):
    (tmp_path / "gds").mkdir()
    for cell in BLOCK_CELLS:
        (tmp_path / "gds" / f"{cell}.gds").write_bytes(b"")
    result = _run("inputs", "--netlist", NETLIST, "--lef", LEF,
                  "--lib", ROOT / "lib" / "prelix__tt_025C_1v80.lib", "--gds", tmp_path / "gds",
                  "--cell", "prelix__tap_1", "--cell", "prelix__fill_1")
    assert result.returncode == 0, result.stderr
    assert "9 cells" in result.stdout


def test_missing_lef_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "lef" / "prelix__inv_1.lef").unlink()
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert (f"block: no LEF {tmp_path / 'lef' / 'prelix__inv_1.lef'} for cell prelix__inv_1 "
            f"used by {SMALL}") in result.stderr


def test_missing_lef_of_named_cell_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "lef" / "prelix__tap_1.lef").unlink()
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert "for cell prelix__tap_1 named by --cell" in result.stderr


def test_lef_without_macro_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "lef" / "prelix__nand2_1.lef").write_text("# MACRO prelix__nand2_1\n")
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert "holds no MACRO prelix__nand2_1" in result.stderr


def test_missing_site_lef_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "lef" / "prelix_core.lef").unlink()
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert "block: no site LEF" in result.stderr


def test_liberty_without_cell_fails(tmp_path):
    _views(tmp_path)
    library = tmp_path / "cells.lib"
    text = library.read_text()
    library.write_text(text.replace('cell ("prelix__nand2_1")', "pin (A)"))
    assert library.read_text() != text
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert f"block: no Liberty cell prelix__nand2_1 in {tmp_path / 'cells.lib'}" in result.stderr


def test_missing_liberty_file_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "cells.lib").unlink()
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert "block: no Liberty file" in result.stderr


def test_missing_gds_fails(tmp_path):
    _views(tmp_path)
    (tmp_path / "gds" / "prelix__nand2_1.gds").unlink()
    result = _inputs(tmp_path)
    assert result.returncode == 1
    assert "block: no GDS" in result.stderr and "prelix__nand2_1.gds" in result.stderr


def test_liberty_cell_spellings():
    text = 'cell ( "a" ) {}\ncell(b) {}\ncell  ("c"){}\n/* cell (d) */\ncell_rise (e) {}'
    assert block.liberty_cells(text) == {"a", "b", "c"}


def test_netlist_without_module_fails(tmp_path):
    result = _inputs(_views(tmp_path), netlist=CASES / "no_module.v")
    assert result.returncode == 1
    assert "no module" in result.stderr


def test_netlist_without_instance_fails(tmp_path):
    result = _inputs(_views(tmp_path), netlist=CASES / "no_instance.v")
    assert result.returncode == 1
    assert "has no cell instance" in result.stderr


def test_netlist_instances_skip_comments():
    name, instances = block.netlist_instances(SMALL.read_text())
    assert name == "two_cells"
    assert [cell for cell, _ in instances] == list(SMALL_CELLS)


def test_netlist_without_endmodule_fails():
    with pytest.raises(block.BlockError, match="without endmodule"):
        block.netlist_instances("module m (input a);\n  prelix__inv_1 u (.A(a));\n")


# ------------------------------------------------------------------------------
# Platform: tracks, variables, site and taps
# ------------------------------------------------------------------------------

def test_real_platform_and_committed_lef_pass():
    result = _run("platform", "--platform", PLATFORM, "--lef", LEF)
    assert result.returncode == 0, result.stderr
    assert "9 cell LEFs" in result.stdout


def test_met1_pitch_off_grid_fails():
    text = TRACKS.replace("make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34",
                          "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.35")
    assert text != TRACKS
    assert any("met1 -y_pitch is 0.35" in fault for fault in block.track_faults(text))


def test_met2_offset_off_grid_fails():
    text = TRACKS.replace("make_tracks met2 -x_offset 0.23", "make_tracks met2 -x_offset 0.24")
    assert text != TRACKS
    assert any("met2 -x_offset is 0.24" in fault for fault in block.track_faults(text))


def test_li1_off_grid_fails():
    text = TRACKS.replace("make_tracks li1  -x_offset 0.23", "make_tracks li1  -x_offset 0.17")
    assert text != TRACKS
    assert any("li1 -x_offset is 0.17" in fault for fault in block.track_faults(text))


def test_missing_met2_tracks_fail():
    text = "\n".join(line for line in TRACKS.splitlines() if "make_tracks met2" not in line)
    assert block.track_faults(text) == ["make_tracks.tcl: no make_tracks line for met2"]


def test_garbled_tracks_line_fails():
    text = TRACKS + "make_tracks met3 -x_offset 0.34 -x_pitch\n"
    assert any("cannot read" in fault for fault in block.track_faults(text))


def test_wrong_place_site_fails():
    text = CONFIG.replace("PLACE_SITE    = prelix_core", "PLACE_SITE    = unithd")
    assert text != CONFIG
    assert block.config_faults(text) == ["config.mk: PLACE_SITE is 'unithd', "
                                         "expected 'prelix_core'"]


def test_missing_tap_cell_name_fails():
    text = "\n".join(line for line in CONFIG.splitlines() if "TAP_CELL_NAME =" not in line)
    assert block.config_faults(text) == ["config.mk: TAP_CELL_NAME is not set"]


@pytest.mark.parametrize("distance, passes", [("14", True), ("14.0", True), ("14.01", False),
                                              ("0", False)])
def test_tap_distance_limit(distance, passes):
    text = TAPS.replace("-distance 14 ", f"-distance {distance} ")
    assert (block.tap_faults(text) == []) == passes


def test_missing_tap_distance_fails():
    text = TAPS.replace("-distance 14 \\\n", "")
    assert text != TAPS
    assert block.tap_faults(text) == ["tapcell.tcl: no -distance"]


def test_garbled_tap_distance_fails():
    text = TAPS.replace("-distance 14 ", "-distance $::env(TAP_DISTANCE) ")
    assert any("cannot read -distance" in fault for fault in block.tap_faults(text))


def test_site_of_other_height_fails():
    text = SITE.replace("SIZE 0.460 BY 2.040", "SIZE 0.460 BY 2.720")
    assert text != SITE
    assert any("0.46 by 2.72" in fault for fault in block.site_faults(text))


def test_missing_platform_file_fails(tmp_path):
    shutil.copytree(PLATFORM, tmp_path / "platform")
    (tmp_path / "platform" / "tapcell.tcl").unlink()
    result = _run("platform", "--platform", tmp_path / "platform", "--lef", LEF)
    assert result.returncode == 1
    assert "tapcell.tcl" in result.stderr


# ------------------------------------------------------------------------------
# Platform: cell abstracts
# ------------------------------------------------------------------------------

def test_committed_cell_lef_passes():
    assert block.cell_lef_faults(INV) == []


def test_cell_on_other_site_fails():
    text = INV.replace("SITE prelix_core ;", "SITE unithd ;")
    assert any("SITE unithd" in fault for fault in block.cell_lef_faults(text))


def test_cell_without_site_fails():
    text = INV.replace("  SITE prelix_core ;\n", "")
    assert text != INV
    assert any("names no SITE" in fault for fault in block.cell_lef_faults(text))


@pytest.mark.parametrize("height, passes", [("2.720", False), ("2.041", False),
                                            ("2.042", False), ("2.0405", True),
                                            ("2.0395", True), ("2.039", False)])
def test_cell_height_within_1_nm(height, passes):
    text = INV.replace("SIZE 1.380 BY 2.040", f"SIZE 1.380 BY {height}")
    assert text != INV
    assert (block.cell_lef_faults(text) == []) == passes


def test_cell_width_off_sites_fails():
    text = INV.replace("SIZE 1.380 BY", "SIZE 1.500 BY")
    assert any("not a whole number" in fault for fault in block.cell_lef_faults(text))


def test_cell_lef_fault_names_file(tmp_path):
    shutil.copytree(LEF, tmp_path / "lef")
    path = tmp_path / "lef" / "prelix__inv_1.lef"
    path.write_text(INV.replace("SITE prelix_core ;", "SITE unithd ;"))
    result = _run("platform", "--platform", PLATFORM, "--lef", tmp_path / "lef")
    assert result.returncode == 1
    assert f"block: {path}: MACRO prelix__inv_1 is on SITE unithd" in result.stderr


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def test_committed_block_matches_comparator(tmp_path):
    result = _run("function", "--netlist", NETLIST, "--models", MODELS, "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "0 of 256 vectors mismatch" in result.stdout


def test_swapped_gt_gate_mismatches(tmp_path):
    text = NETLIST.read_text()
    swapped = text.replace(".A(a_n[2]),    .B(b[2])", ".A(b_n[2]),    .B(a[2])")
    assert swapped != text
    netlist = tmp_path / "prelix_block.v"
    netlist.write_text(swapped)
    result = _run("function", "--netlist", netlist, "--models", MODELS,
                  "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "vectors mismatch" in result.stderr
    assert "0 of 256" not in result.stderr


def test_missing_model_fails(tmp_path):
    shutil.copytree(MODELS, tmp_path / "models")
    (tmp_path / "models" / "prelix__nor3_1.v").unlink()
    result = _run("function", "--netlist", NETLIST, "--models", tmp_path / "models",
                  "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "iverilog failed" in result.stderr and "prelix__nor3_1" in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_missing_iverilog_fails(tmp_path):
    result = _run("function", "--netlist", NETLIST, "--models", MODELS,
                  "--work", tmp_path, PATH=str(tmp_path))
    assert result.returncode == 1
    assert "iverilog is not installed" in result.stderr


def _printed(count, last=True):
    lines = []
    for index in range(count):
        a, b = divmod(index, 16)
        lines.append(f"vector {a} {b} {int(a > b)} {int(a == b)} {int(a < b)} {int(a >= b)} 10")
    if last:
        lines.append("done 256")
    return "\n".join(lines)


def test_full_output_passes():
    assert block.simulation_faults(_printed(256)) == ([], [])


def test_truncated_output_fails():
    mismatches, faults = block.simulation_faults(_printed(200, last=False))
    assert mismatches == []
    assert any("no final line" in fault for fault in faults)


def test_unknown_output_mismatches():
    text = _printed(256).replace("vector 3 3 0 1 0 1 10", "vector 3 3 0 x 0 1 10")
    mismatches, faults = block.simulation_faults(text)
    assert mismatches == ["a=3 b=3: eq x (expected 1)"] and faults == []


# ------------------------------------------------------------------------------
# make block
# ------------------------------------------------------------------------------

def _committed_views(folder):
    """Committed LEF, Liberty and Verilog views, with empty GDS stand-ins."""
    shutil.copytree(LEF, folder / "lef")
    shutil.copytree(ROOT / "lib", folder / "lib")
    shutil.copytree(MODELS, folder / "verilog")
    (folder / "gds").mkdir()
    for cell in BLOCK_CELLS:
        (folder / "gds" / f"{cell}.gds").write_bytes(b"")
    return folder


def _make_block(views, steps):
    if shutil.which("make") is None or not (ROOT / ".venv" / ".done").is_file():
        pytest.fail("make block needs make and the .venv of `make venv`")
    env = dict(os.environ, PRELIX_STEPS=str(steps))
    env.pop("MAKEFLAGS", None)
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "block",
                           f"VIEWS={views}"], capture_output=True, text=True, env=env,
                          timeout=300)


def test_make_block_stops_on_a_missing_lef(tmp_path):
    views = _committed_views(tmp_path / "views")
    (views / "lef" / "prelix__nor3_1.lef").unlink()
    result = _make_block(views, tmp_path / "steps.txt")
    assert result.returncode != 0
    assert "block: no LEF" in result.stderr and "prelix__nor3_1" in result.stderr
    assert "block-flow" not in (tmp_path / "steps.txt").read_text()


def test_make_block_stops_on_a_missing_liberty_cell(tmp_path):
    views = _committed_views(tmp_path / "views")
    path = views / "lib" / "prelix__tt_025C_1v80.lib"
    path.write_text(path.read_text().replace('cell ("prelix__inv_2")', 'cell ("prelix__other")'))
    result = _make_block(views, tmp_path / "steps.txt")
    assert result.returncode != 0
    assert "block: no Liberty cell prelix__inv_2" in result.stderr
    assert "block-flow" not in (tmp_path / "steps.txt").read_text()


# ------------------------------------------------------------------------------
# Cell pairs side by side
# ------------------------------------------------------------------------------

WIDTHS = {"prelix__inv_1": 1.38, "prelix__nor3_1": 2.30, "prelix__fill_1": 0.46}


def _def(*components, count=None):
    lines = [f"- u{index} {cell} + PLACED ( {x} {y} ) {orient} ;"
             for index, (cell, x, y, orient) in enumerate(components)]
    count = len(components) if count is None else count
    return ("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\n"
            f"COMPONENTS {count} ;\n" + "\n".join(lines) + "\nEND COMPONENTS\nEND DESIGN\n")


def _pairs(text):
    placements, units = block.def_placements(text)
    return block.abutting_pairs(placements, WIDTHS, units)


@pytest.mark.parametrize("first, second", [("prelix__inv_1", "prelix__nor3_1"),
                                           ("prelix__nor3_1", "prelix__inv_1")])
def test_touching_cells_make_one_pair_in_either_order(first, second):
    left = 1380 if first == "prelix__inv_1" else 2300
    pairs = _pairs(_def((first, 0, 0, "N"), (second, left, 0, "N")))
    assert pairs == {("prelix__inv_1", "prelix__nor3_1")}


def test_one_site_gap_makes_no_pair():
    assert _pairs(_def(("prelix__inv_1", 0, 0, "N"), ("prelix__nor3_1", 1840, 0, "N"))) == set()


def test_cells_in_two_rows_make_no_pair():
    assert _pairs(_def(("prelix__inv_1", 0, 0, "N"), ("prelix__nor3_1", 1380, 2040, "FS"))) == set()


def test_fixed_component_counts_and_statement_spans_lines():
    text = _def(("prelix__inv_1", 0, 0, "N")).replace(
        "- u0 prelix__inv_1 + PLACED ( 0 0 ) N ;",
        "- t0 prelix__fill_1 + SOURCE DIST\n  + FIXED ( 1380 0 ) N ;\n"
        "- u0 prelix__inv_1 + PLACED ( 0 0 ) N ;").replace("COMPONENTS 1", "COMPONENTS 2")
    assert _pairs(text) == {("prelix__fill_1", "prelix__inv_1")}


def test_unplaced_component_fails():
    text = _def(("prelix__inv_1", 0, 0, "N")).replace("+ PLACED ( 0 0 ) N", "+ UNPLACED")
    with pytest.raises(block.BlockError, match="not placed"):
        _pairs(text)


def test_component_count_that_disagrees_fails():
    with pytest.raises(block.BlockError, match="COMPONENTS says 3"):
        _pairs(_def(("prelix__inv_1", 0, 0, "N"), count=3))


def test_def_without_components_fails():
    with pytest.raises(block.BlockError, match="no UNITS or COMPONENTS"):
        _pairs("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n")


def test_cell_without_width_fails():
    with pytest.raises(block.BlockError, match="no LEF width"):
        _pairs(_def(("prelix__inv_2", 0, 0, "N")))


def test_pair_command_counts_over_the_lef_cells(tmp_path):
    path = tmp_path / "placed.def"
    path.write_text(_def(("prelix__inv_1", 0, 0, "N"), ("prelix__inv_1", 1380, 0, "N"),
                         ("prelix__nand2_1", 2760, 0, "N")))
    result = _run("pairs", "--def", path, "--lef", LEF)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"block: 2 of 45 cell pairs abut side by side in {path}")


def test_pair_command_on_a_missing_def_fails(tmp_path):
    result = _run("pairs", "--def", tmp_path / "none.def", "--lef", LEF)
    assert result.returncode == 1 and "cannot read" in result.stderr


# ------------------------------------------------------------------------------
# Tap guard of the platform
# ------------------------------------------------------------------------------

def test_core_narrower_than_the_tap_distance_stops_the_flow(tmp_path):
    # A core four times as high as wide keeps the sized cells under 14 um across
    flow = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow / "Makefile").is_file() or shutil.which("openroad") is None:
        pytest.fail("the tap guard needs OpenROAD-flow-scripts and openroad")
    views = _committed_views(tmp_path / "views")
    work = tmp_path / "flow"
    env = dict(os.environ)
    env.pop("MAKEFLAGS", None)
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(flow),
         f"DESIGN_CONFIG={ROOT / 'block' / 'config.mk'}", f"PRELIX_ROOT={ROOT}",
         f"PRELIX_BUILD={views}", f"PRELIX_CELLS={' '.join(BLOCK_CELLS)}",
         f"WORK_HOME={work}", f"RESULTS_DIR={work}",
         f"LOG_DIR={work}/logs", f"REPORTS_DIR={work}/reports", f"OBJECTS_DIR={work}/objects",
         "NUM_CORES=1", "CORE_UTILIZATION=65", "CORE_ASPECT_RATIO=4", "floorplan"],
        capture_output=True, text=True, env=env, timeout=600)
    assert result.returncode != 0
    assert "no prelix__tap_1 placed" in result.stdout + result.stderr


@pytest.mark.parametrize("size, message", [(None, "no SIZE of macro x"),
                                           ("SIZE 1.38 BY 2.0x ;", "cannot read"),
                                           ("SIZE inf BY 2.04 ;", "cannot read")])
def test_cell_lef_without_a_readable_size_fails(size, message):
    text = "MACRO x\n" + (f"  {size}\n" if size else "") + "  SITE prelix_core ;\nEND x\n"
    faults = block.cell_lef_faults(text)
    assert len(faults) == 1 and message in faults[0]
