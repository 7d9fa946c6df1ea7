# ------------------------------------------------------------------------------
# unitlogic.py     Logic bench of the pre-stop unit and its measurement
# ------------------------------------------------------------------------------
"""Every data vector through one pre-stop unit in ngspice, against its model.

--deck writes a plain ngspice deck: one prelix__prestop2_1 runs 32 cycles,
the 16 data vectors with EQIN high and then with EQIN low. Each cycle
precharges for 3 ns (PRE low) and evaluates for 3 ns (PRE high); data and
EQIN move only while PRE is low. The waveforms go to WAVES in the run folder.

--post runs after each ngspice run, from the project's root, with
SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set. It samples every output
near the end of each precharge and each evaluation, reads 1 above 0.9 VDD
and 0 below 0.1 VDD, runs the unit's behavioural model in iverilog through
the same sequence and prints prestop2_1_errors = N, the samples that
disagree with the model or lie between the two bands. A run it cannot
judge (no or bad waveforms, a short run, a failed iverilog) exits non-zero
and prints no figure.
"""

import argparse
import itertools
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from prelix import prestop, tools
from prelix.char import CharError
from prelix.char.wave import read_wrdata

COMMAND = "python -m prelix.unitlogic"
WHO = "prelix.unitlogic"
UNIT = prestop.UNIT
MODEL = pathlib.Path("verilog") / f"{UNIT}.v"
INCLUDE = f"../cells/{UNIT}.spice"
WAVES = "prestop2_1_logic.txt"
FIGURE = "prestop2_1_errors"
RULE = "* " + "-" * 78

DATA = ("A1", "A0", "B1", "B0")
OUTPUTS = ("GT", "LT", "EQOUT")
# the unit's ports in its .subckt order
PORTS = prestop.PORTS
INPUTS = ("PRE", "EQIN", *DATA)
# deck nodes; gt and lt are operators in ngspice expressions, so no node takes
# an output's bare name
NODES = {**{name: name.lower() for name in INPUTS},
         **{name: f"out_{name.lower()}" for name in OUTPUTS}}

# times in ps; a cycle is precharge then evaluation
PERIOD = 6000
PRE_RISE = 3000                     # PRE starts rising, PERIOD after it falls back
RAMP = 83.333                       # 50 ps from 20% to 80%
PRE_HIGH = PERIOD - PRE_RISE - 2 * RAMP   # flat top, so PRE is low again at PERIOD
CHANGE = 500                        # data and EQIN start moving, after PRE has fallen
PRECHARGE_SAMPLE = 2900             # near the end of the precharge
EVALUATION_SAMPLE = 5800            # near the end of the evaluation
LOAD = "10f"
STEP = "10p"

HIGH, LOW = 0.9, 0.1                # fractions of VDD


class LogicError(Exception):
    """A run that cannot be judged."""


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def cycles():
    """(EQIN, data) of each cycle: the 16 data vectors A1 slowest, EQIN high then low."""
    vectors = [dict(zip(DATA, bits)) for bits in itertools.product((0, 1), repeat=4)]
    return [(eqin, data) for eqin in (1, 0) for data in vectors]


def vector(name):
    """The wrdata vector of a unit pin."""
    return f"v({NODES[name]})"


def stop_ps(sequence=None):
    return PERIOD * len(sequence or cycles())


def expected_inputs(eqin, data, phase):
    """Input levels at a sample of PHASE ("precharge" or "evaluation")."""
    return {"PRE": int(phase == "evaluation"), "EQIN": eqin, **data}


def samples(sequence=None):
    """(cycle, phase, time in ps) of every sample, in time order."""
    found = []
    for index, _ in enumerate(sequence or cycles()):
        found.append((index, "precharge", index * PERIOD + PRECHARGE_SAMPLE))
        found.append((index, "evaluation", index * PERIOD + EVALUATION_SAMPLE))
    return found


def label(eqin, data):
    return f"a{data['A1']}{data['A0']}b{data['B1']}{data['B0']} EQIN {eqin}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _ps(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "p"


