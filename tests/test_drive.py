# ------------------------------------------------------------------------------
# test_drive.py     Drive bench: parser, checks, table and citation
# ------------------------------------------------------------------------------

import json
import pathlib

import pytest

from prelix import drive
from prelix import template as t
from prelix.drive import DriveError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
SS = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}


def _log(name="drive_run_ss.txt"):
    return (CASES / name).read_text()


def _ss_table(bench_text=None, sweep_text=None):
    bench = drive.parse(bench_text or _log(), "drive")
    sweep = drive.parse(sweep_text or _log("drive_check_run_ss.txt"), "drive_check")
    return drive.corner_table(bench, sweep, SS)


def _table(nfet_ratios, pfet_ratios, corner="ss"):
    """A table of one corner whose widths have the given ratios, in that order."""
    devices = []
    for kind, ratios, kit in (("nfet", nfet_ratios, 266.0), ("pfet", pfet_ratios, 85.0)):
        for index, ratio in enumerate(ratios):
            devices.append({"kind": kind, "model": "m", "width": 0.36 + 0.02 * index,
                            "ua_um": ratio * kit, "ratio": ratio})
    check = {"check": "sweep", "figure": 237.0, "reference": 237.0, "difference": 0.0,
             "bound": drive.AGREEMENT}
    return {"corners": {corner: {"kit": {"nfet": {"model": "m", "width": 0.65, "ua_um": 266.0},
                                         "pfet": {"model": "m", "width": 1.0, "ua_um": 85.0}},
                                 "devices": devices, "checks": [check]}}}


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_log_of_the_bench_is_read():
    table = _ss_table()
    found = {(row["kind"], row["width"]): row for row in table["devices"]}
    assert found["nfet", 0.42]["ua_um"] == pytest.approx(237.22598648)
    assert found["nfet", 0.36]["model"] == t.SPECIAL_NFET_MODEL
    assert found["nfet", 0.42]["model"] == t.NFET_MODEL
    assert found["pfet", 0.55]["model"] == t.PFET_MODEL
    assert table["kit"]["nfet"]["ua_um"] == pytest.approx(266.04348821)
    assert found["pfet", 0.42]["ratio"] == pytest.approx(72.738846448 / 84.927540583)
    assert len(table["devices"]) == 8
    assert len(table["checks"]) == 4


def test_garbled_figure_line_fails():
    text = _log().replace("nfet_0p40_ua_um = 2.3518720099e+02", "nfet_0p40_ua_um = 2.35187x2")
    with pytest.raises(DriveError, match="nfet_0p40_ua_um"):
        _ss_table(bench_text=text)


def test_missing_figure_line_fails():
    text = "\n".join(line for line in _log().splitlines()
                     if not line.startswith("pfet_0p50_ua_um"))
    with pytest.raises(DriveError, match="no figure pfet_0p50_ua_um"):
        _ss_table(bench_text=text)


def test_missing_sweep_figure_fails():
    text = _log("drive_check_run_ss.txt").replace("check_nfet_0p42_ua_um", "check_other")
    with pytest.raises(DriveError, match="no figure check_nfet_0p42_ua_um"):
        _ss_table(sweep_text=text)


def test_figure_not_above_zero_fails():
    text = _log().replace("nfet_0p38_ua_um = 2.3578847160e+02", "nfet_0p38_ua_um = -1.0e-03")
    with pytest.raises(DriveError, match="not above zero"):
        _ss_table(bench_text=text)


# ------------------------------------------------------------------------------
# Agreement with the gate sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_agreement_just_inside_passes(share):
    found = drive.check_agreement("sweep", 237.0 * share, 237.0)
    assert abs(found["difference"]) < drive.AGREEMENT


@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_agreement_just_past_fails(share):
    with pytest.raises(DriveError, match="more than 1.0% apart"):
        drive.check_agreement("sweep", 237.0 * share, 237.0)


def test_sweep_past_agreement_fails_the_table():
    text = _log("drive_check_run_ss.txt").replace("2.372260e+02", "2.400e+02")
    with pytest.raises(DriveError, match="gate sweep"):
        _ss_table(sweep_text=text)


def test_check_past_its_bound_fails_validation():
    table = _table([0.9], [0.9])
    table["corners"]["ss"]["checks"][0]["difference"] = -0.0101
    with pytest.raises(DriveError, match="more than 1.0%"):
        drive.validate(table)


# ------------------------------------------------------------------------------
# Corner header and deck
# ------------------------------------------------------------------------------

def test_header_of_the_ss_run():
    text = (CASES / "drive_header_ss.txt").read_text()
    found = drive.header(text, "run.sp")
    assert found == (1.6, 100.0, "ss")
    drive.check_header(found, SS, "run.sp")


