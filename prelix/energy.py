# ------------------------------------------------------------------------------
# energy.py     Energy per cycle of one cell and its twin
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import subprocess
import sys

from prelix import compare
from prelix import logic
from prelix.char import CharError
from prelix.char import corner as corner_module
from prelix.char import netlist as netlist_module
from prelix.char.run import ngspice
from prelix.compare import CYCLE_AGREEMENT, KIT_PREFIX, CompareError
from prelix.driven import COPIES, DRIVER, HALF_NS, LOAD, RAMP_NS, RISE_NS
from prelix.tools import ToolError, kit_root, require

LIMITS       = pathlib.Path("signoff/prelix.limits.toml")
FOLDER       = pathlib.Path("build/energy")
DECK         = "energy.sp"
COMMAND      = "python -m prelix.energy"
CORNERS      = ("tt", "ss")
PIN          = "A"
DRIVER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# stimulus and windows of the internal bench
INTERNAL_RAMP = "DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)"
WINDOWS       = ("from=0.2n to=5.2n", "from=5.2n to=10.2n")
WINDOW_S      = 5e-9
STOP          = "10.2n"

# second simulation of the committed inv_1 and its twin
CHECK_CELL   = "prelix__inv_1"
CHECK_TWIN   = KIT_PREFIX + "inv_1"
CHECK_CONFIG = pathlib.Path("signoff/prelix.toml")


class EnergyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def nodes(ports, cell, pin, pin_node, side, out_node, supply="pwr"):
    """Nodes of an instance of CELL in the order of PORTS."""
    found = []
    for port in ports:
        if port == pin:
            found.append(pin_node)
        elif port in cell.inputs:
            found.append(supply if side[port] else "0")
        elif port in ("VGND", "VNB"):
            found.append("0")
        elif port in ("VPB", "VPWR"):
            found.append(supply)
        elif port in cell.outputs:
            found.append(out_node)
        else:
            raise EnergyError(f"{cell.name}: port {port} is neither a pin nor a supply")
    return " ".join(found)


def figure_stem(cell, subckt):
    """Figure names of SUBCKT as the compare benches print them."""
    return cell.short + ("_kit" if subckt.startswith(KIT_PREFIX) else "")


def sensitised(cell):
    """Side inputs and sense of pin A of a one-output cell."""
    if len(cell.outputs) != 1:
        raise EnergyError(f"{cell.name}: energy per cycle is taken on cells of one output")
    if PIN not in cell.inputs:
        raise EnergyError(f"{cell.name}: no input {PIN}")
    try:
        return cell.unate_side(PIN, next(iter(cell.outputs)))
    except logic.LogicError as error:
        raise EnergyError(str(error)) from None


