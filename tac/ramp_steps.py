"""Smallest step between successive held values of the ramp steps bench."""

import os
import sys
from pathlib import Path

import numpy as np

from tac import measure

STEPS = 32
END = "end of run"


def read_held(path):
    """Held output (V) of each step's detection, steps 1 to 32 in order."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or lines[-1].strip() != END:
        raise measure.MeasureError(f"{path}: the run was cut short")
    steps, held = [], []
    for line in lines[1:-1]:
        fields = line.split()
        try:
            step, _, value = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise measure.MeasureError(f"{path}: garbled row {line!r}") from error
        if len(fields) != 3 or not np.isfinite(value):
            raise measure.MeasureError(f"{path}: garbled row {line!r}")
        steps.append(step)
        held.append(value)
    if steps != list(range(1, STEPS + 1)):
        raise measure.MeasureError(f"{path}: need steps 1 to {STEPS} in order, got {steps}")
    return np.array(held)


def figures(folder):
    held = read_held(Path(folder) / "ramp_steps_held.txt")
    return {"min_step_mv": 1e3 * measure.min_step(held)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.report("ramp_steps", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
