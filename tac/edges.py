"""Largest fall of the held output with a later photon, around the step edges and the shot."""

import os
import sys
from pathlib import Path

import numpy as np

from tac import measure

EDGES = (1, 2, 16, 32)


def read_held(path):
    """Rows of edge, offset (ns), photon time (s) and held output (V), in the order written."""
    return [(int(edge), offset, time, held)
            for edge, offset, time, held in measure.read_run_table(path, 4)]


def edge_fall(rows):
    """Largest drop from any held value to that of a later photon of the same edge, in volts."""
    groups = {}
    for edge, _, time, held in rows:
        groups.setdefault(edge, []).append((time, held))
    if sorted(groups) != sorted(EDGES):
        raise measure.MeasureError(f"need photons at edges {EDGES}, got {sorted(groups)}")
    worst = 0.0
    for edge, photons in groups.items():
        if len(photons) < 2:
            raise measure.MeasureError(f"edge {edge} has fewer than two photons")
        times = [time for time, _ in photons]
        if len(set(times)) != len(times):
            raise measure.MeasureError(f"edge {edge} repeats a photon time")
        held = np.array([value for _, value in sorted(photons)])
        highest = np.maximum.accumulate(held)
        worst = max(worst, float(np.max(highest - held)))
    return worst


def figures(folder):
    rows = read_held(Path(folder) / "edges_held.txt")
    return {"edge_fall_mv": 1e3 * edge_fall(rows)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.report("edges", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