def deck_text(cell, subckt, ports, driver_ports, header, includes):
    """One corner's deck: internal energy of SUBCKT and the fo4 charge of pin A."""
    side, sense = sensitised(cell)
    if sorted(driver_ports) != DRIVER_PORTS:
        raise EnergyError(f"{DRIVER} has ports {' '.join(driver_ports)}")
    name = figure_stem(cell, subckt)
    ramp = f"{RAMP_NS * 1000:g}p"
    width = f"{(HALF_NS - RAMP_NS) * 1000:g}p"
    driver = " ".join({"A": "in", "Y": "drv"}.get(port, "0" if port in ("VGND", "VNB") else "pwr")
                      for port in driver_ports)
    lines = [f"* Prelix energy deck: {subckt}", header,
             *[f".include {path}" for path in includes], "",
             f".param cload={LOAD}", ".csparam cload={cload}", ".csparam supply={vdd}", ""]

    # internal energy
    lines += ["Vpwr_int pwr_int 0 {vdd}",
              f"Vin_int in_int 0 {INTERNAL_RAMP}",
              f"Xint {nodes(ports, cell, PIN, 'in_int', side, 'out_int', 'pwr_int')} {subckt}",
              f"Cload_int out_int 0 {LOAD}", ""]

    # fo4 input charge
    lines += ["Vpwr pwr 0 {vdd}",
              f"Vin in 0 PULSE(0 {{vdd}} {RISE_NS * 1000:g}p {ramp} {ramp} {width} "
              f"{2 * HALF_NS * 1000:g}p)",
              f"Xdrv {driver} {DRIVER}",
              "Vsense drv pin 0",
              f"Xfo4 {nodes(ports, cell, PIN, 'pin', side, 'out_fo4')} {subckt}",
              f"Cload_fo4 out_fo4 0 {LOAD}"]
    for copy in range(1, COPIES + 1):
        lines += [f"Xfo4_{copy} {nodes(ports, cell, PIN, 'drv', side, f'out_fo4_{copy}')} {subckt}",
                  f"Cload_fo4_{copy} out_fo4_{copy} 0 {LOAD}"]

    # The ramp rises in the first window, so an inverting cell's output falls
    # there and ends with A high, which is the second operating point.
    first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    edges = {first: ("q_first", "op2"), second: ("q_second", "op1")}
    pin_rise = f"from={RISE_NS + HALF_NS:g}n to={RISE_NS + 2 * HALF_NS:g}n"
    lines += ["", ".control", f"tran 1p {STOP} 0 2p",
              f"let window = {WINDOW_S:g}",
              "let cv2 = cload * supply * supply",
              f"meas tran q_first integ i(Vpwr_int) {WINDOWS[0]}",
              f"meas tran q_second integ i(Vpwr_int) {WINDOWS[1]}",
              f"meas tran q_pin_rise integ i(Vsense) {pin_rise}",
              "", "* leakage with A low (op1), then high (op2)",
              "op", "alter vin_int dc = $&supply", "op", "setplot tran1", ""]
    for edge in ("rise", "fall"):
        lines.append(f"let {name}_{edge}_supply_fj = -1e15 * supply * {edges[edge][0]}")
    for edge in ("rise", "fall"):
        state = edges[edge][1]
        load = " - cv2" if edge == "rise" else ""
        lines.append(f"let {name}_{edge}_fj = {name}_{edge}_supply_fj + "
                     f"1e15 * (supply * window * {state}.i(vpwr_int){load})")
    lines += [f"let {name}_{PIN.lower()}_qrise_fc = 1e15 * q_pin_rise",
              f"print {name}_rise_fj {name}_fall_fj {name}_{PIN.lower()}_qrise_fc "
              f"{name}_rise_supply_fj {name}_fall_supply_fj",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_cycle(text, name, vdd, corner, source="log"):
    """Energy per cycle of NAME from one log, in fJ."""
    try:
        table = compare.figures(text, source)
        value = compare.cycle_energy(table, table, name, vdd, corner)
    except CompareError as error:
        raise EnergyError(f"{source}: {error}") from None
    if not math.isfinite(value):
        raise EnergyError(f"{source}: energy per cycle of {name} is {value!r}")
    return value


def cycle(cell_name, subckt, netlist, driver_netlist, folder, corners=CORNERS):
    """Energy per cycle of SUBCKT in fJ, by corner, one ngspice session a corner."""
    try:
        cell = logic.cell(cell_name)
        kit = kit_root()
        ports = netlist_module.ports(netlist, subckt)
        driver_ports = netlist_module.ports(driver_netlist, DRIVER)
    except (CharError, ToolError, logic.LogicError) as error:
        raise EnergyError(str(error)) from None
    includes = [pathlib.Path(netlist).resolve()]
    if pathlib.Path(driver_netlist).resolve() != includes[0]:
        includes.append(pathlib.Path(driver_netlist).resolve())

    found = {}
    for name in corners:
        what = f"{subckt} at {name}"
        run = pathlib.Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        try:
            corner = corner_module.corner(name, LIMITS)
            text = deck_text(cell, subckt, ports, driver_ports,
                             corner_module.header(corner, kit), includes)
            (run / DECK).write_text(text)
            log = ngspice(run, DECK, what)
        except CharError as error:
            raise EnergyError(str(error)) from None
        found[name] = read_cycle(log, figure_stem(cell, subckt), corner.vdd, name,
                                 str(run / "ngspice.log"))
    return found


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def compare_log(bench, corner):
    """The one run.log that prelix.compare --check left for BENCH at CORNER."""
    folder = compare.Run(CHECK_CONFIG, bench, corner).folder
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise EnergyError(f"expected one run.log under {folder}/spec/{bench}, found {len(logs)}; "
                          f"run make compare-check first")
    return logs[0]


def compare_cycles(corners=CORNERS, vdd=None, names=("inv_1", "inv_1_kit")):
    """Energy per cycle from the logs of the compare runs, by name and corner."""
    vdd = vdd or {name: corner_module.corner(name, LIMITS).vdd for name in corners}
    found = {name: {} for name in names}
    for corner in corners:
        texts = {}
        for bench in ("internal", "driven"):
            path = compare_log(bench, corner)
            try:
                texts[bench] = compare.figures(path.read_text(errors="replace"), str(path))
            except CompareError as error:
                raise EnergyError(str(error)) from None
        for name in names:
            try:
                found[name][corner] = compare.cycle_energy(texts["internal"], texts["driven"],
                                                           name, vdd[corner], corner)
            except CompareError as error:
                raise EnergyError(str(error)) from None
    return found


def disagreements(ours, theirs, limit=CYCLE_AGREEMENT):
    """Every figure of OURS more than LIMIT away from the same one of THEIRS."""
    problems = []
    for name, by_corner in theirs.items():
        for corner, reference in by_corner.items():
            if corner not in ours.get(name, {}):
                raise EnergyError(f"no energy per cycle of {name} at {corner} from the energy deck")
            value = ours[name][corner]
            if not abs(value - reference) <= limit * abs(reference):
                problems.append(f"{name} at {corner}: {value:.4g} fJ from the energy deck, "
                                f"{reference:.4g} fJ from the compare benches "
                                f"({value / reference - 1:+.2%}, limit {limit:.0%})")
    return problems


def extract(folder=FOLDER):
    """The committed inv_1 and its twin through signoff extract."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", str(CHECK_CONFIG), CHECK_CELL, CHECK_TWIN,
               "--to", str(folder / "extracted"), "--out", str(folder / "signoff"), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EnergyError(f"signoff extract failed (exit {result.returncode}); "
                          f"see {folder}/extract.log")
    for cell in (CHECK_CELL, CHECK_TWIN):
        if not (folder / "extracted" / f"{cell}.spice").is_file():
            raise EnergyError(f"signoff extract wrote no netlist of {cell} in {folder}/extracted")
    return folder / "extracted"


def check(folder=FOLDER, corners=CORNERS):
    """Energy deck against the compare benches for inv_1 and its twin."""
    require("ngspice")
    require("signoff")
    folder = pathlib.Path(folder)
    theirs = compare_cycles(corners)
    extracted = extract(folder)
    twin = extracted / f"{CHECK_TWIN}.spice"
    ours = {"inv_1": cycle(CHECK_CELL, CHECK_CELL, extracted / f"{CHECK_CELL}.spice", twin,
                           folder / CHECK_CELL, corners),
            "inv_1_kit": cycle(CHECK_CELL, CHECK_TWIN, twin, twin, folder / CHECK_TWIN, corners)}
    for name in theirs:
        for corner in corners:
            print(f"{COMMAND}: {name} {corner}: energy deck {ours[name][corner]:.3f} fJ, "
                  f"compare benches {theirs[name][corner]:.3f} fJ")
    return disagreements(ours, theirs)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Energy per cycle of inv_1")
    parser.add_argument("--check", action="store_true", required=True,
                        help="simulate inv_1 and its twin again and compare with the "
                             "compare benches' logs")
    parser.add_argument("--out", default=str(FOLDER))
    options = parser.parse_args(argv)
    try:
        problems = check(options.out)
    except (EnergyError, ToolError, OSError) as error:
        sys.exit(f"{COMMAND}: {error}")
    for problem in problems:
        print(f"{COMMAND}: DISAGREE {problem}")
    if problems:
        sys.exit(f"{COMMAND}: {len(problems)} energy figures disagree by more than "
                 f"{CYCLE_AGREEMENT:.0%}")
    print(f"{COMMAND}: every energy figure agrees within {CYCLE_AGREEMENT:.0%}")


if __name__ == "__main__":
    main()
