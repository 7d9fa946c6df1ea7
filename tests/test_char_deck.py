# ------------------------------------------------------------------------------
# test_char_deck.py     Corners, netlist ports, deck text and ngspice runs
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import pytest

from prelix import logic
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import deck
from prelix.char import netlist
from prelix.char import run

ROOT = pathlib.Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "prelix.limits.toml"
NAND2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


# ------------------------------------------------------------------------------
# Corners and header
# ------------------------------------------------------------------------------

def test_corners_from_limits():
    corners = corner_module.corners(LIMITS)
    assert corners["tt"] == corner_module.Corner("tt", "tt", 1.8, 25)
    assert corners["ss"] == corner_module.Corner("ss", "ss", 1.6, 100)


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="no corner 'ff'"):
        corner_module.corner("ff", LIMITS)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match="no \\[\\[corner\\]\\]"):
        corner_module.corners(path)


def test_corner_with_text_voltage_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 25\n')
    with pytest.raises(CharError, match="has vdd '1.8'"):
        corner_module.corners(path)


def test_incomplete_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(CharError, match="incomplete"):
        corner_module.corners(path)


def test_header_of_missing_kit_fails():
    with pytest.raises(CharError, match="model files missing"):
        corner_module.header(corner_module.Corner("tt", "tt", 1.8, 25), "/nokit")


def test_header_for_slow_corner(tmp_path):
    combined = tmp_path / "libs.tech" / "combined"
    for name in corner_module.CONTINUOUS:
        for process in ("tt", "ss"):
            file = combined / "continuous" / name.format(process=process)
            file.parent.mkdir(parents=True, exist_ok=True)
            file.touch()
    for name in ("corners/ss.spice", "corners/ss/specialized_cells.spice",
                 *(f"rescap/{name}" for name in corner_module.RESCAP)):
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).touch()

    text = corner_module.header(corner_module.Corner("ss", "ss", 1.6, 100), tmp_path)
    lines = text.splitlines()
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert lines[5].endswith("continuous/parameters_fet_ss.spice")
    assert lines[14].endswith("corners/ss.spice")
    assert lines[15].endswith("corners/ss/specialized_cells.spice")
    assert lines[-3:] == [".option seed=1", ".temp 100", ".param vdd=1.6"]
    assert "_tt" not in text and "/tt" not in text


# ------------------------------------------------------------------------------
# Netlist ports
# ------------------------------------------------------------------------------