@pytest.mark.parametrize("old, new", [(".temp 100", ".temp 27"), (".param vdd=1.6", ".param vdd=1.8"),
                                      ("corners/ss.spice", "corners/tt.spice")])
def test_header_of_another_corner_fails(old, new):
    text = (CASES / "drive_header_ss.txt").read_text().replace(old, new)
    with pytest.raises(DriveError, match="not ss, 1.6 V, 100 C"):
        drive.check_header(drive.header(text, "run.sp"), SS, "run.sp")


def test_header_missing_fails():
    with pytest.raises(DriveError, match="no corner header"):
        drive.header(".param vdd=1.6\n", "run.sp")


def test_bench_deck_follows_the_model_rule():
    drive.check_deck((ROOT / drive.BENCH).read_text())


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__special_nfet_01v8 w=0.38", "sky130_fd_pr__nfet_01v8 w=0.38", "Xnfet_0p38 is"),
    ("i(vpfet_0p46)      / 0.46", "i(vpfet_0p46)      / 0.50", "pfet_0p46_ua_um is"),
    ("Xpfet_kit          0 0 source_pfet_kit well sky130_fd_pr__pfet_01v8_hvt w=1.0",
     "Xpfet_kit          0 0 source_pfet_kit well sky130_fd_pr__pfet_01v8_hvt w=0.8",
     "Xpfet_kit is")])
def test_bench_deck_changed_fails(old, new, message):
    text = (ROOT / drive.BENCH).read_text()
    assert old in text
    with pytest.raises(DriveError, match=message):
        drive.check_deck(text.replace(old, new))


def test_widths_span_the_bands():
    assert drive.WIDTHS["nfet"][0] == t.SPECIAL_NFET_MIN
    assert drive.WIDTHS["nfet"][-1] == pytest.approx(t.N_FINGER_MAX)
    assert drive.WIDTHS["pfet"][0] == t.PFET_MIN_WIDTH
    assert drive.WIDTHS["pfet"][-1] == pytest.approx(t.P_FINGER_MAX)


# ------------------------------------------------------------------------------
# Citation and table file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nfet, pfet", [([0.873, 0.886, 0.892], [0.856, 0.920, 0.909]),
                                        ([0.892, 0.886, 0.873], [0.920, 0.909, 0.856])])
def test_cite_puts_the_least_first(nfet, pfet):
    assert drive.cite(_table(nfet, pfet)) == \
        "drive per um at ss against the kit: nfet 0.87 to 0.89, pfet 0.86 to 0.92 (make drive)"


def test_cite_of_equal_ratios_names_one():
    assert drive.cite(_table([0.881, 0.884], [0.9])) == \
        "drive per um at ss against the kit: nfet 0.88, pfet 0.90 (make drive)"


def test_cite_of_a_missing_corner_fails():
    with pytest.raises(DriveError, match="no corner ss"):
        drive.cite(_table([0.9], [0.9], corner="tt"))


def test_load_reads_a_written_table(tmp_path):
    path = tmp_path / "drive.json"
    path.write_text(json.dumps({"corners": {"ss": _ss_table()}}))
    assert drive.cite(drive.load(path)).startswith(
        "drive per um at ss against the kit: nfet 0.87 to 0.89, pfet 0.86 to 0.92")


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(DriveError, match="cannot read .*make drive"):
        drive.load(tmp_path / "drive.json")


@pytest.mark.parametrize("text, message", [
    ('{"corners": {"ss": ', "not JSON"),
    ('{"corners": {}}', "no corners"),
    ('[1, 2]', "no corners")])
def test_load_of_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "drive.json"
    path.write_text(text)
    with pytest.raises(DriveError, match=message):
        drive.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda corner: corner["kit"].pop("pfet"), "no kit pfet"),
    (lambda corner: corner["devices"][0].update(ua_um="237"), "garbled nfet row"),
    (lambda corner: corner["devices"][0].update(ratio=0.5), "its figures give"),
    (lambda corner: corner["devices"].append({"kind": "nokind"}), "no device kind"),
    (lambda corner: corner.pop("checks"), "no cross-check")])
def test_load_of_a_garbled_table_fails(tmp_path, change, message):
    table = _table([0.87, 0.89], [0.86, 0.92])
    change(table["corners"]["ss"])
    path = tmp_path / "drive.json"
    path.write_text(json.dumps(table))
    with pytest.raises(DriveError, match=message):
        drive.load(path)


def test_rst_table_lists_every_width():
    text = drive.rst_table({"corners": {"ss": _ss_table()}})
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert len(lines) == 3 + 10 + 1
    assert "``sky130_fd_pr__special_nfet_01v8``" in lines[3]
    assert "(kit inv_1)" in lines[7]
