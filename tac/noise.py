"""Held-output noise, a .noise estimate, from the files that benches/noise.sp writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tac.measure import MeasureError, read_figures, report

LINEAR_TIME = 1.936e-6
ELEMENTARY_CHARGE = 1.602176634e-19

# devices read at the adc capacitor while the value is held, besides the core's own ones on out.
# xbias.xref sets the follower's sink current, so its noise is counted here in full, although part
# of it also reaches out through the hold node and is then counted twice.
HELD_OUTSIDE = ("xbias.xref.", "xadc.")
# the bias block's devices on the linear source's gate line: the reference diode, the ten-unit stack
# and the plin diode. Their noise is read on plin and carried to the hold node by the dc gain from
# plin, because on the hold node itself the reference's noise also arrives through the ramp.
PLIN_DEVICES = ("xbias.xref.", "xbias.xln", "xbias.xld.")
CORE = "tac_core"
CORE_INSTANCE = "xcore"

SCALARS = ("hold_full_v", "hold_floor_v", "linear_current_a",
           "hold_impedance_ohm", "plin_to_hold", "linear_slope_v_s", "output_slope_v_s")

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_TOTAL = "onoise_total.m."
_DENSITY = "onoise.m."


def core_groups(netlist):
    """Instance paths of the core's follower and sinks (on out) and of its linear source.

    The core is taken from the netlist that was simulated, so the groups hold for the schematic and
    for the extracted core, whose devices are renumbered. A kit device is written as a subcircuit
    with its drain, gate, source and bulk first.
    """
    held, linear = set(), set()
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == CORE
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 6:
            continue
        if not words[5].startswith("sky130_fd_pr__") or "fet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        path = f"{CORE_INSTANCE}.{keyword}."
        if "out" in (drain, source):
            held.add(path)
        if gate in ("plin", "ghold"):
            linear.add(path)
    if not held or not linear:
        raise MeasureError(f"no follower or no linear source found in {CORE}")
    return tuple(sorted(held)), tuple(sorted(linear))


def read_listing(text):
    """Read ngspice 'print all' lines (name = value) into a dict."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise MeasureError(f"garbled noise listing line: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"garbled noise listing line: {line!r}") from error
    if "onoise_total" not in values:
        raise MeasureError("the noise listing has no onoise_total")
    return values


def device_totals(names, prefix):
    """Device paths under prefix, leaving out their parts (id, 1overf, rd and so on)."""
    paths = {name[len(prefix):] for name in names if name.startswith(prefix)}
    return {path for path in paths if path.rpartition(".")[0] not in paths}


def group_rms(values, devices):
    """Root of the summed squares of the integrated noise of every device path under devices."""
    paths = device_totals(values, _TOTAL)
    chosen = [path for path in paths if path.startswith(devices)]
    if not chosen:
        raise MeasureError("no device of " + ", ".join(devices) + " in the noise listing")
    return math.sqrt(sum(values[_TOTAL + path] ** 2 for path in chosen))


def read_density(text):
    """Read a wrdata file with vector names (wr_vecnames, wr_singlescale)."""
    lines = text.splitlines()
    if len(lines) < 3:
        raise MeasureError("the density file is cut short")
    names = lines[0].split()
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError("garbled density file") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError("the density file's rows do not match its names")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the density file's frequencies must rise from above zero")
    return frequency, dict(zip(names[1:], table[:, 1:].T))


def current_density(columns, impedance, devices):
    """Summed noise current density (A^2/Hz) of the devices, from their voltage density on a node."""
    if not impedance > 0:
        raise MeasureError("the hold node impedance must be positive")
    paths = device_totals(columns, _DENSITY)
    chosen = [path for path in paths if path.startswith(devices)]
    if not chosen:
        raise MeasureError("no device of " + ", ".join(devices) + " in the density file")
    volts = sum(columns[_DENSITY + path] ** 2 for path in chosen)
    return volts / impedance ** 2


