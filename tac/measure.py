"""Measurements on held voltages: log fit, linear INL, steps and droop."""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, linprog


class MeasureError(ValueError):
    pass


def flight_times(start, stop):
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if start.shape != stop.shape or start.size == 0:
        raise MeasureError("start and stop times must pair up")
    times = stop - start
    if np.any(times <= 0):
        raise MeasureError("a stop comes before its start")
    return times


def _check_curve(times, volts, least):
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.shape != volts.shape or times.size < least:
        raise MeasureError(f"need at least {least} paired points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise MeasureError("a point is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    return times, volts


def swing(volts):
    volts = np.asarray(volts, dtype=float)
    return float(volts[-1] - volts[0])


def log_fit(times, volts):
    """Fit a + b ln(t + t0) and return (a, b, t0, deviation in % of the swing)."""
    times, volts = _check_curve(times, volts, 4)
    span = swing(volts)
    if span <= 0:
        raise MeasureError("the log curve does not rise")

    # fit on times scaled to the first one, then return a and t0 in the caller's units
    scale = times[0]
    scaled = times / scale

    def model(t, a, b, t0):
        return a + b * np.log(t + t0)

    b_guess = span / math.log(scaled[-1])
    lower = [-np.inf, 0, -0.99]
    upper = [np.inf, np.inf, 10 * scaled[-1]]
    params, _ = curve_fit(model, scaled, volts, p0=[volts[0], b_guess, 0.0],
                          bounds=(lower, upper), maxfev=20000)
    residual = volts - model(scaled, *params)
    deviation = 100 * float(np.max(np.abs(residual))) / span
    a, b, t0 = (float(value) for value in params)
    return a - b * math.log(scale), b, t0 * scale, deviation


def linear_inl(times, volts):
    """Largest distance from the best straight line, in % of the swing.

    The line is the minimax one (smallest largest distance), found as a
    linear program on times scaled to the span.
    """
    times, volts = _check_curve(times, volts, 3)
    span = swing(volts)
    if span <= 0:
        raise MeasureError("the linear segment does not rise")
    x = (times - times[0]) / (times[-1] - times[0])
    y = (volts - volts[0]) / span
    ones = np.ones_like(x)
    # variables slope, offset, error; minimise error with |y - line| <= error
    upper = np.vstack([np.column_stack([-x, -ones, -ones]),
                       np.column_stack([x, ones, -ones])])
    bound = np.concatenate([-y, y])
    result = linprog([0, 0, 1], A_ub=upper, b_ub=bound,
                     bounds=[(None, None), (None, None), (0, None)], method="highs")
    if not result.success:
        raise MeasureError("no straight line fits the segment")
    return 100 * float(result.x[2])


def min_step(volts):
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2 or not np.all(np.isfinite(volts)):
        raise MeasureError("need at least two held voltages")
    return float(np.min(np.diff(volts)))


def droop(held_start, held_end):
    """Largest change of a held value, as a positive number."""
    start = np.asarray(held_start, dtype=float)
    end = np.asarray(held_end, dtype=float)
    if start.shape != end.shape or start.size == 0:
        raise MeasureError("held values must pair up")
    return float(np.max(np.abs(end - start)))


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text, names):
    """Read 'name = number' lines; every name must be there once the run ended."""
    if "end of run" not in text:
        raise MeasureError("the simulator output is cut short")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled figure: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


def read_table(path, width):
    """Rows of fields under a header line, each row exactly width fields wide."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: garbled row {line!r}")
        rows.append(fields)
    return rows


def read_run_table(path, width):
    """Numeric rows under a header line of a table that the run closed with 'end of run'."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or lines[-1].strip() != "end of run":
        raise MeasureError(f"{path}: the run was cut short")
    rows = []
    for line in lines[1:-1]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled row {line!r}") from error
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: garbled row {line!r}")
        rows.append(values)
    return rows


def report(tag, compute):
    """Print the figures that compute returns, or the reason and exit status 1."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
