# ------------------------------------------------------------------------------
# run.py     One cell at one corner: deck, ngspice, record
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import time

from prelix import logic as logic_module
from prelix import tools
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import deck as deck_module
from prelix.char import measure
from prelix.char import netlist as netlist_module
from prelix.char import record as record_module
from prelix.char.wave import read_wrdata

LOG = "ngspice.log"

# ngspice reports these and still exits 0
FAILURES = re.compile(r"^(\s*error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
                      r"|.*singular matrix|.*no such vector|.*could not find).*$",
                      re.IGNORECASE | re.MULTILINE)


def ngspice(folder, deck, what):
    """Run DECK in FOLDER with ngspice; fail on any reported error."""
    program = shutil.which("ngspice")
    if program is None:
        raise CharError(f"{what}: ngspice is not installed or not on PATH")
    corner_module.write_spiceinit(folder)
    result = subprocess.run([program, "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / LOG).write_text(log)
    if result.returncode != 0:
        raise CharError(f"{what}: ngspice exited {result.returncode}; see {folder}/{LOG}")
    failure = FAILURES.search(log)
    if failure:
        raise CharError(f"{what}: ngspice reported {failure.group(0).strip()!r}; "
                        f"see {folder}/{LOG}")
    return log


def characterise(name, corner, netlists, out):
    """Write OUT/CORNER/NAME.json and return its path and the seconds taken."""
    started = time.monotonic()
    path = pathlib.Path(out) / corner.name / f"{name}.json"
    path.unlink(missing_ok=True)
    logic = logic_module.cell(name)
    if not logic.inputs and not logic.outputs:
        raise CharError(f"{name} has no signal pin, so it has no record")

    netlist = pathlib.Path(netlists) / f"{name}.spice"
    ports = netlist_module.ports(netlist, name)
    netlist_module.check_ports(ports, logic, netlist)

    kit = tools.kit_root()
    header = corner_module.header(corner, kit)
    plan = deck_module.plan(logic)
    devices = netlist_module.devices(netlist, name)

    folder = pathlib.Path(out) / corner.name / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    files = deck_module.deck_files(plan, ports, netlist, corner, header, devices)
    for file, text in files.items():
        (folder / file).write_text(text)
    what = f"{name} at {corner.name}"
    ngspice(folder, deck_module.DECK, what)

    # leakage from the operating point
    names = [leak.current for leak in plan.leaks]
    leaks = read_wrdata(folder / deck_module.LEAKS, expected=names)
    if leaks.data.shape[0] != 1:
        raise CharError(f"{what}: {folder / deck_module.LEAKS} holds "
                        f"{leaks.data.shape[0]} rows, one operating point expected")
    leak_currents = {leak.index: float(leaks[leak.current][0]) for leak in plan.leaks}

    # edges of every copy, part by part
    edges = {}
    stop = plan.stop_ns * 1e-9
    for part, copies in enumerate(deck_module.split(plan, devices)):
        path_of_waves = folder / deck_module.WAVES.format(part=part)
        waves = read_wrdata(path_of_waves, expected=deck_module.vectors(copies), least_rows=10)
        if waves.scale[-1] < stop * (1 - 1e-9):
            raise CharError(f"{what}: {path_of_waves} ends at {waves.scale[-1]:.4e} s, "
                            f"not {stop:.4e} s")
        for copy in copies:
            edges[copy.index] = {edge: measure.measure_edge(waves, copy, edge, plan, corner.vdd)
                                 for edge in ("rise", "fall")}

    record = measure.build(plan, edges, leak_currents, corner, netlist)
    record_module.write(path, record)
    return path, time.monotonic() - started
