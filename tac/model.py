"""Transfer model of the converter, from time of flight to the held output and back to range.

Every parameter comes from the block simulations of the model bench (tac/model_bench.py) at one
corner, written to a parameter file that load_parameters reads.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from tac.measure import MeasureError

STEPS = 32
STEP_TIME = 2e-9
LOG_WINDOW = STEPS * STEP_TIME
LINEAR_END = 2e-6
READ_TIME = 2e-6
LIGHT_SPEED = 299_792_458.0
ADC_BITS = 8
ADC_LSB = 7.7e-3

# calibration frames
# delay from a stage's line to det_en falling in a calibration frame, cal_lag_ns of the pair's
# frame bench at tt (0.24 ns in both columns, 0.26 ns in the single converter's at ss_cold)
CAL_STAGE_LAG = 0.24e-9
CAL_LINEAR_TIMES = (0.1e-6, 0.3e-6, 1.0e-6, 1.9e-6)
CAL_DISTANCES = (0.5, 1.0, 3.0, 10.0, 30.0, 100.0)
CAL_TIME_TOLERANCE = 1e-12

PARAMETERS = {
    "corner": str,
    "law_current_a": list,
    "law_log_v": list,
    "floor_a": float,
    "unit_a": list,
    "cap_f": float,
    "edge_first_time_s": list,
    "edge_first_share": list,
    "edge_time_s": list,
    "edge_share": list,
    "pedestal_log_v": list,
    "pedestal_held_v": list,
    "sample_delay_s": float,
    "follower_hold_v": list,
    "follower_out_v": list,
    "leak_a": list,
    "linear_a": list,
    "linear_slope_v_s": float,
    "linear_offset_v": float,
    "noise_log_v": float,
    "noise_linear_v": float,
}


class ModelError(MeasureError):
    pass


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from error
    return check_parameters(data)


def check_parameters(data):
    if not isinstance(data, dict):
        raise ModelError("parameters must be a table")
    missing = [name for name in PARAMETERS if name not in data]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    checked = {}
    for name, kind in PARAMETERS.items():
        value = data[name]
        if kind is str:
            if not isinstance(value, str):
                raise ModelError(f"{name} must be text")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a number, got {value!r}")
            value = float(value)
        else:
            try:
                value = np.asarray(value, dtype=float)
            except (TypeError, ValueError) as error:
                raise ModelError(f"{name} must be a list of numbers") from error
            if value.ndim != 1 or value.size == 0 or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} must be a list of numbers")
        checked[name] = value
    if checked["unit_a"].size != STEPS:
        raise ModelError(f"unit_a needs {STEPS} unit currents")
    for group in (("law_current_a", "law_log_v"),
                  ("pedestal_log_v", "pedestal_held_v"),
                  ("edge_first_time_s", "edge_first_share"), ("edge_time_s", "edge_share"),
                  ("follower_hold_v", "follower_out_v", "leak_a", "linear_a")):
        sizes = {checked[name].size for name in group}
        if len(sizes) != 1:
            raise ModelError("lists of unequal length: " + ", ".join(group))
    if checked["cap_f"] <= 0 or checked["floor_a"] <= 0 or np.any(checked["unit_a"] <= 0):
        raise ModelError("the node capacitance and the ramp currents must be positive")
    return checked


class LogLaw:
    """Gate voltage of the cascoded log device against the current into the log node."""

    def __init__(self, current, volts):
        current = np.asarray(current, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if np.any(current <= 0) or np.any(np.diff(current) <= 0) or np.any(np.diff(volts) <= 0):
            raise ModelError("the log law must rise with a rising positive current")
        self.log_current = np.log(current)
        self.volts = volts
        self._volts = PchipInterpolator(self.log_current, volts, extrapolate=True)
        self._current = PchipInterpolator(volts, self.log_current, extrapolate=True)

    def gate(self, current):
        return self._volts(np.log(current))

    def current(self, volts):
        return np.exp(self._current(volts))

    def current_slope(self, volts):
        """d ln(Id) / dVg."""
        return self._current(volts, 1)

    def slope_per_decade(self, current):
        """n UT ln 10 in subthreshold, larger where the device bends into moderate inversion."""
        return float(self._volts(np.log(current), 1) * math.log(10))


def fit_line(x, y):
    slope, offset = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(offset), float(slope)


class Transfer:
    def __init__(self, parameters):
        p = parameters
        self.p = p
        self.law = LogLaw(p["law_current_a"], p["law_log_v"])

        # pedestal, held minus tracked, as a constant and a slope in the held level
        pedestal = p["pedestal_held_v"] - p["pedestal_log_v"]
        self.pedestal_offset, self.pedestal_slope = fit_line(p["pedestal_log_v"], pedestal)

        order = np.argsort(p["follower_hold_v"])
        hold = p["follower_hold_v"][order]
        self._follower = PchipInterpolator(hold, p["follower_out_v"][order], extrapolate=True)
        self._leak = PchipInterpolator(hold, p["leak_a"][order], extrapolate=True)
        self._linear = PchipInterpolator(hold, p["linear_a"][order], extrapolate=True)

        # hold node capacitance from the linear current and the slope it makes
        middle = 0.5 * (hold[0] + hold[-1])
        self.hold_cap = float(self._linear(middle)) / p["linear_slope_v_s"]
        if self.hold_cap <= 0:
            raise ModelError("the linear current and its slope disagree in sign")

    # ramp current
    def edge_shape(self, since, at_shot):
        """A unit's share of its own current, since its step line's edge, as one unit drove a fixed node.

        A unit that turns on with ramp_en at the shot has its own shape, because ramp_en reaches
        every unit's gate at once.
        """
        name = "edge_first" if at_shot else "edge"
        time = self.p[f"{name}_time_s"]
        return np.interp(since, time, self.p[f"{name}_share"], left=0.0, right=1.0)

    def ramp_current(self, time, on_times=None):
        """I(t) = If + Is,1 + ... + Is,k, each unit's share rising as its edge did."""
        if on_times is None:
            on_times = STEP_TIME * np.arange(STEPS)
        time = np.asarray(time, dtype=float)
        current = np.full(time.shape, self.p["floor_a"])
        for unit, on in zip(self.p["unit_a"], on_times):
            current += unit * self.edge_shape(time - on, on <= 0)
        return current

    # log node settling, C dVg/dt = I(t) - Id(Vg)
    def log_node(self, time, current):
        """The log node on a time grid, rows of current being separate runs from the floor level.

        The trapezoidal rule with a few Newton steps is used, because the node's time constant
        runs from about 0.1 ns at full ramp to several ns at the floor.
        """
        cap = self.p["cap_f"]
        current = np.atleast_2d(current)
        volts = np.empty_like(current)
        volts[:, 0] = self.law.gate(self.p["floor_a"])
        steps = np.diff(time)
        for index, step in enumerate(steps):
            before = volts[:, index]
            drive = (current[:, index] - self.law.current(before)) / cap
            guess = before + step * drive
            for _ in range(4):
                device = self.law.current(guess)
                residue = guess - before - 0.5 * step * (drive + (current[:, index + 1] - device) / cap)
                slope = 1 + 0.5 * step / cap * device * self.law.current_slope(guess)
                guess = guess - residue / slope
            volts[:, index + 1] = guess
        return volts

    # sample, hold and follower
    def pedestal(self, volts):
        return self.pedestal_offset + self.pedestal_slope * volts

    def follower(self, hold):
        return self._follower(hold)

    def droop(self, hold, duration):
        return self._leak(hold) / self.hold_cap * duration

    def held_hold(self, sampled):
        return sampled + self.pedestal(sampled)

    def held_out(self, hold, duration):
        return self.follower(hold + self.droop(hold, duration))

    def log_held(self, photons, read_after, on_times=None, grid=5e-12):
        """Held output for photons in the log window, read read_after seconds after each."""
        photons = np.asarray(photons, dtype=float)
        sample = photons + self.p["sample_delay_s"]
        time = np.arange(-1e-9, float(np.max(sample)) + 2 * grid, grid)
        node = self.log_node(time, self.ramp_current(time, on_times))[0]
        hold = self.held_hold(np.interp(sample, time, node))
        return self.held_out(hold, read_after)

    # linear segment
    def full_level(self):
        return float(self.law.gate(self.p["floor_a"] + np.sum(self.p["unit_a"])))

    def linear_held(self, photons, read_after):
        """Held output for photons after log_end, the linear current on the hold capacitor."""
        photons = np.asarray(photons, dtype=float)
        hold = (self.full_level() + self.p["linear_offset_v"]
                + self.p["linear_slope_v_s"] * (photons - LOG_WINDOW))
        return self.held_out(hold, read_after)

    def noise(self, photons):
        """Rms held output, from the .noise estimate, log and linear detections apart."""
        photons = np.asarray(photons, dtype=float)
        return np.where(photons < LOG_WINDOW, self.p["noise_log_v"], self.p["noise_linear_v"])

    def transfer(self, photons, read_time=READ_TIME):
        """Held output at the ADC's read, for photons anywhere in the frame."""
        photons = np.asarray(photons, dtype=float)
        result = np.empty_like(photons)
        log = photons < LOG_WINDOW
        if np.any(log):
            result[log] = self.log_held(photons[log], read_time - photons[log])
        if np.any(~log):
            result[~log] = self.linear_held(photons[~log], read_time - photons[~log])
        return result

    def bench_held(self, read_after=2.5e-9, photon_offset=1.7e-9, lead=2, grid=5e-12):
        """The 32 held values of the transistor run, with its stimulus.

        Steps more than lead ahead of the photon's own step rise at the shot there, so they do here.
        """
        steps = np.arange(1, STEPS + 1)
        photons = STEP_TIME * (steps - 1) + photon_offset
        sample = photons + self.p["sample_delay_s"]
        time = np.arange(-1e-9, float(np.max(sample)) + 2 * grid, grid)
        current = np.empty((STEPS, time.size))
        for step in steps:
            on_times = STEP_TIME * np.arange(STEPS)
            on_times[:max(0, step - lead)] = 0.0
            current[step - 1] = self.ramp_current(time, on_times)
        node = self.log_node(time, current)
        sampled = np.array([np.interp(sample[row], time, node[row]) for row in range(STEPS)])
        return self.held_out(self.held_hold(sampled), read_after)