def test_ports_with_continuation(tmp_path):
    path = tmp_path / "prelix__nand2_1.spice"
    path.write_text("* test\n.subckt prelix__nand2_1 A B VGND\n+ VNB VPB VPWR Y\n.ends\n")
    assert netlist.ports(path, "prelix__nand2_1") == NAND2_PORTS


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="prelix__nand2_1: no netlist"):
        netlist.ports(tmp_path / "prelix__nand2_1.spice", "prelix__nand2_1")


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "prelix__nand2_1.spice"
    path.write_text(".subckt prelix__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(CharError, match="no .subckt prelix__nand2_1"):
        netlist.ports(path, "prelix__nand2_1")


def test_devices_counted(tmp_path):
    path = tmp_path / "prelix__inv_1.spice"
    path.write_text(".subckt prelix__inv_1 A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15\n"
                    "Cw0 A Y 1e-17\n.ends prelix__inv_1\n"
                    "X9 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    assert netlist.devices(path, "prelix__inv_1") == 2


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "prelix__inv_1.spice"
    path.write_text(".subckt prelix__inv_1 A VGND VNB VPB VPWR Y\nCw0 A Y 1e-17\n")
    with pytest.raises(CharError, match="no .ends"):
        netlist.devices(path, "prelix__inv_1")


def test_ports_without_parameters(tmp_path):
    path = tmp_path / "prelix__nand2_1.spice"
    path.write_text(".subckt prelix__nand2_1 A B VGND VNB\n+ VPB VPWR Y m=1\n.ends\n")
    assert netlist.ports(path, "prelix__nand2_1") == NAND2_PORTS


def test_garbled_netlist_fails_as_char_error(tmp_path):
    path = tmp_path / "prelix__nand2_1.spice"
    path.write_text("+ A B\n.subckt prelix__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(CharError, match="continuation line before any statement"):
        netlist.ports(path, "prelix__nand2_1")


def test_ports_other_than_pins_fail():
    cell = logic.Cell("prelix__nand2_1", ["A", "B"], {"Y": "!(A&B)"})
    netlist.check_ports(NAND2_PORTS, cell, "x.spice")
    with pytest.raises(CharError, match="has ports"):
        netlist.check_ports(NAND2_PORTS[:-1] + ["X"], cell, "x.spice")


# ------------------------------------------------------------------------------
# Plan and deck text
# ------------------------------------------------------------------------------

NAND2 = logic.Cell("prelix__nand2_1", ["A", "B"], {"Y": "!(A&B)"})
TT = corner_module.Corner("tt", "tt", 1.8, 25)


def test_nand2_plan():
    plan = deck.plan(NAND2)
    assert len(plan.copies) == 50
    assert plan.arcs() == [("A", "Y"), ("B", "Y")]
    assert {copy.side for copy in plan.copies if copy.pin == "A"} == {(("B", 1),)}
    assert len(plan.leaks) == 4


def test_tie_plan_has_only_dc_copy():
    plan = deck.plan(logic.Cell("prelix__conb_1", [], {"HI": "1", "LO": "0"}))
    assert plan.copies == []
    assert len(plan.leaks) == 1


def test_deck_files_of_nand2():
    plan = deck.plan(NAND2)
    files = deck.deck_files(plan, NAND2_PORTS, "build/extracted/prelix__nand2_1.spice", TT,
                            "* header\n", devices=4)
    assert sorted(files) == ["char.sp", "part0.sp", "part1.sp"]
    session, first, second = files["char.sp"], files["part0.sp"], files["part1.sp"]

    assert "xl2 hi 0 0 0 pl2 pl2 yl2_y prelix__nand2_1" in session
    assert ".nodeset v(yl3_y)=0" in session
    assert "wrdata leak.txt i(vleak0) i(vleak1) i(vleak2) i(vleak3)" in session
    assert session.index("source part0.sp") < session.index("wrdata wave0.txt")
    assert session.index("wrdata wave0.txt") < session.index("source part1.sp")
    assert session.count("tran 1e-11 5.2e-08 0 1e-10") == 2
    assert session.count("remcirc") == 3

    assert "x0 a0 hi 0 0 p0 p0 y0 prelix__nand2_1" in first
    assert "x25 hi a25 0 0 p25 p25 y25 prelix__nand2_1" in second
    assert "x25 " not in first

    # slew 0.05 ns is a ramp of 0.0833 ns; window 25 ns
    copy = next(copy for copy in plan.copies if (copy.slew, copy.load) == (1, 2))
    line = next(line for line in first.splitlines() if line.startswith(f"vin{copy.index} "))
    assert line.endswith("pwl(0 0 1e-09 0 1.08333333333e-09 1.8 2.6e-08 1.8 "
                         "2.60833333333e-08 0)")
    assert f"cl{copy.index} y{copy.index} 0 0.01p" in first
    assert re.search(r"^\.save v\(y0\) i\(vin0\) i\(vsup0\) v\(y1\)", first, re.M)


def test_circuits_split_by_transistor_count():
    plan = deck.plan(logic.Cell("prelix__nor3_1", ["A", "B", "C"], {"Y": "!(A|B|C)"}))
    parts = deck.split(plan, devices=6)
    assert [len(part) for part in parts] == [16, 16, 16, 16, 11]
    assert [copy for part in parts for copy in part] == plan.copies
    assert len(deck.split(plan, devices=deck.CIRCUIT_DEVICES + 1)) == 75


def test_tie_deck_has_no_part():
    plan = deck.plan(logic.Cell("prelix__conb_1", [], {"HI": "1", "LO": "0"}))
    files = deck.deck_files(plan, ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"],
                            "x.spice", TT, "* header\n", devices=5)
    assert list(files) == ["char.sp"]
    assert ".nodeset v(yl0_hi)=1.8 v(yl0_lo)=0" in files["char.sp"]
    assert "tran" not in files["char.sp"]


def test_grid_points_rise_and_follow_spacing():
    plan = deck.plan(NAND2)
    values = deck.grid(plan).split()
    times = [float(value) for value in values[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[1] == pytest.approx(1e-9)
    assert times[2] - times[1] == pytest.approx(5e-12)
    assert times[-1] == pytest.approx(26e-9 + 4e-9)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def _fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return folder


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(_fake_ngspice(tmp_path, "exit 3")))
    with pytest.raises(CharError, match="prelix__inv_1 at tt: ngspice exited 3"):
        run.ngspice(tmp_path, "char.sp", "prelix__inv_1 at tt")


def test_ngspice_error_with_exit_zero_fails(tmp_path, monkeypatch):
    body = "echo 'Error: unknown subckt: x0 a0 0 0 p0 p0 y0 prelix__inv_9'\nexit 0"
    monkeypatch.setenv("PATH", str(_fake_ngspice(tmp_path, body)))
    with pytest.raises(CharError, match="unknown subckt"):
        run.ngspice(tmp_path, "char.sp", "prelix__inv_1 at tt")


def test_ngspice_timestep_too_small_fails(tmp_path, monkeypatch):
    body = "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.1e-09'\nexit 0"
    monkeypatch.setenv("PATH", str(_fake_ngspice(tmp_path, body)))
    with pytest.raises(CharError, match="Timestep too small"):
        run.ngspice(tmp_path, "char.sp", "prelix__inv_1 at tt")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice is not installed"):
        run.ngspice(tmp_path, "char.sp", "prelix__inv_1 at tt")


def test_quiet_ngspice_run_writes_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(_fake_ngspice(tmp_path, "echo 'ngspice-45 done'")))
    run.ngspice(tmp_path, "char.sp", "prelix__inv_1 at tt")
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _cli(*arguments, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **environment)
    return subprocess.run([sys.executable, "-m", "prelix.char", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_cli_refuses_cell_without_signal_pins(tmp_path):
    result = _cli("--corner", "tt", "--netlists", str(tmp_path), "--out", str(tmp_path),
                  "--jobs", "1", "prelix__tap_1")
    assert result.returncode != 0
    assert "prelix__tap_1 has no signal pin" in result.stdout


def test_cli_missing_netlist_fails(tmp_path):
    result = _cli("--corner", "tt", "--netlists", str(tmp_path), "--out", str(tmp_path),
                  "--jobs", "1", "prelix__inv_1")
    assert result.returncode != 0
    assert "prelix__inv_1: no netlist" in result.stdout
    assert not (tmp_path / "tt" / "prelix__inv_1.json").exists()


def test_cli_unknown_corner_fails(tmp_path):
    result = _cli("--corner", "ff", "--netlists", str(tmp_path), "--out", str(tmp_path),
                  "prelix__inv_1")
    assert result.returncode != 0
    assert "no corner 'ff'" in result.stderr
