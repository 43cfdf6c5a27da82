"""Sequencer bench in Icarus, on the RTL and on the netlist that yosys maps from it."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tac.measure import MeasureError, report

BENCH = "benches/tac_seq_tb.sv"
RTL = "rtl/tac_seq.sv"
TOP = "tac_seq_tb"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# the kit's functional models, whose flip-flops switch 0.1 ns after their clock
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#0.1")
TIME_LIMIT_S = 300
SHOWN = 10

_FAILURE = re.compile(r"^failure at [0-9.]+ ns: \S.*$")
_UNKNOWN = re.compile(r"^unknown at [0-9.]+ ns: \S.*$")
_FRAME = re.compile(r"^frame \d+ \(.+\): \S.*$")
_SUMMARY = re.compile(r"^end of bench: (\d+) frames, (\d+) checks, (\d+) failures, (\d+) unknowns$")


def read_log(text):
    """Frames, checks, failures and unknowns of one bench run.

    Every line must be one that the bench prints, the summary must close the
    run, and its counts must agree with the lines above it.
    """
    failures = unknowns = frames = 0
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if summary is not None:
            raise MeasureError(f"line {number} follows the bench's summary: {line!r}")
        if _FAILURE.match(line):
            failures += 1
        elif _UNKNOWN.match(line):
            unknowns += 1
        elif _FRAME.match(line):
            frames += 1
        else:
            match = _SUMMARY.match(line)
            if not match:
                raise MeasureError(f"garbled bench line {number}: {line!r}")
            summary = tuple(int(group) for group in match.groups())
    if summary is None:
        raise MeasureError("the bench did not reach its end")
    frames_run, checks, failures_run, unknowns_run = summary
    if (frames_run, failures_run, unknowns_run) != (frames, failures, unknowns):
        raise MeasureError("the bench's summary does not match the lines above it")
    if frames == 0 or checks == 0:
        raise MeasureError("the bench ran no frame or no check")
    return {"frames": frames, "checks": checks, "failures": failures, "unknowns": unknowns}


def run_tool(command, log):
    """Run a tool and return its output, standard error included."""
    try:
        result = subprocess.run([str(word) for word in command], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]} did not run: {error}") from error
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise MeasureError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return result.stdout


def simulate(name, design, models, folder):
    program = folder / f"{name}.vvp"
    defines = [f"-D{define}" for define in DEFINES]
    run_tool(["iverilog", "-g2012", *defines, "-s", TOP, "-o", program, BENCH, design,
              models / "primitives.v", models / "sky130_fd_sc_hd.v"], folder / f"{name}.compile.log")
    text = run_tool(["vvp", "-n", program], folder / f"{name}.log")
    counts = read_log(text)
    findings = [line for line in text.splitlines() if line.startswith(("failure", "unknown"))]
    for line in findings[:SHOWN]:
        print(f"{name}: {line}")
    print(f"{name}: {counts['frames']} frames, {counts['checks']} checks, "
          f"{counts['failures']} failures, {counts['unknowns']} unknowns")
    return counts


def figures():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / KIT_MODELS

    # map the netlist in the run's own folder, because a fault's copy patches rtl/ alone
    build = folder / "seq"
    run_tool(["make", "-s", "-B", "-f", "rtl/seq.mk", f"SEQ_BUILD={build}", f"{build}/tac_seq.v"],
             folder / "synthesis.log")

    failures = unknowns = 0
    for name, design in (("rtl", RTL), ("gates", build / "tac_seq.v")):
        counts = simulate(name, design, models, folder)
        failures += counts["failures"]
        unknowns += counts["unknowns"]
    return {"failures": failures, "unknowns": unknowns}


if __name__ == "__main__":
    sys.exit(report("logic", figures))