# decode
def quantise(out):
    codes = np.floor(np.asarray(out, dtype=float) / ADC_LSB).astype(int)
    return np.clip(codes, 0, 2 ** ADC_BITS - 1)


def range_of(time):
    return LIGHT_SPEED * np.asarray(time, dtype=float) / 2


def time_of(distance):
    return 2 * np.asarray(distance, dtype=float) / LIGHT_SPEED


def frame_times(log_step=5e-12, linear_step=0.2e-9):
    return np.concatenate([np.arange(0, LOG_WINDOW, log_step),
                           np.arange(LOG_WINDOW, LINEAR_END, linear_step)])


# calibration
def stage_times():
    return STEP_TIME * np.arange(STEPS) + CAL_STAGE_LAG


def calibration_codes(transfer, linear_times=CAL_LINEAR_TIMES):
    """Times and noiseless codes of a die's calibration frames, every stage and the linear times."""
    times = np.concatenate([stage_times(), np.asarray(linear_times, dtype=float)])
    return times, quantise(transfer.transfer(times))


def check_calibration(times, codes):
    """Split calibration points into the 32 stage points and the linear points, each in time order."""
    times, codes = np.asarray(times), np.asarray(codes)
    if times.dtype.kind not in "iuf" or codes.dtype.kind not in "iuf":
        raise ModelError("calibration times and codes must be numbers")
    if times.ndim != 1 or times.shape != codes.shape:
        raise ModelError("calibration needs one code for each time")
    times, whole = times.astype(float), codes.astype(float)
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(whole)):
        raise ModelError("a calibration time or code is not a number")
    if np.any(whole != np.round(whole)):
        raise ModelError("calibration codes must be whole numbers")
    codes = whole.astype(int)
    outside = (codes < 0) | (codes > 2 ** ADC_BITS - 1)
    if np.any(outside):
        raise ModelError(f"code {codes[outside][0]} is outside 0 to {2 ** ADC_BITS - 1}")
    late = (times < 0) | (times > LINEAR_END)
    if np.any(late):
        raise ModelError(f"calibration time {times[late][0]:.4g} s is outside the frame")

    order = np.argsort(times, kind="stable")
    times, codes = times[order], codes[order]
    falling = np.nonzero(np.diff(codes) < 0)[0]
    if falling.size:
        index = falling[0]
        raise ModelError(f"code {codes[index]} at {times[index]:.4g} s is followed by "
                         f"code {codes[index + 1]} at {times[index + 1]:.4g} s")

    stage = np.round((times - CAL_STAGE_LAG) / STEP_TIME).astype(int)
    on_grid = ((stage >= 0) & (stage < STEPS)
               & (np.abs(times - stage_times()[np.clip(stage, 0, STEPS - 1)]) <= CAL_TIME_TOLERANCE))
    stray = ~on_grid & (times < LOG_WINDOW)
    if np.any(stray):
        raise ModelError(f"calibration time {times[stray][0]:.4g} s is off the stage grid")
    if np.sum(on_grid) != STEPS or np.unique(stage[on_grid]).size != STEPS:
        raise ModelError(f"calibration needs exactly one code at each of the {STEPS} stages, "
                         f"got {np.sum(on_grid)} codes at {np.unique(stage[on_grid]).size} stages")
    linear = ~on_grid
    if np.sum(linear) < 2:
        raise ModelError("calibration needs at least two linear points")
    if np.unique(times[linear]).size != np.sum(linear):
        raise ModelError("two linear calibration points share a time")
    return (times[on_grid], codes[on_grid]), (times[linear], codes[linear])