def pwl_points(levels):
    """(time in ps, level) corners of a PWL through the level of each cycle.

    A level moves only at CHANGE into a cycle, while PRE is low.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD + CHANGE
            points += [(start, levels[index - 1]), (start + RAMP, levels[index])]
    return points


def _pwl(points):
    words = [f"{_ps(time)} {'{vdd}' if level else '0'}" for time, level in points]
    lines, line = [], "PWL("
    for word in words:
        if len(line) + len(word) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def deck_text(sequence=None, include=INCLUDE):
    sequence = sequence or cycles()
    count = len(sequence)
    lines = [
        f"* Prelix logic bench: {UNIT}, every data vector with EQIN high and low",
        RULE,
        f"* logic.sp     Logic of the pre-stop unit, generated by {COMMAND}",
        RULE,
        f"* Edit the generator, not this file. One unit runs {count} cycles of "
        f"{PERIOD / 1000:g} ns:",
        f"* PRE low for {PRE_RISE / 1000:g} ns (precharge), then high (evaluation), "
        f"edges {RAMP:g} ps",
        f"* rail to rail (50 ps from 20% to 80%). Data and EQIN move "
        f"{CHANGE / 1000:g} ns after PRE",
        "* has fallen and have settled long before it rises. The first 16 cycles",
        "* take the data vectors A1 slowest with EQIN high, the last 16 the same",
        f"* with EQIN low. Every output carries {LOAD.rstrip('f')} fF. The waveforms "
        f"go to {WAVES}",
        f"* in the run folder, which {COMMAND} --post reads.",
        "",
        f".include {include}",
        "",
        "Vpwr pwr 0 {vdd}",
        f"Vpre pre 0 PULSE(0 {{vdd}} {_ps(PRE_RISE)} {_ps(RAMP)} {_ps(RAMP)} "
        f"{_ps(PRE_HIGH)} {_ps(PERIOD)})",
    ]
    for name in ("EQIN", *DATA):
        levels = [eqin if name == "EQIN" else data[name] for eqin, data in sequence]
        source = _pwl(pwl_points(levels))
        lines.append(f"V{name.lower()} {NODES[name]} 0 {source[0]}")
        lines += source[1:]
    nets = dict(NODES)
    nets.update(VGND="0", VNB="0", VPB="pwr", VPWR="pwr")
    lines += ["", f"Xdut {' '.join(nets[port] for port in PORTS)} {UNIT}"]
    lines += [f"C{name.lower()} {NODES[name]} 0 {LOAD}" for name in OUTPUTS]
    vectors = " ".join(vector(name) for name in (*INPUTS, *OUTPUTS))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {_ps(stop_ps(sequence))}",
        f"wrdata {WAVES} {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def level(volts, vdd):
    """1 above 0.9 VDD, 0 below 0.1 VDD, None between."""
    if volts > HIGH * vdd:
        return 1
    if volts < LOW * vdd:
        return 0
    return None


def read_waves(path, sequence=None):
    """The waveforms of a run; LogicError when they cannot be judged."""
    sequence = sequence or cycles()
    names = [vector(name) for name in (*INPUTS, *OUTPUTS)]
    try:
        waves = read_wrdata(path, expected=names, least_rows=2)
    except CharError as error:
        raise LogicError(str(error)) from None
    end = stop_ps(sequence) * 1e-12
    if waves.scale[0] > 0 or waves.scale[-1] < end * (1 - 1e-6):
        raise LogicError(f"{path}: the run covers {waves.scale[0]:.4e} to "
                         f"{waves.scale[-1]:.4e} s, the bench {end:.4e} s")
    return waves


def sample_levels(waves, vdd, sequence=None):
    """[(cycle, phase, {name: (volts, level)})] at every sample."""
    found = []
    for cycle, phase, time in samples(sequence):
        values = {}
        for name in (*INPUTS, *OUTPUTS):
            volts = float(np.interp(time * 1e-12, waves.scale, waves[vector(name)]))
            values[name] = (volts, level(volts, vdd))
        found.append((cycle, phase, values))
    return found


def check_stimulus(sampled, sequence=None):
    """The inputs must be those of the sequence at every sample."""
    sequence = sequence or cycles()
    for cycle, phase, values in sampled:
        eqin, data = sequence[cycle]
        wanted = expected_inputs(eqin, data, phase)
        wrong = [name for name in INPUTS if values[name][1] != wanted[name]]
        if wrong:
            name = wrong[0]
            raise LogicError(f"cycle {cycle + 1} ({label(eqin, data)}) {phase}: input "
                             f"{name} reads {values[name][0]:.3f} V, the bench drives "
                             f"{wanted[name]}; these waveforms are not this bench's")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_bench(sequence=None):
    """Testbench applying the deck's sequence to the model and printing each sample."""
    sequence = sequence or cycles()
    ports = ", ".join(f".{name}({name})" for name in (*INPUTS, *OUTPUTS))
    outputs = ", ".join(OUTPUTS)
    events = []
    for index, (eqin, data) in enumerate(sequence):
        start = index * PERIOD
        levels = {"EQIN": eqin, **data}
        assignments = " ".join(f"{name} = 1'b{levels[name]};" for name in ("EQIN", *DATA))
        events.append((start + (CHANGE if index else 0), assignments))
        events.append((start + PRECHARGE_SAMPLE,
                       f'$display("S {index} precharge %b %b %b", {outputs});'))
        events.append((start + PRE_RISE + RAMP / 2, "PRE = 1'b1;"))
        events.append((start + EVALUATION_SAMPLE,
                       f'$display("S {index} evaluation %b %b %b", {outputs});'))
        events.append((start + PERIOD - RAMP / 2, "PRE = 1'b0;"))
    lines = [
        "// Generated by prelix.unitlogic: the logic bench's sequence on the unit model",
        "`timescale 1ns / 1ps",
        "module logic_bench;",
        f"    reg {', '.join(INPUTS)};",
        f"    wire {outputs};",
        f"    {UNIT} dut ({ports});",
        "    initial begin",
        "        PRE = 1'b0;",
    ]
    now = 0.0
    for time, text in sorted(events, key=lambda event: event[0]):
        delay = (time - now) / 1000
        lines.append(f"        #{delay:.4f} {text}" if delay > 0 else f"        {text}")
        now = time
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def model_levels(model, folder, sequence=None):
    """{(cycle, phase): {output: 0, 1 or None}} of the model through the sequence."""
    sequence = sequence or cycles()
    model = pathlib.Path(model)
    if not model.is_file():
        raise LogicError(f"no unit model {model}")
    try:
        iverilog, vvp = tools.require("iverilog"), tools.require("vvp")
    except tools.ToolError as error:
        raise LogicError(str(error)) from None
    folder = pathlib.Path(folder)
    bench = folder / "logic_model.v"
    image = folder / "logic_model.vvp"
    bench.write_text(model_bench(sequence))
    image.unlink(missing_ok=True)
    try:
        compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), str(bench), str(model)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0 or not image.is_file():
            raise LogicError(f"iverilog failed on {model}: {_first_line(compiled)}")
        result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {model}: {_first_line(result)}")

    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"S (\d+) (precharge|evaluation) (\S) (\S) (\S)", line.strip())
        if match:
            values = [{"0": 0, "1": 1}.get(bit) for bit in match.groups()[2:]]
            found[(int(match.group(1)), match.group(2))] = dict(zip(OUTPUTS, values))
    wanted = {(cycle, phase) for cycle, phase, _ in samples(sequence)}
    if set(found) != wanted:
        raise LogicError(f"the model printed {len(found)} of {len(wanted)} samples")
    return found


