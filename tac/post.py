"""Figures from the held values that the linear and droop decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from tac import measure


def read_table(name, columns):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    rows = measure.read_table(path, columns)
    try:
        table = np.array(rows, dtype=float).reshape(-1, columns)
    except ValueError as error:
        raise measure.MeasureError(f"garbled value in {name}") from error
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{name} holds a value that is not a number")
    return table


LOG_END_NS = 64.0
JOIN_END_NS = 65.0


def linear():
    table = read_table("linear_held.txt", 2)
    times = table[:, 0]
    held = table[:, 1]
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("photon times must rise")
    log_rows = times < LOG_END_NS
    linear_rows = times > LOG_END_NS
    if not np.any(log_rows) or np.count_nonzero(linear_rows) < 3:
        raise measure.MeasureError("need one log photon and at least three linear ones")
    log_held = held[log_rows][-1]
    times = times[linear_rows]
    volts = held[linear_rows]

    # photons around log_end, where the transfer must not fall
    join = held[table[:, 0] <= JOIN_END_NS]
    join_fall = max(0.0, -float(np.min(np.diff(join)))) if join.size > 1 else 0.0

    # times in ns, volts in V
    slopes = np.diff(volts) / np.diff(times)
    return {
        "swing_mv": 1e3 * measure.swing(volts),
        "inl_pct": measure.linear_inl(times, volts),
        "slope_start_mv_ns": 1e3 * slopes[0],
        "slope_end_mv_ns": 1e3 * slopes[-1],
        "first_gap_mv": 1e3 * (volts[0] - log_held),
        "join_fall_mv": 1e3 * join_fall,
    }


def droop():
    table = read_table("droop_held.txt", 3)
    if table.shape[0] < 2:
        raise measure.MeasureError("need both detections")
    return {"droop_mv": 1e3 * measure.droop(table[:, 1], table[:, 2])}


def main(argv):
    commands = {"linear": linear, "droop": droop}
    if len(argv) != 2 or argv[1] not in commands:
        print("usage: python3 -m tac.post linear|droop", file=sys.stderr)
        return 2
    return measure.report(argv[1], commands[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
