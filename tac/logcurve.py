"""Figures of the logcurve bench from the held values it writes."""

import os
import sys
from pathlib import Path

import numpy as np

from tac import measure

STEPS = 32
STEP_TIME = 2e-9
HISTORY_STEPS = 4
PEDESTAL_STEPS = (1, 16, 32)
SAG_STEPS = (2, 16, 32)


def number(text):
    try:
        value = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"not a number: {text!r}") from error
    if not np.isfinite(value):
        raise measure.MeasureError(f"not a number: {text!r}")
    return value


def held_table(rows):
    """Held values by step: out, hold, tracked log node, early hold."""
    steps = [int(number(row[0])) for row in rows]
    if steps != list(range(1, STEPS + 1)):
        raise measure.MeasureError(f"need steps 1 to {STEPS} in order, got {steps}")
    values = np.array([[number(field) for field in row[2:]] for row in rows])
    return {"out": values[:, 0], "hold": values[:, 1],
            "log_open": values[:, 2], "hold_early": values[:, 3]}


def held_figures(table):
    times = STEP_TIME * np.arange(1, STEPS + 1)
    out = table["out"]
    hold = table["hold"]
    figures = {
        "dev_pct": measure.log_fit(times, out)[3],
        "swing_mv": 1e3 * measure.swing(out),
        "min_step_mv": 1e3 * measure.min_step(out),
    }

    # an earlier photon moves the hold node by what it tracked in that time,
    # and the follower passes it on with its own local gain
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.gradient(out, hold)
    if not np.all(np.isfinite(gain)):
        raise measure.MeasureError("held values repeat, so the follower gain is unknown")
    out_early = out - gain * (hold - table["hold_early"])
    figures["dev_early_pct"] = measure.log_fit(times, out_early)[3]

    for step in PEDESTAL_STEPS:
        pedestal = hold[step - 1] - table["log_open"][step - 1]
        figures[f"ped_{step}_mv"] = 1e3 * pedestal
    return figures


def history_figure(rows):
    """Largest change of a held value with the previous frame's level."""
    held = {}
    for row in rows:
        key = (int(number(row[0])), row[1])
        if key in held:
            raise measure.MeasureError(f"step {key[0]} {key[1]} written twice")
        held[key] = number(row[2])
    worst = 0.0
    for step in range(1, HISTORY_STEPS + 1):
        try:
            change = abs(held[(step, "miss")] - held[(step, "step1")])
        except KeyError as error:
            raise measure.MeasureError(f"history run missing: {error}") from error
        worst = max(worst, change)
    return 1e3 * worst


def sag_figure(rows, late):
    """Largest fall of the held output from a photon early in a step to the usual late one."""
    early = {}
    for row in rows:
        step = int(number(row[0]))
        if step in early:
            raise measure.MeasureError(f"step {step} early photon written twice")
        early[step] = number(row[1])
    if sorted(early) != list(SAG_STEPS):
        raise measure.MeasureError(f"need early photons in steps {SAG_STEPS}, got {sorted(early)}")
    fall = max(early[step] - late[step - 1] for step in SAG_STEPS)
    return 1e3 * max(0.0, fall)


def figures(folder):
    folder = Path(folder)
    held = held_table(measure.read_table(folder / "logcurve_held.txt", 6))
    result = held_figures(held)
    result["history_mv"] = history_figure(measure.read_table(folder / "logcurve_history.txt", 3))
    result["step_sag_mv"] = sag_figure(measure.read_table(folder / "logcurve_sag.txt", 2), held["out"])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.report("logcurve", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