def _first_line(result):
    lines = [line.strip() for line in (result.stderr + result.stdout).splitlines()
             if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or [f"exit {result.returncode}"])[0]


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def errors(sampled, modelled, sequence=None):
    """Lines for each output sample that is between the bands or differs from the model."""
    sequence = sequence or cycles()
    found = []
    for cycle, phase, values in sampled:
        eqin, data = sequence[cycle]
        for output in OUTPUTS:
            volts, read = values[output]
            model = modelled[(cycle, phase)][output]
            where = f"cycle {cycle + 1} ({label(eqin, data)}) {phase}: {output} {volts:.3f} V"
            if read is None:
                found.append(f"{where}, between {LOW:g} and {HIGH:g} VDD")
            elif model is None:
                found.append(f"{where}, the model gives an unknown")
            elif read != model:
                found.append(f"{where} reads {read}, the model gives {model}")
    return found


def post(model=MODEL, environment=None):
    """Error lines of the run in SIGNOFF_DIR; LogicError when it cannot be judged."""
    environment = os.environ if environment is None else environment
    folder, vdd_text = environment.get("SIGNOFF_DIR"), environment.get("SIGNOFF_VDD")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set")
    if not vdd_text:
        raise LogicError("SIGNOFF_VDD is not set")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise LogicError(f"SIGNOFF_VDD is {vdd_text!r}, not a number") from None
    if not vdd > 0:
        raise LogicError(f"SIGNOFF_VDD is {vdd_text}")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise LogicError(f"no run folder {folder}")
    sequence = cycles()
    waves = read_waves(folder / WAVES, sequence)
    sampled = sample_levels(waves, vdd, sequence)
    check_stimulus(sampled, sequence)
    modelled = model_levels(model, folder, sequence)
    return errors(sampled, modelled, sequence)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    task = parser.add_mutually_exclusive_group(required=True)
    task.add_argument("--deck", help="write the logic deck here")
    task.add_argument("--post", action="store_true",
                      help="judge the run in $SIGNOFF_DIR against the unit's model")
    parser.add_argument("--model", default=str(MODEL),
                        help=f"behavioural model of the unit (default {MODEL})")
    parser.add_argument("--include", default=INCLUDE, help="the deck's .include of the unit")
    options = parser.parse_args(argv)

    if options.deck:
        path = pathlib.Path(options.deck)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck_text(include=options.include))
        print(f"{WHO}: wrote {path}")
        return

    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        found = post(options.model)
    except LogicError as error:
        sys.exit(f"{WHO}: {f'{corner}: ' if corner else ''}{error}")
    for line in found:
        print(f"{WHO}: {f'{corner}: ' if corner else ''}{line}")
    print(f"{FIGURE} = {len(found)}")


if __name__ == "__main__":
    main()