def extended_line(time, known_times, known_values):
    """Straight lines between known points, the end segments carried on past them."""
    index = np.clip(np.searchsorted(known_times, time, side="right") - 1, 0, known_times.size - 2)
    slope = (known_values[index + 1] - known_values[index]) / (known_times[index + 1] - known_times[index])
    return known_values[index] + slope * (time - known_times[index])


def calibrated_out(times, stage, linear):
    """Held output on a time grid, estimated from the calibration codes.

    Each code stands for the middle of its LSB, and the output is taken to rise evenly from one
    point to the next. The fast rise at a step's start comes 0.2 ns before a stage point at tt but
    0.5 ns after it at ss_cold, so a rise shaped to place code edges well at one corner misplaces
    them at the other.
    """
    times = np.asarray(times, dtype=float)
    (stage_points, stage_codes), (linear_points, linear_codes) = stage, linear
    stage_out = (stage_codes + 0.5) * ADC_LSB
    linear_out = (linear_codes + 0.5) * ADC_LSB

    # log window, settled after the last stage
    out = extended_line(times, stage_points, stage_out)
    out = np.where(times > stage_points[-1], stage_out[-1], out)

    # linear window, through every linear point to show the bend
    late = times >= LOG_WINDOW
    out[late] = extended_line(times[late], linear_points, linear_out)

    # the line carried back to the log window's end can start below the last stage's code
    return np.maximum.accumulate(out)


