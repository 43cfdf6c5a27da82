"""Smallest step between successive held values of the ramp steps bench."""

import os
import sys
from pathlib import Path

import numpy as np

from tac import measure

STEPS = 32


def read_held(path):
    """Held output (V) of each step's detection, steps 1 to 32 in order."""
    rows = measure.read_run_table(path, 3)
    steps = [int(row[0]) for row in rows]
    if steps != list(range(1, STEPS + 1)):
        raise measure.MeasureError(f"{path}: need steps 1 to {STEPS} in order, got {steps}")
    return np.array([row[2] for row in rows])


def figures(folder):
    held = read_held(Path(folder) / "ramp_steps_held.txt")
    return {"min_step_mv": 1e3 * measure.min_step(held)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.report("ramp_steps", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