def integrated_charge(frequency, density, time):
    """Rms charge of a current of one-sided density S(f) integrated for time T.

    The window (sin(pi f T) / (pi f))^2 gives S T / 2 for a white density, which is
    q I T for full shot noise. Outside the sweep S is held at its end values and the
    window is taken as T^2 below and as its mean 1 / (2 pi^2 f^2) above.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("need a density at two frequencies at least")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasureError("the current density must be positive")
    if not time > 0:
        raise MeasureError("the integration time must be positive")

    low, high = frequency[0], frequency[-1]
    lobes = max(int(high * time), 1)
    grid = np.linspace(low, high, 400 * lobes + 1)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    window = (np.sin(math.pi * grid * time) / (math.pi * grid)) ** 2
    inside = np.trapezoid(spectrum * window, grid)
    below = density[0] * time ** 2 * low
    above = density[-1] / (2 * math.pi ** 2 * high)
    return math.sqrt(inside + below + above)


def combine(hold_full, hold_floor, held, shot, gain):
    """Log, linear and worst figures at the adc capacitor, in volts.

    A log detection freezes the tracked hold node at any ramp level. A linear
    detection starts from the value frozen at full ramp and adds the charge noise.
    Both reach the output through the follower's gain.
    """
    log = math.hypot(gain * max(hold_full, hold_floor), held)
    linear = math.hypot(gain * math.hypot(shot, hold_full), held)
    return log, linear, max(log, linear)


def figures(folder):
    folder = Path(folder)
    try:
        core_held, core_linear = core_groups((folder / "cells.spice").read_text())
        scalars = read_figures((folder / "scalars.txt").read_text(), SCALARS)
        held_full = read_listing((folder / "held_full.txt").read_text())
        held_floor = read_listing((folder / "held_floor.txt").read_text())
        frequency, columns = read_density((folder / "linear.txt").read_text())
        plin_frequency, plin_columns = read_density((folder / "plin.txt").read_text())
    except OSError as error:
        raise MeasureError(f"missing bench output: {error}") from error

    held_devices = core_held + HELD_OUTSIDE
    held = max(group_rms(held_full, held_devices), group_rms(held_floor, held_devices))
    if plin_frequency.shape != frequency.shape or not np.allclose(plin_frequency, frequency):
        raise MeasureError("the plin and hold densities are not on the same frequencies")
    impedance = scalars["hold_impedance_ohm"]
    if not abs(scalars["plin_to_hold"]) > 0:
        raise MeasureError("the gain from plin to the hold node must not be zero")
    density = current_density(columns, impedance, core_linear)
    bias_density = current_density(plin_columns, impedance / abs(scalars["plin_to_hold"]), PLIN_DEVICES)
    density = density + bias_density
    charge = integrated_charge(frequency, density, LINEAR_TIME)
    bias_charge = integrated_charge(frequency, bias_density, LINEAR_TIME)

    current = scalars["linear_current_a"]
    slope = scalars["linear_slope_v_s"]
    if not (current > 0 and slope > 0):
        raise MeasureError("the linear current and its slope must be positive")
    gain = scalars["output_slope_v_s"] / slope
    if not 0.5 < gain < 1.05:
        raise MeasureError(f"the follower gain {gain:.3g} is not that of a follower")
    capacitance = current / slope
    shot = charge / capacitance
    bias_shot = bias_charge / capacitance
    full_shot = math.sqrt(ELEMENTARY_CHARGE * current * LINEAR_TIME) / capacitance

    log, linear, worst = combine(scalars["hold_full_v"], scalars["hold_floor_v"], held, shot, gain)
    return {
        "hold_full_mv": 1e3 * scalars["hold_full_v"],
        "hold_floor_mv": 1e3 * scalars["hold_floor_v"],
        "held_mv": 1e3 * held,
        "follower_gain": gain,
        "linear_cap_ff": 1e15 * capacitance,
        "linear_current_na": 1e9 * current,
        "shot_mv": 1e3 * shot,
        "shot_ratio": shot / full_shot,
        "bias_shot_mv": 1e3 * bias_shot,
        "log_mv": 1e3 * log,
        "lin_mv": 1e3 * linear,
        "out_mv": 1e3 * worst,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return report("noise", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