class Decoder:
    """Codes to range through a transfer sampled on a time grid."""

    def __init__(self, times, out):
        self.times = np.asarray(times, dtype=float)
        self.codes = quantise(out)
        self.spans = {}
        for code in np.unique(self.codes):
            chosen = self.times[self.codes == code]
            self.spans[int(code)] = (float(chosen.min()), float(chosen.max()))

    @classmethod
    def from_transfer(cls, transfer, log_step=5e-12, linear_step=0.2e-9):
        times = frame_times(log_step, linear_step)
        return cls(times, transfer.transfer(times))

    @classmethod
    def from_calibration(cls, times, codes, log_step=5e-12, linear_step=0.2e-9):
        """Decoder of one die, from the most frequent code of its calibration frames."""
        stage, linear = check_calibration(times, codes)
        grid = frame_times(log_step, linear_step)
        return cls(grid, calibrated_out(grid, stage, linear))

    def code(self, distance):
        time = float(time_of(distance))
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        if index < 0 or time > self.times[-1]:
            raise ModelError(f"{distance} m is outside the frame")
        return int(self.codes[index])

    def distance(self, code):
        """Middle of the range that a code stands for."""
        if code not in self.spans:
            raise ModelError(f"code {code} never occurs")
        low, high = self.spans[code]
        return float(range_of(0.5 * (low + high)))

    def resolution(self, distance):
        """Range width of the code that a target at this distance gives."""
        low, high = self.spans[self.code(distance)]
        grid = np.diff(self.times)
        index = int(np.searchsorted(self.times, high, side="left"))
        step = float(grid[min(index, grid.size - 1)])
        return float(range_of(high - low + step))


def calibration_error(transfer, decoder=None, distances=CAL_DISTANCES, linear_times=CAL_LINEAR_TIMES):
    """Calibrated decode against the transfer's own, as (distance, difference, code width) in metres.

    The code at each distance is the one the transfer gives, and the width is the transfer's own.
    """
    if decoder is None:
        decoder = Decoder.from_transfer(transfer)
    calibrated = Decoder.from_calibration(*calibration_codes(transfer, linear_times))
    rows = []
    for distance in distances:
        code = decoder.code(distance)
        difference = calibrated.distance(code) - decoder.distance(code)
        rows.append((float(distance), difference, decoder.resolution(distance)))
    return rows
